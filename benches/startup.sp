acarect start-up from a supply ramp
.include benches/surroundings.inc
.include benches/nominal.inc

vsup vdd 0 pwl(0 0 5u {vdd})
vcm cm 0 {vcm}
vid vid 0 0.1
vpd pd_src 0 0

.control
save i(vload)
tran 10n 60u
let iout = -i(vload)

* least output from the start of the ramp on: the output must never source
meas tran startup_min_a min iout from=0 to=60u
let startup_min_na = startup_min_a * 1e9
print startup_min_na

set wr_singlescale
set wr_vecnames
wrdata settle.dat iout
.endc
.end
