# Model unit run lost its bus voltage under a layout fault

The unit-array run holds every cascode drain at a fixed voltage, and its first version took that voltage from the trim bus of the extracted core (xdut.xcore.xdac_bus at code 32, 1.45 V at tt). On the copy with the planted fault array_unit_group3_as_group4 the extracted netlist had no net of that name. LVS no longer matches there, so the inner nets keep the extractor's own names (net_6_3_47_6 and the like), and only the nets labelled in the core's top cell, such as TRIMA, keep theirs. ngspice stopped with "no such vector", and the fault ended in a crash instead of a missed row.

The drains are now held at TRIMA at code 32 (0.968 V at tt). The cascodes make the unit current blind to the difference: moving the hold voltage from 0.97 to 1.45 V changed the mean unit current by 0.0015 % and the unit sigma by less than a millionth of itself (tt, seed 1). No net inside the core is read by name other than TRIMA.

Every figure in this note comes from the model bench at tt, with the extracted core and the trim DAC schematic.
