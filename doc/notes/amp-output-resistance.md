# Gain into a resistive load at gain 40

The ac bench now reads the gain from the IN pin at 10 kHz twice at every
gain setting: with the fixture's 2 pF alone, and with 20 kohm added from OUT
to an ideal source at the common-mode level. The 20 kohm returns to its own
source, because the VCM pin's 500 ohm source also feeds the op-amp's input.
The two responses give the Thevenin source at OUT. Its real part is printed
as the output resistance, and from it the gain into 10 kohm beside the 2 pF
is computed, not simulated. The reactive part was under 5 ohm at every gain
at tt.

The gain into 20 kohm at gain 40 fell below its row's window of 31.841 to
32.241 dB at every locked corner (`signoff sim signoff/bertrim.toml ac
--corner CORNER`, extracted core). The figures are given below.

| Corner | Gain | Open (dB) | Into 20 kohm (dB) | Output resistance (ohm) | Into 10 kohm, computed (dB) |
|---|---|---|---|---|---|
| tt | 5 | 13.957 | 13.831 | 292 | 13.707 |
| tt | 10 | 19.976 | 19.842 | 311 | 19.710 |
| tt | 20 | 25.992 | 25.842 | 348 | 25.695 |
| tt | 40 | 32.002 | 31.821 | 422 | 31.643 |
| ss_cold | 5 | 13.959 | 13.792 | 388 | 13.629 |
| ss_cold | 10 | 19.978 | 19.804 | 406 | 19.633 |
| ss_cold | 20 | 25.995 | 25.805 | 442 | 25.619 |
| ss_cold | 40 | 32.005 | 31.785 | 515 | 31.569 |
| ff_hot | 5 | 13.950 | 13.832 | 274 | 13.716 |
| ff_hot | 10 | 19.970 | 19.842 | 296 | 19.716 |
| ff_hot | 20 | 25.984 | 25.838 | 339 | 25.694 |
| ff_hot | 40 | 31.991 | 31.808 | 426 | 31.629 |

The computed gains into 10 kohm at tt agree with the design review's runs
with a 10 kohm load (13.707 and 31.643 dB at gains 5 and 40, DR14).

The loaded run at each setting needs its own operating point, and every
operating point of this bench failed direct Newton and ended in gmin
stepping. The bench now starts there (`.option noopiter`). The open-loop gains
and bandwidths stayed the same to the printed digit at tt, and at ss_cold and
ff_hot they equal those of the CI run given in the README. The run at tt took
39.0 s against 27.8 s before, both with two other runs on the machine.

## Cause

The sense switch of the selected tap (270 ohm at tt, more at ss_cold) lies
outside the loop, in series with OUT. The loop leaves its own (noise gain) /
(A1 gm6) at the tap, which rises with the gain to about 150 ohm at gain 40.
Together they give 422 ohm at gain 40 at tt, and the 20 kohm load then takes
0.18 dB off a gain that sits only 0.16 dB above the bottom of its window.
Gains 5 to 20 hold at every corner, with the least margin at gain 10 at
ss_cold (19.804 dB against 19.8).

## Fix

The sense switches are now 22/0.45 um NMOS and 110/0.45 um PMOS, about
100 ohm (architecture, section 12.4). The CI run of a3e4664 (extracted core)
gives the output resistance at 10 kHz and the gains below. The gain into
10 kohm is computed from the output resistance and stays within 0.2 dB of
nominal at every gain and corner, with 0.05 dB to spare at gain 40 at
ss_cold. The rows are judged into 20 kohm and 2 pF, the load of architecture
section 12.6.

| Gain | Output resistance, tt / ss_cold / ff_hot (ohm) | Into 20 kohm and 2 pF, worst (dB) | Into 10 kohm, computed, worst (dB) |
|---|---|---|---|
| 5 | 103.9 / 143.4 / 96.6 | 13.913 | 13.852 |
| 10 | 107.5 / 146.7 / 102.0 | 19.932 | 19.869 |
| 20 | 114.8 / 153.3 / 112.7 | 25.949 | 25.883 |
| 40 | 129.4 / 166.4 / 134.1 | 31.961 | 31.890 |

Every gain_xN_load row is met at every corner.
