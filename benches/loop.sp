Outstep stage-1 decision loop, bottom plates against the selected taps, stage 1 with its real load

.include $ROOT/blocks/loop.sp
.include $ROOT/blocks/resamp.sp
.include $ROOT/blocks/sequencer.sp

* LEVELS
* Three conversions whose searches stay at least half a tap clear of every compared level, so
* the taps that the search selects are known: x = 0.2, -0.61 and 0.8 of full scale.
.param period={1/fclk} span={refp-refn}
.param x0=0.2 x1=-0.61 x2=0.8
.param reset_end={0.75*period} first={period}
.csparam period={period} span={span} supply={vdd} first={first}

* SUPPLIES AND REFERENCES
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.05
vrefp refp_src 0 {refp}
rrefp refp_src refp 0.5
vrefn refn_src 0 {refn}
rrefn refn_src refn 0.5
iibias vdd ibias {ibias}
xbias ibias refp refn vcm nbias vdd 0 bias

* BOOSTED RAIL
* VB starts near its loaded level, so reset ends before the first clock. Start-up from a
* supply ramp is judged by the boost bench.
xboost clk vdd vb 0 boost
.ic v(vb)={2*vdd-0.1}

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk 50
vrst rstn_src 0 pwl(0 0 {reset_end} 0 {reset_end+1n} {vdd})
rrst rstn_src rstn 50

* INPUT
.param t1={first+5*period} t2={t1+10*period}
vinp inp_src 0 pwl(0 {0.9+x0*span/2} {t1} {0.9+x0*span/2} {t1+1n} {0.9+x1*span/2}
+ {t2} {0.9+x1*span/2} {t2+1n} {0.9+x2*span/2})
vinn inn_src 0 pwl(0 {0.9-x0*span/2} {t1} {0.9-x0*span/2} {t1+1n} {0.9-x1*span/2}
+ {t2} {0.9-x1*span/2} {t2+1n} {0.9-x2*span/2})
rinp inp_src inp 50
rinn inn_src inn 50

* STAGE 1
xthp inp top1p bp1p trk1 vcm vdd vb 0 th
xthn inn top1n bp1n trk1 vcm vdd vb 0 th
xloop1 top1p top1n bp1p bp1n strb1 h1u h1d
+ u1r8 u1r7 u1r6 u1r5 u1r4 u1r3 u1r2 u1r1 u1r0 u1c7 u1c6 u1c5 u1c4 u1c3 u1c2 u1c1 u1c0
+ d1r8 d1r7 d1r6 d1r5 d1r4 d1r3 d1r2 d1r1 d1r0 d1c7 d1c6 d1c5 d1c4 d1c3 d1c2 d1c1 d1c0
+ 0 0 0 0 0 0 above1 refp refn vdd vb 0 loop

* RESIDUE AMPLIFIER
* The sample-and-holds of stage 2 stay as the amplifier's load. Stage 2's loop is left out, so
* its bottom plates keep only their wires, and its strobe, holds and selects keep the wire loads
* of the sequencer. ABOVE2 is held low.
xamp top1p top1n aoutp aoutn az conn join vcm nbias vdd vb 0 resamp
xsh2p aoutn top2p bp2p trk2 vcm vdd vb 0 sh2
xsh2n aoutp top2n bp2n trk2 vcm vdd vb 0 sh2

* PHASES AND CONTROL
xseq clk rstn above1 0 strb1 strb2 h1u h1d h2u h2d trk1 trk2 az conn join
+ u1r8 u1r7 u1r6 u1r5 u1r4 u1r3 u1r2 u1r1 u1r0 u1c7 u1c6 u1c5 u1c4 u1c3 u1c2 u1c1 u1c0
+ d1r8 d1r7 d1r6 d1r5 d1r4 d1r3 d1r2 d1r1 d1r0 d1c7 d1c6 d1c5 d1c4 d1c3 d1c2 d1c1 d1c0
+ u2r8 u2r7 u2r6 u2r5 u2r4 u2r3 u2r2 u2r1 u2r0 u2c7 u2c6 u2c5 u2c4 u2c3 u2c2 u2c1 u2c0
+ d2r8 d2r7 d2r6 d2r5 d2r4 d2r3 d2r2 d2r1 d2r0 d2c7 d2c6 d2c5 d2c4 d2c3 d2c2 d2c1 d2c0
+ lcode9 lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 ldone vdd 0 sequencer

* WIRE LOADS
* The channel's runs between the blocks that are here, as in blocks/outstep.sp
ctop1p top1p 0 30.4f ; 160 um x 0.19 fF/um, matched pair
ctop1n top1n 0 30.4f ; 160 um x 0.19 fF/um, matched pair
cbp1p bp1p 0 53.2f ; 280 um x 0.19 fF/um
cbp1n bp1n 0 40.9f ; 215 um x 0.19 fF/um
ctop2p top2p 0 22.8f ; 120 um x 0.19 fF/um, matched pair
ctop2n top2n 0 22.8f ; 120 um x 0.19 fF/um, matched pair
cbp2p bp2p 0 47.5f ; 250 um x 0.19 fF/um
cbp2n bp2n 0 39.9f ; 210 um x 0.19 fF/um
caoutp aoutp 0 76f ; 400 um x 0.19 fF/um, matched pair
caoutn aoutn 0 76f ; 400 um x 0.19 fF/um, matched pair
cvcm vcm 0 129f ; 680 um x 0.19 fF/um
cnbias nbias 0 26.6f ; 140 um x 0.19 fF/um
cvb vb 0 189f ; 860 um x 0.22 fF/um

.control
set num_threads=1
option klu

* Taps are named as in the schematic. signoff turns xloop1.xdac.t50 into xloop1.xdac_t50 when
* the loop is simulated from its extraction.
save v(bp1p) v(bp1n) v(strb1) v(refp) v(refn)
+ v(xloop1.xdac.t4) v(xloop1.xdac.t5) v(xloop1.xdac.t6) v(xloop1.xdac.t7)
+ v(xloop1.xdac.t8) v(xloop1.xdac.t10) v(xloop1.xdac.t11) v(xloop1.xdac.t12)
+ v(xloop1.xdac.t13) v(xloop1.xdac.t14) v(xloop1.xdac.t24) v(xloop1.xdac.t25)
+ v(xloop1.xdac.t26) v(xloop1.xdac.t27) v(xloop1.xdac.t28) v(xloop1.xdac.t32)
+ v(xloop1.xdac.t36) v(xloop1.xdac.t37) v(xloop1.xdac.t38) v(xloop1.xdac.t39)
+ v(xloop1.xdac.t40) v(xloop1.xdac.t50) v(xloop1.xdac.t51) v(xloop1.xdac.t52)
+ v(xloop1.xdac.t53) v(xloop1.xdac.t54) v(xloop1.xdac.t56) v(xloop1.xdac.t57)
+ v(xloop1.xdac.t58) v(xloop1.xdac.t59) v(xloop1.xdac.t60)
let stop = first + 28.5*period + 25n
tran 0.1n $&stop 0 0.5n

* TAPS OF THE SEARCHES
* selected: the tap that each decision puts on the P side (the N side takes 64 - k);
* compared: the tap on the bottom plate when that decision is strobed
compose selected values 50 39 36 40 37 39 38 14 7 14 10 13 11 12 50 57 60 56 59 57 58
compose compared values 32 50 39 36 40 37 39 32 14 7 14 10 13 11 32 50 57 60 56 59 57
let tap_volts = span/64
let half = supply/2
let settle_worst = 0
let pre_worst = 0
let index = 0
while index < 21
  let conversion = floor(index/7)
  let edge = first + (3*conversion + index + 2.5) * period

  * settled, 20 ns after the strobing clock edge
  let when = edge + 20n
  let tap_p = selected[index]
  let tap_n = 64 - tap_p
  meas tran settle_bp_p find v(bp1p) at=$&when
  meas tran settle_bp_n find v(bp1n) at=$&when
  meas tran settle_tap_p find v(xloop1.xdac.t$&tap_p) at=$&when
  meas tran settle_tap_n find v(xloop1.xdac.t$&tap_n) at=$&when
  let error_p = abs(settle_bp_p - settle_tap_p) / tap_volts
  let error_n = abs(settle_bp_n - settle_tap_n) / tap_volts
  if error_p > settle_worst
    let settle_worst = error_p
  end
  if error_n > settle_worst
    let settle_worst = error_n
  end

  * just before the strobe, the floating plates must still hold the compared level
  * Taken differentially, because both floating plates drift together by tens of mV as
  * the buses move, and the comparator sees only their difference. The time is taken 0.3 ns
  * before the strobe's midpoint, ahead of its rise, since the latch kicks the top plates by
  * tens of mV as soon as its tail turns on.
  let strobe_count = index + 1
  meas tran strobe_time when v(strb1)=$&half rise=$&strobe_count
  let before = strobe_time - 0.3n
  let quiet = edge - 1n
  let tap_p = compared[index]
  let tap_n = 64 - tap_p
  meas tran pre_bp_p find v(bp1p) at=$&before
  meas tran pre_bp_n find v(bp1n) at=$&before

  * The taps themselves are read 1 ns before the edge, because the buses that move just
  * before the strobe pull the ladder's taps by tens of mV for a moment.
  meas tran pre_tap_p find v(xloop1.xdac.t$&tap_p) at=$&quiet
  meas tran pre_tap_n find v(xloop1.xdac.t$&tap_n) at=$&quiet
  let error_pre = abs((pre_bp_p - pre_bp_n) - (pre_tap_p - pre_tap_n)) / (2 * tap_volts)
  if error_pre > pre_worst
    let pre_worst = error_pre
  end
  let index = index + 1
end
let settle_error_lsb1 = settle_worst
let pre_strobe_error_lsb1 = pre_worst
print settle_error_lsb1
print pre_strobe_error_lsb1
quit
.endc
.end
