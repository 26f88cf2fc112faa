whole: oscillator, buffer and divider load from the supply ramp, both ranges at code 16
.include circuit.spice
.include fixture.spice

.param ramp=1 vt=0.9 b0=0 b1=0 b2=0 b3=0 b4=1 t0=1 t1=1 t2=1 t3=1
.param kick=100u tkick=5n

.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(clkp) v(clkn) v(supply) i(vsupply)

* range A
alterparam rng=1
reset
tran 2p 40n 0 2p
let psupply = -v(supply)*i(vsupply)
meas tran pavg_a avg psupply from=30n to=40n
let power_mw = pavg_a*1000
print power_mw
wrdata whole_a.txt v(tankp) v(tankn) v(clkp) v(clkn)

* range B
alterparam rng=0
reset
tran 2p 40n 0 2p
let psupply = -v(supply)*i(vsupply)
meas tran pavg_b avg psupply from=30n to=40n
let power_mw = pavg_b*1000
print power_mw
wrdata whole_b.txt v(tankp) v(tankn) v(clkp) v(clkn)
.endc
.end
