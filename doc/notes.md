# Design notes

Failures met while building the channel, with their cause and fix. Figures come from schematic
simulations at the corner named, except where a note says that the drawn loop was extracted.

## Kit delay cell that fails the model check at slow_cold
The strobe and hold delays were first built from sky130_fd_sc_hd__dlygate4sd3_1. At ss and -40 C
ngspice stops in BSIM4 parameter checking (Dsub and Pclm negative) on the cell's long hvt PMOS,
unless the start-up file sets ng_nomodcheck, as signoff's does. clkgen uses chains of
clkdlybuf4s50_1 instead, which pass the check, about 0.40 ns a stage at typical, 0.66 ns at
slow_cold and 0.30 ns at fast_hot (scratch runs of the cell alone). sh2 still has one
dlygate4sd3_1, which runs under signoff's start-up file. The strobe delay has since left the
chain for one slow inverter (see whole-channel run time).

## d_cosim ports wider than 31 bits
The control first had one 91-bit output vector. vlnggen's shim does not handle Verilator's wide
ports (VL_OUTW), and it tests each bit with `1 << i` on an int, so bits above 30 of a 64-bit port
come out wrong. The cosimulation wrapper now splits the outputs into three ports of at most 31
bits, which d_cosim lists in declaration order, each from its top bit down. vlnggen also names its
library after the first .v file on its command line and writes `.so` when there is none, so the
Makefile renames it.

## Icarus and array parameters
Icarus 13 refuses unpacked and packed array parameters, which the reset test needs. The overrange
tables are flat 24-bit vectors, three bits a decision.

## Ladder unit length
With w = 5.73 um and l = 4 um a unit of four res_high_po devices has a sigma of 0.31%, above the
0.3% ceiling of the plan. At l = 5 um it is about 0.27%, so the ladder is 5.7 kOhm at typical and
6.3 to 6.6 kOhm at the slow corners, a little above the plan's 4 to 6 kOhm. The reference current
falls accordingly.

## Bootstrap charging device
In the track-and-hold the device that pulls the switch gate's bootstrap node up stayed half on
when driven from 0 to VDD, while its source sat at IN + VDD, and drained the bootstrap capacitor.
It is now driven by the boosted phase.

## Middle tap against the input at the sampling edge
The control closes the stage-1 hold on the middle tap at 2T, the same edge that ends tracking.
The hold path (0.8 ns from the control, a kit gate and a level shifter) is as fast as the input
switch's turn-off, so the ladder could fight the 50 ohm source while the sample is taken. clkgen
now also gates each sampling hold with the track phase delayed by six delay cells (about 2.4 ns
at typical), so the hold closes only after the input switch has opened.

## Stage-2 tracking starts at 5.5T
The plan starts stage-2 tracking at 5T, the edge on which the control captures decision 7. The
comparator's outputs, and so a look-ahead gate, stay high for about 3 ns after that edge, and the
input switch would join a ladder bus to the amplifier output. Tracking starts at 5.5T instead,
which still leaves the amplifier 2.5 clocks to recover from the kick before the 8T sample.

## Device count
The first level shifter had ten devices, and the two DACs alone held about 1,920 devices. The
level shifter now drives its output inverter from the core directly (eight devices), and the tap
selection is a row and column tree with 17 selects a bus, not 65.

The shifter is back at ten devices, since its limited pull-ups need a series PMOS each, and the
charge pump's gate pumps add about 50. The channel now holds 2,671 kit devices (transistors,
ladder units and MiM capacitors, counted through the hierarchy of blocks/), above the plan's
2,500, of which 2,002 are in the two loops.

## Wrapper path for d_cosim
A first run of the whole channel converted nothing: the conversion bench filled in $ROOT only in
its own deck, so d_cosim could not load the control from the wrapper and ngspice ran on with a
message. The bench now writes the project's included files out in place with the path filled in,
and treats a d_cosim load failure as a failed run. The control now sits in the sequencer wrapper
(blocks/sequencer.sp), which conversion.sp includes like the other wrappers, so it is written out
the same way; a unit test checks that the expanded deck holds the library's full path.

## Hold gates that dragged the floating plates
The first loop had 12 um hold gates, sized like the look-ahead gates. Each hold gate opens on the
falling clock edge while both plates of C_H float, and its channel charge dropped the bottom plate
by 0.3 V and, through C_H, the top plate with it (loop bench at typical, scratch run with more
probes). The drop depends on the tap voltage, so the differential top plate moved by 13 mV at one
decision and the comparator took 10 ns to decide. In stage 2, where C_H2 is only ten units, the
same charge can pull the plates below ground. The hold gate only keeps a bottom plate that the
look-ahead gate has already settled, so it is now 1 um. The settling error of the loop bench went
from 3.0 to 0.006 LSB1 at typical.

## Whole-channel run time
The first cut's whole-channel conversion took 21 to 36 CPU-minutes in CI (55 to 60 under an
earlier, heavier load), against the 15 minutes planned. We counted its time points in a
scratch run of the first 23 clocks at typical with every node saved: about 340 a clock, nine
in ten of them within 4 ns of a clock edge. The step before each accepted point was charged to
the node that strayed furthest from a straight line through the two points before it. From
0.25 to 2 ns after every edge that node was an internal node of the strobe's five delay cells,
whose twenty stages switch one after another.

Two causes were found, and both were acted on.
- ngspice cuts trtol from 7 to 1 in any deck that holds XSPICE devices, and says so in its log,
  because a code model keeps no truncation error of its own. That made the steps everywhere
  about half as long as the usual setting allows. Our code models are the bridges, whose outputs
  are straight ramps with breakpoints at both ends, and d_cosim, whose outputs are events. The
  configuration first restored 7 through signoff's start-up file (set xtrtol=7). At 7, though,
  latches decided wrongly within single long steps, so it now sets 3 (see Latch decisions and
  the truncation tolerance). A looser trtol had earlier seemed to do nothing for this reason.
- The strobe delay is now one inverter with a 2.5 um NMOS and a 0.6 um PMOS on a 35 fF MiM load,
  followed by a kit inverter. The slow node ramps smoothly, so it costs a few steps where the
  chain cost about 25. Both edges take about 2.4 ns at typical, against 2.5 and 2.2 ns for the
  chain, and 1.4 to 4.1 ns over the corners (chain 1.7 to 3.9 ns). Scratch runs of clkgen alone.

Scratch runs of the same 23 clocks at typical (Newton iterations, which the solver's statistics
count exactly, and CPU time on a shared machine):

| Deck | Iterations | Accepted points | CPU |
|---|---|---|---|
| first cut | 33,791 | 6,031 | 641 s |
| strobe from one slow inverter | 27,442 | 5,172 | 544 s |
| the same with xtrtol = 7 | 14,202 | 2,613 | 206 s |

A larger itl4 and a looser abstol and vntol changed nothing that mattered. Device bypass saved
about a fifth of the CPU time but moved six of the eight codes by one or two LSB, probably
through stale charge on the floating plates, so it is not used. The whole eight-level deck at
typical with the new strobe and xtrtol = 7 (scratch run before the wire loads) read 512, 768,
255, 1022, 1, 672, 364, 531, worst 0.50 LSB, in 90,592 iterations.

The loop bench keeps the whole channel, since it is now cheap enough.

At trtol 3, with the ten-device shifters and the column shifter, the typical conversion took 32
CPU-minutes (signoff sim, mostly on a lightly loaded machine), and each conversion of a signoff
run with seven jobs on eight cores 45 to 55. The budget of 15 is missed by a factor of two even
alone. Three quarters of the analysis time is the loading of the devices (ngspice's statistics,
30-clock scratch run), so the next steps are fewer simulated devices per stage, for which a
stage-1-only loop bench is the first candidate, and fewer time points per edge.

## Previous residue carried through auto-zero
The first whole run missed its level rows: 7.6 LSB at typical and 4.5 to 8.6 LSB over the
corners (run of .ci/run on a clean clone, schematic). At typical the levels at +0.5 and -0.5
read 760 and 259 (ideal 768.1 and 255.9), and the level at a common mode of 0.95 V read 5 to
8 LSB high at every corner. A scratch run at typical that converted +0.5 first after reset
read 768 exactly, so the error came from the conversion before.

A scratch run that converted 0 and then +0.5 showed the path. At 9T clkgen switched JOIN off
and auto-zero on at the same moment, and the level shifter falls more slowly than it rises
(0.17 ns rise, 0.55 ns fall at typical), so auto-zero closed while the far plates of C_in were
still joined. Auto-zero pulls each summing node towards its op-amp's output, which still
carried the previous residue (-504 mV between the sides), and that step put a differential
charge on C_in through the joined far plates (-174 mV between them 2 ns after 9T). CONN then
handed it to the top plates: +9.1 mV, or 7 LSB, after a conversion of 0.

The three amplifier phases now come from one chain of six delay cells on CNI in clkgen. At 9T
JOIN opens at once, CONN closes after three cells and auto-zero after four. At 10T auto-zero
opens at once, CONN after three cells, and JOIN closes after six. From the cell delays (0.30 to
0.66 ns) and shifter edges measured for the first cut, each boosted gate should fall 0.6 ns or
more before the next one rises. That is an estimate: no bench measures these margins yet, and
the other ordered pairs of the timing (VCM before the input switch, hold before bus, stage-2
tracking) still rely on the first cut's delays.

Scratch runs at typical on the schematic with this clkgen:
- the eight levels of the conversion deck read 512, 768, 255, 1022, 1, 671, 364, 531 (ideal
  512.0, 768.1, 255.9, 1022.7, 1.3, 672.1, 364.9, 531.5), worst 0.57 LSB, 34 CPU-minutes;
- the level at x = -0.2871 converted at common modes of 0.9, 0.95 and 0.85 V, right after
  +0.5, read 364 each time. The common-mode error of the first run came from the same
  carried residue, since the level at 0.95 V followed the one at 0.85 V, and no second
  cause was seen.

The clean-clone run of .ci/run confirmed it at every corner: worst 0.566 LSB at typical and 0.560
to 0.591 LSB at the other three.

## Charge-pump start-up at the slow corners
The boost bench counts the clocks from the end of the supply ramp until VB stays within 5% of
its final value. The first pump needed 12 clocks at slow_cold and slow_hot after the 100 ns
ramp, against 10. Its node waveforms in scratch runs at slow_cold showed the cause. The charging
pair took its gates from B and A, which sit near VB when high, so while VB was low the
thick-oxide NMOS had little overdrive over a threshold raised by its body on VSS. A and B were
recharged only part of the way to VDD each half clock (1.1 V of 1.62 V at the third clock), and
VB gained about a fifth of the remaining way a clock. The load dips VB about 0.12 V below its
mean, so VB had to come within about 30 mV of its final value before the count stopped.

Scratch runs of the bench's deck (100 ns ramp, 50 clocks after it, schematic):

| Attempt | Change | slow_cold | slow_hot | Supply current at typical |
|---|---|---|---|---|
| first cut | | 12 | 12 | 372 uA |
| 1 | switches three times wider | 7 | 7 | 419 uA |
| 2 | the charging pair gets its own 1 pF gate pump | 5 | 5 | 437 uA |
| 3 | both pairs get gate pumps with non-overlapping phases, drivers as before | 5 | 5 | 393 uA |

The pump now gives each switch pair its own gate pump between VDD and 2 VDD (1 pF for the
charging pair, 2 pF for the output pair), which settles within two clocks whatever VB is. The
gate phases come from CK0 and CKB0 through kit OR and AND gates that also sense PA and PB, and
the pump drivers sit three inverters behind. A switch therefore turns on only after its pump
node has settled and turns off before the node moves. The pump capacitors and the decoupling
are unchanged, and the gate pumps add 6.6% to the capacitor area.

| Corner | Clocks | VB final, V | VB lowest after start-up, V |
|---|---|---|---|
| typical | 4 | 3.47 | 3.36 |
| fast_hot | 4 | 3.79 | 3.65 |
| slow_cold | 5 | 3.13 | 3.00 |
| slow_hot | 5 | 3.12 | 2.99 |

These come from the boost bench at each corner (signoff sim, schematic, before the column
selects got their own shifter and before trtol 3). After the 10 us ramp VB is inside the band
as the ramp ends at every corner. In scratch runs the highest VB at fast_hot was 3.86 V, and the
steady ripple fell by 9 to 16% at every corner. The bench keeps its load, because reset can be
released while VB is still rising. It now stops 48 clocks after each ramp in place of 80; a
300-clock run at slow_cold gave the same count and levels. The new pump switches more, so the
bench still takes 7 to 9 CPU-minutes a corner.

The whole signoff run that followed, with the column selects on their own shifter and trtol 3,
read 4 and 5 clocks at typical and the slow corners but 44 at fast_hot. There VB settled at
3.764 V and its lowest dip was 3.576 V, on the edge of the 5% band, because each falling edge
raises four column shifters that draw about 1.7 pC each from VB. The decoupling grew from 2720
to 3600 MiM units (about 40 pF), and signoff sim of the boost bench then read 4 clocks at
fast_hot (lowest dip 3.621 V against a final 3.767 V) and 6 at slow_hot (schematic).

## Comparator kickback on the floating plates
The loop bench first read the bottom plates 0.1 ns before the strobe crossed VDD/2 and found
1.3 to 4.3 LSB1 of differential error. A scratch run at typical with the buses and plates probed
showed the plates within 0.12 LSB1 of the compared taps at the first two decisions until the
strobe starts to rise, and then a kick of about 40 mV on the differential top plate within
0.1 ns, as the StrongARM's tail turns on. The kick returns when the latch resets, so no charge is
lost, but it works against the input while the latch decides. The bench now reads the plates
0.3 ns before the strobe's midpoint, ahead of its rise, and compares them with the taps read
1 ns before the clock edge. Read at the same instant as the plates, the taps themselves were
pulled by up to 39 mV by the buses moving onto them (loop bench at typical, lowest compared tap
0.509 V read as 0.548 V), which gave 1.5 to 4.3 LSB1 of false error at the four corners. A try
at the strobe's 10% crossing read 21 LSB1, which the probed run does not show at any strobe, and
is not used. A smaller input pair,
or a preamplifier in front of the latch, would shield the plates. The comparator's trim search
runs behind 0.5 pF and does not see this.

## Residue amplifier
Figures from the amp and amp_ac benches and scratch runs of the op-amp alone.
- pfet_01v8 at L of 0.35 um or more barely conducts at a 0.9 V gate drive, and the mirror's gate
  sat near 1.28 V. Every PMOS of the op-amp is pfet_01v8_lvt.
- The mirror path that drives the output NMOS held the phase margin at 32 to 45 deg. That path
  was shortened, and a four-unit capacitor from the first-stage output to the NMOS gate keeps the
  push-pull action fast.
- The amplifier first settled with a 58 ns time constant, because the unity-gain frequency read
  from the loop included the feed-forward path; gm1/C_c was only 87 MHz. C_c went from 24 units
  to 16.
- The auto-zero margin at fast_hot was 42.7 deg. R_z of about 4.7 kOhm and a smaller coupling
  capacitor give 53 deg.
- The output common mode moved by -46 mV with a 0.84 um JOIN switch and by +35 mV with 0.42 um.
  At 0.6 um the charge of JOIN cancels that of the auto-zero and CONN switches within 10 mV.
- sh2 first let the stage-2 hold gates kick VCM as it started tracking. It now closes its input
  switch before its VCM switch.
- The open-loop gain is 64 to 69 dB against the 70 dB target, which leaves a static gain error
  of 1.2 to 1.6%. C_in is 26 units, chosen with the estimated loads on TOP1 (doc/floorplan.md)
  and that loss, for a gain of 16.02 at typical.
- The amp bench first drove AZ, CONN and JOIN from ideal sources and alternated the sign of the
  output, which is the kindest case for settling. With its phases from clkgen at the control's
  edge times, the slow_hot settling read 0.45% and then 0.64% with the wire loads and C_in of
  26 units, against 0.4%. A scratch run showed that the residue left at 7.5T depends on the
  kick that stage 2 gives at 5.5T: 0.31% after an output of the other sign, 0.45% after zero,
  0.59% after the same sign. We tried three fixes, each a scratch run of amp at slow_hot and
  amp_ac at fast_hot, with the wire loads:

  | Tail | R_z | Settling, slow_hot | Auto-zero margin, fast_hot | Gain error, slow_hot |
  |---|---|---|---|---|
  | 30 uA (first cut) | 4.7 kOhm | 0.64% | 45.2 deg | -0.04% |
  | 40 uA | 4.7 kOhm | 0.39% | 44.9 deg | -1.2% |
  | 50 uA | 4.7 to 7.5 kOhm | 0.29 to 0.31% | 44.5 to 45.5 deg | -2.2% |
  | 45 uA | 6.6 kOhm | 0.34% | 46.1 deg | -1.7% |

  The tail then went to 45 uA with R_z of 6.6 kOhm. These margins were read against the loop's
  phase at 10 kHz, and the settling with stage 2 joining at 5.5T, so both were optimistic. The
  op-amp was redrawn later (Auto-zero margin and settling at the corners).

## Comparator and its trim search
Figures from the comparator bench and scratch runs.
- At reltol 1e-3 one seed's offset read 11.5, 12.6 and 13.5 mV at steps of 0.2 ns, 1 ns and
  50 ps, since the latch amplifies the solver's tolerance. The search deck sets reltol 1e-5.
- The first trim put bits 0 to 4 on one side and the sign bit on the other, which changed the
  load with the code and left a 5.5 mV step between codes -1 and 0 at slow_cold. Every bit now
  moves its weight from one side to the other, and the step is about 2.2 mV against 1.8 mV a code.
- Weights built from `m` copies shared one mismatch draw, so each weight is one device of scaled
  width.
- Signoff's start-up file sets ngbehavior=hsa, which changes the mismatch draw, so hand runs
  take signoff's start-up folder to reproduce a seed.
- Each trial of the search now simulates one clock and reads its first decision, which lay
  within 0.03 mV of the fourth decision on seven seeds. The search reuses the decisions at zero
  input and searches the trimmed offsets within +-4 mV, widening to +-64 mV at the window's edge,
  so the 30 seeds at typical take about 6 CPU-minutes in place of 51, with the same codes and
  the same 0.5 mV grid (hand runs and signoff sim, schematic). Two seeds whose offset at the
  chosen code lies on a bin edge (0.473 and 0.496 mV at four clocks) read one bin higher.

## Level shifter edges
The level shifter's output fell late because the gate of its output inverter (XB) rose only
through the 0.42 um PMOS of a ratioed cross-coupled pair, which had to stay weak so that the
3 um NMOS could overpower it. Every boosted switch opened 0.4 to 0.8 ns later than it closed
(design review, finding 13), and a column select opened its tap switches 1.8 ns after its input
at typical, after the strobe at typical and fast_hot.

Each pull-up of the pair now has a series PMOS gated from the VDD side. While the pull-down on
that side fights it, this gate sits at VDD and passes only a small part of the full current, so
the pull-ups are sized for the edge they drive (2 um on the XB side) and the crowbar current of
the ratioed pair is gone. The output NMOS went from 2 to 3 um. Scratch runs of the shifter alone
(schematic), from the input's midpoint to the gate crossing the threshold of a switch on the
lowest tap:

| Load | Corner | Rise before | Rise after | Fall before | Fall after |
|---|---|---|---|---|---|
| one 2 um gate | typical | 0.16 ns | 0.15 ns | 0.58 ns | 0.39 ns |
| one 2 um gate | slow_hot | 0.22 ns | 0.21 ns | 0.84 ns | 0.55 ns |
| 18 column gates and 80 fF | typical | 0.79 ns | 0.80 ns | 2.02 ns | 1.35 ns |
| 18 column gates and 80 fF | fast_hot | 0.61 ns | 0.62 ns | 2.11 ns | 1.44 ns |

With a small load the fall still trails the rise by 0.2 to 0.3 ns, since it waits for the input
inverter and for X. The charge drawn from VB over a rise and a fall with a hold gate moved by -4
to +3% over the corners, and the input capacitance doubled to about 16 fF.

With it the phases bench read 0.31 ns at typical but -0.31 ns at fast_hot (signoff sim), where
the strobe follows a select's input by 0.93 ns and even the rising column select reached the top
of the tap range only 0.03 ns before the strobe. The column selects therefore have their own
cell, lvlshift_column, with the same limited core and the XB side scaled up: core pull-downs of
6 and 3 um, an XB pull-up pair of 5 + 5 um and an output inverter of 7 um PMOS and 8 um NMOS.
Alone with 18 column gates its output falls to the tap threshold in 0.67 ns at fast_hot, against
1.25 ns for the common cell. It draws 12 to 17% more charge from VB per edge pair and has about
29 fF of input capacitance, so the row selects keep the common cell. The phases bench then read
0.26 ns at fast_hot and 0.46 ns at typical (signoff sim, schematic), where the smallest margin
is the stage-2 VCM switch against its input switch. The drawn loop grows to 325 by 900 um and
still passes DRC and LVS, and the loop alone settles to 0.009 LSB1 at typical on the extraction.

## Drawn loop, first cut
The loop is drawn as a straight chain of 66 row cells with the decision row below it. Every net
of the array takes its own metal3 track beside the rows, so the extraction holds about 12 pF of
wiring in all: about 320 fF on each UP and DN bus, 55 fF on each comparator output and 720 fF of
VB. The loop alone meets its settling row on the extraction at every corner (0.035 LSB1 worst, at
slow_cold). The buses carry about as much wire as the plan's whole bus budget of 0.3 pF, so the
array's tracks should be shortened before the extraction goes into the channel.

A scratch copy of the configuration that gives the loop its layout key ran the loop bench at
typical on the extraction of both loops in 19.5 CPU-minutes, where the schematic took 8.8 at
trtol 7 (signoff sim, lightly loaded machine). The extraction holds 4,653 capacitors, 3,945 of
them between signal nets (6.7 pF, 686 of them above 1 fF), and the coupled nets hold the time
step down. Its tap probes also need the flattened names (xdac_t50 in place of xdac.t50). At that
cost each whole-channel conversion would take about 45 CPU-minutes, so the channel still runs the
loop's schematic until the tracks are shorter or small couplings are lumped to ground in an
extraction of our own.

## Latch decisions and the truncation tolerance
In the clean-clone run of .ci/run with trtol at 7 the loop bench missed both its rows: 39 LSB1
before the strobe at typical, and 10 LSB1 of settling at slow_hot. Both came from the solver,
not the circuit.

- At typical STRB1 rose at 11.56T, 12.56T and 13.56T with reset low. A scratch run of the loop
  deck to 600 ns with the ICG probed shows EN1 at 0 within 5 mV throughout, and the ICG's latch
  clean for nine clocks. At 11.5T one 0.5 ns step took SCK from 0 to 1.2 V, and in the next the
  latch's storage node fell from 1.79 V to 0.11 V. The trapezoidal rule rang on the latch's few
  femtofarads, which the truncation check at trtol 7 did not catch. clkgen alone, whose steps
  stay short, never flipped.
- At slow_hot the seventh decision of the first conversion (8.62T) went the wrong way with
  +19.4 mV on the top plates, the same input on which the third decision had gone the right way.
  Scratch runs of the same deck to 900 ns at trtol 3 and at trtol 1 both decide it correctly,
  and their strobes agree within 0.03 ns, where the run at 7 put one 0.4 ns early.

Scratch runs of the loop deck to 520 ns at typical, and of the conversion deck's first 30 clocks
at typical (Newton iterations):

| Setting | Latch in reset | Loop deck, 520 ns | Conversion, 30 clocks |
|---|---|---|---|
| trtol 7 | flips | 6,965 | 20,654 |
| trtol 7, Gear | clean | 7,798 | 28,005 |
| trtol 7, chgtol 1e-16 | clean | 9,967 | not run |
| trtol 7, xmu 0.4 | clean | 6,489 | 20,271 |
| trtol 3, xmu 0.4 | clean (slow_hot, to 900 ns) | not run | 26,977 |
| trtol 2, xmu 0.4 | not run | not run | 30,887 |
| trtol 1 | clean | 11,035 | not run |

The configuration now sets xmu = 0.4, which damps the ringing at no cost, and trtol 3, which
costs a third more iterations than 7 but decides as trtol 1 does. With xmu alone at trtol 7,
signoff sim of the loop bench read 0.0077 and 0.157 LSB1 at typical, but 1.0 LSB1 of settling
at slow_hot from that wrong decision.

## Crossed corners
Each block's shortest bench was run once at the four crossings that the specification's ranges
allow, outside CI, from tests/cases/crossed_corners.toml and tests/cases/crossed_loop.toml
(signoff sim, one bench and one corner a run, schematic except loop_alone, which runs on the
extracted loop). The ladder and comparator ran without mismatch, so they show only that both
work there. The conversion and loop benches, which take the whole channel, were not run.

| Bench, figure | slow, -40 C, 1.98 V, high R and C | fast, 85 C, 1.62 V, low R and C | fast, 27 C, 1.8 V, high R and C | slow, 27 C, 1.8 V, low R and C |
|---|---|---|---|---|
| phases, min_margin_ns | 0.303 | 0.448 | 0.376 | 0.387 |
| amp_ac, amplify / auto-zero margin (deg) | 101.5 / 48.0 | 82.9 / 48.9 | 97.1 / 65.9 | 84.9 / 48.8 |
| amp, settle_error_pct | 0.199 | 0.209 | 0.194 | 0.224 |
| amp, gain_error_pct (printed) | +1.64 | -5.74 | +0.93 | -1.87 |
| boost, startup_clocks | 5 | 4 | 4 | 5 |
| loop_alone, settle_error_lsb1 (extracted) | 0.018 | 0.0098 | 0.021 | 0.021 |
| ladder, tap_error_mv, no mismatch | 0.00003 | 0.00003 | 0.00003 | 0.00002 |
| comparator, trimmed offset, no mismatch (mV) | 0.25 | 0.25 | 0.25 | 0.25 |

No block stopped working, and every row held. The one figure to watch is the amplifier's gain
at fast transistors, hot and 1.62 V: 5.7% low, against 3.1% at fast_hot. The residue then spans
less of stage 2's range, which the overrange absorbs, but the conversion itself was not run
there.

The conversion was later run at two of these crossings on the loop's and the comparator's
extraction (commit 670ee41, `signoff sim tests/cases/crossed_corners.toml conversion_25mhz`, one
corner a run, on a machine shared with a clean-clone CI run): fast transistors at 85 C and 1.62 V,
where the amplifier's gain is lowest, and slow transistors at -40 C and 1.98 V, where the phases
bench read its smallest margin and the loop's devices are slowest.

| Crossing | Codes | Worst error | Power | CPU |
|---|---|---|---|---|
| fast, 85 C, 1.62 V, low R and C | 512 767 256 1021 2 671 368 532 | 1.24 LSB | 1.93 mW | 40.5 min |
| slow, -40 C, 1.98 V, high R and C | 511 768 255 1022 1 672 367 531 | 0.50 LSB | 2.50 mW | 49.1 min |

Both stay within the 2 LSB that every corner must meet. At the fast crossing the levels 1.5 LSB
inside each end read one code further in (1021 for 1022.7, 2 for 1.3) and the two threshold
levels at the common-mode limits read one code off the fast_hot run of CI, which fits a residue gain about 5% low: the amp bench read -4.4% at fast_hot on the
comparator's extraction.

The short benches were run again at the four crossings on the circuit with C_H of 93 units and
C_in of 21 (commit 4755f8b, `signoff sim` with tests/cases/crossed_corners.toml and
tests/cases/crossed_loop.toml, one bench and one crossing a run, eight runs at a time). The
ladder and comparator ran with their 50 and 30 seeds this time. Each deck holds the netlists it
holds in CI: the loop and the comparator extracted where the bench takes them, every other block
a schematic.

| Bench, figure | slow, -40 C, 1.98 V, high R and C | fast, 85 C, 1.62 V, low R and C | fast, 27 C, 1.8 V, high R and C | slow, 27 C, 1.8 V, low R and C |
|---|---|---|---|---|
| phases, min_margin_ns | 0.303 | 0.427 | 0.373 | 0.389 |
| amp_ac, amplify / auto-zero margin (deg) | 96.2 / 51.7 | 82.6 / 53.1 | 95.5 / 66.2 | 83.8 / 55.0 |
| amp, settle_error_pct | 0.046 | 0.054 | 0.050 | 0.075 |
| amp, gain_error_pct | +1.654 | -1.683 | +1.317 | -0.442 |
| boost, startup_clocks | 5 | 4 | 4 | 5 |
| loop_alone, settle / pre-strobe error (LSB1, extracted) | 0.0009 / 0.275 | 0.0011 / 0.286 | 0.0005 / 0.288 | 0.0008 / 0.272 |
| ladder, worst tap error over 50 seeds (mV) | 0.476 | 0.471 | 0.470 | 0.478 |
| comparator, trimmed offset over 30 seeds (mV) | 0.75 | 0.75 | 0.75 | 0.75 |

No block stopped working, and every row held but one. The residue gain at fast transistors, 85 C
and 1.62 V reads -1.683%, 0.02% beyond the 1.66% of the own row, which binds at the four locked
corners only. At slow transistors, -40 C and 1.98 V it reads +1.654%, just inside. The spread
between these two crossings is 3.34% against the row's window of 3.32%. A unit of C_H moves every
corner by about the same 0.25%, so no C_H holds both, and C_H stays at 93 units, which holds the
locked corners with 0.24% to spare. The crossing stands in signoff/pending
(amp_gain_error_crossing).

The conversion ran at the same two crossings as before on the same commit
(`signoff sim tests/cases/crossed_corners.toml conversion_25mhz`, one crossing a run, two runs at
a time, extracted loops):

| Crossing | Codes | Model | Worst error | Power | CPU |
|---|---|---|---|---|---|
| fast, 85 C, 1.62 V, low R and C | 511 767 256 1022 1 671 368 531 | 512 768 256 1022 1 672 368 531 | 0.62 LSB | 1.66 mW | 40.3 min |
| slow, -40 C, 1.98 V, high R and C | 512 768 255 1022 1 672 368 531 | 511 768 255 1023 1 671 368 531 | 0.55 LSB | 2.05 mW | 47.7 min |

Both hold the 2 LSB of every corner, and the model agrees within a code on every level.

## Drawn loop, second cut
On the first cut's extraction one decision at tap 32 went the wrong way at +10 and +20 mV, because
XP and XN carried 174 and 209 fF of wire in a decision row 325 um long (design review, finding
20). The loop was redrawn with single-finger tap and row switches turned along their rows,
tracks cut to their connections, the gates under the buses behind a VSS shield, and the
comparator as one mirrored row with tracks in matched pairs. The block generator now packs nets onto shared tracks, places risers
where the row asks, and can match spans and wire lengths of paired nets.

We measured the comparator inside the extracted loop with a scratch deck at typical: the inputs
behind 10 kOhm and 45 MiM units as in the comparator bench, trim code 0, no mismatch, the
offset by bisection over nine one-clock trials, and the decision time from the strobe's
midpoint to DP's midpoint. The same deck on the schematic reads -0.20 mV, 0.61 ns at 10 mV and
0.65 ns at 1 mV (signoff sim, 3.6 CPU-minutes). Each run on the extraction took about 4.6.

| Drawing | XP, XN (fF) | OP, ON (fF) | Offset | Decision, 10 mV |
|---|---|---|---|---|
| tracks between VSS shields, varactor gates in the upper channel | 57.2, 58.3 | 32.6, 32.3 | -3.55 mV | 2.00 ns |
| varactor gate contacts below, tracks XP, XN, OP, ON outwards | 29.0, 29.8 | 13.4, 13.0 | beyond -8 mV | 1.49 ns |
| tracks OP, XP, XN, ON, tail halves inside the ABBA pair | 33.1, 33.8 | 13.0, 13.5 | -2.39 mV | 1.56 ns |
| 5.5 um more track on XP and 3 um on OP | 33.9, 33.9 | 13.4, 13.5 | -1.73 mV | 1.59 ns |
| latch and inverters in the middle, the pair split about them | 32.8, 33.4 | 11.0, 10.5 | +0.92 mV | 1.54 ns |

- In the first redraw TOPP's track lay beside the strobe's and took 1.3 fF from it, which kicks
  a top plate of 0.5 pF by about 4 mV as the strobe rises. The inputs now have their own pair of
  tracks behind a shield, and a half of the tail stands between each A and B device, so both
  inputs see the strobe alike (0.67 and 0.75 fF).
- With XP nearer the devices than XN, each of XN's wires ran 1.4 um further, which gave XN 3.4 fF
  more. The nearer net's wires now run on to the farther net's track.
- Ordering the tracks XP, XN, OP, ON put XN beside OP but XP far from ON (1.56 against 0.58 fF),
  and the offset went past the search's 8 mV bound. The mirror order OP, XP, XN, ON fixed it.
- The last drawing keeps the crossing of OP and ON inside the latch and needs no extra track.
  Its offset lies within 1.2 mV of the schematic's, but the decision takes 2.5 times as long.
  At 1 mV it takes 1.82 ns, since that input lies only 0.08 mV past its threshold. The latch's
  1 um devices carry only a few femtofarads of their own on OP and ON, and the varactors about
  40 fF on XP, so 11 and 33 fF of wire slow both phases of the decision. The 20% aim needs a
  hand-placed latch with its cross-coupling in local interconnect, and the varactors packed
  closer to the pair.

The hold shifter failed next. Its internal nets INB, X and XB carried 16, 13 and 18 fF of
wire, so HUPB fell about 0.5 ns later than on the schematic, after the UP bus had begun to move,
and the held plates followed the bus (0.70 LSB1 before the strobe and a wrong decision at
typical, scratch run of loop_alone). The shifter's devices now stand in the order of their
switching path with each internal net rising between the devices that it joins: 6.5, 6.0 and
8.8 fF.

The loop_alone bench itself first moved the selects at the clock edge. Even the schematic then
let the held bus move before the hold gate opened at slow_cold (2.25 LSB1 before the strobe,
and a wrong decision), the race of design review finding 2 that the control's output delay
prevents in the channel. The selects now come from an XSPICE flop on clkgen's CKL with the
control's 0.8 ns and bridges from blocks/outstep.sp and 44 fF of select wire, and the schematic
reads 0.0009 LSB1 before the strobe at slow_cold and the extraction 0.247. The extraction's
margin is thinner because its hold shifter is still slower than the schematic's.

The channel's conversion bench lists its cells without the loop and includes blocks/loop.sp, so
it still simulates the loop's schematic although the configuration gives the loop its layout
key. A scratch copy that takes the extraction in both loops (commit dc3ab90, signoff sim at
typical) read 511, 767, 255, 1022, 1, 671, 367, 531, worst 0.605 LSB, 2.16 mW (schematic: 768 at
the second level, 0.566 LSB, 1.87 mW), in 47.8 CPU-minutes on a machine shared with four other
whole-channel conversions, against the 20 CPU-minutes that a conversion with the extraction may
take.

## Whole-channel run time, second pass
The typical conversion took about 32 CPU-minutes on the schematic, and the drawn loop's
extraction was to go into the channel. We measured each change on the conversion deck cut to
its first 30 clocks at typical, and then ran the whole deck at every corner with the changes
together. All runs took one thread on a machine shared with other simulations, where CPU times
scatter by about 10% from run to run, so the Newton iterations are the firmer figure.

| Deck, first 30 clocks at typical | Iterations | CPU, schematic | CPU, extraction |
|---|---|---|---|
| as committed before | 34,189 | 478 s | 837 s (35,681 iterations) |
| clkgen delays from slow inverters | 33,886 | 443 s | |
| the same, parallel copies folded | 33,930 | 478 s | 650 s (34,642 iterations) |
| clkgen delays and reltol 2e-3 | 25,864 | 340 s | |
| all three | 25,864 | 316 s | |

With all three changes the whole typical conversion took 25.8 CPU-minutes on the schematic and
read the recorded codes, but the other corners did not (whole deck, schematic, the ladder's
units folded in every run):

| Run | Codes | Recorded | CPU |
|---|---|---|---|
| typical | 511 768 255 1022 1 671 367 531 | the same | 25.8 min |
| slow_cold | 512 768 255 1022 1 672 368 531 | 512 768 255 1022 1 672 367 531 | 27.5 min |
| slow_cold, reltol 1e-3 | 512 768 255 1022 1 671 367 531 | as above | 33.0 min |
| slow_hot | 510 768 256 1022 1 671 368 532 | 511 767 255 1022 1 672 367 531 | 23.1 min |
| typical, 5 MS/s | 511 766 254 1022 0 673 368 531 | 511 766 254 1022 0 673 366 531 | 22.4 min |

Levels 5 and 6 lie on stage-1 thresholds at the common-mode limits, so each lever moved one of
them by a code at slow_cold. At slow_hot the codes moved by up to two and the worst error rose
from 0.62 to 1.50 LSB. A further slow_hot run with the delay chains and reltol 2e-3 read the same
510 768 256 1022 1 671 367 532, so reltol 2e-3 or the folded ladder units are the cause there,
and at slow_cold with reltol 1e-3 level 5 still moved by one. Neither the clkgen change nor
reltol 2e-3 is kept, and each needs every corner and the 5 MS/s run before it returns.

- Folding. A bench that folded identical kit devices in parallel into one instance with m = N
  took each loop of the first cut's extraction from 1,419 devices to 818 and the channel from
  16,499 equations to 11,442, for 23% less load time, with the iterations unchanged but for
  rounding. It rewrote the netlist that the configuration hands the bench, and the loop's second
  cut draws its switches as single devices anyway (1,038 instances), so the bench does not fold.
  Folding the schematic's ladder units saved nothing measurable, since resistors cost little to
  load.
- clkgen. The 18 delay cells held 144 transistors. We first replaced each chain by one slow
  inverter on a MiM load tuned to the chain at typical. A slow inverter's edge rests on one
  device type, whose spread over the corners is wider than the chain's: the PMOS edge came out
  30% longer at slow_cold and 24% shorter at fast_hot, the NMOS edge 28% longer at slow_hot
  (scratch runs of clkgen alone). The second cut made every edge that must wait an NMOS
  discharge, sized so that it is never shorter than the chain, with two inverters with strong
  PMOS for CONN, which waits on both edges, and one kit delay cell left between CONN and
  auto-zero. It still ran 25 to 34% long at slow_hot. Matching the chain at every corner
  within a few percent needs devices that track the kit cell's, not one long device.
- reltol 2e-3 was set in the conversion deck alone for these runs, so that the amp, loop and search benches
  keep their own tolerance.
- The reset before the first conversion, the bridges' 0.1 ns edges and a 2 ns maximum step were
  not changed.

The conversion bench had listed the loop's leaf cells and included blocks/loop.sp itself, so
its runs took the loop's schematic even after the configuration gave the loop its layout key.
It now lists the loop cell.

## Whole-channel run time, third pass
The conversion bench still took 36 to 41 CPU-minutes a run on the loop's extraction in the last
clean-clone run, against the 20 aimed at, and the five conversions alone took 190 of the 200
CPU-minutes that CI may use. We profiled the deck once more, cut to its first 20 clocks (13 of
reset and 7 of conversion) at typical, on the netlist of commit 947d54c, with the configuration's
trtol of 3 and one thread (ngspice's own statistics, CPU from /usr/bin/time, a machine shared
with about five other runs):

| Part | Figure |
|---|---|
| CPU, user plus system | 335 s |
| before the first time point | about 100 s |
| transient analysis | 232 s, of which device loading 170 s and factoring 33 s |
| Newton iterations, accepted and rejected points | 20,090, 3,753 and 1,185 |
| memory | 1.7 GB |

- Setup takes about 100 s in every run of the whole channel. Writing the ladder's 528
  resistors as plain resistors saved 9 s of it. A sampling profile (perf) put about half of the
  setup in string comparisons inside ngspice, which we did not trace further.
- Loading costs 8.5 ms an iteration for 2,149 transistors, about twice each device's cost
  measured alone. Five copies of the deck run together, beside four other runs, took 376 to
  385 s each (analysis 283 to 291 s), so part of the cost is memory traffic that the other runs
  on the machine share.
- The two loops hold 1,512 of the channel's 2,149 transistors. Each has 380 in its 38 level
  shifters, 296 in the tap, row and dummy switches and 53 in the comparator. The sequencer holds
  309, stage 2's two sample-and-holds 84, both th 74, the boost 73, the residue amplifier 52
  and the output buffers 44.
- A 2 ns maximum step in place of 1 ns saved 2% of the iterations (19,681), because the edges
  and not the limit set the steps.
- The 97 clocks from the first conversion to the last code are all needed, since the eighth
  code leaves the output register 25.5 clocks after its conversion starts. The 13 clocks of
  reset cost about two thirds as much as conversion clocks (a run at trtol 1).

The solver settings were settled in the earlier passes (Latch decisions and the truncation
tolerance, and the second pass). The remaining lever is the number of devices. By our
estimate a level shifter with five or six transistors and the same edges would remove 300 to
400 of the 2,149, and the typical conversion would still take about 30 CPU-minutes. Reaching
20 needs a select decode that drives fewer shifted lines, which is a change to the loop's
design. The 20 CPU-minutes of a conversion and CI's 200 therefore stay open after this third
pass, with their best figures in signoff/pending.

The clean-clone run of .ci/run that followed (commit 789fddb, the machine otherwise idle) took
311.7 CPU-minutes, with conversions of 37.2 to 42.8 CPU-minutes a run. The run at commit c385464 took 314.4 CPU-minutes
with the same figures (README, Run time).

## Ladder and comparator on the drawn loop
The ladder bench now takes the loop cell with every select, hold, strobe and trim low and its
plates at mid-scale, and reads the taps by the extraction's names. Its 50 seeds on the first cut's
extraction read 0.113 to 0.589 mV, against 0.977 mV, in 4.7 CPU-minutes with the extraction
(signoff sim, typical). The schematic ladder had read 0.453 mV at worst, and the extraction's
resistors come in another order, so they draw other mismatch.

The comparator bench now searches through the comparator of the loop cell, with C_H, C_in
behind the open CONN switch, th's VCM switch and 36 fF of wire on each top plate. On the
schematic, seeds 1 and 2 read 3.75 and 3.25 mV before trim and 0.25 and 0.75 mV after, at
3.7 CPU-minutes a seed (signoff sim, typical). On the first cut's extraction, whose devices come in another order and so draw
other mismatch, seed 2 read 22.25 mV before trim, the search ran to code -32 and the trimmed offset stayed at 9.75 mV, against 4 mV, in
15 CPU-minutes. The extraction gives the comparator's XN node 95.9 fF to VSS and 5.2 fF to the
UPP bus, against 66.3 fF to VSS on XP, and that imbalance is larger than the trim's range. It
belongs to the redrawn loop. The 30 seeds would take about 110 CPU-minutes on the schematic and
450 on this extraction, because each trial now loads the whole loop.

## Stage-1 loop bench and the phases bench on the extracted loop
The control with its bridges, clkgen and the wire loads of the phase, control and select lines now
form the sequencer wrapper (blocks/sequencer.sp), which the channel, the loop bench and the phases
bench instantiate. The channel holds the same elements as before. The loop bench runs stage 1 alone:
both th, the loop, the residue amplifier and stage 2's sample-and-holds as its load, boost, bias and
the sequencer, with the channel's wire loads between them. Stage 2's loop is left out, so its
strobe, holds and selects keep only their wire loads. The phases bench instantiates both stages'
real loops in place of its copied gates and twelve select paths, so the holds, selects and
comparator outputs carry the loop's own loads, and it takes the phase lines' wire loads from the
sequencer. Its input sits just inside full scale (x = 0.9854), so stage 1 ends on tap 63 and stage
2's input lies between its taps 40 and 41.

Both decks name the loop's inner nets as in the schematic (xloop1.xdac.t50). signoff turns them into
the extraction's flat names (xloop1.xdac_t50) when the layout key is in force, and the same deck
runs on the schematic with --schematic.

Runs of `signoff sim signoff/outstep.toml BENCH --corner NAME`, one corner a run, on a machine
shared with other runs (CPU time of user plus system). The extracted runs took the first cut of
the drawn loop, before its second cut and the comparator cell:

| Bench | Corner | Loop netlist | Figures | CPU-minutes |
|---|---|---|---|---|
| loop | typical | schematic | settle 0.0045 LSB1, pre-strobe 0.166 LSB1 | 8.4 |
| loop | slow_cold | schematic | settle 0.0063 LSB1, pre-strobe 0.158 LSB1 | 7.9 |
| loop | typical | extracted | settle 7.13 LSB1, pre-strobe 7.03 LSB1 | 12.9 |
| loop | slow_cold | extracted | settle 29.7 LSB1, pre-strobe 18.6 LSB1 | 13.9 |
| loop | fast_hot | extracted | settle 6.04 LSB1, pre-strobe 6.01 LSB1 | 12.0 |
| phases | fast_hot | extracted | min_margin_ns -1.337 | 17.4 |
| phases | typical | extracted | min_margin_ns -1.679 | 18.9 |
| phases | slow_hot | extracted | min_margin_ns -2.721 | 16.0 |
| phases | slow_cold | extracted | no figure: the stage-2 release at 9T was not found | 18.6 |
| phases | typical | schematic | min_margin_ns 0.387 (last select against the strobe, both stages) | 9.7 |
| phases | fast_hot | schematic | min_margin_ns -0.057 (stage-2 look-ahead release against the hold, 9T) | 9.4 |

The whole-channel loop bench took about 12 CPU-minutes a corner in the signoff run before the clean-
clone CI run (schematic). Stage 1 alone takes 8.4 on the schematic and 12 to 14 on the extraction,
so the few minutes aimed at are not reached. Stage 2's loop was about a third of the schematic's
cost, and the extraction of the stage-1 loop (1,419 devices and 5,551 capacitors) adds half again.
The deck still runs 43 clocks, since the pump starts from the supply ramp and the three conversions
run back to back.

On the first cut's extraction the stage-1 comparator decides wrongly. A scratch run of the first conversion at
typical with the comparator probed shows that every decision following an "above" with less than 100
mV on the top plates reads "above" again, with 45 to 100 mV against it, while decisions that follow
a "below" are right. DN or DP crosses VDD/2 about 4 ns after the strobe. The first cut's extraction puts 133
fF on each latch node (xcmp_op, xcmp_on), 64 fF of it between the two, and couples 20 fF from the
hold gate line HUPB into xcmp_on and 23 fF from OUTN into xcmp_op. After an "above" the UP hold
carries the plates, and its gate falls through the decision (the phases bench reads the hold opening
1.2 ns after the strobe at typical), so HUPB pulls xcmp_on down and the latch towards DN. The same
deck on the schematic loop meets both rows, so the layout must keep the hold lines and the
comparator's outputs off the latch nodes. At slow_cold the extracted comparator is slower still: a
scratch copy of the phases run there shows stage 2's decision at 8.5T, with 400 mV on its top
plates, still unresolved when the strobe falls 20 ns later (DP at 0.53 V), so the bench finds no
release of that decision and prints no margin.

The phases margins on the first cut's extraction, in ns (fast_hot, typical, slow_hot):

| Pair | fast_hot | typical | slow_hot |
|---|---|---|---|
| stage-1 hold opening against the first select of the first proposal (hold1_bus_ns) | -1.337 | -1.679 | -2.721 |
| stage-1 hold opening against the strobe (hold1_strobe_ns) | -1.155 | -1.177 | -0.599 |
| last stage-1 select against the strobe (bus1_strobe_ns) | -0.807 | -0.430 | 0.593 |
| stage-1 residue hold against the input switch closing at 0.5T (hold1_track_ns) | -0.616 | -0.596 | -0.990 |
| stage-2 hold against the first select (hold2_bus_ns) | -1.297 | -1.640 | -2.622 |
| stage-2 hold against the strobe (hold2_strobe_ns) | -1.144 | -1.132 | -0.570 |
| last stage-2 select against the strobe (bus2_strobe_ns) | -0.807 | -0.404 | 0.629 |

Every other pair keeps at least 0.3 ns. The extraction loads each hold gate line with 47 to 52 fF
and each column select with 235 fF (row selects 192 fF), where the schematic has two small gates and
18 switch gates. The common level shifter then opens a hold more than a nanosecond after the selects
of the next proposal have started to move. A longer strobe delay in clkgen would clear the two
strobe pairs (about 1.4 ns more at fast_hot), but not the hold against the selects, which both
follow the same falling clock edge. That pair needs the hold to open sooner (a hold line as short as
the schematic assumes, or a stronger shifter on it) or the selects to move later.

On the schematic loop the same deck reads 0.387 ns at typical, against 0.46 ns for the former deck
with twelve select paths and no phase-line loads, and -0.057 ns at fast_hot, against 0.250 ns. At
fast_hot the look-ahead gates of both stages let go of the plates 0.05 ns before the hold gate takes
them (hold1_handover_ns -0.054, hold2_handover_ns -0.057), and the last stage-1 select moves only
0.026 ns before the strobe. The likely cause is the 61 fF of wire that the hold lines now carry,
which no run has yet confirmed. Since the strobe's fall also sets the release, a strobe delay about
0.3 ns longer at fast_hot should clear both pairs on the schematic (an estimate, not run).

## Comparator cell
The comparator bench had loaded the whole loop cell so that its trim search ran through the
extracted comparator, at about 15 CPU-minutes a seed on the extraction. The comparator is now a
drawn cell of its own. blocks/comparator.sp keeps the core (tail, pair, latch, reset, trim
drivers and varactors, DP and DN inverters), and its two output shifters moved up into
blocks/loop.sp, and into the amp, amp_ac and phases decks, which hold the comparator alone. The
kit buffer and inverter of the decision left the Magic cell for a small cell of the loop.
layout/loop.tcl writes the comparator to build/layout/comparator.gds with its ports labelled,
and both configurations list it, so DRC and LVS judge it alone and every deck that holds it
without the loop takes its extraction.

The comparator bench now runs the comparator cell with the loads that the loop gives it: on each
top plate the loads of before, and on DP and DN the decision buffer and inverter, both output
shifters, the four look-ahead gates onto buses at mid-scale and the wire that the loop's
extraction carries on DP, DN, OUTP and OUTN outside the cell. Its 30 seeds at typical on the
comparator's extraction read 0.25 to 0.75 mV after trim (worst on seeds 2, 12, 20, 24, 27 and
29) and 0.25 to 12.25 mV before it (worst on seed 17, trim code 11), in 10.4 CPU-minutes
(signoff sim, two jobs, commit 92f23d8).

The amp and amp_ac decks now take the comparator's extraction as well (signoff sim, against the
same deck with --schematic):

| Bench, corner | Extraction | Schematic |
|---|---|---|
| amp, typical: settle_error_pct, gain_error_pct | 0.251, -1.51 | 0.230, -0.42 |
| amp, slow_hot: settle_error_pct, gain_error_pct | 0.355, -2.44 | 0.366, -1.60 |
| amp_ac, fast_hot: pm_amplify_deg, pm_autozero_deg | 83.6, 46.2 | 83.6, 46.1 |

The phases bench at typical, which also holds the comparator alone, read a smallest margin of
0.461 ns on its extraction, and the ladder bench's 50 seeds on the new loop extraction read
0.083 to 0.530 mV (signoff sim, typical).

The gain falls by about 1% because the extracted input wire adds 4.0 fF to VSS and 2.3 fF
between the plates on each top plate. The amp bench's 42.1 fF on TOP1 still counted 6 fF for the
loop's port, which the loop's extraction gives as 7.8 fF on TOPP and TOPN, all of it inside the
comparator, so part of that wire was counted twice. The amp and amp_ac decks now carry 36.1 fF
(wire and th's strap), and the amp bench at typical reads settle_error_pct 0.221 and
gain_error_pct -0.88 on the comparator's extraction before its hand placement (signoff sim,
commit 9d0dc21).

We measured the comparator alone with a scratch deck at typical with no mismatch: the bench's
circuit at trim code 0, the offset by bisection over nine one-clock trials over +-8 mV, and the
decision time from the strobe's midpoint to DP's midpoint at +10 mV. The same deck on the
schematic (signoff sim --schematic, 0.26 CPU-minutes) reads -0.20 mV and 0.84 ns. The
extraction's run took about 0.4 CPU-minutes.

| Drawing | XP, XN (fF) | OP, ON (fF) | DP, DN (fF) | Offset | Decision, 10 mV |
|---|---|---|---|---|---|
| as cut out of the loop's second cut | 32.8, 33.4 | 11.0, 10.5 | 24.9, 29.2 | +0.98 mV | 1.58 ns |
| trim drivers all at the left end, fingers up to 7 um | 30.0, 30.6 | 11.6, 11.1 | 17.3, 20.6 | +0.77 mV | 1.47 ns |
| bit 5 in halves beside the pair, smaller bits whole on their own side | 21.7, 21.8 | 11.6, 11.1 | 16.0, 19.2 | +1.61 mV | 1.42 ns |
| hand-placed core, DP and DN side by side over the latch | 6.8, 7.0 | 1.9, 1.9 | 3.3, 4.1 | +0.77 mV | 1.01 ns |
| hand-placed core, DP beside its inverter | 6.9, 7.0 | 1.9, 1.9 | 2.0, 2.9 | +0.89 mV | 0.99 ns |
| hand-placed core, varactors in two rows | 5.1, 5.1 | 1.9, 1.9 | 1.7, 2.3 | +1.33 mV | 0.921 ns |

- Each phase of the decision is slower. At +10 mV XP crosses mid-supply 0.44 ns after the
  strobe (schematic 0.26 ns), OP 0.70 ns (0.37 ns) and DP 1.42 ns (0.84 ns). OP's own devices
  carry about 7 fF, so its 11.6 fF of wire more than doubles it, and DP's weak 0.42 um pull-up
  drives 16 fF of wire inside the cell.
- DP and DN ran from the latch in the middle to the right edge past the trim drivers, 108 um
  with 11.6 fF between them. With the drivers at the left end they run 62 um.
- With every trim bit in halves on both sides of the pair, XP and XN each spanned the whole
  trim region. With only bit 5 in halves, each node spans its own side's small varactors, the
  halves and the pair, and the two tracks overlap only in the middle (XP to XN 3.0 fF, was 7.3).
- Scratch runs of the same deck on the schematic, each with one group of the extraction's wire
  added as capacitors to VSS, show where the time goes: the tail's 29 fF adds 0.03 ns, XP and
  XN 0.19 ns, OP and ON 0.11 ns and DP and DN 0.21 ns, 0.54 ns in all against the 0.58 ns that
  the extraction shows. The 20% aim leaves 0.17 ns, so each of XP, OP and DP must come down to
  a few femtofarads, and DP needs the decision buffer and shifters placed right at the output
  inverters.
- The last drawing is kept. The decision still takes 70% longer than on the schematic, where 20%
  is the aim. The generator draws each finger in its own guard ring and takes every net to
  metal3 tracks through metal2 risers, so a row of 60 devices cannot bring XP, OP and DP down to
  a few femtofarads. That needs a hand-placed core, with the latch cross-coupled in local
  interconnect and the varactors as multi-finger devices beside the pair.

### Hand-placed core
The comparator is now drawn by hand about its middle, with the P side on the right, and only
the trim drivers still come from the row generator, as a cell of their own left of the core.

- The input pair is one lvt strip of eight 2 um fingers in the order AABBBBAA, so both halves
  share the three tail regions and each of XP and XN has two shared drains. The tail is a
  two-finger strip right below it.
- XN's drains are joined in li1 just above the pair, XP's one level higher. XP's li1 strap runs
  on over the P side's varactors, and XN reaches the N side's varactors and the latch in metal1.
- The varactors stand beside the pair in common-centroid order on their own side: bits 1 to 5
  in halves about bit 0 and the dummy, all gates on one poly bar under the node's strap, and
  each island's strap drops on metal2 to its trim line under the core. The third drawing below
  folds them into two rows.
- The latch is two inverters with shared gate poly through the n-p gap, where ON and OP cross on
  two li1 levels. The resets share their VDD region with the pull-ups, and each output inverter
  stands at the outer end of its latch side.
- DP leaves on metal3 at the height of its inverter to the right edge. DN runs over the top of
  the latch, 4 um away, because the two lines side by side at 0.3 um carried 1.6 fF between them.

The comparator_alone bench of signoff/loop.toml is the scratch deck above made a testbench. Its
first runs on the old wire constants (signoff sim, typical) read +0.77 mV and 1.011 ns with DP
and DN side by side (a working copy of the script that was not committed), and +0.89 mV and
0.994 ns with DP beside its inverter (commit 2d2dc77). The table's capacitances are each node's total in the
cell's own extraction, coupling included.

The loop's extraction now gives DP 11.2 fF and DN 11.5 fF of wire outside the cell (13.1 and
14.4 fF in the loop less 2.0 and 2.9 fF in the cell), and the shifter outputs are unchanged at
13.2 and 14.7 fF. With these constants in both comparator decks (commit cfb1cfa):

| Netlist | Offset, code 0 | Decision, 10 mV |
|---|---|---|
| schematic (signoff sim --schematic, typical) | -0.20 mV | 0.787 ns |
| extraction (signoff sim, typical) | +0.89 mV | 0.945 ns |
| extraction, varactors in two rows (signoff sim, typical, commit e373e5f) | +1.33 mV | 0.921 ns |

The decision takes 20.1% longer than on the schematic in the same deck, against the 1.01 ns of
the comparator_decision_time row, which was set from the old schematic figure. The offset moves
by 1.09 mV, within the 2 mV allowed. What is left is mostly XP and XN (6.9 fF each, 4.1 fF of it
to VSS from the poly bar and li1 strap over the varactors).

The trim search on the hand-placed comparator's extraction, 30 seeds at typical, reads 0.25 to
0.75 mV after trim (0.75 mV on seeds 9, 14, 15, 17, 18, 19, 25 and 28) and 0.75 to 10.75 mV
before it (worst on seed 25), in 10.1 CPU-minutes (signoff sim, two jobs, commit cfb1cfa). The
loop bench on the new loop extraction reads settle_error_lsb1 0.0013 and pre_strobe_error_lsb1
0.281 (signoff sim of loop_alone in signoff/loop.toml, typical, commit cfb1cfa), and DRC, LVS and
extraction pass for both cells of that configuration.

### Varactors in two rows
The third drawing of the hand-placed core takes wire off XP and XN at the varactors. Each side's
twelve islands now stand in two rows of six, the lower row hanging from the gate strap and the
upper row rising from it. Each bit's halves are point-symmetric about the middle of the side's
array, with bit 0 and the dummy as its middle pair. The long poly bar is gone. Gates closer
than a contact pad and its spacing share a short poly bar with one contact, so each side has six
gate contacts on an li1 strap that runs 7.4 um from the pair's outer drain, where fourteen
contacts sat on 14 um before. Each island drops on metal2 from the outer of its contact columns,
and the P side's VSS dummy drops to the VSS rail under the core. The core is 6.7 um narrower on
each side, so DP and DN run 6.7 um less metal3 to the right edge. Device sizes and fingers are
unchanged.

In the cell's own extraction XP and XN carry 5.1 fF each (2.1 and 1.8 fF to VSS) and DP and DN
1.7 and 2.3 fF. The comparator_alone bench at typical reads +1.33 mV and 0.921 ns, 17.0% over
the schematic's 0.787 ns in the same deck (signoff sim and signoff sim --schematic, commit
e373e5f), so the comparator_decision_time row is met. The offset is 1.53 mV from the
schematic's -0.20 mV, within the 2 mV allowed but with less room than before. The offset rose
as XP's wire came level with XN's: +0.89 mV with XP 0.1 fF lighter (commit cfb1cfa), +1.33 to
+1.39 mV with the two level in working copies of the script on the way. The last row of the
drawing table was read with the loop wire of commit cfb1cfa, the rows above it with the old wire.

The loop's extraction gives DP 12.9 fF and DN 13.9 fF in the loop less 1.7 and 2.3 fF in the
cell, so the wire outside the cell is 11.2 and 11.6 fF (11.2 and 11.5 before), and OUTP and OUTN are unchanged
at 13.2 and 14.7 fF. None moved by more than 0.2 fF, so the comparator decks keep their
constants. With this drawing:

| Run (typical, commit e373e5f) | Figures |
|---|---|
| signoff sim of loop_alone in signoff/loop.toml | settle_error_lsb1 0.0008, pre_strobe_error_lsb1 0.280 |
| signoff sim of comparator in signoff/outstep.toml, two jobs | 0.25 to 0.75 mV after trim over 30 seeds, 0.75 to 23.25 mV before it, 12.2 CPU-minutes |
| signoff run of signoff/loop.toml, drc, lvs and pex | pass for the loop and the comparator |

The trim search is worst after trim on seeds 1, 3, 6, 10, 16, 20, 22, 26 and 29, and before it
on seed 13 (trim code 15). The untrimmed spread is wider than the 10.75 mV of before, but a seed
does not draw the same mismatch from one extraction to the next: seed 25, the worst before,
now reads 4.25 mV. Every run's cells.spice holds the comparator as extracted by Magic, though
signoff labels the rows as met on the schematic (the netlist_label item).

After the clean-clone run of commit 789fddb the comparator_alone bench takes VB from the charge
pump, started at twice VDD as in the trim search, in place of a fixed source. It then reads
0.922 ns and +1.33 mV on the extraction and 0.788 ns and -0.17 mV on the schematic (signoff sim
and signoff sim --schematic, typical), 17.0% and 1.50 mV apart. The rows keep their limits of
0.944 ns and -2.2 to +1.8 mV, which are taken from the schematic's 0.787 ns and -0.20 mV.

## Strobe against the last select at the fast corner
With the second cut of the drawn loop in both stages, the phases bench read -0.376 ns at
fast_hot: the last stage-1 column select reached the top of the tap range
0.38 ns after the strobe crossed mid-supply (bus1_strobe_ns, and -0.373 ns for stage 2). The
column selects carry 154 to 203 fF of extracted wire beside their 16 or 18 switch gates, and the
strobe's slow inverter gives its shortest delay at fast_hot, while the select path through the
control's bridge and the column shifter shrinks less. The strobe delay's MiM load went from
about 35 fF (4 by 4 um) to about 60 fF (5.4 by 5.4 um), which delays the strobe at every corner.
Runs of `signoff sim` at one corner each on the loop's extraction (the 60 fF runs also with the
comparator's own cell, drawn after the other two):

| Strobe load | phases, fast_hot | phases, slow_cold | loop, slow_hot: settle, pre-strobe |
|---|---|---|---|
| about 35 fF | -0.376 ns (bus1_strobe_ns) | not run | not run |
| about 45 fF (4.6 by 4.6 um) | 0.028 ns (bus1_strobe_ns) | not run | 0.023, 0.408 LSB1 |
| about 60 fF | 0.325 ns (sh2_vcm_input_ns) | 0.298 ns (hold1_bus_ns) | 0.022, 0.418 LSB1 |

A later strobe leaves the comparator less of the half clock, but the plates still settle to
0.02 LSB1 at slow_hot. The floating plates drift for longer before the strobe, though: the loop
bench at typical read 0.23 LSB1 just before the strobe with the 35 fF load and 0.39 LSB1 with
60 fF in the clean-clone CI run, which read 0.37 to 0.42 LSB1 over the corners, against 0.16 to
0.18 LSB1 on the schematic loop. That row now has the least room of the channel's rows, and the
cause of the drift on the extraction was not traced here.

## Run time of the phases, loop and boost benches
In the second clean-clone CI run the phases, loop and boost benches took 42.9, 30.4 and 15.6
CPU-minutes over the four corners. Each keeps its loads, its real drivers and its seeds, so only
simulated time and numerical work that no row reads could go. Every run below took one thread,
with at most two of them at once. Other simulations shared the machine, and the same deck's CPU
time per Newton iteration scattered by about 15% between runs, so the iterations that ngspice
counts (scratch runs of the decks that signoff wrote, at typical) are the firmer figure.

| Bench | Iterations before | Iterations after | Change |
|---|---|---|---|
| loop | 56,551 | 47,081 (run to 31T) | no reset lead-in |
| boost | 133,773 (115,606 for the 10 us ramp) | 123,492 (105,325) | 4 ns maximum step on the 10 us ramp |

- Loop. The supplies and references now start at their levels and VB at 2 VDD - 0.1 V, as in the
  phases bench, so reset ends at 0.75T and the three conversions start at 1T, 11T and 21T. The
  run stops 25 ns after the last decision's strobing edge, about 30 clocks in place of 43.
  Start-up from a supply ramp stays with the boost bench. Fewer conversions would drop decisions
  that the rows read. Each of the 21 compares its own taps, and in the typical run after the
  change the worst error before the strobe came from the second decision of the first conversion
  and the worst settling from the first decision of the third.
- Boost. The 10 us ramp now takes a 4 ns maximum step (was 1 ns). The clock edges still set most
  of its steps, so the count and VB moved little. The 100 ns ramp, whose count is the worse one,
  keeps 1 ns.
- Phases. No cut is kept. Its lead-in cannot be shorter. Stage 2's first valid sample is taken at
  19T, because the first conversion has no auto-zero ahead of its amplify phase, and its
  decisions and tracking run to 26.5T. Stage 1's decisions 5 to 8 are measured in the second
  conversion (16.5T to 20T), because the third's would run past 26.5T. From 16.5T to 26.5T every
  half clock opens a 15 ns window that some ordered pair reads, and every measured decision
  carries its own pairs.

Runs of `signoff sim signoff/outstep.toml BENCH --corner NAME -j 1`, each alone in its folder,
before (commit 947d54c) and after. The second corner of each bench is the one where its row has
least room. Before at that corner, the loop and boost figures come from the second clean-clone
CI run (commit b75ddd2, the same decks) and their CPU time from that run's mean over four
corners.

| Bench | Corner | Figure before | Figure after | CPU-minutes before | CPU-minutes after | Run after |
|---|---|---|---|---|---|---|
| loop | typical | settle 0.01152, pre-strobe 0.39433 LSB1 | 0.01152, 0.39502 LSB1 | 8.9 | 7.3 | signoff sim, 4503b2a |
| loop | slow_hot | settle 0.022, pre-strobe 0.418 LSB1 | 0.02176, 0.41803 LSB1 | 7.6 (mean) | 6.9 | signoff sim, 4503b2a |
| boost | typical | 5 clocks, VB 3.4550 V final, 3.3307 V lowest | 5 clocks, 3.4544 V, 3.3307 V | 3.9 | 4.9 | signoff sim, 455d9f8 |
| boost | slow_cold | 7 clocks | 7 clocks, 3.1206 V, 3.0267 V | 3.9 (mean) | 4.3 | signoff sim, 455d9f8 |
| phases | typical | min_margin_ns 0.4545 | no change kept | 12.1 | no change kept | |
| phases | slow_hot | min_margin_ns 0.2955 | no change kept | 10.3 | no change kept | |

The tolerances were 20 ps on every phases margin, 0.01 LSB1 on both loop rows, and for the
boost bench the same count with VB within 5 mV. The boost runs after the change took more CPU
time than the run before it, although the same deck took 10,281 fewer iterations, which is the
scatter named above.

Tried and not kept (scratch runs at typical, and signoff sim at both corners for the first row):

| Change | Iterations | Largest change of a figure | Why not kept |
|---|---|---|---|
| phases, trtol 20 before the measured clocks (was 7) | 38,432 (11,888 before the measured clocks, against 18,198) | 12 ps at typical, hold2_strobe_ns -67 ps at slow_hot | beyond 20 ps at slow_hot |
| phases, measured clocks at trtol 3 | 36,693 | hold2_strobe_ns -95 ps | beyond 20 ps |
| phases, measured clocks at trtol 2 | 39,073 | bus2_strobe_ns -94 ps | beyond 20 ps |
| phases, 1 ns maximum step | 42,762 | 14 ps | 4% fewer iterations, within the scatter |
| phases, reltol 1e-2 before the measured clocks | 19,271 | hold1_handover_ns -363 ps | held for the whole run (below) |
| phases, device bypass before the measured clocks | 44,997 | no margin | the threshold replicas read nothing |
| loop, 1 ns maximum step | 45,550 | settle +0.0001 LSB1 | 3% fewer iterations |
| boost, reltol 1e-2 and 4 ns maximum step on the 10 us ramp | 70,400 | VB lowest -4.8 mV, same count | held for the whole ramp (below) |
| boost, 4 ns maximum step on the 100 ns ramp too | 16,911 for that ramp, against 18,167 | VB lowest -0.8 mV, same count | 7% on the ramp whose count is the worse one |

The trtol 20 runs took 9.7 and 10.3 CPU-minutes at typical and slow_hot (signoff sim, working
copy of 455d9f8 with the lead-in's xtrtol set to 20). At slow_hot the stage-2 pairs moved by 23
to 67 ps while the smallest margin moved by 1.5 ps. The cause was not traced.

A tolerance cannot be loosened for a lead-in and restored at a resume. ngspice's option command
sets the options of the circuit's default task, while resume continues the task that the tran
command made from it, so reltol and bypass stay as they were when the tran command ran. A phases
run with reltol 1e-2 before the measured clocks and 1e-3 set again at the stop took 2,156
time points in the measured clocks where 5,160 are usual. trtol is the exception, since ngspice
sets it from the xtrtol variable at every start and resume of a deck with XSPICE devices. The
boost deck holds none, so its ramp cannot take that route. The slow sweep of the phases bench's
threshold replicas runs through the lead-in, where the lower thresholds are read, and with bypass
on the replicas' currents stayed at stale values, so fourteen measures found nothing.

None of the three benches reaches the few CPU-minutes a corner that CI needs from them (phases
4, loop 3, boost 1.5). The measured clocks of the phases bench hold about 26,500 iterations at
trtol 1, the loop's three conversions about 47,000, and the boost's 308 clocks of both ramps
about 120,000, all at the configuration's tolerance.

## Residue gain over the corners
The amp bench compares the output at 8T with 16 times the residue, for a residue of 50 mV
(outputs at 0.5 and 1.3 V). With the op-amp as built it reads -0.15% at typical, +1.05% at
slow_cold, -1.73% at slow_hot and -2.80% at fast_hot (clean-clone CI at c385464, schematic), and
-5.74% at fast transistors, 85 C and 1.62 V (crossed corners above). The plan allows 0.3 LSB at
the largest stage-1 residue of 18 LSB, so 1.66% either way, and the own row amp_gain_error now
holds that at every corner. It was first met with C_H and C_in resized (Residue gain held over the
capacitor corners, at the end of these notes). With the amp deck at a
trtol of 3 (Stray strobe in the amp bench below) the four corners read -0.17%, +1.02%, -1.41% and
-2.79%, and the crossing -5.49% (signoff sim, one corner a run), so fast_hot and the crossing miss.
The redesigns below were run before that change, at a trtol of 7.

We probed where the error comes from, with the amp and amp_ac decks and an open-loop gain deck
(output held at VCM plus a level by a DC loop through 1 TH, ac at 1 to 10 Hz), five corners a
variant, scratch runs of `signoff sim` on a configuration that adds the crossing:
- With the op-amp replaced by a gain of 1e5, the gain error is +1.81% at typical, +3.00% and
  +2.95% at the slow corners and +0.37% and +0.35% at the fast ones. The charge sharing of C_H and
  C_in against about 5.6 units of wire, junctions and comparator input on TOP1 moves 2.65% between
  the high and low capacitor corners, because those loads do not follow the MiM corner. That leaves
  0.67% of the 3.32% window for the op-amp's loss, which must stay between 1.34% (slow) and 2.02%
  (fast).
- The open-loop gain of the built op-amp falls at the ends of the swing at 1.62 V. At the
  crossing it reads 60.7 dB at VCM, 41.6 dB with the output at 1.3 V and 54.9 dB at 0.5 V. The
  output PMOS has 0.32 V across it at 1.3 V. At fast_hot the first stage gives only 23 dB,
  because the mirror's output device has 0.50 V across it against a saturation voltage of 0.45 V.

Three redesigns were tried (amp settle_error_pct and gain_error_pct, amp_ac auto-zero margin;
typical, slow_cold, slow_hot, fast_hot, crossing):

| Op-amp | Gain error (%) | Auto-zero margin (deg) | Settling (%) |
|---|---|---|---|
| Built: mirror 4/1, M6 40/1, M7 6/1 | -0.15, +1.05, -1.73, -2.80, -5.74 | 46.1 worst | 0.357 worst |
| 1. Mirror 8/1, M6 100/1, M7 18/1 | +0.40, +1.59, -0.76, -2.18, -3.07 | 47.6, 42.4, 63.0, 34.8, 36.7 | 0.316 worst |
| 2. Mirror 16/1 matched to M6's current density, M8 8/1 | +0.25, +1.35, +1.38, -2.08, -2.50 | 46.7, 52.5, 63.4, 31.0, 32.4 | 0.377 worst |
| 3. As 2, M7 biased from NBIAS through 100 kOhm, V1 through C_B | +0.29, +1.47, +0.94, -1.82, -4.34 | 53.8, 71.9, 67.5, 36.3, 36.5 | 0.403 worst |

A fourth run with M7 halved (M6 at the current density of a 200/1 device) read -3.32% and -3.96%
at the fast corners. Every variant that lifts the fast corners' gain loses the auto-zero margin
there, because the wider mirror and output devices load the mirror node, and none brings the five
figures inside 3.32%. Holding the gain needs either an op-amp with about 6 dB more gain at the
ends of the swing at 1.62 V and its auto-zero margin kept, or a TOP1 load that follows the MiM
corner, and both change the channel beyond the amplifier. The margins in the table were read
against the loop's phase at 10 kHz. The op-amp was later redrawn for its auto-zero margin and
settling, and its gain error is given in that section.

## Channel model
The real-number model (rtl/outstep_model.sv) wraps the real control, so CODE and DONE keep the
transistors' timing, and only the analog around it is behavioural. The comparators see the held
difference scaled by C_H against the other loads on the top plate, so their offset and noise reach
the signal divided by that factor: 53/58.6 on TOP1 and about 10/13.4 on TOP2, both from the wire
estimates and the comparator input. The residue gain needs no such factor, because the amp deck
measures it from the bottom plates.

- Stage-1 decision noise is corrected by the overrange search, as long as it stays within the
  overrange, so the model bench prints it but leaves it out of noise_total_lsb. Stage 2's last two
  decisions have no overrange, so its comparator counts in full.
- The model samples inp - inn exactly at the fall of track1. It has no tracking bandwidth, no
  bottom-plate settling and no common-mode path, so SNDR against input frequency is flat by
  construction, and the sweep shows only what the parameters do.
- Icarus 13 took the model only after four changes: no case on a string, no queue in an
  automatic task (vvp crashed), no initialiser from a module variable in an automatic function
  (vvp crashed), and character codes in place of "\r", which it read as the letter r.
- In Icarus the control's phases start unknown and fall to 0 when reset is applied, which is a
  falling edge. The model skips edges during reset, because that extra draw had moved half of the
  noisy codes by one against Verilator. Both now give the same codes from the same seed
  (tests/test_model_run.py).
- Verilator counts the seed of $dist_normal as written only and calls it unused, so that one
  warning is waived on the seed declarations.

## Model parameters from block runs
benches/model_blocks.py gives the channel model its parameters at one corner. Its function
extract() runs five short decks through signoff's header and netlist and returns the names of the
model's parameter file, and write_params() writes that file with a comment on the run behind each
parameter. The model and conversion benches call it at their own corner. The bench model_blocks
of signoff/outstep.toml prints the parameters at one corner, a list as its largest magnitude. The
decks need the cells loop, comparator, lvlshift, th, sh2, opamp, bias, boost and clkgen.

| Run | Deck | Contents | Parameters |
|---|---|---|---|
| ladder | model_ladder.sp | the drawn loop with every select low, operating point, one run a stage where mismatch is drawn | tap1_error_v, tap2_error_v |
| comparator | model_comparator.sp | three drawn comparators with the loads of the comparator benches and VB from the pump: stage-1 plates at trim codes 0 and +4, stage-2 plates (C_H2, its wire and sh2's open VCM switch) at code 0, bisected together in nine trials of one strobe | offsets, trim steps, integration time |
| amp | model_amp.sp | the amp bench's circuit and clkgen phases for one conversion that samples, holds a 50 mV residue and auto-zeroes, then one that amplifies it, with the clock held low after 8.5T | residue_gain, residue_tau_s |
| noise | model_noise.sp | .noise of two th in track, the amplifier in amplify with two sh2 in track, and the comparator while its input pair integrates | hold, amplifier and comparator noise |
| noise_autozero | model_noise_autozero.sp | .noise of clock 9: both op-amps in unity feedback, C_in on TOP1, the stage-1 plates held through the loop's hold gate on tap 32 (extracted loop), th on both sides, stage 2 holding, VB at 1.83 VDD | autozero_noise_v |

With noise=False both noise runs are left out.

### Definitions
- A tap error is the differential level at tap k (tap k less tap 64 - k) against (k - 32)/32 of
  REFP - REFN at the pins. Without mismatch every error stays below 10 uV, and both stages take
  the same run. With mismatch_seed (the trial bench passes LADDER_SEED = 1) each stage's run gets
  a copy of the header with MC_MM_SWITCH = 1, stage 1 with that seed and stage 2 with the next.
  The kit draws mismatch while the deck is parsed, so an `.option seed` after the header changed
  nothing.
- An offset is the comparator's threshold at its own inputs, the top plates. It is positive when
  ABOVE (DN) is decided as if the input were that much higher, the sign of the comparator_alone
  bench, which reads +1.33 mV at typical where we read +1.36 mV. It is not divided by the plates'
  charge-sharing factor.
- The trim step is the offset change a code from code 0 to +4, negative because a higher code
  lowers the offset. Stage 2 takes stage 1's step. At typical a scratch run read -1.506 mV a code
  for stage 2 against -1.522 mV for stage 1. The step is not quite linear across the sign bit:
  -1.60 mV a code from -4 to 0 and -1.52 mV from 0 to +8.

### Residue gain and settling
The output at stage 2's sampling (TRK2 falling) over the residue on BP1 gives the sampled gain,
and the output at 10.4T the settled one. The amplify time runs from AZ falling to TRK2 falling
(320 ns). At every corner run so far the kick of stage 2's connection at 5.5T leaves the output
above its settled value at 8T, which no first-order step reaches, so tau is taken from the output
just before that kick (TRK2 rising). The gain is then the one whose first-order step meets the
sampled value at 8T exactly. Where the sampled value lies below the settled one, tau is the one
that takes the settled value to it.

Stage 1 tracks from the start of the run, so the operating point puts TOP1 and, through CONN, the
far plates of C_in at VCM, where a running channel keeps them. From a floating start they sat
near ground, the charge sharing in clock 9 ran at a top-plate common mode of 0.63 V instead of
0.90 V, and the gain at 8T read 0.28% lower at typical.

The amp bench prints the worse of two conversions, after an output of zero and after one of the
other sign. At the same corner and step our 8T gain is to be compared with its first conversion.
The table compares with the amp bench and op-amp of that time, when stage 2 joined at 5.5T in the
amp bench too:

| Corner | amp bench, after zero | amp bench, after the other sign (printed) | model_amp.sp |
|---|---|---|---|
| typical | 16.0154 (+0.10%) | 15.9759 (-0.15%) | 16.0304 (+0.19%) |
| slow_hot | 15.7235 (-1.73%) | 15.7791 (-1.38%) | 15.8739 (-0.79%) |

At typical we are 0.09% from the amp bench's conversion of the same history, but 0.34% from its
printed figure, which comes from the conversion after an output of the other sign.

At slow_hot the amp bench's conversion after zero was not clean. In its conversion 1 the stage-1
strobe fired 0.7 of a clock into the auto-zero clock, with EN1 low since 19T, and the comparator
kicked the top plates by about 10 mV while they shared charge with C_in. That was the auto-zero of
the residue that conversion 2 amplifies, so the printed -1.73% at slow_hot came from a disturbed
conversion. The cause and the fix are in the next section.

### Noise
Every noise figure is an estimate from .noise, since ngspice's devices are silent in transient.
- Hold noise is read across the hold capacitors of both sides (the difference of the two sides,
  so VCM's noise cancels) and compared with 2kT/C of one side's port, C being the port's
  capacitance at 100 GHz. The switches carry no current in track, so their noise across the port
  must integrate to kT/C, and the larger figure is kept. The kit reads a fully-on nfet_g5v0d10v5
  low: a 1.5/0.5 um switch on 1 pF read 16% of kT/C with a 3.4 V gate and 74% with 2.4 V, and
  .noise gave stage 1 63 uV against 116 uV from kT/C. So kT/C is what both hold figures carry.
- th's bootstrap capacitor holds its charge from the hold phase, which an operating point cannot
  know, so a noiseless 1 GOhm sets its top plate to IN + 0.9 VDD. The amplifier's summing nodes
  and joined far plates hold the charge of auto-zero in the channel, so noiseless 1 GOhm resistors
  give them their DC levels.
- The amplifier's noise is its differential output from 100 kHz to 10 GHz. Auto-zero removes what
  changes slower than the 320 ns to stage 2's sample. The joined far plates hang on a fully-on
  JOIN switch, which the kit reads low. It gives 1.1% of the output noise power at typical, so
  even six times that would add about 3% to the rms.
- When auto-zero ends, the voltage across each C_in is held, and its differential part reaches
  the output times C_in/C_f, which the bench reads from the unit counts in blocks/resamp.sp (26).
  autozero_noise_v is the differential noise across both C_in from 100 kHz to 10 GHz, times that
  ratio. The model draws it once a conversion at the fall of CONN and lets it settle with the
  residue, apart from the amplify-phase draw. The floor is the amplify run's, since the slow part
  of the op-amp's noise is held on C_in and met again in amplify. In scratch runs of the deck at
  typical (schematic amplifier, extracted loop) a floor of 1 kHz read 0.14% more, and stage 2's
  loop, which sits behind its open input switches and is left out of the deck, moved the figure
  by a few parts in 1e9.
- The comparator's figure takes the input-referred density while the input pair integrates
  through the response of an integrator of the integration time, |sinc(pi f T)|^2. An operating
  point cannot hold that state, so noiseless 1 kOhm resistors keep XP and XN a quarter volt below
  VDD. The integration time runs from the strobe's midpoint until OP and ON have fallen by a
  tenth of VDD (0.38 ns at typical), taken from the comparator run. The white density reads
  6.3 nV/rtHz at typical, and the input pair gives 97% of the noise there. At the latch's
  balanced point with the strobe high the input pair sat far from its integrating bias and the
  density read 164 nV/rtHz, so that point was not used. Both stages take the same figure.

### Figures
`signoff sim signoff/outstep.toml model_blocks --corner NAME -j 1`, one corner at a time, with the
ladders of seeds 1 and 2:

| Parameter | typical | slow_hot | fast_hot |
|---|---|---|---|
| hold1_noise_v | 116.5 uV | 116.2 uV | 139.9 uV |
| hold2_noise_v | 254 uV | 256 uV | 302 uV |
| tap1_error_v, tap2_error_v (largest) | 140 uV, 463 uV | 142 uV, 458 uV | 147 uV, 465 uV |
| comparator1_offset_v, comparator2_offset_v | +1.36 mV, +2.70 mV | +0.73 mV, +1.77 mV | +1.95 mV, +3.64 mV |
| trim step | -1.52 mV | -1.35 mV | -1.87 mV |
| comparator noise | 230 uV | 262 uV | 279 uV |
| residue_gain, residue_tau_s | 16.033, 36.9 ns | 15.902, 50.2 ns | 15.647, 35.2 ns |
| gain at 8T against 16 | +0.19% | -0.79% | -2.22% |
| amp_noise_v (output) | 3.04 mV | 3.10 mV | 3.65 mV |
| ngspice CPU without the noise run, loaded machine | 73.8 s | 86.9 s | 61.1 s |
| ngspice CPU of all runs, loaded machine | 75.7 s | 90.0 s | 64.2 s |

The CPU time is ngspice's own, summed over the runs, and it moves with the machine's load. The runs
above shared the machine with other simulations. Earlier runs of nearly the same decks on a
quieter machine took 52.3 s (typical), 53.2 s (slow_hot) and 52.5 s (fast_hot) without the noise
run and 53.8 to 55.3 s in all. The amp run takes half of it. Its 691 devices, 310 of them in
clkgen, set the cost of a time point, and neither leaving out the stage-1 strobes of the
amplifying conversion nor starting the strobe 15 ns earlier in the comparator trials saved time.

## Stray strobe in the amp bench
The amp and model_amp decks have no XSPICE device, so ngspice keeps its default trtol of 7 there,
while the configuration runs every deck with d_cosim at 3. A scratch copy of the amp deck at
slow_hot that saved the strobe ICG's nodes showed the latch node of conversion 1 fall from 1.62 V
to 0.07 V within one 1 ns step, as the ICG's clock rose at 39.7T, with the latch transparent and
its enable at 0 V for the 21 ns before. Conversions 0, 2 and 3 took the same edge correctly.
`set xtrtol=1` in the deck changed nothing, since it acts only on XSPICE decks. With
`option trtol=3` the stray strobe is gone:

| amp, slow_hot | trtol 7 | trtol 3 |
|---|---|---|
| gain_error_pct | -1.73 | -1.41 |
| settle_error_pct | 0.357 | 0.363 |
| CPU (s, one corner) | about 80 (README, Run time) | 174 |

At typical the gain error moved from -0.15% to -0.17% and settling from 0.242% to 0.250%. Both
decks now set trtol to 3, which doubles the amp bench's CPU time. The channel's own runs carry
d_cosim and were at 3 already.

## Auto-zero margin and settling at the corners
Two bench faults hid two faults of the residue op-amp.
- amp_ac took each margin against the loop's phase at 10 kHz, where the op-amp's dominant pole
  (near 0.1 MHz) had already turned the loop by 5 to 9 deg, and it held the stage-1 plates from an
  ideal 0.9 V source through 1.1 kOhm. The deck now sweeps from 10 Hz and takes the phase against
  the multiple of 180 deg nearest its value there. In auto-zero it holds the plates as clock 9
  does, through the loop's 1 um hold gate, the UP bus and the tap switches to tap 32, with both
  loops extracted, th on both sides and VB at 1.83 VDD. The differential and the common-mode loop
  are both judged.
- amp read the settling with stage 2 joining at 5.5T, 80 ns before the reading. The kick of that
  join follows stage 2's previous state, and at slow_hot it pulled the outputs towards their final
  values. Stage 2 now tracks from the start of amplify to its 8T sample, with its hold gate off.

The op-amp as built, on the repaired benches (signoff sim, one corner a run, schematic amplifier
with the comparator's extraction in amp and both loops' extraction in amp_ac):

| | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Auto-zero margin, differential / common mode (deg) | 45.8 / 45.9 | 39.6 / 41.1 | 61.2 / 61.5 | 38.2 / 37.7 |
| Auto-zero crossover (MHz) | 186 | 261 | 130 | 159 |
| Settling error at 300 ns (%) | 0.084 | 0.067 | 0.494 | 0.116 |
| Gain error at 8T (%) | +0.94 | +0.97 | -1.53 | -2.33 |

Both faults sat in the output stage. M6 (40/1 um at 145 uA) put 218 fF of gate on V1, so by hand
estimate the pole of R_z with V1 and the output pole lay near 100 and 135 MHz, under the
unity-feedback crossover, and the gain margin was 3.6 to 5.7 dB. M6's saturation voltage of 0.31
to 0.36 V left it in triode with the output at 1.3 V at 1.62 V (gm/gds of 4 at slow_hot). The
amplify loop gain fell to 15 dB there in the scratch deck below, so the end of the step settled
slowly.

The topology is kept, and the devices were resized:

| Device | Was | Now | Reason |
|---|---|---|---|
| M5, tail | 9/1 um, 45 uA | 7.2/1 um, 36 uA | the first stage keeps its gain with less current |
| M1, M2 | 6/2 um | 8/1 um | near weak inversion, 227 against 151 uS and 39 against 64 fF on the summing node at slow_hot |
| M3, M4 | 4/1 um | 6.4/1 um | 0.34 V of saturation voltage against 0.44 V at fast_hot, so M4 stays saturated |
| M6 | 40/1 um | 31/0.75 um | 114 fF of gate, 0.27 V of saturation voltage |
| M7 over M9 | 6/1 over 1/1 um, 145 uA | 14.5/1 over 2.8/1 um, 72 uA | 0.2 V of saturation voltage at the 0.5 V output, against 0.35 to 0.41 V |
| C_B | 4 units | 12 units | keeps M7's share of the push-pull action at high frequency |
| C_c, R_z | 16 units, 6.6 kOhm | 21 units, 7.5 kOhm | places the crossover and zero for the new output pole |

The sizes came from a scratch AC deck, the amp_ac circuit with an equivalent of the hold network
(hold gate, 170 fF of bus, two 12 um tap switches, 1.4 kOhm of ladder), which read 1.5 to 2 deg
below the bench. About 400 variants were swept at the four corners for the auto-zero margin, the
amplify loop gain with the outputs at 0.5 V, VCM and 1.3 V, and the shift of the summing node over
the output swing, which sets the static gain loss. M6 at 0.5 um alone lifted the fast_hot margin to
57 deg but cost 6 to 10 dB of gain. Lower output current with wider M7 and a wider mirror won the
gain back. The chosen sizes on the project's benches (clean-clone CI at 9f60092 for the four
corners and signoff sim for the crossing, schematic amplifier, extractions as above):

| | typical | slow_cold | slow_hot | fast_hot | fast, 85 C, 1.62 V |
|---|---|---|---|---|---|
| Auto-zero margin, worse mode (deg) | 63.8 | 56.2 | 73.9 | 52.8 | 53.5 |
| Amplify margin (deg) | 90.3 | 96.1 | 95.9 | 81.8 | 82.3 |
| Settling error at 300 ns (%) | 0.066 | 0.047 | 0.165 | 0.103 | 0.085 |
| Gain error at 8T (%) | +1.03 | +1.15 | +1.29 | -2.01 | -2.77 |

The crossing column comes from tests/cases/crossed_corners.toml, where the old op-amp read -5.49%.
The conversion at that crossing (conversion_25mhz, signoff sim, extracted loops) now reads 512 767 256 1022 1 671
368 531, 0.62 LSB worst at 1.66 mW, against 1.24 LSB before. That run stopped in the model's
block runs, because the crossing configuration listed no comparator cell, so the codes were read
from its data with the bench's own functions, and the cell was added to the configuration.
At slow transistors, -40 C and 1.98 V the auto-zero margin reads 52.8 deg. In the clean-clone run
at 9f60092 the conversion at typical reads 368 for level 6 (ideal 367.9) where it read 367, and the
same worst error of 0.605 LSB at 1.84 mW against 2.16 mW. At the hot corners one end level moved
by a code (1023 for 1022.7 at slow_hot, 2 for 1.3 at fast_hot), for 0.82 and 1.24 LSB against
0.55 and 0.98. The model bench reads 0.077 LSB of amplifier noise at the input at typical against
0.097. The gain error at fast_hot was still out of reach with this op-amp (Residue gain over the
corners).

A scratch run of the amp deck (schematic amplifier) with stage 2's extracted loop on TOP2 and BP2, its selects and strobe low,
read 0.497% against 0.494% at slow_hot on the old op-amp and 0.163% against 0.165% on the new one,
with the gain within 0.1%. It took 367 CPU-seconds a corner against about 70, so the deck leaves
the loop out. With the loop's strobe first wired to clkgen's STRB2, a saved run at fast_hot showed
the strobe ICG's latch flip within one 1 ns step as its clock rose at 5.6T and 7.6T, with EN2 low,
and the kicked comparator moved the outputs by up to 0.6%. At slow_hot that deck read 0.611% on
the old op-amp. A run at trtol 1 showed no such strobe. In the amp deck STRB2 drives nothing, but
the same latch drives STRB2 in the channel, whose runs are at trtol 3.

## Noise held on C_in at the end of auto-zero
The model took the residue amplifier's noise from the amplify phase only. In clock 9 each op-amp
is in unity feedback with C_in between TOP1 and its summing node, and when the auto-zero switch
opens, the op-amp's noise over its whole unity-gain bandwidth and the noise of the held stage-1
plates stay across C_in. In amplify the joined far plates pass the difference of the two sides to
C_f, so that sample reaches the output times C_in/C_f, independently of the amplify-phase noise,
whose band the feedback factor near 1/29 narrows. Left out, it was the largest source of the
budget.

The model bench now runs model_noise_autozero.sp at each corner (Model parameters from block
runs), and the model adds autozero_noise_v to each residue as a draw of its own. The figures below
come from `make model-corners` (signoff sim, one corner a run), schematic amplifier with the
stage-1 loop's extraction, estimates from .noise. The clean-clone CI run at 53f26b8 read the same
SNDR at the four corners:

| | typical | slow_cold | slow_hot | fast_hot | fast, 85 C, 1.62 V |
|---|---|---|---|---|---|
| Across one C_in, differential over the square root of 2 (uV rms) | 162.0 | 114.8 | 141.4 | 223.4 | 207.4 |
| autozero_noise_v, at the output (mV rms) | 5.96 | 4.22 | 5.20 | 8.21 | 7.63 |
| At the input (LSB rms) | 0.190 | 0.134 | 0.165 | 0.268 | 0.251 |
| Amplify-phase noise at the input (LSB rms) | 0.077 | 0.063 | 0.082 | 0.093 | 0.095 |
| Total noise at the input (LSB rms) | 0.214 | 0.156 | 0.194 | 0.293 | 0.278 |
| Model SNDR (dB) | 59.07 | 59.53 | 59.25 | 57.19 | 56.93 |
| Model SNDR without the held sample (dB), CI at 9f60092 and signoff sim | 60.4 | 60.2 | 60.3 | 59.2 | 58.4 |

- In the .noise summaries of the same runs, at typical the op-amps give 87% of the sample's
  power, the far-plate (CONN) switches 6%, the stage-1 loop 2.3% and the auto-zero switches 1%. At
  fast_hot the op-amps give 90%.
- The passive part, 4.9e-9 V^2 differential at typical, comes from fully-on nfet_g5v0d10v5
  switches, which the kit reads low (Model parameters from block runs, Noise). 2kT/C of the held
  top plate, about 0.95 pF by estimate, would be 8.7e-9 V^2 and raise the figure by about 4% rms.
  The bench takes no such floor.
- A first estimate of the sample, made on the op-amp before its redesign for the auto-zero margin,
  with its own deck and from 1 kHz, read about 221 uV per side at typical. The bench's deck was not
  run on that op-amp, so the two figures are not compared.
- The run took 5 to 6 ngspice CPU-seconds a corner at typical and fast_hot, on a shared machine.
  The 54 dB row still holds at every corner, with 2.9 dB of margin at the crossing.

## Stray strobe in the conversion at slow_hot
The conversion decks of the clean-clone run at 53f26b8 (extracted loops) were run again outside
CI at typical, slow_hot and fast_hot with STRB1, STRB2, EN1, EN2 and CKL saved, and every strobe
rise was checked against its enable 1 ns before it. At typical and fast_hot every strobe rose with
its enable high, seven a stage in every whole conversion. At slow_hot STRB1 also rose at
587.9 ns, 7.8 ns after the falling edge at 1.5T of the first conversion, while EN1 was low until
602 ns. That is the strobe ICG's latch flipping with its enable low, as in Latch decisions and
the truncation tolerance, here at the configured trtol of 3. Copies of the slow_hot deck were run
to 660 ns at trtol 3 and 1 for the strobes and CPU, and to 1660 ns at trtol 1 for the first code,
which the trtol 3 row takes from the CI run.

| Run of the slow_hot conversion deck | Stray STRB1 | First code (ideal 512.0) | ngspice CPU to 660 ns |
|---|---|---|---|
| trtol 3, as configured | at 587.9 ns | 512 | 183 s |
| trtol 1 | none | 512 | 258 s |

The stray strobe fires while stage 1 is still tracking, 12 ns before its sampling edge, and the
code it leads to is the same as without it. No other strobe of the ten conversions at the three
corners fired with its enable low. The trtol 1 run takes 1.4 times the CPU, which CI's budget
cannot take, so the configuration keeps trtol 3. slow_cold and the loop and phases benches, which
use the same ICG, were not checked this way.

## Residue gain held over the capacitor corners
The residue gain error row was missed at fast_hot alone (-2.01%, clean-clone CI at 7671d59),
while the four corners spanned 3.30% of the 3.32% that the row allows. Two causes were found, one
in the amp bench and one in the channel.

The amp bench read each gain after a residue of the opposite sign. A scratch copy of the deck with
four measured residues (+, -, -, +) showed the gain after a residue of the same sign well below
the gain after one of the opposite sign: 15.33 against 16.04 at fast_hot and 15.89 against 16.16
at typical (signoff sim, circuit of 7671d59, schematic amplifier and extracted comparator). Probes
of the summing nodes, far plates and outputs at fast_hot, in a plain ngspice run of the same deck,
showed the path. In the amp deck stage 2 starts to track at 0T, the edge at which
auto-zero opens and CONN opens three delay cells later, and its C_H2 still holds the previous 8T
sample. Within 0.5 ns the join pulled the outputs about 100 mV towards the previous output, the
summing nodes followed, and about 0.25 fC passed through the opening switches onto them, which is
30 mV at the output. In the channel stage 2 joins at 5.5T, long after both switches have opened,
so this path belongs to the deck. The deck now measures each residue after a zero residue, so
stage 2 still loads the whole step from a state that does not depend on the stimulus, and both
measured gains agree within 0.2% at every corner.

The gain itself rests on the charge sharing on TOP1 in clock 9:

G = (C_in / C_f) x C_H / (C_H + C_in + C_p) x (1 - e)

C_p, about 5.7 units of wire, comparator input and switches, does not follow the MiM corner, while
the unit capacitor moves by +22% and -22% between the high and low capacitor corners (area and
edge terms of the kit's model at w = l = 2.2 um). With C_H at 53 units and C_in at 26, C_p held
6.6% of the node, and the gain moved by 2.65% between the corners before the op-amp's loss e,
which is largest at fast_hot. A larger C_H dilutes C_p, and a smaller C_in also lowers e, because
the amplify feedback factor C_f/(C_f + C_in + the summing-node load) rises. The C_H steps are fine
(about 0.25% a unit near 90), while a unit of C_in moves the gain by about 4%. Candidates on the
amp deck (signoff sim on scratch copies of 7671d59, schematic amplifier and extracted comparator,
four corners and the crossing of fast transistors, 85 C and 1.62 V, gain error in %):

| C_H, C_in (units) | typical | slow_cold | slow_hot | fast_hot | crossing |
|---|---|---|---|---|---|
| 53, 26 (as built) | +0.13 | +1.17 | +0.69 | -2.01 | -2.77 |
| 92, 21 | +0.29 | +1.09 | +1.10 | -1.41 | -2.00 |
| 93, 21 | +0.52 | +1.32 | +1.36 | -1.17 | -1.77 |
| 112, 20, first conversion of the old deck | +0.26 | +0.99 | +1.51 | -1.21 | -1.85 |

The first three rows were read with the corrected deck. C_H is 93 units and C_in 21. With th's
strap and bottom-plate loads and the far-plate load scaled to the new arrays, the committed
circuit reads +0.59%, +1.38%, +1.42% and -1.09% at the four corners, and -1.68% at the crossing
(signoff sim at 4755f8b, schematic amplifier and extracted comparator). The clean-clone CI run at 3ad2e92 read
the same four figures. The crossing misses 1.66% by 0.02%,
and one more unit of C_H would leave slow_hot 0.01% inside the row, so it stays at 93.

The larger C_H costs little elsewhere. The bottom plate sees C_H only in series with TOP1, so the
plate load grows by about 6 fF of bottom-plate parasitic, and loop_alone at slow_hot reads
0.0043 LSB1 of settling error (signoff sim at 4755f8b, extracted loop). In the CI run at 3ad2e92 the auto-zero margin reads 63.2, 55.3,
73.3 and 52.4 deg against 63.8, 56.2, 73.9 and 52.8 at 7671d59 (schematic amplifier, extracted
loops), the eight levels 0.605, 0.554, 0.590 and 0.619 LSB worst against 0.605, 0.500, 0.820 and
1.238 (extracted loops), and the model 59.1, 59.5, 59.2 and 58.0 dB against 59.1, 59.5, 59.3 and
57.2. In the model's .noise estimates the kT/C of the stage-1 sample falls from 0.060 to 0.045 LSB
at typical, and the noise held on C_in from 0.190 to 0.185 LSB.

Two effects of the stage-2 join remain outside the row.
- The previous residue still reaches the next one through the far plates. At the end of amplify
  each summing node sits V_out/A from its auto-zero level, and the far plates keep that charge
  when JOIN opens. In the old circuit at fast_hot (the plain ngspice probe run above, schematic
  amplifier) it moved the stored top plates by 0.41 mV between the two histories, about 0.7% of the previous output at the next output. With C_in at 21 units
  it should be about half that, by the ratio of C_in^2/(C_H + C_in + C_p); this was not run alone.
- A scratch copy of the deck with stage 2 joining at 5.5T, as in the channel, and residues of
  + - - + (signoff sim at 4755f8b, schematic amplifier, extracted comparator), read gains within 0.3% of each other at typical and fast_hot but 16.22, 16.45, 16.02
  and 16.45 at slow_hot (+1.4%, +2.8%, +0.1%, +2.8%). The 5.5T kick from stage 2's previous state
  has not died away by 8T there. The conversion rows hold at slow_hot, and the model does not
  carry this term.
