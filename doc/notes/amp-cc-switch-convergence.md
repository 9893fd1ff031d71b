# Operating point of the switched Miller capacitor

The first cut put the NZ-side switch of part B on TB40 and the NB-side one on
TB20. The ac bench then lost its operating point at gain 20 at tt on the
schematic (`signoff sim signoff/bertrim.toml ac --corner tt --schematic`):
"singular matrix" at a string node, then gmin and source stepping failed,
while gains 5, 10 and 40 converged.

At gain 20 that order leaves the middle node NBM on NZ through the closed
switch and NB on the hold replica, and the operating point had to find both
through the open capacitors. With the switches swapped (XSB1 on TB20 next to
NZ, XSB2 on TB40) the open switch at gain 20 is the one next to NZ, and NBM
joins NB on the hold. Every gain then converged at all three corners in ac,
loop and noise.
