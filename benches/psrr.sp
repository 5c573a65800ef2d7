sbgr supply rejection
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 dc {vdd} ac 1
een enp 0 vdd 0 1
.control
set num_threads=1

* a 300 us power-up stands behind newton, which can stall between the core's states
optran 1 1 1 100n 300u 20u
ac dec 20 100 1meg
wrdata psrr.dat v(vref) v(vdd)
.endc
.end
