Outstep noise of the stage-1 hold, the residue amplifier with stage 2 and the comparator
.include $ROOT/blocks/resamp.sp

* Each block is set in the phase whose noise the channel keeps, with its clocked inputs at DC. The boost
* rail is a clocked pump with no operating point of its own, so a DC rail stands in, as in the ladder bench.
* KLU is left off, because it breaks .noise.

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VB VB 0 {2*vdd-0.2}
VREFP REFPIN 0 {refp}
VREFN REFNIN 0 {refn}
RREFP REFPIN REFP 0.5
RREFN REFNIN REFN 0.5
IBIAS VDD IBIAS {ibias}
xbias IBIAS REFP REFN VCM NBIAS VDD 0 bias
CVCM VCM 0 129f ; 680 um x 0.19 fF/um
CNBIAS NBIAS 0 26.6f ; 140 um x 0.19 fF/um

* STAGE-1 HOLD IN TRACK
* The input pin is driven through 50 ohm. In the channel the bootstrap capacitor holds its charge from the
* hold phase, which an operating point cannot know, so a noiseless 1 GOhm sets its top plate to IN + 0.9 VDD.
VIN1P INSRCP 0 {(refp+refn)/2} ac 1
VIN1N INSRCN 0 {(refp+refn)/2}
RIN1P INSRCP IN1P 50
RIN1N INSRCN IN1N 50
xthp IN1P TOP1P BP1P VDD VCM VDD VB 0 th
xthn IN1N TOP1N BP1N VDD VCM VDD VB 0 th
VBOOT BOOTSRC 0 {(refp+refn)/2+0.9*vdd}
RBOOTP BOOTSRC xthp.ct 1G noisy=0
RBOOTN BOOTSRC xthn.ct 1G noisy=0
CTOP1P TOP1P 0 30.4f ; 160 um x 0.19 fF/um
CTOP1N TOP1N 0 30.4f
CBP1P BP1P 0 53.2f ; 280 um x 0.19 fF/um
CBP1N BP1N 0 40.9f ; 215 um x 0.19 fF/um

* The sample is the difference of the two sides' voltages across C_H, so noise on VCM cancels as in the
* channel. The probes and test sources load nothing.
EHOLD1P HOLD1P 0 TOP1P BP1P 1
EHOLD1N HOLD1N 0 TOP1N BP1N 1
ITH TOP1P BP1P dc 0

* RESIDUE AMPLIFIER IN AMPLIFY, STAGE 2 IN TRACK
* Auto-zero and the far-plate switches are open and the far plates are joined. The op-amps' summing nodes
* and the joined far plates keep the charge of auto-zero in the channel, so noiseless 1 GOhm resistors give
* them their DC levels (output to summing node, far plates to VCM).
VAZ AZ 0 0
VCONN CONN 0 0
VJOIN JOIN 0 {vdd}
VTRK2 TRK2 0 {vdd}
xamp VCM VCM AOUTP AOUTN AZ CONN JOIN VCM NBIAS VDD VB 0 resamp
RDCP AOUTP xamp.xp 1G noisy=0
RDCN AOUTN xamp.xn 1G noisy=0
RFAR VCM xamp.farp 1G noisy=0
xsh2p AOUTN TOP2P BP2P TRK2 VCM VDD VB 0 sh2
xsh2n AOUTP TOP2N BP2N TRK2 VCM VDD VB 0 sh2
CAOUTP AOUTP 0 76f ; 400 um x 0.19 fF/um
CAOUTN AOUTN 0 76f
CTOP2P TOP2P 0 22.8f ; 120 um x 0.19 fF/um
CTOP2N TOP2N 0 22.8f
CBP2P BP2P 0 47.5f ; 250 um x 0.19 fF/um
CBP2N BP2N 0 39.9f ; 210 um x 0.19 fF/um
EHOLD2P HOLD2P 0 TOP2P BP2P 1
EHOLD2N HOLD2N 0 TOP2N BP2N 1
ISH2 TOP2P BP2P dc 0

* COMPARATOR INTEGRATING
* While the input pair integrates, XP and XN fall from VDD towards the point where the latch's NMOS pair
* turns on, and OP and ON stay high. An operating point cannot hold that state, so noiseless 1 kOhm
* resistors keep XP and XN a quarter volt below VDD. The input-referred density then comes from the input
* pair and the tail, whose currents flow as they do early in a decision.
VCP CP 0 {(refp+refn)/2} ac 1
VCN CN 0 {(refp+refn)/2}
xcmpn CP CN VDD DPN DNN 0 0 0 0 0 0 VDD 0 comparator
VXHOLD XHOLD 0 {vdd-0.25}
RXP XHOLD xcmpn.xp 1k noisy=0
RXN XHOLD xcmpn.xn 1k noisy=0

.control
set num_threads=1
set sqrnoise
op
echo "noise_op = $&v(xcmpn.xp) $&v(xcmpn.xn) $&v(xcmpn.op) $&v(xcmpn.on) $&v(xcmpn.tail) $&v(xthp.g)"

* PORT CAPACITANCE
* A unit current across each hold capacitor, far above the switches' corners.
alter @ith[acmag] = 1
alter @ish2[acmag] = 1
alter @vin1p[acmag] = 0
alter @vcp[acmag] = 0
ac lin 1 @PORT@ @PORT@
let hold1 = imag(v(top1p) - v(bp1p))
let hold2 = imag(v(top2p) - v(bp2p))
echo "noise_port_imag = $&hold1 $&hold2"
alter @ith[acmag] = 0
alter @ish2[acmag] = 0
alter @vin1p[acmag] = 1
alter @vcp[acmag] = 1

* STAGE-1 HOLD
noise v(hold1p, hold1n) vin1p dec 10 1k 100g 1
print all > model_noise_hold1.txt
destroy all

* AMPLIFIER OUTPUT
noise v(aoutp, aoutn) vin1p dec 10 @FLOOR@ 10g 1
print all > model_noise_amp.txt
destroy all

* STAGE-2 SAMPLE
noise v(hold2p, hold2n) vin1p dec 10 1k 100g 1
print all > model_noise_hold2.txt
destroy all

* COMPARATOR
noise v(xcmpn.xp, xcmpn.xn) vcp dec 10 1k 100g 1
print all > model_noise_comparator.txt
setplot previous
set wr_singlescale
set wr_vecnames
wrdata model_noise_comparator.data inoise_spectrum
echo "noise_done = 1"
quit
.endc
.end
