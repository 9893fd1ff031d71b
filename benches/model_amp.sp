bertrim model amp -- gain-10 and open-loop response of the transistors
* ============================================================================
* model_amp.sp -- whole circuit, loop closed or broken at INN
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @FIXTURE@
.include @CONTROLS@
.include @TAPS@

* Direct Newton fails on the extracted core, so the operating point starts
* with gmin stepping.
.option noopiter

* op-amp output current, out of the core into its load
Vsense  oac     oa      dc 0

@LOOP@

.control
set num_threads=1
save @SAVE@
ac dec 100 @START@ 1G
wrdata @DATA@ @VECTORS@
.endc
.end
