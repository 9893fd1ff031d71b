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
rppd and cap_cmim only. The search logic is `rtl/sar_cal.sv`, co-simulated in
ngspice through d_cosim with Verilator.

| Block | File | Function |
|---|---|---|
| bias | cells/bias.spice | Constant-gm beta multiplier with start-up leg, cascode and trim DAC bias |
| opamp | cells/opamp.spice | Two-stage Miller op-amp, PMOS input pair, trim inputs on the first-stage load |
| trimdac | cells/trimdac.spice | Sign-magnitude current-steering DAC, 63 units and a half-unit test cell |
| core | cells/core.spice | Op-amp and trim DAC, the unit to be drawn |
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

The table below is the spec table of the CI run of `.ci/run` on a clean clone
of commit a5b32ad (2026-12-19, 8 cores). Every figure comes from the schematic
with estimated wire loads: no layout is drawn yet and no model is built. The
worst value over the corners tt, ss_cold and ff_hot is given, and over 8
fixed-seed mismatch samples at each corner where the row asks for them. The
verdict of that run was SIGNOFF OPEN, because the rows of the model, the logic
bench and the logic flow are not built yet (`signoff/pending`).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Offset after calibration, tt (function_tt) | at most 0.4 mV | 0.027 mV | tt | met |
| Offset after calibration, every corner | at most 0.4 mV | 0.085 mV | ss_cold | met |
| Offset after calibration, 8 samples per corner | at most 0.4 mV | 0.231 mV | ff_hot sample 7 | met |
| Offset before trim, 8 samples per corner | reported | 0.24 to 2.21 mV | | stretch |
| Calibration time | at most 200 cycles | 132.5 cycles | every corner | met |
| Closed-loop gain from IN | 19.8 to 20.2 dB | 19.97 to 19.98 dB | | met |
| Closed-loop bandwidth | at least 4 MHz | 5.07 MHz | ss_cold | met |
| Phase margin, gain-10 loop | at least 55 deg | 84.9 deg | ff_hot | met |
| Noise at 1 MHz, referred to IN | at most 20 nV/rtHz | 14.6 nV/rtHz | ff_hot | met |
| Supply current | at most 1.5 mA | 0.471 mA | tt | met |
| Trim range, smaller sign | at least 15 mV | 18.8 mV | ss_cold | met |
| Reference start-up | at most 10 us | 0.90 us | ss_cold | met |
| Offset drift, 8 samples at tt | at most 5 uV/C | 5.42 uV/C | tt sample 4 | missed (stretch) |
| THD at 1 MHz, 1 Vpp | at most -60 dBc | -64.3 dBc | tt | met (stretch) |
| Reset follower phase margin (project row) | at least 45 deg | 57.8 deg | ff_hot | met |
| Comparator flip point against the null (project row) | at most 0.05 LSB | 0.0039 LSB (the bisection's floor) | every corner | met |
| Model bandwidth, logic bench, reset test, flow slack and routing | | | | not built |

The two planted faults (comparator inputs swapped, the trim DAC's two largest
groups swapped) both failed function_tt in the same run.

## 4. Use

Two commands run the design on a machine that has the tools of section 5.

```
make calibrate     # calibrated whole circuit at tt: offset before and after, code, cycles
make test          # the test that CI runs (.ci/run installs packages, then runs it)
```

`make calibrate` builds the logic's co-simulation library and runs the
calibrate bench at tt. It prints `offset_pre_mv` (before trim, with the 13.5 mV
test offset on INP), `offset_mv` (after calibration), `code` and `cycles`.
`make test` lints and builds the logic, runs `signoff run` on
`signoff/bertrim.toml` and prints `signoff/pending`.

## 5. Required tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE, d_cosim and its vlnggen script | All simulation |
| Verilator 5 and g++ | Lint and the co-simulation library |
| IHP SG13G2 kit under PDK_ROOT | Device models |
| GNU make, Python 3 | Build and scripts |

`.ci/run` installs make, g++, perl and Python 3 from the distribution, checks
that the other tools and the kit are present, and runs `make test`.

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
| rtl/ | Calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one per row, with the shared fixture |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/faults/ | Planted faults, each a patch that is a deliberate test bug |
| doc/ | Design review and design notes |

## 8. Run times

Measured on this machine (8 cores), with one thread for each ngspice run.

| Run | Wall time |
|---|---|
| `.ci/run` on a clean clone, whole | 526 s |
| One calibrate run at ss_cold (`signoff sim signoff/bertrim.toml calibrate --corner ss_cold --samples 0`) | 127 s |
| One calibrate run at tt | 58 s |
