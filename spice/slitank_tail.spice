* slitank_tail: reference diode and 4-bit binary tail mirror, 0.533 mA a unit

.subckt slitank_tail tail nbias iref t0 t1 t2 t3 vbias vlow vdd vss
* unit finger 1 x 0.4 um at 33 uA: about 0.4 V overdrive, 0.98 V reference at tt
* reference: 3 fingers, 100 uA; each tail unit 16 fingers, so 16:3
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.4 nf=3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* buffer bias, kept apart from the switched gate lines
xrnb iref nbias vss sky130_fd_pr__res_high_po_0p35 l=1.3

* tail bits, one device a bit
xu0 tail g0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.4 nf=16
+ ad=4 as=4.5 pd=24 ps=27
xu1 tail g1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.4 nf=32
+ ad=8 as=8.5 pd=48 ps=51
xu2 tail g2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.4 nf=64
+ ad=16 as=16.5 pd=96 ps=99
xu3 tail g3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.4 nf=128
+ ad=32 as=32.5 pd=192 ps=195

* gate switches: transmission gate to the reference, pull-down when off
* lvt pmos because the nmos alone does not pass the 1.0 to 1.1 V reference at 1.62 V
* 4 um pull-downs, since the tail ripple kicks an off gate line 28 mV down through
* a 1 um one at ff_cold. They and the inverters' nmos sit on vlow, so the line stays
* above ground and the transmission gate's pmos within 1.98 V.
* inverter pmos sources on vbias: a low code pin dips about 1 mV below ground, and
* from vdd that put 1.982 V across the inverters (stress, ff_cold, schematic)
xib0p t0b t0 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0n t0b t0 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtg0n iref t0 g0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg0p iref t0b g0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg0 g0 t0b vlow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

xib1p t1b t1 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1n t1b t1 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtg1n iref t1 g1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg1p iref t1b g1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg1 g1 t1b vlow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

xib2p t2b t2 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2n t2b t2 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtg2n iref t2 g2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg2p iref t2b g2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg2 g2 t2b vlow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

xib3p t3b t3 vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib3n t3b t3 vlow vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtg3n iref t3 g3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtg3p iref t3b g3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg3 g3 t3b vlow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends slitank_tail
