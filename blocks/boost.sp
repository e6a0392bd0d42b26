.subckt boost CLK VDD VB VSS
* pump phases, thin drivers sized for 30 pF each
x1 CLK VSS VSS VDD VDD CKB0 sky130_fd_sc_hd__inv_2
x2 CKB0 VSS VSS VDD VDD CK0 sky130_fd_sc_hd__inv_2
XMPA PA CK0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNA PA CK0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPB PB CKB0 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNB PB CKB0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* pump capacitors, 30 pF keeps the droop near 0.25 V at 0.2 mA of switch-gate load
XCA A PB sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2720
XCB B PA sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2720

* cross-coupled charging pair
XMN1 VDD B A VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMN2 VDD A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* cross-coupled output pair, wells on VB
XMP1 VB B A VB sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81
XMP2 VB A B VB sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81

* start-up, holds VB near VDD minus a threshold before the clock runs
XMS VDD VDD VB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* decoupling
XCD VB VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2720

* WIRE LOADS
CPA PA VSS 348f ; bottom plate of XCB (311 fF area, 26 fF edge) and 50 um x 0.22 fF/um
CPB PB VSS 348f ; as PA, for XCA
CA A VSS 11f ; 50 um x 0.22 fF/um
CB B VSS 11f ; 50 um x 0.22 fF/um
CCK0 CK0 VSS 10f ; 40 um x 0.25 fF/um
CCKB0 CKB0 VSS 10f ; 40 um x 0.25 fF/um
.ends boost
