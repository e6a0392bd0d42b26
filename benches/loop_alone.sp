Outstep stage-1 decision loop alone, bottom plates against the selected taps after two decisions

* TIMING
* One sample, a hold onto tap 32, then two look-ahead decisions: the input sits above tap 32,
* so the first closes the UP bus (tap 48), and below tap 48, so the second closes DN (tap 40).
.param period={1/fclk} span={refp-refn} x0=0.2
.param sampled={5*period} first={6.5*period} second={7.5*period}
.csparam period={period} span={span} first={first} second={second} stop={7.5*period+30n}

* SUPPLIES AND REFERENCES
vvdd vdd_src 0 pwl(0 0 100n {vdd})
rvdd vdd_src vdd 0.05
* The boost rail comes from a clocked pump that this bench leaves out. A DC source at the
* level that the pump reaches at the slow corners stands in, behind its own resistance.
vvb vb_src 0 pwl(0 0 100n {2*vdd-0.2})
rvb vb_src vb 10
vrefp refp_src 0 pwl(0 0 100n {refp})
rrefp refp_src refp 0.5
vrefn refn_src 0 pwl(0 0 100n {refn})
rrefn refn_src refn 0.5
vvcm vcm_src 0 pwl(0 0 100n {(refp+refn)/2})
rvcm vcm_src vcm 50

* INPUT AND SAMPLING
* Bottom-plate sampling as in the track-and-hold: the input switch drives the bottom plate and
* the top plate sits at VCM until the track phase falls.
vinp inp_src 0 {0.9+x0*span/2}
rinp inp_src inp 50
vinn inn_src 0 {0.9-x0*span/2}
rinn inn_src inn 50
vtrk trk_src 0 pwl(0 0 100n {2*vdd-0.2} {sampled} {2*vdd-0.2} {sampled+0.5n} 0)
rtrk trk_src trk 50
XSIP bpp trk inp 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSIN bpn trk inn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSTP topp trk vcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XSTN topn trk vcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XCHP topp bpp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53
XCHN topn bpn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53

* CONTROL
vstrb strb_src 0 pwl(0 0 {first} 0 {first+0.2n} {vdd} {first+25n} {vdd} {first+25.2n} 0
+ {second} 0 {second+0.2n} {vdd} {second+25n} {vdd} {second+25.2n} 0)
rstrb strb_src strb 50
vhup hup_src 0 pwl(0 0 {sampled+10n} 0 {sampled+10.2n} {vdd} {sampled+45n} {vdd} {sampled+45.2n} 0
+ {first+26n} 0 {first+26.2n} {vdd} {first+32n} {vdd} {first+32.2n} 0)
rhup hup_src hup 50

* SELECTS
* Column 0 on both buses throughout. Rows: UP 4, 6, 7 (taps 32, 48, 56) and DN 5, 2, 5
* (taps 40, 16, 40), each change made while the hold gates are open.
.param move1={first-10n} move2={first+34n}
vcol col_src 0 pwl(0 0 100n {vdd})
rcol col_src col 50
vur4 ur4_src 0 pwl(0 0 100n {vdd} {move1} {vdd} {move1+1n} 0)
rur4 ur4_src ur4 50
vur6 ur6_src 0 pwl(0 0 {move1} 0 {move1+1n} {vdd} {move2} {vdd} {move2+1n} 0)
rur6 ur6_src ur6 50
vur7 ur7_src 0 pwl(0 0 {move2} 0 {move2+1n} {vdd})
rur7 ur7_src ur7 50
vdr5 dr5_src 0 pwl(0 0 100n {vdd} {move1} {vdd} {move1+1n} 0 {move2} 0 {move2+1n} {vdd})
rdr5 dr5_src dr5 50
vdr2 dr2_src 0 pwl(0 0 {move1} 0 {move1+1n} {vdd} {move2} {vdd} {move2+1n} 0)
rdr2 dr2_src dr2 50
vlow low_src 0 0
rlow low_src low 50

* LOOP
XDUT topp topn bpp bpn strb hup low
+ low ur7 ur6 low ur4 low low low low
+ low low low low low low low col
+ low low low dr5 low low dr2 low low
+ low low low low low low low col
+ low low low low low low above refp refn vdd vb 0 loop
cabove above 0 5f

.control
set num_threads=1
option klu
save v(bpp) v(bpn) v(xdut.xdac.t48) v(xdut.xdac.t16) v(xdut.xdac.t40) v(xdut.xdac.t24)
tran 0.05n $&stop 0 0.5n

* Error of each bottom plate against its tap 20 ns after each strobe, in stage-1 LSB
let tap_volts = span/64
let when = first + 20n
meas tran up_bp_p find v(bpp) at=$&when
meas tran up_bp_n find v(bpn) at=$&when
meas tran up_tap_p find v(xdut.xdac.t48) at=$&when
meas tran up_tap_n find v(xdut.xdac.t16) at=$&when
let when = second + 20n
meas tran dn_bp_p find v(bpp) at=$&when
meas tran dn_bp_n find v(bpn) at=$&when
meas tran dn_tap_p find v(xdut.xdac.t40) at=$&when
meas tran dn_tap_n find v(xdut.xdac.t24) at=$&when
let worst = abs(up_bp_p - up_tap_p)
let errors = abs(up_bp_n - up_tap_n)
if errors > worst
  let worst = errors
end
let errors = abs(dn_bp_p - dn_tap_p)
if errors > worst
  let worst = errors
end
let errors = abs(dn_bp_n - dn_tap_n)
if errors > worst
  let worst = errors
end
let settle_error_lsb1 = worst / tap_volts
print settle_error_lsb1
quit
.endc
.end
