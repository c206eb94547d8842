.subckt dda VDD VSS INP INN X VRET G pd pdb ibn ibp

* NMOS BIAS
* Every ratio is made of identical units, as separate instances, fingers or m copies of the unit,
* because the kit's width dependence moves a ratio made by width alone by several percent.
XMnb ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ibn diode, 1 uA unit, gm/ID 13 at L=8, tt table: 0.25 uA/um
* nbf gets two units so that its 8 pF of folding-source gates charges in a few microseconds
XMnf1 nbf ibn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds nbf, unit of XMnb
XMnf2 nbf ibn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnp nbpc ibn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds nbpc, unit of XMnb
XMpn nbnc ibp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ feeds nbnc, unit of XMpb
XMnc nbnc nbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode bias, gm/ID 8 between the L=2 and L=4 tt tables (6 at 6.1 and 3.0 uA/um), tail Vds 0.15 V at ss_cold

* PMOS BIAS
XMpb ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ibp diode, gm/ID 12 at L=2, tt table: 0.34 uA/um, keeps ibp at 0.47 V at ss_cold
XMpf nbf nbf pfs VDD sky130_fd_pr__pfet_01v8 w=8 l=14 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ folding bias diode, two unit fingers of XMf1
XMpfs pfs pd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the diode in power-down, where nbf is held low; about 5 mV drop at 2 uA
XMpc nbpc nbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode bias, gm/ID 4 at L=4, tt table: 1.6 uA/um, folding source Vsd 0.4..0.5 V

* INPUT PAIRS
* After power-down entry the tails are off and the pairs charge their common-source nodes (and the
* p-wells tied to them) in weak inversion: the supply current decays as about 0.35 pC over the time
* since entry at tt.
* Each pair is a multi-tanh doublet of two sub-pairs with 6:1 widths and separate tails.
* In weak inversion the ratio offsets the sub-pairs by +-nUt ln 6, which holds the pair's Gm
* at +-100 mV between 0.86 (ss_cold) and 1.03 (ff_hot) of its Gm at balance, peak 1.10.
* Bodies sit on the sub-pair sources in isolated p-wells, so pair A (0.85..1.0 V) and pair B
* (0.8 V) keep the same slope factor and the same transfer shape.
* INN and X steer into f1, INP and VRET into f2, so G rises with INP and falls with X.
* The wide side of each sub-pair is six instances of the unit, never one device of six fingers,
* because the kit's binned library picks a model by an instance's whole width and has none above 100 um.
XMa1p1 f2 INP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ unit of XMa1n, six for the 6:1 ratio, gm/ID 25 at L=4, tt table: 0.016 uA/um
XMa1p2 f2 INP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa1p3 f2 INP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa1p4 f2 INP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa1p5 f2 INP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa1p6 f2 INP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa1n f1 INN sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ W*L 144 per unit, 0.35 mV sigma per doublet
XMa2p f2 INP sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa2n1 f1 INN sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa2n2 f1 INN sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa2n3 f1 INN sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa2n4 f1 INN sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa2n5 f1 INN sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMa2n6 f1 INN sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1x1 f1 X sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1x2 f1 X sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1x3 f1 X sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1x4 f1 X sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1x5 f1 X sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1x6 f1 X sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb1r f2 VRET sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2x f1 X sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2r1 f2 VRET sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2r2 f2 VRET sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2r3 f2 VRET sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2r4 f2 VRET sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2r5 f2 VRET sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMb2r6 f2 VRET sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58

* TAILS
* Tail mismatch inside a doublet becomes offset and tail A against tail B becomes gain error,
* so each 4 uA tail is four unit fingers of W*L 32 rather than one unit repeated with m.
* W*L 32 keeps the gate load on ibn, and so the wake-up time, small.
XMtca1 sa1 nbnc ta1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak-inversion cascode, gm/ID 22 at L=0.5, tt table: 0.26 uA/um
XMta1 ta1 ibn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ 4 uA, four fingers of XMnb
XMtca2 sa2 nbnc ta2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMta2 ta2 ibn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMtcb1 sb1 nbnc tb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb1 tb1 ibn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32
XMtcb2 sb2 nbnc tb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtb2 tb2 ibn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32

* FOLDED CASCODE
* In power-down the folding sources stay on (f1, f2 at VDD) while nbpc is clamped to VDD and d1, o1
* to VSS, so XMc1 and XMc2 hold the whole supply at Vgs = 0: their subthreshold leakage, about 10 nA
* each at ff_hot, is most of the block's power-down supply current.
XMf1 f1 nbf VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=14 nf=12 ad=13.92 as=13.92 pd=55.76 ps=55.76 $ 12 uA, gm/ID 6 at L=8, tt table: 0.42 uA/um scaled to L=14, W*L 672; 4 uA left for each cascode branch sets G's slew at 1 V/us
XMf2 f2 nbf VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=14 nf=12 ad=13.92 as=13.92 pd=55.76 ps=55.76
XMc1 d1 nbpc f1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=37.16 ps=45.16 $ 4 uA, gm/ID 14 at L=2, tt table: 0.12 uA/um, L=2 for the power-down leakage into the d1 and o1 clamps at ff_hot
XMc2 o1 nbpc f2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=37.16 ps=45.16
XMlc1 d1 nbnc s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the tail cascodes
XMlc2 o1 nbnc s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1 s1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=4 ad=5.8 as=5.8 pd=22.32 ps=30.32 $ gm/ID 14.5 at L=8, tt table: 0.23 uA/um, low gm against offset; d1 stays near o1, whose level XMd sets
XMl2 s2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=4 ad=5.8 as=5.8 pd=22.32 ps=30.32

* SECOND STAGE
XMd G o1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 uA, gm/ID 21 at L=1, tt table: 0.30 uA/um, saturated down to G = 0.08 V
XMo G ibp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 m=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ six units of XMpb, Vdsat 0.12 V at ss_cold (gm/ID 14 at L=2)

* COMPENSATION
XCc mz G sky130_fd_pr__cap_mim_m3_1 w=46 l=46 $ 4.2 pF, loop unity gain near 1 MHz against the pair B gate load on X, bottom plate (c1) on G
XRz mz o1 VSS sky130_fd_pr__res_high_po w=0.69 l=31 $ about 15 kOhm, twice 1/gm of XMd, zero in the left half plane

* POWER-DOWN CLAMPS
XSnb ibn pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSnc nbnc pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSd1 d1 pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSo1 o1 pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpb ibp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nbf is held low, not high: the folding sources then charge f1 and f2 to VDD in power-down
* (tails and cascodes are off, so no current flows) and are on at release, before the tails
* can pull f1 and f2 into the pairs' triode region.
XSpf nbf pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpc nbpc pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* G PARKING SWITCH
XSgn G pd VRET VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSgp G pdb VRET VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dda
