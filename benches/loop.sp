Outstep stage-1 decision loop, bottom plates against the selected taps, whole channel as load

.include $ROOT/blocks/outstep.sp
.include $ROOT/blocks/loop.sp
.include $ROOT/blocks/resamp.sp

* LEVELS
* Three conversions whose searches stay at least half a tap clear of every compared level, so
* the taps that the search selects are known: x = 0.2, -0.61 and 0.8 of full scale.
.param period={1/fclk} span={refp-refn}
.param x0=0.2 x1=-0.61 x2=0.8
.param reset_end={12.75*period} first={13*period}
.csparam period={period} span={span} supply={vdd}

* SUPPLIES AND REFERENCES
vvdd vdd_src 0 pwl(0 0 100n {vdd})
rvdd vdd_src vdd 0.05
vrefp refp_src 0 pwl(0 0 100n {refp})
rrefp refp_src refp 0.5
vrefn refn_src 0 pwl(0 0 100n {refn})
rrefn refn_src refn 0.5
iibias vdd ibias {ibias}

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

* CHANNEL
xdut inp inn refp refn ibias clk rstn 0 0 0 0 0 0 0 0 0 0 0 0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 outstep
ccode9 code9 0 5f
ccode8 code8 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cdone done 0 5f

.control
set num_threads=1
option klu
save v(xdut.bp1p) v(xdut.bp1n) v(xdut.strb1) v(refp) v(refn)
+ v(xdut.xloop1.xdac.t4) v(xdut.xloop1.xdac.t5) v(xdut.xloop1.xdac.t6) v(xdut.xloop1.xdac.t7)
+ v(xdut.xloop1.xdac.t8) v(xdut.xloop1.xdac.t10) v(xdut.xloop1.xdac.t11) v(xdut.xloop1.xdac.t12)
+ v(xdut.xloop1.xdac.t13) v(xdut.xloop1.xdac.t14) v(xdut.xloop1.xdac.t24) v(xdut.xloop1.xdac.t25)
+ v(xdut.xloop1.xdac.t26) v(xdut.xloop1.xdac.t27) v(xdut.xloop1.xdac.t28) v(xdut.xloop1.xdac.t32)
+ v(xdut.xloop1.xdac.t36) v(xdut.xloop1.xdac.t37) v(xdut.xloop1.xdac.t38) v(xdut.xloop1.xdac.t39)
+ v(xdut.xloop1.xdac.t40) v(xdut.xloop1.xdac.t50) v(xdut.xloop1.xdac.t51) v(xdut.xloop1.xdac.t52)
+ v(xdut.xloop1.xdac.t53) v(xdut.xloop1.xdac.t54) v(xdut.xloop1.xdac.t56) v(xdut.xloop1.xdac.t57)
+ v(xdut.xloop1.xdac.t58) v(xdut.xloop1.xdac.t59) v(xdut.xloop1.xdac.t60)
tran 0.1n 1.72u 0 0.5n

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
  let edge = (13 + 10*conversion + index - 7*conversion + 2.5) * period

  * settled, 20 ns after the strobing clock edge
  let when = edge + 20n
  let tap_p = selected[index]
  let tap_n = 64 - tap_p
  meas tran settle_bp_p find v(xdut.bp1p) at=$&when
  meas tran settle_bp_n find v(xdut.bp1n) at=$&when
  meas tran settle_tap_p find v(xdut.xloop1.xdac.t$&tap_p) at=$&when
  meas tran settle_tap_n find v(xdut.xloop1.xdac.t$&tap_n) at=$&when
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
  meas tran strobe_time when v(xdut.strb1)=$&half rise=$&strobe_count
  let before = strobe_time - 0.3n
  let quiet = edge - 1n
  let tap_p = compared[index]
  let tap_n = 64 - tap_p
  meas tran pre_bp_p find v(xdut.bp1p) at=$&before
  meas tran pre_bp_n find v(xdut.bp1n) at=$&before

  * The taps themselves are read 1 ns before the edge, because the buses that move just
  * before the strobe pull the ladder's taps by tens of mV for a moment.
  meas tran pre_tap_p find v(xdut.xloop1.xdac.t$&tap_p) at=$&quiet
  meas tran pre_tap_n find v(xdut.xloop1.xdac.t$&tap_n) at=$&quiet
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
