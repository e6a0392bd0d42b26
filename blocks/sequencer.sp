.subckt sequencer CLK RSTN ABOVE1 ABOVE2 STRB1 STRB2 H1U H1D H2U H2D TRK1 TRK2 AZ CONN JOIN
+ U1R8 U1R7 U1R6 U1R5 U1R4 U1R3 U1R2 U1R1 U1R0 U1C7 U1C6 U1C5 U1C4 U1C3 U1C2 U1C1 U1C0 D1R8 D1R7 D1R6 D1R5 D1R4 D1R3 D1R2 D1R1 D1R0 D1C7 D1C6 D1C5 D1C4 D1C3 D1C2 D1C1 D1C0
+ U2R8 U2R7 U2R6 U2R5 U2R4 U2R3 U2R2 U2R1 U2R0 U2C7 U2C6 U2C5 U2C4 U2C3 U2C2 U2C1 U2C0 D2R8 D2R7 D2R6 D2R5 D2R4 D2R3 D2R2 D2R1 D2R0 D2C7 D2C6 D2C5 D2C4 D2C3 D2C2 D2C1 D2C0
+ LCODE9 LCODE8 LCODE7 LCODE6 LCODE5 LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 LDONE VDD VSS
* CLOCKS AND PHASES
xclk CLK EN1 EN2 HL1U HL1D BYP1 HL2U HL2D TR1 TR2 AZI CNI JNI CKL STRB1 STRB2 H1U H1D H2U H2D
+ TRK1 TRK2 AZ CONN JOIN VDD VSS clkgen

* CONTROL
* The bridges stand for the control's own input and output cells. Their delays are set here,
* because XSPICE takes 1 ns by default; 0.8 ns from clock to output keeps every select line
* behind the hold gates that open on the falling clock edge.
ain [RSTN CKL ABOVE1 ABOVE2] [d_rstn d_clk d_above1 d_above2] outstep_inputs
acontrol [d_rstn d_clk d_above1 d_above2]
+ [d_lcode9 d_lcode8 d_lcode7 d_lcode6 d_lcode5 d_lcode4 d_lcode3 d_lcode2 d_lcode1 d_lcode0 d_ldone d_u1r8
+ d_u1r7 d_u1r6 d_u1r5 d_u1r4 d_u1r3 d_u1r2 d_u1r1 d_u1r0 d_u1c7 d_u1c6 d_u1c5 d_u1c4 d_u1c3 d_u1c2 d_u1c1
+ d_u1c0 d_d1r8 d_d1r7 d_d1r6 d_d1r5 d_d1r4 d_d1r3 d_d1r2 d_d1r1 d_d1r0 d_d1c7 d_d1c6 d_d1c5 d_d1c4 d_d1c3
+ d_d1c2 d_d1c1 d_d1c0 d_u2r8 d_u2r7 d_u2r6 d_u2r5 d_u2r4 d_u2r3 d_u2r2 d_u2r1 d_u2r0 d_u2c7 d_u2c6 d_u2c5
+ d_u2c4 d_u2c3 d_u2c2 d_u2c1 d_u2c0 d_d2r8 d_d2r7 d_d2r6 d_d2r5 d_d2r4 d_d2r3 d_d2r2 d_d2r1 d_d2r0 d_d2c7
+ d_d2c6 d_d2c5 d_d2c4 d_d2c3 d_d2c2 d_d2c1 d_d2c0 d_hl1u d_hl1d d_byp1 d_hl2u d_hl2d d_en1 d_en2 d_tr1 d_tr2
+ d_azi d_cni d_jni] outstep_control
aout [d_lcode9 d_lcode8 d_lcode7 d_lcode6 d_lcode5 d_lcode4 d_lcode3 d_lcode2 d_lcode1 d_lcode0 d_ldone d_u1r8
+ d_u1r7 d_u1r6 d_u1r5 d_u1r4 d_u1r3 d_u1r2 d_u1r1 d_u1r0 d_u1c7 d_u1c6 d_u1c5 d_u1c4 d_u1c3 d_u1c2 d_u1c1
+ d_u1c0 d_d1r8 d_d1r7 d_d1r6 d_d1r5 d_d1r4 d_d1r3 d_d1r2 d_d1r1 d_d1r0 d_d1c7 d_d1c6 d_d1c5 d_d1c4 d_d1c3
+ d_d1c2 d_d1c1 d_d1c0 d_u2r8 d_u2r7 d_u2r6 d_u2r5 d_u2r4 d_u2r3 d_u2r2 d_u2r1 d_u2r0 d_u2c7 d_u2c6 d_u2c5
+ d_u2c4 d_u2c3 d_u2c2 d_u2c1 d_u2c0 d_d2r8 d_d2r7 d_d2r6 d_d2r5 d_d2r4 d_d2r3 d_d2r2 d_d2r1 d_d2r0 d_d2c7
+ d_d2c6 d_d2c5 d_d2c4 d_d2c3 d_d2c2 d_d2c1 d_d2c0 d_hl1u d_hl1d d_byp1 d_hl2u d_hl2d d_en1 d_en2 d_tr1 d_tr2
+ d_azi d_cni d_jni]
+ [LCODE9 LCODE8 LCODE7 LCODE6 LCODE5 LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 LDONE U1R8 U1R7 U1R6 U1R5 U1R4 U1R3 U1R2
+ U1R1 U1R0 U1C7 U1C6 U1C5 U1C4 U1C3 U1C2 U1C1 U1C0 D1R8 D1R7 D1R6 D1R5 D1R4 D1R3 D1R2 D1R1 D1R0 D1C7 D1C6 D1C5
+ D1C4 D1C3 D1C2 D1C1 D1C0 U2R8 U2R7 U2R6 U2R5 U2R4 U2R3 U2R2 U2R1 U2R0 U2C7 U2C6 U2C5 U2C4 U2C3 U2C2 U2C1 U2C0
+ D2R8 D2R7 D2R6 D2R5 D2R4 D2R3 D2R2 D2R1 D2R0 D2C7 D2C6 D2C5 D2C4 D2C3 D2C2 D2C1 D2C0 HL1U HL1D BYP1 HL2U HL2D
+ EN1 EN2 TR1 TR2 AZI CNI JNI] outstep_outputs
.model outstep_inputs adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p)
.model outstep_control d_cosim(simulation="$ROOT/build/cosim/outstep_cosim.so" delay=0.8n)
.model outstep_outputs dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n)

* PHASE LINES
CTRK1 TRK1 VSS 50f ; 200 um x 0.25 fF/um
CTRK2 TRK2 VSS 47.5f ; 190 um x 0.25 fF/um
CAZ AZ VSS 57.5f ; 230 um x 0.25 fF/um
CCONN CONN VSS 57.5f ; 230 um x 0.25 fF/um
CJOIN JOIN VSS 57.5f ; 230 um x 0.25 fF/um
CSTRB1 STRB1 VSS 27.5f ; 110 um x 0.25 fF/um
CSTRB2 STRB2 VSS 27.5f ; 110 um x 0.25 fF/um
CH1U H1U VSS 61.3f ; 245 um x 0.25 fF/um
CH1D H1D VSS 61.3f ; 245 um x 0.25 fF/um
CH2U H2U VSS 61.3f ; 245 um x 0.25 fF/um
CH2D H2D VSS 61.3f ; 245 um x 0.25 fF/um

* CONTROL AND CLKGEN
CABOVE1 ABOVE1 VSS 97.5f ; 390 um x 0.25 fF/um
CABOVE2 ABOVE2 VSS 97.5f ; 390 um x 0.25 fF/um
CCKL CKL VSS 82.5f ; 330 um x 0.25 fF/um
CEN1 EN1 VSS 82.5f ; 330 um x 0.25 fF/um
CEN2 EN2 VSS 82.5f ; 330 um x 0.25 fF/um
CHL1U HL1U VSS 82.5f ; 330 um x 0.25 fF/um
CHL1D HL1D VSS 82.5f ; 330 um x 0.25 fF/um
CBYP1 BYP1 VSS 82.5f ; 330 um x 0.25 fF/um
CHL2U HL2U VSS 82.5f ; 330 um x 0.25 fF/um
CHL2D HL2D VSS 82.5f ; 330 um x 0.25 fF/um
CTR1 TR1 VSS 82.5f ; 330 um x 0.25 fF/um
CTR2 TR2 VSS 82.5f ; 330 um x 0.25 fF/um
CAZI AZI VSS 82.5f ; 330 um x 0.25 fF/um
CCNI CNI VSS 82.5f ; 330 um x 0.25 fF/um
CJNI JNI VSS 82.5f ; 330 um x 0.25 fF/um

* SELECT LINES
* Each loop takes its selects on the edge that faces the control, 24 um apart, so every line has its own length.
CU1C0 U1C0 VSS 80f ; 320 um x 0.25 fF/um
CU1C1 U1C1 VSS 75f ; 300 um x 0.25 fF/um
CU1C2 U1C2 VSS 71.25f ; 285 um x 0.25 fF/um
CU1C3 U1C3 VSS 66.25f ; 265 um x 0.25 fF/um
CU1C4 U1C4 VSS 62.5f ; 250 um x 0.25 fF/um
CU1C5 U1C5 VSS 57.5f ; 230 um x 0.25 fF/um
CU1C6 U1C6 VSS 52.5f ; 210 um x 0.25 fF/um
CU1C7 U1C7 VSS 48.75f ; 195 um x 0.25 fF/um
CD1C0 D1C0 VSS 43.75f ; 175 um x 0.25 fF/um
CD1C1 D1C1 VSS 40f ; 160 um x 0.25 fF/um
CD1C2 D1C2 VSS 35f ; 140 um x 0.25 fF/um
CD1C3 D1C3 VSS 30f ; 120 um x 0.25 fF/um
CD1C4 D1C4 VSS 26.25f ; 105 um x 0.25 fF/um
CD1C5 D1C5 VSS 21.25f ; 85 um x 0.25 fF/um
CD1C6 D1C6 VSS 17.5f ; 70 um x 0.25 fF/um
CD1C7 D1C7 VSS 12.5f ; 50 um x 0.25 fF/um
CU1R0 U1R0 VSS 8.75f ; 35 um x 0.25 fF/um
CU1R1 U1R1 VSS 6.25f ; 25 um x 0.25 fF/um
CU1R2 U1R2 VSS 11.25f ; 45 um x 0.25 fF/um
CU1R3 U1R3 VSS 16.25f ; 65 um x 0.25 fF/um
CU1R4 U1R4 VSS 20f ; 80 um x 0.25 fF/um
CU1R5 U1R5 VSS 25f ; 100 um x 0.25 fF/um
CU1R6 U1R6 VSS 28.75f ; 115 um x 0.25 fF/um
CU1R7 U1R7 VSS 33.75f ; 135 um x 0.25 fF/um
CU1R8 U1R8 VSS 38.75f ; 155 um x 0.25 fF/um
CD1R0 D1R0 VSS 42.5f ; 170 um x 0.25 fF/um
CD1R1 D1R1 VSS 47.5f ; 190 um x 0.25 fF/um
CD1R2 D1R2 VSS 51.25f ; 205 um x 0.25 fF/um
CD1R3 D1R3 VSS 56.25f ; 225 um x 0.25 fF/um
CD1R4 D1R4 VSS 61.25f ; 245 um x 0.25 fF/um
CD1R5 D1R5 VSS 65f ; 260 um x 0.25 fF/um
CD1R6 D1R6 VSS 70f ; 280 um x 0.25 fF/um
CD1R7 D1R7 VSS 73.75f ; 295 um x 0.25 fF/um
CD1R8 D1R8 VSS 78.75f ; 315 um x 0.25 fF/um
CU2C0 U2C0 VSS 80f ; 320 um x 0.25 fF/um
CU2C1 U2C1 VSS 75f ; 300 um x 0.25 fF/um
CU2C2 U2C2 VSS 71.25f ; 285 um x 0.25 fF/um
CU2C3 U2C3 VSS 66.25f ; 265 um x 0.25 fF/um
CU2C4 U2C4 VSS 62.5f ; 250 um x 0.25 fF/um
CU2C5 U2C5 VSS 57.5f ; 230 um x 0.25 fF/um
CU2C6 U2C6 VSS 52.5f ; 210 um x 0.25 fF/um
CU2C7 U2C7 VSS 48.75f ; 195 um x 0.25 fF/um
CD2C0 D2C0 VSS 43.75f ; 175 um x 0.25 fF/um
CD2C1 D2C1 VSS 40f ; 160 um x 0.25 fF/um
CD2C2 D2C2 VSS 35f ; 140 um x 0.25 fF/um
CD2C3 D2C3 VSS 30f ; 120 um x 0.25 fF/um
CD2C4 D2C4 VSS 26.25f ; 105 um x 0.25 fF/um
CD2C5 D2C5 VSS 21.25f ; 85 um x 0.25 fF/um
CD2C6 D2C6 VSS 17.5f ; 70 um x 0.25 fF/um
CD2C7 D2C7 VSS 12.5f ; 50 um x 0.25 fF/um
CU2R0 U2R0 VSS 8.75f ; 35 um x 0.25 fF/um
CU2R1 U2R1 VSS 6.25f ; 25 um x 0.25 fF/um
CU2R2 U2R2 VSS 11.25f ; 45 um x 0.25 fF/um
CU2R3 U2R3 VSS 16.25f ; 65 um x 0.25 fF/um
CU2R4 U2R4 VSS 20f ; 80 um x 0.25 fF/um
CU2R5 U2R5 VSS 25f ; 100 um x 0.25 fF/um
CU2R6 U2R6 VSS 28.75f ; 115 um x 0.25 fF/um
CU2R7 U2R7 VSS 33.75f ; 135 um x 0.25 fF/um
CU2R8 U2R8 VSS 38.75f ; 155 um x 0.25 fF/um
CD2R0 D2R0 VSS 42.5f ; 170 um x 0.25 fF/um
CD2R1 D2R1 VSS 47.5f ; 190 um x 0.25 fF/um
CD2R2 D2R2 VSS 51.25f ; 205 um x 0.25 fF/um
CD2R3 D2R3 VSS 56.25f ; 225 um x 0.25 fF/um
CD2R4 D2R4 VSS 61.25f ; 245 um x 0.25 fF/um
CD2R5 D2R5 VSS 65f ; 260 um x 0.25 fF/um
CD2R6 D2R6 VSS 70f ; 280 um x 0.25 fF/um
CD2R7 D2R7 VSS 73.75f ; 295 um x 0.25 fF/um
CD2R8 D2R8 VSS 78.75f ; 315 um x 0.25 fF/um
.ends sequencer
