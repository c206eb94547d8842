acarect wake-up and supply current
.include benches/surroundings.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
* releases: 20 us at +100 mV and 120 us at -100 mV, each after 20 us of power-down, and 172 us at
* +100 mV after 2 us of power-down, too short for the bias and gate lines to discharge; then
* 222 us at +50 mV, followed by mode changes while awake
vid vid 0 pwl(0 0.1 70u 0.1 70.1u 0 100u 0 100.1u -0.1 171u -0.1 171.1u 0.1 217u 0.1 217.1u 0.05)
vpd pd_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 100u 0 100.01u {vdd} 120u {vdd} 120.01u 0
+ 170u 0 170.01u {vdd} 172u {vdd} 172.01u 0 212u 0 212.01u {vdd} 222u {vdd} 222.01u 0
+ 352u 0 352.01u {vdd})

* MODE CHANGES
* code 28 (011100) to 40 (101000) at 252 us and back at 272 us, four bits at once; CAL on from
* 292 to 322 us, and again from 342 us into the power-down at 352 us
vcal cal_src 0 pwl(0 0 292u 0 292.01u {vdd} 322u {vdd} 322.01u 0 342u 0 342.01u {vdd})
vtrim5 trim5_src 0 pwl(0 0 252u 0 252.01u {vdd} 272u {vdd} 272.01u 0)
vtrim4 trim4_src 0 pwl(0 {vdd} 252u {vdd} 252.01u 0 272u 0 272.01u {vdd})
vtrim3 trim3_src 0 {vdd}
vtrim2 trim2_src 0 pwl(0 {vdd} 252u {vdd} 252.01u 0 272u 0 272.01u {vdd})
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0

.control
save i(vload) i(vsup) i(vretm) v(cmp)
* Steps of at most 50 ns: the fastest edges after release take about 0.2 us, and 10 ns steps gave
* the same wake-up figures within 2 % at tt for three times the run time.
tran 10n 372u 0 50n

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

* mode changes at +50 mV, from 18 us after the release at 222 us, whose own dip wake_min_na
* holds: the output steps with the code, CAL leaves it alone, it never sources, and CMP stays
* low in power-down with CAL high
meas tran iout_code28 avg iout from=245u to=250u
meas tran iout_code40 avg iout from=265u to=270u
meas tran iout_cal_off avg iout from=285u to=290u
meas tran iout_cal_on avg iout from=315u to=320u
meas tran mode_min_a min iout from=240u to=372u
meas tran cmp_off_max max v(cmp) from=222.01u to=292u
meas tran cmp_pd_max max v(cmp) from=352.5u to=372u
let code_step_pct = 100 * (iout_code40 / iout_code28 - 1)
let cal_output_change_pct = 100 * (iout_cal_on / iout_cal_off - 1)
let mode_min_na = mode_min_a * 1e9
let cmp_low_v = cmp_off_max
print code_step_pct cal_output_change_pct mode_min_na cmp_low_v
let cmp_low_v = cmp_pd_max
print cmp_low_v

set wr_singlescale
set wr_vecnames
wrdata settle.dat iout
.endc
.end
