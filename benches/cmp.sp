cmp block bench
.include netlists/cmp.sp

* SUPPLY
Vsup vsup 0 {vdd}
Vpin vsup vdd 0
Vhalf half 0 {vdd/2}

* CALIBRATION ENABLE
* Low until 10 us, then high to the end.
Vcal cal_source 0 pwl(0 0 10u 0 10.01u {vdd})
Vcalb calb_source 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
Rcal cal_source cal_on 1k
Rcalb calb_source cal_onb 1k

* BIAS CURRENT
* The bias block sends ib only in calibration.
Iib vsup ibs pwl(0 0 10u 0 10.01u 1u)
Rib vsup ibs 100meg
Vibm ibs ib 0

* INPUTS
* Slow ramps up and down through +-4 mV about VRET, then 2.3 mV steps: from -2.3 mV at 850 us,
* back from +2.3 mV at 880 us; and from -150 mV at 940 us, from +150 mV at 1000 us.
Vin ins 0 pwl(0 {vret-4m} 20u {vret-4m} 420u {vret+4m} 820u {vret-4m}
+ 820.01u {vret-2.3m} 850u {vret-2.3m} 850.01u {vret+2.3m} 880u {vret+2.3m} 880.01u {vret-2.3m}
+ 910u {vret-2.3m} 910.01u {vret-150m} 940u {vret-150m} 940.01u {vret+2.3m}
+ 970u {vret+2.3m} 970.01u {vret+150m} 1000u {vret+150m} 1000.01u {vret-2.3m})
Rin ins inp 700k
Vret inn 0 {vret}

xcmp vdd 0 inp inn cal_on cal_onb ib cmp cmp

* PIN LOAD
Ccmp cmp 0 2p

.control
set num_threads=1
save v(cmp) v(inp) v(inn) v(half) i(vpin) i(vibm)
tran 10n 1030u 0 100n

* OFFSET
meas tran inp_up find v(inp) when v(cmp)=v(half) rise=1 from=20u to=420u
meas tran inp_down find v(inp) when v(cmp)=v(half) fall=1 from=420u to=820u
meas tran vret_level avg v(inn) from=20u to=820u
let up_mv = 1e3 * (inp_up - vret_level)
let down_mv = 1e3 * (inp_down - vret_level)
let offset_mv = (up_mv + down_mv) / 2

* RESPONSE TO HALF AN LSB
meas tran t_rise when v(cmp)=v(half) rise=1 from=850u to=880u
meas tran t_fall when v(cmp)=v(half) fall=1 from=880u to=910u
meas tran t_recover_rise when v(cmp)=v(half) rise=1 from=940u to=970u
meas tran t_recover_fall when v(cmp)=v(half) fall=1 from=1000u to=1030u
let rise_us = 1e6 * (t_rise - 850u)
let fall_us = 1e6 * (t_fall - 880u)
let response_us = max(rise_us, fall_us)
let recover_rise_us = 1e6 * (t_recover_rise - 940u)
let recover_fall_us = 1e6 * (t_recover_fall - 1000u)
let recover_us = max(recover_rise_us, recover_fall_us)

* SUPPLY CURRENT
* In calibration the block's supply pin and ib together; CMP decided high, then low.
meas tran ipin_high avg i(vpin) from=870u to=880u
meas tran ib_high avg i(vibm) from=870u to=880u
meas tran ipin_low avg i(vpin) from=900u to=910u
meas tran ib_low avg i(vibm) from=900u to=910u
meas tran ipin_off avg i(vpin) from=5u to=10u
meas tran cmp_off_max max v(cmp) from=1u to=10u
let idd_ua = 1e6 * max(ipin_high + ib_high, ipin_low + ib_low)
let off_na = 1e9 * ipin_off

* FIGURES
echo "cmp_offset_up_mv = $&up_mv"
echo "cmp_offset_down_mv = $&down_mv"
echo "cmp_offset_mv = $&offset_mv"
echo "cmp_response_rise_us = $&rise_us"
echo "cmp_response_fall_us = $&fall_us"
echo "cmp_response_us = $&response_us"
echo "cmp_recover_us = $&recover_us"
echo "cmp_idd_ua = $&idd_ua"
echo "cmp_off_na = $&off_na"
echo "cmp_off_level_v = $&cmp_off_max"
.endc
.end
