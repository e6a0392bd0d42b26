.subckt boost CLK VDD VB VSS
* clock chain
* The pump drivers sit three inverters behind CK0 and CKB0, from which the gate phases are
* taken, so every switch is off before its pump node starts to move.
x1 CLK VSS VSS VDD VDD CKB0 sky130_fd_sc_hd__inv_2
x2 CKB0 VSS VSS VDD VDD CK0 sky130_fd_sc_hd__inv_2
x3 CK0 VSS VSS VDD VDD CKB1 sky130_fd_sc_hd__inv_2
x4 CKB1 VSS VSS VDD VDD CK1 sky130_fd_sc_hd__inv_2
x5 CK1 VSS VSS VDD VDD CKB2 sky130_fd_sc_hd__inv_2

* pump phases, thin drivers sized for 30 pF each
XMPA PA CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNA PA CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPB PB CKB2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMNB PB CKB2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* gate phases
* A switch turns on only after its pump node has settled (PA or PB sensed) and turns off as
* soon as CK0 or CKB0 moves, so neither pair conducts backwards while A and B swing.
xoa CKB0 PA VSS VSS VDD VDD OA sky130_fd_sc_hd__or2_2
xob CK0 PB VSS VSS VDD VDD OB sky130_fd_sc_hd__or2_2
xna CKB0 PA VSS VSS VDD VDD NA sky130_fd_sc_hd__and2_2
xnb CK0 PB VSS VSS VDD VDD NB sky130_fd_sc_hd__and2_2
XMPRA RA OA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1 pF in about 0.3 ns
XMNRA RA OA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMPRB RB OB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNRB RB OB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMPSA SA NA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; 2 pF in about 0.3 ns
XMNSA SA NA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPSB SB NB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMNSB SB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pump capacitors, 30 pF keeps the droop near 0.25 V at 0.2 mA of switch-gate load
XCA A PB sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2720
XCB B PA sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=2720

* charging pair
* Its gates have their own pump from VDD to 2 VDD, because B and A sit near VB when high and
* would leave the pair little overdrive while VB is still low.
XMN1 VDD GB A VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81 ; A within 10 mV of VDD at slow_cold
XMN2 VDD GA B VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=20 as=20 pd=81 ps=81
XCGA GA RA sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=90 ; 1 pF against 50 fF of gate
XCGB GB RB sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=90
XMG1 VDD GB GA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 ; refills 1 pF only
XMG2 VDD GA GB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* output pair, wells on VB
XMP1 VB HB A VB sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241 ; A within 50 mV of VB at slow_cold
XMP2 VB HA B VB sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=60 as=60 pd=241 ps=241
XCHA HA SA sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=180 ; 2 pF against 0.15 pF of gate
XCHB HB SB sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=180
* HA and HB are both high between phases, so they are refilled from GB and GA, which never are.
XMH1 VDD GB HA VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMH2 VDD GA HB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* start-up, holds VB near VDD minus a threshold before the clock runs
XMS VDD VDD VB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* decoupling
* 3600 units (about 40 pF), because with 2720 the dips from the column shifters reached the
* edge of the 5% band at fast_hot and the start-up count ran on to 44 clocks.
XCD VB VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=3600

* WIRE LOADS
CPA PA VSS 348f ; bottom plate of XCB (311 fF area, 26 fF edge) and 50 um x 0.22 fF/um
CPB PB VSS 348f ; as PA, for XCA
CA A VSS 11f ; 50 um x 0.22 fF/um
CB B VSS 11f ; 50 um x 0.22 fF/um
CRA RA VSS 19f ; bottom plate of XCGA (10 fF area, 5 fF edge) and 20 um x 0.22 fF/um
CRB RB VSS 19f ; as RA, for XCGB
CSA SA VSS 32f ; bottom plate of XCHA (21 fF area, 7 fF edge) and 20 um x 0.22 fF/um
CSB SB VSS 32f ; as SA, for XCHB
CGA GA VSS 11f ; 50 um x 0.22 fF/um
CGB GB VSS 11f ; 50 um x 0.22 fF/um
CHA HA VSS 11f ; 50 um x 0.22 fF/um
CHB HB VSS 11f ; 50 um x 0.22 fF/um
CCK1 CK1 VSS 10f ; 40 um x 0.25 fF/um
CCKB2 CKB2 VSS 10f ; 40 um x 0.25 fF/um
.ends boost
