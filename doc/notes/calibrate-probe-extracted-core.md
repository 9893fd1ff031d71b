# Calibrate bench probe lost with the extracted core

With the core listed in signoff/bertrim.toml as an extracted layout, `signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0` gave no figure at all. ngspice stopped with "no such device or model name n.xdut.xcore.xopamp.xm1.nsg13_hv_pmos".

The bench of that time told a mismatch sample from a nominal run by reading delvto of the input device XM1 through its schematic path, and kept INP at VCM in samples. The extracted netlist is flat and its devices are renumbered, so that path no longer existed.

The probe is gone. Every calibrate run, nominal or sampled, now reads the amplifier's own offset in normal mode before the release and then moves INP so that the total lands at 31.5 LSB of the corner, which puts the search on the major carry. No device of any block is read by name. With the extracted core, `signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0` ran to its end with offset_mv 0.057 mV on code 32 in 132.5 cycles.

Every figure in this note comes from the whole circuit with the extracted core.
