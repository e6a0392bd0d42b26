Outstep ladder taps of both stages at the corner for the channel model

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
RTOPP2 cm topp2 10k
RTOPN2 cm topn2 10k
RBPP2 cm bpp2 10k
RBPN2 cm bpn2 10k

* DEVICES UNDER TEST
* One loop a stage, so that a run with mismatch draws each stage's ladder apart. Every select, hold,
* strobe and trim input is low. The taps are read by the extraction's flat names.
XDUT1 topp topn bpp bpn 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 above1
+ refp refn vdd vb 0 loop
XDUT2 topp2 topn2 bpp2 bpn2 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 above2
+ refp refn vdd vb 0 loop
CABOVE1 above1 0 97.5f ; 390 um x 0.25 fF/um to the control
CABOVE2 above2 0 97.5f

.control
set num_threads=1
op
echo "ladder1_tap_0 = $&v(refn)"
let k = 1
while k < 64
  let level = v(xdut1.xdac_t$&k)
  echo "ladder1_tap_$&k = $&level"
  let k = k + 1
end
echo "ladder1_tap_64 = $&v(refp)"
echo "ladder2_tap_0 = $&v(refn)"
let k = 1
while k < 64
  let level = v(xdut2.xdac_t$&k)
  echo "ladder2_tap_$&k = $&level"
  let k = k + 1
end
echo "ladder2_tap_64 = $&v(refp)"
quit
.endc
.end
