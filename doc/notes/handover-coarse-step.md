# Hand-over bench at a coarser step

The hand-over bench closed its window on the flip 0.125 LSB from the null and
bisected four times, to 1/128 LSB, and it printed the middle of the last
interval. Every nominal run therefore printed 0.0039 LSB, the floor of that
grid, against a limit of 0.05 LSB, and the 19 hand-over runs of a CI run took
about a fifth of its CPU time.

The window now closes 0.0625 LSB from the null and two bisections follow,
which bounds the flip to 1/64 LSB. A flip further out is bracketed by steps
to 0.25, 1 and 4 LSB as before, so at most seven decision slots are run in
place of nine. The figure flip_error_lsb (and flip_error_uv) is the end of
the last interval farther from the null, so it can overstate the error by up
to 1/64 LSB but never understate it. The interval ends lie at whole multiples
of 1/64 LSB from the null, so a flip within 3/64 LSB (0.047) passes, one
beyond it fails, and only a flip between 0.047 and 0.05 LSB fails by the step
alone. flip_mv is still the middle of the interval.

Both versions were run at tt (`signoff sim signoff/bertrim.toml handover
--corner tt --samples 0`, extracted core, other runs on the machine).

| Version | Decision slots run | Run time | flip_error_lsb | null_mv | flip_mv |
|---|---|---|---|---|---|
| 0.125 LSB window, four bisections, middle | 6 | 118.8 s | 0.0039062 | -0.014863 | -0.015923 |
| 0.0625 LSB window, two bisections, far end | 4 | 103.0 s | 0.015625 | -0.014863 | -0.016982 |

Run again side by side, the two versions took 121.9 s and 93.3 s. The two
flips agree within the new interval. The seven operating points of
the code and null search are common to both versions, so the run time falls
by less than the number of slots. The comparator threshold that the bench
derives from the middle of the interval (threshold_mv) moved from 0.010 to
-0.354 mV at OUT, because the middle moved by 1.06 uV and the integration
gain is 344, not because the circuit changed.
