* slitank_core: pair, bank, varactor with its bias and tail DAC, drawn as one cell

.subckt slitank_core vdd vss tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 nbias
xpair tankp tankn tail vss slitank_pair
xbank tankp tankn range b0 b1 b2 b3 b4 vbias vlow vdd vss slitank_bank
xvaractor tankp tankn vtune vgate vss slitank_varactor
xbias vgate vbias iref vdd vss slitank_bias
xtail tail nbias iref t0 t1 t2 t3 vbias vlow vdd vss slitank_tail
.ends slitank_core
