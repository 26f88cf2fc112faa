* slitank_pair: nmos cross-coupled negative-gm pair

.subckt slitank_pair tankp tankn tail vss
* 32 x 4 um a side: gm about 30 mS at 4 mA, ss 85 C, 1.62 V
* one instance a side keeps one mismatch draw for the whole interdigitated device
* diffusion: 16 shared drains, 17 sources, 0.5 um strips
xmp tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32
+ ad=32 as=34 pd=144 ps=153
xmn tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32
+ ad=32 as=34 pd=144 ps=153

* end dummies, gate and source on the tail so they stay off
xdp1 tankp tail tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1 tankn tail tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends slitank_pair
