sbgr start-up from a 10 us supply ramp
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
.param ramp_start=2u ramp_time=10u

* start where the ramp's own definition crosses 1.08 v, carried into the control block as a node
vstart tstart 0 {ramp_start+ramp_time*min(1, 1.08/vdd)}
vsup vs 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
een enp 0 vdd 0 1
* a tighter current tolerance, beside the configuration's chgtol, carries the bipolars' thermal
* nodes through the first microseconds at near-zero current, where they stall with a timestep too small
.option abstol=1e-14

.control
set num_threads=1
save v(vref) i(vmirror) v(tstart)
* 100 ns steps give the time and peaks of 20 ns steps to 0.01 us and 0.003 % at slow_cold
tran 20n 150u 0 100n
wrdata startup.dat v(vref) i(vmirror)
let t0 = v(tstart)[0]
echo $&t0 > startup.t0
.endc
.end
