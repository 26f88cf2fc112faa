* slitank block fixture: the bench sources around core and buffer, with no coil
* the deck drives tankp and tankn itself, centred on {vdd}

.param vt=0.9 rng=1 b0=0 b1=0 b2=0 b3=0 b4=1 t0=1 t1=1 t2=1 t3=1

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

iref vdd iref 100u
rref vdd iref 1meg

vtunesrc tunesrc 0 {vt}
rtune tunesrc vtune 1k
ctune vtune 0 10p

vrange rangesrc 0 {rng*vdd}
rrange rangesrc range 1k
vb0 b0src 0 {b0*vdd}
rb0 b0src b0 1k
vb1 b1src 0 {b1*vdd}
rb1 b1src b1 1k
vb2 b2src 0 {b2*vdd}
rb2 b2src b2 1k
vb3 b3src 0 {b3*vdd}
rb3 b3src b3 1k
vb4 b4src 0 {b4*vdd}
rb4 b4src b4 1k
vt0 t0src 0 {t0*vdd}
rt0 t0src t0 1k
vt1 t1src 0 {t1*vdd}
rt1 t1src t1 1k
vt2 t2src 0 {t2*vdd}
rt2 t2src t2 1k
vt3 t3src 0 {t3*vdd}
rt3 t3src t3 1k

xdut vdd 0 tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 clkp clkn slitank

vlatch latchsupply 0 {vdd}
rlatch latchsupply vddlatch 0.2
ilatch vddlatch latchbias 100u
xload clkp clkn latchbias vddlatch 0 slitank_latch_load
