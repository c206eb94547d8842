dda block bench
.include netlists/dda.sp

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vidd vdd vdda 0
Ibn vdd ibn 1u
Ibp ibp 0 1u
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vret vret 0 {vret}

* INPUTS
Vinp inps 0 {vcm+0.025}
Vinn inns 0 {vcm-0.025}
Rinp inps inp 1k
Rinn inns inn 1k

Xdda vdda 0 inp inn x vret gout pd pdb ibn ibp dda

* LOOP PROBE
* Series voltage and shunt current injection at G, combined after two AC runs.
Vprobe g gout dc 0 ac 0
Iprobe 0 gout dc 0 ac 0

* FOLLOWER STAND-IN
Vnd vdd nd 0
XNF nd g x 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cgx g x 0.4p
Cg g 0 0.1p
Cx x 0 0.5p

* RETURN RESISTOR
XR1 x r1 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR2 r1 r2 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR3 r2 r3 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR4 r3 r4 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR5 r4 r5 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR6 r5 r6 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR7 r6 r7 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
XR8 r7 vret 0 sky130_fd_pr__res_high_po w=1.41 l=53.07

.control
set num_threads=1

* OPERATING POINT
* Newton from scratch does not converge here and gmin stepping does. Should it fail, ngspice falls
* back to a transient from rest, which optran makes 100 us so that it still ends at the equilibrium.
* keepopinfo keeps each AC analysis's point as a plot beside it, where the checks below read it.
optran 1 1 1 100n 100u 0
option keepopinfo

* LOOP GAIN: series voltage injection, then shunt current injection
foreach voltage_mag 1 0
  let current_mag = 1 - $voltage_mag
  alter @vprobe[acmag] = $voltage_mag
  alter @iprobe[acmag] = $&current_mag
  ac dec 20 0.01 1e9
  set ac_run = $curplot

  * the operating point this AC run linearised
  setplot previous
  let dda_g_v = v(g)
  let dda_idd_ua = 1e6*i(vidd)
  let dda_vos_mv = 1e3*((v(x) - v(vret)) - (v(inp) - v(inn)))
  let dda_follower_pct = 100*(i(vnd)/i(vret) - 1)
  echo "dda_g_v = $&dda_g_v"
  echo "dda_idd_ua = $&dda_idd_ua"
  echo "dda_vos_mv = $&dda_vos_mv"
  echo "dda_follower_pct = $&dda_follower_pct"
  setplot $ac_run

  if $voltage_mag = 1
    let tv = -v(gout)/v(g)
    let beta = v(x)/v(g)
    set voltplot = $curplot
  end
end

* TIAN'S COMBINATION
let iab = -i(vprobe)
let ti = (1 - iab)/iab
let tv = {$voltplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let dda_gain_db = db(loop[0]) - db({$voltplot}.beta[0])
meas ac ugf when loopdb = 0
meas ac phase find loopph when loopdb = 0
let dda_ugf_mhz = ugf/1e6
let dda_pm_deg = 180 + phase
echo "dda_gain_db = $&dda_gain_db"
echo "dda_ugf_mhz = $&dda_ugf_mhz"
echo "dda_pm_deg = $&dda_pm_deg"
.endc
.end
