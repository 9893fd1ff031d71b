# Logic bench offsets beyond the model's linear range

The logic bench sets each case by the model op-amp's own offset (vos), given in LSB of the model's trim DAC. The first version of benches/logic.py converted that number to volts with the small-signal LSB, iunit/gm1, which is 0.2687 mV with the tt defaults of model/bertrim.va. Four of the eighteen cases then ended one code short of the nearest code (benches/logic.py run by hand with SIGNOFF_DIR set, linear conversion):

| Case | Offset (LSB) | vos (mV) | Expected code | Final code |
|---|---|---|---|---|
| plus_42p55 | 42.55 | 11.4313 | 43 | 42 |
| reset_mid_search | -37.55 | -10.0881 | -38 | -37 |
| plus_62p6 | 62.60 | 16.8179 | 63 | 62 |
| minus_62p6 | -62.60 | -16.8179 | -63 | -62 |

The model's first stage delivers i1max tanh(gm1 vd / i1max), and the trim current is injected at its output node. The offset that n units of the DAC null is therefore (i1max / gm1) atanh(n iunit / i1max), which lies above n LSB by 0.04 LSB at 21.45 units, 0.34 LSB at 42.55 units and 1.09 LSB at 62.6 units. An offset of 62.6 small-signal LSB is nulled by 61.56 units, so the search correctly ended on 62. The logic was right and the case was not what its name said.

The bench now converts the number of DAC units to vos through the same atanh, with gm1, iunit and i1max read from the defaults in model/bertrim.va and passed to the model explicitly. Each case therefore keeps its residual against the DAC steps that the logic actually takes, and its expected code is still the nearest code, saturating at 63. Small offsets are unchanged (one unit is 0.268658 mV against 0.268657 mV). With the fix all eighteen cases of that run met, and the twenty of the later list (with plain 0.95 LSB of both signs) meet too (`signoff sim signoff/bertrim.toml logic --out build/sim_logic`).

Every figure in this note comes from the behavioural model with the tt defaults it had then (i1max 50 uA, iunit 0.18 uA). The defaults fitted later (i1max 100 uA, the tail current) compress far less, 0.4 % at full scale, and the bench follows them because it reads the defaults from model/bertrim.va.
