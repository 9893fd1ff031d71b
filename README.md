# bertrim

bertrim is a self-calibrating baseband amplifier for the receive channel of a
60 or 122 GHz FMCW radar transceiver in IHP SG13G2 on a 3.3 V supply. It
amplifies the mixer's beat signal by -10 (20 dB) through an inverting rppd
feedback network around a two-stage Miller op-amp. At start-up it removes its
own input offset by a successive-approximation search of a 7-bit
sign-magnitude trim code, with the open-loop op-amp serving as the
comparator's preamplifier, so that the input offset after calibration stays
under 0.4 mV.

## 1. Block diagram

```
                  Rf (rppd, 10 units of Rin)
            +--------/\/\/\--------------+
            |                            |
 IN --Rin---+--[S_norm]--+               |
                VCM--[S_short]--+ INN    |
            OUT--[S_rst]--------+--|\    |
                                   | >---+------------------ OUT (2 pF)
 INP (tied to VCM in use) ---------|/    |
                                opamp    +---> comparator INP
        trimdac --> first-stage load     VCM ---> comparator INN
          ^  sign, 6 bits, half unit          | CMPOUT (dvdd)
          |                                   v
    levelshift (dvdd to vdd) <------- sar_cal (SystemVerilog, dvdd)
          |                                   ^ clk 10 MHz, rst_n
    S_norm, S_short, S_rst, comparator clock
    bias (beta multiplier, start-up leg) --> opamp, trimdac
```

The blocks are hand-written SPICE subcircuits in `cells/` with sg13_hv MOS,
rppd and cap_cmim only. The core (op-amp and trim DAC) is drawn by a
klayout.db script that places the kit's PCells, and every whole-circuit run
simulates its C-only extraction. The search logic is `rtl/sar_cal.sv`, co-simulated in
ngspice through d_cosim with Verilator.

| Block | File | Function |
|---|---|---|
| bias | cells/bias.spice | Constant-gm beta multiplier with start-up leg, cascode bias, and the trim DAC reference from a PTAT and a CTAT share |
| opamp | cells/opamp.spice | Two-stage Miller op-amp, PMOS input pair, trim inputs on the first-stage load |
| trimdac | cells/trimdac.spice | Sign-magnitude current-steering DAC, 63 units and a half-unit test cell |
| core | cells/core.spice, layout/core.py | Op-amp and trim DAC, drawn as one layout and simulated from its extraction |
| comparator | cells/comparator.spice | StrongARM latch with SR latch and dvdd output |
| switches | cells/switches.spice | Rin, Rf and the three mode switches at the inverting input |
| levelshift | cells/levelshift.spice | dvdd to vdd level shifter, one per control bit |
| bertrim | cells/bertrim.spice | Top cell |
| sar_cal | rtl/sar_cal.sv | Calibration sequence and search |

## 2. Pins

The top cell `bertrim` has the pins below. Every logic pin is at dvdd level
and comes with its complement (TRIMB5 to TRIMB0, SIGNB, HALFB, NORMB, SHORTB,
RSTB, CMPCLKB), because each passes through its own level shifter.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Analog supply, 3.0 to 3.6 V |
| DVDD | supply | Logic supply, 1.08 to 1.32 V |
| VCM | input | Common mode, vdd/2 |
| INP | input | Op-amp non-inverting input, tied to VCM in use |
| IN | input | Signal from the mixer |
| OUT | output | Amplified signal, gain -10 |
| TRIM5 to TRIM0 | input | Trim magnitude |
| SIGN | input | Trim sign, high pulls OUT down |
| HALF | input | Half-unit test cell, used only by the rounding decision |
| NORM, SHORT, RST | input | Mode switches S_norm, S_short, S_rst |
| CMPCLK | input | Comparator clock, high to evaluate |
| CMPOUT | output | Comparator decision at dvdd level, high when OUT was above VCM |

## 3. Results

The figures below come from the CI run of `.ci/run` on a clean clone of commit
15aec7f (2026-12-20, 8 cores, empty HOME), whose verdict was SIGNOFF PASS for
`signoff/core.toml` and SIGNOFF OPEN for `signoff/bertrim.toml`, with every
open item in `signoff/pending`. In every whole-circuit run the core is its
extracted layout (C only) and the bias, switches, comparator, level shifters
and top cell are schematics with estimated wire loads. signoff's own table
labels these rows "on the schematic", because it names the blocks that are
still schematics, while each run's netlist holds the core as "extracted by
Magic". No figure below comes from the model, which is not built yet.

### 3.1 Specification rows

The table gives the worst value over tt, ss_cold and ff_hot, and over 8
fixed-seed mismatch samples at each corner where the row asks for them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, offset after calibration at tt | at most 0.4 mV | 0.057 mV | tt | met |
| offset_cal, offset after calibration | at most 0.4 mV | 0.071 mV | ff_hot | met |
| offset_cal_mismatch, 8 samples per corner | at most 0.4 mV | 0.176 mV | ss_cold sample 6 | met |
| offset_untrimmed, before trim, 8 samples per corner | reported | 0.24 to 2.99 mV | | stretch |
| cal_cycles | at most 200 | 132.5 | every corner | met |
| gain, from the IN pin | 19.8 to 20.2 dB | 19.968 to 19.977 dB | | met |
| bandwidth, gain 10 | at least 4 MHz | 4.947 MHz | ss_cold | met |
| phase_margin, gain-10 loop | at least 55 deg | 85.8 deg | ff_hot | met |
| noise at 1 MHz, worst of codes 0, 63 and -63 | at most 20 nV/rtHz | 14.88 nV/rtHz | ff_hot | met |
| supply_current | at most 1.5 mA | 0.471 mA | tt | met |
| trim_range, smaller sign | at least 15 mV | 16.50 mV | ff_hot | met |
| trim_lsb_pos | 0.20 to 0.30 mV | 0.2667 to 0.2766 mV | | met |
| trim_lsb_neg | 0.20 to 0.30 mV | 0.2618 to 0.2731 mV | | met |
| startup, 1 us ramp | at most 10 us | 1.63 us | ss_cold | met |
| drift, 8 samples at tt | at most 5 uV/C | 1.86 uV/C | tt sample 3 | met (stretch) |
| thd at 1 MHz, 1 Vpp | at most -60 dBc | -66.3 dBc | tt | met (stretch) |
| model_bandwidth, logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | not built |

The project's own rows are listed below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| reset_loop, reset follower phase margin | at least 45 deg | 70.3 deg | ff_hot | met |
| trim_carry, step at the major carry, 8 samples per corner | at most 0.5 LSB | 0.309 LSB | ss_cold sample 5 | met |
| startup_slow, after a 100 us ramp | at most 10 us | 0 us | every corner | met |
| bias_loop, CTAT servo loop phase margin | at least 45 deg | 78.7 deg | ff_hot | met |
| handover, flip point against the null | at most 0.05 LSB | 0.0039 LSB (the bisection's floor) | every corner | met |
| handover_mismatch, 8 samples at tt and ss_cold | at most 0.05 LSB | 0.0195 LSB | ss_cold sample 5 | met |
| core_gbw, core alone (`signoff/core.toml`) | at least 48 MHz | 77.8 MHz | ss_cold | met |

The drawn core is DRC-clean in the kit's KLayout deck and matches its
schematic in LVS. It measures 95.4 by 111.1 um (core.area_um2 10599).
`doc/core_layout.png` shows it, drawn from the GDS by `layout/plot.py`, and
`doc/notes/core-layout.md` describes its floorplan and matching.

### 3.2 Final codes of the calibrate runs

Every calibrate run reads the amplifier's own offset before the release and
then moves INP so that the search must settle at 31.5 LSB of the corner
(positive at tt and ff_hot, negative at ss_cold), which puts every run on the
DAC's major carry. The final signed codes of the same CI run are given below,
nominal run first.

| Corner | Nominal | Samples 1 to 8 | Offset after calibration, samples (mV) |
|---|---|---|---|
| tt | 32 | 32, 32, 33, 32, 32, 32, 32, 32 | 0.0002 to 0.156 |
| ss_cold | -32 | -32, -32, -32, -31, -32, -32, -31, -31 | 0.049 to 0.176 |
| ff_hot | 32 | 31, 32, 32, 31, 32, 32, 32, 32 | 0.005 to 0.124 |

### 3.3 Extracted core against its schematic

The extracted column is the same CI run. The schematic column comes from
`signoff sim signoff/bertrim.toml BENCH --corner CORNER --samples 0
--schematic`, run once at each corner on the same commit.

| Figure | Corner | Extracted | Schematic | Change |
|---|---|---|---|---|
| bandwidth (MHz) | tt | 5.765 | 5.841 | -1.3 % |
| bandwidth (MHz) | ss_cold | 4.947 | 4.996 | -1.0 % |
| bandwidth (MHz) | ff_hot | 6.945 | 7.077 | -1.9 % |
| phase_margin (deg) | tt | 86.9 | 85.5 | +1.4 |
| phase_margin (deg) | ss_cold | 87.7 | 86.3 | +1.3 |
| phase_margin (deg) | ff_hot | 85.8 | 84.1 | +1.7 |

### 3.4 Crossed corners

The short benches of every block were run once outside CI at the crossed
corners by `make crossed` (`crossed/crossed.toml`, SIGNOFF PASS on the same
commit), with the extracted core. All six run at 3.0 V with dvdd at 1.08 V:
ss at -40 C with passives bcs, ff at 125 C with passives wcs, and sf and fs at
-40 C and 125 C. Every row held at every crossed corner. The limits are those
of section 3.1, and supply current is printed without a limit because the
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

### 3.5 Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy. The
table gives the result of the same CI run.

| Fault | Slip | Expected to fail | Result |
|---|---|---|---|
| comparator_inputs_swapped | Comparator inputs swapped in the top cell | function_tt | caught |
| switch_gates_swapped | Gate labels of the two largest steering pairs swapped in the layout script | trim_carry | caught |
| array_unit_wrong_group (`signoff/core.toml`) | One array unit typed into the wrong group | lvs | caught |
| trim_groups_swapped (`signoff/core.toml`) | Steering controls of groups 16 and 32 swapped in the trim DAC schematic | lvs | caught |
| trim_groups_swapped (`signoff/bertrim.toml`) | The same schematic patch | function_tt | missed, listed |
| trim_groups_swapped_carry | The same schematic patch | trim_carry | missed, listed |

The two misses patch `cells/trimdac.spice`, which the whole-circuit runs no
longer simulate since the core comes from its extracted layout. They stay in
the configuration as listed misses.

## 4. Use

Two commands run the design on a machine that has the tools of section 5.

```
make calibrate     # calibrated whole circuit at tt: offset before and after, code, cycles
make test          # the test that CI runs (.ci/run installs packages, then runs it)
```

`make calibrate` builds the logic's co-simulation library and the core's
layout, and runs the calibrate bench at tt. It prints `offset_pre_mv` (the
amplifier's own offset before trim), `test_offset_mv` (the offset put on INP
to reach the major carry), `offset_mv` (after calibration), `code` and
`cycles`. `make test` lints and builds the logic, draws the core, runs the
unit tests of the scripts, runs `signoff run` on `signoff/core.toml` and
`signoff/bertrim.toml`, and prints `signoff/pending`.

Two more targets are not run by CI. `make crossed` runs the short benches at
the crossed corners, and `make plots` redraws `doc/core_layout.png` from the
GDS with `layout/plot.py`.

## 5. Required tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE, d_cosim and its vlnggen script | All simulation |
| Verilator 5 and g++ | Lint and the co-simulation library |
| IHP SG13G2 kit under PDK_ROOT | Device models and PCells |
| KLayout and its Python module (klayout) | Drawing the core, and the kit's DRC deck that signoff runs |
| Magic and Netgen | Extraction and LVS, run by signoff |
| GNU make, Python 3 | Build and scripts |

`.ci/run` installs make, g++, perl and Python 3 from the distribution and the
klayout module from PyPI where it is missing, checks that the other tools and
the kit are present, and runs `make test`.

## 6. Calibration

The logic resets to normal mode with code zero, so the amplifier works if
calibration never runs. After rst_n is released it decides the sign with
magnitude zero, then the six magnitude bits from the MSB, then one rounding
decision with the half-unit cell added. Each decision takes 16 cycles of the
10 MHz clock: 3 in reset (unity-gain follower through S_rst), 1 hand-over with
S_rst and S_short both on, 10 integrating open loop with INN at VCM, 1
strobing the comparator and 1 with every switch open while the code is
updated. Calibration ends 132 cycles after the release, with S_norm closed and
done asserted.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Subcircuits, one block per file |
| layout/ | Layout script of the core and its picture writer |
| rtl/ | Calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one per row, with the shared fixture, and the bias loop's command bench |
| signoff/ | Sign-off configurations (whole circuit, drawn core), the locked limits and the pending list |
| crossed/ | Configuration of the crossed-corner runs, kept out of CI |
| tests/ | Unit tests of the scripts |
| tests/faults/ | Planted faults, each a patch that is a deliberate test bug |
| doc/ | Design review, design notes and the core's layout picture |

## 8. Run times

The times below were measured on this machine (8 cores), with one thread for
each ngspice run. The sum of run times adds the wall time of every deck run of
the whole-circuit configuration in the CI run of section 3, planted faults
included, read from the run folders' file times. The bias loop's command
bench (under 1 s a run) is not in it.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone, whole | 522 s (the signoff runs 521 s) |
| Sum of the run times of that CI run | 3645 s in 148 runs (calibrate 2237 s, trim 660 s, handover 497 s) |
| One calibrate run at ss_cold, alone (`signoff sim signoff/bertrim.toml calibrate --corner ss_cold --samples 0`) | 110 s |
| `signoff run signoff/core.toml` | 4 s |
| `make crossed` | 151 s |
