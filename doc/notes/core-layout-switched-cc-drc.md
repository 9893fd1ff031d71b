# DRC findings on the redrawn op-amp

The op-amp of the core was redrawn for the switched Miller capacitor, the 8/6 um mirror load and the cascoded second stage (architecture, sections 12.1 and 12.2). The first run of `signoff run signoff/core.toml --only drc,lvs` on the new output of layout/core.py matched in LVS and reported the violations below in the kit's KLayout deck. Each was a slip in the script and was fixed there, not waived. The next run of the same command had no violation.

The table below lists the rule, where it fired, its cause and the fix.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| NBL.b | Well taps of the second stage, between the XM7 row and the XM7C row | Each row had its own 13.5 um tap at both ends, so the buried layers of the taps stood 1.0 um apart against 1.5 um | One tap of 28.5 um spans both rows at the right, and the left tap of the XM7C row starts 1.5 um higher |
| LU.b | XSA and the eight fingers of XSB1 and XSB2 | The nearest substrate tie was the one beside XMH2, more than 20 um away | A substrate tie of 1 by 5 um left of XSA, on its own VSS line from the thin drop beside XMH2 |
| M1.b | Gate drops of PBIAS on the XM7 strap and of PCAS on the XM7C strap | The via stack sat on the gate strap, so its 0.4 um Metal1 pad came 0.12 um from the top of a source or drain strip | Both drops leave the strap on a short Metal1 stub, 0.6 and 0.7 um above it, before the via |
