# Order of the Miller capacitor's controls

The switched parts take their gates from the tap shifters (TB20, TB40), so
they switch with the taps and need no shifter of their own. The gainstep bench
prints the order at tt (`signoff sim signoff/bertrim.toml gainstep --corner
tt`): cc_out_lag_ns is the time from tap 40 closing to part A opening on the
change from gain 10 to 40, and cc_in_lead_ns the time from part A closing to
tap 5 closing on the change from gain 40 to 5.

On the schematic of the 600 uA stage they read 0.81 ns and -0.57 ns, and in
the CI run of a3e4664 (extracted core) 0.68 ns and -0.79 ns. A part comes out after the
higher gain's tap has closed, because the shifter's complement output falls
only after its latch has flipped through the weak cross-coupled PMOS. A part
goes in at the same edge that closes the lower gain's tap, through equal
shifter paths, and TB40 carries the larger gate load of tap 40's PMOS halves,
so it arrives about 0.8 ns late. The gain-5 loop with Cc/3 cannot respond within
that time (its crossover lies above 10 MHz, a period of tens of
nanoseconds), and the GAIN-change bench settles without ringing, but the
insertion is not make-before-break in the strict sense. A strict order needs
a slower closing edge on the tap lines than on the capacitor controls, for
example an asymmetric output stage in the tap shifters, which is not built.
