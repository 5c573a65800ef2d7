sbgr amplifier loop gain by double injection at the amplifier output
.include $ROOT/benches/surroundings.inc
.include $ROOT/benches/tones.inc
vsup vs 0 pwl(0 0 1u 0 21u {vdd})
een enp 0 vdd 0 1

* the four blocks wired as in sbgr, with the probe between the output stage and the gate net
xcore vdd 0 gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xamp vdd 0 en holdb ta tb gate xo sbgr_amp
xstart vdd 0 en gate holdb sbgr_start
xout vdd 0 en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out

* 1 mv tones in series with the gate net, then 1 na tones into the output node
vprobe gate xm dc 0
bprobe xm xo v = 1m*bursts(v1, v2, v3, v4, v5, v6, v7)
binject 0 xn i = 1n*bursts(i1, i2, i3, i4, i5, i6, i7)
vsense xn xo dc 0

.control
set num_threads=1
shell rm -f loop_phase.tones

* tones in a transient rather than an ac analysis, because newton on the extracted core
* lands on nan in the bipolars' thermal nodes at some corners even from a settled seed.
* Tones up to 350 khz take 50 ns steps: at 60 ns the integration's frequency error
* moves a crossing near 100 khz by more than the fit resolves.
save v(xo) v(gate) i(vprobe) i(vsense)
let stop = tone_end + 1u
tran 50n $&stop 0 50n
linearize v(xo) v(gate) i(vprobe) i(vsense)
wrdata loop_phase.dat v(xo) v(gate) i(vprobe) i(vsense)
echo "$&f1 $&v1 $&i1" >> loop_phase.tones
echo "$&f2 $&v2 $&i2" >> loop_phase.tones
echo "$&f3 $&v3 $&i3" >> loop_phase.tones
echo "$&f4 $&v4 $&i4" >> loop_phase.tones
echo "$&f5 $&v5 $&i5" >> loop_phase.tones
echo "$&f6 $&v6 $&i6" >> loop_phase.tones
echo "$&f7 $&v7 $&i7" >> loop_phase.tones
.endc
.end
