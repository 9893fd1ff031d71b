# Calibrate runs without mismatch could not see a broken search

Without mismatch the whole circuit has only its systematic offset, 0.022 mV
at the IN pin at tt. A copy with the steering controls of the 16-unit and
32-unit groups swapped (the patch in tests/faults/trim_groups_swapped.patch)
passed function_tt at tt with 0.021 mV on code 0, because the search never
had to leave code zero
(`signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0` on the
patched copy with INP at VCM). The sampled runs reach a few LSB at most, so
they miss a fault in the upper groups too.

The op-amp's INP is now a pin of the top cell of its own, tied to VCM in use.
In runs without mismatch the calibrate bench moves it 13.5 mV from VCM,
positive at tt and ff_hot and negative at ss_cold, which is about 37 LSB at
tt. The search must then use the top group, and with the two groups swapped
it ends on code 48 (48 units against the 37 needed) with 4.10 mV left, so
function_tt fails. A mismatch run is recognised by a non-zero threshold shift
on the op-amp's input device and keeps INP at VCM, so offset_untrimmed still
reports the circuit's own offset.

Every figure in this note comes from the schematic, with estimated wire loads.
