.subckt loop TOPP TOPN BPP BPN STRB HUP HDN UR8 UR7 UR6 UR5 UR4 UR3 UR2 UR1 UR0 UC7 UC6 UC5 UC4 UC3 UC2 UC1 UC0 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 T5 T4 T3 T2 T1 T0 ABOVE REFP REFN VDD VB VSS
xdac REFP REFN UPP DNP UPN DNN UR8 UR7 UR6 UR5 UR4 UR3 UR2 UR1 UR0 UC7 UC6 UC5 UC4 UC3 UC2 UC1 UC0 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 VDD VB VSS dac
xcmp TOPP TOPN STRB DP DN T5 T4 T3 T2 T1 T0 VDD VSS comparator
xsp DP OUTP VDD VB VSS lvlshift
xsn DN OUTN VDD VB VSS lvlshift

* LOOK-AHEAD GATES
* 12 um keeps tap switch plus gate near 1.3 kOhm at slow_cold with VB at 3.0 V
* OUTP means the tap level is above the input, so it closes the DN buses onto the bottom
* plates, and OUTN the UP buses, with no logic between the latch and the DAC
XMLDP BPP OUTP DNP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLDN BPN OUTP DNN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUP BPP OUTN UPP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUN BPN OUTN UPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25

* HOLD GATES
xlshu HUP HUPB VDD VB VSS lvlshift
xlshd HDN HDNB VDD VB VSS lvlshift
* A hold gate only keeps a settled bottom plate, and it opens while the plates float just
* before a strobe, so it is small: a 12 um gate dropped both plates by 0.3 V and the
* differential top plate by 13 mV as it opened.
XMHUP BPP HUPB UPP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHUN BPN HUPB UPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHDP BPP HDNB DNP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMHDN BPN HDNB DNN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* DECISION TO THE CONTROL
xabv DN VSS VSS VDD VDD ABOVE sky130_fd_sc_hd__buf_2
* DP carries the same load as DN
xblw DP VSS VSS VDD VDD BELOW sky130_fd_sc_hd__inv_1
.ends loop
