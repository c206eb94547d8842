acarect function at full scale
.include benches/surroundings.inc
.include benches/nominal.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 pwl(0 0.1 40u 0.1 40.1u -0.1 80u -0.1 80.1u 0.05 100u 0.05 100.1u -0.05)
vpd pd_src 0 0

.control
save i(vload) i(vretm)
tran 20n 120u

* +100 mV, then -100 mV, each settled for 10 us
meas tran iload_pos avg i(vload) from=30u to=40u
meas tran iret_pos avg i(vretm) from=30u to=40u
meas tran iload_neg avg i(vload) from=70u to=80u
meas tran iret_neg avg i(vretm) from=70u to=80u
let iout_fs_ua = -iload_pos * 1e6
let current_gain = -iload_pos / abs(iret_pos)
print iout_fs_ua current_gain
let iout_fs_ua = -iload_neg * 1e6
let current_gain = -iload_neg / abs(iret_neg)
print iout_fs_ua current_gain

* each half's current gain as a slope between 50 and 100 mV, where the pedestal cancels
meas tran iload_pos_half avg i(vload) from=95u to=100u
meas tran iret_pos_half avg i(vretm) from=95u to=100u
meas tran iload_neg_half avg i(vload) from=115u to=120u
meas tran iret_neg_half avg i(vretm) from=115u to=120u
let mirror_ratio = abs((iload_pos - iload_pos_half) / (iret_pos - iret_pos_half))
print mirror_ratio
let mirror_ratio = abs((iload_neg - iload_neg_half) / (iret_neg - iret_neg_half))
print mirror_ratio
.endc
.end
