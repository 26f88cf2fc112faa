* slitank_bias: varactor gate bias, a replica of the varactor device on a centre
* resistor fed from the reference, so the C-V step sits at a fixed tune voltage;
* and vbias, the off switch nodes' bias, from a native follower whose gate the
* reference sets, so neither follows the supply

.subckt slitank_bias vgate vbias iref vdd vss
* sink: a copy of the reference diode (3 fingers, 100 uA), its gate on iref; kept
* small because its gate loads iref, which alone charges the tail DAC's gates and
* is still rising 5 ns after the ramp
xsink ns iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 nf=3
* sink cascode on iref too: lvt and wide, so ns sits about 0.45 V below iref and
* the sink keeps its drain voltage while nc follows the supply
xsinkc nc iref ns vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
* cascode bias: 100 uA through about 2.4 kohm puts nc 0.24 V below the diode, the
* legs' drain-source headroom at 1.62 V
xrb n1 nc vss sky130_fd_pr__res_high_po_0p35 l=2.0

* pfet mirror, lvt for headroom at 1.62 V and -40 C; 20 fingers of 2 um at L = 1 um,
* 2.5 uA/um, near weak inversion where its gate-source voltage is lowest
xm1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=20
* direct leg: 14 fingers, 70 uA into the centre resistor
xm3 d3 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 nf=14
* its cascode, gate on nc: vc would otherwise follow the supply through the leg's
* output conductance; L = 0.5 um keeps its gate-source voltage low
xm4 vc nc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=28
* replica leg: 2 fingers, 10 uA through the replica, an eighth of the centre current
xm5 d5 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
* its cascode, the same finger as xm4, so vgate's supply dependence stays within
* budget at the fast corners
xm5c vraw nc d5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2

* replica of the varactor device: nfet_01v8 at its length (0.5 um), fingers of 5 um
* as the varactor's, diode-connected with its source on vc and body on vss, at
* 0.5 uA/um, near threshold where the varactor's step is
xrep vraw vraw vc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4

* centre resistor: about 6.8 kohm puts the C-V centre midway in 0.45 to 0.65 V
* over the corners, vc near 0.47 V at tt
xrc vc vss vss sky130_fd_pr__res_high_po_0p35 l=6.3

* filter: about 0.55 Mohm in ten strips into 9.8 pF, corner near 30 kHz, so the mirror
* and resistor noise at 1 MHz is 30 times down and vgate's own noise stays near
* 3 nV/rtHz; the MIM is seven times the two gates' 1.4 pF, so a code change
* barely moves vgate
xrf0 vraw rf1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf1 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf2 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf3 rf3 rf4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf4 rf4 rf5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf5 rf5 rf6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf6 rf6 rf7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf7 rf7 rf8 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf8 rf8 rf9 vss sky130_fd_pr__res_high_po_0p35 l=50
xrf9 rf9 vgate vss sky130_fd_pr__res_high_po_0p35 l=50
* nine 23.2 um units for the 70 um square, the largest unit the kit's generator draws
* being 30 um; the same 9.85 pF with their edges counted
xcf vgate vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 m=9 mf=9

* vbias: the reference's mirror into a native replica diode on a resistor sets the
* follower's gate, and the follower puts vbias near the resistor's top; 1/gm of the
* follower, a few hundred ohm, holds vbias through a code change better than the
* old 4.2 kohm divider tap did
* vbias leg: 6 fingers of 4 um at L = 2 um, 20 to 21 uA at the four corners; no
* cascode, since vbg sits only 0.40 V under the supply at ss_cold and 0.44 V at
* ss_hot (both 1.62 V), and L = 2 um instead keeps its output conductance low
xm6 vbg n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6
* replica of the follower: native 3.3 V nfet, whose threshold near 0 V leaves the
* gate under the supply; 0.5 um is the length its models cover at 10 um fingers
xrepb vbg vbg xg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1
* 49 kohm at tt (42 at ff_cold, 55 at ss_hot): 21 uA puts its top at 1.13 V at
* ss_hot and 0.85 V at ff_cold, and vbias at 1.17 and 0.92 V
xrg xg vss vss sky130_fd_pr__res_high_po_0p35 l=48
* follower: three replica fingers into the vlow divider's 153 to 159 uA, about
* 5.2 uA/um against the replica's 2.1, so vbias sits 7 to 73 mV above the
* resistor's top; the rows that vbias moves (stress, pushing, code_settle) hold
xfol vdd vbg vbias vss sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 nf=3
.ends slitank_bias
