# Calibration clock as a digital signal

## Failure

A profile of the calibrate run at tt (extracted core, ngspice `rusage`) gave
7556 time points for 19.8 us, and half of them fell in the first 5 ns after
an edge of the 10 MHz clock, before the release and after done as much as in
the search. The clock's pulse source reaches only the logic through its
bridge, yet each of its four corners per period is a breakpoint, after which
the time step starts small again.

The clock was made a digital oscillator (XSPICE d_osc) with its edges at
50.5 ns and every 50 ns after, where the pulse crossed dvdd/2. At tt the run
took 93 s of analysis against 143 s, with 3659 time points, and gave the same
code with the offset 0.4 uV higher. Over the nominal runs and 8 samples at
ss_cold and tt, two runs then lost the time step 1 ns after a rising clock
edge, where the logic's bridges end their ramps ("trouble with node vcm"):

| Run | Step limit | Other settings | Result |
|---|---|---|---|
| ss_cold sample 3 | 20 ns | | lost at 9.2515 us |
| ss_cold sample 3 | 20 ns | relative tolerance 5e-4 | lost at 2.8515 us |
| ss_cold sample 3 | 20 ns | minbreak 1e-12 | lost at 9.2515 us |
| ss_cold sample 3 | 10 ns | | passed, 106 s |
| ss_cold sample 3 | 5 ns | | passed, 134 s |
| tt sample 4 | 10 ns | | lost at 5.9515 us |
| tt sample 4 | 10 ns | minbreak 1e-12 | lost at 5.9515 us |
| tt sample 4 | 20 ns | edges 28 ps later | lost at 5.9515 us |
| tt sample 4 | 20 ns | 0.3 ns output delay | lost at 4.3515 us |
| ss_cold sample 3 | 20 ns | edges 28 ps later | lost at 14.0515 us |

With the pulse source the logic's edges come at the first time point past
the crossing, with the step already small, and no run of CI has lost its
step.

The model's calibration draws (model_cal.sp, the Verilog-A model with the
same logic) ran with the digital clock at all three corners in 102 to 113 s
against about 199 s. At tt and ff_hot every draw ended as before, but at
ss_cold draw 251 (own offset 5.73 mV, comparator offset -0.68 mV) ended at
code 20 instead of 21, and its residual went from -0.013 to 0.269 mV, the
corner's new worst. A clock edge 0.5 ns earlier against the analog circuit
turned that draw's last decision.

## Fix

Every bench keeps the pulse clock, so the rows keep the clock timing they
were judged with. The draw that turned is within the 0.4 mV limit either way,
and it shows that the model's worst residual over 300 draws can depend on
sub-nanosecond timing where a draw's last decision is close.
