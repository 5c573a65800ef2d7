* trim pins from the trim register
* The register's bits come in on l3..l0 as 0 or 1 V and are scaled by vdd here, so the
* pins follow the supply during power-up as the register's own logic would.
.subckt trim_pins vdd l3 l2 l1 l0 t3 t2 t1 t0
bt3 tp3 0 v=v(vdd)*v(l3)
bt2 tp2 0 v=v(vdd)*v(l2)
bt1 tp1 0 v=v(vdd)*v(l1)
bt0 tp0 0 v=v(vdd)*v(l0)
rt3 tp3 t3 1k
rt2 tp2 t2 1k
rt1 tp1 t1 1k
rt0 tp0 t0 1k
.ends trim_pins
