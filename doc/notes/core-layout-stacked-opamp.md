# Stacked op-amp in the core layout

The first drawn core placed the op-amp in one band along the bottom and the trim array on top of it at the left. It measured 132.0 by 143.1 um (18889 um²), and about a third of its bounding box was empty. The op-amp is now stacked beside the trim DAC (see core-layout.md), and the core measures 95.4 by 111.1 um (10599 um²). Device sizes, connections and matching patterns did not change.

The shorter wiring lowered the capacitance of the first-stage nodes. The table below gives the C-only extraction in the netlist of `signoff run signoff/core.toml` for each layout.

| Net | Band (fF) | Stacked (fF) |
|---|---|---|
| TRIMA, total | 83.4 | 49.8 |
| TRIMB, total | 71.9 | 40.0 |
| TRIMA to TRIMB | 27.1 | 11.9 |
| All wiring | 871.9 | 816.9 |

Each layout was then run once through the benches below with its extracted core. The core_gbw figures come from `signoff run signoff/core.toml`, and the others from `signoff sim signoff/bertrim.toml BENCH --corner CORNER --samples 0`.

| Bench | Figure | Corner | Band | Stacked | Row |
|---|---|---|---|---|---|
| core_gbw | gbw_mhz | tt | 78.50 | 81.12 | at least 48 |
| core_gbw | gbw_mhz | ss_cold | 75.04 | 77.78 | at least 48 |
| core_gbw | gbw_mhz | ff_hot | 83.34 | 86.06 | at least 48 |
| ac | bw_mhz | ss_cold | 4.969 | 4.947 | at least 4 |
| loop | pm_deg | ff_hot | 85.4 | 85.8 | at least 55 |
| rstloop | pm_deg | ff_hot | 67.0 | 70.3 | at least 45 |
| calibrate | offset_mv | tt | 0.0575 | 0.0574 | at most 0.4 |

The closed-loop bandwidth at ss_cold is 0.4 % lower on the stacked layout, although the op-amp is not slower. The loop bench at ss_cold crosses over at 4.740 MHz against 4.734 MHz, with 87.7 against 87.3 deg of phase margin. Less capacitance at TRIMA moves the second pole out, and the better damped loop puts its -3 dB point slightly lower. The row keeps 0.95 MHz of margin.
