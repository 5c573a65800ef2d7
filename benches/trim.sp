sbgr vref at each of the 16 trim codes
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 pwl(0 0 1u 0 11u {vdd})
een enp 0 vdd 0 1
.control
set num_threads=1

* each code is its own power-up, as in the drift testbench. The code parameter of
* surroundings.inc is the pin value, so trim code c is pins c + 8.
shell rm -f trim.dat
foreach pins 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $pins
  reset
  save v(vref)

  * 200 ns steps give the VREF of 50 ns steps to 1 uV at codes -8 and +7, in half the time
  tran 200n 60u
  meas tran vref_early find v(vref) at=50u
  meas tran vref_now find v(vref) at=60u
  let trim_code = $pins - 8
  echo "$&trim_code $&vref_now $&vref_early" >> trim.dat
  destroy all
end
.endc
.end
