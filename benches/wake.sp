acarect wake-up and supply current
.include benches/surroundings.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 pwl(0 0.1 70u 0.1 70.1u 0 100u 0 100.1u -0.1)
vpd pd_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0)

.control
save i(vload) i(vsup) i(vretm)
tran 10n 170u

* power-down, then +100 mV, then 0 mV
meas tran isup_pd avg i(vsup) from=10u to=19u
meas tran isup_fs avg i(vsup) from=60u to=69u
meas tran isup_zero avg i(vsup) from=90u to=99u
meas tran iret_pd avg i(vretm) from=10u to=19u
let ipd_na = -isup_pd * 1e9
let ipd_return_na = abs(iret_pd) * 1e9
print ipd_return_na
let idd_ua = -isup_fs * 1e6
print ipd_na idd_ua
let idd_ua = -isup_zero * 1e6
print idd_ua

* charge short of an output that switched on at release, and the least output on the way
let iout = -i(vload)
meas tran iout_final avg iout from=59u to=60u
meas tran wake_q avg iout from=20.01u to=60u
meas tran wake_min_a min iout from=20.01u to=60u
let wake_charge_pc = (iout_final - wake_q) * 40u * 1e12
let wake_min_na = wake_min_a * 1e9
print wake_charge_pc wake_min_na

* the same from the second release, at -100 mV
meas tran iout_final_neg avg iout from=159u to=160u
meas tran wake_q_neg avg iout from=120.01u to=160u
meas tran wake_min_neg_a min iout from=120.01u to=160u
let wake_charge_neg_pc = (iout_final_neg - wake_q_neg) * 40u * 1e12
let wake_min_na = wake_min_neg_a * 1e9
print wake_charge_neg_pc wake_min_na

set wr_singlescale
set wr_vecnames
wrdata settle.dat iout
.endc
.end
