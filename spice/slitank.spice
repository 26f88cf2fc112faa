* slitank: oscillator core and clock buffer

.subckt slitank vdd vss tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 clkp clkn
xcore vdd vss tankp tankn vtune iref range b0 b1 b2 b3 b4 t0 t1 t2 t3 nbias slitank_core
xbuffer tankp tankn clkp clkn nbias vdd vss slitank_buffer
* buffer output routing to the divider
cwireclkp clkp vss 10f
cwireclkn clkn vss 10f
.ends slitank
