poly resistor loss and noise: 1 kohm plain, 10 and 20 kohm poly in the core, 10 kohm poly outside
* the test puts the tool's command line in place of TOOL
* a stand-in for the kit's cell, built like it: head and body in series
.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 b l=1
rhead r0 rb {l*50}
rbody rb r1 {l*950}
.ends

.subckt inner a
xdeep a 0 0 sky130_fd_pr__res_high_po_0p35 l=20
.ends

.subckt core a
xpoly a m 0 sky130_fd_pr__res_high_po_0p35 l=10
cshort m 0 1
xnest a inner
.ends

.temp 85
iin 0 a dc 0 ac 1
rplain a 0 1k
xdut a core
xload a 0 0 sky130_fd_pr__res_high_po_0p35 l=10

.control
set width=100000
listing d > poly_deck.txt
listing e > poly_flat.txt
shell TOOL poly_deck.txt poly_flat.txt --under xdut --out poly_resistors.ctl
source poly_resistors.ctl

noise v(a) iin lin 1 1meg 1meg
let noisy_current = inoise_spectrum
set noisy_current = "$&noisy_current"
foreach resistor $poly_resistors
  alter @{$resistor}[noisy] = 0
end
noise v(a) iin lin 1 1meg 1meg
let quiet_current = inoise_spectrum
set quiet_current = "$&quiet_current"

ac lin 1 1meg 1meg
let with_poly = real(1/v(a))
set with_poly = "$&with_poly"
foreach resistor $poly_resistors
  alter @{$resistor}[ac] = 1e15
  let kelvin = @{$resistor}[temp] + 273.15
end
ac lin 1 1meg 1meg
let poly_loss = $with_poly - real(1/v(a))
let poly_noise = $noisy_current^2 - $quiet_current^2
print poly_count
print kelvin
print poly_loss
print poly_noise
quit
.endc
.end
