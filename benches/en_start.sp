sbgr start from en on a settled supply
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
.param edge_start=5u edge_time=100n
vsup vs 0 {vdd}
ven enp 0 pwl(0 0 {edge_start} 0 {edge_start+edge_time} {vdd})
vstart tstart 0 {edge_start}
* a tighter current tolerance, beside the configuration's chgtol, carries the bipolars' thermal
* nodes through the first microseconds at near-zero current, where they stall with a timestep too small
.option abstol=1e-14

.control
set num_threads=1
save v(vref) i(vmirror) v(tstart)
* steps as in the start-up from the ramp
tran 20n 100u 0 100n
wrdata startup.dat v(vref) i(vmirror)
let t0 = v(tstart)[0]
echo $&t0 > startup.t0
.endc
.end
