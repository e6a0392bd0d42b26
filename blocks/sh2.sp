.subckt sh2 IN TOP BP TRK VCM VDD VB VSS
* PHASES
* The VCM switch is on only while both TRK and its delayed copy are high, and the input switch while either is.
* So on the falling edge the VCM switch opens about 0.4 ns before the input switch, and on the rising edge the
* input switch closes first. TOP then follows BP out of the hold state before it meets VCM, which keeps the
* common kick of the stage-2 hold gates off the VCM line.
xdelay TRK VSS VSS VDD VDD TRKLATE sky130_fd_sc_hd__dlygate4sd3_1
xgatevcm TRK TRKLATE VSS VSS VDD VDD TRKVCM sky130_fd_sc_hd__and2_1
xgatein TRK TRKLATE VSS VSS VDD VDD TRKIN sky130_fd_sc_hd__or2_1
xshiftvcm TRKVCM GATEVCM VDD VB VSS lvlshift
xshiftin TRKIN GATEIN VDD VB VSS lvlshift

* SWITCHES
XMIN IN GATEIN BP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; under 0.5 ns with C_H2 at slow_cold
XMVCM TOP GATEVCM VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; minimum size for least charge on TOP

* HOLD CAPACITOR
XCH2 TOP BP sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=10

* WIRE LOADS
CTOP TOP VSS 2.9f ; 15 um x 0.19 fF/um
CBP BP VSS 5.6f ; bottom plate of XCH2 (1.1 fF area, 1.6 fF edge) and 15 um x 0.19 fF/um
CGATEIN GATEIN VSS 3.8f ; 15 um x 0.25 fF/um
CGATEVCM GATEVCM VSS 3.8f ; 15 um x 0.25 fF/um
.ends sh2
