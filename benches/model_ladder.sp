Outstep ladder taps at the corner for the channel model

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 {refp}
VREFN refn_src 0 {refn}
RREFP refp_src refp 0.5
RREFN refn_src refn 0.5

* The boost rail is a clocked pump and has no operating point of its own. With every select low it
* only sets the off level of the switch gates, so a DC rail stands in, as in the ladder bench.
VBOOST vb 0 {2*vdd-0.2}

* PLATES
* Top and bottom plates are held at mid-scale, so the open look-ahead and hold gates see the levels
* of the channel's sampling phase.
VCM cm 0 {(refp+refn)/2}
RTOPP cm topp 10k
RTOPN cm topn 10k
RBPP cm bpp 10k
RBPN cm bpn 10k

* DEVICE UNDER TEST
* Every select, hold, strobe and trim input is low. The taps are read by the extraction's flat names.
XDUT topp topn bpp bpn 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 above
+ refp refn vdd vb 0 loop
CABOVE above 0 97.5f ; 390 um x 0.25 fF/um to the control

.control
set num_threads=1
op
echo "ladder_tap_0 = $&v(refn)"
let k = 1
while k < 64
  let level = v(xdut.xdac_t$&k)
  echo "ladder_tap_$&k = $&level"
  let k = k + 1
end
echo "ladder_tap_64 = $&v(refp)"
quit
.endc
.end
