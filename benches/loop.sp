sbgr amplifier loop gain by double injection at the amplifier output
.include $ROOT/benches/surroundings.inc
vsup vs 0 dc {vdd} pwl(0 0 1u 0 21u {vdd})
een enp 0 vdd 0 1

* the four blocks wired as in sbgr, with the probe between the output stage and the gate net
xcore vdd 0 gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xamp vdd 0 en holdb ta tb gate xo sbgr_amp
xstart vdd 0 en vref gate holdb sbgr_start
xout vdd 0 en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out
vprobe gate xo dc 0 ac 1
iinj 0 xo dc 0 ac 0

.param ns_gate=0 ns_va=0 ns_vb=0 ns_ta=0 ns_tb=0 ns_vref=0 ns_ibias=0 ns_holdb=0 ns_o1=0 ns_d1=0 ns_f1=0 ns_f2=0 ns_tail=0 ns_nbias=0 ns_ncas=0 ns_sense=0 ns_vq2=0
.nodeset v(gate)={ns_gate} v(va)={ns_va} v(vb)={ns_vb} v(ta)={ns_ta} v(tb)={ns_tb} v(vref)={ns_vref}
.nodeset v(ibias)={ns_ibias} v(holdb)={ns_holdb} v(xamp.o1)={ns_o1} v(xamp.d1)={ns_d1} v(xamp.f1)={ns_f1} v(xamp.f2)={ns_f2}
.nodeset v(xamp.tail)={ns_tail} v(xamp.nbias)={ns_nbias} v(xamp.ncas)={ns_ncas} v(xstart.sense)={ns_sense} v(xcore.vq2)={ns_vq2}

.control
set num_threads=1

* settle by a 20 us power-up ramp, then start newton from its end state
* through nodesets, because newton alone lands on the zero-current state
save v(gate) v(va) v(vb) v(ta) v(tb) v(vref) v(ibias) v(holdb) v(xamp.o1) v(xamp.d1) v(xamp.f1) v(xamp.f2) v(xamp.tail) v(xamp.nbias) v(xamp.ncas) v(xstart.sense) v(xcore.vq2)
tran 100n 300u
let last = length(time) - 1
let state = v(gate)[last]
alterparam ns_gate = $&state
let state = v(va)[last]
alterparam ns_va = $&state
let state = v(vb)[last]
alterparam ns_vb = $&state
let state = v(ta)[last]
alterparam ns_ta = $&state
let state = v(tb)[last]
alterparam ns_tb = $&state
let state = v(vref)[last]
alterparam ns_vref = $&state
let state = v(ibias)[last]
alterparam ns_ibias = $&state
let state = v(holdb)[last]
alterparam ns_holdb = $&state
let state = v(xamp.o1)[last]
alterparam ns_o1 = $&state
let state = v(xamp.d1)[last]
alterparam ns_d1 = $&state
let state = v(xamp.f1)[last]
alterparam ns_f1 = $&state
let state = v(xamp.f2)[last]
alterparam ns_f2 = $&state
let state = v(xamp.tail)[last]
alterparam ns_tail = $&state
let state = v(xamp.nbias)[last]
alterparam ns_nbias = $&state
let state = v(xamp.ncas)[last]
alterparam ns_ncas = $&state
let state = v(xstart.sense)[last]
alterparam ns_sense = $&state
let state = v(xcore.vq2)[last]
alterparam ns_vq2 = $&state
let state = v(vref)[last]
set vref_tran = "$&state"
reset
destroy all

op
let vref_op = v(vref)
let shift_uv = (vref_op - $vref_tran) * 1e6
echo "vref_op_v = $&vref_op"
echo "op_shift_uv = $&shift_uv"
ac dec 20 0.01 100meg
wrdata loop_v.dat v(xo) v(gate)
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 0.01 100meg
wrdata loop_i.dat i(vprobe)
.endc
.end
