* slitank_varactor: inversion-mode nmos varactors, gates ac-coupled to the tank

.subckt slitank_varactor tankp tankn vtune vgate vss
* 1 pF coupling: gate dc at vgate, 0.65 to 0.86 of the swing reaches the gate
xccp tankp gatep sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xccn tankn gaten sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* 135 x 0.5 um a side: about 0.55 pF inverted, 0.16 pF depleted
* l = 0.5 um keeps the channel q above 20 at 3 GHz
xvp vtune gatep vtune vss sky130_fd_pr__nfet_01v8 w=135 l=0.5 nf=27
+ ad=33.75 as=37.5 pd=162 ps=180
xvn vtune gaten vtune vss sky130_fd_pr__nfet_01v8 w=135 l=0.5 nf=27
+ ad=33.75 as=37.5 pd=162 ps=180

* gate bias, 20 kohm: 10 to 18 uS of differential tank loss, 28 ns to follow a code change (code_settle)
xrgp vgate gatep vss sky130_fd_pr__res_high_po_0p35 l=17.45
xrgn vgate gaten vss sky130_fd_pr__res_high_po_0p35 l=17.45
.ends slitank_varactor
