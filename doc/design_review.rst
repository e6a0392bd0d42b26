Design review of the channel plan
=================================

The plan was reviewed before any design work by reviewers who had no part in it and were given
only the requirements and the plan. They worked concrete cases through it by reading and
arithmetic, and two claims about device strength were checked with DC sweeps of single devices at
slow_cold. The plan was then fixed. A second reading of the plan later added one case (13), a
review of the first cut another six (14 to 19), and a review of the corners work and the first
drawn loop five more (20 to 23 and 25, numbered as in that review). Its case on residue gain (24)
and the first cut's case on noise (26) were entered with the model, two cases on the residue
amplifier's benches (27 and 28) with its redesign, one on the model's noise (29) after it, and
one on the amp bench's sequence (30) with the resized C_H and C_in.
The table keeps each failing case, its severity, the fix, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The top plate holds the tap level minus the input, so the amplifier's output is minus
       sixteen times the residue. At +9.8 mV stage 1 ends on k1 = 33, stage 2 converges on
       k2 = 42 and the code reads 538 instead of 517.
     - fatal
     - AOUTN drives stage 2's P side and AOUTP its N side (blocks/outstep.sp).
     - conversion bench, every corner
   * - 2
     - The bus that holds BP moves to its next candidate on the same falling edge that opens
       its hold gate. A select that lands 0.1 ns first drags BP by 1.7 taps, and decision 1 has
       no overrange to absorb it.
     - fatal
     - The hold gate opens from the clock itself (hold latch AND CLK, in clkgen). The selects
       leave the control 0.8 ns after the edge and pass a level shifter, and the strobe follows
       the inverted clock by about 2.3 ns at typical.
     - loop bench (BP just before each strobe), every corner
   * - 3
     - Tracking starts on the edge where C_in leaves the top plate. If the input switch closes
       first, a third of the residue is lost.
     - fatal
     - Auto-zero opens at 10T, CONN about 0.7 ns later, and tracking starts at 0.5T.
     - conversion and amp benches
   * - 4
     - A single k1 register is overwritten at 9T of the next conversion, before stage 2 has
       finished, so -0.5 V followed by +0.5 V decodes as 751 instead of 255.
     - fatal
     - k1 is taken at 10T and copied into a stage-2 register at 8T. CODE and DONE come 23
       clocks after the sampling edge.
     - conversion bench (levels +0.5, -0.5 and the two ends back to back); the logic bench
       is pending
   * - 5
     - Both ladders through 10 ohm drop 3 to 5 mV at each end, so code 768 reads 1.5 to
       2.6 LSB high.
     - fatal
     - REFP and REFN come through 0.5 ohm, and the level error is taken against the references
       measured at the pins.
     - conversion bench, every corner
   * - 6
     - At 1.62 V and -40 C a thin-oxide gate near 0.9 V barely conducts (3 kOhm for a 4 and
       8 um pair), so mid-scale taps miss the settling limit.
     - fatal
     - VBOOST from a clocked charge pump (boost). Every switch between the rails is a
       thick-oxide NMOS driven to VBOOST through a level shifter, and the input switch is
       bootstrapped.
     - loop and conversion benches at slow_cold
   * - 7
     - The locked configuration is of kind models, which runs no DRC, LVS or extraction.
     - checked
     - The drawn loop gets its layout key in the models configuration and a configuration of
       kind analog of its own (signoff/loop.toml), and so does the comparator, a drawn cell
       inside the loop.
     - signoff run of both configurations
   * - 8
     - At INP = 1.35 V and INN = 1.05 V the comparator inputs sit near 0.61 V, below the NMOS
       threshold at slow_cold.
     - serious
     - The input common mode is specified as 0.9 V +- 50 mV. Two of the eight levels are
       converted at 0.85 V and 0.95 V.
     - conversion bench, every corner
   * - 9
     - With a feedback factor near 1/29 a 100 MHz op-amp at typical gives 0.5 to 0.65% error
       at 300 ns at slow_hot.
     - serious
     - At least 100 MHz at slow_hot, about 0.2 mA an op-amp, C_H2 near 0.1 pF.
     - amp bench at slow_hot
   * - 10
     - Nine whole-channel transients at 15 to 25 CPU-minutes each take CI past an hour.
     - serious
     - The model is compared in the conversion run itself, the deck uses the coarsest step
       that leaves the codes unchanged, saves only what it measures and stays near 2,500
       devices.
     - CI run time and the step check in the README
   * - 11
     - A 20 fF C_f drawn alone moves +18% and -16% with the MiM edge bias while C_in moves
       13%, so the gain runs 15.5 to 17.0.
     - serious
     - C_H, C_in, C_f and C_H2 are whole numbers of one MiM unit (w = l = 2.2 um).
     - amp and conversion benches at the slow and fast corners
   * - 12
     - A 4 kOhm ladder of 2.85 um devices has a unit sigma of 0.9%, and a seed out of 50
       fails 0.977 mV.
     - serious
     - Units of four 5.73 um res_high_po devices, l = 5 um, unit sigma about 0.27%.
     - ladder bench, 50 seeds, every corner
   * - 13
     - The stage-1 hold is latch AND CLK, so the residue hold opens at 9.5T while C_in still
       samples the top plate until 10T. BP1 floats for 20 ns and the hold gate's charge, which
       depends on the tap voltage, enters the residue (about 6 LSB near full scale for a
       5 um gate).
     - serious
     - The control raises HOLD1_BYPASS through clock 9, and clkgen forms the stage-1 hold as
       latch AND (CLK OR bypass), so the residue tap stays on BP1 until 10T. The latch is
       cleared at 0.5T.
     - conversion bench; the logic bench is pending
   * - 14
     - The level shifter falls more slowly than it rises (0.17 ns against 0.55 ns at typical),
       so a boosted switch opens later than it closes. At 9T auto-zero closed while JOIN was
       still on, and the previous residue reached the top plates: six of the eight typical
       codes were off by up to 7.6 LSB.
     - fatal
     - At 9T and 10T the amplifier phases take taps of one delay chain in clkgen, so JOIN opens
       before CONN and auto-zero close, and auto-zero and CONN open before JOIN closes. The
       shifter's pull-ups are now limited by series PMOS gated from the VDD side, so they can be
       strong, and its fall trails its rise by 0.2 to 0.3 ns with a small load. The column
       selects, whose 18 gates still opened after the strobe at fast_hot, have a stronger cell
       of their own (lvlshift_column). The phases bench prints the margin of every ordered
       pair at the boosted gates.
     - phases bench (own row, every corner); conversion bench, every corner
   * - 15
     - The amp bench drove AZ, CONN and JOIN from ideal sources in the intended order and took
       its reference from the same output half a clock earlier, so a residue carried through
       auto-zero cancelled and finding 14 stayed hidden. Its alternating outputs were also the
       kindest case for settling.
     - serious
     - The phases come from a clkgen instance driven at the control's edge times, and the
       output at 8T is compared with 16 times the residue (amp.gain_error_pct, printed). The
       bench then showed 0.45 to 0.64% of settling error at slow_hot, and the op-amp's tail
       went from 30 to 45 uA.
     - amp bench, every corner
   * - 16
     - No schematic carried a wire load. Every 11 fF on TOP1 moves the residue gain by 1.25%,
       and the comparator's input was missing from the amp bench's top plate.
     - serious
     - Estimated loads from a floorplan of the channel on every net outside the drawn loops
       (doc/floorplan.md), C_in re-derived with them (26 units), and the comparator bench's
       outputs loaded as in the loop. The amp and amp_ac benches carry the same top-plate loads.
     - every bench, every corner
   * - 17
     - A whole-channel conversion took 21 to 60 CPU-minutes against 15, and CI would not fit two
       cores in 120 minutes.
     - serious
     - The strobe delay is one slow inverter in place of five delay cells, and ngspice's trtol
       of 1 for decks with XSPICE devices is raised to 3 with xmu = 0.4. At 7 a latch flipped
       within one step and a comparator decided the wrong way at slow_hot, so 7 is not used.
       The comparator bench simulates one clock a trial and reuses decisions, which took its
       30 seeds from 51 to 6 CPU-minutes (hand runs and signoff sim, schematic). The conversion
       still misses its budget.
     - README (recorded runs)
   * - 18
     - The maximum step was never compared with 0.1 ns on a netlist free of finding 14.
     - serious
     - Runs at 0.1, 0.5, 1 and 2 ns gave the same codes after finding 14 was fixed. The check
       is repeated on the final netlist (make step-check).
     - README
   * - 19
     - The level at a common mode of 0.95 V read 4.6 to 7.9 LSB high.
     - serious
     - It came from the residue carried through auto-zero (finding 14) and went with it. The
       deck now converts a stage-1 threshold at each common-mode limit (0.85 and 0.95 V).
     - conversion bench, every corner
   * - 20
     - The first drawn comparator put 174 and 209 fF of wire on XP and XN and 133 fF on each
       latch output, with 20 fF from the hold and output lines onto the latch. With the
       channel's loads and no mismatch one decision went the wrong way at +20 mV and took
       7 to 8 ns, against 1.2 ns on the schematic.
     - fatal once the extraction is in the channel
     - The comparator is a drawn cell of its own with a hand-placed core: the pair in one
       AABBBBAA strip, the trim varactors in common-centroid rows beside it, the latch crossed
       in local interconnect. XP and XN carry 5.1 fF each and OP and ON 1.9 fF, and no
       select, hold or bus line runs over it. On its extraction alone it sits at +1.33 mV at
       trim code 0 and decides 10 mV in 0.922 ns (clean-clone run at commit c385464), against
       -0.17 mV and 0.788 ns on the schematic in the same deck (signoff sim --schematic), 17%
       more.
     - comparator_alone rows at typical (signoff/loop.toml); comparator bench on the
       comparator's extraction, 30 seeds; loop_alone decision 4 mV above a tap; conversion at
       every corner with the loop's layout key
   * - 21
     - The loop's own row decided with 150 to 200 mV of overdrive and read the plates 20 ns
       after the strobe, so a slow or wrong decision passed (0.009 LSB1 on the extraction that
       decided +20 mV wrongly).
     - serious
     - loop_alone makes one decision 4 mV above tap 32, strobed through clkgen's own strobe
       delay, reads the plates 20 ns after the clock edge, and has a second row on the plates
       just before the strobe, differential.
     - loop_alone rows, every corner (signoff/loop.toml)
   * - 22
     - The first drawn loop put 235 to 286 fF on each column select, 192 fF on the row selects,
       47 to 52 fF on the hold gates and 64 to 69 fF on the comparator outputs. With those loads
       the last select settled 0.28 ns after the strobe at fast_hot.
     - serious
     - Tracks run only between their first and last connection: 154 to 203 fF on the column
       selects, 37 to 135 fF on the row selects, 17 fF on the hold gates and 13 to 15 fF on the
       outputs. The phases bench now takes both stages' real loops, so their extraction is the
       load, with the channel's wire loads on the phase lines. It then read -0.38 ns at fast_hot
       for the last select against the strobe, and the strobe delay's MiM load went from 35 to
       about 60 fF, which moves the strobe later at every corner. The clean-clone CI run
       reads 0.30 to 0.45 ns over the corners.
     - phases bench, every corner
   * - 23
     - About 2 fF from each UP and DN bus track to its bottom plate kicked the floating plates
       by 0.38 LSB1, and the buses carried 317 to 342 fF of wire against the plan's 0.3 pF.
     - serious
     - A VSS shield between the bus tracks and the bottom-plate tracks. The 1.5 fF left comes
       from the look-ahead switch's own contact rows. Each bus carries 161 to 173 fF of wire and
       about 75 fF of junctions. The loop bench on the extraction reads 0.37 to 0.42 LSB1 just
       before the strobe, against 0.16 to 0.18 on the schematic loop, and the figure grows as
       the strobe comes later.
     - loop bench on the extraction (pre-strobe row), every corner
   * - 24
     - The amp bench read -3.08% of residue gain at fast_hot and -5.74% at fast transistors, 85 C
       and 1.62 V, against 1.66% for 0.3 LSB at the largest stage-1 residue of 18 LSB. An integer
       model of the search with 0.30 LSB rms of noise put the SNDR at that crossing 0.1 dB above
       the 54 dB row.
     - serious
     - The own row amp_gain_error holds the gain error within 1.66% either way at every corner.
       Three op-amp redesigns lost the auto-zero margin at fast_hot, and the loads on TOP1, which
       do not follow the MiM corner, moved the gain by 2.65% between the capacitor corners. C_H
       of 93 units dilutes them and C_in of 21 units lowers the op-amp's loss: +0.59, +1.38,
       +1.42 and -1.09% (CI amp at 3ad2e92, schematic amplifier), and -1.68% at the crossing
       (signoff sim at 4755f8b). The model
       bench takes the gain from the amp deck's timing at each corner: 58.0 dB at fast_hot and
       57.8 dB at the crossing (make model-corners at 3ad2e92).
     - amp bench, every corner (amp_gain_error); model bench, every corner and once at the
       crossing
   * - 25
     - A clean-clone run of CI took 351 CPU-minutes, about three hours on a machine with two
       cores against CI's 120 minutes.
     - fatal for landing
     - The loop bench runs stage 1 alone, the comparator bench the comparator's own extraction,
       and the boost bench 40 fewer clocks. Slow inverters in place of clkgen's delay chains
       and a looser reltol were tried and moved codes at the corners, so neither is kept. A
       clean-clone run took 341.5 CPU-minutes with the extraction in the channel. A third pass
       cut the loop and boost benches' iterations and profiled the conversion, whose cost is
       set by its 2,149 kit transistors. The last clean-clone run, with the model, control and
       flow benches, took 396.5 CPU-minutes, and the run with the redrawn op-amp 288.1, so the
       budget is still missed (signoff/pending).
     - README, recorded runs
   * - 26
     - kT/C, the op-amps and the comparators were estimated at about 0.30 LSB rms at the input,
       twice the plan's 0.15 LSB, for an SNR of about 57.5 dB at -1 dBFS with quantisation.
     - moderate
     - The model bench takes each source from a .noise run of its block at the corner and
       prints it referred to the input (datasheet, Noise budget): 0.214 LSB in all at typical
       and 0.293 LSB at fast_hot (model bench in CI at 7671d59, schematic amplifier). The
       stage-1 comparator's 0.13 LSB is absorbed by the overrange and left out of the total.
       The model reads 57.2 to 59.5 dB of SNDR over the corners. Every noise figure is an
       estimate from .noise, since ngspice's devices are silent in transient.
     - model bench, every corner
   * - 27
     - Against the DC phase, with the plates held through the hold gate, the auto-zero margin
       read 37.7 deg at fast_hot.
     - serious
     - M6 31/0.75 um, mirror 6.4/1 um, C_c 21 units. 52.8 deg worst.
     - amp_ac bench, every corner
   * - 28
     - With stage 2 loading the whole step, settling at 300 ns read 0.494% at slow_hot.
     - serious
     - The same redesign takes M6 out of triode at 1.3 V. 0.165% worst.
     - amp bench, every corner
   * - 29
     - The model left out the noise held on C_in as auto-zero ends, which reaches the output
       times C_in/C_f.
     - moderate
     - A .noise run of clock 9 across both C_in gives the model its own draw.
     - model bench, every corner
   * - 30
     - The amp bench read each gain after a residue of the opposite sign. After one of the same
       sign it read -4.2% at fast_hot on the circuit of 7671d59, because stage 2 joined at 0T
       while auto-zero and CONN opened.
     - moderate
     - Each measured residue follows a zero residue.
     - amp bench, every corner
