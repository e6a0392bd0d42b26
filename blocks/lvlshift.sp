.subckt lvlshift IN OUT VDD VB VSS
* input inverter, thin
XMP0 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled core
* The pull-downs see only VDD on their gates, so they are wide against the PMOS pair.
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7
XMP1 XB X VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMP2 X XB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* output inverter for up to about 0.3 pF of switch gates
XMP3 OUT XB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMN3 OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
.ends lvlshift
