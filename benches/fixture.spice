* slitank bench fixture: sources, coil and divider load around the oscillator
* ramp = 1 starts from a 1 ns supply ramp, ramp = 0 from the operating point

.param ramp=0 vt=0.9 rng=1 b0=0 b1=0 b2=0 b3=0 b4=1 t0=1 t1=1 t2=1 t3=1
.param kick=0 tkick=5n
* code change while running, off unless a bench sets tchange
.param tchange=1 rngnext=1 b0next=0 b1next=0 b2next=0 b3next=0 b4next=1
.param t0next=1 t1next=1 t2next=1 t3next=1

* supply through 0.2 ohm
vsupply supply 0 pwl(0 {vdd*(1-ramp)} 1n {vdd})
rsupply supply vdd 0.2

* bench reference current
iref vdd iref pwl(0 {100u*(1-ramp)} 1n 100u)
rref vdd iref 1meg

* loop filter's last pole
vtunesrc tunesrc 0 {vt}
rtune tunesrc vtune 1k
ctune vtune 0 10p

* codes at CMOS levels through 1 kohm, following the supply, 50 ps edges
vrange rangesrc 0 pwl(0 {rng*vdd*(1-ramp)} 1n {rng*vdd} {tchange} {rng*vdd} {tchange+50p} {rngnext*vdd})
rrange rangesrc range 1k
vb0 b0src 0 pwl(0 {b0*vdd*(1-ramp)} 1n {b0*vdd} {tchange} {b0*vdd} {tchange+50p} {b0next*vdd})
rb0 b0src b0 1k
vb1 b1src 0 pwl(0 {b1*vdd*(1-ramp)} 1n {b1*vdd} {tchange} {b1*vdd} {tchange+50p} {b1next*vdd})
rb1 b1src b1 1k
vb2 b2src 0 pwl(0 {b2*vdd*(1-ramp)} 1n {b2*vdd} {tchange} {b2*vdd} {tchange+50p} {b2next*vdd})
rb2 b2src b2 1k
vb3 b3src 0 pwl(0 {b3*vdd*(1-ramp)} 1n {b3*vdd} {tchange} {b3*vdd} {tchange+50p} {b3next*vdd})
rb3 b3src b3 1k
vb4 b4src 0 pwl(0 {b4*vdd*(1-ramp)} 1n {b4*vdd} {tchange} {b4*vdd} {tchange+50p} {b4next*vdd})
rb4 b4src b4 1k
vt0 t0src 0 pwl(0 {t0*vdd*(1-ramp)} 1n {t0*vdd} {tchange} {t0*vdd} {tchange+50p} {t0next*vdd})
rt0 t0src t0 1k
vt1 t1src 0 pwl(0 {t1*vdd*(1-ramp)} 1n {t1*vdd} {tchange} {t1*vdd} {tchange+50p} {t1next*vdd})
rt1 t1src t1 1k
vt2 t2src 0 pwl(0 {t2*vdd*(1-ramp)} 1n {t2*vdd} {tchange} {t2*vdd} {tchange+50p} {t2next*vdd})
rt2 t2src t2 1k
vt3 t3src 0 pwl(0 {t3*vdd*(1-ramp)} 1n {t3*vdd} {tchange} {t3*vdd} {tchange+50p} {t3next*vdd})
rt3 t3src t3 1k

* coil outside the core, centre tap on the supply
.include rails.spice
xcoil coilp coiln vdd slitank_coil
rrailp coilp tankp {rrail}
rrailn coiln tankn {rrail}
xdut vdd 0 tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 clkp clkn slitank

* differential kick, 100 ps
ikick tankn tankp pulse(0 {kick} {tkick} 20p 20p 100p 1)

* divider latch on its own supply and bias
vlatch latchsupply 0 pwl(0 {vdd*(1-ramp)} 1n {vdd})
rlatch latchsupply vddlatch 0.2
ilatch vddlatch latchbias pwl(0 {100u*(1-ramp)} 1n 100u)
xload clkp clkn latchbias vddlatch 0 slitank_latch_load
