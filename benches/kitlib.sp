acarect function at full scale through the kit's own model library
* kit.inc is written into the run folder by make kitlib, because ngspice expands no environment
* variable in a deck; it calls the tt section of $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice
.include kit.inc
.include benches/surroundings.inc
.include benches/nominal.inc

* TYPICAL CORNER
.temp 27
.param vdd=1.8 vcm=0.925 vret=0.8 vload=0.5
.option method=gear

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 pwl(0 0.1 40u 0.1 40.1u -0.1)
vpd pd_src 0 0

.control
set num_threads=1
save i(vload) i(vretm)
tran 20n 80u

* +100 mV, then -100 mV, each settled for 10 us
meas tran iload_pos avg i(vload) from=30u to=40u
meas tran iret_pos avg i(vretm) from=30u to=40u
meas tran iload_neg avg i(vload) from=70u to=80u
meas tran iret_neg avg i(vretm) from=70u to=80u
let iout_pos_ua = -iload_pos * 1e6
let iout_neg_ua = -iload_neg * 1e6
let current_gain_pos = -iload_pos / abs(iret_pos)
let current_gain_neg = -iload_neg / abs(iret_neg)
print iout_pos_ua iout_neg_ua current_gain_pos current_gain_neg
.endc
.end
