# Calibrate run time

The 27 calibrate runs took two thirds of CI's deck time. One run at tt of
the deck as it stood at 1d56d37 was profiled with `rusage all` on the deck
that signoff wrote (`signoff sim signoff/bertrim.toml calibrate --corner tt`,
extracted core, ngspice alone on the machine).

| Figure | Value |
|---|---|
| Analysis time | 143.7 s |
| Matrix load (device evaluation) | 117.1 s, 81 % |
| Matrix factor and solve | 21.0 s, 15 % |
| Newton iterations | 49349 |
| Time points, accepted and rejected | 13048 and 3058 |
| Devices | 340 MOS, 287 of them in the extracted core (78 dummies) |

Most of the time goes into evaluating the PSP devices, so the cost follows
the number of iterations. The saved vectors and the co-simulated logic take
no measurable share.

Sorted by their place in the 100 ns clock cycle, 6062 of the 13048 points lie
in the 5 ns after a rising clock edge and 1927 after a falling one. A cycle in
which no switch control changes costs 29 points, about a dozen for each clock
edge, because ngspice cuts the step to a tenth at every breakpoint of the
clock source and then grows it again. A cycle in which a control changes
costs 125 to 280 points, because the level shifter, the switch and, at the
strobe, the comparator's latch all move within a few hundred picoseconds.

ngspice cuts trtol from 7 to 1 wherever an XSPICE model is present ("Reducing
trtol to 1 for xspice 'A' devices"), for code models that integrate on their
own. The bridges and the co-simulated logic integrate nothing, so the deck
now sets `xtrtol=7`, the truncation control of every other transient bench.
It also selects KLU, which factored this matrix in 8.3 s against Sparse's
15.0 s (KLU is not used in the noise bench, where it fails). With both, the
same deck took 34378 iterations and 9165 points, and printed the same offset
(0.057364 mV), gain (19.9751 dB), code (32) and cycle count (132.54).

The calibrate deck of the gain settings also reads the offset at gain 5
after done. With both options it took 36775 iterations and 10009 points,
and printed the same figures as without them (offset 0.127352 mV, offset at
gain 5 0.139969 mV, code 32).

Options that were tried and not kept:

- A digital clock from an XSPICE oscillator straight into the logic cut the
  points to 5597 and the run by a quarter, with the same figures. The bench's
  clock must reach the logic through a source impedance with real edges, so
  the analog clock source stays.
- Starting the clock just before the release left the co-simulated logic
  without its reset until the first edge (the note on the co-simulated reset
  before the first clock edge), and the run read a 170 mV offset.
- Operating points from the previous code without gmin stepping, and
  nodesets on the comparator's SR latch, both took longer than starting
  every point with gmin stepping.
