# GAIN changed during the search

The logic decodes GAIN combinationally, so a change during calibration
reaches the taps while the op-amp runs open loop as the comparator's
preamplifier. The calgain bench puts two such changes inside the search: GAIN
goes from 01 to 11 halfway through the integration of decision 1 (trial code
32) and back to 01 halfway through that of decision 6 (trial code 31). At the
nominal test offset of 31.5 LSB these are the two trials half an LSB from the
null. The bench stops with an error unless each edge finds S_short on, S_rst
off and the comparator clock low. It then reads the offset and the gain at
gain 10 after done, as the calibrate bench does.

On the circuit and logic of this branch every corner ended on the code and
offset of the calibrate run without a GAIN change (`signoff sim
signoff/bertrim.toml calgain --corner CORNER --out build/sim_calgain_CORNER`,
extracted core), so offset_cal_gain_change holds.

| Corner | Final code | offset_mv | Calibrate run | Run time |
|---|---|---|---|---|
| tt | +32 | 0.127753 | 0.127753 | 188 s |
| ss_cold | -32 | 0.117998 | 0.1180 | 216 s |
| ff_hot | +32 | 0.128656 | 0.1287 | 225 s |

The calibrate run at tt is that of this branch. At ss_cold and ff_hot it is
the figure of the CI run given in the README, on the same circuit.

A copy of the deck at tt that wrote OA, once with the changes and once with
GAIN held at 01, showed what the taps do to the comparator's node. Each tap
edge kicks OA by about 20 mV for about 10 ns. At the strobe of decision 1 OA
was 1.7 mV lower than without the change, against a ramp 44 mV below VCM, and
at the strobe of decision 6 it was 0.27 mV higher, against 51 mV above VCM.
Divided by the integration gain of the hand-over bench (344), the first is
about 5 uV, or 0.018 LSB, at the input. Between the two edges the gain-40
string loads OA, and OA at the strobes of decisions 2 to 5 differed by up to
51 mV, with the residual of those trials several LSB from zero.

A change at a decision whose residual lies within a few hundredths of an LSB
of the threshold can therefore flip that decision. At this test offset the
only such decision is the rounding one, where either result leaves half an
LSB, so the row cannot show it. The logic that turns every tap off from the
release to done (architecture, section 12.3) removes the path, and the bench
then runs the search with the taps off throughout.

With that logic, the switched Miller capacitor and the redrawn core, the CI
run of a3e4664 (extracted core) gives the calgain run the calibrate run's
code and offset at every corner: +32 and 0.109968 mV at tt, -31 and
0.096148 mV at ss_cold, +32 and 0.123252 mV at ff_hot.

## Gain read at gain 5

The calibrate bench printed gain_cal_x5_db without judging it, so
offset_cal_x5 could pass with GAIN never switched (DR16). The bench now stops
with an error unless that gain lies within 13.779 to 14.179 dB, the window of
gain_x5. A copy of the deck at tt with GAIN0 held high after the release
stopped with "gain 19.976 dB after GAIN went to 5, above 14.179 dB", and every
row of the calibrate bench went unmeasured. The deck of this branch gives the
figures of the deck before the shared includes to the printed digit (offset
0.127753 mV, at gain 5 0.140371 mV, gain 19.976 and 13.9564 dB, code 32, 132.54
cycles, PDAC error 35 uV).
