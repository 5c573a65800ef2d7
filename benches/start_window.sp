starter release window
vdd vdd 0 {vdd}
vss vss 0 0
vin vref 0 0
vgate gate 0 0.6
ven enable 0 {vdd}
ren enable en 1k
xstart vdd vss en vref gate holdb sbgr_start

.control
set num_threads=1

* vref sweep, enabled
* The two measures print release_v and trip_v themselves. Both start at -1,
* because a failed measure leaves its vector as it was.
dc vin 0 0.7 0.001
let inject = -i(vgate)
let half = v(vdd)[0] / 2
let release_v = -1
let trip_v = -1
meas dc release_v when inject=1e-8 fall=last
meas dc trip_v when v(xstart.sense)=$&half fall=1
if release_v <= 0
  echo "no release found"
  quit 1
end
if trip_v <= 0
  echo "no trip found"
  quit 1
end
let inject_ua = inject[0] * 1e6
echo "inject_ua = $&inject_ua"

* released, vref at 0.6 V
alter vin dc=0.6
op
let idd_on_ua = -i(vdd) * 1e6
echo "idd_on_ua = $&idd_on_ua"

* disabled, vref at zero
alter ven dc=0
alter vin dc=0
op
let idd_off_na = -i(vdd) * 1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
