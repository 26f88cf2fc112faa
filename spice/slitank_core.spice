* slitank_core: pair, bank, varactor and tail DAC, with estimated wire loads

.subckt slitank_core vdd vss tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 nbias
xpair tankp tankn tail vss slitank_pair
xbank tankp tankn range b0 b1 b2 b3 b4 vbias vdd vss slitank_bank
xvaractor tankp tankn vtune vbias vss slitank_varactor
xtail tail nbias iref t0 t1 t2 t3 vdd vss slitank_tail

* wire loads until drawn
* tank rails on top metal across bank, varactors and pair: 0.04 pF differential
cwirep tankp vss 80f
cwiren tankn vss 80f
* pair common source to the DAC array below it
cwiretail tail vss 30f
cwirebias vbias vss 10f
cwiretune vtune vss 10f
.ends slitank_core
