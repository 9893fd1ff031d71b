# THD bench run time

The thd bench ran one transient at gain 10 and 1 MHz: five periods to settle,
eight analysed on a 1 ns grid, with the time step held to 1 ns. It took
231.6 s at tt (`signoff sim signoff/bertrim.toml thd --corner tt --out
build/sim_thd_before`, extracted core, two other runs on the machine) and
printed -64.981 dBc.

The bench now runs three settings in one ngspice run, each with its own
operating point and its own input amplitude for 1 Vpp at OUT: gain 10 and
gain 5 at 1 MHz, and gain 40 at 2 MHz. Each transient settles for 1 us and
analyses one period, with the time step held to 2 ns and the same 1 ns grid.
The harmonic sums over a whole period are exact for a settled periodic
output, so one period loses nothing against eight.

The versions below were tried at tt, three at a time on the machine, with
the same Fourier sums. Settling is given in periods of each setting's
frequency except where a time is given.

| Settling | Analysed periods | Largest step | thd_dbc | thd_x5_dbc | thd_x40_dbc | Run time, three settings |
|---|---|---|---|---|---|---|
| 5 periods | 8 | 1 ns | -64.9813 | -67.0957 | -52.8305 | 619.7 s |
| 2 periods | 2 | 1 ns | -64.9808 | -67.0951 | -52.8297 | 229.9 s |
| 1 period | 2 | 1 ns | -64.9805 | -67.0949 | -52.5632 | 188.3 s |
| 2 periods | 1 | 1 ns | -64.9808 | -67.0950 | -52.8289 | 163.9 s |
| 2 periods | 2 | 2 ns | -64.9796 | -67.0933 | -52.8292 | 126.2 s |
| 2 periods | 1 | 2 ns | -64.9797 | -67.0933 | -52.8274 | 110.0 s |
| 1 us | 1 | 2 ns | -64.9781 | -67.0922 | -52.8274 | 91.4 s |
| 1 us | 1 | 5 ns | -64.9584 | -67.0726 | -52.7978 | 61.7 s |

The first row repeats the old deck's figure at gain 10 to the fourth decimal.
Run one after the other on a machine shared only with other work, the old
deck took 160.1 s for its one figure (-64.9813 dBc) and the new one 65.0 s
for all three (-64.9781 dBc at gain 10).
Note that one period of settling at 2 MHz (0.5 us) is too short at gain 40,
where the closed-loop bandwidth is 1.68 MHz: the figure moved by 0.27 dB.
The bench keeps the 1 us version, which agrees with the old deck within
0.003 dB at gain 10. The 5 ns step agrees within 0.03 dB, but it leaves
only eleven points on a period of the ninth harmonic at 2 MHz.

The gain-40 figure is -52.8 dBc, the design review's failing case for the
fixed Miller capacitor (DR13), so thd_x40 is a listed miss until the switched
capacitor is in the circuit. Gain 5 gives -67.1 dBc.

Every figure in this note comes from the extracted core with the other
blocks as schematics.
