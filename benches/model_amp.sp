Outstep residue amplifier, one residue step for the channel model
.include $ROOT/blocks/resamp.sp

* The channel's phases for one conversion that samples, holds and auto-zeroes, followed by one that
* amplifies. In the second the clock is held low after 8.5T, as in the amp bench, so the amplifier goes on
* amplifying to 10.5T, where its output is the settled reference. VB starts at twice VDD in place of the
* pump's start-up.
.param tclk={1/fclk}
.param trise=0.2n
.param tedge=0.1n
.param tctl=1.15n
.func edge(c) {c*tclk+tctl}
.csparam tclk={tclk}
.csparam amplify={10*tclk}
.csparam tstop={20.5*tclk}
.csparam half={vdd/2}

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
+ {9*tclk} 0 {9*tclk+trise} {vdd} {9.5*tclk} {vdd} {9.5*tclk+trise} 0
+ {10*tclk} 0 {10*tclk+trise} {vdd} {10.5*tclk} {vdd} {10.5*tclk+trise} 0
+ {11*tclk} 0 {11*tclk+trise} {vdd} {11.5*tclk} {vdd} {11.5*tclk+trise} 0
+ {12*tclk} 0 {12*tclk+trise} {vdd} {12.5*tclk} {vdd} {12.5*tclk+trise} 0
+ {13*tclk} 0 {13*tclk+trise} {vdd} {13.5*tclk} {vdd} {13.5*tclk+trise} 0
+ {14*tclk} 0 {14*tclk+trise} {vdd} {14.5*tclk} {vdd} {14.5*tclk+trise} 0
+ {15*tclk} 0 {15*tclk+trise} {vdd} {15.5*tclk} {vdd} {15.5*tclk+trise} 0
+ {16*tclk} 0 {16*tclk+trise} {vdd} {16.5*tclk} {vdd} {16.5*tclk+trise} 0
+ {17*tclk} 0 {17*tclk+trise} {vdd} {17.5*tclk} {vdd} {17.5*tclk+trise} 0
+ {18*tclk} 0 {18*tclk+trise} {vdd} {18.5*tclk} {vdd} {18.5*tclk+trise} 0)
RCLK CLKSRC CLK 50
xboost CLK VDD VB 0 boost
.ic v(vb)={2*vdd}

* CONTROL OUTPUTS
* The control's bits as in the channel, for clocks 0 to 9 and then 10 to 18. The stage-1 hold gates are not in
* this deck, so their latches stay low. Stage 1 tracks from the start, so the operating point puts TOP1 and,
* through CONN, the far plates of C_in at VCM, where a running channel keeps them. From a floating start the
* far plates sat near ground, and the charge sharing of the first conversion gave another gain.
VAZI AZI 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(9)} 0 {edge(9)+tedge} {vdd} {edge(10)} {vdd} {edge(10)+tedge} 0)
VCNI CNI 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(9)} 0 {edge(9)+tedge} {vdd} {edge(10)} {vdd} {edge(10)+tedge} 0)
VBYP1 BYP1 0 pwl(0 {vdd} {edge(0)} {vdd} {edge(0)+tedge} 0 {edge(9)} 0 {edge(9)+tedge} {vdd} {edge(10)} {vdd} {edge(10)+tedge} 0)
VJNI JNI 0 pwl(0 0 {edge(0)} 0 {edge(0)+tedge} {vdd} {edge(9)} {vdd} {edge(9)+tedge} 0 {edge(10)} 0 {edge(10)+tedge} {vdd})
VEN1 EN1 0 pwl(0 0 {edge(2)} 0 {edge(2)+tedge} {vdd} {edge(9)} {vdd} {edge(9)+tedge} 0 {edge(12)} 0 {edge(12)+tedge} {vdd})
VEN2 EN2 0 pwl(0 {vdd} {edge(5)} {vdd} {edge(5)+tedge} 0 {edge(8)} 0 {edge(8)+tedge} {vdd}
+ {edge(15)} {vdd} {edge(15)+tedge} 0 {edge(18)} 0 {edge(18)+tedge} {vdd})
VTR1 TR1 0 pwl(0 {vdd} {edge(2)} {vdd} {edge(2)+tedge} 0
+ {edge(10.5)} 0 {edge(10.5)+tedge} {vdd} {edge(12)} {vdd} {edge(12)+tedge} 0)
VTR2 TR2 0 pwl(0 0 {edge(5.5)} 0 {edge(5.5)+tedge} {vdd} {edge(8)} {vdd} {edge(8)+tedge} 0
+ {edge(15.5)} 0 {edge(15.5)+tedge} {vdd} {edge(18)} {vdd} {edge(18)+tedge} 0)
VHL1U HL1U 0 0
VHL1D HL1D 0 0
VHL2D HL2D 0 0

* Stage-2 hold: set on the rising edges from 8T to 4T of the next conversion, cleared on every falling edge.
VHL2U HL2U 0 pwl(0 0
+ {edge(0)} 0 {edge(0)+tedge} {vdd} {edge(0.5)} {vdd} {edge(0.5)+tedge} 0
+ {edge(1)} 0 {edge(1)+tedge} {vdd} {edge(1.5)} {vdd} {edge(1.5)+tedge} 0
+ {edge(2)} 0 {edge(2)+tedge} {vdd} {edge(2.5)} {vdd} {edge(2.5)+tedge} 0
+ {edge(3)} 0 {edge(3)+tedge} {vdd} {edge(3.5)} {vdd} {edge(3.5)+tedge} 0
+ {edge(4)} 0 {edge(4)+tedge} {vdd} {edge(4.5)} {vdd} {edge(4.5)+tedge} 0
+ {edge(8)} 0 {edge(8)+tedge} {vdd} {edge(8.5)} {vdd} {edge(8.5)+tedge} 0
+ {edge(9)} 0 {edge(9)+tedge} {vdd} {edge(9.5)} {vdd} {edge(9.5)+tedge} 0
+ {edge(10)} 0 {edge(10)+tedge} {vdd} {edge(10.5)} {vdd} {edge(10.5)+tedge} 0
+ {edge(11)} 0 {edge(11)+tedge} {vdd} {edge(11.5)} {vdd} {edge(11.5)+tedge} 0
+ {edge(12)} 0 {edge(12)+tedge} {vdd} {edge(12.5)} {vdd} {edge(12.5)+tedge} 0
+ {edge(13)} 0 {edge(13)+tedge} {vdd} {edge(13.5)} {vdd} {edge(13.5)+tedge} 0
+ {edge(14)} 0 {edge(14)+tedge} {vdd} {edge(14.5)} {vdd} {edge(14.5)+tedge} 0
+ {edge(18)} 0 {edge(18)+tedge} {vdd} {edge(18.5)} {vdd} {edge(18.5)+tedge} 0)

* PHASES
xclk CLK EN1 EN2 HL1U HL1D BYP1 HL2U HL2D TR1 TR2 AZI CNI JNI CKL STRB1 STRB2 H1U H1D H2U H2D
+ TRK1 TRK2 AZ CONN JOIN VDD 0 clkgen

* STAGE 1
* The stimulus of the amp bench's conversion 1: BP1 follows an input of 0.4 V differential from 1T to the 2T
* sample, and the residue tap 25 mV a side above it is put on at 3T.
VBPP BPPDRV 0 pwl(0 0.9 {tclk} 0.9 {tclk+1n} 1.1 {3*tclk} 1.1 {3*tclk+1n} 1.125)
VBPN BPNDRV 0 pwl(0 0.9 {tclk} 0.9 {tclk+1n} 0.7 {3*tclk} 0.7 {3*tclk+1n} 0.675)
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
xamp TOP1P TOP1N AOUTP AOUTN AZ CONN JOIN VCM NBIAS VDD VB 0 resamp
xsh2p AOUTN TOP2P BP2P TRK2 VCM VDD VB 0 sh2
xsh2n AOUTP TOP2N BP2N TRK2 VCM VDD VB 0 sh2

* WIRE LOADS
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

* STAGE-2 TAPS
* The first conversion amplifies nothing, so the stage-2 hold puts mid-scale on BP2.
VUP2 UP2SRC 0 0.9
XRUP2N UP2SRC UP2N 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XRUP2P UP2SRC UP2P 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
xshifthold2 H2U GATEHOLD2 VDD VB 0 lvlshift
XMHOLD2N BP2N GATEHOLD2 UP2N 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHOLD2P BP2P GATEHOLD2 UP2P 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

.control
set num_threads=1
option klu
* Without an XSPICE device ngspice keeps trtol at 7. At slow_hot the strobe ICG's latch then
* flipped within one 1 ns step as its clock rose after the clock pause, and a stray strobe
* kicked the top plates in auto-zero. 3 is the configuration's trtol for XSPICE decks.
option trtol=3
save v(AOUTP) v(AOUTN) v(BP1P) v(BP1N) v(AZ) v(TRK2) v(VB)
tran 1n $&tstop

* MEASURES
* A failed measure keeps its old value, so each starts at a sentinel that the script rejects.
let t_input = 2*tclk
let t_sample = amplify + 8*tclk
let t_late = tstop - 0.1*tclk
let input_p = 1e30
let input_n = 1e30
let tap_p = 1e30
let tap_n = 1e30
let sample_p = 1e30
let sample_n = 1e30
let late_p = 1e30
let late_n = 1e30
let az_fall = 1e30
let trk2_rise = 1e30
let trk2_fall = 1e30
let kick_p = 1e30
let kick_n = 1e30
let held_p = 1e30
let held_n = 1e30
let boost = 1e30
meas tran input_p find v(bp1p) at=$&t_input
meas tran input_n find v(bp1n) at=$&t_input
meas tran tap_p find v(bp1p) at=$&amplify
meas tran tap_n find v(bp1n) at=$&amplify
meas tran sample_p find v(aoutp) at=$&t_sample
meas tran sample_n find v(aoutn) at=$&t_sample
meas tran late_p find v(aoutp) at=$&t_late
meas tran late_n find v(aoutn) at=$&t_late
meas tran boost find v(vb) at=$&amplify
meas tran az_fall when v(az)=$&half fall=1 from=$&amplify
meas tran trk2_rise when v(trk2)=$&half rise=1 from=$&amplify
meas tran trk2_fall when v(trk2)=$&half fall=1 from=$&amplify
let t_kick = trk2_rise
let t_held = trk2_fall
meas tran kick_p find v(aoutp) at=$&t_kick
meas tran kick_n find v(aoutn) at=$&t_kick
meas tran held_p find v(aoutp) at=$&t_held
meas tran held_n find v(aoutn) at=$&t_held
echo "amp_input = $&input_p $&input_n"
echo "amp_tap = $&tap_p $&tap_n"
echo "amp_sample = $&sample_p $&sample_n"
echo "amp_kick = $&kick_p $&kick_n"
echo "amp_held = $&held_p $&held_n"
echo "amp_late = $&late_p $&late_n"
echo "amp_times = $&az_fall $&trk2_rise $&trk2_fall"
echo "amp_boost = $&boost"
quit
.endc
.end
