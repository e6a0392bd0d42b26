Residue amplifier settling with stage 2 as load
.include blocks/resamp.sp

* Each conversion here is 20 clocks long. Amplify and stage-2 tracking keep their normal times (0T to 8T, 5.5T to 8T),
* and the amplifier then goes on amplifying until 18.5T, so the value there is the settled reference for the same step.
.param tclk={1/fclk}
.param tconv={20*tclk}
.param trise=0.2n
.csparam tstop={5*tconv}

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VREFP REFPIN 0 {refp}
VREFN REFNIN 0 {refn}
RREFP REFPIN REFP 0.5
RREFN REFNIN REFN 0.5
IBIAS VDD IBIAS {ibias}
xbias IBIAS REFP REFN VCM NBIAS VDD 0 bias

* CLOCK AND BOOSTED RAIL
VCLK CLKSRC 0 pulse(0 {vdd} 0 {trise} {trise} {tclk/2-trise} {tclk})
xclkbuf CLKSRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
xboost CLK VDD VB 0 boost

* PHASES
* At 19T the join switch opens first, then the far-plate and auto-zero switches close.
* At 20T (0T of the next conversion) auto-zero opens, then far-plate, then the join switch closes.
VAZ AZSRC 0 pulse(0 {vdd} {19*tclk+0.5n} {trise} {trise} {tclk-0.5n-trise} {tconv})
VCONN CONNSRC 0 pulse(0 {vdd} {19*tclk+0.5n} {trise} {trise} {tclk-trise} {tconv})
VJOIN JOINSRC 0 pulse({vdd} 0 {19*tclk} {trise} {trise} {tclk+1n-trise} {tconv})
VTRK TRKSRC 0 pulse(0 {vdd} {5.5*tclk} {trise} {trise} {2.5*tclk-trise} {tconv})
VTRK1 TRK1SRC 0 pulse(0 {vdd} {0.5*tclk} {trise} {trise} {1.5*tclk-trise} {tconv})
xbufaz AZSRC 0 0 VDD VDD AZ sky130_fd_sc_hd__buf_2
xbufconn CONNSRC 0 0 VDD VDD CONN sky130_fd_sc_hd__buf_2
xbufjoin JOINSRC 0 0 VDD VDD JOIN sky130_fd_sc_hd__buf_2
xbuftrk TRKSRC 0 0 VDD VDD TRK sky130_fd_sc_hd__buf_2
xbuftrk1 TRK1SRC 0 0 VDD VDD TRK1 sky130_fd_sc_hd__buf_2
VHOLD2 HOLD2SRC 0 pulse(0 {vdd} {8*tclk+1n} {trise} {trise} {17.5*tclk-1.5n-trise} {tconv})
xbufhold2 HOLD2SRC 0 0 VDD VDD HOLD2 sky130_fd_sc_hd__buf_2

* STAGE-1 HOLD CAPACITORS
* BP1 follows the input from 0.5T to the 2T sample, then takes the residue tap. The residue set in one conversion is
* amplified in the next: +-25 mV a side takes the outputs to 1.3 V and 0.5 V, with the sign swapped each time.
* Conversion 0 starts without an auto-zero and conversion 1 inherits its stage-2 state, so neither is measured.
VBPP BPPDRV 0 pwl(0 0.9
+ {0.5*tclk} 0.9 {0.5*tclk+1n} 1.1
+ {2*tclk+1n} 1.1 {2*tclk+2n} 1.125
+ {tconv+0.5*tclk} 1.125 {tconv+0.5*tclk+1n} 0.6
+ {tconv+2*tclk+1n} 0.6 {tconv+2*tclk+2n} 0.575
+ {2*tconv+0.5*tclk} 0.575 {2*tconv+0.5*tclk+1n} 0.9
+ {2*tconv+2*tclk+1n} 0.9 {2*tconv+2*tclk+2n} 0.925
+ {3*tconv+0.5*tclk} 0.925 {3*tconv+0.5*tclk+1n} 1.3
+ {3*tconv+2*tclk+1n} 1.3 {3*tconv+2*tclk+2n} 1.275
+ {4*tconv+0.5*tclk} 1.275 {4*tconv+0.5*tclk+1n} 0.9
+ {4*tconv+2*tclk+1n} 0.9 {4*tconv+2*tclk+2n} 0.9)
VBPN BPNDRV 0 pwl(0 0.9
+ {0.5*tclk} 0.9 {0.5*tclk+1n} 0.7
+ {2*tclk+1n} 0.7 {2*tclk+2n} 0.675
+ {tconv+0.5*tclk} 0.675 {tconv+0.5*tclk+1n} 1.2
+ {tconv+2*tclk+1n} 1.2 {tconv+2*tclk+2n} 1.225
+ {2*tconv+0.5*tclk} 1.225 {2*tconv+0.5*tclk+1n} 0.9
+ {2*tconv+2*tclk+1n} 0.9 {2*tconv+2*tclk+2n} 0.875
+ {3*tconv+0.5*tclk} 0.875 {3*tconv+0.5*tclk+1n} 0.5
+ {3*tconv+2*tclk+1n} 0.5 {3*tconv+2*tclk+2n} 0.525
+ {4*tconv+0.5*tclk} 0.525 {4*tconv+0.5*tclk+1n} 0.9
+ {4*tconv+2*tclk+1n} 0.9 {4*tconv+2*tclk+2n} 0.9)
XRTAPP BPPDRV BP1P 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XRTAPN BPNDRV BP1N 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XCHP TOPP BP1P sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53
XCHN TOPN BP1N sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=53
xshifttrk1 TRK1 GATETRK1 VDD VB 0 lvlshift
XMVCMP TOPP GATETRK1 VCM 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMVCMN TOPN GATETRK1 VCM 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* AMPLIFIER AND STAGE-2 LOAD
xamp TOPP TOPN AOUTP AOUTN AZ CONN JOIN VCM NBIAS VDD VB 0 resamp
xsh2n AOUTP TOP2N BP2N TRK VCM VDD VB 0 sh2
xsh2p AOUTN TOP2P BP2P TRK VCM VDD VB 0 sh2

* STAGE-2 LADDER
* From 1 ns after the 8T sample until 0.5 ns before tracking, the stage-2 loop holds BP2 on a tap. The tap here is
* the ideal amplified residue, so TOP2 returns to VCM within a few mV as it does after a real stage-2 search.
VTAP2N TAP2NSRC 0 pwl(0 0.9
+ {1*tconv+8*tclk} 0.9 {1*tconv+8*tclk+1n} 1.3
+ {2*tconv+8*tclk} 1.3 {2*tconv+8*tclk+1n} 0.5
+ {3*tconv+8*tclk} 0.5 {3*tconv+8*tclk+1n} 1.3
+ {4*tconv+8*tclk} 1.3 {4*tconv+8*tclk+1n} 0.5)
VTAP2P TAP2PSRC 0 pwl(0 0.9
+ {1*tconv+8*tclk} 0.9 {1*tconv+8*tclk+1n} 0.5
+ {2*tconv+8*tclk} 0.5 {2*tconv+8*tclk+1n} 1.3
+ {3*tconv+8*tclk} 1.3 {3*tconv+8*tclk+1n} 0.5
+ {4*tconv+8*tclk} 0.5 {4*tconv+8*tclk+1n} 1.3)
XRTAP2N TAP2NSRC TAP2N 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
XRTAP2P TAP2PSRC TAP2P 0 sky130_fd_pr__res_high_po w=1.41 l=4.6
xshifthold2 HOLD2 GATEHOLD2 VDD VB 0 lvlshift
XMTAP2N TAP2N GATEHOLD2 BP2N 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMTAP2P TAP2P GATEHOLD2 BP2P 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11

* MEASUREMENTS
* Conversions 2 to 4 amplify the residues set in 1 to 3. Start is the auto-zero level, final is at 18.5T.
.csparam start2={2*tconv-1n} early2={2*tconv+300n} final2={2*tconv+18.5*tclk}
.csparam start3={3*tconv-1n} early3={3*tconv+300n} final3={3*tconv+18.5*tclk}
.csparam start4={4*tconv-1n} early4={4*tconv+300n} final4={4*tconv+18.5*tclk}

.control
set num_threads=1
save v(AOUTP) v(AOUTN)
tran 0.5n $&tstop
meas tran p2_start find v(AOUTP) at=$&start2 > /dev/null
meas tran p2_early find v(AOUTP) at=$&early2 > /dev/null
meas tran p2_final find v(AOUTP) at=$&final2 > /dev/null
meas tran n2_start find v(AOUTN) at=$&start2 > /dev/null
meas tran n2_early find v(AOUTN) at=$&early2 > /dev/null
meas tran n2_final find v(AOUTN) at=$&final2 > /dev/null
meas tran p3_start find v(AOUTP) at=$&start3 > /dev/null
meas tran p3_early find v(AOUTP) at=$&early3 > /dev/null
meas tran p3_final find v(AOUTP) at=$&final3 > /dev/null
meas tran n3_start find v(AOUTN) at=$&start3 > /dev/null
meas tran n3_early find v(AOUTN) at=$&early3 > /dev/null
meas tran n3_final find v(AOUTN) at=$&final3 > /dev/null
meas tran p4_start find v(AOUTP) at=$&start4 > /dev/null
meas tran p4_early find v(AOUTP) at=$&early4 > /dev/null
meas tran p4_final find v(AOUTP) at=$&final4 > /dev/null
meas tran n4_start find v(AOUTN) at=$&start4 > /dev/null
meas tran n4_early find v(AOUTN) at=$&early4 > /dev/null
meas tran n4_final find v(AOUTN) at=$&final4 > /dev/null
let cases = vector(6)
let cases[0] = abs(p2_early - p2_final) / abs(p2_final - p2_start)
let cases[1] = abs(n2_early - n2_final) / abs(n2_final - n2_start)
let cases[2] = abs(p3_early - p3_final) / abs(p3_final - p3_start)
let cases[3] = abs(n3_early - n3_final) / abs(n3_final - n3_start)
let cases[4] = abs(p4_early - p4_final) / abs(p4_final - p4_start)
let cases[5] = abs(n4_early - n4_final) / abs(n4_final - n4_start)
let settle_error_pct = 100 * vecmax(cases)
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
