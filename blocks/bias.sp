.subckt bias IBIAS REFP REFN VCM NBIAS VDD VSS
* CURRENT REFERENCE
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA, mirrored 1:3.6 into each op-amp tail

* The filter keeps one op-amp's tail kick off the other's bias line.
XRN IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=22 ; about 20 kOhm
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=90

* VCM DIVIDER
XRP REFP VCM VSS sky130_fd_pr__res_high_po w=1.41 l=35 ; about 8 kOhm a side, 60 uA from the references
XRM VCM REFN VSS sky130_fd_pr__res_high_po w=1.41 l=35
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=180

* REFERENCE DECOUPLING
XCP REFP VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=180
XCM REFN VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=180

* WIRE LOADS
CIBIAS IBIAS VSS 7.6f ; 40 um x 0.19 fF/um
.ends bias
