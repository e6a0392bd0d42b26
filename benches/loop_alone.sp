Outstep stage-1 decision loop alone, bottom plates against the taps around one close decision

.include $ROOT/blocks/clkgen.sp

* TIMING
* One sample, a hold onto tap 32, then one look-ahead decision strobed after the falling clock
* edge at 6.5T. The input sits 4 mV above tap 32, so the decision closes the UP bus (tap 48 on
* the P side, 16 on the N side). The strobe comes from clkgen, so it follows the edge by the
* corner's own strobe delay.
.param period={1/fclk} span={refp-refn} above=0.004
.param sampled={5*period} edge={6.5*period}
.csparam span={span} edge={edge} supply={vdd} stop={6.5*period+22n}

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
vinp inp_src 0 {0.9+above/2}
rinp inp_src inp 50
vinn inn_src 0 {0.9-above/2}
rinn inn_src inn 50
vtrk trk_src 0 pwl(0 0 100n {2*vdd-0.2} {sampled} {2*vdd-0.2} {sampled+0.5n} 0)
rtrk trk_src trk 50
XSIP bpp trk inp 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSIN bpn trk inn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSTP topp trk vcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XSTN topn trk vcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XCHP topp bpp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93
XCHN topn bpn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93

* PHASES FROM CLKGEN
* The control's outputs, each behind 50 ohm: the track phase, the hold onto tap 32 (bypassed
* over the low clock half after sampling, then opened by the falling edge) and the strobe enable.
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk 50
vtr tr_src 0 pwl(0 {vdd} {sampled} {vdd} {sampled+0.2n} 0)
rtr tr_src tr1 50
vhl hl_src 0 pwl(0 0 {sampled+5n} 0 {sampled+5.2n} {vdd})
rhl hl_src hl1u 50
vbyp byp_src 0 pwl(0 0 {sampled+5n} 0 {sampled+5.2n} {vdd} {6*period+5n} {vdd} {6*period+5.2n} 0)
rbyp byp_src byp1 50
ven en_src 0 pwl(0 0 {6*period} 0 {6*period+0.2n} {vdd})
ren en_src en1 50
xclkgen clk en1 low hl1u low byp1 low low tr1 low low low low ckl strb strb2 h1u h1d h2u h2d trk1 trk2
+ az conn join vdd 0 clkgen
cstrb strb 0 27.5f ; 110 um x 0.25 fF/um, clkgen to loop pin
ch1u h1u 0 61.3f ; 245 um x 0.25 fF/um
ch1d h1d 0 61.3f

* SELECTS
* Column 0 on both buses throughout. Rows: UP 4 (tap 32) for the hold, then 6 (tap 48), and DN 5
* (tap 40), then 2 (tap 16). The control moves them on the strobing edge from a flop on CKL, with
* the bridges and the 0.8 ns from clock to output of blocks/outstep.sp, and each line carries
* the mean select wire of the floorplan (175 um, 44 fF).
vgo go_src 0 pwl(0 0 {6*period+5n} 0 {6*period+5.2n} {vdd})
aclock [ckl go_src] [d_ckl d_go] control_in
aclockb d_ckl d_cklb clock_invert
aflop d_go d_cklb null null d_move d_stay select_flop
aselect [d_move d_stay] [move stay] control_out
.model control_in adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p)
.model clock_invert d_inverter(rise_delay=1p fall_delay=1p)
.model select_flop d_dff(clk_delay=0.8n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model control_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)
vcol col_src 0 pwl(0 0 100n {vdd})
rcol col_src col 50
rur4 stay ur4 50
rur6 move ur6 50
rdr5 stay dr5 50
rdr2 move dr2 50
cur4 ur4 0 44f
cur6 ur6 0 44f
cdr5 dr5 0 44f
cdr2 dr2 0 44f
vlow low_src 0 0
rlow low_src low 50

* LOOP
XDUT topp topn bpp bpn strb h1u h1d
+ low low ur6 low ur4 low low low low
+ low low low low low low low col
+ low low low dr5 low low dr2 low low
+ low low low low low low low col
+ low low low low low low above refp refn vdd vb 0 loop
cabove above 0 97.5f ; 390 um x 0.25 fF/um to the control

.control
set num_threads=1
option klu
save v(bpp) v(bpn) v(strb) v(xdut.xdac.t48) v(xdut.xdac.t16) v(xdut.xdac.t32)
tran 0.05n $&stop 0 0.5n
let tap_volts = span/64
let half = supply/2

* Settled: each bottom plate against its tap 20 ns after the strobing clock edge
let when = edge + 20n
meas tran settle_bp_p find v(bpp) at=$&when
meas tran settle_bp_n find v(bpn) at=$&when
meas tran settle_tap_p find v(xdut.xdac.t48) at=$&when
meas tran settle_tap_n find v(xdut.xdac.t16) at=$&when
let settle_error_lsb1 = abs(settle_bp_p - settle_tap_p) / tap_volts
let error_n = abs(settle_bp_n - settle_tap_n) / tap_volts
if error_n > settle_error_lsb1
  let settle_error_lsb1 = error_n
end

* Both sides compare against tap 32 (64 - 32 on the N side), so one reading serves both.
* Just before the strobe: the floating plates against the compared taps, differentially and
* 0.3 ns ahead of the strobe's midpoint, as the loop bench reads them. The taps are read 1 ns
* before the edge, since the moving buses pull them for a moment.
meas tran strobe_time when v(strb)=$&half rise=1 td=$&edge
let before = strobe_time - 0.3n
let quiet = edge - 1n
meas tran pre_bp_p find v(bpp) at=$&before
meas tran pre_bp_n find v(bpn) at=$&before
meas tran pre_tap_p find v(xdut.xdac.t32) at=$&quiet
let pre_tap_n = pre_tap_p
let pre_strobe_error_lsb1 = abs((pre_bp_p - pre_bp_n) - (pre_tap_p - pre_tap_n)) / (2 * tap_volts)
let strobe_delay_ns = (strobe_time - edge) * 1e9
print settle_error_lsb1
print pre_strobe_error_lsb1
print strobe_delay_ns
quit
.endc
.end
