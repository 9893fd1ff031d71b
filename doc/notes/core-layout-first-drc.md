# First DRC findings on the core layout

The first runs of `signoff run signoff/core.toml --only drc,lvs` on the output of layout/core.py reported the violations below in the kit's KLayout deck. Each was a slip in the script, and each was fixed in the script, not waived. The last run of the same command had no violation.

The table below lists the rule, where it fired, its cause and the fix.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| NW.e1 | 10 taps of the row above the top dummies | The well ended 0.5 um above the taps, against 0.62 um | Well and thick oxide raised to 0.7 um above the taps |
| M2.d | 30 output stubs, where the group track lies next to the cascode drain | The stub from the drain via to the track was shorter than the Metal2 area rule allows | Stubs drawn as wide as the via pads and from pad edge to pad edge |
| M2.d | 22 stacked vias at gate taps and drops | A Metal2 pad that only the via stack touches had 0.09 um² | Every via pad is 0.4 um square (0.16 um²) |
| M2.b | 32 output stubs | The stub ended 0.05 um inside the via pad and left a notch | As for M2.d, stubs end flush with the pads |
| Cnt.h, M1.c, M1.c1 | 72 dummy gate contacts | When the dummy gates were strapped to VDD (see the note on dummy units), the Metal1 ran from the contact's near edge away from it and missed the contact | Metal1 now covers the contact and its endcap in both directions |
