acarect burst charge, power-down toggled as firmware does
.include benches/surroundings.inc
.include benches/nominal.inc

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vid vid 0 pwl(0 0.05 670u 0.05 670.1u -0.05)
vpd pd_src 0 pwl(0 {vdd}
+ 20u {vdd} 20.01u 0 70u 0 70.01u {vdd}
+ 270u {vdd} 270.01u 0 320u 0 320.01u {vdd}
+ 520u {vdd} 520.01u 0 570u 0 570.01u {vdd}
+ 770u {vdd} 770.01u 0 820u 0 820.01u {vdd}
+ 1020u {vdd} 1020.01u 0 1070u 0 1070.01u {vdd}
+ 1270u {vdd} 1270.01u 0 1320u 0 1320.01u {vdd})

.control
save i(vload) i(vretm)
* steps of at most 50 ns, as in the wake bench
tran 20n 1520u 0 50n
let iout = -i(vload)

* each burst: charge from its release to the next, against its settled output (the last 10 us
* before power-down entry) held for the 50 us from release to power-down entry
foreach index 0 1 2 3 4 5
  let start = 20u + 250u * $index
  let stop = start + 250u
  let from = start + 40u
  let until = start + 50u
  meas tran charge integ iout from=$&start to=$&stop
  meas tran settled avg iout from=$&from to=$&until
  meas tran iret avg i(vretm) from=$&from to=$&until
  let short = 100 * (1 - charge / (settled * 50u))
  if $index < 3
    let burst_short_pos_pct = short
    print burst_short_pos_pct
  else
    let burst_short_neg_pct = short
    print burst_short_neg_pct
  end
end

set wr_singlescale
set wr_vecnames
wrdata burst.dat iout i(vretm)
.endc
.end
