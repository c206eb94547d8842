acarect mean output for a 1 kHz sine
.include benches/surroundings.inc
.include benches/nominal.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 sin(0 0.1 1k)
vpd pd_src 0 0

.control
save i(vload)
tran 50n 1.5m 0 50n
meas tran iload_mean avg i(vload) from=0.5m to=1.5m
let mean_ua = -iload_mean * 1e6
print mean_ua
.endc
.end
