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

## Operating points

Every bench without the logic (trim, noise, ac, loop, rstloop, drift, the
model's block runs) spends most of its time in operating points, and each one
takes about 700 Newton iterations of dynamic gmin stepping. A profile of one
calibrate run at tt (extracted core) gave 143 s of analysis, 121 s of it in
loading the devices, for 23669 iterations over 7556 time points, so the cost
of a run is the evaluation of the 520 transistors, 330 of them in the core as
extracted, finger by finger. The trim bench at tt on the schematic core (38 s)
was used to try the following, each with the same figures as the bench's own
or none at all:

| Attempt | Result |
|---|---|
| direct Newton first, with a nodeset on the comparator's SR latch | fails in 100 iterations at every code, then gmin stepping, 54 s |
| direct Newton with 500 iterations allowed | fails, then gmin stepping, 79 s |
| gmin stepping with a factor of 100 or 1000 per step | 5450 and 7975 iterations against 4863 |
| source stepping alone | fails at the first code |
| the codes as one dc sweep of an index, through behavioural trim pins | the first point fails after 5 minutes |
| the codes as steps of one transient, 1 us each | 33 s against 38 s, offsets equal to the 1 uV printed |

None was kept, because none saves more than a few percent of a bench that is
itself a seventh of CI.

## Clock of the calibration runs

Half of a calibrate run's time points followed the corners of the clock's
pulse source. A digital clock took a calibrate run at tt from 143 s to 93 s
of analysis, but lost the time step in two of 18 sample runs, and in the
model's draws it turned one decision at ss_cold, so no bench took it
(calibrate-digital-clock.md).

## What is left

The circuit of section 12 costs more per run than the built gain mode: the
core has 328 devices against 285 (the output stage's 40 fingers, the switched
capacitor's switches and the cascode bias). On the day of this run the
machine was also slow: the built gain mode's calibrate deck took 188 s alone
at tt at the start of the session, against 120 s at ss_cold in the README's
earlier record. 201 minutes is about twice the aim. Three rounds of attempts
are recorded above (the cuts, the relative tolerance per bench, and the
operating points), and the cuts left need fewer mismatch runs, which the rows
fix, or fewer devices in the extracted core, so the CPU time stays listed in
signoff/pending. The CI run of 8f6936b, with the same circuit, benches and
figures, took 218 min 13 s of user time in 2228 s, and one calibrate run at
tt alone 162.8 s after it, so the machine's speed moves the total by about
8 %. Spread evenly over two cores as fast as this one, 218 minutes would take
about 111 of the 120 that CI allows.
