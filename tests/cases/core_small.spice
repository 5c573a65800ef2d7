* small sbgr_core for the model bench's netlist reader: r1 5 units a side with the tap
* after 3, r0 2 units, r2 3 fixed then segments 2 1 1 1, two units in parallel on the a side,
* q1 2 units and q2 4, one pmos half a source, and an extractor's floating-net leak
.subckt sbgr_core vdd vss gate va vb ta tb vref ibias s3 s2 s1 s0
x1 va na1 vss rppd w=1u l=18u
x2 na1 na2 vss rppd w=1u l=18u
x3 na2 ta vss rppd w=1u l=18u
x4 ta na3 vss rppd w=1u l=18u
x5 na3 vss vss rppd w=1u l=18u
x6 vb nb1 vss rppd w=1u l=18u
x7 nb1 nb2 vss rppd w=1u l=18u
x8 nb2 tb vss rppd w=1u l=18u
x9 tb nb3 vss rppd w=1u l=18u
x10 nb3 vss vss rppd w=1u l=18u
x11 vb nr vss rppd w=1u l=18u
x12 nr vq2 vss rppd w=1u l=18u
x13 vref n1 vss rppd w=1u l=18u
x14 n1 n2 vss rppd w=1u l=18u
x15 n2 s3 vss rppd w=1u l=18u
x16 s3 n3 vss rppd w=1u l=18u
x17 n3 s2 vss rppd w=1u l=18u
x18 s2 s1 vss rppd w=1u l=18u
x19 s1 s0 vss rppd w=1u l=18u
x20 s0 vss vss rppd w=1u l=18u
x21 vss vss vss rppd w=1u l=18u
x22 na1 np vss rppd w=1u l=18u
x23 np na2 vss rppd w=1u l=18u
xq1 va va vss vss npn13g2 nx=1
xq2 va va vss vss npn13g2 nx=1
xq3 vq2 vq2 vss vss npn13g2 nx=1
xq4 vq2 vq2 vss vss npn13g2 nx=1
xq5 vq2 vq2 vss vss npn13g2 nx=1
xq6 vq2 vq2 vss vss npn13g2 nx=1
xqd vss vss vss vss npn13g2 nx=1
xm1 va gate vdd vdd sg13_lv_pmos w=3u l=12u
xm2 vb gate vdd vdd sg13_lv_pmos w=3u l=12u
xm3 vref gate vdd vdd sg13_lv_pmos w=3u l=12u
xm4 ibias gate vdd vdd sg13_lv_pmos
+ w=3u l=12u
c1 va vss 1f
Rfloat0 np 0 1e15
.ends sbgr_core
