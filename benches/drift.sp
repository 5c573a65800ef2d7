sbgr vref and ibias over temperature at a fixed supply
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 pwl(0 0 1u 0 11u {vdd})
een enp 0 vdd 0 1
.control
set num_threads=1

* each temperature is its own power-up, because a dc sweep of temperature walks the
* core onto a false branch a few mV off and newton alone can stall between its states
shell rm -f drift.dat
foreach temperature -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 85
  option temp = $temperature
  save v(vref) i(vmirror)
  tran 50n 60u
  meas tran vref_now find v(vref) at=60u
  meas tran ibias_now find i(vmirror) at=60u
  echo "$temperature $&vref_now $temperature $&ibias_now" >> drift.dat
  destroy all
end
.endc
.end
