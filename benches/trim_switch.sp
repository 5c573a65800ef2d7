trim switches of sbgr_out across the R2 segments

.param pin3=0 pin2=0 pin1=0 pin0=0

vdd vdd 0 {vdd}
vss vss 0 0

* enable and trim pins
ven en_drive 0 {vdd}
ren en_drive en 1k
vt3 t3_drive 0 {vdd*pin3}
rt3 t3_drive t3 1k
vt2 t2_drive 0 {vdd*pin2}
rt2 t2_drive t2 1k
vt1 t1_drive 0 {vdd*pin1}
rt1 t1_drive t1 1k
vt0 t0_drive 0 {vdd*pin0}
rt0 t0_drive t0 1k

xout vdd vss en t3 t2 t1 t0 s3 s2 s1 s0 sbgr_out

* core current into R2
iref 0 vref 1u

* fixed 117 units
xf1 vref f1 vss rppd w=1u l=18u
xf2 f1 f2 vss rppd w=1u l=18u
xf3 f2 f3 vss rppd w=1u l=18u
xf4 f3 f4 vss rppd w=1u l=18u
xf5 f4 f5 vss rppd w=1u l=18u
xf6 f5 f6 vss rppd w=1u l=18u
xf7 f6 f7 vss rppd w=1u l=18u
xf8 f7 f8 vss rppd w=1u l=18u
xf9 f8 f9 vss rppd w=1u l=18u
xf10 f9 f10 vss rppd w=1u l=18u
xf11 f10 f11 vss rppd w=1u l=18u
xf12 f11 f12 vss rppd w=1u l=18u
xf13 f12 f13 vss rppd w=1u l=18u
xf14 f13 f14 vss rppd w=1u l=18u
xf15 f14 f15 vss rppd w=1u l=18u
xf16 f15 f16 vss rppd w=1u l=18u
xf17 f16 f17 vss rppd w=1u l=18u
xf18 f17 f18 vss rppd w=1u l=18u
xf19 f18 f19 vss rppd w=1u l=18u
xf20 f19 f20 vss rppd w=1u l=18u
xf21 f20 f21 vss rppd w=1u l=18u
xf22 f21 f22 vss rppd w=1u l=18u
xf23 f22 f23 vss rppd w=1u l=18u
xf24 f23 f24 vss rppd w=1u l=18u
xf25 f24 f25 vss rppd w=1u l=18u
xf26 f25 f26 vss rppd w=1u l=18u
xf27 f26 f27 vss rppd w=1u l=18u
xf28 f27 f28 vss rppd w=1u l=18u
xf29 f28 f29 vss rppd w=1u l=18u
xf30 f29 f30 vss rppd w=1u l=18u
xf31 f30 f31 vss rppd w=1u l=18u
xf32 f31 f32 vss rppd w=1u l=18u
xf33 f32 f33 vss rppd w=1u l=18u
xf34 f33 f34 vss rppd w=1u l=18u
xf35 f34 f35 vss rppd w=1u l=18u
xf36 f35 f36 vss rppd w=1u l=18u
xf37 f36 f37 vss rppd w=1u l=18u
xf38 f37 f38 vss rppd w=1u l=18u
xf39 f38 f39 vss rppd w=1u l=18u
xf40 f39 f40 vss rppd w=1u l=18u
xf41 f40 f41 vss rppd w=1u l=18u
xf42 f41 f42 vss rppd w=1u l=18u
xf43 f42 f43 vss rppd w=1u l=18u
xf44 f43 f44 vss rppd w=1u l=18u
xf45 f44 f45 vss rppd w=1u l=18u
xf46 f45 f46 vss rppd w=1u l=18u
xf47 f46 f47 vss rppd w=1u l=18u
xf48 f47 f48 vss rppd w=1u l=18u
xf49 f48 f49 vss rppd w=1u l=18u
xf50 f49 f50 vss rppd w=1u l=18u
xf51 f50 f51 vss rppd w=1u l=18u
xf52 f51 f52 vss rppd w=1u l=18u
xf53 f52 f53 vss rppd w=1u l=18u
xf54 f53 f54 vss rppd w=1u l=18u
xf55 f54 f55 vss rppd w=1u l=18u
xf56 f55 f56 vss rppd w=1u l=18u
xf57 f56 f57 vss rppd w=1u l=18u
xf58 f57 f58 vss rppd w=1u l=18u
xf59 f58 f59 vss rppd w=1u l=18u
xf60 f59 f60 vss rppd w=1u l=18u
xf61 f60 f61 vss rppd w=1u l=18u
xf62 f61 f62 vss rppd w=1u l=18u
xf63 f62 f63 vss rppd w=1u l=18u
xf64 f63 f64 vss rppd w=1u l=18u
xf65 f64 f65 vss rppd w=1u l=18u
xf66 f65 f66 vss rppd w=1u l=18u
xf67 f66 f67 vss rppd w=1u l=18u
xf68 f67 f68 vss rppd w=1u l=18u
xf69 f68 f69 vss rppd w=1u l=18u
xf70 f69 f70 vss rppd w=1u l=18u
xf71 f70 f71 vss rppd w=1u l=18u
xf72 f71 f72 vss rppd w=1u l=18u
xf73 f72 f73 vss rppd w=1u l=18u
xf74 f73 f74 vss rppd w=1u l=18u
xf75 f74 f75 vss rppd w=1u l=18u
xf76 f75 f76 vss rppd w=1u l=18u
xf77 f76 f77 vss rppd w=1u l=18u
xf78 f77 f78 vss rppd w=1u l=18u
xf79 f78 f79 vss rppd w=1u l=18u
xf80 f79 f80 vss rppd w=1u l=18u
xf81 f80 f81 vss rppd w=1u l=18u
xf82 f81 f82 vss rppd w=1u l=18u
xf83 f82 f83 vss rppd w=1u l=18u
xf84 f83 f84 vss rppd w=1u l=18u
xf85 f84 f85 vss rppd w=1u l=18u
xf86 f85 f86 vss rppd w=1u l=18u
xf87 f86 f87 vss rppd w=1u l=18u
xf88 f87 f88 vss rppd w=1u l=18u
xf89 f88 f89 vss rppd w=1u l=18u
xf90 f89 f90 vss rppd w=1u l=18u
xf91 f90 f91 vss rppd w=1u l=18u
xf92 f91 f92 vss rppd w=1u l=18u
xf93 f92 f93 vss rppd w=1u l=18u
xf94 f93 f94 vss rppd w=1u l=18u
xf95 f94 f95 vss rppd w=1u l=18u
xf96 f95 f96 vss rppd w=1u l=18u
xf97 f96 f97 vss rppd w=1u l=18u
xf98 f97 f98 vss rppd w=1u l=18u
xf99 f98 f99 vss rppd w=1u l=18u
xf100 f99 f100 vss rppd w=1u l=18u
xf101 f100 f101 vss rppd w=1u l=18u
xf102 f101 f102 vss rppd w=1u l=18u
xf103 f102 f103 vss rppd w=1u l=18u
xf104 f103 f104 vss rppd w=1u l=18u
xf105 f104 f105 vss rppd w=1u l=18u
xf106 f105 f106 vss rppd w=1u l=18u
xf107 f106 f107 vss rppd w=1u l=18u
xf108 f107 f108 vss rppd w=1u l=18u
xf109 f108 f109 vss rppd w=1u l=18u
xf110 f109 f110 vss rppd w=1u l=18u
xf111 f110 f111 vss rppd w=1u l=18u
xf112 f111 f112 vss rppd w=1u l=18u
xf113 f112 f113 vss rppd w=1u l=18u
xf114 f113 f114 vss rppd w=1u l=18u
xf115 f114 f115 vss rppd w=1u l=18u
xf116 f115 f116 vss rppd w=1u l=18u
xf117 f116 fixed vss rppd w=1u l=18u
vfixed fixed s3 0

* trim segments of 8, 4, 2 and 1 units
vseg3 s3 a3_0 0
x3_1 a3_0 a3_1 vss rppd w=1u l=18u
x3_2 a3_1 a3_2 vss rppd w=1u l=18u
x3_3 a3_2 a3_3 vss rppd w=1u l=18u
x3_4 a3_3 a3_4 vss rppd w=1u l=18u
x3_5 a3_4 a3_5 vss rppd w=1u l=18u
x3_6 a3_5 a3_6 vss rppd w=1u l=18u
x3_7 a3_6 a3_7 vss rppd w=1u l=18u
x3_8 a3_7 s2 vss rppd w=1u l=18u

vseg2 s2 a2_0 0
x2_1 a2_0 a2_1 vss rppd w=1u l=18u
x2_2 a2_1 a2_2 vss rppd w=1u l=18u
x2_3 a2_2 a2_3 vss rppd w=1u l=18u
x2_4 a2_3 s1 vss rppd w=1u l=18u

vseg1 s1 a1_0 0
x1_1 a1_0 a1_1 vss rppd w=1u l=18u
x1_2 a1_1 s0 vss rppd w=1u l=18u

vseg0 s0 a0_0 0
x0_1 a0_0 vss vss rppd w=1u l=18u

.control
set num_threads=1

* figures are printed only after every operating point has passed its
* checks, because a failed op leaves empty vectors and old variables behind.
set valid = 0

* pins 0000, every segment shorted
op
let chain = i(vfixed)
let ron = (v(s3)-v(s2))/(chain-i(vseg3)) + (v(s2)-v(s1))/(chain-i(vseg2)) + (v(s1)-v(s0))/(chain-i(vseg1)) + (v(s0)-v(vss))/(chain-i(vseg0))
let idd = -i(vdd)*1e9
if length(chain) > 0
  if chain > 0.99u and chain < 1.01u and ron > 1 and ron < 10k and idd > -1 and idd < 100k
    set valid = 1
    set ron_text = "$&ron"
    set idd_text = "$&idd"
  end
end
if $valid = 0
  echo "pins 0000 failed"
  quit 1
end

* pins 1111, every segment in series
set valid = 0
alterparam pin3=1
alterparam pin2=1
alterparam pin1=1
alterparam pin0=1
reset
op
let chain = i(vfixed)
let r2_1111 = (v(vref)-v(vss))/chain
let units = (v(s3)-v(vss))/(v(vref)-v(s3))*117
if length(chain) > 0
  if chain > 0.99u and chain < 1.01u and units > 14.5 and units < 15.5
    set valid = 1
    set r2_1111_text = "$&r2_1111"
  end
end
if $valid = 0
  echo "pins 1111 failed"
  quit 1
end

* pins 1000, trim code 0
set valid = 0
alterparam pin2=0
alterparam pin1=0
alterparam pin0=0
reset
op
let chain = i(vfixed)
let r2_1000 = (v(vref)-v(vss))/chain
let ratio = (r2_1000/125)/($r2_1111_text/132)
let units = (v(s3)-v(vss))/(v(vref)-v(s3))*117
if length(chain) > 0
  if chain > 0.99u and chain < 1.01u and units > 7.9 and units < 8.1 and ratio > 0.9 and ratio < 1.1
    set valid = 1
    set ratio_text = "$&ratio"
  end
end
if $valid = 0
  echo "pins 1000 failed"
  quit 1
end

echo "ron_ohm = $ron_text"
echo "ratio_1000 = $ratio_text"
echo "idd_na = $idd_text"
.endc

.end
