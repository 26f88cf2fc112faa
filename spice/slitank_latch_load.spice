* slitank_latch_load: clock input of the divide-by-two, two cml latches
* a copy of the next stage for the benches; not part of the ip

.subckt slitank_latch_load clkp clkn ibias vdd vss
* wire from the buffer to the divider, each phase
cwirep clkp vss 15f
cwiren clkn vss 15f

* bias: 100 uA diode, 18-finger tails give 0.6 mA
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 nf=3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch pairs 8 um: the copy divides a 3.19 GHz clock at tt; with 3 um it sat balanced

* master: tracks on clkp, holds on clkn
xtail1 common1 ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.4 nf=18
+ ad=4.5 as=5 pd=27 ps=30
xclk1t track1 clkp common1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=1.5 as=3 pd=7 ps=14
xclk1h hold1 clkn common1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=1.5 as=3 pd=7 ps=14
xd1p m1n s2n track1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xd1n m1p s2p track1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xh1p m1n m1p hold1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xh1n m1p m1n hold1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xr1p vdd m1p vss sky130_fd_pr__res_high_po_2p85 l=3.93
xr1n vdd m1n vss sky130_fd_pr__res_high_po_2p85 l=3.93

* slave: tracks on clkn, holds on clkp; its output crossed back divides by two
xtail2 common2 ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.4 nf=18
+ ad=4.5 as=5 pd=27 ps=30
xclk2t track2 clkn common2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=1.5 as=3 pd=7 ps=14
xclk2h hold2 clkp common2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=1.5 as=3 pd=7 ps=14
xd2p s2n m1p track2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xd2n s2p m1n track2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xh2p s2n s2p hold2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xh2n s2p s2n hold2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=2 as=4 pd=9 ps=18
xr2p vdd s2p vss sky130_fd_pr__res_high_po_2p85 l=3.93
xr2n vdd s2n vss sky130_fd_pr__res_high_po_2p85 l=3.93
.ends slitank_latch_load
