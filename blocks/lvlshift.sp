.subckt lvlshift IN OUT VDD VB VSS
* INPUT INVERTER
XMP0 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN0 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* CROSS-COUPLED CORE
* Each pull-up has a series PMOS gated from the VDD side. While that side's pull-down fights it,
* the gate sits at VDD and lets only a small part of the full current through, so the pull-ups
* are sized for the edge they drive rather than to lose, and the crowbar current of the old
* ratioed pair is gone. XB still rises a stage later than it falls, because X has to fall first.
XMN1 XB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 ; wins against the limited pull-up at 1.62 V, slow_cold
XMN2 X INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; X drives only the gate of XMP1
XMP1 XBM X VB VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; with XMP1L, lifts XB 0.23 ns after X falls, typical
XMP1L XB IN XBM VB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMP2 XM XB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2 ; only turns XMP1 off
XMP2L X INB XM VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2

* OUTPUT INVERTER
XMP3 OUT XB VB VB sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMN3 OUT XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=1.5 as=1.5 pd=7 ps=7 ; the falling edge opens the switches, so it is not the weaker side
.ends lvlshift
