.subckt opamp INM INP OUT NBIAS VDD VSS
* TAIL AND INPUT PAIR
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 ; 3.6x the bias diode, 36 uA
XM1 D INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; near weak inversion, for gm at little current and gate charge
XM2 V1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR LOAD
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 ; 0.34 V of saturation voltage keeps M4 saturated at fast_hot
XM4 V1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

* CLASS-AB OUTPUT
* M6 is short, because its gate capacitance on V1 sets both the output pole and the pole of R_z in the
* unity-feedback loop of auto-zero. At L = 1 um the auto-zero margin at fast_hot fell below 45 deg.
XM6 OUT V1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=31 l=0.75 ad=8.99 as=8.99 pd=62.58 ps=62.58 ; about 70 uA
XM8 G7 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 G7 G7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM7 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=14.5 l=1 ad=4.205 as=4.205 pd=29.58 ps=29.58 ; 5.2x the diode sets the quiescent current, with 0.2 V of saturation voltage for the 0.5 V output

* The mirror path to M7 is slow, so V1 also drives G7 through a capacitor to keep the push-pull action above a few MHz.
XCB V1 G7 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=12

* COMPENSATION
XRZ V1 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=32 ; about 7.5 kOhm, a left-half-plane zero for the auto-zero loop
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=21
.ends opamp
