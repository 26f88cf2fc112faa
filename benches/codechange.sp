codechange: range A code 31 to range B code 0 while running, against range B code 0 from rest
.include circuit.spice
.include fixture.spice

.param ramp=0 vt=0.9 t0=1 t1=1 t2=1 t3=1
.param rng=1 b0=1 b1=1 b2=1 b3=1 b4=1
.param tchange=20n rngnext=0 b0next=0 b1next=0 b2next=0 b3next=0 b4next=0
.param kick=20m tkick=0.2n

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(xdut.xcore.xbank_rangep)

* 5 ps steps in both runs, so their frequencies compare
tran 5p 230n 0 5p
wrdata codechange.txt v(tankp) v(tankn)
meas tran range_node_v avg v(xdut.xcore.xbank_rangep) from=210n to=220n

* range B code 0 from rest, over the same time: the bias network also drifts for
* about 100 ns after the kick, so only the same window of both runs compares
alterparam rng=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam tchange=1
reset
tran 5p 230n 0 5p
wrdata codechange_static.txt v(tankp) v(tankn)
meas tran range_node_final_v avg v(xdut.xcore.xbank_rangep) from=210n to=220n
.endc
.end
