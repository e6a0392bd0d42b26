Outstep comparator offsets at trim codes 0 and +4 for the channel model

* The latch amplifies the solver's tolerance on its internal nodes, as in the trim search, so the
* offsets are bisected at the same reltol.
.option reltol=1e-5

.param vcm={(refp+refn)/2} period={1/fclk}
.csparam supply={vdd}
.csparam period={period}

* LOADS OF EACH STAGE
* The plates and output loads of the comparator benches, each set inside its own subcircuit so that
* every comparator below has its own inputs (v.xside*.vip and v.xside*.vin).
.subckt side1 topp topn dp dn vdd vb
.include $ROOT/benches/comparator_plates.sp
.include $ROOT/benches/comparator_outputs.sp
.ends side1

.subckt side2 topp topn dp dn vdd vb
.include $ROOT/benches/model_plates2.sp
.include $ROOT/benches/comparator_outputs.sp
.ends side2

* Each comparator has its own strobe chain, as in the comparator benches.
.subckt strobe clock strobe vdd
xclock clock 0 0 vdd vdd clockb sky130_fd_sc_hd__inv_2
xstrobe clockb 0 0 vdd vdd strobe_early sky130_fd_sc_hd__inv_2
xstrobe2 strobe_early 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2
.ends strobe

* SUPPLIES
VDD vdd 0 {vdd}
xboost clockb vdd vb 0 boost
.ic v(vb)={2*vdd}

* CLOCK
VCK clock 0 pulse({vdd} 0 {0.5*period} 0.2n 0.2n {0.5*period-0.2n} {period})
xclock clock 0 0 vdd vdd clockb sky130_fd_sc_hd__inv_2

* TRIM LEVELS
* Code 0 has every input low, and +4 sets T2 alone (two's complement).
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_1
xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_1

* STAGE 1 AT CODES 0 AND +4
xstrobe1 clock strobe1 vdd strobe
xside1 topp1 topn1 dp1 dn1 vdd vb side1
xcmp1 topp1 topn1 strobe1 dp1 dn1 low low low low low low vdd 0 comparator
xstrobe4 clock strobe4 vdd strobe
xside4 topp4 topn4 dp4 dn4 vdd vb side1
xcmp4 topp4 topn4 strobe4 dp4 dn4 low low low high low low vdd 0 comparator

* STAGE 2 AT CODE 0
xstrobe2 clock strobe2 vdd strobe
xside2 topp2 topn2 dp2 dn2 vdd vb side2
xcmp2 topp2 topn2 strobe2 dp2 dn2 low low low low low low vdd 0 comparator

.control
set num_threads=1
let tstop = 0.8*period
let tread = 0.75*period
let half = supply/2
let failed = 0
let undecided = 0
let strobe_mid = -1
let common_mid = -1

* Bisection brackets, in the order 1, 4, 2. Code +4 moves the offset by four trim steps of up to 2.2 mV.
let lo = vector(3)
let hi = vector(3)
let lo[0] = -@BOUND@
let hi[0] = @BOUND@
let lo[1] = -@BOUND4@
let hi[1] = @BOUND4@
let lo[2] = -@BOUND@
let hi[2] = @BOUND@
let mid = vector(3)
let margin = vector(3)

* OFFSETS
* The three bisections share each trial of one strobe. A positive input that still decides for DP puts
* that comparator's threshold below it.
let trial = 0
while trial < @TRIALS@
  let mid = (lo + hi)/2
  let part = mid[0]/2
  alter v.xside1.vip dc = $&part
  let part = -mid[0]/2
  alter v.xside1.vin dc = $&part
  let part = mid[1]/2
  alter v.xside4.vip dc = $&part
  let part = -mid[1]/2
  alter v.xside4.vin dc = $&part
  let part = mid[2]/2
  alter v.xside2.vip dc = $&part
  let part = -mid[2]/2
  alter v.xside2.vin dc = $&part
  tran 0.5n $&tstop

  let index = 0
  foreach side 1 4 2
    let dp_end = -1
    let dn_end = -1
    meas tran dp_end find v(dp$side) at=$&tread
    meas tran dn_end find v(dn$side) at=$&tread
    if dp_end < -0.5 | dn_end < -0.5
      let failed = failed + 1
    end
    let margin[index] = dp_end - dn_end
    let index = index + 1
  end

  * INTEGRATION TIME
  * From the strobe's midpoint until the latch outputs' common mode has fallen by a tenth of VDD, when the
  * latch's NMOS pair conducts and regeneration takes over from the input pair.
  if trial = 0
    let threshold = 0.9*supply
    let common = (v(xcmp1.op) + v(xcmp1.on))/2
    meas tran strobe_mid when v(strobe1)=$&half rise=1
    meas tran common_mid when common=$&threshold fall=1
  end
  destroy all

  let index = 0
  while index < 3
    if abs(margin[index]) < half
      let undecided = undecided + 1
    end
    if margin[index] > 0
      let hi[index] = mid[index]
    else
      let lo[index] = mid[index]
    end
    let index = index + 1
  end
  let trial = trial + 1
end

let integration = common_mid - strobe_mid
let index = 0
foreach side 1 4 2
  let offset = (lo[index] + hi[index])/2
  let width = hi[index] - lo[index]
  echo "comparator_offset_$side = $&offset $&width"
  let index = index + 1
end
echo "comparator_integration = $&integration"
echo "comparator_failed = $&failed"
echo "comparator_undecided = $&undecided"
quit
.endc
.end
