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
save v(vb)
set worst_clocks = 0
set worst_final = 1e9
set worst_min = 1e9
set worst_drift = 0

* EACH RAMP
foreach ramp 100n 10u
  alterparam ramp=$ramp
  reset
  option klu
  let t_stop = ramp_end + after*period
  tran 0.1n $&t_stop 0 1n
  let t_last = t_stop - 16*period
  let t_before = t_stop - 32*period
  meas tran final avg v(vb) from=$&t_last to=$&t_stop > /dev/null
  meas tran earlier avg v(vb) from=$&t_before to=$&t_last > /dev/null

  * last time outside the band
  let outside = abs(v(vb) - final) gt 0.05*final
  let clocks = ceil((vecmax(time * outside) - ramp_end)/period)
  if clocks < 0
    let clocks = 0
  end
  let drift = abs(final - earlier)
  if drift > 0.005*final
    echo "VB has not settled $&after clocks after the $ramp ramp"
    let clocks = after
  end

  * lowest VB after start-up
  let t_from = ramp_end + clocks*period
  if t_from > t_last
    let t_from = t_last
  end
  meas tran lowest min v(vb) from=$&t_from to=$&t_stop > /dev/null
  echo "startup_clocks_$ramp = $&clocks"

  * WORSE OF THE RAMPS
  if clocks > $worst_clocks
    set worst_clocks = "$&clocks"
  end
  if final < $worst_final
    set worst_final = "$&final"
  end
  if lowest < $worst_min
    set worst_min = "$&lowest"
  end
  if drift > $worst_drift
    set worst_drift = "$&drift"
  end
end

echo "startup_clocks = $worst_clocks"
echo "vb_final_v = $worst_final"
echo "vb_min_v = $worst_min"
let vb_drift_mv = 1000*$worst_drift
echo "vb_drift_mv = $&vb_drift_mv"
quit
.endc
.end
