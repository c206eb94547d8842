* bias block bench
.include netlists/bias.sp

* SUPPLY AND REFERENCE
* IREF steps by +5 % at 30 us and -5 % at 42 us, each for 6 us
vdd vdd 0 {vdd}
iref 0 iref_source pwl(0 1u 30u 1u 30.01u 1.05u 36u 1.05u 36.01u 1u 42u 1u 42.01u 0.95u 48u 0.95u 48.01u 1u)
rref iref_source 0 100meg
vpin iref_source iref 0

* POWER-DOWN AND CALIBRATION DRIVE
* CAL is high from 50 us to 82 us
vpd pd_source 0 pulse({vdd} 0 20u 10n 10n 1 2)
rpd pd_source pd 1k
vcal_source cal_source 0 pulse(0 {vdd} 50u 10n 10n 32u 1)
rcal cal_source cal 1k

xbias vdd 0 iref pd cal pd_buf pdb boost boostb cal_on cal_onb ib_dda_n ib_dda_p ib_core_n ib_core_p iref_cal ib_cmp bias

* SWITCH GATE LOADS
cpd pd_buf 0 50f
cpdb pdb 0 50f
ccal_on cal_on 0 50f
ccal_onb cal_onb 0 50f

* OUTPUT LOADS
vdda_n ib_dda_n load_dda_n 0
xload_dda_n load_dda_n load_dda_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcore_n ib_core_n load_core_n 0
xload_core_n load_core_n load_core_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdda_p load_dda_p ib_dda_p 0
xload_dda_p load_dda_p load_dda_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcore_p load_core_p ib_core_p 0
xload_core_p load_core_p load_core_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rref's top, stepped over its range: 0.45 V until 70 us, 0.8 V until 76 us, then 1.14 V
vref_top iref_cal 0 pwl(0 0.45 70u 0.45 70.01u 0.8 76u 0.8 76.01u 1.14)
* the comparator's NMOS diode
vcmp ib_cmp load_cmp 0
xload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gear integration, because trapezoidal ringing on the large mirror gates
* puts a 10 % sawtooth on the sampled output currents and spoils the 1 % wake test.
.option method=gear

.control
set num_threads=1
save i(vdd) i(vpin) i(vdda_n) i(vcore_n) i(vdda_p) i(vcore_p) i(vref_top) i(vcmp) v(iref) v(boost)
tran 5n 82u 0 20n

* SETTLED OPERATION
meas tran idd avg i(vdd) from=28u to=30u
meas tran dda_n avg i(vdda_n) from=28u to=30u
meas tran core_n avg i(vcore_n) from=28u to=30u
meas tran dda_p avg i(vdda_p) from=28u to=30u
meas tran core_p avg i(vcore_p) from=28u to=30u
meas tran pin_v avg v(iref) from=28u to=30u

* POWER-DOWN
meas tran ipd avg i(vdd) from=10u to=19.9u
meas tran pin_pd_v avg v(iref) from=10u to=19.9u
let off_dda_n = abs(i(vdda_n))
let off_core_n = abs(i(vcore_n))
let off_dda_p = abs(i(vdda_p))
let off_core_p = abs(i(vcore_p))
meas tran off1 max off_dda_n from=10u to=19.9u
meas tran off2 max off_core_n from=10u to=19.9u
meas tran off3 max off_dda_p from=10u to=19.9u
meas tran off4 max off_core_p from=10u to=19.9u

* WAKE-UP AND RELEASE PULSE
* Last sample between the PD edge at 20 us and the first IREF step that is more than 1 % off the settled value.
let late = (time ge 20u) * (time le 30u)
let last1 = vecmax(late * time * (abs(i(vdda_n) / dda_n - 1) gt 0.01))
let last2 = vecmax(late * time * (abs(i(vcore_n) / core_n - 1) gt 0.01))
let last3 = vecmax(late * time * (abs(i(vdda_p) / dda_p - 1) gt 0.01))
let last4 = vecmax(late * time * (abs(i(vcore_p) / core_p - 1) gt 0.01))
meas tran boost_on when v(boost)=0.9 rise=1 td=19u
meas tran boost_off when v(boost)=0.9 fall=1 td=19u
meas tran pin_min min v(iref) from=20u to=30u

* IREF STEPS
* Overshoot of a sunk output past its new level, in % of the step
meas tran up_final avg i(vdda_n) from=35u to=36u
meas tran up_peak max i(vdda_n) from=30u to=36u
meas tran down_final avg i(vdda_n) from=47u to=48u
meas tran down_peak min i(vdda_n) from=42u to=48u
meas tran up_pin avg v(iref) from=35u to=36u
meas tran down_pin avg v(iref) from=47u to=48u

* CALIBRATION
* copy against the pin current at each level of rref's top
meas tran cal1 avg i(vref_top) from=69u to=70u
meas tran pin1 avg i(vpin) from=69u to=70u
meas tran cal2 avg i(vref_top) from=75u to=76u
meas tran pin2 avg i(vpin) from=75u to=76u
meas tran cal3 avg i(vref_top) from=81u to=82u
meas tran pin3 avg i(vpin) from=81u to=82u
meas tran cmp_on avg i(vcmp) from=69u to=70u
meas tran idd_cal avg i(vdd) from=69u to=70u
let off_cal = abs(i(vref_top))
let off_cmp = abs(i(vcmp))
meas tran cal_off max off_cal from=28u to=49.9u
meas tran cmp_off max off_cmp from=28u to=49.9u
meas tran cal_pd max off_cal from=10u to=19.9u

* FIGURES
let outputs = vector(4)
let outputs[0] = dda_n
let outputs[1] = core_n
let outputs[2] = dda_p
let outputs[3] = core_p
let out_n = 1e6 * min(dda_n, core_n)
let out_p = 1e6 * min(dda_p, core_p)
let spread = 100 * (vecmax(outputs) - vecmin(outputs)) / mean(outputs)
let idd_ua = -1e6 * idd
let ipd_na = -1e9 * ipd
let off_na = 1e9 * max(max(off1, off2), max(off3, off4))
let wake_us = 1e6 * (max(max(last1, last2), max(last3, last4)) - 20u)
let boost_us = 1e6 * (boost_off - boost_on)
let release_undershoot_mv = 1e3 * (pin_v - pin_min)
let step_up_overshoot = 100 * (up_peak - up_final) / (up_final - dda_n)
let step_down_overshoot = 100 * (down_final - down_peak) / (dda_n - down_final)
let errors = vector(3)
let errors[0] = 100 * (cal1 / pin1 - 1)
let errors[1] = 100 * (cal2 / pin2 - 1)
let errors[2] = 100 * (cal3 / pin3 - 1)
let error_high = vecmax(errors)
let error_low = vecmin(errors)
let copy_err = error_high
if abs(error_low) > abs(error_high)
  let copy_err = error_low
end
let cal_off_na = 1e9 * max(cal_off, cal_pd)
let cmp_off_na = 1e9 * cmp_off
let cmp_ua = 1e6 * cmp_on
* bias's own increase, without the two currents it hands out
let cal_idd_ua = 1e6 * (-idd_cal + idd - cal1 - cmp_on)
echo "bias_out_n_ua = $&out_n"
echo "bias_out_p_ua = $&out_p"
echo "bias_out_spread_pct = $&spread"
echo "bias_idd_ua = $&idd_ua"
echo "bias_ipd_na = $&ipd_na"
echo "bias_off_na = $&off_na"
echo "bias_wake_us = $&wake_us"
echo "bias_boost_us = $&boost_us"
echo "bias_iref_pin_v = $&pin_v"
echo "bias_iref_pin_pd_v = $&pin_pd_v"
echo "bias_iref_pin_step_up_v = $&up_pin"
echo "bias_iref_pin_step_down_v = $&down_pin"
echo "bias_release_undershoot_mv = $&release_undershoot_mv"
echo "bias_step_up_overshoot_pct = $&step_up_overshoot"
echo "bias_step_down_overshoot_pct = $&step_down_overshoot"
echo "bias_cal_copy_err_pct = $&copy_err"
echo "bias_cal_copy_err_high_pct = $&error_high"
echo "bias_cal_copy_err_low_pct = $&error_low"
echo "bias_cal_off_na = $&cal_off_na"
echo "bias_cmp_ua = $&cmp_ua"
echo "bias_cmp_off_na = $&cmp_off_na"
echo "bias_cal_idd_ua = $&cal_idd_ua"
.endc
.end
