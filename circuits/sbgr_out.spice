.subckt sbgr_out vdd vss en t3 t2 t1 t0 s3 s2 s1 s0

* every device is thick oxide. The lv devices leak about 0.5 nA/um at ff and 85 C
* with zero gate bias, so lv switches sized for the on-resistance would divert
* several nA from R2 and lv logic would draw a few nA from vdd.

* enable inverter
xmp_en en_n en vdd vdd sg13_hv_pmos w=0.3u l=0.45u   $ minimum, static logic
xmn_en en_n en vss vss sg13_hv_nmos w=0.3u l=0.45u   $ minimum, static logic

* gate drivers, nor of pin and en_n
xmp3a stack3 en_n vdd vdd sg13_hv_pmos w=0.3u l=0.45u   $ minimum, settles in well under 1 us
xmp3b gate3 t3 stack3 vdd sg13_hv_pmos w=0.3u l=0.45u
xmn3a gate3 t3 vss vss sg13_hv_nmos w=0.3u l=0.45u      $ minimum, light load on the pin
xmn3b gate3 en_n vss vss sg13_hv_nmos w=0.3u l=0.45u

xmp2a stack2 en_n vdd vdd sg13_hv_pmos w=0.3u l=0.45u
xmp2b gate2 t2 stack2 vdd sg13_hv_pmos w=0.3u l=0.45u
xmn2a gate2 t2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xmn2b gate2 en_n vss vss sg13_hv_nmos w=0.3u l=0.45u

xmp1a stack1 en_n vdd vdd sg13_hv_pmos w=0.3u l=0.45u
xmp1b gate1 t1 stack1 vdd sg13_hv_pmos w=0.3u l=0.45u
xmn1a gate1 t1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xmn1b gate1 en_n vss vss sg13_hv_nmos w=0.3u l=0.45u

xmp0a stack0 en_n vdd vdd sg13_hv_pmos w=0.3u l=0.45u
xmp0b gate0 t0 stack0 vdd sg13_hv_pmos w=0.3u l=0.45u
xmn0a gate0 t0 vss vss sg13_hv_nmos w=0.3u l=0.45u
xmn0b gate0 en_n vss vss sg13_hv_nmos w=0.3u l=0.45u

* segment switches
xms3 s3 gate3 s2 vss sg13_hv_nmos w=160u l=0.45u ng=16   $ about 40 ohm at ss -40 C, 10 um fingers
xms2 s2 gate2 s1 vss sg13_hv_nmos w=160u l=0.45u ng=16   $ equal widths give the least gate area per ohm
xms1 s1 gate1 s0 vss sg13_hv_nmos w=160u l=0.45u ng=16
xms0 s0 gate0 vss vss sg13_hv_nmos w=160u l=0.45u ng=16

* wire loads, estimated
cw_s3 s3 vss 10f
cw_s2 s2 vss 10f
cw_s1 s1 vss 10f
cw_s0 s0 vss 10f

.ends
