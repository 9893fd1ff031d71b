# CPU time of CI

CI's CPU time must stay under 100 minutes on the machine that measures it
(architecture, section 12.7). The CI run of a3e4664 on a clean clone with an
empty HOME (8 cores) took 2064 s and 201 min 12 s of user time (3 min 36 s of
system time). One calibrate run at tt alone on the same machine, after that
run (`signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0`),
took 172.4 s of user time, so CI costs about 70 calibrate runs.

## Where it goes

The run folders' file times give each run's wall time in that CI run, which
on a machine running eight at once is close to its CPU time. Summed by bench
(specification rows only, 10979 s in all, without the faults):

| Bench | Runs | Time (s) |
|---|---|---|
| calibrate | 27 | 4252 |
| trim | 27 | 1674 |
| handover | 19 | 1458 |
| noise | 3 | 795 |
| drift | 8 | 636 |
| model | 3 | 596 |
| calgain | 3 | 414 |
| startup | 3 | 336 |
| ac, loop, rstloop | 9 | 460 |
| flow, thd, gainstep, logic, idle, biasloop | 8 | 357 |

The faults took 559 s of wall time on top. 72 of the runs are the mismatch
samples that rows require (24 calibrate, 24 trim, 16 hand-over, 8 drift),
and they take more than half of the time.

## What was cut

- The two listed misses rerun one logic run each instead of a calibrate run
  and 24 trim runs (ci-fault-aims.md).
- The hand-over bisection stops at 1/64 LSB and reports the upper end of its
  interval (handover-coarse-step.md).
- The thd bench gives three figures in 125 s (thd-run-time.md).
- The calibrate and calgain benches run at a relative tolerance of 1e-3, the
  hand-over and idle benches at 3e-3. Each gave the final codes and the
  offsets within 0.4 uV of the configuration's 1e-4 at all three corners, and
  took about two thirds (calibrate) and three fifths (hand-over) of the time.
  3e-3 lost the time step in one calibrate sample at tt and 1e-2 in the
  nominal calibrate run at tt, so neither was kept for calibration. The
  startup, GAIN-change and thd benches moved by 0.1 to 14 % at looser
  tolerances and keep 1e-4.
- The trim bench's operating points were tried with the trim pins altered in
  place of a reset (62 s against 63 s at tt) and without the gmin-stepping
  start (67 s), and neither was kept.

## What is left

The circuit of section 12 costs more per run than the built gain mode: the
core has 328 devices against 285 (the output stage's 40 fingers, the switched
capacitor's switches and the cascode bias). On the day of this run the
machine was also slow: the built gain mode's calibrate deck took 188 s alone
at tt at the start of the session, against 120 s at ss_cold in the README's
earlier record. 201 minutes is about twice the aim, and the cuts left need
fewer mismatch runs, which the rows fix, so the CPU time stays listed in
signoff/pending.
