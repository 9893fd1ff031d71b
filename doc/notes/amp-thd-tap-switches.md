# Distortion of the tap switches

With the gain string's first tap switches, transmission gates with the PMOS
twice the NMOS width (force 16/32 um, sense 8/16 um), the thd bench read
-55.4 dBc at tt against -66.3 dBc before the string was tapped (`signoff sim
signoff/bertrim.toml thd --corner tt`, extracted core). The second harmonic
carried it, at -55.5 dBc.

Runs on a copy of the run folder placed the harmonic in the switches that
are on:

| Tap-10 force and sense gates | THD (dBc) |
|---|---|
| MOS, PMOS twice the NMOS | -55.4 |
| ideal resistors of 180 and 360 ohm | -66.1 |
| ideal force, MOS sense | -59.0 |
| MOS force, ideal sense | -60.5 |
| MOS, off gates of the other taps removed | -55.5 |

The sense gate's resistance varies with the output level and carries the
load current outside the loop. The force gate's drop lies inside the loop,
but the loop gain at 1 MHz is only about 15 dB. An NMOS-heavy gate's
on-resistance rises with the signal, which gives a second harmonic. Four
times wider gates gained only 3 dB each.

The gates now balance their NMOS and PMOS so that the on-resistance is flat
around VCM. With the PMOS at 2, 3, 4 and 5 NMOS widths the bench read -55.4,
-60.5, -64.2 and -65.2 dBc. The PMOS is five NMOS widths: the force gate is
136 ohm at VCM and within 10 % over VCM +-0.5 V, the sense gate 270 ohm.
