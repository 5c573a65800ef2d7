sbgr amplifier loop gain by double injection at the amplifier output
.include $ROOT/benches/surroundings.inc
vsup vs 0 {vdd}
een enp 0 vdd 0 1

* the four blocks wired as in sbgr, with the probe between the output stage and the gate net
xcore vdd 0 gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xamp vdd 0 en holdb ta tb gate xo sbgr_amp
xstart vdd 0 en vref gate holdb sbgr_start
xout vdd 0 en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out
vprobe gate xo dc 0 ac 1
iinj 0 xo dc 0 ac 0

.control
set num_threads=1

* a 300 us power-up stands behind newton, which can stall between the core's states
optran 1 1 1 100n 300u 20u
ac dec 20 0.01 100meg
wrdata loop_v.dat v(xo) v(gate)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 0.01 100meg
wrdata loop_i.dat i(vprobe)
.endc
.end
