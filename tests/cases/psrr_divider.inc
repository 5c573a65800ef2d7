* divider in place of sbgr, with the supply resistance and nodes of surroundings.inc
* vref/vdd = r_bottom / (r_bottom + r_top || c_top), 40 dB below its zero at 100 khz
.param vdd=1.2
rsup vs vdd 10
rtop vdd vref 99k
ctop vdd vref 16p
rbottom vref 0 1k
rload enp 0 1k
