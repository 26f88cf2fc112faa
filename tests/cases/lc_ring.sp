lc tank ring-down for the frequency measurement test
* the test reads the three values from the .param line, so keep them plain numbers
.param lval=2e-9 cval=2e-12 rval=0.5

l1 tank coil {lval}
r1 coil 0 {rval}
c1 tank 0 {cval} ic=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 4 ps is 1/100 of a period, which keeps the trapezoidal phase error near 0.03 %
tran 4p 12n 0 4p uic
wrdata ring.txt v(tank) i(l1)
quit
.endc

.end
