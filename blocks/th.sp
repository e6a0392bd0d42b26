.subckt th IN TOP BP TRK VCM VDD VB VSS

* TRACK PHASE ON THE BOOSTED RAIL
XSHIFT TRK TRKH VDD VB VSS lvlshift

* TOP PLATE TO VCM
XMVCM TOP TRKH VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4 ; small to keep its charge on TOP near 3 fC

* HOLD CAPACITOR
XCH TOP BP sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93 ; dilutes the fixed load on TOP1, which does not follow the MiM corner

* SENSE THE VCM SWITCH GATE
* The input switch is released only after the shifted phase has fallen below the
* sense threshold (about 0.7 V), so the VCM switch is open first at every corner.
XMSP1 TRKHB TRKH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMSN1 TRKHB TRKH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; weak, to hold the threshold low
XSENSE TRKHB VSS VSS VDD VDD TRKS sky130_fd_sc_hd__inv_1

* BOOTSTRAP PHASES
XHOLD TRK TRKS VSS VSS VDD VDD HOLD sky130_fd_sc_hd__nor2_1
XDOWN TRK TRKS VSS VSS VDD VDD GATEON sky130_fd_sc_hd__and2_1
XCHG HOLD VSS VSS VDD VDD CHARGE sky130_fd_sc_hd__buf_1

* BOOTSTRAP CAPACITOR
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=36 ; keeps the gate drive above 0.9 VDD
XMCHP CT G VDD CT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMCHN CB CHARGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* GATE DRIVE
* The pull-up of D takes the boosted phase on its gate. A 0/VDD gate would leave it
* half on while CT sits at IN + VDD, and it would drain the bootstrap capacitor.
XMTOP G D CT CT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMDUP D TRKH CT CT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMDDN D GATEON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMGOFF G HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMBIN CB G IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* INPUT SWITCH
* With 53 units of C_H a 1 V step settled to 5 uV in 40 ns at slow_hot. With 93 units the time constant
* grows by 1.75, which leaves about 30 uV after the 60 ns of tracking (estimate, not run alone).
XMIN BP G IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

* WIRE LOADS
CTOP TOP VSS 7.6f ; top-plate strap, 40 um x 0.19 fF/um
CBP BP VSS 21.2f ; bottom plate of XCH (10.7 fF area, 4.8 fF edge) and 30 um x 0.19 fF/um
CG G VSS 4.8f ; 25 um x 0.19 fF/um
CCT CT VSS 3.8f ; 20 um x 0.19 fF/um
CCB CB VSS 10.9f ; bottom plate of XCB (4.1 fF area, 3.0 fF edge) and 20 um x 0.19 fF/um
CTRKH TRKH VSS 6.3f ; 25 um x 0.25 fF/um
.ends th
