# Channel floorplan

The channel is placed around its two decision loops, which are one drawn cell on a site of 325 by 900 um (the tap array above a decision row, with the select level shifters along one edge). The drawn cell itself is 302 by 877 um. The loops stand side by side with the control between them. Stage 1 is mirrored, so both select edges face the control. Every analog pin of the loop (TOPP, TOPN, BPP, BPN, STRB, HUP, HDN, ABOVE, VB) lies at the bottom of the cell, in or just above its decision row, so the other analog blocks sit in a strip under the two rows. The boost pump sits at the right end of that strip. The channel is about 1145 by 1240 um. The wire lengths below were taken when the loop was 300 um wide, before the column selects got their own shifter, and the wider cell moves no run by more than 25 um (about 6 fF).

Block sizes come from their MiM arrays at a 3.04 um unit pitch (2.2 um units 0.84 um apart, rule capm.2a) and their devices. Coordinates are in um from the lower-left corner of the channel.

| Block | Size | Lower-left corner | Placement |
|---|---|---|---|
| loop, stage 1 | 325 x 900 | (0, 340) | mirrored, selects on its right edge |
| control | 150 x 200 | (345, 730) | centred on the 34 select pins of each loop |
| loop, stage 2 | 325 x 900 | (515, 340) | as drawn, selects on its left edge |
| clkgen | 60 x 40 | (365, 360) | between the two decision rows |
| th, N and P | 70 x 50 each | (190, 270), (265, 270) | under stage 1's TOPP and TOPN pins, top-plate straps on the inner edges |
| resamp | 150 x 110 | (190, 150) | op-amp N, then C_in, C_f and the switches, then op-amp P |
| sh2, P and N | 40 x 30 each | (495, 290), (540, 290) | under stage 2's TOPP and TOPN pins |
| bias | 100 x 90 | (215, 40) | under resamp |
| boost | 340 x 330 | (805, 0) | two pump arrays of 2720 units, a decoupling array of 3600 and the gate pumps (540) |

## Wire loads

Every net longer than a few microns outside the drawn loops carries a capacitor to ground at the end of its subcircuit, with its length and per-micron figure in a comment. The loops themselves carry none, because their extraction holds their real wiring (in the second cut, 161 to 173 fF of wire on each UP and DN bus, 10.5 fF on each BP port, 7.5 fF on each TOP port, 13 to 15 fF on each comparator output and 1.03 pF on VB). Lengths between blocks are Manhattan, pin to pin, from the placement above. Pairs whose two sides must match (TOP1, TOP2, AOUT) are both given the longer side's length. Note that the channel's own runs take the loops from their schematic until the models configuration gives the loop its layout, and the schematic has no wiring.

The per-micron figures come from the nominal extraction rules of the kit's Magic technology file (style ngspice): area and fringe capacitance to substrate, and the sidewall term C/(s + offset) to each neighbour, which is counted as ground.

| Kind | Line | Area | Fringe, two edges | Sidewall, two neighbours | Total |
|---|---|---|---|---|---|
| analog | met3, 0.4 um wide, 1 um clear | 12.37 aF/um2 x 0.4 = 4.9 aF/um | 2 x 40.99 = 82.0 aF/um | 2 x 74/(1.0 + 0.40) = 105.7 aF/um | 0.19 fF/um |
| digital | met2, 0.3 um wide, 0.3 um spacing | 17.5 x 0.3 = 5.3 aF/um | 2 x 37.76 = 75.5 aF/um | 2 x 50/(0.3 + 0.30) = 166.7 aF/um | 0.25 fF/um |
| supply | met4, 3 um wide, 1 um clear | 8.42 x 3 = 25.3 aF/um | 2 x 36.68 = 73.4 aF/um | 2 x 94/(1.0 + 0.57) = 119.7 aF/um | 0.22 fF/um |

The kit's MiM model has no capacitance from its metal3 bottom plate to substrate. The bottom plates of C_H, C_H2, C_in and the bootstrap and pump capacitors are therefore added with the wire loads, at 12.37 aF/um2 over the array and 40.99 aF/um around it.

Nets between blocks are in the channel's subcircuit, except the phase, control and select lines, which are in the sequencer's (blocks/sequencer.sp), so that a bench that takes the sequencer without the channel carries them too.

| Net | Route | Length (um) | Kind | Load (fF) |
|---|---|---|---|---|
| TOP1P, TOP1N | loop pin, th top-plate strap, CONN switch | 160 | analog | 30.4 |
| BP1P, BP1N | th input switch to loop pin | 280, 215 | analog | 53.2, 40.9 |
| TOP2P, TOP2N | sh2 to loop pin | 120 | analog | 22.8 |
| BP2P, BP2N | sh2 to loop pin | 250, 210 | analog | 47.5, 39.9 |
| AOUTP, AOUTN | op-amp output to sh2 input | 400 | analog | 76 |
| VCM | bias to the op-amps and the th and sh2 switches | 680 | analog | 129 |
| NBIAS | bias to the op-amp tails | 140 | analog | 26.6 |
| VB | boost along the strip to both loops, th, sh2 and resamp | 860 | supply | 189 |
| TRK1, TRK2 | clkgen to the th and sh2 shifters | 200, 190 | digital | 50, 47.5 |
| AZ, CONN, JOIN | clkgen to the resamp shifters | 230 | digital | 57.5 |
| STRB1, STRB2 | clkgen to loop pin | 110 | digital | 27.5 |
| H1U, H1D, H2U, H2D | clkgen to loop pins | 245 | digital | 61.3 |
| ABOVE1, ABOVE2 | loop to control | 390 | digital | 97.5 |
| CKL and the 12 control lines into clkgen | clkgen to control | 330 | digital | 82.5 |
| selects, 34 a loop | control edge to loop edge | 25 to 320, mean 175 | digital | 6.25 to 80 |

Nets inside blocks:

| Block | Net | Basis | Load (fF) |
|---|---|---|---|
| th | TOP | 30 um strap | 5.7 |
| th | BP | XCH bottom plate, 30 um | 15.4 |
| th | G, CT | 25 um, 20 um | 4.8, 3.8 |
| th | CB | XCB bottom plate, 20 um | 10.9 |
| th | TRKH | 25 um | 6.3 |
| sh2 | TOP, BP | 15 um, and XCH2 bottom plate on BP | 2.9, 5.6 |
| sh2 | GATEIN, GATEVCM | 15 um | 3.8 |
| resamp | FARP, FARN | XCIN bottom plate, 20 um | 9.3 |
| resamp | XP, XN, AOUTP, AOUTN | 30 um | 5.7 |
| resamp | GATEAZ, GATECONN, GATEJOIN | 40 um | 10 |
| clkgen | CK | 60 um | 15 |
| clkgen | TD1B, TD2 | 25 um | 6.3 |
| boost | PA, PB | pump capacitor bottom plate, 50 um | 348 |
| boost | A, B | 50 um | 11 |
| boost | CK0, CKB0 | 40 um | 10 |
| bias | IBIAS | 40 um | 7.6 |

The op-amp is about 50 by 40 um and every internal node already carries 50 fF or more of devices, so it has no estimate. REFP and REFN have 2 pF of decoupling each and a 0.5 ohm source, and are left out.

## Residue gain

During auto-zero the charge of TOP1 is shared between C_H, C_in and everything else on the node (C_p), so the residue gain is

G = (C_in / C_f) x C_H / (C_H + C_in + C_p) x (1 - e)

where e is the static loss of the op-amp. C_H is 93 units, C_in 21 units and C_f one unit, and one unit is 11.05 fF at typical. The devices on TOP1 were measured in a scratch AC run at typical on the schematics of th, comparator and resamp in the auto-zero state (STRB and TRK low, AZ and CONN high, JOIN low), driven differentially at 1 MHz, with C_H and C_in taken off. The strap and far-plate rows were scaled to the present arrays by hand.

| Part of C_p, each side | Basis | fF |
|---|---|---|
| wire between blocks | 160 um x 0.19 fF/um | 30.4 |
| th top-plate strap | 40 um x 0.19 fF/um | 7.6 |
| loop TOP port | loop extraction | 6.0 |
| comparator input pair, reset | AC run | 7.4 |
| VCM switch, open | AC run | 1.1 |
| CONN switch closed, JOIN switch junction | AC run | 1.8 |
| FARP wire and C_in bottom plate | 20 um, 21 units | 8.4 |
| total | | 62.7 (5.7 units) |

The comparator is now a drawn cell of its own, and the loop's TOP wire (7.8 fF a side in the loop's extraction) lies inside the comparator's extraction, which the amp decks simulate. Those decks therefore carry 38.0 fF of wire and strap on each top plate and no separate port.

C_p does not follow the MiM corner, so its share of the node sets how far the gain moves between the capacitor corners. With C_H at 93 units it is 4.7% of the node, against 6.6% with the first cut's 53 units, and the smaller C_in also raises the amplify feedback factor, so e falls. The ratio alone gives 16.3, and by estimate from the amp runs the op-amp's loss takes 1.4 to 2.1% off it over the four corners. A unit of C_H moves the gain by about 0.25%, a unit of C_in by about 4%. The runs behind the choice are in the design notes (Residue gain held over the capacitor corners).

## Effect on the benches

Runs of `signoff sim` at typical on the schematics, before and after the wire loads and the new C_in:

| Bench | Figure | Before | After |
|---|---|---|---|
| amp | settle_error_pct | 0.168 | 0.148 |
| amp_ac | pm_amplify_deg | 101.7 | 94.2 |
| amp_ac | pm_autozero_deg | 71.9 | 70.2 |
| comparator | offset_trimmed_mv, worst of 30 samples | 1.09 | 1.09 |
| comparator | offset_untrimmed_mv, greatest of 30 samples | 12.97 | 12.97 |

The amp and amp_ac benches model the stage-1 top plate themselves and do not yet carry its wire, comparator and port loads, only those inside resamp and sh2. The comparator bench now loads each boosted output with two 12 um look-ahead gates and 55 fF, and the thin outputs with the ABOVE buffer and BELOW inverter, as in the loop. Its offsets did not move at the search's 0.0625 mV resolution. The comparator bench has since moved to the drawn comparator cell, whose outputs carry the loop's shifters, look-ahead gates, ABOVE buffer and BELOW inverter and the wire of the loop's extraction (doc/notes.md, Comparator cell).
