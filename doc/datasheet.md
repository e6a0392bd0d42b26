# Outstep 10-bit 2.5 MS/s ADC channel

Outstep is a 10-bit two-step successive-approximation ADC channel for the column-group readout
of an image sensor on SKY130 (sky130A). A bootstrapped track-and-hold samples a pseudo-differential
input onto MiM capacitors. A 6-bit stage with a single-sided overrange search and look-ahead tap
selection resolves the coarse bits, a residue amplifier with a gain of 16 passes its residue to a
second 6-bit stage, and the control decodes the two results into a 10-bit code.

Figures below come from three kinds of run, and each names its own:
- **extracted**: ngspice runs in which both stages' decision loops carry Magic's extraction of the
  drawn stage-1 loop, and the comparator benches the drawn comparator's own extraction, with every
  other block a schematic with estimated wire loads,
- **schematic**: ngspice runs with no drawn block in the deck,
- **model**: the real-number model (rtl/outstep_model.sv), whose parameters come from short block
  runs at the same corner.

"CI" means the clean-clone run of .ci/run at commit 3ad2e92, whose figures the README's Results
section lists.

## Features

- 10 bits at 2.5 MS/s from a 25 MHz clock, ten clocks a conversion, CODE and DONE 23 clocks after
  the sampling edge
- single 1.8 V supply (1.62 to 1.98 V), -40 to 85 C
- 2 V peak-to-peak differential input, each side 0.4 to 1.4 V, common mode 0.9 V +- 50 mV
- 1.83 mW from VDD and the references at typical, plus about 1 mW of control logic (flow estimate)
- model SNDR 59.1 dB and SFDR 82.1 dB at -1 dBFS near 1.2 MHz at typical, at least 58.0 dB of
  SNDR over the four corners
- static 6-bit comparator trim for each stage
- stage-1 decision loop drawn in Magic and checked by DRC and LVS

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | in | 0.4 to 1.4 V each, common mode 0.9 V +- 50 mV, driven through 50 ohm |
| REFP, REFN | in | 1.4 V and 0.4 V ladder references, driven through 0.5 ohm |
| IBIAS | in | 10 uA into the pin |
| CLK | in | 25 MHz, 50% duty (50 MHz for 5 MS/s) |
| RSTN | in | active-low reset, released 2 to 10 ns after a falling clock edge |
| TRIM1_5..0, TRIM2_5..0 | in | comparator trim codes of stages 1 and 2, two's complement, static |
| CODE9..0 | out | output code, 512 + 512 (INP - INN)/(REFP - REFN), clipped to 0 and 1023 |
| DONE | out | one-clock strobe while CODE is valid |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Electrical characteristics

Corners: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C), slow_hot (ss,
1.62 V, 85 C, high R and C), fast_hot (ff, 1.98 V, 85 C, low R and C).

| Parameter | typical | slow_cold | slow_hot | fast_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Worst error of 8 DC levels (LSB) | 0.605 | 0.554 | 0.590 | 0.619 | 1 at typical, 2 | extracted, CI conversion |
| Power, VDD and references (mW) | 1.83 | 1.53 | 1.53 | 2.21 | 8 at typical | extracted, CI conversion |
| Model SNDR at -1 dBFS, 1.2 MHz (dB) | 59.1 | 59.5 | 59.2 | 58.0 | at least 54 | model, CI model |
| Model SFDR at -1 dBFS, 1.2 MHz (dB) | 82.1 | 79.1 | 80.2 | 78.1 | 66 (stretch) | model, CI model |
| Model against transistors, 8 levels (LSB) | 1 | 1 | 1 | 1 | at most 1 | extracted and model, CI conversion |
| Noise at the input, total (LSB rms) | 0.203 | 0.148 | 0.184 | 0.277 | | estimate from .noise, CI model |
| Stage-1 plate against the tap, 20 ns after the edge (LSB1) | 0.012 | 0.013 | 0.023 | 0.009 | 0.5 | extracted, CI loop |
| Stage-1 plates just before each strobe (LSB1) | 0.380 | 0.402 | 0.403 | 0.340 | 0.5 | extracted, CI loop |
| Residue amplifier settling at 300 ns (%) | 0.059 | 0.038 | 0.068 | 0.110 | 0.4 | schematic amplifier, extracted comparator, CI amp |
| Residue gain error at 8T (%) | +0.59 | +1.38 | +1.42 | -1.09 | 1.66 either way | schematic amplifier, extracted comparator, CI amp |
| Phase margin in amplify (deg) | 90.7 | 96.6 | 96.2 | 82.2 | 55 | schematic amplifier, extracted loops, CI amp_ac |
| Phase margin in auto-zero (deg) | 63.2 | 55.3 | 73.3 | 52.4 | 45 | schematic amplifier, extracted loops, CI amp_ac |
| Charge-pump start-up (clocks) | 5 | 7 | 6 | 4 | 10 | schematic, CI boost |
| Ordered switch pairs, smallest margin (ns) | 0.454 | 0.298 | 0.295 | 0.325 | 0.2 | extracted loop, CI phases |

At typical only:

| Parameter | Value | Limit | Source |
|---|---|---|---|
| Stage-1 ladder tap error before trim, 50 seeds | 0.473 mV worst | 0.977 mV | extracted, CI ladder |
| Comparator offset before trim, 30 seeds | 0.75 to 23.25 mV | reported | extracted comparator, CI comparator |
| Comparator offset after trim, 30 seeds | 0.75 mV worst | 4 mV | extracted comparator, CI comparator |
| Codes at 5 MS/s (50 MHz clock) | 1.56 LSB worst | 1 LSB (stretch, missed) | extracted, CI conversion |
| Model DNL and INL, code density, 65 samples a code | DNL +0.241/-0.203 LSB, INL 0.244 LSB, no missing code | | model, `make model-histogram` at 3ad2e92 |
| Model SNDR from 0.1 to 1.245 MHz | 59.11 to 59.27 dB | | model, `make model-sweep` at 3ad2e92 |

The model samples the input exactly and has no tracking bandwidth or bottom-plate settling, so
its SNDR against input frequency is flat by construction and shows only its noise and gain
(design notes, Channel model).

At fast transistors, 85 C and 1.62 V with low R and C, a crossing of the specification's ranges
outside the locked corners, the model bench reads 57.8 dB of SNDR and 75.5 dB of SFDR (`make
model-corners` at 3ad2e92), with a residue gain of 15.74. The conversion there reads 0.62 LSB
worst (extracted loops), and the amp bench a gain error of -1.68% (schematic amplifier, extracted
comparator), both from `signoff sim` at 4755f8b (design notes, Crossed corners).

The residue gain error row is the project's own. The loads on TOP1 do not follow the MiM corner,
so C_H is 93 units to keep their share of the node small, and C_in is 21 units (design notes,
Residue gain held over the capacitor corners). The model takes the gain from the amplifier's own
run at each corner, so the SNDR above carries it. In the channel, stage 2 joins the amplifier's
outputs at 5.5T with its previous sample still on C_H2, and at slow_hot that kick has not died
away by 8T. A scratch run of the amp deck with the channel's join time (signoff sim at 4755f8b,
schematic amplifier, extracted comparator) read a gain of 16.02 after a
residue of the same sign and 16.45 after one of the opposite sign, against 16.22 after a zero
residue. The gain row and the model leave this out.

## Noise budget

Each source is referred to the input in LSB rms, as the model adds it. All are estimates from
.noise runs of the blocks at the corner (CI model), since ngspice's devices are silent in
transient. The stage-1 comparator's noise only moves decisions that the overrange corrects, so
it is printed but not counted in the total.

| Source | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Stage-1 sample (kT/C of C_H) | 0.045 | 0.037 | 0.045 | 0.055 |
| Residue amplifier, held on C_in as auto-zero ends | 0.185 | 0.130 | 0.161 | 0.257 |
| Residue amplifier, at stage 2's sample | 0.071 | 0.059 | 0.076 | 0.086 |
| Stage-2 sample (kT/C of C_H2) | 0.008 | 0.007 | 0.008 | 0.010 |
| Stage-2 comparator | 0.010 | 0.007 | 0.011 | 0.012 |
| Total | 0.203 | 0.148 | 0.184 | 0.277 |
| Stage-1 comparator (corrected, not counted) | 0.125 | 0.094 | 0.142 | 0.152 |

The residue amplifier adds two independent draws. When auto-zero ends, each op-amp's noise in
unity feedback, over its whole bandwidth, and the noise of the held stage-1 plates are left across
C_in, and they reach the output with the gain C_in/C_f of 21 (.noise of clock 9 across both C_in,
from 100 kHz to 10 GHz, schematic amplifier with the extracted loop). The op-amps gave about nine
tenths of that sample (87% at typical and 90% at fast_hot, from the .noise summaries of `make
model-corners` at 7671d59, when C_in was 26 units), and the share was not read again. The second
draw is the amplifier's output noise in amplify, where the feedback factor near 1/24 narrows its
band.

Quantisation gives 0.289 LSB rms, so at typical the total noise takes 1.7 dB from the ideal
60.96 dB of a 10-bit quantiser at -1 dBFS, and the sample held on C_in is the largest source. At
fast_hot the noise would leave 58.1 dB, and the model, with its residue gain of 15.84 there,
reads 58.0 dB.

## Conversion timing

One conversion is ten clocks, numbered 0 to 9. The control acts on both edges, and each
comparator decides just after a falling edge, when its strobe (the inverted clock, about 2.5 ns
late) fires. The strobes are drawn without that delay.

| Time | Stage 1 | Residue amplifier | Stage 2 (previous sample) |
|---|---|---|---|
| 0.5T to 2T | track | amplify | decisions 3 and 4 |
| 2T | sample, middle tap on the bottom plate | amplify | |
| 2.5T to 8.5T | decisions 1 to 7 | amplify until 8T | decisions 5 to 7, track from 5.5T |
| 8T to 9T | | held | sample at 8T, decision 1 |
| 9T to 10T | residue tap held | auto-zero, C_in on the top plates | decision 2 |

```
         0   1   2   3   4   5   6   7   8   9   10 (T)
CLK      ~~__~~__~~__~~__~~__~~__~~__~~__~~__~~__
TRACK1   __~~~~~~________________________________
STRB1    __________~~__~~__~~__~~__~~__~~__~~____
AZ, CONN ____________________________________~~~~
STRB2    __~~__~~__~~__~~__~~______________~~__~~
TRACK2   ______________________~~~~~~~~~~________
DONE     ____________________~~~~________________
```

A sample taken at 2T of conversion n is amplified in conversion n+1 and resolved by stage 2 by 5T
of n+2. CODE and DONE follow 23 clocks after the sampling edge, and the first valid code comes
within three conversions of reset.

The channel's results assume every control output 0.8 ns after CKL, the delay of the control's
d_cosim model. A hold gate opens from the clock edge itself, and a select that moves the held bus
before its gate has opened drags the bottom plate, so the order of hold gate and selects is shown
only with that delay (0.295 to 0.454 ns of margin at the gates, extracted loop, CI phases). The flow's port
budget allows an output from 0 ns after its edge and does not hold it, so a control that leaves
its selects earlier must be run on the phases bench again.

## Power by block

From a scratch run of the conversion deck at typical (loops extracted), with a 0 V source in the
VDD and VB connection of every block, averaged over the same eight conversions as the power row.
That run was made before the op-amp was redrawn, and it read 0.760 mW for the residue amplifier.
The amplifier's figure below is the CI power row less the other blocks' figures of that run,
since the redrawn op-amp changed no other block.

| Block | Power (mW) |
|---|---|
| Charge pump, including the boosted gate drive of every switch | 0.888 |
| Residue amplifier, two op-amps and their switch drivers | 0.43 |
| Two ladders, from the references | 0.413 |
| Clock generator and phase drivers | 0.042 |
| Decision loops from VDD (comparators, decision shifters) | 0.030 |
| Bias, track-and-holds, stage-2 samplers, output buffers | 0.028 |
| Total, as the power row | 1.83 |
| Control logic, flow estimate (not in the transistor run) | 0.98 (slow) to 1.42 (fast) |

Of the pump's output, the two loops' select and look-ahead shifters draw 0.20 mA at VB, and the
rest of the boosted switches under 5 uA. The control's figure is OpenSTA's estimate at its
default switching activity, from `make` of the flow bench (doc/control.md), and lies above the
plan's 0.5 mW for the control.

## Curves

All plots are made by benches/model_plots.py from the model records (`make model-histogram
model-sweep model-corners model-plots`). The layout plot is rendered from the built GDS by
layout/render.py (`make layout-image`).

![Model spectrum at typical](model_spectrum.png)

![Model SNDR and SFDR against corner](model_corners.png)

![Model DNL and INL at typical](model_histogram.png)

![Model SNDR and SFDR against input frequency](model_sweep.png)

![Drawn stage-1 decision loop](loop_layout.png)

## Changes from the 0.13 um original

The channel ports one sub-ADC of the 16-channel time-interleaved converter in 0.13 um CMOS
(sections Sub-ADC architecture, Single-sided overrange technique and Look ahead logic). The search,
the gain of 16 and the ladder DAC are kept. We changed the following:

| Change | Original | Here | Reason |
|---|---|---|---|
| Supply | 1.2 V, with 1.6 V for the T/H buffers | a single 1.8 V supply | the column group has one rail, and SKY130's thin-oxide devices run at 1.8 V |
| Channels | 16 interleaved, with channel gain and offset calibration | one channel | the column group needs 2.5 MS/s; four channels with their calibration come later |
| Comparator offset | calibrated through digital bias registers | static 6-bit trim pins, set once from a trim search | one channel has no interleaving errors to track, and static pins need no calibration logic |
| Clock | about 84 MS/s a channel | 25 MHz, 2.5 MS/s | the sensor's column rate, with settling margin for SKY130 devices at the slow corners |
| Look-ahead gates | transmission gates from the comparator outputs onto the tap switches | thick-oxide NMOS bus gates driven to a boosted rail through level shifters | at 1.62 V and -40 C a thin-oxide gate near 0.9 V barely conducts, so the gates need more drive than the supply gives |
