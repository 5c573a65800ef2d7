two-stage transconductance loop for the loop-gain measurement
* stage 1 senses xi, stage 2 drives xo with the sign that closes negative feedback
* T = gm1 r1 gm2 (ro || ri) / ((1 + s r1 c1) (1 + s (ro || ri) (co + ci)))
g1 n1 0 xi 0 100u
r1 n1 0 1meg
c1 n1 0 160p
g2 0 xo n1 0 1m
ro xo 0 20k
co xo 0 10p

* probe, with finite impedance on both sides
vprobe xi xo dc 0 ac 1
iinj 0 xo dc 0 ac 0
ri xi 0 50k
ci xi 0 6p

.control
set num_threads=1
ac dec 100 1 100meg
wrdata loop_v.dat v(xo) v(xi)

alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 1 100meg
wrdata loop_i.dat i(vprobe)
.endc
.end
