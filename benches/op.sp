sbgr operating point after a 10 us supply ramp
.include $ROOT/circuits/sbgr.spice
.include $ROOT/circuits/sbgr_amp.spice
.include $ROOT/circuits/sbgr_start.spice
.include $ROOT/circuits/sbgr_out.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 pwl(0 0 1u 0 11u {vdd})
een enp 0 vdd 0 1
.control
set num_threads=1
save v(vref) i(vmirror) i(vsup)
* the start-up sets its own steps; the settled tail needs no forced ones
tran 50n 200u 0 1u
let last = length(time)-1
let vref_v = v(vref)[last]
let ibias_ua = i(vmirror)[last]*1e6
echo "vref_v = $&vref_v"
echo "ibias_ua = $&ibias_ua"
linearize i(vsup)
wrdata iq.dat i(vsup)
echo 150e-6 200e-6 > iq.window
.endc
.end
