sbgr vref at each of the 16 trim codes, stepped in one transient after one power-up
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/surroundings.inc
.include $ROOT/benches/trim_pins.inc

* Each code is held 22 us, because VREF comes within 1 uV of its final value 16.5 us after
* any code edge at tt, the edge from 0111 to 1000 included. Pins 0000 are held through the
* 60 us power-up.
.param power_up=60u hold=22u window=5u edge=1n
.csparam power_up={power_up} hold={hold} window={window}

vsup vs 0 pwl(0 0 1u 0 11u {vdd})
een enp 0 vdd 0 1

* trim register counting from pins 0000 to 1111, every changing bit on the same edge
vl3 l3 0 pulse(0 1 {power_up+7*hold} {edge} {edge} {8*hold-edge} {16*hold})
vl2 l2 0 pulse(0 1 {power_up+3*hold} {edge} {edge} {4*hold-edge} {8*hold})
vl1 l1 0 pulse(0 1 {power_up+hold} {edge} {edge} {2*hold-edge} {4*hold})
vl0 l0 0 pulse(0 1 {power_up} {edge} {edge} {hold-edge} {2*hold})
xpins vdd l3 l2 l1 l0 pin3 pin2 pin1 pin0 trim_pins

* the fixed pin drivers of surroundings.inc are left unconnected
xdut vdd 0 en pin3 pin2 pin1 pin0 vref ibias sbgr

.control
set num_threads=1
save v(vref)

* 200 ns steps give every code's VREF of 50 ns steps to 1 uV, in 57 % of the time
let stop = power_up + 15*hold
tran 200n $&stop

* pins p end their hold at power_up + p hold, and trim code c is pins c + 8
shell rm -f trim.dat
let pins = 0
while pins < 16
  let end = power_up + pins*hold
  let early = end - window
  meas tran vref_now find v(vref) at=$&end
  meas tran vref_early find v(vref) at=$&early
  let code = pins - 8
  echo "$&code $&vref_now $&vref_early" >> trim.dat
  let pins = pins + 1
end
.endc
.end
