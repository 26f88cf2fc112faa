startup: full-scale tail from the 1 ns supply ramp, worst tank of each range
.include circuit.spice
.include fixture.spice

.param ramp=1 t0=1 t1=1 t2=1 t3=1
* kick at 5 ns, while the tail current is still rising
.param kick=100u tkick=5n

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(xdut.xcore.xbank_rangep)

* range A, code 31, vtune 0.2 V
alterparam rng=1
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam vt=0.2
reset
tran 2p 60n 0 2p
meas tran range_node_v find v(xdut.xcore.xbank_rangep) at=6n
wrdata startup_a.txt v(tankp) v(tankn)

* range B, code 0, vtune 1.6 V
alterparam rng=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam vt=1.6
reset
tran 2p 60n 0 2p
wrdata startup_b.txt v(tankp) v(tankn)
.endc
.end
