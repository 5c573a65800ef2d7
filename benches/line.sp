sbgr vref over the supply range
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc

* power-up to the corner's supply, then 1.08 v and 20 mv steps held 40 us each up to 1.32 v
vsup vs 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd} 61u 1.08 100u 1.08 101u 1.10 140u 1.10 141u 1.12 180u 1.12 181u 1.14 220u 1.14 221u 1.16 260u 1.16 261u 1.18 300u 1.18 301u 1.20 340u 1.20 341u 1.22 380u 1.22 381u 1.24 420u 1.24 421u 1.26 460u 1.26 461u 1.28 500u 1.28 501u 1.30 540u 1.30 541u 1.32)
vlevel level 0 {vdd}
een enp 0 vdd 0 1
.control
set num_threads=1
save v(vref) v(level)
* each level is read settled, so steps grow to 1 us between the edges
tran 50n 581u 0 1u
shell rm -f line.dat
meas tran vref_now find v(vref) at=59u
let level_now = v(level)[0]
echo "$&level_now $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=99u
echo "1.08 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=139u
echo "1.10 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=179u
echo "1.12 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=219u
echo "1.14 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=259u
echo "1.16 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=299u
echo "1.18 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=339u
echo "1.20 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=379u
echo "1.22 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=419u
echo "1.24 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=459u
echo "1.26 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=499u
echo "1.28 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=539u
echo "1.30 $&vref_now" >> line.dat
meas tran vref_now find v(vref) at=579u
echo "1.32 $&vref_now" >> line.dat
.endc
.end
