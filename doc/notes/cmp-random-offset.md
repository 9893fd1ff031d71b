# Comparator random offset at the hand-over limit

With mismatch, the comparator's flip point lay up to 19.6 uV from the
closed-loop null at tt (0.0508 LSB, sample 1) and 16.3 uV at ss_cold (0.0508
LSB, sample 1), against the 0.05 LSB of the handover_mismatch row. The runs
were `signoff sim signoff/bertrim.toml handover --corner tt --samples 8` and
the same at ss_cold. With a temperature-flat trim LSB of 0.26 mV the limit is
13 uV, which three of the sixteen samples exceeded. The comparator threshold
referred to OUT at the strobe (threshold_mv) spread from -6.3 to 4.5 mV at tt,
and the integration gain was 335 to 347 at tt and 295 to 307 at ss_cold.

A block-level testbench of the comparator schematic (a design deck, not
committed) split the threshold spread by device group. It ran 30 seeds at tt
with mismatch on one group at a time, INP from 200 ohm with 2 pF and INN from
VCM through 500 ohm with 1 pF, and a bisection of 13 strobes for each seed.
The sigma of each group is given below, and the new comparator as a whole
gives 0.81 mV at ss_cold.

| Group | Sigma, first cut | Sigma, now |
|---|---|---|
| Input pair | 3.0 mV | 0.76 mV |
| Latch NMOS | 1.6 mV | 0.34 mV |
| Latch PMOS | 0.94 mV | 0.19 mV |
| Reset devices | 0.45 mV | 0.08 mV |
| Latch buffers | 0.27 mV | 0.07 mV |
| Whole comparator, 60 seeds | 3.5 mV | 0.88 mV |

The 12/1.5 um pair gave 2.3 mV from its threshold spread alone. The rest came
from the kit's 3 nm length spread, which does not shrink with area, at a pair
overdrive near 1 V, because the 4/0.45 um tail pulled its node to ground at
the strobe. That overdrive also left the pair a gain of only about 2 ahead of
the latch, so the latch devices counted almost in full.

The pair is now 64/4 um and the tail 2/1 um, which lowers the overdrive and
raises the gain ahead of the latch. The latch devices are 8/2 um, and the
reset devices and latch buffers have 1.8 um length. The pair's gate
capacitance grew to about 1.2 pF, and with the 0.49 pF filter capacitors the
kickback moved the nominal threshold by -1.0 mV at tt and -1.4 mV at ff_hot
when VCM had only 100 fF. The filter capacitors are therefore 2.4 pF (40 um
square), which brings that shift to -0.08 and -0.11 mV. The filter time
constant grows to 24 ns, 2.4% of the integration. After the opposite decision,
1 mV is decided within 7.4 ns at tt, 7.8 ns at ss_cold, 8.2 ns at ff_hot and
10.0 ns at ff_hot_wcs, and 0.1 mV within 11.5 ns.

The same bench with 8 samples then gave the flip errors below. The hand-over
itself puts the integrator's null 1.4 uV (tt) to 1.8 uV (ss_cold) below the
closed-loop null in every sample, and the bisection resolves 0.0078 LSB.

| Sample | tt, uV | tt, LSB | ss_cold, uV | ss_cold, LSB |
|---|---|---|---|---|
| 1 | 4.51 | 0.0117 | 6.25 | 0.0195 |
| 2 | 1.42 | 0.0039 | 3.50 | 0.0117 |
| 3 | 1.36 | 0.0039 | 1.11 | 0.0039 |
| 4 | 1.46 | 0.0039 | 3.59 | 0.0117 |
| 5 | 1.34 | 0.0039 | 3.25 | 0.0117 |
| 6 | 1.31 | 0.0039 | 1.12 | 0.0039 |
| 7 | 1.43 | 0.0039 | 1.18 | 0.0039 |
| 8 | 4.34 | 0.0117 | 3.31 | 0.0117 |

The integration gain is lowest at the crossed corner ff_hot_wcs (264), outside
CI. Eight samples there (`signoff sim crossed/crossed.toml handover --corner
ff_hot_wcs --samples 8`) gave at most 8.7 uV (0.0195 LSB, sample 1).

The larger comparator input loads OUT through 10 kohm. The reset follower's
phase margin at ff_hot went from 57.8 to 59.2 degrees, the gain-10 bandwidth
at ss_cold from 5.07 to 5.00 MHz and the gain-10 phase margin at ff_hot from
84.9 to 84.0 degrees. Calibration still ends at 0.027 mV at tt and 0.085 mV at
ss_cold (`signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0`).

Every figure in this note comes from the schematic, with estimated wire loads.
