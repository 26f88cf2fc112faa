* slitank_buffer: resistor-loaded cml pair, dc-coupled to the tank

.subckt slitank_buffer inp inn outp outn nbias vdd vss
* 400 ohm loads: 0.6 V peak differential at 1.5 mA, output pole near 5 GHz
xrlp vdd outn vss sky130_fd_pr__res_high_po_2p85 l=1.98
xrln vdd outp vss sky130_fd_pr__res_high_po_2p85 l=1.98

* 16 um: switches fully on a 0.3 V input, 25 fF on each tank rail
xinp outn inp source vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8
+ ad=4 as=5 pd=20 ps=25
xinn outp inn source vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8
+ ad=4 as=5 pd=20 ps=25

* tail: 45 reference fingers, 1.5 mA
xtail source nbias vss vss sky130_fd_pr__nfet_01v8 w=45 l=0.4 nf=45
+ ad=11.25 as=11.25 pd=67.5 ps=67.5
.ends slitank_buffer
