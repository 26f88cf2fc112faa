buffer: clock buffer into the divider latch at 3.19 GHz
.include ../spice/slitank_tail.spice
.include ../spice/slitank_buffer.spice
.include ../spice/slitank_latch_load.spice

.param fin=3.19g amp=0.4

vsupply supply 0 {vdd}
rsupply supply vdd 0.2
iref vdd iref 100u
rref vdd iref 1meg

* vbias and vlow stand in for the bias cell's follower (0.92 to 1.17 V over the
* corners, 1.1 V here, from a few hundred ohm) and the vlow divider below it, with
* their 0.8 pF taps; vbias only supplies the tail's code inverters here
vbiassrc biassrc 0 1.1
rbias biassrc vbias 300
cbias vbias 0 0.8p
vlowsrc lowsrc 0 0.04
rlow lowsrc vlow 244
clow vlow 0 0.8p

* tail dac off; only its buffer bias is used
xbias vdd nbias iref 0 0 0 0 vbias vlow vdd 0 slitank_tail

* tank stand-in: 0.4 V peak a side around vdd through 200 ohm
vinp srcp 0 sin({vdd} {amp} {fin} 0 0 0)
vinn srcn 0 sin({vdd} {amp} {fin} 0 0 180)
rinp srcp inp 200
rinn srcn inn 200

xdut inp inn clkp clkn nbias vdd 0 slitank_buffer
cwireclkp clkp 0 10f
cwireclkn clkn 0 10f

* divider latch on its own supply and bias
vlatch latchsupply 0 {vdd}
rlatch latchsupply vddlatch 0.2
ilatch vddlatch latchbias 100u
xload clkp clkn latchbias vddlatch 0 slitank_latch_load

.control
set wr_singlescale
set wr_vecnames
save v(clkp) v(clkn)
tran 1p 6n 0 1p
wrdata buffer.txt v(clkp) v(clkn)
.endc
.end
