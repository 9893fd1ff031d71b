# Trim LSB rising with temperature from a PTAT DAC reference

The trim bench (`signoff sim signoff/bertrim.toml trim --corner CORNER`) gave an LSB of 0.30 mV at ss_cold, 0.367 mV at tt and 0.486 mV at ff_hot, against the 0.20 to 0.30 mV of the rows trim_lsb_pos and trim_lsb_neg. At tt alone it rose from 0.313 mV at -40 C to 0.468 mV at 125 C, so only ss_cold met the rows.

The LSB referred to the op-amp input is the unit current over the transconductance of the input pair. PDAC was a plain copy of the beta multiplier's current (XMN4), which also sets the tail, so the ratio of unit current to tail current was fixed. The pair runs in weak to moderate inversion, where the transconductance for a given current falls with temperature, and the LSB followed it up.

PDAC now mirrors the sum of a PTAT share and a CTAT share. The PTAT share is XMN4 at 12 um length, 0.33 uA at tt. The CTAT share comes from a new branch, where the follower XMN6 holds NT at the gate-source voltage of XMN5 and XRT (rppd, 600 kohm) turns that voltage into 1.0 uA at tt, which XMN6 pulls from PDAC. XMN5 takes 1 uA from PBIAS through XMP5. The weights were set so that the LSB at tt, ss_cold and ff_hot and at -40, 85 and 125 C at tt all fall between 0.26 and 0.28 mV. Both shares are set by rppd, so the sheet-resistance corner still cancels against the reference.

Without compensation the XMN5 and XMN6 loop had 3 to 14 degrees of phase margin near 100 MHz. XCT (cap_cmim, 0.5 pF) on ND makes that node the dominant pole and gives 78.7 to 83.5 degrees at the nine corners, with unity gain at 3.5 to 6.5 MHz. These margins come from an AC loop break at the gate of XMN6 in a deck of the bias cell alone. The branch is biased from PBIAS, so it has no zero-current state of its own and starts with the beta multiplier. The startup bench waits for both loops, and the CTAT share reaches half its final current 0.2 to 0.8 us after the reference.

The cell draws 48, 37 and 69 uA at tt, ss_cold and ff_hot, from a DC operating point of the cell alone, against 47, 36 and 69 uA before.

The LSB at tt over temperature is listed below for both references.

| Temperature | PTAT reference, positive / negative (mV) | PTAT and CTAT reference, positive / negative (mV) |
|---|---|---|
| -40 C | 0.313 / 0.309 | 0.265 / 0.261 |
| 27 C | 0.367 / 0.362 | 0.276 / 0.272 |
| 85 C | 0.424 / 0.417 | 0.279 / 0.275 |
| 125 C | 0.468 / 0.460 | 0.280 / 0.275 |

The table below gives the trim bench at each corner with the new reference. The crossed corners come from crossed/crossed.toml and are not run in CI.

| Corner | Range (mV) | LSB, positive / negative (mV) | Step at the major carry (LSB) |
|---|---|---|---|
| tt | 17.15 | 0.276 / 0.272 | 0.0006 |
| ss_cold | 17.36 | 0.279 / 0.276 | 0.0010 |
| ff_hot | 16.63 | 0.269 / 0.264 | 0.0007 |
| ss_cold_bcs | 17.96 | 0.289 / 0.285 | 0.0008 |
| ff_hot_wcs | 15.79 | 0.255 / 0.251 | 0.0007 |
| sf_cold | 16.73 | 0.269 / 0.266 | 0.0008 |
| sf_hot | 17.61 | 0.284 / 0.279 | 0.0007 |
| fs_cold | 16.32 | 0.262 / 0.259 | 0.0008 |
| fs_hot | 17.10 | 0.276 / 0.271 | 0.0007 |

The LSB still rises by about 5 % from -40 to 27 C and is flat above, because the gate-source voltage of XMN5 is not linear in temperature. The crossed resistor corners spread it most, from 0.251 mV at ff_hot_wcs (range 15.79 mV) to 0.289 mV at ss_cold_bcs. The unit current falls from 0.22 to 0.17 uA at tt.

The flat LSB also removes the trim share of the offset drift described in Trimmed offset drift above 5 uV/C in two of eight samples. The drift bench at tt with eight samples (`signoff sim signoff/bertrim.toml drift --corner tt`) now gives 0.24 to 2.90 uV/C.

Every figure in this note comes from the schematic, with estimated wire loads.
