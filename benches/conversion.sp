Outstep channel, eight DC levels converted back to back from power-up

.include $ROOT/blocks/outstep.sp
.include $ROOT/blocks/resamp.sp
.include $ROOT/blocks/sequencer.sp

* LEVELS
* Differential input over REFP - REFN and common mode of each conversion. Levels 0, 1, 2, 5 and 6
* sit on stage-1 thresholds, 5 and 6 at the common-mode limits, and 3 and 4 lie 1.5 LSB inside the ends.
.param period={1/fclk} span={refp-refn}
.param x0=0 x1=0.5 x2=-0.5 x3={1-3/1024} x4={-1+3/1024} x5=0.3125 x6=-0.28125 x7=0.0381
.param cm0=0.9 cm1=0.9 cm2=0.9 cm3=0.9 cm4=0.9 cm5=0.85 cm6=0.95 cm7=0.9
.param reset_end={12.75*period} first={13*period}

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
* Each level is applied 5 clocks before its conversion starts, half a conversion clear of the
* previous sample, and reaches the pins through 50 ohm with 1 ns edges.
.param t1={first+5*period} t2={t1+10*period} t3={t2+10*period} t4={t3+10*period}
.param t5={t4+10*period} t6={t5+10*period} t7={t6+10*period}
vinp inp_src 0 pwl(0 {cm0+x0*span/2}
+ {t1} {cm0+x0*span/2} {t1+1n} {cm1+x1*span/2} {t2} {cm1+x1*span/2} {t2+1n} {cm2+x2*span/2}
+ {t3} {cm2+x2*span/2} {t3+1n} {cm3+x3*span/2} {t4} {cm3+x3*span/2} {t4+1n} {cm4+x4*span/2}
+ {t5} {cm4+x4*span/2} {t5+1n} {cm5+x5*span/2} {t6} {cm5+x5*span/2} {t6+1n} {cm6+x6*span/2}
+ {t7} {cm6+x6*span/2} {t7+1n} {cm7+x7*span/2})
vinn inn_src 0 pwl(0 {cm0-x0*span/2}
+ {t1} {cm0-x0*span/2} {t1+1n} {cm1-x1*span/2} {t2} {cm1-x1*span/2} {t2+1n} {cm2-x2*span/2}
+ {t3} {cm2-x2*span/2} {t3+1n} {cm3-x3*span/2} {t4} {cm3-x3*span/2} {t4+1n} {cm4-x4*span/2}
+ {t5} {cm4-x4*span/2} {t5+1n} {cm5-x5*span/2} {t6} {cm5-x5*span/2} {t6+1n} {cm6-x6*span/2}
+ {t7} {cm6-x6*span/2} {t7+1n} {cm7-x7*span/2})
rinp inp_src inp 50
rinn inn_src inn 50

* CHANNEL
* Trim codes are zero: the comparator bench reports the offsets that a trim would remove.
xdut inp inn refp refn ibias clk rstn 0 0 0 0 0 0 0 0 0 0 0 0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd 0 outstep

* CODE OUTPUT LOAD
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

* POWER OVER EIGHT WHOLE CONVERSIONS
.param window_start={first+10*period} window_end={first+90*period}
.meas tran current_vdd avg i(vvdd) from={window_start} to={window_end}
.meas tran current_refp avg i(vrefp) from={window_start} to={window_end}
.meas tran current_refn avg i(vrefn) from={window_start} to={window_end}
.meas tran volts_ibias avg v(ibias) from={window_start} to={window_end}

.tran 0.1n {first+97*period} 0 {step}
.param step=1n
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(inp) v(inn) v(refp) v(refn) v(vdd_src) v(refp_src) v(refn_src) v(ibias) i(vvdd) i(vrefp) i(vrefn)

.control
set num_threads=1
option klu
run
set wr_singlescale
set wr_vecnames
wrdata conversion.data v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(inp) v(inn) v(refp) v(refn)
quit
.endc
.end
