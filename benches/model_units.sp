bertrim model units -- trim DAC unit currents with mismatch
* ============================================================================
* model_units.sp -- unit currents of the trim DAC schematic, one seed
* ============================================================================
.include @HEADER@
.include @NETLIST@

Vvdd    vdd     0       dc {vdd}
Xbias   vdd 0 pbias pcas pdac  bias

* every cascode drain into its own sense source, held at TRIMA
Vload   load    0       dc @LOAD@
@UNITS@

.control
set num_threads=1
op
print @CURRENTS@
.endc
.end
