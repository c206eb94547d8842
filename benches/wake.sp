acarect wake-up and supply current
.include benches/surroundings.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
* releases: 20 us at +100 mV and 120 us at -100 mV, each after 20 us of power-down, and 172 us at
* +100 mV after 2 us of power-down, too short for the bias and gate lines to discharge
vid vid 0 pwl(0 0.1 70u 0.1 70.1u 0 100u 0 100.1u -0.1 171u -0.1 171.1u 0.1)
vpd pd_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0
+ 170u 0 170.01u {vdd} 172u {vdd} 172.01u 0 212u 0 212.01u {vdd})

.control
save i(vload) i(vsup) i(vretm)
tran 10n 217u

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

* from each release: the charge short of an output that switched on at release over 40 us, the
* peak over the final value, and the least output from release until 5 us after power-down entry,
* or until the next release where that comes sooner
let iout = -i(vload)
meas tran iout_final avg iout from=59u to=60u
meas tran wake_q avg iout from=20.01u to=60u
meas tran wake_max_a max iout from=20.01u to=60u
meas tran wake_min_a min iout from=20.01u to=105u
let wake_charge_pc = (iout_final - wake_q) * 40u * 1e12
let wake_peak = wake_max_a / iout_final
let wake_min_na = wake_min_a * 1e9
print wake_charge_pc wake_peak wake_min_na

* the second release, at -100 mV
meas tran iout_final_neg avg iout from=159u to=160u
meas tran wake_q_neg avg iout from=120.01u to=160u
meas tran wake_max_neg_a max iout from=120.01u to=160u
meas tran wake_min_neg_a min iout from=120.01u to=172u
let wake_charge_neg_pc = (iout_final_neg - wake_q_neg) * 40u * 1e12
let wake_peak = wake_max_neg_a / iout_final_neg
let wake_min_na = wake_min_neg_a * 1e9
print wake_charge_neg_pc wake_peak wake_min_na

* the third release, at +100 mV after a short power-down
meas tran iout_final_short avg iout from=211u to=212u
meas tran wake_q_short avg iout from=172.01u to=212u
meas tran wake_max_short_a max iout from=172.01u to=212u
meas tran wake_min_short_a min iout from=172.01u to=217u
let wake_charge_short_pc = (iout_final_short - wake_q_short) * 40u * 1e12
let wake_peak = wake_max_short_a / iout_final_short
let wake_min_na = wake_min_short_a * 1e9
print wake_charge_short_pc wake_peak wake_min_na

set wr_singlescale
set wr_vecnames
wrdata settle.dat iout
.endc
.end
