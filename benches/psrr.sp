sbgr supply rejection at 10 khz, from a transient with a tone on the supply
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
.param tone=10m tone_start=100u

* the tone rides on the corner supply after a 10 us ramp and 90 us of settling
vsup vs ripple pwl(0 0 1u 0 11u {vdd})
vtone ripple 0 sin(0 {tone} 10k {tone_start})
een enp 0 vdd 0 1

.control
set num_threads=1

* no small-signal analysis, because newton on the extracted core can land on
* nan in the bipolars' thermal nodes even when seeded from the running state.
* 0.25 us steps give the rejection of 25 to 100 ns steps within 0.01 dB, and the
* start-up then takes most of the run.
save v(vdd) v(vref)
tran 0.25u 400u 0 0.25u
linearize v(vdd) v(vref)
wrdata psrr.dat v(vdd) v(vref)
echo 200e-6 400e-6 > psrr.window
.endc
.end
