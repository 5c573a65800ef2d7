two-stage transconductance loop for the loop-gain measurement
* stage 1 senses xi, stage 2 drives xo with the sign that closes negative feedback
* T = gm1 r1 gm2 (ro || ri) / ((1 + s r1 c1) (1 + s (ro || ri) (co + ci)))
.include TONES
g1 n1 0 xi 0 100u
r1 n1 0 1meg
c1 n1 0 1.6n
g2 0 xo n1 0 1m
ro xo 0 20k
co xo 0 40p

* probe, with finite impedance on both sides
vprobe xi xm dc 0
bprobe xm xo v = 1m*bursts(v1, v2, v3, v4, v5, v6, v7)
binject 0 xn i = 1u*bursts(i1, i2, i3, i4, i5, i6, i7)
vsense xn xo dc 0
ri xi 0 50k
ci xi 0 6p

.control
set num_threads=1
let stop = tone_end + 1u
tran 20n $&stop 0 20n
linearize v(xo) v(xi) i(vprobe) i(vsense)
wrdata loop_phase.dat v(xo) v(xi) i(vprobe) i(vsense)
shell rm -f loop_phase.tones
echo "$&f1 $&v1 $&i1" >> loop_phase.tones
echo "$&f2 $&v2 $&i2" >> loop_phase.tones
echo "$&f3 $&v3 $&i3" >> loop_phase.tones
echo "$&f4 $&v4 $&i4" >> loop_phase.tones
echo "$&f5 $&v5 $&i5" >> loop_phase.tones
echo "$&f6 $&v6 $&i6" >> loop_phase.tones
echo "$&f7 $&v7 $&i7" >> loop_phase.tones
.endc
.end
