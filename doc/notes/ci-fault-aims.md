# Planted faults aimed at short rows

A planted fault reruns its row at every corner and sample of that row, so
its cost is the row's number of runs times the run time of its bench. Each
fault was checked against the rows that cost less than its own: the patch
was applied to a copy of the worktree under /tmp, built as the fault's build
line says, and the candidate bench was run at tt (`signoff sim
signoff/bertrim.toml BENCH --corner tt --samples 0`, extracted core). A fault
was moved only where a cheaper row failed.

## 1. Run times

The one-run rows and the benches of the candidates took the times below at
tt. The clean benches of one-run rows ran one after the other, the others
beside up to two more runs, on a machine shared with other work.

| Bench | Rows | Runs per row | Run time at tt |
|---|---|---|---|
| logic | logic_bench, logic_reset | 1 | 24.9 s |
| gainstep | gain_change | 1 | 26.5 s |
| idle | supply_current | 1 | 28.3 s |
| thd | thd (stretch), thd_x5, thd_x40 | 1 | 65.0 s |
| calibrate | function_tt | 1 | 195.0 s |
| ac | gain_x10 and the other gain rows | 3 | 39.0 s (43.4 s at ss_cold, 45.9 s at ff_hot) |
| trim | trim_range, trim_lsb_pos, trim_lsb_neg | 3 | 48.5 s |
| trim | trim_carry | 24 | 48.5 s |
| handover | handover | 3 | 103.0 s |
| model | model_residual | 3 | 944 s for the three in the README's CI run |

## 2. Results

The faults, the candidates run and the rows they are now aimed at are listed
below.

| Fault | Row before | Candidate, run at tt with the patch | Result | Row now |
|---|---|---|---|---|
| comparator_inputs_swapped | function_tt | handover | fails (no flip within 4 LSB), 118.4 s, and 117.3 s and 117.2 s at ss_cold and ff_hot, 352.9 s for the row | function_tt |
| trim_groups_swapped | function_tt | logic | passes, 26.4 s (the patch reaches no simulated netlist) | logic_bench |
| trim_groups_swapped_carry | trim_carry | logic | passes, as above | logic_reset |
| switch_gates_swapped | function_tt | trim | range 17.002 mV and LSB 0.27375 and 0.26988 mV pass, 48.5 s; only the carry step of 29.99 LSB fails, in the 24-run trim_carry | function_tt |
| rounding_sign_inverted | logic_bench | logic | fails (16 failures), 24.8 s | logic_bench |
| array_unit_group3_as_group4 | model_residual | trim | passes (carry step 0.0006 LSB), 53.2 s | model_residual |
| array_unit_group3_as_group4 | | handover | passes (0.0156 LSB), 87.4 s | |
| array_unit_group3_as_group4 | | calibrate | passes (code 32, 0.127753 mV), 232.2 s | |
| gain10_tap_after_9_units | gain_x10 | gainstep | the bench stops with an error (gain 10 settles at 19.046 dB), 26.3 s | gain_x10 |

The two entries on trim_groups_swapped.patch change cells/trimdac.spice,
which no whole-circuit run simulates since the core comes from its extracted
layout (the note on the swapped-group fault). Both stay listed misses in
signoff/pending, and each now reruns one logic run of about 25 s in place of
one calibrate run and 24 trim runs. The logic bench is the cheapest one-run
row by a small margin, and it builds no extracted core.

The gain-10 tap fault stays on gain_x10. The GAIN-change bench does stop on
it, because it checks the gain that each segment settles to against the
row's window, but a bench that stops prints no figure, and signoff counts a
fault as caught only where a row goes from a met figure to a missed one. The
CI run of 661f74a listed it as not caught ("no item of spec:gain_change went
from pass to fail") with the bench's error, so the fault was aimed back at
the three ac runs.

The swapped comparator inputs also fail the hand-over row, but at three
corners that costs more than the one calibrate run. The unit typed into the
wrong group leaves codes 31 and 32 and the nominal null alone, so only the
model's 300 draws of offsets reach the codes whose step it changes.
