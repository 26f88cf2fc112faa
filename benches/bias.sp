bias: varactor bias cell in the core from the 1 ns supply ramp, tail off, for 150 us
* The tail codes stay at zero, so the pair carries no current and the tank sits
* at vdd: the bias cell then runs with only its own load, the two varactor gate
* networks, and the rest of the core quiet. iref ramps with the supply.
.include circuit.spice
.include fixture.spice

.param ramp=1 vt=0.55 t0=0 t1=0 t2=0 t3=0 rng=0 b0=0 b1=0 b2=0 b3=0 b4=0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.vgate)
* 50 ns steps at most: the filter's time constant is several us
tran 10n 150u 0 50n
wrdata bias.txt v(xdut.xcore.vgate)
meas tran vgate_v avg v(xdut.xcore.vgate) from=145u to=150u
.endc
.end
