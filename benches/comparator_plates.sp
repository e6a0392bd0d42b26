* Each input reaches its top plate through 10 kOhm, and the plates carry the loads that the
* channel gives TOP1: C_H to a bottom plate held at mid-scale through about the resistance of
* a tap path, the wire to th and resamp, th's open VCM switch, and the open CONN switch with
* C_in behind it.
VCM cm 0 {vcm}
VIP sp cm 0
VIN sn cm 0
RIP sp topp 10k
RIN sn topn 10k
XCHP topp bpp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93
XCHN topn bpn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=93
RBPP cm bpp 1.3k
RBPN cm bpn 1.3k
CTOPP topp 0 38.0f ; 160 um x 0.19 fF/um between blocks and th's 40 um strap
CTOPN topn 0 38.0f
XVCMP topp 0 cm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XVCMN topn 0 cm 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.75 as=0.75 pd=4 ps=4
XCONNP topp 0 farp 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCONNN topn 0 farn 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCINP cm farp sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=21
XCINN cm farn sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=21
CFARP farp 0 8.4f ; C_in bottom plate and 20 um
CFARN farn 0 8.4f
