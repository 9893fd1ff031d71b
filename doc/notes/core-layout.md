# Core layout

The core (op-amp and trim DAC) is drawn by layout/core.py, a klayout.db script that places the kit's PCells (pmosHV, nmosHV, rppd, cmim, ntap1, ptap1) one at a time and joins them with straight wires. `make layout` writes build/layout/core.gds, and `make` builds it with the rest. signoff/core.toml signs the drawing off on its own, and signoff/bertrim.toml simulates its extracted netlist in the whole circuit.

![Core layout](../core_layout.png)

The picture above is generated from build/layout/core.gds by layout/plot.py (`make plots`). It is redrawn by that command after a change of the layout and is never edited by hand.

## 1. Floorplan

A Metal4 channel runs along the bottom of the core and carries VSS, VDD, PBIAS and PCAS across it. The trim DAC stands on the channel at the left, its steering switches under the unit array. The op-amp is stacked on the channel at the right, and the nulling resistor and Miller capacitor are placed on top of it, over the second stage. TRIMA and TRIMB leave the sign switch on two short Metal4 lines and rise side by side on Metal3 between the two halves. The input pair and the mirror join both nets to this spine at their left ends, so the two run together from the sign switch to the mirror, and TRIMA goes on to the gate of XM6 and the resistor. The core measures 95.4 by 111.1 um (10599 um²).

The op-amp blocks are placed as the table below gives, from the bottom up, and the trim DAC is listed last.

| Block | Devices | Drawn as |
|---|---|---|
| Tail | XM5 100/2, XM5C 50/1 | 8 and 4 fingers of 12.5 um in one VDD well, taps at both ends, TAIL taken out at the right |
| Input pair | XM1, XM2 200/1 each | Two rows of four 50/1 devices (4 fingers of 12.5 um) and two dummies, in their own well at TAIL, TRIMA and TRIMB joined at the left, TAIL, INN and INP at the right |
| Mirror load | XM3, XM4 8/1 each | One row of four 4/1 devices and two dummies between substrate taps |
| Second stage | XM6 48/1, XM7 135/1 | 4 fingers of 12 um, and 10 fingers of 13.5 um in a VDD well, XM6's source on the mirror's VSS drop |
| Compensation | XRZ rppd 1/8, XCC cap_cmim 33 by 33 | Resistor at the top of the TRIMA spine, capacitor over the second stage, the top plate (NZ) reached on TopMetal1 |
| Trim DAC | 63 units, half cell, 16 switches | 10 by 10 places of 5 by 9 um, a tap in every place, switches in one row below |

## 2. Matching

Each pattern is one table in layout/core.py. In the input pair, A is XM1 (INN) and B is XM2 (INP), and the two rows are dBAABd over dABBAd (dABBAd is the lower row), so both sides share one centroid in both directions. The mirror row is dABBAd with A the diode XM3. Every dummy has its gate, source and drain on one net (TAIL, VSS or VDD), so LVS drops it.

The trim units fill an 8 by 8 array inside a ring of 36 dummy places. Every group is point-symmetric about the array's centre, and G4 and G5 are spread over the outer ring of the array. The rows of the table are given below from the top, with H the half cell.

```
5 4 5 5 5 5 4 5
5 5 5 4 4 5 5 5
4 5 2 3 3 2 5 4
5 4 3 1 0 3 4 5
5 4 3 H 1 3 4 5
4 5 2 3 3 2 5 4
5 5 5 4 4 5 5 5
5 4 5 5 5 5 4 5
```

G1 takes one diagonal of the four centre places, and G0 and the half cell take the other. The half cell therefore sits half a place from the centre in each direction, nearer than any other place could be, so a linear gradient moves its current from half of the mean unit only by the gradient across half a place, and the rounding step stays half an LSB. Its two source devices stand side by side in its place, joined along the top (h1), with its cascode under the second one. Its devices and connections are those of cells/trimdac.spice.

Each unit is a 1/4 source over a 1/0.5 cascode, both upright, with PDAC and PCAS on Metal1 lines on either side of every column. A unit's drain reaches its group's Metal3 track in the same column, and the tracks end on Metal4 group buses above the switch row.

## 3. Sign-off of the core

The table below gives the result of `signoff run signoff/core.toml` (SIGNOFF PASS, about 5 s). The unity-gain frequency comes from benches/core_gbw.sp, which biases the core from cells/bias.spice, loads OUT with 2 pF and the feedback network in normal mode, and closes the loop at DC only.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | match, 155 devices and 24 ports |
| Extraction | C only, 817 fF of wiring |
| Planted fault (array_unit_wrong_group) | caught by lvs |

The unity-gain frequency of the core at each corner is given below, from the extracted layout in that run and from the schematic by `signoff sim signoff/core.toml core_gbw --corner CORNER --schematic`. The row asks for at least 48 MHz.

| Corner | Extracted (MHz) | Schematic (MHz) |
|---|---|---|
| tt | 81.12 | 73.61 |
| ss_cold | 77.78 | 70.03 |
| ff_hot | 86.06 | 78.42 |

## 4. Extracted core in the whole circuit

For the runs below, signoff/bertrim.toml lists the core as a cell with its layout and C-only extraction, in place of the op-amp and trim DAC schematics. Each figure comes from one run of `signoff sim signoff/bertrim.toml BENCH --corner CORNER --samples 0` (extracted core) and of the same command with `--schematic` (the core's schematic, without wire estimates). The other blocks are schematics in both.

| Bench | Figure | Corner | Extracted | Schematic | Row |
|---|---|---|---|---|---|
| ac | bw_mhz | tt | 5.765 | 5.841 | at least 4 |
| ac | bw_mhz | ss_cold | 4.947 | 4.996 | at least 4 |
| ac | bw_mhz | ff_hot | 6.945 | 7.077 | at least 4 |
| loop | pm_deg | tt | 86.9 | 85.5 | at least 55 |
| loop | pm_deg | ss_cold | 87.7 | 86.3 | at least 55 |
| loop | pm_deg | ff_hot | 85.8 | 84.1 | at least 55 |
| rstloop | pm_deg | ff_hot | 70.3 | 60.1 | at least 45 |
| trim | range_mv | tt | 17.00 | 17.15 | at least 15 |
| trim | lsb_pos_mv | tt | 0.274 | 0.276 | 0.20 to 0.30 |
| trim | lsb_neg_mv | tt | 0.270 | 0.272 | 0.20 to 0.30 |
| calibrate | offset_mv | tt | 0.057 | 0.127 | at most 0.4 |
| calibrate | code | tt | 32 | 32 | |
| calibrate | cycles | tt | 132.5 | 132.5 | at most 200 |
| calibrate | gain_db | tt | 19.975 | 19.977 | 19.8 to 20.2 |

One calibrate run at tt took 60.7 s with the extracted core and 40.7 s with its schematic, each run alone on this machine. The extracted core has 285 transistors against 153 in the schematic, because every finger is its own device and the 78 dummies (72 in the array ring, 6 in the pair and the mirror) stay in the netlist.
