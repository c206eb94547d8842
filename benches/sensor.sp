rect_core sensors over input current
.include netlists/rect_core.sp
.include netlists/core_support.sp

vsup vdd 0 {vdd}
ibn vdd ibn 1u
ibp ibp 0 1u
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}
vx x 0 {vret}
vg g x 0
vout iout 0 {vload}
xcore vdd 0 g x iout ibn ibp vcn vcp xt xb yp yp yn yn rect_core
xsupport vdd 0 ibn ibp vcn vcp xt xb yp yp yn yn pd pdb boost boostb core_support

* test currents: out of sensor_p's input, into sensor_n's input
isp xt 0 dc 0
isn vdd xb dc 0

.control
save i(vout) v(xt) v(xb) v(yp) v(yn) v(vdd) i(vx)

* MAIN LOOP AT VID = 0
* The dda holds G where NF and PF carry equal currents, so that nothing flows through X. With G at X
* instead, PF sits at Vsg = 0 and passes tens of nA into xb at ff_hot, far more than the loop leaves
* it, and sensor_n shows a higher shunt current and follower Vds than the circuit has.
dc vg -0.4 0.6 1m
meas dc gate_over_x_v when i(vx) = 0
alter vg dc = gate_over_x_v

* SENSOR_N
dc isn 0 1.5u 0.05u
let iout = -i(vout)
let step = iout[1,30] - iout[0]
let ratio = step / (10 * 0.05u * (vector(30) + 1))
let ratio_mid = ratio[9]
let sn_ratio_err_pct = 100 * vecmax(abs(ratio / ratio_mid - 1))
let sn_hold_v = mean(v(xb))
let sn_follower_vds_v = vecmin(v(yn) - v(xb))
let sn_source_headroom_v = vecmin(v(vdd) - v(yn))
print ratio_mid sn_ratio_err_pct sn_hold_v sn_follower_vds_v sn_source_headroom_v
let sn_ratio = ratio

* SENSOR_P through the 1:1 mirror
alter isn dc = 0
dc isp 0 1.5u 0.05u
let iout = -i(vout)
let step = iout[1,30] - iout[0]
let ratio = step / (10 * 0.05u * (vector(30) + 1))
let mirror = ratio / dc2.sn_ratio
let mirror_mid = mirror[9]
let sp_ratio_err_pct = 100 * vecmax(abs(mirror / mirror_mid - 1))
let sp_hold_v = mean(v(vdd) - v(xt))
let sp_follower_vds_v = vecmin(v(xt) - v(yp))
let sp_sink_headroom_v = vecmin(v(yp))
print mirror_mid sp_ratio_err_pct sp_hold_v sp_follower_vds_v sp_sink_headroom_v
.endc
.end
