Outstep comparator cell alone, offset and decision time at trim code 0

.include $ROOT/blocks/lvlshift.sp
.include $ROOT/blocks/boost.sp

* The latch amplifies the solver's tolerance on its internal nodes, as in the trim search, so
* the offset is bisected at the same reltol.
.option reltol=1e-5

.param vcm={(refp+refn)/2} period={1/fclk}
.csparam supply={vdd} period={period}

* SUPPLIES
* VB from the charge pump, started at twice VDD as in the trim search
VDD vdd 0 {vdd}
xboost clockb vdd vb 0 boost
.ic v(vb)={2*vdd}

* CLOCK AND STROBE
VCK clock 0 pulse({vdd} 0 {0.5*period} 0.2n 0.2n {0.5*period-0.2n} {period})
xclock clock 0 0 vdd vdd clockb sky130_fd_sc_hd__inv_2
xstrobe clockb 0 0 vdd vdd strobe_early sky130_fd_sc_hd__inv_2
xstrobe2 strobe_early 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* TOP PLATES
* As in the trim search
.include $ROOT/benches/comparator_plates.sp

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
.include $ROOT/benches/comparator_outputs.sp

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
