# Calibrate bench figures missing after the run

The first calibrate deck put its measurements in the netlist as .meas lines and
computed the offsets, gain and code from them in the control section after
`run`. At tt the transient completed and the .meas lines printed their values,
but every `let` that used them failed with "vector not available", so the run
printed no figure and signoff marked the rows as not measured
(`signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0`).

A netlist .meas is evaluated and printed after the analysis, but its result is
not left as a vector in the plot that the control section sees. The
measurements are now `meas` commands inside the control section, after `run`,
with their windows taken from the deck's parameters through `.csparam`.

Every figure in this note comes from the schematic, with estimated wire loads.
