.subckt opamp INM INP OUT NBIAS VDD VSS
* TAIL AND INPUT PAIR
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 4.5x the bias diode, 45 uA, for 0.4 % in 300 ns at slow_hot
XM1 D INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; lvt keeps the tail out of triode at 1.62 V
XM2 V1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MIRROR LOAD
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L=1 keeps the mirror pole above the unity-gain frequency
XM4 V1 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLASS-AB OUTPUT
XM6 OUT V1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; about 100 uA, sized for second-stage gain
XM8 G7 D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 G7 G7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 OUT G7 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6x the diode sets the quiescent current

* The mirror path to M7 is slow, so V1 also drives G7 through a capacitor to keep the push-pull action above a few MHz.
XCB V1 G7 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=4

* COMPENSATION
XRZ V1 CZ VSS sky130_fd_pr__res_high_po w=1.41 l=28 ; about 6.6 kOhm, a left-half-plane zero for the auto-zero loop at fast_hot
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=16
.ends opamp
