acarect loop gains by Tian's method
.include netlists/bias.sp
.include netlists/dda.sp
.include netlists/rect_core.sp
.include netlists/core_support.sp
.include netlists/rret.sp
.include netlists/wires/acarect.sp
.include netlists/wires/bias.sp
.include netlists/wires/dda.sp
.include netlists/wires/rret.sp

* acarect with its three loops opened: G, and each sensor's loop-break pair
.subckt acarect_loop VDD VSS INP INN VRET IREF PD IOUT
xbias VDD VSS IREF PD pd_buf pdb ib_dda_n ib_dda_p ib_core_n ib_core_p bias
xdda VDD VSS INP INN X VRET g_drv pd_buf pdb ib_dda_n ib_dda_p dda
xcore VDD VSS G X IOUT ib_core_n ib_core_p vcn vcp xt xb yp_drv yp yn_drv yn rect_core
xsupport VDD VSS ib_core_n ib_core_p vcn vcp xt xb yp_drv yp yn_drv yn pd_buf pdb core_support
xrret X VRET VSS rret
.ends acarect_loop
xdut vdd 0 inp inn vret iref pd iout acarect_loop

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

.control
save xdut.g_drv xdut.yp_drv xdut.yn_drv i(vpg) i(vpp) i(vpn) xdut.x vret inp inn i(vret)
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* Newton from scratch does not converge on the whole circuit, and gmin stepping not always. Where
* both fail, ngspice falls back to a transient from rest, which optran makes 100 us, five times the
* slowest start-up, so that it still ends at the equilibrium. keepopinfo keeps each AC analysis's
* point as a plot beside it, where the checks below read it.
optran 1 1 1 100n 100u 0
option keepopinfo

* LOOPS: main at 50, 100 and 5 % of full scale, each polarity; each sensor at 5, 50 and 100 %
let section = 0
foreach probe g p n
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

  let k = 0
  foreach level $levels
    alter vid dc = $level
    foreach voltage_mag 1 0
      let current_mag = 1 - $voltage_mag
      alter @vp{$probe}[acmag] = $voltage_mag
      alter @ip{$probe}[acmag] = $&current_mag
      ac dec 20 10 1g
      set ac_run = $curplot

      * the operating point this AC run linearised
      setplot previous
      let error_mv = 1e3*(v(xdut.x) - v(vret) - v(inp) + v(inn))
      let resistor = i(vret)
      let nf = abs(@m.xdut.xcore.xnf.msky130_fd_pr__nfet_01v8_lvt[id])
      let pf = abs(@m.xdut.xcore.xpf.msky130_fd_pr__pfet_01v8_lvt[id])
      let follower = nf
      if resistor < 0
        let follower = pf
      end
      let follower_pct = 100*(follower/abs(resistor) - 1)
      let sensor_p_follower = abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[id])
      let sensor_p_sink = abs(@m.xdut.xcore.xnbp1.msky130_fd_pr__nfet_01v8[id])
      let sensor_p_pct = 100*(sensor_p_follower/sensor_p_sink - 1)
      let sensor_n_follower = abs(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id])
      let sensor_n_source = abs(@m.xdut.xcore.xpbn1a.msky130_fd_pr__pfet_01v8[id])
      let sensor_n_source = sensor_n_source + abs(@m.xdut.xcore.xpbn1c.msky130_fd_pr__pfet_01v8[id])
      let sensor_n_pct = 100*(sensor_n_follower/sensor_n_source - 1)
      echo "op_error_mv = $&error_mv"
      echo "op_follower_pct = $&follower_pct"
      echo "op_sensor_p_pct = $&sensor_p_pct"
      echo "op_sensor_n_pct = $&sensor_n_pct"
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
