Outstep boosted rail, charge-pump start-up with the channel's level shifters as load

* RAMPS AND RUN LENGTH
* Both ramps run in turn. VB repeats itself every 8 clocks, the period of the slowest toggle of
* the load, to within 1 mV from about 12 clocks after the ramp (300-clock run at slow_cold). The
* final value is therefore the mean of VB over the last 8 clocks of a run that stops 28 clocks
* after its ramp, and a run whose last two 8-clock means differ by more than 0.5% counts as not
* started.
.param period={1/fclk}
.param ramp=100n
.param after=28
.param window=8
.csparam period={period} ramp_end={ramp} after={after} window={window}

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
* for a hold gate (nfet_g5v0d10v5, l = 0.5 um), and their shifters are the DAC's own
* (lvlshift_column for the columns). The control moves each bus on 8 of 10 falling
* edges, its row on about a third of them, so the channel raises about 620 um of switch gate a
* clock. Here every falling edge swaps each bus's column pair and every second one its row pair,
* from the first clock on, which raises about 900 um a clock. The 56 shifters left out only charge
* their own output stages once, about 0.7 pF against the 30 pF on VB. The channel holds its
* selects low until reset ends, but reset can be released while VB is still rising, so the bench
* keeps this heavier pattern from the first clock.

* CLOCK TREE AND TOGGLES
* QA toggles on every falling edge, QB on every second, QD on every fourth, and QC on every
* rising edge, so that the comparator outputs are chosen while they are low.
xck0 clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4
xckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__clkinv_2
xtga ckb qan 0 0 vdd vdd qa qan sky130_fd_sc_hd__dfxbp_1
xtgb qan qbn 0 0 vdd vdd qb qbn sky130_fd_sc_hd__dfxbp_1
xtgd qbn qdn 0 0 vdd vdd qd qdn sky130_fd_sc_hd__dfxbp_1
xtgc ck qcn 0 0 vdd vdd qc qcn sky130_fd_sc_hd__dfxbp_1

* SELECTS OF ONE STAGE
.subckt select_load qa qan qb qbn qc qcn ck ckb tap vdd vb
xbca qa 0 0 vdd vdd ca sky130_fd_sc_hd__buf_2
xbcb qan 0 0 vdd vdd cb sky130_fd_sc_hd__buf_2
xbra qb 0 0 vdd vdd ra sky130_fd_sc_hd__buf_2
xbrb qbn 0 0 vdd vdd rb sky130_fd_sc_hd__buf_2
xbop ckb qc 0 0 vdd vdd op sky130_fd_sc_hd__and2_1
xbon ckb qcn 0 0 vdd vdd on sky130_fd_sc_hd__and2_1
xbhu ck qa 0 0 vdd vdd hu sky130_fd_sc_hd__and2_1
xbhd ck qan 0 0 vdd vdd hd sky130_fd_sc_hd__and2_1
xluca ca guca vdd vb 0 lvlshift_column
xlucb cb gucb vdd vb 0 lvlshift_column
xldca ca gdca vdd vb 0 lvlshift_column
xldcb cb gdcb vdd vb 0 lvlshift_column
xlura ra gura vdd vb 0 lvlshift
xlurb rb gurb vdd vb 0 lvlshift
xldra ra gdra vdd vb 0 lvlshift
xldrb rb gdrb vdd vb 0 lvlshift
xlop op gop vdd vb 0 lvlshift
xlon on gon vdd vb 0 lvlshift
xlhu hu ghu vdd vb 0 lvlshift
xlhd hd ghd vdd vb 0 lvlshift
XMUCA tap guca tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XMUCB tap gucb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XMDCA tap gdca tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XMDCB tap gdcb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=16 ad=6 as=6 pd=25 ps=25
XMURA tap gura tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XMURB tap gurb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XMDRA tap gdra tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XMDRB tap gdrb tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=10 as=10 pd=41 ps=41
XMOP tap gop tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=6 as=6 pd=25 ps=25
XMON tap gon tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 m=2 ad=6 as=6 pd=25 ps=25
XMHU tap ghu tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3
XMHD tap ghd tap 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 ad=0.5 as=0.5 pd=3 ps=3
.ends select_load

xsel1 qa qan qb qbn qc qcn ck ckb tap vdd vb select_load
xsel2 qa qan qb qbn qc qcn ck ckb tap vdd vb select_load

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
* The slow ramp takes a 4 ns maximum step, because its 250 clocks of ramp cost nearly nine
* tenths of the run at 1 ns. The clock edges still set its steps, and it reads the same count
* and VB within 1 mV of a run at 1 ns.
foreach ramp 100n 10u
  alterparam ramp=$ramp
  reset
  option klu
  let t_stop = ramp_end + after*period
  let max_step = 1n
  if ramp_end > 1u
    let max_step = 4n
  end
  tran 0.1n $&t_stop 0 $&max_step
  let t_last = t_stop - window*period
  let t_before = t_stop - 2*window*period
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
