Outstep stage-1 ladder, differential tap error with mismatch, in the drawn loop

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {refp}
VREFN refn_src 0 {refn}
RREFP refp_src refp 0.5
RREFN refn_src refn 0.5

* The boost rail is a clocked pump and has no operating point of its own. With every
* select low it only sets the off level of the switch gates, so a DC rail stands in.
VBOOST vb 0 {2*vdd-0.2}

* SELECTS, HOLDS, STROBE AND TRIM, ALL LOW
XTIE vss vss vdd vdd tie_hi sel_lo sky130_fd_sc_hd__conb_1
VSS vss 0 0

* PLATES
* Top and bottom plates are held at mid-scale, so the open look-ahead and hold gates see the
* levels of the channel's sampling phase.
VCM cm 0 {(refp+refn)/2}
RTOPP cm topp 10k
RTOPN cm topn 10k
RBPP cm bpp 10k
RBPN cm bpn 10k

* DEVICE UNDER TEST
* The taps are read by the extraction's flat names (xdac_t1 to xdac_t63).
XDUT topp topn bpp bpn sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo
+ sel_lo sel_lo sel_lo sel_lo sel_lo sel_lo above
+ refp refn vdd vb vss loop
CABOVE above 0 97.5f ; 390 um x 0.25 fF/um to the control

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
  let diff = v(xdut.xdac_t$&k) - v(xdut.xdac_t$&mirror)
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
