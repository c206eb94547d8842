.subckt bias VDD VSS IREF PD CAL pd_buf pdb boost boostb cal_on cal_onb ib_dda_n ib_dda_p ib_core_n ib_core_p iref_cal ib_cmp
* The buffered power-down output is called pd_buf because SPICE names ignore case,
* so a port named pd would be shorted to PD.

* POWER-DOWN LOGIC
XMPI1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for ff_hot leakage
XMNI1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMPI2 pd_buf pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for ff_hot leakage
XMNI2 pd_buf pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
* late release: pd_late falls 0.11 to 0.17 us after pd_buf, so the reference stays a diode while the
* drains of its copies jump at the release and kick nref through their gate overlap; rises with pd_buf
XMPL1 late_slow pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMNL1 late_slow pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets the delay
XCL late_slow VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF
XMPL2 pdb_late late_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=2 against crowbar current on the slow edge
XMNL2 pdb_late late_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL3 pd_late pdb_late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL3 pd_late pdb_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REGULATED REFERENCE
* The pin is held at vr by amp A driving the gate line nref, so IREF meets the source's
* 100 MOhm at about 0.1 V. In power-down and for 0.15 us after it XMNPD makes XMNREF a diode
* again, so nref keeps its level through the release and the one-shot's copy is timed from IREF.
XMNREF IREF nref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 2.5 in weak inversion, saturated at 0.09 V, gm/ID 20 at L=8, tt table: 0.061 uA/um
XMNPD IREF pd_late nref VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode switch, on in power-down
XMNSU VDD IREF nref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up, conducts only while the pin stands a threshold above nref
* AMPLIFIER LINE
* its own diode, small and quick, because vgp swings to VSS for a while after the release
XMNAB sab nref VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ eighth of MNGP, 0.125 uA
XMNABS vab pdb_late sab VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open in power-down
XMPAB vab vab VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, so the line is up within the delayed release; gm/ID 13 at L=2, tt table: 0.3 uA/um
XMPCLA vab pdb_late VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
* pin target vr: an eighth of IREF into 990 kOhm, 0.088 to 0.106 V over the corners
XMPR vr vab VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ repeat of MPAB
XRR1 vr r1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 110 kOhm each
XRR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRR9 r8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110
* amp A: PMOS pair for inputs near VSS, NMOS mirror load; nref rises with the pin
XMPAT sa vab VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail, repeat of MPAB
XMPA1 da IREF sa VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate, as the tail's step at the release couples into the pin through it; gm/ID 15 at L=4, tt table: 0.071 uA/um
XMPA2 nref vr sa VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeat of MPA1
XMNA1 da da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 18 at L=4, tt table: 0.23 uA/um
XMNA2 nref da VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 18 at L=4, tt table: 0.23 uA/um
XMNCLA da pd_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps XMNA2 off in power-down, where it would take IREF from the diode

* PMOS GATE LINE
* MNGP has no cascode because a VCN cascode here would close a loop with a zero-current state.
* Its drain follows VDD, which shifts every output by up to 2 % over the corners.
XMNGP sgp nref VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 uA at tt with MNREF's drain at the pin, 0.95 to 1.08 uA over the corners; L=4 for a small gate; gm/ID 20 at L=4, tt table: 0.13 uA/um
XMNGPS vgp pdb sgp VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open in power-down
XMPGPC vgp vcp pgp VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um
XMPGP pgp vgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12 at L=2, tt table: 0.34 uA/um

* PMOS CASCODE GATE LINE
XMNCP scp nref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of MNGP, 0.5 uA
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
* boost is high from power-down release until ct, discharged by one IREF copy on nref, falls through
* the first inverter. IREF is present in power-down and ct starts from VDD, so the pulse
* lasts about C*VDD/2/IREF at every corner. ct is recharged in power-down within tens of ns.
XMNT nt nref VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of MNGP, 1 uA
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

* CALIBRATION LOGIC
* cal_onb = not (CAL and pdb)
XMPN1 cal_onb CAL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=1 for ff_hot leakage
XMPN2 cal_onb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN1 cal_onb CAL nn VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 nn pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN3 cal_on cal_onb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN3 cal_on cal_onb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CALIBRATION COPY
* XMNK repeats XMNREF, and amp B holds its drain dk at the pin's voltage through the cascode
* XMNKC, so the two see the same Vds: at 0.1 V a Vds difference of 10 mV moves the ratio by about 1 %.
XMNK dk nref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ repeat of MNREF
XMNKC vpk gk dk VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 21 at L=1, tt table: 0.25 uA/um
* amp B: dk against the pin; gk falls as dk rises
XMPKAT sbt vab VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail, repeat of MPAB
XMPKAS sb cal_onb sbt VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open without CAL
XMPKA1 gk dk sb VDD sky130_fd_pr__pfet_01v8 w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ gm/ID 15 at L=8, tt table: 0.035 uA/um
XMPKA2 db IREF sb VDD sky130_fd_pr__pfet_01v8 w=2.8 l=8 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ gm/ID 15 at L=8, tt table: 0.035 uA/um
XMNKA1 gk db VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 18 at L=4, tt table: 0.23 uA/um
XMNKA2 db db VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/ID 18 at L=4, tt table: 0.23 uA/um
XCK gk VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, dominant pole of amp B's loop
* PMOS mirror, cascoded; the input's gate is taken at its cascode's drain, so both mirror
* devices sit at the same Vsd whatever the output voltage
XMPK pkm vpk VDD VDD sky130_fd_pr__pfet_01v8 w=12.8 l=16 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ with MPKS one W/L 0.4 device of 410 um2, for matching; gm/ID 7, tt table at L=8: 0.31 uA/um
XMPKS pk vpk pkm VDD sky130_fd_pr__pfet_01v8 w=12.8 l=16 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ series half, the models end at L=20
XMPKC vpk vpkc pk VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um
XMPKO pkom vpk VDD VDD sky130_fd_pr__pfet_01v8 w=12.8 l=16 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ repeat of MPK
XMPKOS pko vpk pkom VDD sky130_fd_pr__pfet_01v8 w=12.8 l=16 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ repeat of MPKS
XMPKOC iref_cal vpkc pko VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ repeat of MPKC
* cascode line: a quarter replica of MPKC above a drop of about 0.35 V, clear of MPK's 0.24 V of Vdsat
XMNKB skb nref VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ quarter of MNGP, 0.25 uA
XMNKBS vpkc cal_on skb VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open without CAL
XMPKB1 pkb vpkc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the drop across MPK
XMPKB2 vpkc vpkc pkb VDD sky130_fd_pr__pfet_01v8 w=1.75 l=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ quarter of MPKC
* clamps without CAL
XMNCLK gk cal_onb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMPCLK1 vpk cal_on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage
XMPCLK2 vpkc cal_on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1 for ff_hot leakage

* COMPARATOR CURRENT
* The switch sits between mirror and cascode, where it has 1.6 V of drive at every corner.
XMPCM pcm vgp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 12 at L=2, tt table: 0.34 uA/um
XMPCMS pcms cal_onb pcm VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, open without CAL
XMPCMC ib_cmp vcp pcms VDD sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 15 at L=2, tt table: 0.14 uA/um
.ends bias
