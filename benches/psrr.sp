sbgr supply rejection
.include $ROOT/circuits/sbgr.spice
.include $ROOT/benches/fixture.inc
vsup vs 0 dc {vdd} ac 1 pwl(0 0 1u 0 21u {vdd})
een enp 0 vdd 0 1

.param ns_gate=0 ns_va=0 ns_vb=0 ns_ta=0 ns_tb=0 ns_vref=0 ns_ibias=0 ns_holdb=0 ns_o1=0 ns_d1=0 ns_f1=0 ns_f2=0 ns_tail=0 ns_nbias=0 ns_ncas=0 ns_sense=0
.nodeset v(xdut.gate)={ns_gate} v(xdut.va)={ns_va} v(xdut.vb)={ns_vb} v(xdut.ta)={ns_ta} v(xdut.tb)={ns_tb} v(vref)={ns_vref}
.nodeset v(ibias)={ns_ibias} v(xdut.holdb)={ns_holdb} v(xdut.xamp.o1)={ns_o1} v(xdut.xamp.d1)={ns_d1} v(xdut.xamp.f1)={ns_f1} v(xdut.xamp.f2)={ns_f2}
.nodeset v(xdut.xamp.tail)={ns_tail} v(xdut.xamp.nbias)={ns_nbias} v(xdut.xamp.ncas)={ns_ncas} v(xdut.xstart.sense)={ns_sense}

.control
set num_threads=1

* settle by a 20 us power-up ramp, then start newton from its end state
* through nodesets, because newton alone lands on the zero-current state
save v(xdut.gate) v(xdut.va) v(xdut.vb) v(xdut.ta) v(xdut.tb) v(vref) v(ibias) v(xdut.holdb) v(xdut.xamp.o1) v(xdut.xamp.d1) v(xdut.xamp.f1) v(xdut.xamp.f2) v(xdut.xamp.tail) v(xdut.xamp.nbias) v(xdut.xamp.ncas) v(xdut.xstart.sense)
tran 100n 300u
let last = length(time) - 1
let state = v(xdut.gate)[last]
alterparam ns_gate = $&state
let state = v(xdut.va)[last]
alterparam ns_va = $&state
let state = v(xdut.vb)[last]
alterparam ns_vb = $&state
let state = v(xdut.ta)[last]
alterparam ns_ta = $&state
let state = v(xdut.tb)[last]
alterparam ns_tb = $&state
let state = v(vref)[last]
alterparam ns_vref = $&state
let state = v(ibias)[last]
alterparam ns_ibias = $&state
let state = v(xdut.holdb)[last]
alterparam ns_holdb = $&state
let state = v(xdut.xamp.o1)[last]
alterparam ns_o1 = $&state
let state = v(xdut.xamp.d1)[last]
alterparam ns_d1 = $&state
let state = v(xdut.xamp.f1)[last]
alterparam ns_f1 = $&state
let state = v(xdut.xamp.f2)[last]
alterparam ns_f2 = $&state
let state = v(xdut.xamp.tail)[last]
alterparam ns_tail = $&state
let state = v(xdut.xamp.nbias)[last]
alterparam ns_nbias = $&state
let state = v(xdut.xamp.ncas)[last]
alterparam ns_ncas = $&state
let state = v(xdut.xstart.sense)[last]
alterparam ns_sense = $&state
let state = v(vref)[last]
set vref_tran = "$&state"
reset
destroy all

op
let vref_op = v(vref)
let shift_uv = (vref_op - $vref_tran) * 1e6
echo "vref_op_v = $&vref_op"
echo "op_shift_uv = $&shift_uv"
ac dec 20 100 1meg
wrdata psrr.dat v(vref) v(vdd)
.endc
.end
