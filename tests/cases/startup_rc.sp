rc step for the start-up measurement
* tau = 10 us, so the output settles to 1 % at t0 + 46.05 us
* after the step rb carries exactly 1 uA into vmirror, as the bias output does
vin in 0 pwl(0 0 5u 0 5.001u 0.6)
r1 in vref 10k
c1 vref 0 1n
rb in ibias 600k
vmirror ibias 0 0
.control
set num_threads=1
save v(vref) i(vmirror)
tran 0.1u 200u 0 0.1u
wrdata startup.dat v(vref) i(vmirror)
let t0 = 5e-6
echo $&t0 > startup.t0
.endc
.end
