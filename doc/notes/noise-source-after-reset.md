# Noise bench counting the source resistor

The noise bench made the mixer's 200 ohm source noiseless once, with `alter
Rsrc noisy=0`, before its loop over the trim codes, and each pass of the loop
ran `reset` to apply the new code. A `reset` reloads the circuit from the
deck, which drops every `alter`, so from the first code on the source
resistor was noisy again and its noise was counted in the amplifier's
figure. A three-resistor deck showed it: the output noise fell from 2.88 to
2.04 nV/rtHz after the alter, and rose to 2.88 again after a reset.

The bench now alters the source after every reset. At tt the figure at gain
10 fell from 13.657 to 13.555 nV/rtHz (worst code), and at code 0 from 12.155
to 12.041 nV/rtHz (`signoff sim signoff/bertrim.toml noise --corner tt`,
extracted core with the gain string, before and after the change). The
source's share is small because the 200 ohm sits in series with the 2 kohm
input unit.
