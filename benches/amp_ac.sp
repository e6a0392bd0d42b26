Residue amplifier loop gain in amplify and auto-zero
.include blocks/resamp.sp

* SUPPLIES AND REFERENCES
* The boosted rail is a DC source here because the pump needs a running clock. 1.95 VDD is its loaded level.
VDD VDD 0 {vdd}
VB VB 0 {1.95*vdd}
.csparam logic_high={vdd}
VREFP REFPIN 0 {refp}
VREFN REFNIN 0 {refn}
RREFP REFPIN REFP 0.5
RREFN REFNIN REFN 0.5
IBIAS VDD IBIAS {ibias}
xbias IBIAS REFP REFN VCM NBIAS VDD 0 bias

* STATIC PHASES
VAZ AZSRC 0 0
VCONN CONNSRC 0 0
VJOIN JOINSRC 0 {vdd}
VTRK TRKSRC 0 {vdd}
xbufaz AZSRC 0 0 VDD VDD AZ sky130_fd_sc_hd__buf_2
xbufconn CONNSRC 0 0 VDD VDD CONN sky130_fd_sc_hd__buf_2
xbufjoin JOINSRC 0 0 VDD VDD JOIN sky130_fd_sc_hd__buf_2
xbuftrk TRKSRC 0 0 VDD VDD TRK sky130_fd_sc_hd__buf_2

* STAGE-1 HOLD CAPACITORS
VBPP BPPSRC 0 0.9
VBPN BPNSRC 0 0.9
XRTAPP BPPSRC BP1P 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XRTAPN BPNSRC BP1N 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XCHP TOPP BP1P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53
XCHN TOPN BP1N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53

* AMPLIFIER WITH THE LOOP BROKEN AT EACH OP-AMP OUTPUT
xcore TOPP TOPN XP XN AOUTP AOUTN FARP FARN AZ CONN JOIN VDD VB 0 resamp_core
xampp XP VCM OUTP NBIAS VDD 0 opamp
xampn XN VCM OUTN NBIAS VDD 0 opamp
VINJP AOUTP OUTP dc 0 ac 0
VINJN AOUTN OUTN dc 0 ac 0
IINJP 0 AOUTP dc 0 ac 0
IINJN 0 AOUTN dc 0 ac 0

* STAGE-2 LOAD, TRACKING
xsh2n AOUTP TOP2N BP2N TRK VCM VDD VB 0 sh2
xsh2p AOUTN TOP2P BP2P TRK VCM VDD VB 0 sh2

* TOP-PLATE AND OUTPUT LOADS
* The stage-1 comparator in reset, and the channel's wire loads with th's strap
xcmp1 TOPP TOPN 0 CMPDP CMPDN 0 0 0 0 0 0 VDD 0 comparator
xcmp1sp CMPDP CMPOUTP VDD VB 0 lvlshift
xcmp1sn CMPDN CMPOUTN VDD VB 0 lvlshift
CTOPP TOPP 0 36.1f ; 160 um x 0.19 fF/um, 5.7 fF strap
CTOPN TOPN 0 36.1f
CAOUTP AOUTP 0 76f ; 400 um x 0.19 fF/um
CAOUTN AOUTN 0 76f

* DC PATHS
* The summing and far-plate nodes hold charge in amplify and have no DC path. These inductors set their operating
* point (outputs at VCM plus the level source) and are open at the loop crossover.
VLEVELP AOUTP DCP 0
VLEVELN AOUTN DCN 0
LDCP DCP XP 1e12
LDCN DCN XN 1e12
LFARP FARP VCM 1e12
LFARN FARN VCM 1e12
LTOPP TOPP VCM 1e12
LTOPN TOPN VCM 1e12

.control
set num_threads=1
let pm_amplify = vector(6) * 0
let pm_autozero = 0
let index = 0
set results = $curplot

* AMPLIFY, DIFFERENTIAL AND COMMON MODE, OUTPUTS AT 0.5 V, VCM AND 1.3 V
foreach level -0.4 0 0.4
  alter VLEVELP dc = $level
  alter VLEVELN dc = $level
  foreach sign -1 1
    let injection_phase = 90 - 90 * $sign
    alter IINJP acmag = 0
    alter IINJN acmag = 0
    alter VINJP acmag = 1
    alter VINJN acmag = 1
    alter VINJN acphase = $&injection_phase
    ac dec 40 10k 2g
    let tv = -v(OUTP) / v(AOUTP)
    set voltage_run = $curplot
    alter VINJP acmag = 0
    alter VINJN acmag = 0
    alter IINJP acmag = 1
    alter IINJN acmag = 1
    alter IINJN acphase = $&injection_phase
    ac dec 40 10k 2g
    let ireturn = i(VINJP)
    let ti = ireturn / (1 - ireturn)
    let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
    let gain_db = db(loop)
    let phase = 180 / pi * cph(loop)
    meas ac crossover when gain_db = 0 fall = 1 > /dev/null
    meas ac phase_at_crossover find phase at = crossover > /dev/null
    meas ac phase_low find phase at = 1e4 > /dev/null
    let {$results}.pm_amplify[{$results}.index] = 180 + phase_at_crossover - phase_low
    let {$results}.index = {$results}.index + 1
  end
end

* AUTO-ZERO, UNITY FEEDBACK
alter VLEVELP dc = 0
alter VLEVELN dc = 0
alter VAZ dc = $&logic_high
alter VCONN dc = $&logic_high
alter VJOIN dc = 0
alter VTRK dc = 0
alter IINJP acmag = 0
alter IINJN acmag = 0
alter VINJP acmag = 1
alter VINJN acmag = 1
alter VINJN acphase = 0
ac dec 40 10k 2g
let tv = -v(OUTP) / v(AOUTP)
set voltage_run = $curplot
alter VINJP acmag = 0
alter VINJN acmag = 0
alter IINJP acmag = 1
alter IINJN acmag = 1
alter IINJN acphase = 0
ac dec 40 10k 2g
let ireturn = i(VINJP)
let ti = ireturn / (1 - ireturn)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when gain_db = 0 fall = 1 > /dev/null
meas ac phase_at_crossover find phase at = crossover > /dev/null
meas ac phase_low find phase at = 1e4 > /dev/null
let {$results}.pm_autozero = 180 + phase_at_crossover - phase_low

setplot $results
let pm_amplify_deg = vecmin(pm_amplify)
let pm_autozero_deg = pm_autozero
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "pm_autozero_deg = $&pm_autozero_deg"
.endc
.end
