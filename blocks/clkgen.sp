.subckt clkgen CLK EN1 EN2 HL1U HL1D BYP1 HL2U HL2D TR1 TR2 AZI CNI JNI CKL STRB1 STRB2 H1U H1D H2U H2D TRK1 TRK2 AZ CONN JOIN VDD VSS
* CLOCK TREE
xck0 CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_4
xck1 CK VSS VSS VDD VDD CKL sky130_fd_sc_hd__clkbuf_2

* STROBES
* The strobe is the inverted clock about 2.5 ns late, so the hold gate has opened and the
* candidate buses have moved before the comparators fire. The ICG latches each enable while
* the strobe clock is low, so an enable that moves just after a rising edge cannot cut a strobe short.
xsd0 CK VSS VSS VDD VDD SCKB sky130_fd_sc_hd__clkinv_2

* One slow inverter on a MiM load sets the delay in place of a chain of kit delay cells, whose
* twenty internal edges a clock set most of the channel's time steps. The NMOS is four times
* as long as the PMOS, so both strobe edges follow the clock by about 2.4 ns at typical (1.4 to
* 4.1 ns over the corners).
XMSDP SDS SCKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSDN SDS SCKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCSD SDS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF
xsdi SDS VSS VSS VDD VDD SCKD sky130_fd_sc_hd__inv_1
xsdb SCKD VSS VSS VDD VDD SCK sky130_fd_sc_hd__clkbuf_2
xicg1 SCK EN1 VSS VSS VDD VDD G1 sky130_fd_sc_hd__dlclkp_1
xicg2 SCK EN2 VSS VSS VDD VDD G2 sky130_fd_sc_hd__dlclkp_1
xsb1 G1 VSS VSS VDD VDD STRB1 sky130_fd_sc_hd__clkbuf_4
xsb2 G2 VSS VSS VDD VDD STRB2 sky130_fd_sc_hd__clkbuf_4

* TRACK PHASES
xtr1 TR1 VSS VSS VDD VDD TRK1 sky130_fd_sc_hd__buf_2
xtr2 TR2 VSS VSS VDD VDD TRK2 sky130_fd_sc_hd__buf_2
* Each sampling hold waits for its track phase delayed by a slow inverter on a MiM load, as for
* the strobe. The edge that lets a hold close after sampling is the NMOS discharge of the slow
* node, whose spread over the corners is closest to that of the kit delay cells: it is never
* shorter than the six cells it replaces (about 2.0 ns at typical). The other edge releases the
* hold as tracking starts, and is shorter at fast_hot.
xtd1i TR1 VSS VSS VDD VDD TR1B sky130_fd_sc_hd__inv_1
XMTD1P TS1 TR1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMTD1N TS1 TR1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.04 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCTD1 TS1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF
xtd1 TS1 VSS VSS VDD VDD TD1B sky130_fd_sc_hd__inv_1
xtd2i TR2 VSS VSS VDD VDD TR2B sky130_fd_sc_hd__inv_1
XMTD2P TS2 TR2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMTD2N TS2 TR2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.14 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCTD2 TS2 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; about 35 fF
xtd2 TS2 VSS VSS VDD VDD TD2 sky130_fd_sc_hd__buf_1

* HOLD GATES
* A hold opens on the falling clock edge itself. At the sampling edges it closes only after the
* delayed track phase has fallen, so the middle tap never meets the input through the switch.
xh1u CK BYP1 HL1U TD1B VSS VSS VDD VDD H1U sky130_fd_sc_hd__o211a_1
xh1d CK BYP1 HL1D TD1B VSS VSS VDD VDD H1D sky130_fd_sc_hd__o211a_1
xh2u TD2 HL2U CK VSS VSS VDD VDD H2U sky130_fd_sc_hd__and3b_1
xh2d TD2 HL2D CK VSS VSS VDD VDD H2D sky130_fd_sc_hd__and3b_1

* AMPLIFIER PHASES
* A boosted switch opens up to 1 ns after its shifter's input falls, so the phases that must
* wait take delayed copies of CNI (AZI and CNI are the same control bit), counted in units of
* the kit delay cell (about 0.4 ns at typical). At 9T JOIN opens at once, CONN closes after
* three units and auto-zero after four. At 10T auto-zero opens at once, CONN after three units,
* and JOIN closes after six.
* CONN must wait on both edges, so its delay is two slow inverters with strong PMOS, and each
* edge is set by one NMOS discharge. The unit from CONN to auto-zero is one kit delay cell.
XMCN3AP CS3A CNI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCN3AN CS3A CNI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.26 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCCN3A CS3A VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; about 17 fF
XMCN3BP CS3 CS3A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCN3BN CS3 CS3A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCCN3B CS3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; about 17 fF
xcn3 CS3 VSS VSS VDD VDD CN3 sky130_fd_sc_hd__buf_1
xcn4 CN3 VSS VSS VDD VDD CN4 sky130_fd_sc_hd__clkdlybuf4s50_1
* Only the rising edge of CN6B, which closes JOIN, must wait.
xcn6i CN3 VSS VSS VDD VDD CN3B sky130_fd_sc_hd__inv_1
XMCN6P CS6 CN3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCN6N CS6 CN3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCCN6 CS6 VSS sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; about 17 fF
xcn6 CS6 VSS VSS VDD VDD CN6B sky130_fd_sc_hd__inv_1
xaz AZI CN4 VSS VSS VDD VDD AZ sky130_fd_sc_hd__and2_1
xcn1 CN3 VSS VSS VDD VDD CONN sky130_fd_sc_hd__buf_2
xjn2 CN6B JNI VSS VSS VDD VDD JOIN sky130_fd_sc_hd__and2_1

* WIRE LOADS
CCK CK VSS 15f ; 60 um x 0.25 fF/um
CTD1B TD1B VSS 6.3f ; 25 um x 0.25 fF/um
CTD2 TD2 VSS 6.3f ; 25 um x 0.25 fF/um
.ends clkgen
