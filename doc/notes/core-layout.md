# Core layout

The core (op-amp and trim DAC) is drawn by layout/core.py, a klayout.db script that places the kit's PCells (pmosHV, nmosHV, rppd, cmim, ntap1, ptap1) one at a time and joins them with straight wires. `make layout` writes build/layout/core.gds, and `make` builds it with the rest. signoff/core.toml signs the drawing off on its own, and signoff/bertrim.toml simulates its extracted netlist in the whole circuit.

![Core layout](../core_layout.png)

The picture above is generated from build/layout/core.gds by layout/plot.py (`make plots`). It is redrawn by that command after a change of the layout and is never edited by hand.

## 1. Floorplan

A Metal4 channel runs along the bottom of the core and carries VSS and VDD on lines 2 um wide, and PBIAS, PCAS, T20, T40, TB20 and TB40 on lines 0.4 um wide. Every port of the channel is labelled on its line, which runs from edge to edge, so a straight Metal4 wire reaches it from either side. The trim DAC stands on the channel at the left, its steering switches under the unit array. The op-amp is stacked on the channel in the middle, with a band of part and hold switches and a row for the output cascode's bias on top, and the Miller capacitor stands in its own column at the right, with the bias capacitor XCP7 above it. TRIMA and TRIMB leave the sign switch on two short Metal4 lines and rise side by side on Metal3 between the DAC and the op-amp. The input pair and the mirror join both nets to this spine at their left ends, and TRIMA goes on to the gate of XM6 and the nulling resistor. The core measures 122.4 by 137.2 um (16793 um²), and the top of XCP7 sets its height.

The op-amp blocks are placed as the table below gives, from the bottom up, and the trim DAC is listed last.

| Block | Devices | Drawn as |
|---|---|---|
| Tail | XM5 100/2, XM5C 50/1 | 8 and 4 fingers of 12.5 um in one VDD well, taps at both ends, TAIL taken out at the right |
| Input pair | XM1, XM2 200/1 each | Two rows of four 50/1 devices (4 fingers of 12.5 um) and two dummies, in their own well at TAIL, TRIMA and TRIMB joined at the left, TAIL, INN and INP at the right |
| Mirror load | XM3, XM4 8/6 each | One row of six upright 4/6 devices (two of them dummies) between substrate taps, the four active gates bridged in poly across the gaps |
| Second stage | XM7 405/1, XM7C 405/0.5, XM6 24/1, XMH1 2/2 | XM7 as 20 fingers of 20.25 um with XMH1 beside it, XM7C as 20 fingers of 20.25 um over XM7 in the same VDD well with its gate strap on PC7, O7 joined by three Metal3 links, XM6 as 2 fingers of 12 um at the left of XM7C |
| Switch band | XHA, XHB1, XHB2 0.3/20, XMH2 0.32/6, XSA 10/0.45, XSB1 and XSB2 20/0.45 | The hold switches in three rows with NH along their left ends, XMH2 beside them, XSA as 2 fingers of 5 um, and XSB1 and XSB2 as one row of 8 fingers of 5 um that share NBM in the middle strip |
| Compensation | XRZ rppd 1/8, XCF1 to XCB3 cap_cmim 13.4 by 13.4 | Resistor at the top of the TRIMA spine, its upper contact on the NZ line. Six units and two dummy strips in one column on a Metal5 plane at OUT |
| Cascode bias | XMC1 2.5/3, XMC2 1.6/6, XCP7 cap_cmim 26 by 26 | XMC2 in a row above the switch band, in line with XMH2, and XMC1 beside it in its own well with a tap. XCP7 on top of the capacitor column, its top plate on PC7 and its Metal5 plate on VDD |
| Trim DAC | 63 units, half cell, 16 switches | 10 by 10 places of 5 by 9 um, a tap in every place, switches in one row below |

The second stage's 0.9 mA has its own drops, VSS from XM6 at the left of the op-amp and VDD from XM7 in the gap before the capacitor column. Each is 4 um of Metal3 with 4 um of Metal4 in parallel from just above the channel to its top. At 88 mohm/sq per layer they measure 1.1 and 0.8 ohm, under 1 mV each. XM7's sources are gathered on a Metal2 line 2 um wide, which adds about 0.8 mV at the finger farthest from the drop, and the 2 um channel lines add 1.1 ohm from the VDD drop to the right end. OUT leaves XM7C for the capacitor column on a Metal5 line at XM6's mid-height, which passes between the Metal5 via pads at the mid-heights of the two NZ units. The mirror takes VSS on its own drop from the middle of its source bar, so the second stage's current never flows in it. The four gate lines of the Cc switches rise on Metal3 beside the VDD drop, and NZ, NA and NB reach the capacitor column on Metal4 lines next to them.

XM7C's gate is on PC7, so PCAS serves only the tail's cascode and the DAC units. A Metal3 line takes PC7 from XM7C's gate strap straight up across the switch band to a Metal2 line along the bias row, which joins the drains of XMC2 and XMC1 and ends at a TopVia1 pad 2 um from XCP7, as in the capacitor column. XMC2 takes NH from the top of XMH1's NH line and VSS from the thin Metal3 line beside the VSS drop. XCP7's bottom plate reaches VDD on a Metal4 line 1 um wide from the top of the VDD drop, and XMC1's source and well tap take VDD from the plate on a Metal2 line. No free place in the core holds a 26 um square, so XCP7 adds 12.6 um to the height. Its plate covers the upper ends of the NZ, NA and NB lines and of the Cc switch controls, which adds about 1 fF to each of NZ, NA and NB (section 3), and it screens PC7's top plate from them.

## 2. Matching

Each pattern is one table in layout/core.py. In the input pair, A is XM1 (INN) and B is XM2 (INP), and the two rows are dBAABd over dABBAd (dABBAd is the lower row), so both sides share one centroid in both directions. The mirror row is dABBAd with A the diode XM3, each device upright with its source at the bottom, so the row is 33 um wide at L = 6 um. Every dummy transistor has its gate, source and drain on one net (TAIL, VSS or VDD), so LVS drops it.

The capacitor column is dZZABBBd from the top, where Z is a unit on NZ (XCF1, XCF2), A on NA (XCA), B on NB (XCB1 to XCB3) and d a dummy strip. The switched nodes sit on the top plates, on TopMetal1, whose parasitic is the smaller, and OUT is the shared Metal5 plane of the bottom plates, as the schematic lists them. Every unit has the same surroundings: a MIM edge 1.2 um above and below it (a unit or a dummy strip), a TopMetal1 strap of 1.64 um leaving its left side at mid-height to a via stack at the same place, and 1.6 um of plane at its right. A dummy strip is a 13.4 by 3.32 um cmim, the narrowest one whose TopMetal1 the PCell insets by 0.4 um as in a unit, with its top plate taken to the plane through a TopVia1 beside it, so both its plates are on OUT and LVS drops it.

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

The table below gives the result of `signoff run signoff/core.toml` (SIGNOFF PASS, 27 s). The unity-gain frequency comes from benches/core_gbw.sp, which biases the core from cells/bias.spice, loads OUT with 2 pF and the feedback network in normal mode with the whole Cc in, and closes the loop at DC only.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation |
| LVS | match, 172 devices and 28 ports |
| Extraction | C only, 1212 fF of wiring |
| Planted faults (array_unit_wrong_group, trim_groups_swapped) | both caught by lvs |
| core_gbw | met at every corner, 51.53 MHz at ss_cold the lowest |

The unity-gain frequency of the core at each corner is given below, from the extracted layout in that run and from the schematic by `signoff sim signoff/core.toml core_gbw --corner CORNER --schematic`. The row asks for at least 48 MHz, which the 600 uA second stage missed (`doc/notes/core-gbw-mirror-and-driver.md`).

| Corner | Extracted (MHz) | Schematic (MHz) |
|---|---|---|
| tt | 53.37 | 52.07 |
| ss_cold | 51.53 | 50.34 |
| ff_hot | 54.66 | 53.29 |

The wiring capacitance of the op-amp's inner nodes in the same extraction is given below, each the sum over every other net. The earlier column comes from `signoff run signoff/core.toml --only pex` on the tree of commit eddf83d, drawn before XM7C's bias, with XM7C's gate on PCAS.

| Net | Wiring (fF) | Earlier (fF) |
|---|---|---|
| TRIMA | 51.4 | 51.6 |
| TRIMB | 55.2 | 55.4 |
| TRIMA to TRIMB | 14.0 | 14.0 |
| NZ | 23.1 | 22.1 |
| NA | 23.2 | 22.1 |
| NB | 29.2 | 28.3 |
| OUT | 66.9 | 65.9 |
| PC7 | 50.0 | |
| OUT to PC7 | 9.6 | |

## 4. Extracted core in the whole circuit

For the runs below, signoff/bertrim.toml lists the core as a cell with its layout and C-only extraction, in place of the op-amp and trim DAC schematics. The runs of the first two tables were made with the 600 uA second stage (XM7 270/1 um, XM6 16/1 um) and were not repeated at 900 uA. Every run of this section was made while XM7C's gate was still on PCAS, and none was repeated with the bias of its own. Each figure comes from one run at tt of `signoff sim signoff/bertrim.toml BENCH --corner tt --out build/sim_BENCH` (extracted core) and of the same command with `--schematic` (the core's schematic, without wire estimates). The other blocks are schematics in both. Noise is read at the IN pin at gain 10, worst of codes 0, +63 and -63, unless a gain is named.

| Bench | Figure | Extracted | Schematic | Row |
|---|---|---|---|---|
| ac | bandwidth, gain 10 (MHz) | 6.472 | 6.619 | at least 4 |
| ac | bandwidth, gain 5 (MHz) | 11.544 | 11.992 | at least 7 |
| ac | bandwidth, gain 20 (MHz) | 8.073 | 8.403 | at least 4 |
| ac | bandwidth, gain 40 (MHz) | 7.184 | 7.422 | at least 4 |
| loop | phase margin, gain 10 (deg) | 79.8 | 78.5 | at least 55 |
| loop | phase margin, gain 5 (deg) | 77.4 | 75.3 | at least 55 |
| loop | phase margin, gain 20 (deg) | 72.6 | 71.1 | at least 55 |
| loop | phase margin, gain 40 (deg) | 68.0 | 66.7 | at least 55 |
| rstloop | reset follower phase margin (deg) | 83.6 | 74.1 | at least 45 |
| rstloop | reset follower crossover (MHz) | 55.8 | 52.6 | |
| noise | at 1 MHz (nV/rtHz) | 10.94 | 11.99 | at most 20 |
| noise | at 1 MHz, code 0 (nV/rtHz) | 10.39 | 11.47 | |
| noise | at 1 MHz, gain 5 (nV/rtHz) | 11.87 | 13.04 | at most 20 |
| noise | at 1 MHz, gain 40 (nV/rtHz) | 10.15 | 11.13 | at most 20 |
| noise | at 10 kHz (nV/rtHz) | 20.61 | 21.25 | at most 25 |

One calibrate run with the extracted core, `signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0 --out build/sim_cal`, gave the figures below. The same bench was not run on the schematic.

| Figure | Extracted | Row |
|---|---|---|
| offset after calibration (mV) | 0.111 | at most 0.4 |
| the same read at gain 5 (mV) | 0.122 | at most 0.4 |
| final code | +32 | |
| cycles from the release to done | 132.5 | at most 200 |
| gain (dB) | 19.993 | 19.8 to 20.2 |
| gain read at gain 5 (dB) | 13.973 | 13.779 to 14.179 |

The extracted core has 330 transistors against 164 in the schematic, because every finger is its own device and the 78 dummies (72 in the array ring, 4 in the pair and 2 in the mirror) stay in the netlist, as do the two dummy capacitor strips, shorted on OUT.

With the 900 uA second stage, the loop and reset-follower benches were run at ff_hot on the extracted core, by `signoff sim signoff/bertrim.toml loop --corner ff_hot --out build/sim_loop` and `signoff sim signoff/bertrim.toml rstloop --corner ff_hot --out build/sim_rst`. The 600 uA column comes from the same two commands on the tree of commit a23d462, whose schematic and layout have the 600 uA stage.

| Bench | Figure | 600 uA | 900 uA | Row |
|---|---|---|---|---|
| loop | phase margin, gain 10 (deg) | 77.1 | 80.2 | at least 55 |
| loop | phase margin, gain 5 (deg) | 73.5 | 77.6 | at least 55 |
| loop | phase margin, gain 20 (deg) | 69.8 | 72.4 | at least 55 |
| loop | phase margin, gain 40 (deg) | 65.5 | 67.7 | at least 55 |
| loop | crossover, gain 10 (MHz) | 6.16 | 6.35 | |
| loop | crossover, gain 5 (MHz) | 10.37 | 10.93 | |
| rstloop | reset follower phase margin (deg) | 76.2 | 83.5 | at least 45 |
| rstloop | reset follower crossover (MHz) | 57.3 | 64.0 | |

The supply current with the 900 uA stage and the extracted core, from `signoff sim signoff/bertrim.toml idle --corner tt --out build/sim_idle`, is 1.085 mA at tt, against the row's 1.5 mA.
