* comparator offset and trim search
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"

* The latch amplifies the solver's tolerance on its internal nodes, so the default reltol of
* 1e-3 moved the offset by up to 0.4 mV. At 1e-5 it agrees with 1e-6 to 0.01 mV.
.option reltol=1e-5

.param vcm={(refp+refn)/2}

* SUPPLIES
VDD vdd 0 {vdd}
@BOOST@

* CLOCK AND STROBE
VCK clock 0 pulse({vdd} 0 {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
xclock clock 0 0 vdd vdd clockb sky130_fd_sc_hd__inv_2
xstrobe clockb 0 0 vdd vdd strobe_early sky130_fd_sc_hd__inv_2
xstrobe2 strobe_early 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* TOP PLATES
.include "@PLATES@"

* REFERENCES
VREFP refp 0 {refp}
VREFN refn 0 {refn}

* TRIM CODE
VT5 s5 0 0
VT4 s4 0 0
VT3 s3 0 0
VT2 s2 0 0
VT1 s1 0 0
VT0 s0 0 0
xt5 s5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xt4 s4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xt3 s3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xt2 s2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xt1 s1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xt0 s0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xdut topp topn strobe dp dn t5 t4 t3 t2 t1 t0 vdd 0 comparator

* OUTPUT LOADS
.include "@OUTPUTS@"

.control
set num_threads=1
let period = 1/@FCLK@
let tstop = @CYCLES@*period
let tread = tstop - 0.25*period
let bound = @BOUND@
let window = @WINDOW@
let resolution = 2*bound/2^@STEPS@
let failed = 0
let undecided = 0
let widened = 0
let dp_end = -1
let dn_end = -1
let margin = 0
let mid = 0
let code = 0
let index = 0
let bit = 0
let rest = 0
let drive = 0
let start = 0

* Decisions at zero input, indexed by code + 32, are 1 for a positive offset and -1 for a
* negative one. A trial that would repeat one is taken from here.
let seen = vector(64)*0

* Stage 0 finds the offset at code 0, stage 1 searches the trim code, and
* stages 2 and 3 find the offset at the chosen code and at the next one up.
let stage = 0
let lo = -bound
let hi = bound
let wide = 1
let level = 0
let weight = 32
while stage < 4

  * TRIAL SETTINGS
  if stage = 1
    let code = level + weight - 32
    let mid = 0
  else
    let mid = (lo+hi)/2
  end
  let index = code + 32

  if mid = 0 & seen[index] <> 0
    let margin = -seen[index]
  else
    * The sources are altered in place, because a reset would parse the whole deck again.
    let half = mid/2
    alter vip dc = $&half
    let half = -mid/2
    alter vin dc = $&half
    let rest = index
    let bit = 5
    while bit >= 0
      let drive = floor(rest/2^bit)
      let rest = rest - drive*2^bit
      if bit = 5
        let drive = 1 - drive
      end
      let drive = drive*@VDD@
      alter vt$&bit dc = $&drive
      let bit = bit - 1
    end

    * ONE DECISION
    tran 0.5n $&tstop
    * Vectors made after the transient go with its plot, so the decision is copied into
    * one made before the loop. A failed measure leaves the -1 that is set here.
    let dp_end = -1
    let dn_end = -1
    meas tran dp_end find v(dp) at=$&tread
    meas tran dn_end find v(dn) at=$&tread
    if dp_end < -0.5 | dn_end < -0.5
      let failed = failed + 1
    end
    let margin = dp_end - dn_end
    destroy all
    if abs(margin) < 0.5*@VDD@
      let undecided = undecided + 1
    end
    if mid = 0
      let seen[index] = -1
      if margin <= 0
        let seen[index] = 1
      end
    end
  end

  * SEARCH UPDATE
  * A higher code lowers the offset, so a trial code that leaves a negative offset is dropped.
  if stage = 1
    if margin <= 0
      let level = level + weight
    end
    let weight = weight/2
    if weight < 1
      let code = level - 32
      echo search_code = $&code
      let stage = 2
      let start = 1
    end
  else
    if margin > 0
      let hi = mid
    else
      let lo = mid
    end
    if hi - lo < 1.5*resolution
      * A bracket on the window's edge may hide a larger offset, so that search is
      * repeated over the whole range.
      if wide = 0 & (lo < 0.5*resolution - window | hi > window - 0.5*resolution)
        let widened = widened + 1
        let wide = 1
        let lo = -bound
        let hi = bound
      else
        let offset = (lo+hi)/2
        echo search_offset_$&stage = $&offset
        let stage = stage + 1
        if stage = 3
          let start = 1
          let code = code + 1
          if code > 31
            let stage = 4
          end
        end
      end
    end
  end

  * NEXT OFFSET SEARCH
  * The trim search has already seen the sign of the offset at both codes, so each search
  * starts on that side of zero, within a window that one trim step cannot leave.
  if start = 1
    let start = 0
    let index = code + 32
    let wide = 0
    let lo = -window
    let hi = window
    if seen[index] > 0
      let lo = 0
    end
    if seen[index] < 0
      let hi = 0
    end
  end
end

echo search_failed = $&failed
echo search_undecided = $&undecided
echo search_widened = $&widened
echo search_done = 1
.endc
.end
