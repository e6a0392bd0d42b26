Residue amplifier settling and gain with clkgen's phases and stage 2 loading all of amplify
.include blocks/resamp.sp

* Each conversion here is 20 clock periods long: the control's ten clocks, with the clock held low for ten
* periods after the falling edge at 8.5T. The control has no edge to act on in that pause, so every phase but
* stage 2's keeps the sequence of the RTL, and the amplifier goes on amplifying until the edge at 19T (the
* control's 9T).
* Its value at 18.5T is then the settled reference for the same step.
.param tclk={1/fclk}
.param tconv={20*tclk}
.param trise=0.2n
.param tedge=0.1n
.csparam tstop={5*tconv}
.csparam tclk={tclk}
.csparam tconv={tconv}

* In the channel the control's outputs start to move 1.15 to 1.2 ns after the start of each CLK edge at typical:
* CKL crosses the input bridge's threshold 0.3 to 0.35 ns after it, then come 50 ps in the bridge and 0.8 ns
* in d_cosim. Their bridges ramp in 0.1 ns.
.param tctl=1.15n
.func edge(c) {c*tclk+tctl}

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFPIN 0 {refp}
VREFN REFNIN 0 {refn}
RREFP REFPIN REFP 0.5
RREFN REFNIN REFN 0.5
IBIAS VDD IBIAS {ibias}
xbias IBIAS REFP REFN VCM NBIAS VDD 0 bias

* CLOCK AND BOOSTED RAIL
VCLK CLKSRC 0 pwl(0 0 {trise} {vdd} {0.5*tclk} {vdd} {0.5*tclk+trise} 0
+ {1*tclk} 0 {1*tclk+trise} {vdd} {1.5*tclk} {vdd} {1.5*tclk+trise} 0
+ {2*tclk} 0 {2*tclk+trise} {vdd} {2.5*tclk} {vdd} {2.5*tclk+trise} 0
+ {3*tclk} 0 {3*tclk+trise} {vdd} {3.5*tclk} {vdd} {3.5*tclk+trise} 0
+ {4*tclk} 0 {4*tclk+trise} {vdd} {4.5*tclk} {vdd} {4.5*tclk+trise} 0
+ {5*tclk} 0 {5*tclk+trise} {vdd} {5.5*tclk} {vdd} {5.5*tclk+trise} 0
+ {6*tclk} 0 {6*tclk+trise} {vdd} {6.5*tclk} {vdd} {6.5*tclk+trise} 0
+ {7*tclk} 0 {7*tclk+trise} {vdd} {7.5*tclk} {vdd} {7.5*tclk+trise} 0
+ {8*tclk} 0 {8*tclk+trise} {vdd} {8.5*tclk} {vdd} {8.5*tclk+trise} 0
+ {19*tclk} 0 {19*tclk+trise} {vdd} {19.5*tclk} {vdd} {19.5*tclk+trise} 0
+ {tconv} 0) r=0
RCLK CLKSRC CLK 50
xboost CLK VDD VB 0 boost

* CONTROL OUTPUTS
* One conversion of each control bit, repeated. Above1 is taken as 1, so only the stage-1 UP hold moves.
VAZI AZI 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(19)} 0 {edge(19)+tedge} {vdd} {tconv} {vdd}) r=0
VCNI CNI 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(19)} 0 {edge(19)+tedge} {vdd} {tconv} {vdd}) r=0
VBYP1 BYP1 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(19)} 0 {edge(19)+tedge} {vdd} {tconv} {vdd}) r=0
VJNI JNI 0 pwl(0 0 {edge(0)} 0 {edge(0)+tedge} {vdd} {edge(19)} {vdd} {edge(19)+tedge} 0 {tconv} 0) r=0
VEN1 EN1 0 pwl(0 0 {edge(2)} 0 {edge(2)+tedge} {vdd} {edge(19)} {vdd} {edge(19)+tedge} 0 {tconv} 0) r=0
VTR1 TR1 0 pwl(0 0 {edge(0.5)} 0 {edge(0.5)+tedge} {vdd} {edge(2)} {vdd} {edge(2)+tedge} 0 {tconv} 0) r=0
VHL1D HL1D 0 0

* Stage 2 tracks from the start of amplify to its 8T sample, not from 5.5T as in the channel, so that its
* sampling network loads the whole step. Joining at 5.5T would kick the outputs by an amount set by stage 2's
* previous search, which is no part of the amplifier's settling. Its strobes are off while it tracks and its
* hold gates are left out, so BP2 keeps the 8T sample until the next amplify.
VTR2 TR2 0 pwl(0 0 {edge(0)} 0 {edge(0)+tedge} {vdd} {edge(8)} {vdd} {edge(8)+tedge} 0 {tconv} 0) r=0
VEN2 EN2 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(8)} 0 {edge(8)+tedge} {vdd} {tconv} {vdd}) r=0
VHL2U HL2U 0 0
VHL2D HL2D 0 0

* Stage-1 hold: set on every rising edge from 2T, cleared on the falling edges, and kept through clock 9.
VHL1U HL1U 0 pwl(0 {vdd} {edge(0.5)} {vdd} {edge(0.5)+tedge} 0
+ {edge(2)} 0 {edge(2)+tedge} {vdd} {edge(2.5)} {vdd} {edge(2.5)+tedge} 0
+ {edge(3)} 0 {edge(3)+tedge} {vdd} {edge(3.5)} {vdd} {edge(3.5)+tedge} 0
+ {edge(4)} 0 {edge(4)+tedge} {vdd} {edge(4.5)} {vdd} {edge(4.5)+tedge} 0
+ {edge(5)} 0 {edge(5)+tedge} {vdd} {edge(5.5)} {vdd} {edge(5.5)+tedge} 0
+ {edge(6)} 0 {edge(6)+tedge} {vdd} {edge(6.5)} {vdd} {edge(6.5)+tedge} 0
+ {edge(7)} 0 {edge(7)+tedge} {vdd} {edge(7.5)} {vdd} {edge(7.5)+tedge} 0
+ {edge(8)} 0 {edge(8)+tedge} {vdd} {edge(8.5)} {vdd} {edge(8.5)+tedge} 0
+ {edge(19)} 0 {edge(19)+tedge} {vdd} {tconv} {vdd}) r=0

* PHASES
xclk CLK EN1 EN2 HL1U HL1D BYP1 HL2U HL2D TR1 TR2 AZI CNI JNI CKL STRB1 STRB2 H1U H1D H2U H2D
+ TRK1 TRK2 AZ CONN JOIN VDD 0 clkgen

* STAGE 1
* The top-plate half of th on each side: C_H and the VCM switch behind its own level shifter. BP1 follows the
* input from 1T to the 2T sample and takes the residue tap at 3T. In conversions 1 and 3 the tap is the input
* plus or minus 25 mV a side, so the outputs go to 1.3 V and 0.5 V with the sign swapped. The stage-1
* comparator sits on TOP1 as in the loop, because its input takes part in the charge sharing that sets the gain.
* Each measured residue follows a zero residue. Stage 2 joins the outputs here at 0T, while the auto-zero and
* far-plate switches are still opening, and its sample of the previous output kicks the summing nodes through
* them. After an output of the same sign the gain read 4% lower at fast_hot. In the channel stage 2 joins at
* 5.5T, when both switches are open.
VBPP BPPDRV 0 pwl(0 0.9
+ {tconv+tclk} 0.9 {tconv+tclk+1n} 1.1 {tconv+3*tclk} 1.1 {tconv+3*tclk+1n} 1.125
+ {2*tconv+tclk} 1.125 {2*tconv+tclk+1n} 0.9
+ {3*tconv+tclk} 0.9 {3*tconv+tclk+1n} 0.6 {3*tconv+3*tclk} 0.6 {3*tconv+3*tclk+1n} 0.575
+ {4*tconv+tclk} 0.575 {4*tconv+tclk+1n} 0.9)
VBPN BPNDRV 0 pwl(0 0.9
+ {tconv+tclk} 0.9 {tconv+tclk+1n} 0.7 {tconv+3*tclk} 0.7 {tconv+3*tclk+1n} 0.675
+ {2*tconv+tclk} 0.675 {2*tconv+tclk+1n} 0.9
+ {3*tconv+tclk} 0.9 {3*tconv+tclk+1n} 1.2 {3*tconv+3*tclk} 1.2 {3*tconv+3*tclk+1n} 1.225
+ {4*tconv+tclk} 1.225 {4*tconv+tclk+1n} 0.9)
XRBPP BPPDRV BP1P 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XRBPN BPNDRV BP1N 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XCHP TOP1P BP1P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93
XCHN TOP1N BP1N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93
xshifttrk1p TRK1 GATETRK1P VDD VB 0 lvlshift
xshifttrk1n TRK1 GATETRK1N VDD VB 0 lvlshift
XMVCMP TOP1P GATETRK1P VCM 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XMVCMN TOP1N GATETRK1N VCM 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
xcmp1 TOP1P TOP1N STRB1 DP1 DN1 0 0 0 0 0 0 VDD 0 comparator
xcmp1sp DP1 OUTP1 VDD VB 0 lvlshift
xcmp1sn DN1 OUTN1 VDD VB 0 lvlshift

* AMPLIFIER AND STAGE 2
* AOUTP feeds the N side of stage 2, as in the channel.
xamp TOP1P TOP1N AOUTP AOUTN AZ CONN JOIN VCM NBIAS VDD VB 0 resamp
xsh2p AOUTN TOP2P BP2P TRK2 VCM VDD VB 0 sh2
xsh2n AOUTP TOP2N BP2N TRK2 VCM VDD VB 0 sh2

* WIRE LOADS
* As in the channel's floorplan. TOP1 also carries th's top-plate strap. The loop's TOP wire lies inside the
* comparator's extraction, so it is not counted again here.
CTOP1P TOP1P 0 38.0f ; 160 um x 0.19 fF/um, 7.6 fF strap
CTOP1N TOP1N 0 38.0f
CAOUTP AOUTP 0 76f ; 400 um x 0.19 fF/um
CAOUTN AOUTN 0 76f
CTOP2P TOP2P 0 22.8f ; 120 um x 0.19 fF/um
CTOP2N TOP2N 0 22.8f
CBP2P BP2P 0 47.5f ; 250 um x 0.19 fF/um
CBP2N BP2N 0 39.9f ; 210 um x 0.19 fF/um
CVCM VCM 0 129f ; 680 um x 0.19 fF/um
CNBIAS NBIAS 0 26.6f ; 140 um x 0.19 fF/um

.control
set num_threads=1
option klu
* Without an XSPICE device ngspice keeps trtol at 7. At slow_hot the strobe ICG's latch then
* flipped within one 1 ns step as its clock rose after the clock pause, and a stray strobe
* kicked the top plates in auto-zero. 3 is the configuration's trtol for XSPICE decks.
option trtol=3
save v(AOUTP) v(AOUTN) v(BP1P) v(BP1N)
tran 1n $&tstop

* MEASURES
* Conversions 0 and 1 start VB, which rises only while the clock runs. Conversions 2 and 4 are measured, each
* after an output of zero. Every value starts as a
* sentinel, because a failed measure keeps the old one.
let sentinel = 1e30
let missing = 0
let settle_worst = 0
let gain_worst = 0
foreach conversion 2 4
  let amplify = $conversion * tconv
  let t_before = amplify - 1.5*tclk
  let t_start = amplify - 1n
  let t_early = amplify + 300n
  let t_final = amplify + 18.5*tclk
  let t_sample = amplify + 8*tclk
  let t_input = amplify - tconv + 2*tclk

  foreach side p n
    let before$side$conversion = sentinel
    let start$side$conversion = sentinel
    let early$side$conversion = sentinel
    let final$side$conversion = sentinel
    let sample$side$conversion = sentinel
    let input$side$conversion = sentinel
    let tap$side$conversion = sentinel
    meas tran before$side$conversion find v(aout$side) at=$&t_before > /dev/null
    meas tran start$side$conversion find v(aout$side) at=$&t_start > /dev/null
    meas tran early$side$conversion find v(aout$side) at=$&t_early > /dev/null
    meas tran final$side$conversion find v(aout$side) at=$&t_final > /dev/null
    meas tran sample$side$conversion find v(aout$side) at=$&t_sample > /dev/null
    meas tran input$side$conversion find v(bp1$side) at=$&t_input > /dev/null
    meas tran tap$side$conversion find v(bp1$side) at=$&amplify > /dev/null
    let missing = missing + (before$side$conversion >= sentinel) + (start$side$conversion >= sentinel)
    let missing = missing + (early$side$conversion >= sentinel) + (final$side$conversion >= sentinel)
    let missing = missing + (sample$side$conversion >= sentinel) + (input$side$conversion >= sentinel)
    let missing = missing + (tap$side$conversion >= sentinel)

    * settling, from the auto-zero level to the value at 18.5T
    let settle = abs(early$side$conversion - final$side$conversion)
    let settle = settle / abs(final$side$conversion - start$side$conversion)
    let settle_pct = 100 * settle
    echo "conversion $conversion, aout$side: settling error $&settle_pct %"
    if settle > settle_worst
      let settle_worst = settle
    end
  end

  * GAIN
  * The residue is the differential step of BP1 from the 2T sample to the end of auto-zero, the tap minus the
  * input as the stimulus sets it. The decode weighs stage 1 by exactly 16, so the output at 8T, when stage 2
  * samples, is compared with 16 times the residue. C_in/C_f is 21, and in clock 9 the residue on C_H (93 units)
  * shares its charge with C_in and about 5.7 units on TOP1: 21 * 93/(93 + 21 + 5.7) is 16.3, and the op-amp's
  * finite gain takes 1.4 to 2.1 % off that over the corners. The output before auto-zero is printed beside it,
  * since a carried residue follows it.
  let residue = (tapp$conversion - tapn$conversion) - (inputp$conversion - inputn$conversion)
  let previous = beforep$conversion - beforen$conversion
  let output = samplep$conversion - samplen$conversion
  let gain = output / residue
  let gain_error = gain/16 - 1
  echo "conversion $conversion: residue $&residue V, output before auto-zero $&previous V, output at 8T $&output V, gain $&gain"
  if abs(gain_error) > abs(gain_worst)
    let gain_worst = gain_error
  end
end

if missing > 0
  echo "amp: $&missing measures failed"
  quit 1
end

* FIGURES
* The gain error keeps its sign, from the conversion farthest from 16.
let settle_error_pct = 100 * settle_worst
let gain_error_pct = 100 * gain_worst
echo "settle_error_pct = $&settle_error_pct"
echo "gain_error_pct = $&gain_error_pct"
quit
.endc
.end
