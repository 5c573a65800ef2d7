sbgr supply rejection from 3 khz to 1 mhz, from transients with tone bursts on the supply
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc

* 10 mv bursts in two groups, the three low tones after 100 us of settling and the three
* high ones after 40 us, when the start-up at tt has ended. Each burst settles for whole
* half periods and is then fitted over whole periods, so it starts and ends at zero phase
* and no waveform steps. A high burst needs 10 to 15 us to settle, set by the loop rather
* than by the tone's period.
.param tone=10m group=1
.param f1=3k f2=10k f3=30k f4=100k f5=300k f6=1meg
.param settle1=1 settle2=1 settle3=2 settle4=3 settle5=6 settle6=20
.param periods1=2 periods2=2 periods3=2 periods4=2 periods5=3 periods6=3
.param s1=100u w1={s1+settle1/(2*f1)} e1={w1+periods1/f1}
.param s2={e1} w2={s2+settle2/(2*f2)} e2={w2+periods2/f2}
.param s3={e2} w3={s3+settle3/(2*f3)} e3={w3+periods3/f3}
.param s4=40u w4={s4+settle4/(2*f4)} e4={w4+periods4/f4}
.param s5={e4} w5={s5+settle5/(2*f5)} e5={w5+periods5/f5}
.param s6={e5} w6={s6+settle6/(2*f6)} e6={w6+periods6/f6}
.func burst(start, end, frequency) {u(time-start)*u(end-time)*sin(2*pi*frequency*(time-start))}
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6}
.csparam w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6}
.csparam periods1={periods1} periods2={periods2} periods3={periods3}
.csparam periods4={periods4} periods5={periods5} periods6={periods6}
.csparam e3={e3} e6={e6}

vsup vs low pwl(0 0 1u 0 11u {vdd})
blow low high v = {tone*(2-group)}*(burst(s1, e1, f1)+burst(s2, e2, f2)+burst(s3, e3, f3))
bhigh high 0 v = {tone*(group-1)}*(burst(s4, e4, f4)+burst(s5, e5, f5)+burst(s6, e6, f6))
een enp 0 vdd 0 1

.control
set num_threads=1
shell rm -f psrr_low.tones psrr_high.tones

* low tones, 0.5 us steps
save v(vdd) v(vref)
let stop = e3 + 1u
tran 0.5u $&stop
linearize v(vdd) v(vref)
wrdata psrr_low.dat v(vdd) v(vref)
echo "$&f1 $&w1 $&periods1" >> psrr_low.tones
echo "$&f2 $&w2 $&periods2" >> psrr_low.tones
echo "$&f3 $&w3 $&periods3" >> psrr_low.tones
destroy all

* high tones, 20 ns steps, which the low group cannot afford over its 1.2 ms
alterparam group=2
reset
save v(vdd) v(vref)
let stop = e6 + 1u
tran 20n $&stop
linearize v(vdd) v(vref)
wrdata psrr_high.dat v(vdd) v(vref)
echo "$&f4 $&w4 $&periods4" >> psrr_high.tones
echo "$&f5 $&w5 $&periods5" >> psrr_high.tones
echo "$&f6 $&w6 $&periods6" >> psrr_high.tones
.endc
.end
