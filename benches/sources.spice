* ============================================================================
* sources.spice -- supplies, source and load around the amplifier
* ============================================================================

* supplies and common mode, ramped from zero in a transient when ramp=1
* VCM is vdd/2 unless a corner moves it by vcm_shift, and every bench puts
* the source EMF at IN on the same level.
.param ramp=0 tramp=1u vcm_shift=0
Vvdd    vdd     0       dc {vdd}   pwl(0 {vdd*(1-ramp)}   {tramp} {vdd})
Vdvdd   dvdd    0       dc {dvdd}  pwl(0 {dvdd*(1-ramp)}  {tramp} {dvdd})
Vcm     vcm_src 0       dc {vdd/2+vcm_shift}
+                       pwl(0 {(vdd/2+vcm_shift)*(1-ramp)} {tramp} {vdd/2+vcm_shift})

* common mode, 500 ohm source
Rcm     vcm_src vcm     500

* mixer IF output, 200 ohm with 1 pF
Rsrc    in_src  in      200
Csrc    in      0       1p

* next stage
Cload   out     0       2p
Ccmpout cmpout  0       5f
