# bertrim

bertrim is a self-calibrating baseband amplifier for the receive channel of a
60 or 122 GHz FMCW radar transceiver in IHP SG13G2 on a 3.3 V supply. It
amplifies the mixer's beat signal by -10 (20 dB) through an inverting rppd
feedback network around a two-stage Miller op-amp. At start-up it removes its
own input offset by a successive-approximation search of a 7-bit
sign-magnitude trim code, with the open-loop op-amp serving as the
comparator's preamplifier, so that the input offset after calibration stays
under 0.4 mV.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
electrical characteristics over corners and mismatch, the calibration
sequence, the trim transfer, the model, the logic's results, the core's
layout and the open items. `doc/design_review.rst` keeps the findings on the
plan and where each is covered, and `doc/notes/` holds a short note for every
design failure met on the way, with its cause and fix.

## 1. Use

Two commands set up and test the project on a machine that has the tools of
section 2.

```
.ci/run        # installs what is missing, checks the tools and the kit, runs make test
make test      # the test alone: build, unit tests, signoff run on both configurations
```

`make test` lints the logic and builds its co-simulation library, compiles the
model with OpenVAF, draws the core, runs the unit tests of the scripts
(`python3 -m pytest tests`), runs `signoff run` on `signoff/core.toml` and
`signoff/bertrim.toml`, and prints `signoff/pending`. `make calibrate` runs one
calibration of the whole circuit at tt and prints the offset before and
after, the code and the cycle count.

Two more targets are not run by CI. `make crossed` runs the short benches at
six crossed corners, and `make plots` redraws the datasheet's pictures in
`doc/` (it needs matplotlib). Each picture says that it was generated.

## 2. Required tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE, d_cosim and its vlnggen script | All simulation |
| Verilator 5 and g++ | Lint and the co-simulation library |
| OpenVAF | Compiles the Verilog-A model |
| Icarus Verilog (iverilog, vvp) | Reset test of the logic |
| OpenROAD-flow-scripts under FLOW_HOME, with Yosys and OpenROAD | Synthesis, placement and routing of the logic |
| IHP SG13G2 kit under PDK_ROOT | Device models, PCells and the standard cells |
| KLayout and its Python module (klayout) | Drawing the core, and the kit's DRC deck that signoff runs |
| Magic and Netgen | Extraction and LVS, run by signoff |
| GNU make, Python 3 with NumPy and pytest | Build, scripts and their tests |

`.ci/run` installs make, g++, perl and Python 3 from the distribution, the
klayout module and pytest from PyPI where they are missing, checks that the
other tools, the flow scripts and the kit are present, and runs `make test`.

## 3. Results

The figures of the datasheet come from one run of `make signoff` on commit
6aca8ed (2026-12-20, 8 cores), in which `signoff/core.toml` gave SIGNOFF PASS
and every row of `signoff/bertrim.toml` was met. Every whole-circuit run takes
the core from its extracted layout (C only), with the other blocks as
schematics. The main figures are summarised below, each the worst over the
three corners and, where the row asks for them, over 8 fixed-seed mismatch
samples per corner. Section 5 of the datasheet gives minimum, typical and
maximum for every row, and sections 8 and 9 the model and the logic.

| Row | Limit | Worst | Source |
|---|---|---|---|
| offset_cal_mismatch, offset after calibration | at most 0.4 mV | 0.176 mV (ss_cold sample 6) | extraction |
| cal_cycles | at most 200 | 132.5 | extraction |
| bandwidth, gain 10 | at least 4 MHz | 4.947 MHz (ss_cold) | extraction |
| phase_margin | at least 55 deg | 85.8 deg (ff_hot) | extraction |
| noise at 1 MHz | at most 20 nV/rtHz | 14.88 nV/rtHz (ff_hot) | extraction |
| supply_current, tt | at most 1.5 mA | 0.471 mA | extraction |
| trim_range | at least 15 mV | 16.49 mV (ff_hot) | extraction |
| model_bandwidth, model against transistors | at most 10 % | 1.64 % (ff_hot) | model |
| model_residual, 300 draws per corner | at most 0.4 mV | 0.149 mV (tt) | model |
| logic_bench, logic_reset | 0 | 0 and 0 | logic |
| flow_setup, flow_hold | at least 0 ns | 67.96 ns and 0.099 ns | logic |
| flow_route | 0 | 0 | logic |

`signoff/pending` holds only the two planted-fault misses that the datasheet
describes in section 11. The CI run of commit 6e522f6 (`.ci/run` on a clean
clone) gave the same figure for every row, SIGNOFF PASS for
`signoff/core.toml`, and SIGNOFF OPEN for `signoff/bertrim.toml` with only
those two misses open.

### 3.2 Extracted core against its schematic

The table below was measured on commit 15aec7f, whose circuit and layout are
those of the run above. The extracted column is that commit's CI run, and the
schematic column comes from `signoff sim signoff/bertrim.toml BENCH --corner
CORNER --samples 0 --schematic`, run once at each corner on the same commit.

| Figure | Corner | Extracted | Schematic | Change |
|---|---|---|---|---|
| bandwidth (MHz) | tt | 5.765 | 5.841 | -1.3 % |
| bandwidth (MHz) | ss_cold | 4.947 | 4.996 | -1.0 % |
| bandwidth (MHz) | ff_hot | 6.945 | 7.077 | -1.9 % |
| phase_margin (deg) | tt | 86.9 | 85.5 | +1.4 |
| phase_margin (deg) | ss_cold | 87.7 | 86.3 | +1.3 |
| phase_margin (deg) | ff_hot | 85.8 | 84.1 | +1.7 |

### 3.3 Crossed corners

The short benches of every block were run once outside CI at the crossed
corners by `make crossed` (`crossed/crossed.toml`, SIGNOFF PASS on commit
15aec7f, whose circuit is the one above), with the extracted core. All six run at 3.0 V with dvdd at 1.08 V:
ss at -40 C with passives bcs, ff at 125 C with passives wcs, and sf and fs at
-40 C and 125 C. Every row held at every crossed corner. The limits are those
of the datasheet, and supply current is printed without a limit because the
specification sets it at typical.

| Row | ss_cold_bcs | ff_hot_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|
| offset_cal (mV) | 0.052 | 0.023 | 0.022 | 0.088 | 0.026 | 0.063 |
| cal_cycles | 132.5 | 132.5 | 132.5 | 132.5 | 132.5 | 132.5 |
| bandwidth (MHz) | 7.71 | 4.38 | 6.26 | 5.53 | 6.02 | 5.31 |
| phase_margin (deg) | 85.9 | 87.4 | 86.9 | 86.4 | 87.1 | 86.6 |
| reset_loop (deg) | 68.0 | 81.2 | 74.2 | 73.3 | 76.3 | 75.1 |
| noise (nV/rtHz) | 11.5 | 16.5 | 11.8 | 15.9 | 11.9 | 16.1 |
| supply_current (mA) | 0.488 | 0.492 | 0.417 | 0.592 | 0.402 | 0.572 |
| trim_range (mV) | 17.8 | 15.7 | 16.6 | 17.5 | 16.2 | 17.0 |
| trim_lsb_pos (mV) | 0.286 | 0.253 | 0.266 | 0.282 | 0.260 | 0.274 |
| trim_lsb_neg (mV) | 0.282 | 0.249 | 0.263 | 0.277 | 0.257 | 0.269 |
| startup (us) | 1.34 | 1.20 | 1.41 | 1.18 | 1.40 | 1.19 |
| startup_slow (us) | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_loop (deg) | 81.4 | 81.4 | 82.4 | 80.9 | 82.1 | 80.5 |
| handover (LSB) | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0117 |

With the first cut's PTAT DAC reference the trim LSB rows had failed at all
six crossed corners (0.307 to 0.486 mV, trim bench on the schematic).

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Subcircuits, one block per file |
| layout/ | Layout script of the core and its picture writer |
| rtl/ | Calibration logic and its d_cosim wrapper |
| model/ | Verilog-A model of the core and comparator |
| benches/ | ngspice decks, one per row, with the shared fixture, and the command benches (bias loop, model, logic, flow) |
| flow/ | OpenROAD flow settings and constraints of the logic |
| signoff/ | Sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| crossed/ | Configuration of the crossed-corner runs, kept out of CI |
| tests/ | Unit tests of the scripts, with their inputs in tests/cases/ |
| tests/faults/ | Planted faults, each a patch that is a deliberate test bug |
| doc/ | Datasheet, its pictures and their script, design review and design notes |

## 5. Run times

The times below were measured on this machine (8 cores), with one thread for
each ngspice run. The sum of run times adds the wall time of every run of the
whole-circuit configuration, planted faults included, read from the run
folders' file times.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone of commit 6e522f6, empty HOME, whole | 2782 s (exit 0) |
| Sum of the run times of that CI run | 18964 s in 160 runs (calibrate 8677 s, handover 2491 s, the faults trim_groups_swapped_carry 1744 s and switch_gates_swapped 1662 s, trim 1148 s) |
| `make signoff` on commit 6aca8ed, whole (both configurations) | 2386 s |
| Sum of the run times of that run | 15262 s in 136 runs (calibrate 8088 s, handover 1952 s, the fault trim_groups_swapped_carry 1467 s, trim 862 s, the fault array_unit_group3_as_group4 701 s, model 456 s) |
| One calibrate run at ss_cold, alone (`signoff sim signoff/bertrim.toml calibrate --corner ss_cold --samples 0`) | 364 s |
| One model run per corner, beside the other benches | 149 to 153 s |
| One model run at tt, alone (`signoff sim signoff/bertrim.toml model --corner tt`, tree of commit 7b48de7) | 128 s |
| The flow bench, two threads | 130 s |
| The logic bench | 17 s |

Both runs miss the aim of 30 minutes for CI. The decks of the whole circuit
are the same as in the previous revision, whose CI run took 522 s and whose
calibrate run at ss_cold took 110 s alone, so the machine itself ran about
three times slower on 2026-12-20 (a plain Python loop of 10 million additions
took 2.1 s). The model, logic and flow benches with their two faults add
about 1300 s to the sum of run times. In the run of 6aca8ed the fault
switch_gates_swapped did not simulate, because its layout build failed
(doc/notes/layout-pcell-temp-race.md). The CI run of 6e522f6 simulated it, and
gave the same figure for every row as the run of 6aca8ed.
