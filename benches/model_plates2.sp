* Stage 2's top plates in the same form as stage 1's: each input reaches its plate through 10 kOhm, and the
* plate carries C_H2 to a bottom plate held at mid-scale through about the resistance of a tap path, the
* plate's own strap and the wire to sh2, and sh2's open VCM switch.
VCM cm 0 {vcm}
VIP sp cm 0
VIN sn cm 0
RIP sp topp 10k
RIN sn topn 10k
XCHP topp bpp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=10
XCHN topn bpn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=10
RBPP cm bpp 1.3k
RBPN cm bpn 1.3k
CTOPP topp 0 25.7f ; 2.9 fF strap in sh2 and 120 um x 0.19 fF/um
CTOPN topn 0 25.7f
XVCMP topp 0 cm 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XVCMN topn 0 cm 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
