Outstep stage-1 ladder, differential tap error with mismatch

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {refp}
VREFN refn_src 0 {refn}
RREFP refp_src refp 0.5
RREFN refn_src refn 0.5

* The boost rail is a clocked pump and has no operating point of its own. With every
* select low it only sets the off level of the switch gates, so a DC rail stands in.
VBOOST vb 0 {2*vdd-0.2}

* SELECTS, ALL LOW
XTIE vss vss vdd vdd tie_hi sel_lo sky130_fd_sc_hd__conb_1
VSS vss 0 0

* DEVICE UNDER TEST
XDUT refp refn upp dnp upn dnn
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ vdd vb vss dac

.control
set num_threads=1
op

* WORST MIRRORED TAP ERROR
* Tap 64-k is the mirror of tap k, so k = 1 to 31 covers every pair. The ends are the pins.
let span = v(refp) - v(refn)
let worst = 0
let k = 1
while k < 32
  let mirror = 64 - k
  let diff = v(xdut.t$&k) - v(xdut.t$&mirror)
  let error = abs(diff - (k - 32) / 32 * span)
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tap_error_mv = worst * 1000
let ladder_kohm = span / abs(i(vrefp)) / 1000
echo "tap_error_mv = $&tap_error_mv"
echo "ladder_kohm = $&ladder_kohm"
.endc

.end
