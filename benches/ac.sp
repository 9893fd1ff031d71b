bertrim ac -- closed-loop bandwidth at gain 10
* ============================================================================
* ac.sp -- closed-loop bandwidth in normal mode
* ============================================================================
.include fixture.spice
.include controls.spice

Vin     in_src  0  dc {vdd/2} ac 1

.control
ac dec 100 10k 1G
let gain = db(v(out))
meas ac gain_low find gain at=10k
let corner = gain_low - 3
meas ac bw_hz when gain = corner fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
.endc
.end
