kvco: average varactor gain over 0.2 to 1.6 V at bank code 16 of each range
.include ../spice/coil.spice
.include ../spice/slitank.spice
.include ../spice/slitank_latch_load.spice
.include fixture.spice

.param ramp=0 b0=0 b1=0 b2=0 b3=0 b4=1 t0=1 t1=1 t2=1 t3=1
.param kick=20m tkick=0.2n

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)

alterparam rng=1
alterparam vt=0.2
reset
tran 2p 15n 0 2p
wrdata kvco_a_low.txt v(tankp) v(tankn)
alterparam vt=1.6
reset
tran 2p 15n 0 2p
wrdata kvco_a_high.txt v(tankp) v(tankn)

alterparam rng=0
alterparam vt=0.2
reset
tran 2p 15n 0 2p
wrdata kvco_b_low.txt v(tankp) v(tankn)
alterparam vt=1.6
reset
tran 2p 15n 0 2p
wrdata kvco_b_high.txt v(tankp) v(tankn)
.endc
.end
