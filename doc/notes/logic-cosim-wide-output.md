# Co-simulation outputs above bit 31

The first wrapper of bertrim_ctrl gave d_cosim one 34-bit output port, dout[33:0]. In the logic bench every one of the 21 cases then missed. done rose 98.53 cycles after the release instead of 132.5 and fell again before the end of the run, and saturated was high after done in cases such as minus_42p45 that end well inside the trim range. The codes themselves were right, and the Icarus reset test, which does not use the library, found nothing.

The shim that vlnggen compiles into the library tests every output bit with `topp->name & (1 << i)`. The mask is an int, so for a port wider than 32 bits, which Verilator holds in a 64-bit word, the masks of bits 32 and 33 wrap to those of bits 0 and 1. The XSPICE outputs d_saturated and d_done therefore showed trim[0] and trim[1].

The wrapper now splits dout into two ports, dout_high (dout[33:32]) and dout_low (dout[31:0]), so that no port is wider than 32 bits. Verilator lists ports of up to 8 bits ahead of wider ones, and vlnggen concatenates the ports in that order, so the XSPICE vector still runs from dout[33] to dout[0] and the decks did not change. With the split, all 21 cases met (`signoff sim signoff/bertrim.toml logic --out build/sim_logic`). A wrapper with more than 32 output bits must keep every port at 32 bits or fewer.

The failing figures come from benches/logic.py run by hand with SIGNOFF_DIR set, on the uncommitted tree of branch work/logic with the one-port wrapper, and the passing run from the same tree with the split. Both used the behavioural model with its tt defaults and the co-simulated logic.
