# Core unity-gain frequency below its row with the switched Cc op-amp

With the op-amp of architecture sections 12.1 and 12.2 (mirror load 8/6 um, XM6 16/1 um, XM7 270/1 um with the cascode XM7C, Cc in six units), `signoff run signoff/core.toml` passed DRC, LVS, extraction and both planted faults, and failed the core_gbw row. The row asks for at least 48 MHz. The schematic misses it by itself, and the extraction adds less than 1 MHz, so the drawing cannot close the gap.

The figures below come from that run (extracted) and from `signoff sim signoff/core.toml core_gbw --corner CORNER --schematic`.

| Corner | Extracted (MHz) | Schematic (MHz) |
|---|---|---|
| tt | 45.43 | 44.65 |
| ss_cold | 43.49 | 42.75 |
| ff_hot | 46.93 | 46.11 |

At 10 MHz the open-loop gain of the schematic at tt is 5.52, which is 55 MHz of gain-bandwidth, so the response falls faster than one pole between 10 MHz and the crossing. Two poles set that. The mirror load's gate area (2 x 8 x 6 um² on TRIMB) brings the mirror pole down, and XM6 at 16/1 um drives OUT with less gm than the 48/1 um device it replaced. Copies of the core_gbw deck at tt, each with one device of cells/opamp.spice changed, gave the unity-gain frequencies below.

| Change to the schematic | Unity-gain frequency at tt (MHz) |
|---|---|
| none | 44.65 |
| Cc as one ideal 1.64 pF, no part switches | 43.85 |
| XM7C shorted | 43.69 |
| XM3 and XM4 at L = 4 um | 49.03 |
| XM3 and XM4 at L = 1 um | 54.50 |
| XM6 at 24/1 um | 48.43 |
| XM6 at 32/1 um | 50.94 |
| XM6 at 48/1 um | 54.28 |

The switched Cc and the cascode change the figure by under 1 MHz. The row is a question for the schematic. A wider XM6 (architecture 12.2 tried 24/1 um) or a shorter load moves it back over 48 MHz at tt, and ss_cold, about 2 MHz lower, sets the width needed.

## Fix

The load keeps L = 6 um, because its flicker noise sets the noise row at 10 kHz (architecture, section 12.2), and the second stage was raised instead. In cells/opamp.spice it runs 900 uA, with XM7 at 405/1 um and XM7C at 405/0.5 um, and XM6 at 24/1 um, at the load's current density, so that its Vgs stays equal to that of XM4. layout/core.py draws XM7 and XM7C as 20 fingers of 20.25 um each and XM6 as 2 fingers of 12 um (`doc/notes/core-layout.md`). On that layout `signoff run signoff/core.toml` gave SIGNOFF PASS, and the figures below come from that run (extracted) and from `signoff sim signoff/core.toml core_gbw --corner CORNER --schematic`.

| Corner | Extracted (MHz) | Schematic (MHz) |
|---|---|---|
| tt | 53.26 | 51.84 |
| ss_cold | 51.46 | 50.16 |
| ff_hot | 54.53 | 53.01 |

The worst corner, ss_cold, now clears the row by 3.5 MHz.
