# Calibrate bench probe lost with the extracted core

With the core listed in signoff/bertrim.toml as an extracted layout, `signoff sim signoff/bertrim.toml calibrate --corner tt --samples 0` gave no figure at all. ngspice stopped with "no such device or model name n.xdut.xcore.xopamp.xm1.nsg13_hv_pmos".

The bench tells a mismatch sample from a nominal run by reading delvto of the input device XM1 through its schematic path. The extracted netlist is flat and its devices are renumbered, so that path no longer exists.

The fix moves the probe to delvto of XMN1 in the bias block, which stays a schematic in both configurations and draws its own mismatch in every sample. With it the same command ran to its end with the extracted core (offset_mv 0.074 mV, code 37, 132.5 cycles), and a run with `--samples 2` dropped the test offset in both samples (offset_pre_mv 0.55 and 2.50 mV).
