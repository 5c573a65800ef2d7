sbgr vref at the temperature ends and at 27 c, for the mismatch decomposition
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 pwl(0 0 1u 0 11u {vdd})
een enp 0 vdd 0 1
.control
set num_threads=1

* each temperature is its own power-up, as in the drift testbench
foreach temperature -40 27 85
  option temp = $temperature
  save v(vref)
  tran 50n 80u
  meas tran vref_now find v(vref) at=80u
  set vref_$temperature = "$&vref_now"
  destroy all
end
let slope_uv_k = ($vref_85 - $vref_-40) / 125 * 1e6
echo "vref_v = $vref_27"
echo "slope_uv_k = $&slope_uv_k"
.endc
.end
