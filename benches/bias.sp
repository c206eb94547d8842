* bias block bench
.include netlists/bias.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref 0 iref 1u
rref iref 0 100meg

* POWER-DOWN DRIVE
vpd pd_source 0 pulse({vdd} 0 20u 10n 10n 1 2)
rpd pd_source pd 1k

xbias vdd 0 iref pd pd_buf pdb boost boostb ib_dda_n ib_dda_p ib_core_n ib_core_p bias

* SWITCH GATE LOADS
cpd pd_buf 0 50f
cpdb pdb 0 50f

* OUTPUT LOADS
vdda_n ib_dda_n load_dda_n 0
xload_dda_n load_dda_n load_dda_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcore_n ib_core_n load_core_n 0
xload_core_n load_core_n load_core_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdda_p load_dda_p ib_dda_p 0
xload_dda_p load_dda_p load_dda_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcore_p load_core_p ib_core_p 0
xload_core_p load_core_p load_core_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gear integration, because trapezoidal ringing on the large mirror gates
* puts a 10 % sawtooth on the sampled output currents and spoils the 1 % wake test.
.option method=gear

.control
set num_threads=1
tran 5n 30u 0 20n

* SETTLED OPERATION
meas tran idd avg i(vdd) from=28u to=30u
meas tran dda_n avg i(vdda_n) from=28u to=30u
meas tran core_n avg i(vcore_n) from=28u to=30u
meas tran dda_p avg i(vdda_p) from=28u to=30u
meas tran core_p avg i(vcore_p) from=28u to=30u

* POWER-DOWN
meas tran ipd avg i(vdd) from=10u to=19.9u
let off_dda_n = abs(i(vdda_n))
let off_core_n = abs(i(vcore_n))
let off_dda_p = abs(i(vdda_p))
let off_core_p = abs(i(vcore_p))
meas tran off1 max off_dda_n from=10u to=19.9u
meas tran off2 max off_core_n from=10u to=19.9u
meas tran off3 max off_dda_p from=10u to=19.9u
meas tran off4 max off_core_p from=10u to=19.9u

* WAKE-UP
* Last sample after the PD edge at 20 us that is more than 1 % off the settled value.
let late = time ge 20u
let last1 = vecmax(late * time * (abs(i(vdda_n) / dda_n - 1) gt 0.01))
let last2 = vecmax(late * time * (abs(i(vcore_n) / core_n - 1) gt 0.01))
let last3 = vecmax(late * time * (abs(i(vdda_p) / dda_p - 1) gt 0.01))
let last4 = vecmax(late * time * (abs(i(vcore_p) / core_p - 1) gt 0.01))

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
echo "bias_out_n_ua = $&out_n"
echo "bias_out_p_ua = $&out_p"
echo "bias_out_spread_pct = $&spread"
echo "bias_idd_ua = $&idd_ua"
echo "bias_ipd_na = $&ipd_na"
echo "bias_off_na = $&off_na"
echo "bias_wake_us = $&wake_us"
.endc
.end
