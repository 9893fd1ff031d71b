bertrim handover -- decision sequence of one calibration step against the closed-loop null
* ============================================================================
* handover.sp -- decision sequence against the closed-loop null
* ============================================================================
.include fixture_inp.spice

* Direct Newton fails on the latches and the open loop, and every operating
* point ended in gmin stepping anyway, so it starts there. At ss_cold this
* saves about 0.9 s per point.
.option noopiter

* A relative tolerance of 3e-3 gave the same flip points as 1e-4 at all three
* corners, in two thirds of the time.
.option reltol=3e-3

* source EMF at VCM
Vin      in_src   0        dc {vdd/2+vcm_shift}

* static logic levels, set by the control script
Vtrim5   trim5    0        0
Vtrim4   trim4    0        0
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        0
Vtrimb5  trimb5   0        {dvdd}
Vtrimb4  trimb4   0        {dvdd}
Vtrimb3  trimb3   0        {dvdd}
Vtrimb2  trimb2   0        {dvdd}
Vtrimb1  trimb1   0        {dvdd}
Vtrimb0  trimb0   0        {dvdd}
Vsign    sign     0        0
Vsignb   signb    0        {dvdd}
Vhalf    half     0        0
Vhalfb   halfb    0        {dvdd}
Vnorm    norm     0        0
Vnormb   normb    0        {dvdd}
Vtap5    tap5     0        0
Vtap10   tap10    0        {dvdd}
Vtap20   tap20    0        0
Vtap40   tap40    0        0
Vtapb5   tapb5    0        {dvdd}
Vtapb10  tapb10   0        0
Vtapb20  tapb20   0        {dvdd}
Vtapb40  tapb40   0        {dvdd}

* sequenced pins, 1 ns edges through 100 ohm
* Their DC values hold reset mode for the operating points. In the transient
* each repeats one decision slot of 1.6 us in 100 ns cycles: decide, 3 reset,
* hand-over, 10 integrate, strobe. Every slot starts from wherever the
* previous strobe left the op-amp output (OA), as in the search.
Vrst     rst_src  0        dc {dvdd} pulse(0 {dvdd} 100n 1n 1n 399n 1600n)
Vrstb    rstb_src 0        dc 0      pulse({dvdd} 0 100n 1n 1n 399n 1600n)
Vshort   sh_src   0        dc 0      pulse({dvdd} 0 0 1n 1n 399n 1600n)
Vshortb  shb_src  0        dc {dvdd} pulse(0 {dvdd} 0 1n 1n 399n 1600n)
Vclk     clk_src  0        dc 0      pulse(0 {dvdd} 1500n 1n 1n 99n 1600n)
Vclkb    clkb_src 0        dc {dvdd} pulse({dvdd} 0 1500n 1n 1n 99n 1600n)
Rrst     rst_src  rst      100
Rrstb    rstb_src rstb     100
Rshort   sh_src   short    100
Rshortb  shb_src  shortb   100
Rclk     clk_src  cmpclk   100
Rclkb    clkb_src cmpclkb  100

* at most seven decision slots: the null, four window steps, two bisections
.param slots=7
.tran 1n {slots*1600n} 0 20n
.csparam slots={slots}

.control
save xdut.oa inp vcm cmpout dvdd

* ---------------------------------------------------------------- setup
* Every vector that must outlive an analysis is made here, in the const plot.
* Each analysis plot is destroyed after use, so a failed analysis leaves const
* current and is caught by the plot-name check.
let dv = 0
let code = 0
let magnitude = 0
let level = 0
let level_bar = 0
let i = 0
let n = 0
let offset = 0
let lo = 0
let hi = 0
let offset_lo = 0
let offset_hi = 0
let k = 0
let offset_k = 0
let offset_below = 0
let offset_above = 0
let lsb = 0
let x0 = 0
let x1 = 0
let e0 = 0
let e1 = 0
let x_null = 0
let x = 0
let t_end = 0
let t_strobe = 0
let count = 0
let out_end = 0
let decision = 0
let decision_null = 0
let side = 0
let width = 0
let found = 0
let bisections = 0
let trial = 0
let x_in = 0
let x_out = 0
let y = 0
let y_null = 0
let y_window = 0
let x_window = 0

* ---------------------------------------------------------------- closed-loop null
* Interpolation on the signed code between code 0 and the end of the range on
* the side of the null, then bisection. The follower offset OA - INP falls as
* the code rises, so lo keeps a positive offset and hi a negative one.
op
strcmp stale "$curplot" "const"
if $stale = 0
  echo "ERROR: no operating point at code 0"
  quit 1
end
let dv = v(dvdd)
let offset = v(xdut.oa) - v(inp)
destroy all
if abs(offset) gt 0.2
  echo "ERROR: follower not settled at code 0"
  quit 1
end
if offset gt 0
  let lo = 0
  let offset_lo = offset
  let code = 63
else
  let hi = 0
  let offset_hi = offset
  let code = -63
end

source $ROOT/benches/set_code.ngs
op
strcmp stale "$curplot" "const"
if $stale = 0
  echo "ERROR: no operating point at code $&code"
  quit 1
end
let offset = v(xdut.oa) - v(inp)
destroy all
if code = 63
  if offset ge 0
    echo "ERROR: null above code 63"
    quit 1
  end
  let hi = 63
  let offset_hi = offset
else
  if offset le 0
    echo "ERROR: null below code -63"
    quit 1
  end
  let lo = -63
  let offset_lo = offset
end

let n = 0
while hi - lo gt 1
  if n ge 10
    echo "ERROR: code search did not converge"
    quit 1
  end
  if n lt 3
    let code = lo + floor((hi - lo) * offset_lo / (offset_lo - offset_hi) + 0.5)
  else
    let code = floor((lo + hi) / 2)
  end
  if code le lo
    let code = lo + 1
  end
  if code ge hi
    let code = hi - 1
  end

  source $ROOT/benches/set_code.ngs
  op
  strcmp stale "$curplot" "const"
  if $stale = 0
    echo "ERROR: no operating point at code $&code"
    quit 1
  end
  let offset = v(xdut.oa) - v(inp)
  destroy all
  if abs(offset) gt 0.2
    echo "ERROR: follower not settled at code $&code"
    quit 1
  end
  if offset gt 0
    let lo = code
    let offset_lo = offset
  else
    let hi = code
    let offset_hi = offset
  end
  let n = n + 1
end

* the code nearest the null, with its neighbours for the local LSB
if abs(offset_lo) lt abs(offset_hi)
  let k = lo
  let offset_k = offset_lo
  let offset_above = offset_hi
else
  let k = hi
  let offset_k = offset_hi
  let offset_below = offset_lo
end
if abs(k) ge 63
  echo "ERROR: null at the end of the trim range"
  quit 1
end
if k = lo
  let code = k - 1
else
  let code = k + 1
end

source $ROOT/benches/set_code.ngs
op
strcmp stale "$curplot" "const"
if $stale = 0
  echo "ERROR: no operating point at code $&code"
  quit 1
end
let offset = v(xdut.oa) - v(inp)
destroy all
if k = lo
  let offset_below = offset
else
  let offset_above = offset
end
let lsb = (offset_below - offset_above) / 2
if lsb le 0
  echo "ERROR: trim step has the wrong sign"
  quit 1
end

* ---------------------------------------------------------------- null on INP at code k
* The INP offset that brings the op-amp output (OA) to VCM in reset mode, by two secant steps.
let code = k
source $ROOT/benches/set_code.ngs

let x0 = 0
let e0 = offset_k
let x1 = -offset_k
let n = 0
while n < 2
  alter vinp dc = $&x1
  op
  strcmp stale "$curplot" "const"
  if $stale = 0
    echo "ERROR: no operating point on the null search"
    quit 1
  end
  let e1 = v(xdut.oa) - v(vcm)
  destroy all
  if e1 = e0
    let n = 2
  else
    let x = x1 - e1 * (x1 - x0) / (e1 - e0)
    let x0 = x1
    let e0 = e1
    let x1 = x
    let n = n + 1
  end
end
let x_null = x1

* ---------------------------------------------------------------- decision sequence
* flip point on INP at code k
* The decision at the null gives the side of the flip, and a second one
* 0.0625 LSB further closes the window. Two bisections then bound the flip to
* 1/64 LSB. A flip outside the window is bracketed by steps to 0.25, 1 and 4
* LSB, so a large miss still gives a figure.
* A code step moves the residual by one LSB as a step of INP does, so the
* decisions at codes k - 1 and k + 1 with INP at VCM are covered by the same
* search and are not run on their own.
* The slots run in one transient, which pauses at the end of each strobe
* cycle, takes the decision, and moves INP for the next slot.
let x = x_null
let trial = 0
let width = 0
let found = 0
let bisections = 0
while bisections < 2
  if trial ge slots
    echo "ERROR: decision slots used up before two bisections"
    quit 1
  end
  alter vinp dc = $&x
  let slot_end = (trial + 1) * 1600n
  delete all
  stop when time > $&slot_end
  if trial = 0
    run
  else
    resume
  end
  let t_strobe = slot_end - 100n
  let t_end = time[length(time) - 1]
  if t_end lt slot_end
    echo "ERROR: transient stopped early at INP offset $&x"
    quit 1
  end
  meas tran out_end find v(cmpout) at=$&slot_end
  meas tran oa_strobe find v(xdut.oa) at=$&t_strobe
  meas tran vcm_strobe find v(vcm) at=$&t_strobe
  let y = oa_strobe - vcm_strobe
  if abs(out_end - dv / 2) lt 0.4 * dv
    echo "ERROR: comparator undecided at the end of its strobe cycle at INP offset $&x"
    quit 1
  end
  let decision = out_end gt dv / 2

  if trial = 0
    let decision_null = decision
    let side = 1 - 2 * decision
    let y_null = y
    let x_in = x_null
  end
  if trial = 1
    let y_window = y
    let x_window = x
  end

  if found
    if decision = decision_null
      let x_in = x
    else
      let x_out = x
    end
    let bisections = bisections + 1
  else
    if decision ne decision_null
      let found = 1
      let x_out = x
    else
      let x_in = x
      if width ge 4
        echo "ERROR: no flip within four LSB of the null"
        quit 1
      end
      let width = 4 * width
      if width = 0
        let width = 0.0625
      end
      if width gt 4
        let width = 4
      end
    end
  end

  if found
    let x = (x_in + x_out) / 2
  else
    let x = x_null + side * width * lsb
  end
  let trial = trial + 1
end

* ---------------------------------------------------------------- figures
* The error is taken at the end of the last interval farther from the null,
* so that the coarse step can only overstate it. The flip itself is the
* interval's middle.
let flip = (x_in + x_out) / 2
let flip_error = abs(x_out - x_null)
if abs(x_in - x_null) gt flip_error
  let flip_error = abs(x_in - x_null)
end
let flip_error_lsb = flip_error / lsb
let flip_error_uv = 1e6 * flip_error
let code_null = k
let lsb_mv = 1000 * lsb
let null_mv = 1000 * x_null
let flip_mv = 1000 * flip
echo "code_null = $&code_null"
echo "lsb_mv = $&lsb_mv"
echo "null_mv = $&null_mv"
echo "flip_mv = $&flip_mv"
echo "flip_error_uv = $&flip_error_uv"
echo "flip_error_lsb = $&flip_error_lsb"

* integration gain and comparator threshold
* A secant through OA at the strobe of the first two decisions, given only
* while both lie in the linear range.
if abs(y_null) lt 0.3
  if abs(y_window) lt 0.3
    let integration_gain = (y_window - y_null) / (x_window - x_null)
    let threshold_mv = 1000 * (y_null + integration_gain * (flip - x_null))
    echo "integration_gain = $&integration_gain"
    echo "threshold_mv = $&threshold_mv"
  end
end
.endc
.end
