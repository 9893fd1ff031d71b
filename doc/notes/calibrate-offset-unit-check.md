# Offset after calibration taken for a missing unit prefix

With the temperature-flat trim LSB (0.276 mV at tt), the calibrate run at tt (`signoff sim signoff/bertrim.toml calibrate --corner tt`) ended on code 49 with an offset of 0.0111 mV. signoff reported the rows function_tt and offset_cal as not measured, because a figure that far under its 0.4 mV limit looked to it as if the bench had printed volts. The mismatch samples of the same run (0.013 to 0.104 mV) met offset_cal_mismatch.

benches/calibrate.sp prints offset_mv in mV, and a residual of a few percent of an LSB is a normal outcome of the search. The calibrate bench in signoff/bertrim.toml therefore lists offset_mv under as_printed. The rerun at tt (`signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0`) met function_tt and offset_cal at 0.0111 mV. crossed/crossed.toml reads the same figure, so its calibrate bench wants the same entry.

Every figure in this note comes from the schematic, with estimated wire loads.
