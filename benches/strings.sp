rtrim and rref at every code
.include netlists/rtrim.sp
.include netlists/rref.sp

* SUPPLY, RETURN AND CURRENTS
* 1.2 uA is the gain string's current at +100 mV and code 0
vsup vdd 0 {vdd}
vret vret_src 0 {vret}
vretm vret_src vret 0
ix vdd x 1.2u
itop vdd top 1u

* CODE
* each bit a CMOS level at the supply, set from a 0/1 source
vsel5 sel5 0 0
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bt5 trim5 0 v=v(vdd)*v(sel5)
bt4 trim4 0 v=v(vdd)*v(sel4)
bt3 trim3 0 v=v(vdd)*v(sel3)
bt2 trim2 0 v=v(vdd)*v(sel2)
bt1 trim1 0 v=v(vdd)*v(sel1)
bt0 trim0 0 v=v(vdd)*v(sel0)

xtrim vdd 0 x vret sense trim5 trim4 trim3 trim2 trim1 trim0 rtrim
xref vdd 0 top tap trim5 trim4 trim3 trim2 trim1 trim0 rref

.control
let rg = vector(64)
let rr = vector(64)
let drop = vector(64)
let level = vector(64)
let code = 0
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    let half = floor(rest / 2)
    let value = rest - 2 * half
    alter vsel{$bit} dc = $&value
    let rest = half
  end
  op
  let rg[code] = (v(x) - v(sense)) / 1.2u
  let rr[code] = v(tap) / 1u
  let drop[code] = 1e3 * (v(sense) - v(vret))
  let level[code] = v(vret)
  destroy
  let code = code + 1
end

* STEPS IN PERCENT OF 100 KOHM
let steps = 100 * (rg[1,63] - rg[0,62]) / 100k
let trim_step_pct = vecmin(steps)
print trim_step_pct
let trim_step_pct = vecmax(steps)
print trim_step_pct
let trim_steps_positive = vecmin(steps) gt 0
print trim_steps_positive

* RANGE
let trim_rg_min_kohm = rg[0] / 1k
let trim_rg_max_kohm = rg[63] / 1k
let trim_rg_code28_kohm = rg[28] / 1k
print trim_rg_min_kohm trim_rg_max_kohm trim_rg_code28_kohm

* REFERENCE STRING AGAINST THE GAIN STRING
* The tap reads 8*(Rg - r/2), with r the mean step. Only taps within 0.1 V of VRET are judged:
* those are the ones that the comparator decides on, while the NMOS sense switches pass taps
* above about 1 V poorly at ss_cold.
let lsb = (rg[63] - rg[0]) / 63
let ratio = rr / (8 * (rg - lsb / 2)) - 1
let near = abs(rr * 1u - level) le 0.1
let trim_ratio_err_pct = 100 * vecmax(abs(ratio) * near)
let trim_ratio_codes = 64 * mean(near)
print trim_ratio_err_pct trim_ratio_codes

* FORCE TREE DROP AT 1.2 UA
let trim_force_drop_mv = vecmax(drop)
print trim_force_drop_mv
.endc
.end
