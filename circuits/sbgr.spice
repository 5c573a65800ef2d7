.subckt sbgr vdd vss en t3 t2 t1 t0 vref ibias
xcore vdd vss gate va vb ta tb vref ibias s3 s2 s1 s0 sbgr_core
xamp vdd vss en holdb ta tb gate gate sbgr_amp
xstart vdd vss en gate holdb sbgr_start
xout vdd vss en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out
.ends sbgr
