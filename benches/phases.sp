Outstep phase order, margin of every ordered switch pair at the gates that the switches see

.include $ROOT/blocks/resamp.sp

* RUN
* Reset ends before 1T, so conversions start at 1T, 11T and 21T. The first has no auto-zero ahead
* of its amplify phase, which leaves the stage-2 decisions of the second without a valid sample.
* The ten clocks from 16T (5T of the second conversion) are measured, up to the stage-2 tracking
* at 26.5T. VB starts near its loaded level and is checked before any margin is printed.
.param period={1/fclk}
.param reset_end={0.75*period} tstop={26.5*period+15n}
.param vcm_level={(refp+refn)/2} tap_step={(refp-refn)/64}
.csparam period={period} tstop={tstop}

* SUPPLIES, REFERENCES AND BIAS
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.05
vrefp refp_src 0 {refp}
rrefp refp_src refp 0.5
vrefn refn_src 0 {refn}
rrefn refn_src refn 0.5
iibias vdd ibias {ibias}
xbias ibias refp refn vcm nbias vdd 0 bias

* CLOCK, RESET AND BOOSTED RAIL
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk 50
vrst rstn_src 0 pwl(0 0 {reset_end} 0 {reset_end+1n} {vdd})
rrst rstn_src rstn 50
xboost clk vdd vb 0 boost
.ic v(vb)={2*vdd-0.1}

* INPUT
* Full scale, so the bootstrapped switches see both ends of the input range.
vinp inp_src 0 {refp}
vinn inn_src 0 {refn}
rinp inp_src inp 50
rinn inn_src inn 50

* PHASES AND CONTROL
* As wired in the channel: the control runs in d_cosim from the buffered clock and reaches
* clkgen, the holds and the selects through bridges with 0.1 ns edges.
xclk clk en1 en2 hl1u hl1d byp1 hl2u hl2d tr1 tr2 azi cni jni ckl strb1 strb2 h1u h1d h2u h2d
+ trk1 trk2 az conn join vdd 0 clkgen
ain [rstn ckl above1 above2] [d_rstn d_clk d_above1 d_above2] phases_inputs
acontrol [d_rstn d_clk d_above1 d_above2]
+ [d_lcode9 d_lcode8 d_lcode7 d_lcode6 d_lcode5 d_lcode4 d_lcode3 d_lcode2 d_lcode1 d_lcode0 d_ldone d_u1r8
+ d_u1r7 d_u1r6 d_u1r5 d_u1r4 d_u1r3 d_u1r2 d_u1r1 d_u1r0 d_u1c7 d_u1c6 d_u1c5 d_u1c4 d_u1c3 d_u1c2 d_u1c1
+ d_u1c0 d_d1r8 d_d1r7 d_d1r6 d_d1r5 d_d1r4 d_d1r3 d_d1r2 d_d1r1 d_d1r0 d_d1c7 d_d1c6 d_d1c5 d_d1c4 d_d1c3
+ d_d1c2 d_d1c1 d_d1c0 d_u2r8 d_u2r7 d_u2r6 d_u2r5 d_u2r4 d_u2r3 d_u2r2 d_u2r1 d_u2r0 d_u2c7 d_u2c6 d_u2c5
+ d_u2c4 d_u2c3 d_u2c2 d_u2c1 d_u2c0 d_d2r8 d_d2r7 d_d2r6 d_d2r5 d_d2r4 d_d2r3 d_d2r2 d_d2r1 d_d2r0 d_d2c7
+ d_d2c6 d_d2c5 d_d2c4 d_d2c3 d_d2c2 d_d2c1 d_d2c0 d_hl1u d_hl1d d_byp1 d_hl2u d_hl2d d_en1 d_en2 d_tr1 d_tr2
+ d_azi d_cni d_jni] phases_control
aout [d_lcode9 d_lcode8 d_lcode7 d_lcode6 d_lcode5 d_lcode4 d_lcode3 d_lcode2 d_lcode1 d_lcode0 d_ldone d_u1r8
+ d_u1r7 d_u1r6 d_u1r5 d_u1r4 d_u1r3 d_u1r2 d_u1r1 d_u1r0 d_u1c7 d_u1c6 d_u1c5 d_u1c4 d_u1c3 d_u1c2 d_u1c1
+ d_u1c0 d_d1r8 d_d1r7 d_d1r6 d_d1r5 d_d1r4 d_d1r3 d_d1r2 d_d1r1 d_d1r0 d_d1c7 d_d1c6 d_d1c5 d_d1c4 d_d1c3
+ d_d1c2 d_d1c1 d_d1c0 d_u2r8 d_u2r7 d_u2r6 d_u2r5 d_u2r4 d_u2r3 d_u2r2 d_u2r1 d_u2r0 d_u2c7 d_u2c6 d_u2c5
+ d_u2c4 d_u2c3 d_u2c2 d_u2c1 d_u2c0 d_d2r8 d_d2r7 d_d2r6 d_d2r5 d_d2r4 d_d2r3 d_d2r2 d_d2r1 d_d2r0 d_d2c7
+ d_d2c6 d_d2c5 d_d2c4 d_d2c3 d_d2c2 d_d2c1 d_d2c0 d_hl1u d_hl1d d_byp1 d_hl2u d_hl2d d_en1 d_en2 d_tr1 d_tr2
+ d_azi d_cni d_jni]
+ [lcode9 lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 ldone u1r8 u1r7 u1r6 u1r5 u1r4 u1r3 u1r2
+ u1r1 u1r0 u1c7 u1c6 u1c5 u1c4 u1c3 u1c2 u1c1 u1c0 d1r8 d1r7 d1r6 d1r5 d1r4 d1r3 d1r2 d1r1 d1r0 d1c7 d1c6 d1c5
+ d1c4 d1c3 d1c2 d1c1 d1c0 u2r8 u2r7 u2r6 u2r5 u2r4 u2r3 u2r2 u2r1 u2r0 u2c7 u2c6 u2c5 u2c4 u2c3 u2c2 u2c1 u2c0
+ d2r8 d2r7 d2r6 d2r5 d2r4 d2r3 d2r2 d2r1 d2r0 d2c7 d2c6 d2c5 d2c4 d2c3 d2c2 d2c1 d2c0 hl1u hl1d byp1 hl2u hl2d
+ en1 en2 tr1 tr2 azi cni jni] phases_outputs
.model phases_inputs adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p)
.model phases_control d_cosim(simulation="$ROOT/build/cosim/outstep_cosim.so" delay=0.8n)
.model phases_outputs dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* STAGE 1 AND RESIDUE AMPLIFIER
xthp inp top1p bp1p trk1 vcm vdd vb 0 th
xthn inn top1n bp1n trk1 vcm vdd vb 0 th
xamp top1p top1n aoutp aoutn az conn join vcm nbias vdd vb 0 resamp

* STAGE 2
xsh2p aoutn top2p bp2p trk2 vcm vdd vb 0 sh2
xsh2n aoutp top2n bp2n trk2 vcm vdd vb 0 sh2

* DECISION LOOPS
* The loop block without its ladder: comparator, look-ahead and hold gates as in the loop block,
* with each bus fed from a fixed level through about 1 kOhm and carrying the 0.3 pF of the bus
* budget. Stage 1 has its UP buses half a tap inside the full-scale input, so every decision is
* "above", each search ends on tap 64 and the residue stays within the amplifier's range. Stage 2
* has its buses at the two ends of the ladder, so its decisions alternate and both holds are used.
.subckt phases_loop TOPP TOPN BPP BPN STRB HUP HDN ABOVE UPP_TAP DNP_TAP UPN_TAP DNN_TAP VDD VB VSS
xcmp TOPP TOPN STRB DP DN VSS VSS VSS VSS VSS VSS VDD VSS comparator
xsp DP OUTP VDD VB VSS lvlshift
xsn DN OUTN VDD VB VSS lvlshift
XMLDP BPP OUTP DNP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLDN BPN OUTP DNN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUP BPP OUTN UPP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUN BPN OUTN UPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
xlshu HUP HUPB VDD VB VSS lvlshift
xlshd HDN HDNB VDD VB VSS lvlshift
XMHUP BPP HUPB UPP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHUN BPN HUPB UPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHDP BPP HDNB DNP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHDN BPN HDNB DNN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xabv DN VSS VSS VDD VDD ABOVE sky130_fd_sc_hd__buf_2
xblw DP VSS VSS VDD VDD BELOW sky130_fd_sc_hd__inv_1
XRUPP UPP_TAP UPP VSS sky130_fd_pr__res_high_po w=1.41 l=4.6
XRDNP DNP_TAP DNP VSS sky130_fd_pr__res_high_po w=1.41 l=4.6
XRUPN UPN_TAP UPN VSS sky130_fd_pr__res_high_po w=1.41 l=4.6
XRDNN DNN_TAP DNN VSS sky130_fd_pr__res_high_po w=1.41 l=4.6
XCUPP UPP VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=30
XCDNP DNP VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=30
XCUPN UPN VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=30
XCDNN DNN VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=30
.ends phases_loop

vup1p up1p_tap 0 {refp-tap_step/2}
vdn1p dn1p_tap 0 {vcm_level}
vup1n up1n_tap 0 {refn+tap_step/2}
vdn1n dn1n_tap 0 {vcm_level}
xloop1 top1p top1n bp1p bp1n strb1 h1u h1d above1 up1p_tap dn1p_tap up1n_tap dn1n_tap vdd vb 0 phases_loop

vup2p up2p_tap 0 {refp}
vdn2p dn2p_tap 0 {refn}
vup2n up2n_tap 0 {refn}
vdn2n dn2n_tap 0 {refp}
xloop2 top2p top2n bp2p bp2n strb2 h2u h2d above2 up2p_tap dn2p_tap up2n_tap dn2n_tap vdd vb 0 phases_loop

* SELECT LINES
* The lines that the first proposal of a search moves whatever the decisions (the middle tap out,
* taps 50 and 14 in), each with its shifter and the tap switch gates that it has in the DAC: two
* 20 um row switches, or eighteen 12 um column switches on column 0 and sixteen on the others.
* The other 56 lines are left out to keep the run short. With them in place, VB sat 1.8% lower
* and no margin moved by more than 15 ps (typical, schematic).
.subckt phases_row IN GATE TAP VDD VB VSS
xshift IN GATE VDD VB VSS lvlshift
XMROW TAP GATE TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
.ends phases_row

.subckt phases_column IN GATE TAP VDD VB VSS switches=16
xshift IN GATE VDD VB VSS lvlshift_column
XMCOL TAP GATE TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m={switches} ad=6 as=6 pd=25 ps=25
.ends phases_column

vtap tap_src 0 {vcm_level}
rtap tap_src tap 0.5
xs1r4 u1r4 s1r4 tap vdd vb 0 phases_row
xs1r6 u1r6 s1r6 tap vdd vb 0 phases_row
xs1c0 u1c0 s1c0 tap vdd vb 0 phases_column switches=18
xs1c2 u1c2 s1c2 tap vdd vb 0 phases_column
xs1r1 d1r1 s1r1 tap vdd vb 0 phases_row
xs1c6 d1c6 s1c6 tap vdd vb 0 phases_column
xs2r4 u2r4 s2r4 tap vdd vb 0 phases_row
xs2r6 u2r6 s2r6 tap vdd vb 0 phases_row
xs2c0 u2c0 s2c0 tap vdd vb 0 phases_column switches=18
xs2c2 u2c2 s2c2 tap vdd vb 0 phases_column
xs2r1 d2r1 s2r1 tap vdd vb 0 phases_row
xs2c6 d2c6 s2c6 tap vdd vb 0 phases_column

* THRESHOLD REPLICAS
* A switch counts as open while its gate is below its channel voltage plus its threshold, and as
* closed above it. The threshold is taken at each corner from a replica with its source at that
* channel voltage and its body at VSS, as the gate voltage that passes 100 nA times W/L at 50 mV
* (the constant-current definition). The gate ramp is slow enough to be static.
vsweep sweep 0 pwl(0 0 {tstop} 3.3)
XRTREFN rdrefn sweep rsrefn 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
vsrefn rsrefn 0 {refn}
vdrefn rdrefn 0 {refn+0.05}
XRTLOW rdlow sweep rslow 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
vslow rslow 0 0.5
vdlow rdlow 0 0.55
XRTVCM rdvcm sweep rsvcm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
vsvcm rsvcm 0 {vcm_level}
vdvcm rdvcm 0 {vcm_level+0.05}
XRTHIGH rdhigh sweep rshigh 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
vshigh rshigh 0 1.3
vdhigh rdhigh 0 1.35
XRTREFP rdrefp sweep rsrefp 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
vsrefp rsrefp 0 {refp}
vdrefp rdrefp 0 {refp+0.05}
XRTTAIL rdtail sweep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdtail rdtail 0 0.05

.control
set num_threads=1
option klu
save v(vb) v(sweep) i(vdrefn) i(vdlow) i(vdvcm) i(vdhigh) i(vdrefp) i(vdtail) v(strb1) v(strb2)
+ v(xthp.trkh) v(xthn.trkh) v(xthp.g) v(xthn.g) v(xsh2p.gatevcm) v(xsh2n.gatevcm) v(xsh2p.gatein) v(xsh2n.gatein)
+ v(xamp.xcore.gateaz) v(xamp.xcore.gateconn) v(xamp.xcore.gatejoin)
+ v(xloop1.hupb) v(xloop1.hdnb) v(xloop1.outp) v(xloop1.outn) v(xloop2.hupb) v(xloop2.hdnb) v(xloop2.outp) v(xloop2.outn)
+ v(s1r4) v(s1r6) v(s1c0) v(s1c2) v(s1r1) v(s1c6) v(s2r4) v(s2r6) v(s2c0) v(s2c2) v(s2r1) v(s2c6)
* The bridges lower trtol to 1 for the whole circuit. The clocks before the measured ones keep the
* default of 7, which halves their cost. The measured clocks run at 1, since at 7 the margins moved
* by up to 130 ps, and at 1 they came within 20 ps of a run at a tenth of the step (typical, schematic).
let second = 11*period
let third = 21*period
let quiet = second + 4.75*period
set xtrtol=7
stop when time > $&quiet
tran 0.02n $&tstop 0 0.5n
unset xtrtol
delete all
resume
let missing = 0
let window = 15n

* THRESHOLDS
let vt_refn = -1
let vt_low = -1
let vt_vcm = -1
let vt_high = -1
let vt_refp = -1
let vt_tail = -1
meas tran vt_refn find v(sweep) when i(vdrefn)=-200n > /dev/null
meas tran vt_low find v(sweep) when i(vdlow)=-200n > /dev/null
meas tran vt_vcm find v(sweep) when i(vdvcm)=-200n > /dev/null
meas tran vt_high find v(sweep) when i(vdhigh)=-200n > /dev/null
meas tran vt_refp find v(sweep) when i(vdrefp)=-200n > /dev/null
meas tran vt_tail find v(sweep) when i(vdtail)=-1.333u > /dev/null
foreach name vt_refn vt_low vt_vcm vt_high vt_refp vt_tail
  if $name < 0
    echo "measure $name found nothing"
    let missing = missing + 1
  end
end
* gate levels: tap range, amplifier output range (0.5 to 1.3 V), VCM, comparator tail
let tap_low = vt_refn
let tap_high = vt_refp
let amp_low = vt_low
let amp_high = vt_high
let at_vcm = vt_vcm
let strobe_on = vt_tail
echo "thresholds: tap $&tap_low to $&tap_high V, amplifier $&amp_low to $&amp_high V, VCM $&at_vcm V, strobe $&strobe_on V"

* EITHER GATE OF A PAIR
* Only one hold gate and one look-ahead gate of a stage is on at a time, so the higher of the
* two shows when the stage's hold or decision is taken up or released.
let hold1 = (v(xloop1.hupb) gt v(xloop1.hdnb)) * v(xloop1.hupb) + (v(xloop1.hupb) le v(xloop1.hdnb)) * v(xloop1.hdnb)
let hold2 = (v(xloop2.hupb) gt v(xloop2.hdnb)) * v(xloop2.hupb) + (v(xloop2.hupb) le v(xloop2.hdnb)) * v(xloop2.hdnb)
let decided1 = (v(xloop1.outp) gt v(xloop1.outn)) * v(xloop1.outp) + (v(xloop1.outp) le v(xloop1.outn)) * v(xloop1.outn)
let decided2 = (v(xloop2.outp) gt v(xloop2.outn)) * v(xloop2.outp) + (v(xloop2.outp) le v(xloop2.outn)) * v(xloop2.outn)

* Each event is the first crossing in the 15 ns after its clock edge. The earlier event of a
* pair is taken at the level that makes it latest and the later one at the level that makes it
* earliest: an opening gate is late at the low end of its channel range, a closing one early.
* Phases 5 to 9 are taken in the second conversion and 0 to 4 in the third.

* STAGE-1 SAMPLE, 2T
let from = third + 2*period
let to = from + window
let vcm_open_p = -1
let vcm_open_n = -1
let input_open_p = -1
let input_open_n = -1
let hold1_close_sample = -1
let input_level_p = tap_high
let input_level_n = tap_low
meas tran vcm_open_p when v(xthp.trkh)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran vcm_open_n when v(xthn.trkh)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran input_open_p when v(xthp.g)=$&input_level_p fall=1 from=$&from to=$&to > /dev/null
meas tran input_open_n when v(xthn.g)=$&input_level_n fall=1 from=$&from to=$&to > /dev/null
meas tran hold1_close_sample when hold1=$&tap_low rise=1 from=$&from to=$&to > /dev/null
foreach name vcm_open_p vcm_open_n input_open_p input_open_n hold1_close_sample
  if $name < 0
    echo "measure $name found nothing"
    let missing = missing + 1
  end
end
let th_vcm_input_ns = 1e9 * min(input_open_p - vcm_open_p, input_open_n - vcm_open_n)
let th_input_hold_ns = 1e9 * (hold1_close_sample - max(input_open_p, input_open_n))

* STAGE-1 DECISIONS, 2.5T TO 8.5T, HANDED TO THE HOLD AT 3T TO 9T
let hold1_strobe_ns = 1e9
let hold1_handover_ns = 1e9
let k = 2
while k < 9
  let base = second
  if k < 5
    let base = third
  end
  let from = base + (k + 0.5)*period
  let to = from + window
  let hold1_open_$&k = -1
  let strobe1_$&k = -1
  meas tran hold1_open_$&k when hold1=$&tap_low fall=1 from=$&from to=$&to > /dev/null
  meas tran strobe1_$&k when v(strb1)=$&strobe_on rise=1 from=$&from to=$&to > /dev/null
  let from = base + (k + 1)*period
  let to = from + window
  let hold1_take_$&k = -1
  let release1_$&k = -1
  meas tran hold1_take_$&k when hold1=$&tap_high rise=1 from=$&from to=$&to > /dev/null
  meas tran release1_$&k when decided1=$&tap_high fall=1 from=$&from to=$&to > /dev/null
  foreach name hold1_open_$&k strobe1_$&k hold1_take_$&k release1_$&k
    if $name < 0
      echo "measure $name found nothing"
      let missing = missing + 1
    end
  end
  let hold1_strobe_ns = min(hold1_strobe_ns, 1e9 * (strobe1_$&k - hold1_open_$&k))
  let hold1_handover_ns = min(hold1_handover_ns, 1e9 * (release1_$&k - hold1_take_$&k))
  let k = k + 1
end

* STAGE-1 BUS MOVES, 2.5T
* A select line that rises counts from its first conduction at the low end of the tap range,
* and the bus has moved once every line has crossed at the level that makes it latest.
let from = third + 2.5*period
let to = from + window
let bus1_first = 1
let bus1_last = 0
foreach line s1r6 s1c2 s1r1 s1c6
  let close1_$line = -1
  let made1_$line = -1
  meas tran close1_$line when v($line)=$&tap_low rise=1 from=$&from to=$&to > /dev/null
  meas tran made1_$line when v($line)=$&tap_high rise=1 from=$&from to=$&to > /dev/null
  if close1_$line < 0 | made1_$line < 0
    echo "measure close1_$line or made1_$line found nothing"
    let missing = missing + 1
  end
  let bus1_first = min(bus1_first, close1_$line)
  let bus1_last = max(bus1_last, made1_$line)
end
foreach line s1r4 s1c0
  let break1_$line = -1
  meas tran break1_$line when v($line)=$&tap_low fall=1 from=$&from to=$&to > /dev/null
  if break1_$line < 0
    echo "measure break1_$line found nothing"
    let missing = missing + 1
  end
  let bus1_last = max(bus1_last, break1_$line)
end
let hold1_bus_ns = 1e9 * (bus1_first - hold1_open_2)
let bus1_strobe_ns = 1e9 * (strobe1_2 - bus1_last)

* AMPLIFIER PHASES, 9T AND 10T
* At 9T the output still carries the previous residue, so the auto-zero switch may conduct from
* the low end of the amplifier's range.
let from = second + 9*period
let to = from + window
let join_open_9t = -1
let conn_close_9t = -1
let az_close_9t = -1
meas tran join_open_9t when v(xamp.xcore.gatejoin)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran conn_close_9t when v(xamp.xcore.gateconn)=$&at_vcm rise=1 from=$&from to=$&to > /dev/null
meas tran az_close_9t when v(xamp.xcore.gateaz)=$&amp_low rise=1 from=$&from to=$&to > /dev/null
let from = third
let to = from + window
let az_open_10t = -1
let conn_open_10t = -1
let join_close_10t = -1
meas tran az_open_10t when v(xamp.xcore.gateaz)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran conn_open_10t when v(xamp.xcore.gateconn)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran join_close_10t when v(xamp.xcore.gatejoin)=$&at_vcm rise=1 from=$&from to=$&to > /dev/null
foreach name join_open_9t conn_close_9t az_close_9t az_open_10t conn_open_10t join_close_10t
  if $name < 0
    echo "measure $name found nothing"
    let missing = missing + 1
  end
end
let join_az_9t_ns = 1e9 * (az_close_9t - join_open_9t)
let join_conn_9t_ns = 1e9 * (conn_close_9t - join_open_9t)
let az_conn_10t_ns = 1e9 * (conn_open_10t - az_open_10t)
let az_join_10t_ns = 1e9 * (join_close_10t - az_open_10t)
let conn_join_10t_ns = 1e9 * (join_close_10t - conn_open_10t)

* STAGE-1 TRACKING, 0.5T
let from = third + 0.5*period
let to = from + window
let residue_open = -1
let row4_close = -1
let vcm_close_p = -1
let vcm_close_n = -1
let input_close_p = -1
let input_close_n = -1
meas tran residue_open when hold1=$&tap_low fall=1 from=$&from to=$&to > /dev/null
meas tran row4_close when v(s1r4)=$&tap_low rise=1 from=$&from to=$&to > /dev/null
meas tran vcm_close_p when v(xthp.trkh)=$&at_vcm rise=1 from=$&from to=$&to > /dev/null
meas tran vcm_close_n when v(xthn.trkh)=$&at_vcm rise=1 from=$&from to=$&to > /dev/null
meas tran input_close_p when v(xthp.g)=$&input_level_p rise=1 from=$&from to=$&to > /dev/null
meas tran input_close_n when v(xthn.g)=$&input_level_n rise=1 from=$&from to=$&to > /dev/null
foreach name residue_open row4_close vcm_close_p vcm_close_n input_close_p input_close_n
  if $name < 0
    echo "measure $name found nothing"
    let missing = missing + 1
  end
end
let hold1_bus_ns = min(hold1_bus_ns, 1e9 * (row4_close - residue_open))
let track_start = min(min(vcm_close_p, vcm_close_n), min(input_close_p, input_close_n))
let hold1_track_ns = 1e9 * (min(input_close_p, input_close_n) - residue_open)
let az_track_ns = 1e9 * (track_start - az_open_10t)
let conn_track_ns = 1e9 * (track_start - conn_open_10t)

* STAGE-2 SAMPLE, 8T
let from = second + 8*period
let to = from + window
let vcm2_open_p = -1
let vcm2_open_n = -1
let input2_early_p = -1
let input2_early_n = -1
let input2_late_p = -1
let input2_late_n = -1
let hold2_close_sample = -1
meas tran vcm2_open_p when v(xsh2p.gatevcm)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran vcm2_open_n when v(xsh2n.gatevcm)=$&at_vcm fall=1 from=$&from to=$&to > /dev/null
meas tran input2_early_p when v(xsh2p.gatein)=$&amp_high fall=1 from=$&from to=$&to > /dev/null
meas tran input2_early_n when v(xsh2n.gatein)=$&amp_high fall=1 from=$&from to=$&to > /dev/null
meas tran input2_late_p when v(xsh2p.gatein)=$&amp_low fall=1 from=$&from to=$&to > /dev/null
meas tran input2_late_n when v(xsh2n.gatein)=$&amp_low fall=1 from=$&from to=$&to > /dev/null
meas tran hold2_close_sample when hold2=$&tap_low rise=1 from=$&from to=$&to > /dev/null
foreach name vcm2_open_p vcm2_open_n input2_early_p input2_early_n input2_late_p input2_late_n hold2_close_sample
  if $name < 0
    echo "measure $name found nothing"
    let missing = missing + 1
  end
end
let sh2_vcm_input_ns = 1e9 * min(input2_early_p - vcm2_open_p, input2_early_n - vcm2_open_n)
let sh2_input_hold_ns = 1e9 * (hold2_close_sample - max(input2_late_p, input2_late_n))
let sh2_join_9t_ns = 1e9 * (join_open_9t - max(input2_late_p, input2_late_n))

* STAGE-2 DECISIONS
* Strobes at 8.5T and 9.5T start a sample and 0.5T to 4.5T finish it. Holds are taken at 9T and
* 0T to 4T.
let hold2_strobe_ns = 1e9
let hold2_handover_ns = 1e9
foreach k 8 9 0 1 2 3 4
  let base = third
  if $k > 4
    let base = second
  end
  let from = base + ($k + 0.5)*period
  let to = from + window
  let hold2_open_$k = -1
  let strobe2_$k = -1
  meas tran hold2_open_$k when hold2=$&tap_low fall=1 from=$&from to=$&to > /dev/null
  meas tran strobe2_$k when v(strb2)=$&strobe_on rise=1 from=$&from to=$&to > /dev/null
  if hold2_open_$k < 0 | strobe2_$k < 0
    echo "measure hold2_open_$k or strobe2_$k found nothing"
    let missing = missing + 1
  end
  let hold2_strobe_ns = min(hold2_strobe_ns, 1e9 * (strobe2_$k - hold2_open_$k))
end
foreach k 9 0 1 2 3 4
  let base = third
  if $k > 4
    let base = second
  end
  let from = base + $k*period
  let to = from + window
  let hold2_take_$k = -1
  let release2_$k = -1
  meas tran hold2_take_$k when hold2=$&tap_high rise=1 from=$&from to=$&to > /dev/null
  meas tran release2_$k when decided2=$&tap_high fall=1 from=$&from to=$&to > /dev/null
  if hold2_take_$k < 0 | release2_$k < 0
    echo "measure hold2_take_$k or release2_$k found nothing"
    let missing = missing + 1
  end
  let hold2_handover_ns = min(hold2_handover_ns, 1e9 * (release2_$k - hold2_take_$k))
end

* STAGE-2 BUS MOVES, 8.5T
let from = second + 8.5*period
let to = from + window
let bus2_first = 1
let bus2_last = 0
foreach line s2r6 s2c2 s2r1 s2c6
  let close2_$line = -1
  let made2_$line = -1
  meas tran close2_$line when v($line)=$&tap_low rise=1 from=$&from to=$&to > /dev/null
  meas tran made2_$line when v($line)=$&tap_high rise=1 from=$&from to=$&to > /dev/null
  if close2_$line < 0 | made2_$line < 0
    echo "measure close2_$line or made2_$line found nothing"
    let missing = missing + 1
  end
  let bus2_first = min(bus2_first, close2_$line)
  let bus2_last = max(bus2_last, made2_$line)
end
foreach line s2r4 s2c0
  let break2_$line = -1
  meas tran break2_$line when v($line)=$&tap_low fall=1 from=$&from to=$&to > /dev/null
  if break2_$line < 0
    echo "measure break2_$line found nothing"
    let missing = missing + 1
  end
  let bus2_last = max(bus2_last, break2_$line)
end
let hold2_bus_ns = 1e9 * (bus2_first - hold2_open_8)
let bus2_strobe_ns = 1e9 * (strobe2_8 - bus2_last)

* STAGE-2 TRACKING, 5T AND 5.5T
let from = third + 5*period
let to = from + window
let release2_track = -1
meas tran release2_track when decided2=$&tap_low fall=1 from=$&from to=$&to > /dev/null
let from = third + 5.5*period
let to = from + window
let input2_close_p = -1
let input2_close_n = -1
meas tran input2_close_p when v(xsh2p.gatein)=$&amp_low rise=1 from=$&from to=$&to > /dev/null
meas tran input2_close_n when v(xsh2n.gatein)=$&amp_low rise=1 from=$&from to=$&to > /dev/null
foreach name release2_track input2_close_p input2_close_n
  if $name < 0
    echo "measure $name found nothing"
    let missing = missing + 1
  end
end
let track2_start = min(input2_close_p, input2_close_n)
let lookahead2_track_ns = 1e9 * (track2_start - release2_track)
let join_sh2_track_ns = 1e9 * (track2_start - join_close_10t)

* VB SETTLED
let vb_before = -1
let vb_during = -1
let from = second - 5*period
let to = second + 5*period
let stop = third + 5*period
meas tran vb_before avg v(vb) from=$&from to=$&to > /dev/null
meas tran vb_during avg v(vb) from=$&to to=$&stop > /dev/null
if vb_before < 0 | vb_during < 0
  echo "measure vb_before or vb_during found nothing"
  let missing = missing + 1
end
if abs(vb_during - vb_before) > 0.01 * vb_during
  echo "VB moved by more than 1% between the two conversions before the margins"
  let missing = missing + 1
end

* MARGINS
if missing > 0
  echo "phases: $&missing measures failed, no margins printed"
  quit 1
end
let min_margin_ns = 1e9
foreach figure th_vcm_input_ns th_input_hold_ns hold1_bus_ns hold1_strobe_ns bus1_strobe_ns hold1_handover_ns
+ hold1_track_ns az_track_ns conn_track_ns join_az_9t_ns join_conn_9t_ns az_conn_10t_ns az_join_10t_ns conn_join_10t_ns
+ sh2_vcm_input_ns sh2_input_hold_ns hold2_bus_ns hold2_strobe_ns bus2_strobe_ns hold2_handover_ns lookahead2_track_ns
+ join_sh2_track_ns sh2_join_9t_ns
  let value = $figure
  echo "$figure = $&value"
  let min_margin_ns = min(min_margin_ns, value)
end
echo "vb_mean_v = $&vb_during"
echo "min_margin_ns = $&min_margin_ns"
quit
.endc
.end
