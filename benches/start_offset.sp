sbgr start-up on a slow supply ramp with an amplifier offset forced at its input
.include $ROOT/benches/surroundings.inc
.param offset=2.1m ramp_start=10u ramp_time=1m
vsup vs 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp_time} {vdd})
een enp 0 vdd 0 1
vstart tstart 0 {ramp_start+ramp_time*min(1, 1.08/vdd)}

* sbgr wiring with the offset in series with the amplifier's tb input
xcore vdd 0 gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xamp vdd 0 en holdb ta tb_amp gate gate sbgr_amp
xstart vdd 0 en gate holdb sbgr_start
xout vdd 0 en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out
voffset tb_amp tb {offset}

* tighter charge and current tolerances carry the core through the slow ramp below 0.6 v,
* where the default ones stop with a timestep too small at -40 c
.option chgtol=1e-16 abstol=1e-14

.control
set num_threads=1
save v(vref) i(vmirror) v(tstart)
* the slow ramp needs no forced step; the start-up sets its own
tran 200n 1.3m 0 1u
wrdata startup.dat v(vref) i(vmirror)
let t0 = v(tstart)[0]
echo $&t0 > startup.t0
.endc
.end
