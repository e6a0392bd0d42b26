.subckt outstep INP INN REFP REFN IBIAS CLK RSTN TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS
* SUPPLIES AND BIAS
xboost CLK VDD VB VSS boost
xbias IBIAS REFP REFN VCM NBIAS VDD VSS bias

* STAGE 1
xthp INP TOP1P BP1P TRK1 VCM VDD VB VSS th
xthn INN TOP1N BP1N TRK1 VCM VDD VB VSS th
xloop1 TOP1P TOP1N BP1P BP1N STRB1 H1U H1D
+ U1R8 U1R7 U1R6 U1R5 U1R4 U1R3 U1R2 U1R1 U1R0 U1C7 U1C6 U1C5 U1C4 U1C3 U1C2 U1C1 U1C0 D1R8 D1R7 D1R6 D1R5 D1R4 D1R3 D1R2 D1R1 D1R0 D1C7 D1C6 D1C5 D1C4 D1C3 D1C2 D1C1 D1C0
+ TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 ABOVE1 REFP REFN VDD VB VSS loop

* RESIDUE AMPLIFIER
xamp TOP1P TOP1N AOUTP AOUTN AZ CONN JOIN VCM NBIAS VDD VB VSS resamp

* STAGE 2
* The top plates hold the tap level minus the input, so the amplifier's outputs carry minus
* sixteen times the residue. AOUTN therefore feeds the P side and AOUTP the N side.
xsh2p AOUTN TOP2P BP2P TRK2 VCM VDD VB VSS sh2
xsh2n AOUTP TOP2N BP2N TRK2 VCM VDD VB VSS sh2
xloop2 TOP2P TOP2N BP2P BP2N STRB2 H2U H2D
+ U2R8 U2R7 U2R6 U2R5 U2R4 U2R3 U2R2 U2R1 U2R0 U2C7 U2C6 U2C5 U2C4 U2C3 U2C2 U2C1 U2C0 D2R8 D2R7 D2R6 D2R5 D2R4 D2R3 D2R2 D2R1 D2R0 D2C7 D2C6 D2C5 D2C4 D2C3 D2C2 D2C1 D2C0
+ TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 ABOVE2 REFP REFN VDD VB VSS loop

* CLOCKS, PHASES AND CONTROL
xseq CLK RSTN ABOVE1 ABOVE2 STRB1 STRB2 H1U H1D H2U H2D TRK1 TRK2 AZ CONN JOIN
+ U1R8 U1R7 U1R6 U1R5 U1R4 U1R3 U1R2 U1R1 U1R0 U1C7 U1C6 U1C5 U1C4 U1C3 U1C2 U1C1 U1C0 D1R8 D1R7 D1R6 D1R5 D1R4 D1R3 D1R2 D1R1 D1R0 D1C7 D1C6 D1C5 D1C4 D1C3 D1C2 D1C1 D1C0
+ U2R8 U2R7 U2R6 U2R5 U2R4 U2R3 U2R2 U2R1 U2R0 U2C7 U2C6 U2C5 U2C4 U2C3 U2C2 U2C1 U2C0 D2R8 D2R7 D2R6 D2R5 D2R4 D2R3 D2R2 D2R1 D2R0 D2C7 D2C6 D2C5 D2C4 D2C3 D2C2 D2C1 D2C0
+ LCODE9 LCODE8 LCODE7 LCODE6 LCODE5 LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 LDONE VDD VSS sequencer

* OUTPUT DRIVERS
xcode9 LCODE9 VSS VSS VDD VDD CODE9 sky130_fd_sc_hd__buf_1
xcode8 LCODE8 VSS VSS VDD VDD CODE8 sky130_fd_sc_hd__buf_1
xcode7 LCODE7 VSS VSS VDD VDD CODE7 sky130_fd_sc_hd__buf_1
xcode6 LCODE6 VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_1
xcode5 LCODE5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_1
xcode4 LCODE4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1
xcode3 LCODE3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_1
xcode2 LCODE2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
xcode1 LCODE1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
xcode0 LCODE0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
xdone LDONE VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1

* WIRE LOADS
* Lengths are from the channel floorplan, pin to pin. The loops are drawn, so these stop at their pins.
CTOP1P TOP1P VSS 30.4f ; 160 um x 0.19 fF/um, matched pair
CTOP1N TOP1N VSS 30.4f ; 160 um x 0.19 fF/um, matched pair
CBP1P BP1P VSS 53.2f ; 280 um x 0.19 fF/um
CBP1N BP1N VSS 40.9f ; 215 um x 0.19 fF/um
CTOP2P TOP2P VSS 22.8f ; 120 um x 0.19 fF/um, matched pair
CTOP2N TOP2N VSS 22.8f ; 120 um x 0.19 fF/um, matched pair
CBP2P BP2P VSS 47.5f ; 250 um x 0.19 fF/um
CBP2N BP2N VSS 39.9f ; 210 um x 0.19 fF/um
CAOUTP AOUTP VSS 76f ; 400 um x 0.19 fF/um, matched pair
CAOUTN AOUTN VSS 76f ; 400 um x 0.19 fF/um, matched pair
CVCM VCM VSS 129f ; 680 um x 0.19 fF/um
CNBIAS NBIAS VSS 26.6f ; 140 um x 0.19 fF/um
CVB VB VSS 189f ; 860 um x 0.22 fF/um
.ends outstep
