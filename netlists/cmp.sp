.subckt cmp VDD VSS inp inn cal_on cal_onb ib CMP

* NMOS GATE LINE
* Every current is made of one 0.5 uA unit, repeated as separate instances.
XMb1 ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ib diode, two units, gm/ID 18.5 at L=8, tt table: 0.1 uA/um
XMb2 ib ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAIL
XMt1 tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA in four units, Vdsat 0.07 V at ss_cold against the tail's 0.17 V
XMt2 tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMt3 tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMt4 tail ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
* Bodies sit on the tail in an isolated p-well: no body effect leaves the tail 0.17 V at ss_cold,
* and the gate-to-body charge follows the tail instead of loading inp.
XMp1 sp inp tail tail sky130_fd_pr__nfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ W*L 280 a side, 0.28 mV sigma; gm/ID 19.8 at L=10, tt L=8 table scaled: 0.067 uA/um
XMp2 sp inp tail tail sky130_fd_pr__nfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMn1 sn inn tail tail sky130_fd_pr__nfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMn2 sn inn tail tail sky130_fd_pr__nfet_01v8 w=14 l=10 ad=4.06 as=4.06 pd=28.58 ps=28.58

* CASCODES
* Their gates sit on inn: a low-threshold device at low density holds the pair's drains
* 0.17 to 0.21 V above the tail at every corner, with no bias line. They keep inp free of the
* first stage's Miller charge and the pair's drain capacitance off the output node.
* Each sits in its own p-well tied to its source; on the tail's well, out1's junction
* would couple back into inp.
XMcp out1 inn sp sp sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gm/ID 25.6 at L=2, tt table: 0.025 uA/um, pair Vds 0.19 V at tt; L=2 for the gain that keeps out1 off sp
XMcn dn inn sn sn sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* OUT1 CLAMPS
* With 2.3 mV of input out1 would run to either rail, and 60 nA then takes microseconds to bring
* it back. Below, it would also pull the cascode into triode, and sp would kick inp through the
* pair's gate-drain charge. XMcl holds out1 about 0.1 V above sp, XMch 0.4 to 0.55 V above dn,
* and XMch returns its current into dn, so that the mirror, not the supply, gives it up.
XMcl VDD inn out1 out1 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half the cascode's width at L=1: conducts 60 nA with out1 0.1 V above sp
XMch out1 out1 dn dn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least size, off by a few pA at balance where out1 equals dn

* MIRROR LOAD
* Each side is two devices of L=20 in series, the longest the kit's models take, for L=40.
XMm1 dn dn dm VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 3.1 at L=40, tt L=4 table scaled: 2.5 uA/um; adds 0.16 mV sigma, Vsg 1.19 V at ss_cold
XMm1s dm dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMm2 out1 dn om VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMm2s om dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SECOND STAGE
XMs out2 out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a third of the mirror's W/L for the 0.5 uA unit, so out1 balances near dn
XMsn out2 ib VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit

* OUTPUT
XMi1p nb out2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=4 limits the current while out2 passes mid-supply
XMi1n nb out2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p CMP nb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the 2 pF pin in tens of ns; L=0.5 for ff_hot leakage
XMi2n CMP nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN CLAMPS
XKb ib cal_onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKd dn cal_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKo1 out1 cal_on VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKo2 out2 cal_onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmp
