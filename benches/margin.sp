margin: small-signal pair conductance against tank loss at full-scale tail
.include circuit.spice
.include fixture.spice

.param ramp=0 t0=1 t1=1 t2=1 t3=1
* 1 A differential probe current into the tank
iprobe tankn tankp dc 0 ac 1

.control
save v(tankp) v(tankn)

* range A, code 31, vtune 0.2 V
alterparam rng=1
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam vt=0.2
reset
ac lin 401 1.5g 3.5g
let yreal = real(1/(v(tankp)-v(tankn)))
let yimag = imag(1/(v(tankp)-v(tankn)))
meas ac fa when yimag=0 cross=1
set fa_hz = "$&fa"
meas ac gon_a find yreal at=fa
set gon_a_s = "$&gon_a"
* tail off: what is left is the tank's own loss at the same frequency
alterparam t0=0
alterparam t1=0
alterparam t2=0
alterparam t3=0
reset
ac lin 401 1.5g 3.5g
let yreal = real(1/(v(tankp)-v(tankn)))
meas ac goff_a find yreal at=$fa_hz
let gm_ratio = (goff_a - $gon_a_s)/goff_a
print gm_ratio

* range B, code 0, vtune 1.6 V
alterparam rng=0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
alterparam vt=1.6
alterparam t0=1
alterparam t1=1
alterparam t2=1
alterparam t3=1
reset
ac lin 401 2.5g 4.5g
let yreal = real(1/(v(tankp)-v(tankn)))
let yimag = imag(1/(v(tankp)-v(tankn)))
meas ac fb when yimag=0 cross=1
set fb_hz = "$&fb"
meas ac gon_b find yreal at=fb
set gon_b_s = "$&gon_b"
alterparam t0=0
alterparam t1=0
alterparam t2=0
alterparam t3=0
reset
ac lin 401 2.5g 4.5g
let yreal = real(1/(v(tankp)-v(tankn)))
meas ac goff_b find yreal at=$fb_hz
let gm_ratio = (goff_b - $gon_b_s)/goff_b
print gm_ratio
.endc
.end
