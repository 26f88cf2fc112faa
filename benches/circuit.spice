* slitank cells and levels for the benches, with the coil and the divider load

.include ../spice/slitank_pair.spice
.include ../spice/slitank_bank.spice
.include ../spice/slitank_varactor.spice
.include ../spice/slitank_bias.spice
.include ../spice/slitank_tail.spice
.include ../spice/slitank_core.spice
.include ../spice/slitank_buffer.spice
.include ../spice/slitank.spice
.include ../spice/slitank_latch_load.spice
.include ../spice/coil.spice
