Residue amplifier loop gain in amplify and auto-zero, with both stages' loops and the stage-1 track-and-hold
.include blocks/resamp.sp

* SUPPLIES AND REFERENCES
* The boosted rail is a DC source here because the pump needs a running clock. 1.83 VDD is the low end of its
* level in a conversion.
VDD VDD 0 {vdd}
VB VB 0 {1.83*vdd}
.csparam logic_high={vdd}
VREFP REFPIN 0 {refp}
VREFN REFNIN 0 {refn}
RREFP REFPIN REFP 0.5
RREFN REFNIN REFN 0.5
IBIAS VDD IBIAS {ibias}
xbias IBIAS REFP REFN VCM NBIAS VDD 0 bias

* PHASES
* The control's phases through kit buffers. The sources are set for each case in the control section.
VAZ AZSRC 0 0
VCONN CONNSRC 0 0
VJOIN JOINSRC 0 {vdd}
VTRK1 TRK1SRC 0 0
VTRK2 TRK2SRC 0 {vdd}
xbufaz AZSRC 0 0 VDD VDD AZ sky130_fd_sc_hd__buf_2
xbufconn CONNSRC 0 0 VDD VDD CONN sky130_fd_sc_hd__buf_2
xbufjoin JOINSRC 0 0 VDD VDD JOIN sky130_fd_sc_hd__buf_2
xbuftrk1 TRK1SRC 0 0 VDD VDD TRK1 sky130_fd_sc_hd__buf_2
xbuftrk2 TRK2SRC 0 0 VDD VDD TRK2 sky130_fd_sc_hd__buf_2

* LOOP CONTROLS
* In clock 9 the stage-1 bottom plates are held only through the loop's 1 um UP hold gate, behind which sit the
* UP bus, the tap switches and the ladder, so stage 1 holds tap 32 (row 4, column 0) that way in both states.
* Where CONN is open, in amplify, it is cut off from the amplifier. Both comparators stay in reset.
VLOW LOWSRC 0 0
RLOW LOWSRC LOW 50
VHIGH HIGHSRC 0 {vdd}
RH1U HIGHSRC H1U 50
RUR4 HIGHSRC UR4 50
RUC0 HIGHSRC UC0 50

* STAGE 1
* th on both sides, holding: the input switch and the VCM switch are open, and the inputs sit at 0.9 V.
VINP INPSRC 0 0.9
VINN INNSRC 0 0.9
RINP INPSRC INP 50
RINN INNSRC INN 50
xthp INP TOP1P BP1P TRK1 VCM VDD VB 0 th
xthn INN TOP1N BP1N TRK1 VCM VDD VB 0 th
xloop1 TOP1P TOP1N BP1P BP1N LOW H1U LOW
+ LOW LOW LOW LOW UR4 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW UC0
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW ABOVE1 REFP REFN VDD VB 0 loop

* AMPLIFIER WITH THE LOOP BROKEN AT EACH OP-AMP OUTPUT
* Each output has a voltage and a current injection, both sides driven at once: in antiphase for the
* differential mode, in phase for the common mode.
xcore TOP1P TOP1N XP XN AOUTP AOUTN FARP FARN AZ CONN JOIN VDD VB 0 resamp_core
xampp XP VCM OUTP NBIAS VDD 0 opamp
xampn XN VCM OUTN NBIAS VDD 0 opamp
VINJP AOUTP OUTP dc 0 ac 0
VINJN AOUTN OUTN dc 0 ac 0
IINJP 0 AOUTP dc 0 ac 0
IINJN 0 AOUTN dc 0 ac 0

* STAGE 2
* AOUTN feeds the P side and AOUTP the N side, as in the channel.
xsh2p AOUTN TOP2P BP2P TRK2 VCM VDD VB 0 sh2
xsh2n AOUTP TOP2N BP2N TRK2 VCM VDD VB 0 sh2
xloop2 TOP2P TOP2N BP2P BP2N LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW ABOVE2 REFP REFN VDD VB 0 loop

* WIRE LOADS
* As in the channel. The loops are drawn, so these stop at their pins.
CTOP1P TOP1P 0 30.4f ; 160 um x 0.19 fF/um, matched pair
CTOP1N TOP1N 0 30.4f ; 160 um x 0.19 fF/um, matched pair
CBP1P BP1P 0 53.2f ; 280 um x 0.19 fF/um
CBP1N BP1N 0 40.9f ; 215 um x 0.19 fF/um
CTOP2P TOP2P 0 22.8f ; 120 um x 0.19 fF/um, matched pair
CTOP2N TOP2N 0 22.8f ; 120 um x 0.19 fF/um, matched pair
CBP2P BP2P 0 47.5f ; 250 um x 0.19 fF/um
CBP2N BP2N 0 39.9f ; 210 um x 0.19 fF/um
CAOUTP AOUTP 0 76f ; 400 um x 0.19 fF/um, matched pair
CAOUTN AOUTN 0 76f ; 400 um x 0.19 fF/um, matched pair
CVCM VCM 0 129f ; 680 um x 0.19 fF/um
CNBIAS NBIAS 0 26.6f ; 140 um x 0.19 fF/um
CVB VB 0 189f ; 860 um x 0.22 fF/um

* DC PATHS
* Nodes that hold charge and have no DC path get their operating point from these inductors, which are open at
* the loop crossover: the summing nodes in amplify (outputs at VCM plus the level source), the far plates, the
* top plates of both stages, and stage 2's bottom plates in auto-zero (at the output that they sample).
VLEVELP AOUTP DCP 0
VLEVELN AOUTN DCN 0
LDCP DCP XP 1e12
LDCN DCN XN 1e12
LFARP FARP VCM 1e12
LFARN FARN VCM 1e12
LTOP1P TOP1P VCM 1e12
LTOP1N TOP1N VCM 1e12
LTOP2P TOP2P VCM 1e12
LTOP2N TOP2N VCM 1e12
LBP2P BP2P AOUTN 1e12
LBP2N BP2N AOUTP 1e12

.control
set num_threads=1
* Every junction carries the solver's gmin. At the default 1e-12 S that conductance on the far plates (about
* 15 fF) turns the common-mode loop in amplify by 34 deg at 10 Hz, and on the summing nodes it turns the
* differential loop by 2.7 deg. At 1e-14 S both are below 0.5 deg, and the operating point still converges at
* every corner.
option gmin=1e-14
save v(OUTP) v(AOUTP) v(OUTN) v(AOUTN) i(VINJP) i(VINJN)
setplot new
set results = $curplot

* SWEEP
* From 10 Hz, far below the op-amp's dominant pole (near 0.1 MHz). The first three decades, to the
* point "plateau" at 10 kHz, are the low-frequency band that the amplify check reads.
set points = 40
let plateau = 3 * $points

* CASES
* Six in amplify (outputs at 0.5 V, VCM and 1.3 V, each in differential and common mode), then two in
* auto-zero. Even cases drive the N side in antiphase (differential mode), odd ones in phase (common mode).
let case = 0
let sentinel = 1e30
let missing = 0
let off_axis = 0
let pm_amplify_deg = sentinel
let autozero_offset_10hz_deg = 0
let amplify_offset_10hz_deg = 0
let amplify_offset_plateau_deg = 0

foreach label amplify_low_dm amplify_low_cm amplify_mid_dm amplify_mid_cm amplify_high_dm amplify_high_cm autozero_dm autozero_cm
  setplot $results
  let pair = floor(case / 2)
  let level = 0.4 * (pair - 1) * (case lt 6)
  let sign = 2 * (case - 2 * pair) - 1
  let injection_phase = 90 - 90 * sign
  set injection_deg = "$&injection_phase"
  if case = 6
    alter VAZ dc = $&logic_high
    alter VCONN dc = $&logic_high
    alter VJOIN dc = 0
    alter VTRK2 dc = 0
  end
  alter VLEVELP dc = $&level
  alter VLEVELN dc = $&level

  * Voltage injection, then current injection. The loop gain of each side is Middlebrook's
  * T = (Tv Ti - 1) / (Tv + Ti + 2).
  alter IINJP acmag = 0
  alter IINJN acmag = 0
  alter VINJP acmag = 1
  alter VINJN acmag = 1
  alter VINJN acphase = $injection_deg
  ac dec $points 10 2g
  let tvp = -v(OUTP) / v(AOUTP)
  let tvn = -v(OUTN) / v(AOUTN)
  set voltage_run = $curplot
  alter VINJP acmag = 0
  alter VINJN acmag = 0
  alter IINJP acmag = 1
  alter IINJN acmag = 1
  alter IINJN acphase = $injection_deg
  ac dec $points 10 2g
  set current_run = $curplot
  let injected_n = {$results}.sign
  let tip = i(VINJP) / (1 - i(VINJP))
  let tin = i(VINJN) / (injected_n - i(VINJN))
  let last = {$results}.plateau
  let autozero_case = {$results}.case ge 6
  let pm = {$results}.sentinel
  let crossover = 0
  let gm = {$results}.sentinel
  let failed = 0
  let off_axis = 0
  let offset_10hz = 0
  let offset_plateau = 0

  foreach side p n
    let loop = ({$voltage_run}.tv$side * ti$side - 1) / ({$voltage_run}.tv$side + ti$side + 2)
    let gain_db = db(loop)
    let phase = 180 / pi * cph(loop)

    * REFERENCE
    * The phase is taken against the multiple of 180 deg nearest the loop's phase at 10 Hz. In auto-zero the
    * feedback is the closed switch, and the loop must lie within 0.5 deg of that multiple at 10 Hz. In amplify
    * the feedback is one unit of C_f, whose admittance at 10 Hz is under 1 pS, so the leakage of the open
    * auto-zero switch turns the loop by up to 5 deg there (fast_hot, outputs at 0.5 V). That loop must lie within
    * 10 deg of the multiple at 10 Hz and come within 0.5 deg of it below 10 kHz, between the leakage and the
    * dominant pole.
    let reference = 180 * floor(phase[0] / 180 + 0.5)
    let relative = phase - reference
    let side_offset = abs(relative[0])
    let side_plateau = vecmin(abs(relative[0,last]))
    if side_offset > offset_10hz
      let offset_10hz = side_offset
    end
    if side_plateau > offset_plateau
      let offset_plateau = side_plateau
    end
    if autozero_case
      if side_offset > 0.5
        echo "amp_ac: $label, side $side: the loop is $&side_offset deg off a multiple of 180 deg at 10 Hz"
        let off_axis = off_axis + 1
      end
    else
      if side_offset > 10
        echo "amp_ac: $label, side $side: the loop is $&side_offset deg off a multiple of 180 deg at 10 Hz"
        let off_axis = off_axis + 1
      end
      if side_plateau > 0.5
        echo "amp_ac: $label, side $side: the loop comes no closer than $&side_plateau deg to a multiple of 180 deg below 10 kHz"
        let off_axis = off_axis + 1
      end
    end

    * PHASE MARGIN AND CROSSOVER
    let crossover_{$label}_$side = {$results}.sentinel
    let phase_at_crossover_{$label}_$side = {$results}.sentinel
    meas ac crossover_{$label}_$side when gain_db = 0 fall = 1 > /dev/null
    meas ac phase_at_crossover_{$label}_$side find relative at = crossover_{$label}_$side > /dev/null
    let failed = failed + (crossover_{$label}_$side >= {$results}.sentinel)
    let failed = failed + (phase_at_crossover_{$label}_$side >= {$results}.sentinel)
    let side_pm = 180 + phase_at_crossover_{$label}_$side
    let side_crossover = crossover_{$label}_$side
    if side_pm < pm
      let pm = side_pm
    end
    if side_crossover > crossover
      let crossover = side_crossover
    end

    * GAIN MARGIN IN AUTO-ZERO
    * The gain where the phase has turned by 180 deg
    if autozero_case
      let turn_{$label}_$side = {$results}.sentinel
      let gain_at_turn_{$label}_$side = {$results}.sentinel
      meas ac turn_{$label}_$side when relative = -180 fall = 1 > /dev/null
      meas ac gain_at_turn_{$label}_$side find gain_db at = turn_{$label}_$side > /dev/null
      let failed = failed + (turn_{$label}_$side >= {$results}.sentinel)
      let failed = failed + (gain_at_turn_{$label}_$side >= {$results}.sentinel)
      let side_gm = -gain_at_turn_{$label}_$side
      if side_gm < gm
        let gm = side_gm
      end
    end
  end

  * The worse side of each case
  setplot $results
  let missing = missing + {$current_run}.failed
  let off_axis = off_axis + {$current_run}.off_axis
  let pm_$label = {$current_run}.pm
  let crossover_$label = {$current_run}.crossover
  let gm_$label = {$current_run}.gm
  let case_pm = pm_$label
  let case_offset = {$current_run}.offset_10hz
  let case_plateau = {$current_run}.offset_plateau
  if case < 6
    if case_pm < pm_amplify_deg
      let pm_amplify_deg = case_pm
    end
    if case_offset > amplify_offset_10hz_deg
      let amplify_offset_10hz_deg = case_offset
    end
    if case_plateau > amplify_offset_plateau_deg
      let amplify_offset_plateau_deg = case_plateau
    end
  else
    if case_offset > autozero_offset_10hz_deg
      let autozero_offset_10hz_deg = case_offset
    end
  end
  destroy $voltage_run $current_run
  let case = case + 1
end

setplot $results
if off_axis > 0
  echo "amp_ac: $&off_axis loop gains are off the real axis at low frequency"
  quit 1
end
if missing > 0
  echo "amp_ac: $&missing measures failed"
  quit 1
end

* FIGURES
* The auto-zero figure is the worse of the differential and common mode. Each mode's margin, crossover and gain
* margin are those of its worse side, and the offsets are the worst distances from the reference multiple.
let pm_autozero_deg = pm_autozero_dm
if pm_autozero_cm < pm_autozero_deg
  let pm_autozero_deg = pm_autozero_cm
end
let pm_autozero_dm_deg = pm_autozero_dm
let pm_autozero_cm_deg = pm_autozero_cm
let crossover_autozero_dm_mhz = crossover_autozero_dm / 1e6
let crossover_autozero_cm_mhz = crossover_autozero_cm / 1e6
let gain_margin_autozero_dm_db = gm_autozero_dm
let gain_margin_autozero_cm_db = gm_autozero_cm
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "pm_autozero_deg = $&pm_autozero_deg"
echo "pm_autozero_dm_deg = $&pm_autozero_dm_deg"
echo "pm_autozero_cm_deg = $&pm_autozero_cm_deg"
echo "crossover_autozero_dm_mhz = $&crossover_autozero_dm_mhz"
echo "crossover_autozero_cm_mhz = $&crossover_autozero_cm_mhz"
echo "gain_margin_autozero_dm_db = $&gain_margin_autozero_dm_db"
echo "gain_margin_autozero_cm_db = $&gain_margin_autozero_cm_db"
echo "autozero_offset_10hz_deg = $&autozero_offset_10hz_deg"
echo "amplify_offset_10hz_deg = $&amplify_offset_10hz_deg"
echo "amplify_offset_plateau_deg = $&amplify_offset_plateau_deg"
quit
.endc
.end
