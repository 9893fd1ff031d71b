# Phase margin of the CTAT servo loop in the bias block

The CTAT share of the trim DAC reference is set by a local feedback loop inside the bias cell. XMN6 follows ND onto NT, NT drives the gate of XMN5, and XMN5 pulls ND down against the current of XMP5. Without XCT the poles at ND and NT sit close together and the loop has little margin. XCT (cap_cmim, 0.5 pF) makes ND the dominant pole.

The loop closes inside a leaf cell, so no plain deck can break it. The biasloop bench (`benches/bias_loop.py`, a command bench with cell bias) reads the bias subcircuit from the netlist that signoff hands it and writes a copy named bias_break. In the copy the gate of XMN6 moves to a new port ND_GATE and ND becomes a port. The deck places the copy at the corner's supply and closes the loop again through Tian's probe pair (a 0 V source from ND to ND_GATE and a current source into ND). The return ratio is the same expression as in the top-cell loop break, and ngspice computes pm_deg and ugf_mhz itself. The bench fails when the subcircuit, XMN6 or its gate on ND is missing, when ngspice reports an error, and when the loop gain never falls through 0 dB between 1 Hz and 10 GHz. The row bias_loop holds the margin to at least 45 degrees.

The table below gives the bench at every corner. The locked corners come from `signoff sim signoff/bertrim.toml biasloop --corner CORNER` and the crossed ones from `signoff sim crossed/crossed.toml biasloop --corner CORNER`. The two right-hand columns come from scratch copies of the same decks with XCT removed.

| Corner | Phase margin (deg) | Unity gain (MHz) | Without XCT (deg) | Without XCT (MHz) |
|---|---|---|---|---|
| tt | 81.87 | 4.816 | 16.0 | 71.1 |
| ss_cold | 83.52 | 4.277 | 14.2 | 74.2 |
| ff_hot | 78.72 | 5.331 | 18.4 | 63.3 |
| ss_cold_bcs | 81.40 | 6.413 | 13.1 | 88.1 |
| ff_hot_wcs | 81.41 | 3.435 | 19.8 | 51.2 |
| sf_cold | 82.38 | 5.248 | 13.4 | 80.5 |
| sf_hot | 80.91 | 4.263 | 18.9 | 59.1 |
| fs_cold | 82.13 | 5.221 | 13.4 | 78.6 |
| fs_hot | 80.54 | 4.206 | 19.2 | 57.0 |

The margins with XCT agree with the 78.7 to 83.5 degrees given in Trim LSB rising with temperature from a PTAT DAC reference. The margins without XCT do not. That note gives 3 to 14 degrees near 100 MHz, while the copies without XCT give 13.1 to 19.8 degrees at 51 to 88 MHz. Both are far under the 45 degrees of the row, so the bench tells the compensated loop from the bare one. The deck behind the earlier figures is not kept, and the difference was not traced.

The bench places the bias cell alone, with no op-amp or trim DAC on PBIAS, PCAS and PDAC. A scratch copy with the core on those nodes (code zero, op-amp as a follower of vdd/2 into 2 pF) moved the margin by at most 0.13 degrees with XCT, and lowered it by 1.7 to 2.4 degrees without XCT. A second scratch copy broken at the gate of XMN5 instead gave the same margins to 0.01 degree at tt, ss_cold_bcs and ff_hot_wcs, with and without XCT.

Every figure in this note comes from the schematic, with estimated wire loads.
