# Second harmonic from the output current source

The thd bench read -59.2 dBc at tt, against the -60 dBc stretch row, after the Miller capacitor was raised for the reset follower. The distortion was almost all second harmonic (HD3 was at -93 dBc). The run was `signoff sim signoff/bertrim.toml thd --corner tt --samples 0`.

Ideal resistors in place of the rppd network changed nothing, and neither did a wider second stage at 360 or 400 uA, a shifted second-stage density or a 2 pF bypass on PBIAS. The output current source XM7 (300/2 um) was the cause. The same device at 1 um length gave -64 dBc.

XM7 is now 135/1 um, which gives 300 uA from the 2 um PBIAS reference at tt with a systematic offset of 22 uV. The bench reads -64.4 dBc.

Every figure in this note comes from the schematic, with estimated wire loads.
