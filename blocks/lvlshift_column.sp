.subckt lvlshift_column IN OUT VDD VB VSS
* INPUT INVERTER
XMP0 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; INB drives the 3 um XMN2
XMN0 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSS-COUPLED CORE
* The core of lvlshift, with the XB side scaled up for 16 or 18 column gates. The limiter XMP1L
* still sees VB - VDD on its gate while XMN1 pulls XB down, so XMN1 grows with the pull-up pair.
* The X side only switches XMP1 and stays small.
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13 ; wins against the 5 um pair at 1.62 V, slow_cold
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7 ; pulls down the 5 um gate of XMP1
XMP1 XBM X VB VB sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11 ; XB lifts the 15 um of output gates
XMP1L XB IN XBM VB sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
XMP2 XM XB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMP2L X INB XM VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* OUTPUT INVERTER
* The falling edge opens the column switches, and the strobe follows the select's own edge by
* only 0.93 ns at fast_hot, so the NMOS is the wider device.
XMP3 OUT XB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=3.5 as=3.5 pd=15 ps=15
XMN3 OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
.ends lvlshift_column
