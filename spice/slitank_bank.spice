* slitank_bank: range-select pair, 5-bit binary bank, fixed mim pair and vlow divider

.subckt slitank_bank tankp tankn range b0 b1 b2 b3 b4 vbias vlow vdd vss

* vlow divider below vbias, which the bias cell's follower drives: 0.039 of vbias,
* about 160 uA at tt, the follower's load, which sets its gate-source voltage
xrbot vbias vlow vss sky130_fd_pr__res_high_po_0p35 l=5.535
* the pull-downs and the inverters' nmos sit on vlow, because an on switch's
* channel swings up to 17 mV either side of its pull-down's source, and from vss
* that put its 1.98 V gate more than 1.98 V across the channel
* 250 ohm, one 2.85 um high-po piece
xrlow vlow vss vss sky130_fd_pr__res_high_po_2p85 l=1.05
* 0.8 pF at each tap takes the control inverters' switching kicks
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xclow vlow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start clamp, vlow to vss for about 15 ns after the supply ramp
* at power-up the switch nodes unload their mim charge into vlow, which without
* the clamp left the range node at 0.553 V 5 ns after the ramp (ss_hot, schematic)
xcstart start vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrstart start vss vss sky130_fd_pr__res_high_po_0p35 l=22
xclamp vlow start vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20
+ ad=25 as=27.5 pd=110 ps=121

* fixed mim pair, anti-parallel, trimmed to range B top
* 8.9 um after extraction, which added 0.29 pF of rails and wiring: the model
* puts range B top at 3.233 GHz at ss_hot and range A bottom at 2.415 GHz at
* ff_cold, 1.3 and 1.4 % outside their bands (tuning)
xcfixp tankp tankn sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xcfixn tankn tankp sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9

* range pair: on minus off 0.61 pF differential
* 29.5 um long, not 27: the model put range A bottom at ff_cold 0.7 MHz above
* 2.45 GHz at the calibrated code, and 65 fF more centres range A between corners
xcrp tankp rangep sky130_fd_pr__cap_mim_m3_1 w=27 l=29.5
xcrn tankn rangen sky130_fd_pr__cap_mim_m3_1 w=27 l=29.5
* 600 um: ron about 1 ohm, q above 50 with the mims at 2.15 GHz
xsr rangep range rangen vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=240
+ ad=150 as=151 pd=720 ps=723
* 6 um, not 4: at ss with low r and c the 4 um pull-downs left the node at
* 0.121 V 5 ns after the ramp (extracted)
xpdrp rangep range vlow vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdrn rangen range vlow vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* off-state bias at vbias, lvt pullup so the bias holds at 1.62 V and -40 C
* 5 kohm and 12 um: 2 pF of node recovers past the junction clamp within 200 ns
* of a code change; the loss counts in range B only, where the tank has most margin
xinvrp rangeb range vbias vbias sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3
+ ad=2.32 as=3.48 pd=9.16 ps=13.74
xinvrn rangeb range vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbrp rangeb rangep vss sky130_fd_pr__res_high_po_0p35 l=3.97
xrbrn rangeb rangen vss sky130_fd_pr__res_high_po_0p35 l=3.97

* bank units: 2^k unit mims a side, switch 12.5 um x 2^k for q above 40
* unit mim 4.73 um: 20.6 fF differential step with con/coff about 5

* bit 0
xc0p tankp n0p sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=1 mf=1
xc0n tankn n0n sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=1 mf=1
xs0 n0p b0 n0n vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 nf=5
+ ad=3.75 as=3.75 pd=18 ps=18
xpd0p n0p b0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd0n n0n b0 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv0p n0b b0 vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n n0b b0 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb0p n0b n0p vss sky130_fd_pr__res_high_po_0p35 l=17.45
xrb0n n0b n0n vss sky130_fd_pr__res_high_po_0p35 l=17.45

* bit 1
xc1p tankp n1p sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=2 mf=2
xc1n tankn n1n sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=2 mf=2
xs1 n1p b1 n1n vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10
+ ad=6.25 as=7.5 pd=30 ps=36
xpd1p n1p b1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd1n n1n b1 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1p n1b b1 vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n n1b b1 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb1p n1b n1p vss sky130_fd_pr__res_high_po_0p35 l=17.45
xrb1n n1b n1n vss sky130_fd_pr__res_high_po_0p35 l=17.45

* bit 2
xc2p tankp n2p sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=4 mf=4
xc2n tankn n2n sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=4 mf=4
xs2 n2p b2 n2n vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20
+ ad=12.5 as=13.75 pd=60 ps=66
xpd2p n2p b2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2n n2n b2 vlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2p n2b b2 vbias vbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n n2b b2 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb2p n2b n2p vss sky130_fd_pr__res_high_po_0p35 l=17.45
xrb2n n2b n2n vss sky130_fd_pr__res_high_po_0p35 l=17.45

* bit 3
xc3p tankp n3p sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=8 mf=8
xc3n tankn n3n sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=8 mf=8
xs3 n3p b3 n3n vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40
+ ad=25 as=26.25 pd=120 ps=126
xpd3p n3p b3 vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3n n3n b3 vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3p n3b b3 vbias vbias sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv3n n3b b3 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb3p n3b n3p vss sky130_fd_pr__res_high_po_0p35 l=17.45
xrb3n n3b n3n vss sky130_fd_pr__res_high_po_0p35 l=17.45

* bit 4
xc4p tankp n4p sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=16 mf=16
xc4n tankn n4n sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73 m=16 mf=16
xs4 n4p b4 n4n vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=80
+ ad=50 as=51.25 pd=240 ps=246
xpd4p n4p b4 vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4n n4n b4 vlow vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4p n4b b4 vbias vbias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv4n n4b b4 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb4p n4b n4p vss sky130_fd_pr__res_high_po_0p35 l=17.45
xrb4n n4b n4n vss sky130_fd_pr__res_high_po_0p35 l=17.45
.ends slitank_bank
