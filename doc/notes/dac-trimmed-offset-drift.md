# Trimmed offset drift above 5 uV/C in two of eight samples

The drift bench searches the trim code at 27 C and then measures the closed-loop offset at -40, 27 and 85 C. In the tt run with eight mismatch samples (`signoff sim signoff/bertrim.toml drift --corner tt`), the drift ranged from 0.80 to 5.29 uV/C. Samples 4 and 8 exceeded the 5 uV/C stretch limit of the specification.

The two samples fail for different reasons. Sample 4 ends on code 1, and its offset at code zero already moves from 425 uV at -40 C to -14 uV at 85 C, which is about 4.3 uV/C from the op-amp alone. Sample 8 ends on code 3, and its untrimmed offset drifts by only 2.6 uV/C. However, its trim current grows by 16 % from 27 to 85 C, because the DAC reference is PTAT, and that growth adds about 2.7 uV/C. The table below lists the offsets at each temperature. All values are referred to the IN pin. The untrimmed columns come from a copy of the bench held at code zero and run on the same seeds.

| Sample | Code | Untrimmed, -40 / 27 / 85 C (uV) | Trimmed, -40 / 27 / 85 C (uV) | Drift (uV/C) |
|---|---|---|---|---|
| 4 | 1 | 425 / 235 / -14 | 106 / -139 / -445 | 5.29 |
| 8 | 3 | 1285 / 1241 / 1108 | 398 / 190 / -116 | 5.27 |

The trim share of the drift went with the CTAT share in the DAC reference, which holds the LSB flat over temperature (see the note on the PTAT DAC reference). The untrimmed share belongs to the op-amp's input pair and mirror, and the DAC cannot correct it over temperature. In the CI run of 15aec7f, with the flat LSB and the extracted core, the eight samples at tt gave 0.22 to 1.86 uV/C, so every sample met the 5 uV/C stretch row. The mismatch draws of that run are not those of the table above, because the circuit gained devices in between.

The table comes from the schematic with estimated wire loads. The CI figures come from the whole circuit with the extracted core.
