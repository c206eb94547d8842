acarect common-mode sensitivity
.include benches/surroundings.inc
.include benches/nominal.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 0.05
vpd pd_src 0 0

.control
save i(vload)
* 25 mV steps: every point needs gmin stepping for its operating point; in 10 mV steps the
* figure read 0.147 % at +50 mV and tt
dc vcm 0.85 1.0 0.025
meas dc iload_max max i(vload)
meas dc iload_min min i(vload)
meas dc iload_avg avg i(vload)
let change_pct = (iload_max - iload_min) / abs(iload_avg) * 100
print change_pct

alter vid dc = -0.05
dc vcm 0.85 1.0 0.025
meas dc iload_max max i(vload)
meas dc iload_min min i(vload)
meas dc iload_avg avg i(vload)
let change_pct = (iload_max - iload_min) / abs(iload_avg) * 100
print change_pct
.endc
.end
