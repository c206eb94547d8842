acarect loop gains by Tian's method
.include netlists/bias.sp
.include netlists/dda.sp
.include netlists/rect_core.sp
.include netlists/core_support.sp
.include netlists/rtrim.sp
.include netlists/rref.sp
.include netlists/cmp.sp
.include netlists/wires/acarect.sp
.include netlists/wires/bias.sp
.include netlists/wires/dda.sp
.include netlists/wires/rtrim.sp
.include netlists/wires/rref.sp

* acarect with its three loops opened: G, and each sensor's loop-break pair
.subckt acarect_loop VDD VSS INP INN VRET IREF PD IOUT CAL CMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDD VSS IREF PD CAL pd_buf pdb boost boostb cal_on cal_onb ib_dda_n ib_dda_p ib_core_n ib_core_p iref_cal ib_cmp bias
xdda VDD VSS INP INN X vsense g_drv pd_buf pdb ib_dda_n ib_dda_p dda
xcore VDD VSS G X IOUT ib_core_n ib_core_p vcn vcp xt xb yp_drv yp yn_drv yn rect_core
xsupport VDD VSS ib_core_n ib_core_p vcn vcp xt xb yp_drv yp yn_drv yn pd_buf pdb boost boostb core_support
xtrim VDD VSS X VRET vsense TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rtrim
xref VDD VSS iref_cal rtap TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rref
xcmp VDD VSS rtap VRET cal_on cal_onb ib_cmp CMP cmp
.ends acarect_loop
xdut vdd 0 inp inn vret iref pd iout cal cmp trim5 trim4 trim3 trim2 trim1 trim0 acarect_loop

* PROBES: series source from drive to gate side, current into the drive side
vpg xdut.g_drv xdut.g dc 0 ac 0
ipg 0 xdut.g_drv dc 0 ac 0
vpp xdut.yp_drv xdut.yp dc 0 ac 0
ipp 0 xdut.yp_drv dc 0 ac 0
vpn xdut.yn_drv xdut.yn dc 0 ac 0
ipn 0 xdut.yn_drv dc 0 ac 0

* SURROUNDINGS
vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 0
einp inp_src cm vid 0 0.5
einn inn_src cm vid 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k
iref 0 iref 1u
rref iref 0 100meg
vret vret 0 {vret}
rload iout load 1k
vload load 0 {vload}
cload iout 0 10p
rpd pd 0 1k

* CALIBRATION OFF, CODE FROM 0/1 SOURCES
* code 28 (011100), 100 kOhm at the typical sheet, until the last two sections
rcal cal 0 1k
ccmp cmp 0 2p
rcmp cmp 0 100meg
vsel5 sel5 0 0
vsel4 sel4 0 1
vsel3 sel3 0 1
vsel2 sel2 0 1
vsel1 sel1 0 0
vsel0 sel0 0 0
btrim5 trim5_src 0 v=v(vdd)*v(sel5)
btrim4 trim4_src 0 v=v(vdd)*v(sel4)
btrim3 trim3_src 0 v=v(vdd)*v(sel3)
btrim2 trim2_src 0 v=v(vdd)*v(sel2)
btrim1 trim1_src 0 v=v(vdd)*v(sel1)
btrim0 trim0_src 0 v=v(vdd)*v(sel0)
rtrim5 trim5_src trim5 1k
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

.control
save xdut.g_drv xdut.yp_drv xdut.yn_drv i(vpg) i(vpp) i(vpn) xdut.x xdut.xt xdut.xb xdut.vsense vret inp inn i(vret)
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* Newton from scratch does not converge on the whole circuit, and gmin stepping not always. Where
* both fail, ngspice falls back to a transient from rest, which optran makes 100 us, ten times the
* slowest start-up, so that it still ends at the equilibrium; steps of 0.5 us keep it short.
* Without the stepping first the fallback stops with "timestep too small" at some levels.
* keepopinfo keeps each AC analysis's point as a plot beside it, where the checks below read it.
optran 1 1 1 500n 100u 0
option keepopinfo

* LOOPS: main at 50, 100 and 5 % of full scale, each polarity; each sensor at 5, 50 and 100 %;
* main at 100 and 50 % with the trim at code 0, then at code 63
let section = 0
foreach probe g p n g g
  if section = 0
    set drive = g_drv
    set name = main
    set levels = ( 0.05 -0.05 0.1 -0.1 0.005 -0.005 )
  end
  if section = 1
    set drive = yp_drv
    set name = sensor_p
    set levels = ( 0.005 0.05 0.1 )
  end
  if section = 2
    set drive = yn_drv
    set name = sensor_n
    set levels = ( -0.005 -0.05 -0.1 )
  end
  if section = 3
    set drive = g_drv
    set name = code0
    set levels = ( 0.1 0.05 -0.05 -0.1 )
    foreach bit 0 1 2 3 4 5
      alter vsel{$bit} dc = 0
    end
  end
  if section = 4
    set name = code63
    foreach bit 0 1 2 3 4 5
      alter vsel{$bit} dc = 1
    end
  end

  let k = 0
  foreach level $levels
    alter vid dc = $level

    * A transient continued from the operating point stays put only at an equilibrium. The code
    * sections reach their points as the others do and skip this check, which costs a third point.
    if section < 3
      tran 100n 20u
      let last = length(time) - 1
      foreach node x xt xb yp_drv yn_drv g_drv
        let drift = 1e3*abs(v(xdut.{$node})[last] - v(xdut.{$node})[0])
        echo "op_drift_mv = $&drift"
      end
    end

    foreach voltage_mag 1 0
      let current_mag = 1 - $voltage_mag
      alter @vp{$probe}[acmag] = $voltage_mag
      alter @ip{$probe}[acmag] = $&current_mag
      ac dec 20 10 1g
      set ac_run = $curplot

      * the operating point this AC run linearised
      setplot previous
      * the loop holds X against the tap that the sense tree selects; the force tree's drop
      * moves both from VRET
      let error_mv = 1e3*(v(xdut.x) - v(xdut.vsense) - v(inp) + v(inn))
      let force_drop_mv = 1e3*abs(v(xdut.vsense) - v(vret))
      let sensor_p_vsd = v(xdut.xt) - v(xdut.yp_drv)
      let sensor_n_vds = v(xdut.yn_drv) - v(xdut.xb)
      echo "op_error_mv = $&error_mv"
      echo "op_force_drop_mv = $&force_drop_mv"
      echo "op_sensor_p_vsd_v = $&sensor_p_vsd"
      echo "op_sensor_n_vds_v = $&sensor_n_vds"
      setplot $ac_run

      if $voltage_mag = 1
        let v_inj_v = v(xdut.{$drive})
        let v_inj_i = i(vp{$probe})
        set voltage_run = $curplot
      else
        let i_inj_v = v(xdut.{$drive})
        let i_inj_i = i(vp{$probe})
        let v_inj_v = {$voltage_run}.v_inj_v
        let v_inj_i = {$voltage_run}.v_inj_i
        set index = "$&k"
        wrdata loop_{$name}_{$index}.dat v_inj_v v_inj_i i_inj_v i_inj_i
      end
    end
    let k = k + 1
  end
  alter @ip{$probe}[acmag] = 0
  let section = section + 1
end
.endc
.end
