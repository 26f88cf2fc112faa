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
* the core's poly resistors take poly_loss of g and add 4 k T poly_loss to in^2
* their own .noise sources are switched off first, because some model sets give
* res_high_po no thermal noise and others do
.control
save v(tankp) v(tankn)

* poly resistors of the core, found by cell in the deck and by name in the flat netlist
set width=100000
listing d > poly_deck.txt
listing e > poly_flat.txt
shell python3 $ROOT/tools/poly_resistors.py poly_deck.txt poly_flat.txt --under xdut.xcore --out poly_resistors.ctl
source poly_resistors.ctl
print poly_count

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

* the same with the poly resistors quiet
foreach resistor $poly_resistors
  alter @{$resistor}[noisy] = 0
end
noise v(tankp,tankn) iprobe lin 1 $f0 $f0
let quiet_current = inoise_spectrum
set quiet_current = "$&quiet_current"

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
set loss = "$&loss"
set q = "$&q"

* poly share of the loss at f0: their ac resistance alone goes open, so the bias stays
ac lin 1 $f0 $f0
let with_poly = real(1/(v(tankp)-v(tankn)))
set with_poly = "$&with_poly"
foreach resistor $poly_resistors
  alter @{$resistor}[ac] = 1e15
  let kelvin = @{$resistor}[temp] + 273.15
end
set kelvin = "$&kelvin"
ac lin 1 $f0 $f0
let poly_loss = $with_poly - real(1/(v(tankp)-v(tankn)))
let poly_loss_us = 1e6*poly_loss
let poly_share_pct = 100*poly_loss/$loss

* poly noise from nyquist in place of what .noise gave them
let poly_noise = 4*1.380649e-23*$kelvin*poly_loss
let poly_seen_pct = 100*($noise_current^2 - $quiet_current^2)/poly_noise
let in2 = $quiet_current^2 + poly_noise
let poly_noise_pct = 100*poly_noise/in2
let leeson = (1 + ($f0/(2*$q*1e6))^2)/($loss*$swing)^2
let pn_1mhz_dbc = 10*log10(in2*leeson)
let pn_no_poly_dbc = 10*log10($quiet_current^2*leeson)
echo q = $q
print poly_loss_us
print poly_share_pct
print poly_seen_pct
print poly_noise_pct
print pn_no_poly_dbc
print pn_1mhz_dbc

* what the offset curve needs beside f0, loss and q
let tank_swing_v = $swing
print tank_swing_v
print in2
.endc
.end
