# Model trim run moved from operating points to one transient

The model bench reads the trim LSB and the group weights from the follower offset of the transistors at codes 0, 1, 2, 4, 8, 16, 32, 63 and -63 and with the half cell alone. Its first version stepped through the codes of the whole circuit with `op`, as the trim bench does. With the extracted core every operating point failed direct Newton and ended in gmin stepping, at about 3.7 s each at tt (56 s for 15 codes, and 80 s without `.option noopiter`). A DC sweep in which the control pins followed a swept source continuously fell back to gmin stepping at most of its points and took 171 s at tt.

A transient of the whole circuit with one code in each 800 ns window took 37 s at tt for ten codes and gave the offsets of the operating points within 2 uV. It then stopped with "Timestep too small ... trouble with node vcm" twice: on the clean circuit at 1.63 us when the code edges were made 50 ns long, and on the copy with the planted fault array_unit_group3_as_group4 at 4.007 us, the edge from code 8 to 16, with 10 ns edges. The cause inside the whole circuit was not isolated.

The bench now runs the same transient on the core with its reference and switches, wired as in the top cell and set to reset mode, with the level shifters' output levels (0 and vdd) on the core's control pins. The comparator and the shifters carry no DC current into the core, so the offsets are those of the whole circuit. At tt the run takes 10 s, gives -17.2308 mV at code 63 as the operating point did, and runs through on the fault copy, where it finds the group errors e4 = +6.02 % and e3 = -12.70 % (17 and 7 units, less the -0.2 % that every group shows on the clean core).

Every figure in this note comes from the extracted core at tt.
