* sbgr under test in its surroundings
.include $ROOT/benches/surroundings.inc
xdut vdd 0 en t3 t2 t1 t0 vref ibias sbgr
