swing: single-ended tank swing at full-scale tail, range A from top to bottom
.include circuit.spice
.include fixture.spice

.param ramp=0 rng=1 t0=1 t1=1 t2=1 t3=1
* 20 mA for 100 ps puts about 1 V across the tank, near the final swing
.param kick=20m tkick=0.2n

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn)

* code 0 at 1.6 V, 16 at 0.9 V and 31 at 0.2 V: the range's top, middle and lossiest tank
alterparam b4=0
alterparam vt=1.6
reset
tran 2p 20n 0 2p
wrdata swing_0.txt v(tankp) v(tankn)

alterparam b4=1
alterparam vt=0.9
reset
tran 2p 20n 0 2p
wrdata swing_16.txt v(tankp) v(tankn)

alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam vt=0.2
reset
tran 2p 20n 0 2p
wrdata swing_31.txt v(tankp) v(tankn)
.endc
.end
