Outstep noise held across C_in at the end of auto-zero, with the stage-1 plates held through tap 32
.include $ROOT/blocks/resamp.sp

* The channel in clock 9 with its clocked inputs at DC: each op-amp in unity feedback through its auto-zero
* switch, C_in between the stage-1 top plate and the summing node, and stage 2 holding. The boost rail is a
* clocked pump, so a DC rail at 1.83 VDD, the low end of its level in a conversion, stands in. KLU is left
* off, because it breaks .noise.

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VB VB 0 {1.83*vdd}
VREFP REFPIN 0 {refp}
VREFN REFNIN 0 {refn}
RREFP REFPIN REFP 0.5
RREFN REFNIN REFN 0.5
IBIAS VDD IBIAS {ibias}
xbias IBIAS REFP REFN VCM NBIAS VDD 0 bias

* PHASES
VAZ AZSRC 0 {vdd}
VCONN CONNSRC 0 {vdd}
VJOIN JOINSRC 0 0
VTRK1 TRK1SRC 0 0
VTRK2 TRK2SRC 0 0
xbufaz AZSRC 0 0 VDD VDD AZ sky130_fd_sc_hd__buf_2
xbufconn CONNSRC 0 0 VDD VDD CONN sky130_fd_sc_hd__buf_2
xbufjoin JOINSRC 0 0 VDD VDD JOIN sky130_fd_sc_hd__buf_2
xbuftrk1 TRK1SRC 0 0 VDD VDD TRK1 sky130_fd_sc_hd__buf_2
xbuftrk2 TRK2SRC 0 0 VDD VDD TRK2 sky130_fd_sc_hd__buf_2

* LOOP CONTROLS
* In clock 9 the stage-1 bottom plates are held only through the loop's UP hold gate, behind which sit the UP
* bus, the tap switches and the ladder, so stage 1 holds tap 32 (row 4, column 0). Both comparators stay in
* reset.
VLOW LOWSRC 0 0
RLOW LOWSRC LOW 50
VHIGH HIGHSRC 0 {vdd}
RH1U HIGHSRC H1U 50
RUR4 HIGHSRC UR4 50
RUC0 HIGHSRC UC0 50

* STAGE 1
* th on both sides, holding: the input switch and the VCM switch are open, and the inputs sit at 0.9 V.
VINP INPSRC 0 0.9
VINN INNSRC 0 0.9
RINP INPSRC INP 50
RINN INNSRC INN 50
xthp INP TOP1P BP1P TRK1 VCM VDD VB 0 th
xthn INN TOP1N BP1N TRK1 VCM VDD VB 0 th
xloop1 TOP1P TOP1N BP1P BP1N LOW H1U LOW
+ LOW LOW LOW LOW UR4 LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW UC0
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW ABOVE1 REFP REFN VDD VB 0 loop

* AMPLIFIER IN AUTO-ZERO
xcore TOP1P TOP1N XP XN AOUTP AOUTN FARP FARN AZ CONN JOIN VDD VB 0 resamp_core
xampp XP VCM AOUTP NBIAS VDD 0 opamp
xampn XN VCM AOUTN NBIAS VDD 0 opamp

* STAGE 2
* AOUTN feeds the P side and AOUTP the N side, as in the channel. Stage 2's loop is left out, because its plates
* sit behind the open input switches, and at typical it moved the figure by under one part in 1e8.
xsh2p AOUTN TOP2P BP2P TRK2 VCM VDD VB 0 sh2
xsh2n AOUTP TOP2N BP2N TRK2 VCM VDD VB 0 sh2

* WIRE LOADS
* As in the channel. The loop is drawn, so these stop at its pins.
CTOP1P TOP1P 0 30.4f ; 160 um x 0.19 fF/um, matched pair
CTOP1N TOP1N 0 30.4f ; 160 um x 0.19 fF/um, matched pair
CBP1P BP1P 0 53.2f ; 280 um x 0.19 fF/um
CBP1N BP1N 0 40.9f ; 215 um x 0.19 fF/um
CTOP2P TOP2P 0 22.8f ; 120 um x 0.19 fF/um, matched pair
CTOP2N TOP2N 0 22.8f ; 120 um x 0.19 fF/um, matched pair
CBP2P BP2P 0 47.5f ; 250 um x 0.19 fF/um
CBP2N BP2N 0 39.9f ; 210 um x 0.19 fF/um
CAOUTP AOUTP 0 76f ; 400 um x 0.19 fF/um, matched pair
CAOUTN AOUTN 0 76f ; 400 um x 0.19 fF/um, matched pair
CVCM VCM 0 129f ; 680 um x 0.19 fF/um
CNBIAS NBIAS 0 26.6f ; 140 um x 0.19 fF/um
CVB VB 0 189f ; 860 um x 0.22 fF/um

* DC PATHS
* The held top plates of both stages, and through CONN the far plates, and stage 2's held bottom plates have
* no DC path. They get their operating point from these noiseless inductors, which are open far below the
* noise floor.
LTOP1P TOP1P VCM 1e12
LTOP1N TOP1N VCM 1e12
LTOP2P TOP2P VCM 1e12
LTOP2N TOP2N VCM 1e12
LBP2P BP2P AOUTN 1e12
LBP2N BP2N AOUTP 1e12

* PROBES
* The voltage across each C_in, summing node against far plate. A unit current into XP is the input, which
* only the input-referred figures use. The probe and the source load nothing.
EACROSSP ACROSSP 0 XP FARP 1
EACROSSN ACROSSN 0 XN FARN 1
IPROBE 0 XP dc 0 ac 1

.control
set num_threads=1
set sqrnoise
* gmin is 1e-14 S as in amp_ac, where the default 1e-12 S on every junction turned the amplifier's loops at
* low frequency. In this run it moves the figure by under 0.1 %.
option gmin=1e-14
noise v(acrossp, acrossn) iprobe dec 10 @FLOOR@ 10g 1
print all > model_noise_autozero.txt
quit
.endc
.end
