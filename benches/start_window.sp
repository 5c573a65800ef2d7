starter release window against the core current
.include $ROOT/benches/surroundings.inc
vsup vs 0 {vdd}
ven enp 0 pwl(0 0 20u 0 21u {vdd})

* the core's gate net held by a source and lowered slowly, so VREF follows the core current
* without lag while the starter decides when to let go. It starts 0.2 V below vdd rather than
* at vdd, because with the bipolars at exactly zero current at -40 C the en edge stalls their
* thermal nodes (timestep too small at sf and at ff with bcs passives).
vgate gate 0 pwl(0 {vdd-0.2} 30u {vdd-0.2} 230u {vdd-0.9})
xcore vdd 0 gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xout vdd 0 en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out

* the starter on its own supply branch, loaded by the amplifier's hold input
vstarter vdd vdds 0
xstart vdds 0 en gate holdb sbgr_start
choldb holdb 0 10f

.control
set num_threads=1
save v(vref) v(vdd) v(xstart.drive) i(vstarter) i(vgate)
* Forced 100 ns steps: with steps of up to 1 us a core npn stopped with a timestep too small
* at 22 us at ss and at ff with bcs passives, 85 C.
tran 100n 230u

* A failed measure keeps its old value, so every raw value starts at -1 and is checked.
* The raw values are in A and V; only the scaled figures below are echoed as figures.
let half = v(vdd)[0] / 2
let off_raw = -1
let inject_raw = 1
let release_raw = -1
let on_raw = -1

* en low, core nearly off
meas tran off_raw find i(vstarter) at=15u

* en high, core current still a few nA, so the injector runs at full strength
meas tran inject_raw find i(vgate) at=40u

* the injector lets go when drive falls for the last time
meas tran release_raw find v(vref) when v(xstart.drive)=$&half fall=last

* released, at the running point
meas tran on_raw find i(vstarter) when v(vref)=0.6 rise=1

if off_raw = -1 | inject_raw = 1 | release_raw <= 0 | on_raw = -1
  echo "a starter figure was not measured"
  quit 1
end
let idd_off_na = off_raw * 1e9
let inject_ua = -inject_raw * 1e6
let idd_on_ua = on_raw * 1e6
let release_v = release_raw
echo "release_v = $&release_v"
echo "inject_ua = $&inject_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
.endc
.end
