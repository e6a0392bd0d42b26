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
* as long as the PMOS, so both strobe edges follow the clock alike. The load is sized for the
* fast corner, where the last column select of the extracted loop settles latest against the
* strobe (design review of the corners work, finding 22).
XMSDP SDS SCKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSDN SDS SCKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCSD SDS VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; about 60 fF
xsdi SDS VSS VSS VDD VDD SCKD sky130_fd_sc_hd__inv_1
xsdb SCKD VSS VSS VDD VDD SCK sky130_fd_sc_hd__clkbuf_2
xicg1 SCK EN1 VSS VSS VDD VDD G1 sky130_fd_sc_hd__dlclkp_1
xicg2 SCK EN2 VSS VSS VDD VDD G2 sky130_fd_sc_hd__dlclkp_1
xsb1 G1 VSS VSS VDD VDD STRB1 sky130_fd_sc_hd__clkbuf_4
xsb2 G2 VSS VSS VDD VDD STRB2 sky130_fd_sc_hd__clkbuf_4

* TRACK PHASES
xtr1 TR1 VSS VSS VDD VDD TRK1 sky130_fd_sc_hd__buf_2
xtr2 TR2 VSS VSS VDD VDD TRK2 sky130_fd_sc_hd__buf_2
xtda0 TR1 VSS VSS VDD VDD TDA0 sky130_fd_sc_hd__clkdlybuf4s50_1
xtda1 TDA0 VSS VSS VDD VDD TDA1 sky130_fd_sc_hd__clkdlybuf4s50_1
xtda2 TDA1 VSS VSS VDD VDD TDA2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtda3 TDA2 VSS VSS VDD VDD TDA3 sky130_fd_sc_hd__clkdlybuf4s50_1
xtda4 TDA3 VSS VSS VDD VDD TDA4 sky130_fd_sc_hd__clkdlybuf4s50_1
xtda5 TDA4 VSS VSS VDD VDD TD1 sky130_fd_sc_hd__clkdlybuf4s50_1
xtd1c TD1 VSS VSS VDD VDD TD1B sky130_fd_sc_hd__inv_1
xtdb0 TR2 VSS VSS VDD VDD TDB0 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdb1 TDB0 VSS VSS VDD VDD TDB1 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdb2 TDB1 VSS VSS VDD VDD TDB2 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdb3 TDB2 VSS VSS VDD VDD TDB3 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdb4 TDB3 VSS VSS VDD VDD TDB4 sky130_fd_sc_hd__clkdlybuf4s50_1
xtdb5 TDB4 VSS VSS VDD VDD TD2 sky130_fd_sc_hd__clkdlybuf4s50_1

* HOLD GATES
* A hold opens on the falling clock edge itself. At the sampling edges it closes only after the
* delayed track phase has fallen, so the middle tap never meets the input through the switch.
xh1u CK BYP1 HL1U TD1B VSS VSS VDD VDD H1U sky130_fd_sc_hd__o211a_1
xh1d CK BYP1 HL1D TD1B VSS VSS VDD VDD H1D sky130_fd_sc_hd__o211a_1
xh2u TD2 HL2U CK VSS VSS VDD VDD H2U sky130_fd_sc_hd__and3b_1
xh2d TD2 HL2D CK VSS VSS VDD VDD H2D sky130_fd_sc_hd__and3b_1

* AMPLIFIER PHASES
* A boosted switch opens up to 1 ns after its shifter's input falls, so the phases that must
* wait take taps of one delay chain on CNI (AZI and CNI are the same control bit). At 9T JOIN
* opens at once, CONN closes after three cells and auto-zero after four. At 10T auto-zero opens
* at once, CONN after three cells, and JOIN closes after six.
xcnd0 CNI VSS VSS VDD VDD CN0 sky130_fd_sc_hd__clkdlybuf4s50_1
xcnd1 CN0 VSS VSS VDD VDD CN1 sky130_fd_sc_hd__clkdlybuf4s50_1
xcnd2 CN1 VSS VSS VDD VDD CN2 sky130_fd_sc_hd__clkdlybuf4s50_1
xcnd3 CN2 VSS VSS VDD VDD CN3 sky130_fd_sc_hd__clkdlybuf4s50_1
xcnd4 CN3 VSS VSS VDD VDD CN4 sky130_fd_sc_hd__clkdlybuf4s50_1
xcnd5 CN4 VSS VSS VDD VDD CN5 sky130_fd_sc_hd__clkdlybuf4s50_1
xaz AZI CN3 VSS VSS VDD VDD AZ sky130_fd_sc_hd__and2_1
xcn1 CN2 VSS VSS VDD VDD CONN sky130_fd_sc_hd__buf_2
xjn2 CN5 JNI VSS VSS VDD VDD JOIN sky130_fd_sc_hd__and2b_1

* WIRE LOADS
CCK CK VSS 15f ; 60 um x 0.25 fF/um
CTD1B TD1B VSS 6.3f ; 25 um x 0.25 fF/um
CTD2 TD2 VSS 6.3f ; 25 um x 0.25 fF/um
.ends clkgen
