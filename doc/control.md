# Control verification

The conversion control (rtl/outstep_control.sv with outstep_pkg, outstep_search and
outstep_dual_edge) is checked three ways: a self-checking testbench around the channel's
real-number model in Verilator, a reset test in Icarus, and the kit's stock OpenROAD flow. Each
is a command bench of signoff/outstep.toml with no analog corner, and each prints the figure of
its locked row.

| Bench | Command | Tool | Figure |
|---|---|---|---|
| logic | benches/logic.py | Verilator 5, `--binary --timing` | failures |
| reset | benches/reset.py | Icarus, `-g2012` | unknown_outputs |
| flow | benches/flow.py | OpenROAD flow on sky130hd | route_violations, setup_slack_ns, hold_slack_ns, power_mw |

## Testbench

benches/logic_tb.sv drives outstep_model with real pin voltages (REFP 1.4 V, REFN 0.4 V). It is
built once and run three times, first with the parameters of tests/cases/ideal.params, so that the
codes depend on the control alone, and then with each of two stage-1 error files (see Stage-1
errors). The bench keeps its own copy of the search table and of the decode, and computes every
expected code from the held input. It does not call into the RTL. Each expected code is computed
for the input 1 nV below and 1 nV above the sampled level, and either result is accepted. The two
differ only for a level that sits exactly on a code boundary, where the comparator's tie decides.

The sampling edge is the third rising edge after reset is released and every tenth one after it.
At every rising edge the bench checks that DONE is high exactly 23 clocks after a sampling edge
and low otherwise, and that CODE then matches that sample. Reset clears the bench's list of
pending samples, so a DONE that carries a code from before a reset is counted as a failure.

| Run | Levels | What it shows |
|---|---|---|
| ramp | the centre of every code from 0 to 1023, one a conversion | every code appears, each where it should |
| conversion levels | the eight levels of the transistor conversion bench, in its order and at its common modes | the same cases as the transistors |
| stage-1 thresholds | all 65 stage-1 taps, in steps of 29 taps modulo 65 | inputs that tie a stage-1 decision, back to back and far apart |
| beyond the ends | 1, 1 + 1/512, 1.05, 1.2 and 1.5 of full scale, each sign in turn | codes clip at 0 and 1023 and never wrap |
| sampling edge | four levels held only from three quarters of a clock before the sampling edge to a quarter of a clock after it, with the opposite level at other times | the sample is taken on the right edge |
| reset | reset asserted 5.55, 8.3, 11.3 and 14.3 clocks after a sampling edge, each in a different clock of the conversion, then four new levels | no stale DONE, and the first code 26 clocks after release |
| 5 MS/s | the eight levels and every 37th code centre at 50 MHz | the same codes at twice the clock |
| ramp, stage-1 offset | the ramp, with each stage-1 error file | a stage-1 offset of either sign moves no code |
| ramp, stage-1 offset and settling | the ramp, with each file and every stage-1 level short of its tap | the stage-1 overrange absorbs settling errors up to its size |

### Stage-1 errors

With ideal parameters every decision is exact, so the stage-1 overrange is never used. The files
tests/cases/stage1_errors_positive.params and stage1_errors_negative.params give the stage-1
comparator an offset of +4 mV and -4 mV at the input and a trim step of one tap, and the bench
run with `+stage1_errors` converts only the two ramps above. An offset alone does not use the
overrange, because every decision is then exact for the shifted input. It only moves the residue.

In the second ramp the bench also leaves each stage-1 level short of its tap. Just after each
rising edge it reads the tap on the model's bottom plate and sets TRIM1, so that the level
compared at the next strobe lies towards the previous level by the overrange of that decision,
or by the whole step if that is smaller. The first decision gets no error, because its level
comes from the held input and an error there cannot change the decision.

The size follows the Search and decode section of the Outstep channel architecture: with settling
errors up to the overrange and a 4 mV stage-1 offset, every residue stays within 1.13 LSB1. Stage 2
covers 2 LSB1 on either side, so every code must still be the one of the ideal search.

## Reset test

benches/reset_tb.sv starts the control with every register unknown, RSTN unknown and both
comparator inputs unknown for three clocks. RSTN is then asserted for two clocks, released in the
low half of a clock, and the comparator inputs follow a fixed pseudo-random pattern. All 91
output bits are checked after every clock edge from the assertion of reset to 35 clocks after
its release, and the bench prints the number of bits that were ever unknown.

## Flow

flow/config.mk takes the control through the stock flow in $FLOW_HOME on sky130hd, with the ports
of outstep_control as they are. benches/flow.py runs it under the bench's run folder (WORK_HOME),
up to the final report without the GDS, on one thread. The flow repairs and reports two corners,
slow (ss_100C_1v60) and fast (ff_n40C_1v95), from the kit's Liberty files, with 0.1 ns of setup
and hold margin. flow/constraint.sdc sets a 25 MHz clock and a 5% derate, early and late, on cells
and nets.

Port budgets count from the mean clock arrival at the registers (at_mean_arrival of signoff's
sdc.tcl). The stock timing repair after clock tree synthesis is skipped, and flow/post_cts.tcl
reads the constraints again with the tree built before it repairs timing. The control acts on
both clock edges, so every output gets a budget against both edges.

| Port | Budget | Reason |
|---|---|---|
| above1, above2 | valid 12 ns after the falling edge, held 2 ns after the rising edge | the comparator decides within 12 ns of its strobe and resets as the strobe falls |
| rst_n | released 2 to 10 ns after a falling edge | the reset has no synchroniser, so RSTN must be released in the low half of a clock |
| every output | within 2 ns of the edge that launches it, at least 0 ns | selects and holds must reach the level shifters ahead of the strobe. The channel's results assume every output 0.8 ns after CKL (d_cosim), the order of hold gate and selects is shown only with that delay (0.295 to 0.451 ns of margin, phases bench on the extracted loop in the clean-clone run at 53f26b8), and the minimum of 0 ns does not hold it |
| clk | 0.2 ns setup and 0.05 ns hold uncertainty | |

Every input is driven by a sky130_fd_sc_hd__buf_4 and every output loaded with 10 fF. The
detailed router reuses the pin access points that global routing stored in the database, which
saves about 100 CPU-s. flow/final_report.tcl writes the worst setup and hold slack of each corner,
with the extracted parasitics of the final report, and benches/flow.py prints the worst of the
two. power_mw is the larger of the two corners' totals in the flow's report_power. OpenSTA's
default activity is used, so it is an estimate for the datasheet's power table and not a
measured figure. Both corners' totals lie above the plan's 0.5 mW target for the control.

## Results

Each bench was run alone with `signoff sim signoff/outstep.toml BENCH --corner typical -j 1`.

| Bench | Figures | CPU time |
|---|---|---|
| logic | failures = 0 over 5,260 conversions (1,164 with ideal parameters, 2,048 with each stage-1 error file) | 18 to 22 s, most of it Verilator's build |
| reset | unknown_outputs = 0 over 75 checks | 2 s |
| flow | route_violations = 0, setup_slack_ns = 0.203, hold_slack_ns = 0.198, power_mw = 1.42 | 262 s |

| Flow corner | Setup slack | Hold slack | Power |
|---|---|---|---|
| slow (ss_100C_1v60) | 0.203 ns | 0.760 ns | 0.98 mW |
| fast (ff_n40C_1v95) | 1.264 ns | 0.198 ns | 1.42 mW |

The worst setup path at the slow corner runs from an output flop through the XOR of a
dual-edge bit to its port, against the 2 ns output budget. After the flow the control holds 1,030
cells, 165 of them flip-flops and 127 buffers from timing repair, beside 435 tap cells on a
183 um square die.

## Planted fault

tests/faults/control_stage2_overrange.patch gives stage 2 an overrange of one tap at decision 6,
as in stage 1's row. Its [[fault]] entry expects the logic_bench row to fail. With the patch
applied to a copy of the project, the logic bench printed failures = 2,440, of which 520 came from
the run with ideal parameters.

Other slips were tried the same way, each on its own copy, and are not kept as faults. A wrong
code in a ramp usually also leaves the right code missing, so it counts twice.

| Slip | Ideal parameters | Stage-1 errors, both files | Total |
|---|---|---|---|
| codes above 1023 wrap instead of clipping | 8 | 0 | 8 |
| k1 copied to the stage-2 register at 1T instead of 8T | 206 | 264 | 470 |
| the pipeline count is not cleared by reset | 26 | 4 | 30 |
| DONE one clock late | 3,352 | 12,288 | 15,640 |
| stage 1 samples one clock late | 479 | 2,071 | 2,550 |
| stage 1's overrange at decision 2 is 2 taps instead of 4 | 0 | 6 | 6 |
| stage 1's overrange at decision 6 is 0 taps instead of 1 | 0 | 42 | 42 |
| stage 1's overrange at decision 7 is 2 taps instead of 1 | 0 | 30 | 30 |
| stage 1's overrange at decision 6 is 2 taps instead of 1 | 0 | 0 | 0 |

The last one is still not caught, and no code can show it with errors that the search is meant
to absorb. With 2 taps at decision 6 some conversions compare the same tap at decisions 6 and 7,
but every residue still stays within 1.13 LSB1 under the errors above, as with the right table.
Only a check of the taps on the bottom plate would see it.
