# Outstep

Outstep is a 10-bit, 2.5 MS/s two-step successive-approximation ADC channel for the column-group
readout of an image sensor on SKY130 (sky130A). It carries to this process one sub-ADC of the
published 16-channel time-interleaved converter in 0.13 um CMOS (1.35 GS/s, 10 b, 175 mW), whose
sections Sub-ADC architecture, Single-sided overrange technique and Look ahead logic describe the
original. The channel is pseudo-differential: a bootstrapped track-and-hold, a 6-bit SA stage with
a single-sided overrange search, a residue amplifier with a gain of 16, and a second 6-bit SA stage
that samples the residue onto its own MiM capacitors. Every analog block is hand-written SPICE on
the kit's devices, and the conversion control is synthesisable SystemVerilog that runs inside
ngspice through d_cosim and Verilator.

```
          50 ohm  +-----+ BP1  +---------------------------+  TOP1   +----------+ AOUTN->P +-----+
 INP/INN ---------| th  |------| loop, stage 1             |-------->| resamp   |--------->| sh2 |
                  | C_H |      | ladder, tap tree, look-   |         | 2 op-amps| AOUTP->N | C_H2|
                  +-----+      | ahead gates, StrongARM    |         | gain 16  |          +-----+
                                +------------+--------------+         +----------+        BP2 | TOP2
                                  ABOVE1 |   ^ selects, holds                            +-------------+
 CLK --> clkgen: strobes, holds,         v   |                       ABOVE2, selects     | loop,       |
         phases        boost: VB  +----------------------+<------------------------------>| stage 2     |
 RSTN, TRIM1, TRIM2 ------------->| control (d_cosim)    |--> CODE[9:0], DONE             +-------------+
                                  +----------------------+
```

Each comparator output closes its look-ahead gates directly, so the chosen candidate tap reaches
the hold capacitor's bottom plate with no logic gate in the loop. The control pre-selects both
candidate taps on the UP and DN buses before every decision and decodes
CODE = 512 + 16 (k1 - 32) + (k2 - 32), clipped to 0 and 1023, 23 clocks after the sampling edge.

## Results

The table is the `spec/table.md` of the `signoff run signoff/outstep.toml` inside a clean-clone
run of .ci/run (commit 3ad2e92, 8 cores, empty HOME), which ended with exit 0 and SIGNOFF PASS
for both the channel and the drawn loop. The project's own open items stand in signoff/pending.
Both loops of the channel simulate the extraction of the drawn stage-1 loop, as do the amp_ac
bench's two loops, and the comparator and amp benches simulate the extraction of the drawn
comparator. Every other block is
its schematic with estimated wire loads. signoff marks every row "met on the schematic", since
some blocks of each deck are schematics. Its notes name the blocks that were simulated from
their schematic, which leave out the loop and the comparator, and the decks of the run hold
Magic's extraction of both. The model's figures come from the real-number model, whose
parameters come from block runs at the same corner on the same netlists.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| 8 DC levels, error at typical | at most 1 LSB | 0.605 LSB | typical | conversion | met, extracted loop |
| 8 DC levels, error at every corner | at most 2 LSB | 0.619 LSB | fast_hot (0.554 to 0.619) | conversion | met, extracted loop |
| Power from VDD and the references | at most 8 mW | 1.83 mW | typical | conversion | met, extracted loop |
| 8 levels at 5 MS/s (stretch) | at most 1 LSB | 1.56 LSB | typical | conversion | missed, extracted loop |
| Stage-1 bottom plate against the selected tap, 20 ns after the edge | at most 0.5 LSB1 | 0.023 LSB1 | slow_hot (0.009 to 0.023) | loop | met, extracted loop |
| Residue amplifier settling at 300 ns | at most 0.4 % | 0.110 % | fast_hot (0.038 to 0.110) | amp | met, extracted comparator |
| Phase margin in amplify | at least 55 deg | 82.2 deg | fast_hot (82.2 to 96.6) | amp_ac | met, extracted loops |
| Phase margin in auto-zero | at least 45 deg | 52.4 deg | fast_hot (52.4 to 73.3) | amp_ac | met, extracted loops |
| Charge-pump start-up | at most 10 clocks | 7 clocks | slow_cold (4 to 7) | boost | met, schematic |
| Stage-1 ladder tap error, 50 seeds | at most 0.977 mV | 0.473 mV | typical | ladder | met, extracted loop |
| Comparator offset after trim, 30 seeds | at most 4 mV | 0.75 mV | typical | comparator | met, extracted comparator |
| Comparator offset before trim (reported) | none | 23.25 mV | typical (0.75 to 23.25) | comparator | measured, extracted comparator |
| Model SNDR at -1 dBFS near 1.2 MHz | at least 54 dB | 58.0 dB | fast_hot (58.0 to 59.5) | model | met, model |
| Model SFDR (stretch) | at least 66 dB | 78.1 dB | fast_hot (78.1 to 82.1) | model | met, model |
| Model against transistors, 8 levels | at most 1 LSB | 1 LSB | every corner | conversion | met, model and extracted loop |
| Control bench, failures | 0 | 0 | | logic | met |
| Reset test in Icarus, unknown outputs | 0 | 0 | | reset | met |
| Flow, routing violations | 0 | 0 | | flow | met |
| Flow, worst setup slack, slow and fast, 5% derate | at least 0 ns | 0.203 ns | slow | flow | met |
| Flow, worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.198 ns | fast | flow | met |
| Stage-1 bottom plates just before each strobe, differential (own row) | at most 0.5 LSB1 | 0.403 LSB1 | slow_hot (0.340 to 0.403) | loop | met, extracted loop |
| Every ordered switch pair, margin at the gates (own row) | at least 0.2 ns | 0.295 ns | slow_hot (0.295 to 0.454) | phases | met, extracted loop |
| Residue gain at 8T, either sign (own row) | within 1.66 % | +1.42 % | slow_hot (-1.09 to +1.42) | amp | met, extracted comparator |

The four planted faults were caught in the same run: the op-amp's Miller capacitor of twelve
units (auto-zero margin 32.2 to 54.8 deg over the corners), C_in sized without the top-plate loads
(model SNDR 51.8 to 54.0 dB, below 54 at every corner), a stage-2 overrange entry (2,442 failures of the control bench), and the N side's tap switches wired to the P side's
column selects in the layout script (LVS of the drawn loop).

The codes of the eight levels, from the same run (ideal 512.0, 768.1, 255.9, 1022.7, 1.3, 672.1,
367.9, 531.5), with the model's codes from the block runs of the same conversion bench:

| Corner | Codes | Model | Power |
|---|---|---|---|
| typical | 512 768 256 1022 1 672 368 531 | 512 768 255 1022 1 672 368 531 | 1.83 mW |
| slow_cold | 512 768 255 1022 1 672 368 531 | 511 768 255 1022 1 671 368 531 | 1.53 mW |
| slow_hot | 511 768 256 1022 1 672 368 531 | 511 768 255 1022 1 671 368 531 | 1.53 mW |
| fast_hot | 512 767 256 1022 1 672 368 531 | 512 768 256 1022 1 672 368 531 | 2.21 mW |
| typical, 5 MS/s | 511 768 254 1023 0 673 369 531 | 511 768 255 1022 1 672 368 531 | 2.75 mW |

The model and the transistors differ by one code on up to three levels a corner, on the levels
that sit on a stage-1 threshold. At 5 MS/s they differ by one on five levels, where
the transistors' own error grows and the row does not apply. The amp bench reads a residue gain
error of +0.59 % at typical, +1.38 % at slow_cold, +1.42 % at slow_hot and -1.09 % at fast_hot,
with C_H of 93 units and C_in of 21 (design notes, Residue gain held over the capacitor corners).
The datasheet is doc/datasheet.md.

## Tools

The project needs ngspice (with d_cosim), Verilator, Icarus Verilog, Magic, Netgen, KLayout, GNU
make, Python 3 with pytest and numpy (both installed by .ci/run), the sky130A PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command of this machine. The model's plots need matplotlib, which CI
does not use.
`signoff run` judges every row of the specification table and prints a verdict as its last line.
Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
signoff/pending, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the control for d_cosim and runs the main simulation, a conversion of eight DC levels through the whole transistor channel at the typical corner |
| `bash .ci/run` | installs what the tests use and runs the tests: RTL lint, the unit tests of the bench code, the loop layout, and `signoff run` on signoff/outstep.toml and signoff/loop.toml |
| `make step-check` | the same conversion at a 0.1 ns maximum time step, to compare its codes with the 1 ns run |
| `make layout` | draws stage 1's decision loop from layout/loop.tcl into build/layout/loop.gds, and its comparator into build/layout/comparator.gds |
| `make layout-image` | renders doc/loop_layout.png from that GDS |
| `make model-histogram` | DNL and INL of the model at typical from a ramp of at least 64 samples a code, into build/model/histogram.csv and histogram.txt; `PARAMS=FILE` takes another parameter file than the one the model bench writes at typical (build/model/bench), which is made first when missing |
| `make model-sweep` | SNDR and SFDR of the model at typical from 0.1 MHz to 1.245 MHz at -1 dBFS, into build/model/sweep.csv and sweep.txt, with the same `PARAMS` |
| `make model-corners` | the model bench at the four corners and at fast transistors, 85 C and 1.62 V, into build/model/corners |
| `make model-plots` | the datasheet's model plots (spectrum at typical, SNDR and SFDR against corner, DNL and INL, SNDR against frequency) from the three records above, into doc/ |
| `signoff sim tests/cases/crossed_corners.toml BENCH --corner NAME` | a bench at one of the four crossed corners, outside CI (conversion_25mhz for the conversion at 25 MHz alone, tests/cases/crossed_loop.toml for loop_alone) |

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | in | 0.4 to 1.4 V each, common mode 0.9 V +- 50 mV, driven through 50 ohm |
| REFP, REFN | in | 1.4 V and 0.4 V ladder references, driven through 0.5 ohm |
| IBIAS | in | 10 uA into the pin |
| CLK | in | 25 MHz (50 MHz for 5 MS/s), 50% duty |
| RSTN | in | active-low reset |
| TRIM1_5..0, TRIM2_5..0 | in | comparator trim codes, two's complement, static |
| CODE9..0, DONE | out | output code and its one-clock strobe |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Benches

Every bench of signoff/outstep.toml is an ngspice run with junction areas on every device. The
drawn stage-1 loop and its comparator carry their extraction, and every other block its schematic
with the estimated wire loads of doc/floorplan.md. Decks that instantiate the loop (conversion,
loop, phases, ladder, amp_ac) take the loop's flat extraction, for both stages' loops where a deck
has both, and decks that hold the comparator without the loop (comparator, amp) take the
comparator's own extraction. `signoff sim --schematic` runs the same decks on the schematics, but
for the ladder bench, which reads the taps by the extraction's flat names (xdac_t1 to xdac_t63).
The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V,
85 C) and fast_hot (ff, 1.98 V, 85 C), with the slow corners on high resistance and capacitance
and the fast one on low.

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| conversion | command (benches/conversion.py) | the whole channel from a supply ramp, eight DC levels back to back (five on stage-1 thresholds, two of them at the common-mode limits), codes read at DONE; then the model's noiseless block runs at the same corner (ladder, comparators, residue amplifier) and the model on the same eight levels in the same order | level_error_lsb, power_mw, each level's code and model code, model_error_lsb |
| loop | deck | stage 1 with its real load for three conversions whose searches are known, from VB near its loaded level with reset ending before the first clock: th, the loop, the residue amplifier, stage 2's sample-and-holds, boost, bias and the sequencer; bottom plates of stage 1 against the selected taps | settle_error_lsb1 (20 ns after each strobing edge), pre_strobe_error_lsb1 (just before each strobe) |
| amp | deck | residue amplifier with C_H, the stage-1 comparator and two sh2 loads that track from the start of amplify to the 8T sample, each measured residue after a zero residue, phases from clkgen at the control's edge times, outputs of 0.5 V and 1.3 V, each output read 300 ns into amplify against its own settled value | settle_error_pct, gain_error_pct (output at 8T against 16 times the residue, printed) |
| amp_ac | deck | loop gain by double injection at both op-amp outputs, phase against its value near DC (sweep from 10 Hz), with th and both stages' loops: amplify with stage 2 tracking (outputs at 0.5 V, VCM and 1.3 V) and auto-zero with the stage-1 plates held through the loop's hold gate on tap 32, each in differential and common mode | pm_amplify_deg, pm_autozero_deg (worse of the two modes), each mode's margin, crossover and gain margin |
| phases | deck | the channel without its output buffers: both loops, th, resamp, sh2, boost, bias and the sequencer, with the wire loads of the channel | the margin of every ordered switch pair at the boosted gates, min_margin_ns |
| ladder | deck | the loop cell with every select low, its ladder with mismatch, 50 seeds, taps read by the extraction's names | tap_error_mv |
| comparator | command (benches/comparator.py) | offset search before and after a successive-approximation trim search, one clock a trial, 30 seeds, on the comparator cell, whose top plates carry C_H, C_in behind the open CONN switch, th's VCM switch and their wire, and whose outputs carry the loop's decision buffer and inverter, output shifters, look-ahead gates and the wire of the loop's extraction | offset_untrimmed_mv, offset_trimmed_mv |
| model | command (benches/model.py) | block runs at the corner for the model's parameters, among them .noise of the auto-zero phase across both C_in, then the real-number model (rtl/outstep_model.sv around the control) on 4,096 samples of a coherent sine at -1 dBFS near 1.2 MHz | sndr_db, sfdr_db, each noise source's rms at the input in LSB (estimates from .noise) |
| boost | deck | charge pump from a 100 ns and a 10 us supply ramp (a 4 ns maximum step on the slow one), loaded by 29 level shifters with their switch gates, toggled from the clock, 28 clocks after each ramp | startup_clocks, vb_final_v, vb_min_v |
| logic | command (benches/logic.py) | the control inside the real-number model in Verilator, with ideal parameters and then with stage-1 offsets and settling errors that the overrange must absorb: every code centre, the eight levels, all stage-1 thresholds, inputs beyond both ends, a sampling-edge window, resets in four clocks of a conversion, 5 MS/s; codes against the bench's own search and decode, DONE 23 clocks after each sampling edge (doc/control.md) | failures |
| reset | command (benches/reset.py) | the control in Icarus from unknown registers and inputs, every output bit after each edge from reset to 35 clocks after its release | unknown_outputs |
| flow | command (benches/flow.py) | the control through the kit's OpenROAD flow on sky130hd, repaired and timed at the slow and fast Liberty corners with a 5% derate, 25 MHz (doc/control.md) | route_violations, setup_slack_ns, hold_slack_ns, power_mw |

The logic, reset and flow benches run the control alone, in Verilator, Icarus and the OpenROAD
flow, and no analog corner bears on them.

The conversion deck runs with a 1 ns maximum time step. `make step-check` runs it at 0.1 ns.
On the netlist of the clean-clone run above (commit aa4a4f8, whose circuits and layout are those
of 789fddb), at typical, the two steps read the same worst error, and one code apart on one
level each, both levels that sit on a stage-1 threshold:

| Run | Maximum step | Codes | Error | Power |
|---|---|---|---|---|
| 25 MHz | 0.1 ns | 512 768 256 1022 1 672 368 531 | 0.605 LSB | 2.16 mW |
| 25 MHz | 1 ns | 512 768 256 1022 1 672 367 531 | 0.605 LSB | 2.16 mW |
| 50 MHz | 0.1 ns | 512 769 254 1023 0 673 369 531 | 1.559 LSB | 3.08 mW |
| 50 MHz | 1 ns | 512 768 254 1023 0 673 369 531 | 1.559 LSB | 3.08 mW |

The two 0.1 ns runs took 109 CPU-minutes together (signoff sim with two jobs), the 1 ns runs 40
and 38 in the clean-clone run. The step check was not run again after the op-amp was redrawn.

ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices. The configuration sets it to 3
and damps the trapezoidal rule with xmu = 0.4. At 7 the strobe's ICG latch flipped within one
time step during reset, and at slow_hot a comparator decided the wrong way with 19 mV at its
input; runs at 3 and at 1 decide alike (doc/notes.md). At 3 the latch still flips once in the
conversion at slow_hot, while stage 1 tracks in the first conversion, and the code is the same as
in a run at 1 (Design notes, Stray strobe in the conversion at slow_hot). The strobe delay is one slow inverter in
place of five delay cells.

## Run time

The clean-clone run of .ci/run behind the results above (commit 3ad2e92, 8 cores, empty HOME)
took 79.3 minutes and 519.0 CPU-minutes of user plus system time (/usr/bin/time). The machine
was not idle. A single-thread run of the model records shared it for the first hour, and two
crossed-corner conversions for the last 25 minutes. It was also slower than the machine of the
run at 7671d59: the boost bench at typical, run afterwards on the same netlist beside two other
single-thread runs, took 5.8 CPU-minutes against 2.6 to 3.1 a corner in that run. The table gives each bench's CPU time in the
run at 3ad2e92, summed over its processes from a once-a-second sample of every process's CPU
time and working folder (515.2 CPU-minutes in all), beside the run at 7671d59 (298.7).

| Configuration | Bench or check | Runs | CPU-minutes a run | CPU-minutes | At 7671d59 |
|---|---|---|---|---|---|
| outstep | conversion, with the model's block runs | 5 | 52.9 to 60.5 | 276.5 | 173.6 |
| outstep | phases | 4 | 12.0 to 14.0 | 51.9 | 38.8 |
| outstep | loop | 4 | 8.9 to 10.0 | 37.9 | 20.8 |
| outstep | boost | 4 | 8.1 to 9.4 | 34.4 | 11.3 |
| outstep | planted faults (amp_ac, model and logic reruns) | | | 25.7 | 16.0 |
| outstep | amp_ac | 4 | 4.7 to 5.6 | 20.4 | 9.3 |
| outstep | amp (five conversions, four before) | 4 | 4.5 to 5.3 | 19.7 | 4.9 |
| outstep | comparator | 30 seeds | 0.5 to 0.9 | 19.3 | 8.3 |
| outstep | model | 4 | 2.9 to 3.3 | 12.3 | 5.7 |
| outstep | flow | 1 | 5.5 | 5.5 | 2.7 |
| outstep | ladder | 50 seeds | 0.03 to 0.1 | 4.1 | 1.8 |
| outstep | logic, reset | 1 each | 0.3 | 0.3 | 0.2 |
| outstep | extraction | | | 0.4 | 0.2 |
| loop | loop_alone | 4 | 0.7 to 0.9 | 3.2 | 2.6 |
| loop | comparator_alone | 1 | 0.4 | 0.4 | 0.2 |
| loop | DRC, LVS, pex, planted fault | | | 1.6 | 0.9 |
| | build, lint, unit tests, layout | | | 1.6 | 1.3 |
| | all | | | 515.2 | 298.7 |

Every bench took 1.3 to 3 times its CPU time of the run at 7671d59, the unchanged boost bench
among them, so most of the rise comes from the machine and its load.

A second clean-clone run (commit 2e7f7e6, empty HOME, CI=true, the machine otherwise idle) was
started to measure the CPU time alone, and had not finished when these notes were written. After
53 minutes it had used 414 CPU-minutes, which is more than the 200 that CI may take, with the
phases bench, the model bench, the flow and the planted faults still to run. Its five
conversions had taken 50.0 to 51.9 CPU-minutes each, two of them still running, the loop bench 8.4 to
9.4 a corner, boost 7.3 to 8.3, amp_ac 4.5 to 5.3 and amp 4.1 to 5.2. The boost bench, unchanged
since 7671d59, took 2.6 to 3.1 a corner in that run, so this machine gives each bench two to
three times the CPU time of the earlier one. The amp bench converts five
times where it converted four. The 200 CPU-minutes that CI may take are missed, and so are the
20 CPU-minutes of a conversion with the loop's extraction (signoff/pending). The lowest figure
recorded is 288.1 CPU-minutes, at 9f60092. A profile of the conversion deck puts its time
in device loading and in setting up its 2,149 kit transistors, not in the solver's settings
(Design notes, Whole-channel run time, third pass). Slow inverters in place of clkgen's delay
chains and a reltol of 2e-3 moved codes at the corners in the second pass, so neither is used.

## Drawn loop

Stage 1's decision loop is drawn by one Magic script, layout/loop.tcl, from the kit's device
generators. The ladder and its tap switches form a unit array of 66 rows of 12 um, one ladder
unit and the four switches of its tap a row, with a dummy unit at each end. Each tap switch and
each row switch is one finger turned to lie along its row. The select tracks, the row-bus pieces
and the UP and DN buses run beside the rows, each only between its first and last connection,
and the buses stand 1.6 um clear of their neighbours. The select shifters stand along the
array's left edge, each at the free place nearest its row switches.

Below the array, the look-ahead and hold gates sit under the buses, with a VSS shield between
the bus tracks and the bottom-plate tracks. Left of them stand the four shifters of the decision
(OUTP, OUTN, HUPB, HDNB), then a small cell with the kit buffer and inverter that pass DN and DP
to the control, and then the comparator. The loop is 230 by 877 um, and the comparator 102 by
26 um.

The comparator is a cell of its own, exactly the subcircuit of blocks/comparator.sp, with its
ports labelled in the cell. The script also writes it to build/layout/comparator.gds, so that it
is checked and extracted alone. Its core is placed by hand about the latch, with the P side on
the right. The input pair is one lvt strip of eight 2 um fingers in the order AABBBBAA over a
two-finger tail. Each side's trim varactors stand beside the pair in two rows about a short gate
strap, each bit's halves placed symmetrically about the middle of that side. The latch is two
inverters whose outputs cross in local interconnect, and each output inverter stands at the
outer end of its side. The trim drivers come from the row generator as a cell left of the core.

signoff/loop.toml judges it as an analog block: DRC in the kit's KLayout deck and Magic's rules,
LVS by Magic and Netgen, and two rows on the extracted loop alone (benches/loop_alone.sp). The
bench samples an input 4 mV above tap 32, holds the plates on tap 32 and makes one look-ahead
decision, strobed by clkgen after the falling clock edge, with the selects moved by a flop on
CKL as the control moves them. It reads the plates against the new taps 20 ns after the clock
edge, and differentially against tap 32 just before the strobe. A planted fault gives the N
side's tap switches the P side's column selects, and LVS must catch it.

A second bench, comparator_alone, runs the comparator cell alone at typical with no mismatch and
the loop's loads on its outputs. It bisects the offset at trim code 0 and times a decision at
+10 mV from the strobe's midpoint to DP's midpoint. Its two rows hold the decision within 20% of
the schematic's 0.787 ns in the same deck (0.944 ns) and the offset within 2 mV of the
schematic's -0.20 mV.

In the same clean-clone run of .ci/run, `signoff run signoff/loop.toml` ended SIGNOFF PASS: DRC
clean and LVS matched for the loop and the comparator, 201,720 um2 for the loop and 2,612 um2 for
the comparator, and the planted fault caught. The rows on the extraction:

| Corner | Settling, LSB1 (max 0.5) | Before the strobe, LSB1 (max 0.5) |
|---|---|---|
| typical | 0.0008 | 0.280 |
| slow_cold | 0.0027 | 0.279 |
| slow_hot | 0.0041 | 0.274 |
| fast_hot | 0.0019 | 0.291 |

| Row, typical | Extraction | Limit |
|---|---|---|
| comparator decision at +10 mV | 0.922 ns | at most 0.944 ns |
| comparator offset at trim code 0 | +1.33 mV | -2.2 to +1.8 mV |

The loop's extraction (`signoff extract`) holds 1,044 device instances and 4,332 capacitors,
against 1,419 and 5,551 for the first cut. Its loads:

| Net | Extracted wire |
|---|---|
| UP and DN buses | 161 to 173 fF, plus 75 fF of junctions at 0 V |
| column selects | 154 to 203 fF |
| row selects | 37 to 135 fF, mean 85 fF |
| hold gates (HUPB, HDNB) | 17.0 and 16.5 fF |
| comparator outputs (OUTP, OUTN) | 13.2 and 14.7 fF |
| DP and DN | 12.9 and 13.9 fF, of which 1.7 and 2.3 fF in the comparator cell |
| XP and XN | 5.1 and 5.1 fF |
| OP and ON | 1.9 and 1.9 fF |
| bottom plate to each bus | 1.5 fF, the switch's own contact rows |

The bus, select and hold figures were read from the extraction before the comparator's hand
placement, which changed only the comparator cell and the wire of DP and DN.

![Stage-1 decision loop](doc/loop_layout.png)

## Repository

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file; loop, resamp, sequencer and outstep are the wrappers |
| rtl/ | the conversion control and its d_cosim wrapper |
| flow/ | the OpenROAD flow configuration and constraints of the control |
| benches/ | ngspice decks and the Python of the command benches |
| signoff/ | the configuration, the locked specification table and the open items |
| tests/ | unit tests of the bench code, with their inputs and the crossed-corner configurations in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | the Magic script of the drawn loop and its comparator, and the script that renders its picture |
| doc/ | design review table, design notes, floorplan and wire loads, control verification, layout picture |
