.subckt bias VDD VSS IREF PD pd_buf pdb boost boostb ib_dda_n ib_dda_p ib_core_n ib_core_p
* The buffered power-down output is called pd_buf because SPICE names ignore case,
* so a port named pd would be shorted to PD.

* POWER-DOWN LOGIC
XMPI1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for ff_hot leakage
XMNI1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMPI2 pd_buf pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for ff_hot leakage
XMNI2 pd_buf pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage

* REFERENCE
* IREF keeps its diode in power-down. The sinks it drives open at their drains instead.
XMNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm/ID 15 at L=4, tt table: 0.44 uA/um

* PMOS GATE LINE
* MNGP has no cascode because a VCN cascode here would close a loop with a zero-current state.
* Its drain follows VDD, which shifts every output by up to 2 % over the corners.
XMNGP sgp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of MNREF, gm/ID 15 at L=4, tt table: 0.44 uA/um
XMNGPS vgp pdb sgp VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open in power-down
XMPGPC vgp vcp pgp VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um
XMPGP pgp vgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12 at L=2, tt table: 0.34 uA/um

* PMOS CASCODE GATE LINE
XMNCP scp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of MNREF, 0.45 uA
XMNCPS vcp pdb scp VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open in power-down
XMPCY vcp vcp pcp VDD sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ replica of MPGPC at half current, gm/ID 15 at L=2, tt table: 0.14 uA/um
XMPCX pcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets 0.19 V across the PMOS mirrors at tt, gm/ID 4 at L=8, tt table: 0.8 uA/um

* NMOS CASCODE GATE LINE
XMPCN pcn vgp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of MPGP, 0.65 uA at tt
XMPCNC vcn vcp pcn VDD sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ half of MPGPC, gm/ID 15 at L=2, tt table: 0.14 uA/um
XMNCY vcn vcn ncn VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of MNGNC, gm/ID 19 at L=2, tt table: 0.35 uA/um
XMNCX ncn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets 0.23 V across the NMOS mirrors at tt, gm/ID 4.5 at L=8, tt table: 2.4 uA/um

* NMOS GATE LINE
XMPGN pgn vgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12 at L=2, tt table: 0.34 uA/um
XMPGNC vgn vcp pgn VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um
XMNGNC vgn vcn ngn VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 20 at L=2, tt table: 0.26 uA/um
XMNGN ngn vgn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm/ID 15 at L=4, tt table: 0.44 uA/um

* SOURCED OUTPUTS
XMPDN pdn vgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12 at L=2, tt table: 0.34 uA/um
XMPDNC ib_dda_n vcp pdn VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um
XMPCO pco vgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12 at L=2, tt table: 0.34 uA/um
XMPCOC ib_core_n vcp pco VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um

* SUNK OUTPUTS
XMNDP ndp vgn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm/ID 15 at L=4, tt table: 0.44 uA/um
XMNDPC ib_dda_p vcn ndp VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 20 at L=2, tt table: 0.26 uA/um
XMNCO nco vgn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ gm/ID 15 at L=4, tt table: 0.44 uA/um
XMNCOC ib_core_p vcn nco VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 20 at L=2, tt table: 0.26 uA/um

* POWER-DOWN CLAMPS
XMPCL1 vgp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMPCL2 vcp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMNCL1 vcn pd_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMNCL2 vgn pd_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
* RELEASE ONE-SHOT
* boost is high from power-down release until ct, discharged by one IREF copy, falls through
* the first inverter. IREF is present in power-down and ct starts from VDD, so the pulse
* lasts about C*VDD/2/IREF at every corner. ct is recharged in power-down within tens of ns.
XMNT nt IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of MNREF, 1 uA
XMNTS ct pdb nt VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open in power-down
XMPTR ct pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharge in power-down
XCT ct VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, 0.6 us at 1 uA over 0.9 V
XMPT1 t1 ct VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=2 against crowbar current on the slow edge
XMNT1 t1 ct VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT2 t2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 t2 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boostb = not (pdb and t2)
XMPB1 boostb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 boostb t2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 boostb pdb nb VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 nb t2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB3 boost boostb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB3 boost boostb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RELEASE PRECHARGE OF THE DDA'S NMOS LINE
* ib_dda_n carries the gates of the four tails and the folding feeds, several pF, which 1 uA takes
* about 2 us to charge; the dda's cascode lines and tails wait on it. While boost is high it is
* joined to a replica of XMnb eight times as wide fed about eight times 1 uA.
XRDN rdn rdn VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ replica of the dda's XMnb, W/L 4
XRDNS rdn boostb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 9 to 11 uA over the corners with its gate at VSS
XRDNW rdn boost ib_dda_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
.ends bias
