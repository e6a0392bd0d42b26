.subckt resamp_core TOPP TOPN XP XN AOUTP AOUTN FARP FARN AZ CONN JOIN VDD VB VSS
* SWITCH DRIVERS
xshiftaz AZ GATEAZ VDD VB VSS lvlshift
xshiftconn CONN GATECONN VDD VB VSS lvlshift
xshiftjoin JOIN GATEJOIN VDD VB VSS lvlshift

* P SIDE
XCINP XP FARP sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=21 ; a gain of 16.3 against 93 units of C_H and 5.7 units of wire and devices on TOP1, less the op-amp's loss
XCFP XP AOUTP sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
XMAZP XP GATEAZ AOUTP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; minimum size, its charge ends up on C_f
XMCONNP TOPP GATECONN FARP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* N SIDE
XCINN XN FARN sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=21
XCFN XN AOUTN sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 m=1
XMAZN XN GATEAZ AOUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMCONNN TOPN GATECONN FARN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* JOINED FAR PLATES
* The channel that the join switch draws from the far plates at 0T offsets the charge that the auto-zero and
* far-plate switches leave as they open. At w=0.6 the output common mode stays within a few mV of VCM.
XMJOIN FARP GATEJOIN FARN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2

* WIRE LOADS
CFARP FARP VSS 8.4f ; bottom plate of XCINP (2.4 fF area, 2.2 fF edge) and 20 um x 0.19 fF/um
CFARN FARN VSS 8.4f ; as FARP
CXP XP VSS 5.7f ; to the op-amp, 30 um x 0.19 fF/um
CXN XN VSS 5.7f ; as XP
CAOUTP AOUTP VSS 5.7f ; from the op-amp, 30 um x 0.19 fF/um
CAOUTN AOUTN VSS 5.7f ; as AOUTP
CGATEAZ GATEAZ VSS 10f ; 40 um x 0.25 fF/um
CGATECONN GATECONN VSS 10f ; 40 um x 0.25 fF/um
CGATEJOIN GATEJOIN VSS 10f ; 40 um x 0.25 fF/um
.ends resamp_core

.subckt resamp TOPP TOPN AOUTP AOUTN AZ CONN JOIN VCM NBIAS VDD VB VSS
xcore TOPP TOPN XP XN AOUTP AOUTN FARP FARN AZ CONN JOIN VDD VB VSS resamp_core
xampp XP VCM AOUTP NBIAS VDD VSS opamp
xampn XN VCM AOUTN NBIAS VDD VSS opamp
.ends resamp
