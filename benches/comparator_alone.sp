Outstep comparator cell alone, offset and decision time at trim code 0

.include $ROOT/blocks/lvlshift.sp

* The latch amplifies the solver's tolerance on its internal nodes, as in the trim search, so
* the offset is bisected at the same reltol.
.option reltol=1e-5

.param vcm={(refp+refn)/2} period={1/fclk}
.csparam supply={vdd} period={period}

* SUPPLIES
* VB comes from the charge pump in the channel. A source at twice VDD, where the trim bench
* starts its pump, stands in, because only the output shifters' gates load DP and DN here.
VDD vdd 0 {vdd}
VVB vb 0 {2*vdd}

* CLOCK AND STROBE
VCK clock 0 pulse({vdd} 0 {0.5*period} 0.2n 0.2n {0.5*period-0.2n} {period})
xclock clock 0 0 vdd vdd clockb sky130_fd_sc_hd__inv_2
xstrobe clockb 0 0 vdd vdd strobe_early sky130_fd_sc_hd__inv_2
xstrobe2 strobe_early 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* INPUTS
* The top plates and their loads as in the trim search
VCM cm 0 {vcm}
VIP sp cm 0
VIN sn cm 0
RIP sp topp 10k
RIN sn topn 10k
XCHP topp bpp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53
XCHN topn bpn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53
RBPP cm bpp 1.3k
RBPN cm bpn 1.3k
CTOPP topp 0 36.1f
CTOPN topn 0 36.1f
XVCMP topp 0 cm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XVCMN topn 0 cm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XCONNP topp 0 farp 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCONNN topn 0 farn 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCINP cm farp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=26
XCINN cm farn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=26
CFARP farp 0 9.3f
CFARN farn 0 9.3f

* TRIM CODE 0
* Code 0 is the sign bit's midpoint, where every trim input is low.
xt5 0 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xt4 0 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xt3 0 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xt2 0 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xt1 0 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xt0 0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xdut topp topn strobe dp dn t5 t4 t3 t2 t1 t0 vdd 0 comparator

* OUTPUT LOADS
* As in the trim search: the decision buffer and inverter, the two output shifters, the four
* look-ahead gates onto buses at mid-scale, and the wire of the loop's extraction outside the cell.
xabv dn 0 0 vdd vdd above sky130_fd_sc_hd__buf_2
xblw dp 0 0 vdd vdd below sky130_fd_sc_hd__inv_1
xsp dp outp vdd vb 0 lvlshift
xsn dn outn vdd vb 0 lvlshift
XMLDP bpp outp dnp 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLDN bpn outp dnn 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUP bpp outn upp 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUN bpn outn upn 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
RUPP cm upp 1.3k
RDNP cm dnp 1.3k
RUPN cm upn 1.3k
RDNN cm dnn 1.3k
CUPP upp 0 245f
CDNP dnp 0 245f
CUPN upn 0 245f
CDNN dnn 0 245f
CDP dp 0 11.2f
CDN dn 0 11.5f
COUTP outp 0 13.2f
COUTN outn 0 14.7f
CABOVE above 0 97.5f

.control
set num_threads=1
save v(strobe) v(dp) v(dn)
let tstop = period
let tread = 0.75*period
let half = supply/2
let lo = -8m
let hi = 8m
let failed = 0
let undecided = 0
let dp_end = -1
let dn_end = -1

* OFFSET
* Nine one-clock trials. A positive input that still decides for DP puts the offset below it.
let trial = 0
while trial < 9
  let mid = (lo + hi)/2
  let side = mid/2
  alter vip dc = $&side
  let side = -mid/2
  alter vin dc = $&side
  tran 0.5n $&tstop
  let dp_end = -1
  let dn_end = -1
  meas tran dp_end find v(dp) at=$&tread
  meas tran dn_end find v(dn) at=$&tread
  if dp_end < -0.5 | dn_end < -0.5
    let failed = failed + 1
  end
  let margin = dp_end - dn_end
  if abs(margin) < half
    let undecided = undecided + 1
  end
  if margin > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let trial = trial + 1
end
let offset_mv = 1e3*(lo + hi)/2

* DECISION AT +10 MV
alter vip dc = 5m
alter vin dc = -5m
tran 0.01n $&tstop
let strobe_mid = -1
let dp_mid = -1
meas tran strobe_mid when v(strobe)=$&half rise=1
meas tran dp_mid when v(dp)=$&half rise=1
if strobe_mid < 0 | dp_mid < 0
  let failed = failed + 1
end
let decision_ns = 1e9*(dp_mid - strobe_mid)

* A trial that could not be read or did not decide prints no figure, so both rows fail.
if failed = 0 & undecided = 0
  print offset_mv
  print decision_ns
else
  echo comparator alone: $&failed trials unread, $&undecided undecided
end
quit
.endc
.end
