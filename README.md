# bertrim

bertrim is a self-calibrating baseband amplifier for the receive channel of a
60 or 122 GHz FMCW radar transceiver in IHP SG13G2 on a 3.3 V supply. It
amplifies the mixer's beat signal by -5, -10, -20 or -40 (14 to 32 dB), set
by two logic pins, through an inverting string of rppd units around a
two-stage Miller op-amp whose compensation capacitor is switched with the
gain. Gain 10 is the specification's setting. At start-up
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

The figures below come from the CI run of commit a3e4664 (`.ci/run` on a
clean clone with an empty HOME, 2026-12-20, 8 cores). In it
`signoff/core.toml` gave SIGNOFF PASS, and `signoff/bertrim.toml` gave
SIGNOFF OPEN with 49 of 50 rows met. The open items were thd_x40 and the two
planted-fault misses, all three on the pending list. Every whole-circuit run
takes the core from its extracted layout (C only), with the other blocks as
schematics. Each figure is the worst over the three corners and, where the
row asks for them, over 8 fixed-seed mismatch samples per corner. The
datasheet gives minimum, typical and maximum for every row.

| Row | Limit | Worst | Source |
|---|---|---|---|
| offset_cal_mismatch, offset after calibration | at most 0.4 mV | 0.177 mV (ss_cold sample 2) | extraction |
| offset_cal_x5_mismatch, the same read at gain 5 | at most 0.4 mV | 0.195 mV (ss_cold sample 2) | extraction |
| offset_cal_gain_change, GAIN at 01, 11 and 01 during the search | at most 0.4 mV | 0.123 mV (ff_hot) | extraction |
| cal_cycles | at most 200 | 132.5 (every corner) | extraction |
| gain_x5, gain from the IN pin | 13.98 dB +-0.2 | 13.971 to 13.976 dB | extraction |
| gain_x10, gain from the IN pin | 20 dB +-0.2 | 19.990 to 19.996 dB | extraction |
| gain_x20, gain from the IN pin | 26.02 dB +-0.2 | 26.007 to 26.015 dB | extraction |
| gain_x40, gain from the IN pin | 32.04 dB +-0.2 | 32.020 to 32.033 dB | extraction |
| gain_x5_load to gain_x40_load, into 20 kohm and 2 pF | nominal +-0.2 dB | 0.080 dB below nominal at most (gain 40, ss_cold) | extraction |
| bandwidth, gain 10 | at least 4 MHz | 5.36 MHz (ss_cold) | extraction |
| bandwidth_x5 | at least 7 MHz | 9.48 MHz (ss_cold) | extraction |
| bandwidth_x20 | at least 4 MHz | 6.66 MHz (ss_cold) | extraction |
| bandwidth_x40 | at least 4 MHz | 5.98 MHz (ss_cold) | extraction |
| phase_margin, every gain | at least 55 deg | 67.5 deg (phase_margin_x40, ff_hot) | extraction |
| reset_loop, every tap off and the whole Cc | at least 45 deg | 83.6 deg (ff_hot) | extraction |
| noise at 1 MHz, every gain | at most 20 nV/rtHz | 13.11 nV/rtHz (noise_x5, ff_hot) | extraction |
| noise_10k, gain 10, codes 0 and +-63 | at most 25 nV/rtHz | 23.58 nV/rtHz (ff_hot, code +63) | extraction |
| thd, gain 10, 1 MHz, 1 Vpp, tt | at most -60 dBc | -63.37 dBc | extraction |
| thd_x5, gain 5, 1 MHz, 1 Vpp, tt | at most -60 dBc | -67.45 dBc | extraction |
| thd_x40, gain 40, 2 MHz, 1 Vpp, tt | at most -60 dBc | -51.72 dBc, missed and listed in `signoff/pending` | extraction |
| supply_current, tt | at most 1.5 mA | 1.096 mA | extraction |
| trim_range | at least 15 mV | 16.58 mV (ff_hot) | extraction |
| trim_carry, 8 samples per corner | at most 0.5 LSB | 0.327 LSB (ss_cold sample 1) | extraction |
| handover_mismatch, 8 samples at tt and ss_cold | at most 0.05 LSB | 0.031 LSB (tt sample 5) | extraction |
| gain_change, tt | at most 2 us | 0.132 us | extraction |
| drift, 8 samples at tt | at most 5 uV/C | 0.577 uV/C (sample 3) | extraction |
| model_bandwidth, model against transistors | at most 10 % | 9.21 % (ff_hot) | model |
| model_residual, 300 draws per corner | at most 0.4 mV | 0.146 mV (ss_cold) | model |
| logic_bench, logic_reset | 0 | 0 and 0 | logic |
| flow_setup, flow_hold | at least 0 ns | 39.17 ns and 0.113 ns | logic |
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
| tt | +31.500 | +32 | 0.1100 | 0.1209 | 0.037 |
| tt sample 1 | +31.500 | +32 | 0.1332 | 0.1463 | 0.061 |
| tt sample 2 | +31.625 | +32 | 0.0931 | 0.1024 | 0.079 |
| tt sample 3 | +31.750 | +32 | 0.0623 | 0.0685 | 0.114 |
| tt sample 4 | +31.875 | +32 | 0.0501 | 0.0552 | 0.726 |
| tt sample 5 | +31.000 | +31 | 0.0177 | 0.0195 | 0.260 |
| tt sample 6 | +31.125 | +31 | 0.0249 | 0.0273 | 1.035 |
| tt sample 7 | +31.250 | +31 | 0.1087 | 0.1194 | 0.458 |
| tt sample 8 | +31.375 | +31 | 0.0832 | 0.0915 | 0.765 |
| ss_cold | -31.500 | -31 | 0.0961 | 0.1056 | 0.070 |
| ss_cold sample 1 | -31.500 | -32 | 0.1703 | 0.1870 | 0.098 |
| ss_cold sample 2 | -31.625 | -32 | 0.1770 | 0.1946 | 0.064 |
| ss_cold sample 3 | -31.750 | -32 | 0.0295 | 0.0323 | 0.034 |
| ss_cold sample 4 | -31.875 | -31 | 0.1085 | 0.1191 | 0.691 |
| ss_cold sample 5 | -31.000 | -30 | 0.1305 | 0.1434 | 0.195 |
| ss_cold sample 6 | -31.125 | -31 | 0.0646 | 0.0710 | 0.969 |
| ss_cold sample 7 | -31.250 | -31 | 0.0733 | 0.0805 | 0.476 |
| ss_cold sample 8 | -31.375 | -31 | 0.0240 | 0.0264 | 0.801 |
| ff_hot | +31.500 | +32 | 0.1233 | 0.1345 | 0.044 |
| ff_hot sample 1 | +31.500 | +32 | 0.1630 | 0.1782 | 0.044 |
| ff_hot sample 2 | +31.625 | +32 | 0.1149 | 0.1255 | 0.033 |
| ff_hot sample 3 | +31.750 | +32 | 0.0046 | 0.0060 | 0.188 |
| ff_hot sample 4 | +31.875 | +32 | 0.0582 | 0.0630 | 0.726 |
| ff_hot sample 5 | +31.000 | +31 | 0.0200 | 0.0231 | 0.304 |
| ff_hot sample 6 | +31.125 | +31 | 0.0356 | 0.0401 | 1.093 |
| ff_hot sample 7 | +31.250 | +31 | 0.0554 | 0.0619 | 0.496 |
| ff_hot sample 8 | +31.375 | +31 | 0.0692 | 0.0771 | 0.782 |

### 3.3 Noise at both ends of the trim range

The noise bench reads the input noise at gain 10 at codes 0, +63 and -63,
because at full code every DAC unit feeds the first-stage load. The figures of
the same CI run are given below, in nV/rtHz at the IN pin with the source
noiseless, at 1 MHz and at 10 kHz, where the mirror load's flicker noise
dominates.

| Corner | 1 MHz, code 0 | 1 MHz, +63 | 1 MHz, -63 | 10 kHz, code 0 | 10 kHz, +63 | 10 kHz, -63 |
|---|---|---|---|---|---|---|
| tt | 10.38 | 10.93 | 10.91 | 19.67 | 20.60 | 20.61 |
| ss_cold | 9.49 | 10.12 | 10.11 | 17.40 | 18.64 | 18.65 |
| ff_hot | 11.59 | 12.06 | 12.01 | 22.91 | 23.58 | 23.58 |

### 3.4 Extracted core against its schematic

The extracted column below is the same CI run. The schematic column comes
from `signoff sim signoff/bertrim.toml BENCH --corner CORNER --schematic
--samples 0`, run once for ac, loop, rstloop and noise at each corner on the
trees of commits 386ca32 to 9f7785d (documents only between them), whose circuit
is the one of that run.

| Figure | Corner | Extracted | Schematic | Change |
|---|---|---|---|---|
| bandwidth, gain 10 (MHz) | tt | 6.31 | 6.46 | -2.3 % |
| bandwidth, gain 10 (MHz) | ss_cold | 5.36 | 5.46 | -1.8 % |
| bandwidth, gain 10 (MHz) | ff_hot | 7.68 | 7.93 | -3.2 % |
| bandwidth, gain 40 (MHz) | tt | 7.06 | 7.34 | -3.9 % |
| bandwidth, gain 40 (MHz) | ss_cold | 5.98 | 6.19 | -3.4 % |
| bandwidth, gain 40 (MHz) | ff_hot | 8.60 | 8.98 | -4.3 % |
| phase margin, gain 10 (deg) | tt | 82.6 | 81.2 | +1.4 |
| phase margin, gain 10 (deg) | ss_cold | 84.0 | 82.8 | +1.2 |
| phase margin, gain 10 (deg) | ff_hot | 80.2 | 78.6 | +1.7 |
| phase margin, gain 40 (deg) | tt | 69.8 | 68.4 | +1.3 |
| phase margin, gain 40 (deg) | ss_cold | 71.1 | 70.0 | +1.1 |
| phase margin, gain 40 (deg) | ff_hot | 67.5 | 65.8 | +1.6 |
| reset_loop (deg) | tt | 90.1 | 79.1 | +11.0 |
| reset_loop (deg) | ss_cold | 94.2 | 83.6 | +10.5 |
| reset_loop (deg) | ff_hot | 83.6 | 71.9 | +11.6 |
| noise at 1 MHz, gain 10 (nV/rtHz) | tt | 10.93 | 11.99 | -8.8 % |
| noise at 1 MHz, gain 10 (nV/rtHz) | ss_cold | 10.12 | 11.03 | -8.3 % |
| noise at 1 MHz, gain 10 (nV/rtHz) | ff_hot | 12.06 | 13.29 | -9.2 % |
| noise at 10 kHz, gain 10 (nV/rtHz) | tt | 20.61 | 21.25 | -3.0 % |
| noise at 10 kHz, gain 10 (nV/rtHz) | ss_cold | 18.65 | 19.21 | -2.9 % |
| noise at 10 kHz, gain 10 (nV/rtHz) | ff_hot | 23.58 | 24.30 | -3.0 % |

The schematic gives XM1 and XM2 as one 200 um finger each, where the layout
draws 16 fingers of 12.5 um, and the kit's model adds the thermal noise and
the delay of that single finger's gate resistance. In the schematic noise
run at tt each of the two gate resistances gives 34 nV/rtHz at OUT at 1 MHz,
which accounts for the whole difference in noise, and the same schematic
with XM1 and XM2 given as 16 fingers (`ng=16`) gives a reset_loop margin of
87.1 degrees against 79.1. The schematic is therefore the pessimistic view
of both figures.

### 3.5 Crossed corners

The short benches of every block were run outside CI at the crossed
corners by `make crossed` (`crossed/crossed.toml`, SIGNOFF PASS on the tree
of commit 9f7785d, whose circuit is the one above), with the extracted core,
at gain 10. All six run at 3.0 V with dvdd at 1.08 V: ss at -40 C with
passives bcs, ff at 125 C with passives wcs, and sf and fs at -40 C and
125 C. Every row held at every crossed corner, the trim range among them with
TRIMA at its higher level (architecture, section 12.2). The limits are those
of the datasheet, and supply current is printed without a limit because the
specification sets it at typical. Its highest value, 1.465 mA at sf_hot,
sits close to the 1.5 mA that applies at tt.

| Row | ss_cold_bcs | ff_hot_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|
| offset_cal (mV) | 0.122 | 0.093 | 0.091 | 0.002 | 0.116 | 0.071 |
| cal_cycles | 132.5 | 132.5 | 132.5 | 132.5 | 132.5 | 132.5 |
| gain (dB) | 19.996 | 19.989 | 19.995 | 19.976 | 19.995 | 19.985 |
| bandwidth (MHz) | 8.57 | 4.70 | 6.85 | 5.86 | 6.58 | 5.72 |
| phase_margin (deg) | 80.7 | 83.5 | 82.8 | 82.0 | 83.1 | 81.9 |
| reset_loop (deg) | 85.3 | 91.0 | 90.9 | 85.8 | 92.0 | 86.1 |
| noise (nV/rtHz) | 9.06 | 13.69 | 9.41 | 13.10 | 9.50 | 13.21 |
| supply_current (mA) | 1.131 | 1.150 | 0.968 | 1.465 | 0.933 | 1.416 |
| trim_range (mV) | 17.85 | 15.75 | 16.63 | 17.48 | 16.23 | 17.05 |
| trim_lsb_pos (mV) | 0.286 | 0.253 | 0.266 | 0.286 | 0.259 | 0.275 |
| trim_lsb_neg (mV) | 0.283 | 0.250 | 0.264 | 0.277 | 0.258 | 0.271 |
| startup (us) | 1.51 | 1.38 | 1.58 | 1.36 | 1.58 | 1.37 |
| startup_slow (us) | 0 | 0 | 0 | 0 | 0 | 0 |
| bias_loop (deg) | 88.3 | 88.9 | 88.5 | 88.7 | 88.5 | 88.7 |
| handover (LSB) | 0.0156 | 0.0156 | 0.0156 | 0.0156 | 0.0156 | 0.0156 |

### 3.6 Common mode

VCM and the source EMF at IN were moved together by 50 mV either side of
vdd/2 by `make vcm` (`crossed/vcm.toml`, SIGNOFF PASS on the tree of commit
9f7785d), at tt and ss_cold, with the extracted core, at gain 10. Every row
held with the same final codes as at vdd/2. Against the CI run at vdd/2,
bandwidth, gain and noise moved by less than 0.3 %, and the offset after
calibration by at most 2 uV.

| Row | tt_vcm_low | tt_vcm_high | ss_cold_vcm_low | ss_cold_vcm_high |
|---|---|---|---|---|
| offset_cal (mV) | 0.112 | 0.108 | 0.096 | 0.097 |
| cal_cycles | 132.5 | 132.5 | 132.5 | 132.5 |
| gain (dB) | 19.995 | 19.995 | 19.996 | 19.996 |
| bandwidth (MHz) | 6.30 | 6.31 | 5.35 | 5.37 |
| noise (nV/rtHz) | 10.92 | 10.94 | 10.10 | 10.14 |
| final code | +32 | +32 | -31 | -31 |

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
command it ran, which `.ci/run` prints at its end. The per-bench sums add the
wall time of every run of the whole-circuit configuration, read from the run
folders' file times. With eight runs at once on eight cores, a run's wall time
is close to its CPU time.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone of commit 8f6936b, empty HOME, whole | 2228 s (exit 0) |
| its `signoff/core.toml` (DRC, LVS, extraction, spec, faults) | 15 s, 3 s, 3 s, 15 s and 5 s |
| its `signoff/bertrim.toml`, spec | 1589 s |
| its `signoff/bertrim.toml`, faults | 585 s |
| its CPU time, user and system | 218 min 13 s (13093 s) and 3 min 44 s |
| one calibrate run at tt alone after it (`signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0`, extracted core) | 162.8 s user |
| `.ci/run` on a clean clone of commit a3e4664, the same circuit and benches | 2064 s (exit 0), spec 1457 s, faults 559 s, CPU 201 min 12 s user and 3 min 36 s system |
| one calibrate run at tt alone after that run | 172.4 s user |

Both runs gave the same figure for every one of the 239 row values. The
per-bench sums of the spec stage of the run of 8f6936b are given below.

| Bench | Runs | Time (s) |
|---|---|---|
| calibrate | 27 | 4862 |
| trim | 27 | 1765 |
| handover | 19 | 1619 |
| noise | 3 | 807 |
| drift | 8 | 693 |
| model | 3 | 626 |
| calgain | 3 | 478 |
| startup | 3 | 358 |
| ac, loop, rstloop | 9 | 414 |
| flow, thd, gainstep, logic, idle, biasloop | 8 | 381 |

CI's CPU time is about 80 calibrate runs, twice the aim of 100 minutes of
architecture section 12.7, and it stays listed in `signoff/pending`
(ci_cpu_time). More than half of it goes to the 72 mismatch-sample runs that
the rows require, and a run's cost is the evaluation of the extracted core's
transistors. The cuts that were made and the attempts that gave no saving are
in `doc/notes/ci-cpu-time.md`. On 8 cores the run takes about 37 minutes of
wall time. Spread evenly over a 2-core machine as fast as this one, its CPU
time would take about 111 minutes, within CI's limit of 120 but with little
margin, and a slower machine would not finish.
