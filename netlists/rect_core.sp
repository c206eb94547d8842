.subckt rect_core VDD VSS G X IOUT ibn ibp vcn vcp xt xb yp_drv yp_gate yn_drv yn_gate

* FOLLOWERS
* NF: W/L 0.8, small for a small overlap current at Vid = 0, yet carrying full scale at ss_cold
* with G inside its margins. At Vid = 0 the loop holds NF and PF at equal
* subthreshold currents, whose sum the sensors pass on ten times: 31 nA at ff_hot. 1.1 uA at
* ss_cold is 550 nA/um, Vgs about 0.6 V (L=2 ss_cold table), which keeps G under its high margin
XNF xt G X X sky130_fd_pr__nfet_01v8_lvt w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
* PF: W/L 100, for the same overlap reason; 0.91 uA at ss_cold is 9 nA/um, which
* needs Vsg 0.57 V (L=1 ss_cold table), which keeps G above its low margin (0.13 V worst)
XPF xb G X X sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 nrd=0.003 nrs=0.003

* SENSOR_P
* shunt and 1:1 copy: W*L = 288 um^2 each, so the copy error on Ib_p, times ten at IOUT, stays a small
* part of the pedestal spread; gm/ID 15..12 at 0.5..1.4 uA (L=8 tt table at the same W/L).
* A larger mirror loads the sensor loops that set wake-up, a smaller one costs sensor_n's loop phase
* margin; 288 um^2 is the compromise between the two
XP3 p3 yp_gate VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=12 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.012 nrs=0.012
XP3C xt vcp p3 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.04 nrs=0.04
* follower: 5x lower density than the cascode, so the cascode keeps about 0.1 V
XP1 yp_drv vcp xt VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 nrd=0.015 nrs=0.015
* Ib_p sink: cascode is a replica of sensor_n's follower so the bottom device sits at the hold voltage.
* Ib_p = 0.25 uA (W/L 1/4 of the 0.5 of the ibn diodes): its copy error is multiplied by ten at IOUT,
* so it is kept as small as start-up time allows. Two stacked 5/20 units (L 20 is the longest
* nfet_01v8 bin) give W*L 200 um^2 for about 0.35 % sigma
XNBP1 nbp1 ibn nbp1s VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06
XNBP1S nbp1s ibn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06
XNBP1C yp_drv vcn nbp1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06

* 1:1 MIRROR INTO SENSOR_N
XP4 p4 yp_gate VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=12 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.012 nrs=0.012
XP4C xb vcp p4 VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.04 nrs=0.04
* Ib_p removal at sensor_n's input, same units and drain voltage as the sink above
XNBP2 xb ibn nbp2s VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06
XNBP2S nbp2s ibn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.06 nrs=0.06

* SENSOR_N
* shunt: one unit of the output mirror, gm/ID 22..12 at 0.1..1.4 uA (L=8 tt table); W*L 32 per unit
* for the 1:10 ratio's share of the pedestal spread
XN2 n2 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XN2C xb vcn n2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
* follower: LVT at the cascode's density, so the cascode keeps the LVT-to-standard Vt difference
XN1 yn_drv vcn xb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
* Ib_n source, cascoded on the sensor_p cascode line: 0.1 uA, the least that holds sensor_n. Its error is
* multiplied by ten at IOUT, so it is two parallel stacks of two 2/16 units (W/L 1/10 of the 1.25 of
* the pb diodes, W*L 128), which hold the spread of 10*Ib_n against the removal to 7 nA. The stacks'
* body effect lowers the current by about 2 %, which the removal's width takes up
XPBN1A pbn1 ibp pbn1a VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPBN1B pbn1a ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPBN1C pbn1 ibp pbn1b VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPBN1D pbn1b ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPBN1K yn_drv vcp pbn1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.3 nrs=0.3

* 1:10 OUTPUT MIRROR
XO1 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO2 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO3 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO4 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO5 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO6 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO7 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO8 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO9 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO10 o1 yn_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO1C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO2C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO3C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO4C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO5C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO6C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO7C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO8C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO9C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
XO10C IOUT vcn o1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07

* PEDESTAL REMOVAL
* ten Ib_n units at W 1.735 against 2: narrow-width effect makes that about 5 % less current. With the
* followers' overlap the pedestal is about 61..96 nA over the corners, the most that stays under 100 nA
* at ff_hot, so that the mismatch spread rarely reaches zero. The removal enters o1, below the output
* cascodes: while the mirror units sink less than the removal (wake-up), o1 rises and the removal
* saturates out instead of sourcing from IOUT
XR1 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR2 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR3 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR4 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR5 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR6 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR7 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR8 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR9 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR10 r1 ibp VDD VDD sky130_fd_pr__pfet_01v8 w=1.735 l=16 ad=0.503 as=0.503 pd=4.05 ps=4.05 nrd=0.17 nrs=0.17
XR1C o1 vcp r1 VDD sky130_fd_pr__pfet_01v8 w=9.7 l=2 nf=2 ad=1.41 as=2.81 pd=10.28 ps=20.56 nrd=0.03 nrs=0.03

* BIAS LINES
* nb: 1 uA from bias, 5x the Ib_p unit
XND ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XND2 ibn ibn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
* pb: 1 uA from bias, 5x the Ib_n unit
XPD1 ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPD2 ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPD3 ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPD4 ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPD5 ibp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
.ends rect_core
