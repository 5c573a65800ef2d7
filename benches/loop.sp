sbgr amplifier loop gain by double injection at the amplifier output
.param code=8
vsup vs 0 {vdd}
rsup vs vdd 10
een enp 0 vdd 0 1
ren enp en 1k

* the four blocks wired as in sbgr, with the probe between the output stage and the gate net
xcore vdd 0 gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xamp vdd 0 en holdb ta tb gate xo sbgr_amp
xstart vdd 0 en vref gate holdb sbgr_start
xout vdd 0 en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out
vprobe gate xo dc 0 ac 1
iinj 0 xo dc 0 ac 0

et3 tp3 0 vdd 0 {floor(code/8)}
et2 tp2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 tp1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 tp0 0 vdd 0 {code-2*floor(code/2)}
rt3 tp3 t3 1k
rt2 tp2 t2 1k
rt1 tp1 t1 1k
rt0 tp0 t0 1k
cload vref 0 2p
xbuffer vdd vref vdd vdd sg13_lv_pmos w=4u l=1u
xmirror ibias ibias 0 0 sg13_lv_nmos w=2u l=10u

.control
set num_threads=1

* a 300 us power-up stands behind newton, which can stall between the core's states
optran 1 1 1 100n 300u 20u
ac dec 20 0.01 100meg
wrdata loop_v.dat v(xo) v(gate)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 0.01 100meg
wrdata loop_i.dat i(vprobe)
.endc
.end
