# bertrim

bertrim is a self-calibrating baseband amplifier for the receive channel of a
60 or 122 GHz FMCW radar transceiver in IHP SG13G2 on a 3.3 V supply. It
amplifies the mixer's beat signal by -5, -10, -20 or -40 (14 to 32 dB), set
by two logic pins, through an inverting string of rppd units around a
two-stage Miller op-amp. Gain 10 is the specification's setting. At start-up
it removes its own input offset by a successive-approximation search of a
7-bit sign-magnitude trim code, with the open-loop op-amp serving as the
comparator's preamplifier, so that the input offset after calibration stays
under 0.4 mV.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
electrical characteristics over corners and mismatch, the gain settings, the
calibration sequence, the trim transfer, the model, the logic's results, the
core's layout and the open items. `doc/design_review.rst` keeps the findings on
the plan and on the built design and where each is covered, and `doc/notes/`
holds a short note for every design failure met on the way, with its cause and
fix.

## 1. Use

Two commands set up and test the project, and run its main job, on a machine
that has the tools of section 2.

```
.ci/run          # installs what is missing, checks the tools and the kit, runs make test
make calibrate   # one calibration of the whole circuit at tt
```

`make calibrate` prints the offset before and after calibration
(offset_pre_mv and offset_mv, input-referred), the final signed code, the
cycles from the release to done, and the offset at gain 5. `make test` lints
the logic and builds its co-simulation library, compiles the model with
OpenVAF, draws the core, runs the unit tests of the scripts (`python3 -m
pytest tests`), runs `signoff run` on `signoff/core.toml` and
`signoff/bertrim.toml`, and prints `signoff/pending`.

Three more targets are not run by CI. `make crossed` runs the short benches
at six crossed corners, `make vcm` runs ac, noise and calibrate with VCM 50 mV
either side of vdd/2, and `make plots` redraws the datasheet's pictures in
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
| matplotlib | `make plots` only |

`.ci/run` installs make, g++, perl and Python 3 from the distribution, the
klayout module and pytest from PyPI where they are missing, checks that the
other tools, the flow scripts and the kit are present, and runs `make test`.

## 3. Results

### 3.1 Main rows

The figures below come from the CI run of commit 96feab8 (`.ci/run` on a
clean clone with an empty HOME, 2026-12-20, 8 cores). In it
`signoff/core.toml` gave SIGNOFF PASS, and `signoff/bertrim.toml` gave
SIGNOFF OPEN with every row met and only the two planted-fault misses of the
pending list open. Every whole-circuit run takes the core from its extracted
layout (C only), with the other blocks as schematics. Each figure is the worst
over the three corners and, where the row asks for them, over 8 fixed-seed
mismatch samples per corner. The datasheet gives minimum, typical and maximum
for every row.

| Row | Limit | Worst | Source |
|---|---|---|---|
| offset_cal_mismatch, offset after calibration | at most 0.4 mV | 0.163 mV (ss_cold sample 4) | extraction |
| offset_cal_x5_mismatch, the same read at gain 5 | at most 0.4 mV | 0.179 mV (ss_cold sample 4) | extraction |
| cal_cycles | at most 200 | 132.5 (tt) | extraction |
| gain_x5, gain from the IN pin | 13.98 dB +-0.2 | 13.950 to 13.959 dB | extraction |
| gain_x10, gain from the IN pin | 20 dB +-0.2 | 19.970 to 19.978 dB | extraction |
| gain_x20, gain from the IN pin | 26.02 dB +-0.2 | 25.984 to 25.995 dB | extraction |
| gain_x40, gain from the IN pin | 32.04 dB +-0.2 | 31.991 to 32.005 dB | extraction |
| bandwidth, gain 10 | at least 4 MHz | 5.104 MHz (ss_cold) | extraction |
| bandwidth_x5 | at least 7 MHz | 8.86 MHz (ss_cold) | extraction |
| bandwidth_x20 | at least 2 MHz | 2.77 MHz (ss_cold) | extraction |
| bandwidth_x40 | at least 1 MHz | 1.449 MHz (ss_cold) | extraction |
| phase_margin, every gain | at least 55 deg | 81.9 deg (phase_margin_x5, ff_hot) | extraction |
| noise at 1 MHz, every gain | at most 20 nV/rtHz | 15.27 nV/rtHz (noise_x5, ff_hot) | extraction |
| supply_current, tt | at most 1.5 mA | 0.480 mA (tt) | extraction |
| trim_range | at least 15 mV | 16.50 mV (ff_hot) | extraction |
| gain_change, tt | at most 2 us | 0.39 us (tt) | extraction |
| model_bandwidth, model against transistors | at most 10 % | 5.20 % (ff_hot) | model |
| model_residual, 300 draws per corner | at most 0.4 mV | 0.149 mV (tt) | model |
| logic_bench, logic_reset | 0 | 0 and 0 | logic |
| flow_setup, flow_hold | at least 0 ns | 39.26 ns and 0.115 ns | logic |
| flow_route | 0 | 0 | logic |

### 3.2 Calibrate runs

Every calibrate run reads the amplifier's own offset, then moves INP so that
the total offset lies at the test offset below, counted in LSB of the trim
bench at the corner (negative at ss_cold). The sample's seed picks the
position, 1/8 LSB apart, and seed 1, which the nominal runs share, sits on the
31.5 LSB rounding threshold. The runs of the same CI run are given below, with
the offset after calibration read at gain 10 and again at gain 5.

| Run | Test offset (LSB) | Final code | Offset (mV) | Offset at gain 5 (mV) | Offset before trim (mV) |
|---|---|---|---|---|---|
| tt | +31.500 | +32 | 0.1278 | 0.1404 | 0.016 |
| tt sample 1 | +31.500 | +31 | 0.1073 | 0.1180 | 2.819 |
| tt sample 2 | +31.625 | +32 | 0.0418 | 0.0458 | 1.320 |
| tt sample 3 | +31.750 | +32 | 0.1012 | 0.1113 | 1.399 |
| tt sample 4 | +31.875 | +32 | 0.0862 | 0.0947 | 0.619 |
| tt sample 5 | +31.000 | +31 | 0.1053 | 0.1156 | 1.575 |
| tt sample 6 | +31.125 | +31 | 0.0343 | 0.0377 | 0.306 |
| tt sample 7 | +31.250 | +31 | 0.1203 | 0.1323 | 1.651 |
| tt sample 8 | +31.375 | +32 | 0.0893 | 0.0981 | 2.842 |
| ss_cold | -31.500 | -32 | 0.1180 | 0.1295 | 0.043 |
| ss_cold sample 1 | -31.500 | -32 | 0.0092 | 0.0101 | 2.682 |
| ss_cold sample 2 | -31.625 | -32 | 0.1236 | 0.1358 | 1.342 |
| ss_cold sample 3 | -31.750 | -32 | 0.0416 | 0.0458 | 1.446 |
| ss_cold sample 4 | -31.875 | -32 | 0.1627 | 0.1788 | 0.653 |
| ss_cold sample 5 | -31.000 | -31 | 0.0199 | 0.0218 | 1.477 |
| ss_cold sample 6 | -31.125 | -31 | 0.0178 | 0.0195 | 0.239 |
| ss_cold sample 7 | -31.250 | -31 | 0.0029 | 0.0032 | 1.593 |
| ss_cold sample 8 | -31.375 | -31 | 0.0448 | 0.0491 | 2.713 |
| ff_hot | +31.500 | +32 | 0.1287 | 0.1409 | 0.042 |
| ff_hot sample 1 | +31.500 | +31 | 0.0663 | 0.0737 | 2.994 |
| ff_hot sample 2 | +31.625 | +32 | 0.0581 | 0.0633 | 1.186 |
| ff_hot sample 3 | +31.750 | +32 | 0.0433 | 0.0482 | 1.221 |
| ff_hot sample 4 | +31.875 | +32 | 0.0913 | 0.0996 | 0.466 |
| ff_hot sample 5 | +31.000 | +31 | 0.0489 | 0.0531 | 1.686 |
| ff_hot sample 6 | +31.125 | +31 | 0.0469 | 0.0522 | 0.392 |
| ff_hot sample 7 | +31.250 | +31 | 0.0915 | 0.1013 | 1.662 |
| ff_hot sample 8 | +31.375 | +32 | 0.0778 | 0.0849 | 2.947 |

### 3.3 Noise at both ends of the trim range

The noise bench reads the input noise at 1 MHz at codes 0, +63 and -63 at
gain 10, because at full code every DAC unit feeds the first-stage load. The
reference branch is scaled so that the units mirror it 63 to 64
(`doc/notes/dac-reference-noise.md`). The figures of the same CI run are
given below, in nV/rtHz at the IN pin with the source noiseless.

| Corner | Code 0 | Code +63 | Code -63 |
|---|---|---|---|
| tt | 12.04 | 12.69 | 12.68 |
| ss_cold | 10.89 | 11.65 | 11.64 |
| ff_hot | 13.48 | 14.00 | 13.98 |

### 3.4 Extracted core against its schematic

The extracted column below is the same CI run. The schematic column comes
from `signoff sim signoff/bertrim.toml BENCH --corner CORNER --schematic`,
run once for ac and loop at each corner on the tree of commit dbe2560, whose
circuit is the one of that run.

| Figure | Corner | Extracted | Schematic | Change |
|---|---|---|---|---|
| bandwidth, gain 10 (MHz) | tt | 5.958 | 6.043 | -1.4 % |
| bandwidth, gain 10 (MHz) | ss_cold | 5.104 | 5.159 | -1.1 % |
| bandwidth, gain 10 (MHz) | ff_hot | 7.206 | 7.354 | -2.0 % |
| bandwidth, gain 5 (MHz) | tt | 10.411 | 10.736 | -3.0 % |
| bandwidth, gain 5 (MHz) | ss_cold | 8.857 | 9.077 | -2.4 % |
| bandwidth, gain 5 (MHz) | ff_hot | 12.705 | 13.239 | -4.0 % |
| bandwidth, gain 40 (MHz) | tt | 1.681 | 1.678 | +0.2 % |
| bandwidth, gain 40 (MHz) | ss_cold | 1.449 | 1.445 | +0.3 % |
| bandwidth, gain 40 (MHz) | ff_hot | 2.014 | 2.015 | -0.1 % |
| phase margin, gain 10 (deg) | tt | 84.5 | 83.2 | +1.4 |
| phase margin, gain 10 (deg) | ss_cold | 85.2 | 83.9 | +1.3 |
| phase margin, gain 10 (deg) | ff_hot | 83.2 | 81.6 | +1.6 |
| phase margin, gain 5 (deg) | tt | 84.0 | 81.7 | +2.3 |
| phase margin, gain 5 (deg) | ss_cold | 85.1 | 83.0 | +2.1 |
| phase margin, gain 5 (deg) | ff_hot | 81.9 | 79.3 | +2.6 |

### 3.5 Crossed corners

The short benches of every block were run once outside CI at the crossed
corners by `make crossed` (`crossed/crossed.toml`, SIGNOFF PASS on the tree of
commit 9047342, whose circuit is the one above), with the extracted core, at
gain 10. All six run at 3.0 V with dvdd at 1.08 V: ss at -40 C with passives
bcs, ff at 125 C with passives wcs, and sf and fs at -40 C and 125 C. Every
row held at every crossed corner. The limits are those of the datasheet, and
supply current is printed without a limit because the specification sets it
at typical.

| Row | ss_cold_bcs | ff_hot_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|
| offset_cal (mV) | 0.129 | 0.105 | 0.057 | 0.007 | 0.105 | 0.018 |
| cal_cycles | 132.5 | 132.5 | 132.5 | 132.5 | 132.5 | 132.5 |
| gain (dB) | 19.977 | 19.969 | 19.977 | 19.969 | 19.976 | 19.968 |
| bandwidth (MHz) | 8.05 | 4.51 | 6.48 | 5.72 | 6.23 | 5.48 |
| phase_margin (deg) | 82.7 | 85.3 | 84.3 | 83.8 | 84.6 | 84.0 |
| reset_loop (deg) | 78.3 | 83.4 | 81.2 | 78.7 | 82.1 | 79.9 |
| noise (nV/rtHz) | 10.57 | 15.62 | 10.86 | 15.02 | 10.98 | 15.22 |
| supply_current (mA) | 0.499 | 0.499 | 0.427 | 0.601 | 0.411 | 0.581 |
| trim_range (mV) | 17.8 | 15.7 | 16.6 | 17.5 | 16.2 | 17.0 |
| trim_lsb_pos (mV) | 0.286 | 0.253 | 0.266 | 0.282 | 0.260 | 0.274 |
| trim_lsb_neg (mV) | 0.282 | 0.249 | 0.263 | 0.277 | 0.257 | 0.270 |
| startup (us) | 1.36 | 1.20 | 1.43 | 1.19 | 1.42 | 1.19 |
| startup_slow (us) | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_loop (deg) | 88.3 | 88.9 | 88.5 | 88.7 | 88.5 | 88.7 |
| handover (LSB) | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0039 |

### 3.6 Common mode

VCM and the source EMF at IN were moved together by 50 mV either side of
vdd/2 by `make vcm` (`crossed/vcm.toml`, SIGNOFF PASS on the tree of commit
dbe2560), at tt and ss_cold, with the extracted core. Every row held, and no
figure moved by more than 1 % from its value at vdd/2.

| Row | tt_vcm_low | tt_vcm_high | ss_cold_vcm_low | ss_cold_vcm_high |
|---|---|---|---|---|
| offset_cal (mV) | 0.128 | 0.127 | 0.119 | 0.117 |
| cal_cycles | 132.5 | 132.5 | 132.5 | 132.5 |
| gain (dB) | 19.975 | 19.976 | 19.978 | 19.978 |
| bandwidth (MHz) | 5.96 | 5.96 | 5.10 | 5.11 |
| noise (nV/rtHz) | 12.68 | 12.70 | 11.63 | 11.66 |
| final code | 32 | 32 | -32 | -32 |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Subcircuits, one block per file, the amplifier level and the top cell |
| layout/ | Layout script of the core and its picture writer |
| rtl/ | Calibration search, gain decode, their top and its d_cosim wrapper |
| model/ | Verilog-A model of the core and comparator |
| benches/ | ngspice decks, one per row, with the shared sources and fixtures, and the command benches (bias loop, model, logic, flow) |
| flow/ | OpenROAD flow settings and constraints of the logic |
| signoff/ | Sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| crossed/ | Configurations of the crossed-corner and common-mode runs, kept out of CI |
| tests/ | Unit tests of the scripts, with their inputs in tests/cases/ |
| tests/faults/ | Planted faults, each a patch that is a deliberate test bug |
| doc/ | Datasheet, its pictures and their script, design review and design notes |

## 5. Run times

The times below were measured on this machine (8 cores), with one thread for
each ngspice run. The CPU time is the user time of `.ci/run` and every
command it ran, which `.ci/run` prints at its end. The sum of run times
adds the wall time of every run of the whole-circuit configuration, planted
faults included, read from the run folders' file times. Runs that shared the
machine with eight others take longer than alone, so that sum exceeds the CPU
time.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone of commit 96feab8, empty HOME, whole | 1918 s (exit 0) |
| its `signoff/core.toml`, spec and faults | 8 s and 3 s |
| its `signoff/bertrim.toml`, spec | 1077 s |
| its `signoff/bertrim.toml`, faults | 811 s |
| its CPU time, user and system | 9940 s and 146 s |
| Sum of the run times of that CI run | 12924 s in 148 runs (calibrate 3501 s, the fault trim_groups_swapped_carry 2380 s, handover 1973 s, the fault array_unit_group3_as_group4 944 s, trim 939 s) |
| `.ci/run` on a clean clone of commit 463151e, empty HOME, whole | 1653 s (exit 0), spec 1014 s, faults 612 s, CPU 9217 s user and 137 s system, sum of run times 11656 s in 148 runs |
| `make signoff` on commit c31bb43, whole (both configurations) | 2015 s, CPU 10980 s user |
| One calibrate run at ss_cold, alone (`signoff sim signoff/bertrim.toml calibrate --corner ss_cold --samples 0`, tree of commit 96feab8) | 120 s |

The CPU time of CI came down from 296 minutes in the review's run of 1d56d37
to 166 minutes here, with the gain rows in. Spread evenly over a 2-core machine,
that is about 85 minutes against CI's limit of 120. Calibrate runs keep
the default truncation control and KLU (`doc/notes/calibrate-run-time.md`),
the loop bench no longer carries a second copy of the circuit, the hand-over
decisions run in one transient, the GAIN change has its own short bench, and
the fault switch_gates_swapped settles in one calibrate run instead of 24
trim runs. The CI run of 463151e, whose benches give the same values.csv
as that of 96feab8 row by row, took 27.6 minutes on 8 cores, within the aim
of 30, and the run of 96feab8 took 32. The fault trim_groups_swapped_carry, a listed miss, takes 24 trim
runs of CPU, because a miss stays in.
