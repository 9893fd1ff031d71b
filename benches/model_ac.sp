bertrim model ac -- gain-10 response of the model
* ============================================================================
* model_ac.sp -- closed-loop response of the model in normal mode
* ============================================================================
@PARAMS@
.include @FIXTURE@

Vin     in_src  0       dc {vdd/2} ac 1

* code zero in normal mode
Vtrim5  trim5   0       dc 0
Vtrim4  trim4   0       dc 0
Vtrim3  trim3   0       dc 0
Vtrim2  trim2   0       dc 0
Vtrim1  trim1   0       dc 0
Vtrim0  trim0   0       dc 0
Vsign   sign    0       dc 0
Vhalf   half    0       dc 0
Vnorm   norm    0       dc {dvdd}
Vshort  short   0       dc 0
Vrst    rst     0       dc 0
Vtap10  tap10   0       dc {dvdd}

.control
pre_osdi @OSDI@
set num_threads=1
save out
ac dec 100 10k 1G
wrdata @DATA@ v(out)
.endc
.end
