noise: range B phase noise at 1 MHz, Leeson estimate from .noise and the tank q
.include circuit.spice
.include fixture.spice

.param ramp=0 rng=0 vt=1.6 b0=0 b1=0 b2=0 b3=0 b4=0 t0=1 t1=1 t2=1 t3=1
.param kick=20m tkick=0.2n
.param probe=1
* differential probe across the tank, for .ac and as the noise input
iprobe tankn tankp dc 0 ac {probe}

* L(df) = 10 log10(2 F k T / Ps (1 + (f0 / (2 Q df))^2)), with F k T from the tank's
* input-referred noise current, in^2 = 4 k T F g, and Ps = g A^2 / 2 for a
* differential amplitude A across a tank of loss g, so kT drops out:
* L = 10 log10(in^2 / (g A)^2 (1 + (f0 / (2 Q df))^2))
.control
save v(tankp) v(tankn)

* running amplitude
tran 2p 15n 0 2p
meas tran top max v(tankp) from=10n to=15n
meas tran bottom min v(tankp) from=10n to=15n
let swing = top - bottom
set swing = "$&swing"

* running frequency and input-referred noise current with the tail on
reset
ac lin 801 2.5g 4.5g
let yimag = imag(1/(v(tankp)-v(tankn)))
meas ac f0 when yimag=0 cross=1
set f0 = "$&f0"
noise v(tankp,tankn) iprobe lin 1 $f0 $f0
let noise_current = inoise_spectrum
set noise_current = "$&noise_current"

* tank loss and q with the tail off
alterparam t0=0
alterparam t1=0
alterparam t2=0
alterparam t3=0
reset
ac lin 801 2.5g 4.5g
let yreal = real(1/(v(tankp)-v(tankn)))
let yimag = imag(1/(v(tankp)-v(tankn)))
let slope = deriv(yimag)
meas ac loss find yreal at=$f0
meas ac dbdf find slope at=$f0
let q = $f0*dbdf/(2*loss)
let pn_1mhz_dbc = 10*log10(($noise_current/(loss*$swing))^2*(1 + ($f0/(2*q*1e6))^2))
print q
print pn_1mhz_dbc
.endc
.end
