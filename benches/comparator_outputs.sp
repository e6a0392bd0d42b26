* What the drawn loop hangs on DP and DN: the decision buffer and inverter, the two output
* shifters and the four look-ahead gates. Every select and hold is low in the loop, so the gates
* close onto buses that float on open tap switches, here a tap path to mid-scale and the bus wire.
xabv dn 0 0 vdd vdd above sky130_fd_sc_hd__buf_2
xblw dp 0 0 vdd vdd below sky130_fd_sc_hd__inv_1
xsp dp outp vdd vb 0 lvlshift
xsn dn outn vdd vb 0 lvlshift
XMLDP bpp outp dnp 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLDN bpn outp dnn 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUP bpp outn upp 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XMLUN bpn outn upn 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
RUPP cm upp 1.3k
RDNP cm dnp 1.3k
RUPN cm upn 1.3k
RDNN cm dnn 1.3k
CUPP upp 0 245f
CDNP dnp 0 245f
CUPN upn 0 245f
CDNN dnn 0 245f

* Wire of the loop's extraction outside the comparator cell (signoff extract of signoff/loop.toml):
* DP 13.1 fF in the loop less 2.0 fF in the cell, DN 14.4 less 2.9 fF, and the shifter outputs to
* the gates. The comparator's varactors in two rows moved DP and DN by under 0.2 fF (12.9 less 1.7,
* 13.9 less 2.3). The buses carry 161 to 173 fF of wire and about 75 fF of tap-switch junctions.
CDP dp 0 11.2f
CDN dn 0 11.5f
COUTP outp 0 13.2f
COUTN outn 0 14.7f
CABOVE above 0 97.5f ; 390 um x 0.25 fF/um to the control
