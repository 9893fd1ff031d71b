# Hand-over bench run time

The handover bench took 89 s at ss_cold on an idle machine and 301 s in one CI
run, the longest bench of CI, and 38 s at tt (`time signoff sim
signoff/bertrim.toml handover --corner ss_cold --out build/sim_cmp`). Eight
mismatch samples at tt and at ss_cold would have cost more than the rest of
CI.

The bench ran 12 operating points and 13 transients of 1.7 us: three at codes
k - 1, k and k + 1 and ten bisection steps over four LSB either side of the
null. At ss_cold every operating point, the initial one of each transient
included, failed direct Newton and ended in gmin stepping, at about 1.4 s
each. The 25 of them took about 35 s of the 89 s.

The bench now changes the following:

- `.option noopiter` starts every operating point with gmin stepping. At
  ss_cold a point takes 0.55 s and reaches the same solution to ten digits.
- The code search interpolates between code 0 and the end of the range on the
  side of the null before it bisects, so the bench needs 6 or 7 operating
  points in place of 12.
- The flip search decides at the null, then 0.125 LSB further toward the flip,
  then bisects four times. Its grid is the 0.0078 LSB grid of the first
  version, so a flip within 0.125 LSB gives the same figure. A flip further out
  is bracketed by steps to 0.5, 2 and 4 LSB, and none within 4 LSB ends the
  bench with an error.
- The code decisions at k - 1, k and k + 1 are no longer run, because a code
  step moves the residual as a step of INP does and the flip search covers
  them. decisions_wrong is no longer printed.
- Each transient ends at 1600 ns, the end of the strobe cycle, where CMPOUT is
  read. A CMPOUT between 10% and 90% of dvdd ends the bench with an error.

The bench also prints flip_error_uv, and from OUT at the strobe of the first
two transients the integration gain (integration_gain) and the comparator
threshold referred to OUT (threshold_mv), while both lie within 0.3 V of VCM.

Run times and figures of both versions with the first-cut comparator are given
below. Each pair of runs shared the machine, and eight mismatch samples at tt
also gave the same flip error in both versions, from 0.0039 to 0.0508 LSB.

| Corner | Before | After | flip_error_lsb, both | null_mv, both | flip_mv, both |
|---|---|---|---|---|---|
| tt | 38.4 s | 15.1 s | 0.0039062 | -0.021679 | -0.023098 |
| ss_cold | 89.1 s | 16.3 s | 0.0039062 | -0.040544 | -0.041710 |
| ff_hot | 39.8 s | 15.4 s | 0.0039062 | 0.019623 | 0.017749 |

Every figure in this note comes from the schematic, with estimated wire loads.
