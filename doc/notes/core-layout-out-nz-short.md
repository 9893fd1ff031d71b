# OUT shorted to NZ after the second stage grew

The second stage of the core was redrawn for 900 uA, with XM7 and XM7C as 20 fingers of 20.25 um and XM6 as 2 fingers of 12 um, and everything above the stage moved up by 13.5 um. The first run of `signoff run signoff/core.toml` on that drawing passed DRC and failed LVS. Netgen found 110 nets in the layout against 111 in the schematic, with the rppd end and the part switches of NZ on OUT and both plates of the NZ units on one net.

OUT leaves the drains of XM7C on a Metal5 line at a fixed height above XM6's lower edge, 4 um. XM6 now starts at 86.75 um, so the line ran at 90.75 um, and it crossed the Metal5 via pad of the upper NZ unit, which sits at that unit's mid-height (90.82 um) in the strap column beside the capacitors. Before the change the line ran at 84 um, between the two NZ units.

The line was moved to XM6's mid-height (92.75 um), where it clears the pad by 1.1 um. A comment in layout/core.py says that the line must pass between the pads. The next run of the same command gave SIGNOFF PASS.
