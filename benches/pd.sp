sbgr supply current with en low
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 {vdd}
ven enp 0 0
.control
set num_threads=1
save i(vsup)
tran 100n 50u 0 1u
linearize i(vsup)
wrdata iq.dat i(vsup)
echo 30e-6 50e-6 > iq.window
.endc
.end
