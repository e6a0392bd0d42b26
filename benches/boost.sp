Outstep boosted rail, charge-pump start-up with the channel's level shifters as load

* RAMPS AND RUN LENGTH
* Both ramps run in turn. The final value is the mean of VB over the last 16 clocks, two periods
* of the slowest toggle of the load. VB repeats itself every 8 clocks within about 12 clocks of
* the ramp (300-clock run at typical), so each run stops 80 clocks after its ramp, and a run whose
* last two 16-clock means differ by more than 0.5% counts as not started.
.param period={1/fclk}
.param ramp=100n
.param after=80
.csparam period={period} ramp_end={ramp} after={after}

* SUPPLIES
vvdd vdd_src 0 pwl(0 0 {ramp} {vdd})
rvdd vdd_src vdd 0.05
* mid-scale tap under the switches
vtap tap_src 0 pwl(0 0 {ramp} {(refp+refn)/2})
rtap tap_src tap 0.5

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk 50

* CHARGE PUMP
xboost clk vdd vb 0 boost

* LOAD
* VB feeds 85 level shifters: 34 in each DAC, 2 hold gates and 2 comparator outputs in each
* loop, 1 in each th, 2 in each sh2 and 3 in resamp. The column selects dominate, with 16 tap
* switches of 12 um each, against 40 um for a row select, 24 um for a comparator output and 2 um
* for a hold gate (nfet_g5v0d10v5, l = 0.5 um). The control moves each bus on 8 of 10 falling
* edges, its row on about a third of them, so the channel raises about 620 um of switch gate a
* clock. Here every falling edge swaps each bus's column pair and every second one its row pair,
* from the first clock on, which raises about 900 um a clock. The 56 shifters left out only charge
* their own output stages once, about 0.7 pF against the 30 pF on VB.

* CLOCK TREE AND TOGGLES
* QA toggles on every falling edge, QB on every second, QD on every fourth, and QC on every
* rising edge, so that the comparator outputs are chosen while they are low.
xck0 clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
xckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_2
xtga ckb qan 0 0 vdd vdd qa qan sky130_fd_sc_hd__dfxbp_1
xtgb qan qbn 0 0 vdd vdd qb qbn sky130_fd_sc_hd__dfxbp_1
xtgd qbn qdn 0 0 vdd vdd qd qdn sky130_fd_sc_hd__dfxbp_1
xtgc ck qcn 0 0 vdd vdd qc qcn sky130_fd_sc_hd__dfxbp_1

* STAGE 1 SELECTS
xb1ca qa 0 0 vdd vdd c1a sky130_fd_sc_hd__buf_2
xb1cb qan 0 0 vdd vdd c1b sky130_fd_sc_hd__buf_2
xb1ra qb 0 0 vdd vdd r1a sky130_fd_sc_hd__buf_2
xb1rb qbn 0 0 vdd vdd r1b sky130_fd_sc_hd__buf_2
xb1op ckb qc 0 0 vdd vdd o1p sky130_fd_sc_hd__and2_1
xb1on ckb qcn 0 0 vdd vdd o1n sky130_fd_sc_hd__and2_1
xb1hu ck qa 0 0 vdd vdd h1u sky130_fd_sc_hd__and2_1
xb1hd ck qan 0 0 vdd vdd h1d sky130_fd_sc_hd__and2_1
xl1uca c1a g1uca vdd vb 0 lvlshift
xl1ucb c1b g1ucb vdd vb 0 lvlshift
xl1dca c1a g1dca vdd vb 0 lvlshift
xl1dcb c1b g1dcb vdd vb 0 lvlshift
xl1ura r1a g1ura vdd vb 0 lvlshift
xl1urb r1b g1urb vdd vb 0 lvlshift
xl1dra r1a g1dra vdd vb 0 lvlshift
xl1drb r1b g1drb vdd vb 0 lvlshift
xl1op o1p g1op vdd vb 0 lvlshift
xl1on o1n g1on vdd vb 0 lvlshift
xl1hu h1u g1hu vdd vb 0 lvlshift
xl1hd h1d g1hd vdd vb 0 lvlshift
XM1UCA tap g1uca tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM1UCB tap g1ucb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM1DCA tap g1dca tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM1DCB tap g1dcb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM1URA tap g1ura tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM1URB tap g1urb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM1DRA tap g1dra tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM1DRB tap g1drb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM1OP tap g1op tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=6 as=6 pd=25 ps=25
XM1ON tap g1on tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=6 as=6 pd=25 ps=25
XM1HU tap g1hu tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3
XM1HD tap g1hd tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3

* STAGE 2 SELECTS
xb2ca qa 0 0 vdd vdd c2a sky130_fd_sc_hd__buf_2
xb2cb qan 0 0 vdd vdd c2b sky130_fd_sc_hd__buf_2
xb2ra qb 0 0 vdd vdd r2a sky130_fd_sc_hd__buf_2
xb2rb qbn 0 0 vdd vdd r2b sky130_fd_sc_hd__buf_2
xb2op ckb qc 0 0 vdd vdd o2p sky130_fd_sc_hd__and2_1
xb2on ckb qcn 0 0 vdd vdd o2n sky130_fd_sc_hd__and2_1
xb2hu ck qa 0 0 vdd vdd h2u sky130_fd_sc_hd__and2_1
xb2hd ck qan 0 0 vdd vdd h2d sky130_fd_sc_hd__and2_1
xl2uca c2a g2uca vdd vb 0 lvlshift
xl2ucb c2b g2ucb vdd vb 0 lvlshift
xl2dca c2a g2dca vdd vb 0 lvlshift
xl2dcb c2b g2dcb vdd vb 0 lvlshift
xl2ura r2a g2ura vdd vb 0 lvlshift
xl2urb r2b g2urb vdd vb 0 lvlshift
xl2dra r2a g2dra vdd vb 0 lvlshift
xl2drb r2b g2drb vdd vb 0 lvlshift
xl2op o2p g2op vdd vb 0 lvlshift
xl2on o2n g2on vdd vb 0 lvlshift
xl2hu h2u g2hu vdd vb 0 lvlshift
xl2hd h2d g2hd vdd vb 0 lvlshift
XM2UCA tap g2uca tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM2UCB tap g2ucb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM2DCA tap g2dca tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM2DCB tap g2dcb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XM2URA tap g2ura tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM2URB tap g2urb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM2DRA tap g2dra tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM2DRB tap g2drb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XM2OP tap g2op tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=6 as=6 pd=25 ps=25
XM2ON tap g2on tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=6 as=6 pd=25 ps=25
XM2HU tap g2hu tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3
XM2HD tap g2hd tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3

* PHASES THAT MOVE ONCE A CONVERSION
xbph qd 0 0 vdd vdd ph sky130_fd_sc_hd__buf_2
xlthp ph gthp vdd vb 0 lvlshift
xlthn ph gthn vdd vb 0 lvlshift
xlsip ph gsip vdd vb 0 lvlshift
xlsin ph gsin vdd vb 0 lvlshift
xlsvp ph gsvp vdd vb 0 lvlshift
xlsvn ph gsvn vdd vb 0 lvlshift
xlaz ph gaz vdd vb 0 lvlshift
xlcn ph gcn vdd vb 0 lvlshift
xljn ph gjn vdd vb 0 lvlshift
XMTHPV tap gthp tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMTHPN 0 gthp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMTHPP vdd gthp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3
XMTHNV tap gthn tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMTHNN 0 gthn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMTHNP vdd gthn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3
XMSIP tap gsip tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSIN tap gsin tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMSVP tap gsvp tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMSVN tap gsvn tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMAZ tap gaz tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMCN tap gcn tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMJN tap gjn tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

.control
set num_threads=1
option klu
save v(vb)

* 100 NS RAMP
let fast_stop = ramp_end + after*period
tran 0.1n $&fast_stop 0 1n
let fast_end = ramp_end
let fast_stop = ramp_end + after*period
let fast_last = fast_stop - 16*period
let fast_before = fast_stop - 32*period
meas tran fast_final avg v(vb) from=$&fast_last to=$&fast_stop > /dev/null
meas tran fast_earlier avg v(vb) from=$&fast_before to=$&fast_last > /dev/null
* last time outside the band
let fast_outside = abs(v(vb) - fast_final) gt 0.05*fast_final
let fast_leaves = vecmax(time * fast_outside)
let fast_clocks = ceil((fast_leaves - fast_end)/period)
if fast_clocks < 0
  let fast_clocks = 0
end
let fast_drift = abs(fast_final - fast_earlier)
if fast_drift > 0.005*fast_final
  echo "VB has not settled 80 clocks after the 100 ns ramp"
  let fast_clocks = after
end
* lowest VB after start-up
let fast_from = fast_end + fast_clocks*period
if fast_from > fast_last
  let fast_from = fast_last
end
meas tran fast_min min v(vb) from=$&fast_from to=$&fast_stop > /dev/null
set fast_clocks = "$&fast_clocks"
set fast_final = "$&fast_final"
set fast_min = "$&fast_min"
set fast_drift = "$&fast_drift"

* 10 US RAMP
alterparam ramp=10u
reset
option klu
let slow_stop = ramp_end + after*period
tran 0.1n $&slow_stop 0 1n
let slow_end = ramp_end
let slow_stop = ramp_end + after*period
let slow_last = slow_stop - 16*period
let slow_before = slow_stop - 32*period
meas tran slow_final avg v(vb) from=$&slow_last to=$&slow_stop > /dev/null
meas tran slow_earlier avg v(vb) from=$&slow_before to=$&slow_last > /dev/null
let slow_outside = abs(v(vb) - slow_final) gt 0.05*slow_final
let slow_leaves = vecmax(time * slow_outside)
let slow_clocks = ceil((slow_leaves - slow_end)/period)
if slow_clocks < 0
  let slow_clocks = 0
end
let slow_drift = abs(slow_final - slow_earlier)
if slow_drift > 0.005*slow_final
  echo "VB has not settled 80 clocks after the 10 us ramp"
  let slow_clocks = after
end
* lowest VB after start-up
let slow_from = slow_end + slow_clocks*period
if slow_from > slow_last
  let slow_from = slow_last
end
meas tran slow_min min v(vb) from=$&slow_from to=$&slow_stop > /dev/null

* WORSE OF THE TWO RAMPS
let startup_clocks = $fast_clocks
if slow_clocks > startup_clocks
  let startup_clocks = slow_clocks
end
let vb_final_v = $fast_final
if slow_final < vb_final_v
  let vb_final_v = slow_final
end
let vb_min_v = $fast_min
if slow_min < vb_min_v
  let vb_min_v = slow_min
end
let vb_drift_mv = 1000*$fast_drift
if 1000*slow_drift > vb_drift_mv
  let vb_drift_mv = 1000*slow_drift
end
echo "startup_clocks_fast_ramp = $fast_clocks"
echo "startup_clocks_slow_ramp = $&slow_clocks"
echo "startup_clocks = $&startup_clocks"
echo "vb_final_v = $&vb_final_v"
echo "vb_min_v = $&vb_min_v"
echo "vb_drift_mv = $&vb_drift_mv"
quit
.endc
.end
