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

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands run the design on a machine that has the tools of section 4.

```
make calibrate     # calibrated whole circuit at tt: offset before and after, code, cycles
make test          # the test that CI runs (.ci/run installs packages, then runs it)
```

`make calibrate` builds the logic's co-simulation library and runs the
calibrate bench at tt. It prints `offset_pre_mv` (before trim, with the 13.5 mV
test offset on INP), `offset_mv` (after calibration), `code` and `cycles`.
`make test` lints and builds the logic, runs `signoff run` on
`signoff/bertrim.toml` and prints `signoff/pending`.

## 4. Required tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE, d_cosim and its vlnggen script | All simulation |
| Verilator 5 and g++ | Lint and the co-simulation library |
| IHP SG13G2 kit under PDK_ROOT | Device models |
| GNU make, Python 3 | Build and scripts |

`.ci/run` installs make, g++, perl and Python 3 from the distribution, checks
that the other tools and the kit are present, and runs `make test`.

## 5. Calibration

The logic resets to normal mode with code zero, so the amplifier works if
calibration never runs. After rst_n is released it decides the sign with
magnitude zero, then the six magnitude bits from the MSB, then one rounding
decision with the half-unit cell added. Each decision takes 16 cycles of the
10 MHz clock: 3 in reset (unity-gain follower through S_rst), 1 hand-over with
S_rst and S_short both on, 10 integrating open loop with INN at VCM, 1
strobing the comparator and 1 with every switch open while the code is
updated. Calibration ends 132 cycles after the release, with S_norm closed and
done asserted.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | Subcircuits, one block per file |
| rtl/ | Calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one per row, with the shared fixture |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/faults/ | Planted faults, each a patch that is a deliberate test bug |
| doc/ | Design review and design notes |

## 7. Run times

RUN_TIMES
