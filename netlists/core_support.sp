.subckt core_support VDD VSS ibn ibp vcn vcp xt xb yp_drv yp_gate yn_drv yn_gate pd pdb boost boostb
* Cascode lines, power-down clamps and wake-up aids of rect_core. None of these devices
* needs matching, so they stay out of the drawn core.

* CASCODE LINES
* vcn: strong-inversion diode about 0.3 V above the cascodes' Vgs, so that the output mirror units
* keep 0.25 V of Vds at full scale, clear of the triode knee that moves their ratio
* five feed units of 0.2 uA each, so that the line reaches its level within the release pulse
XPCN1 vcn ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPCN2 vcn ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPCN3 vcn ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPCN4 vcn ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPCN5 vcn ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XNCN1 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7
XNCN2 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7
XNCN3 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7
XNCN4 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7
XNCN5 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7
* vcp: the same for the PMOS cascodes
XNCP vcp ibn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XPCP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7

* POWER-DOWN CLAMPS
XCL1 ibn pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.6 nrs=0.6
XCL2 vcn pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.6 nrs=0.6
XCL3 yn_gate pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.6 nrs=0.6
XCL4 ibp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.6 nrs=0.6
XCL5 vcp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.6 nrs=0.6
XCL6 yp_gate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.6 nrs=0.6

* WAKE-UP AIDS
* Each is off by 0.3 V or more in operation and conducts only while its sensor's input is far
* from the hold voltage, as after power-down release, when the loop node slews on Ib_p or Ib_n alone.
* Switches in their drains turn them off in power-down, where the sensor inputs float: with xb and xt
* left unclamped, PF has no path to draw current from VRET through the resistor.
XBP bpd xt yp_drv VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT: pulls yp to about xt + 0.45 V
XBPS bpd pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN bnd xb yn_drv VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT: pulls yn to about xb - 0.4 V
XBNS bnd pd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RELEASE BOOST
* ibp sets Ib_n and the 10*Ib_n removal, which must never exceed the mirror that it cancels, so its
* boost goes into a switched diode at the density of the XPD units: ibp lands near its level
XBIP ibp boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 4 uA at ss_cold
XBRP rp ibp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four times the XPD units' W/L
XBSP rp boostb ibp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LINE PRECHARGE
* While boost is high, each slow line is joined to a replica diode of its own generator or mirror,
* several times wider and fed several times the current, so that it lands at its zero-signal level
* when the pulse ends instead of slewing there on Ib_p (0.25 uA), Ib_n (0.1 uA) or 0.5 uA.
* NMOS switches throughout: the lines sit 0.3 to 1.1 V above VSS, where a PMOS switch with its
* gate at VSS barely conducts.
XRYP ryp ryp VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ yp replica, W/L 16, eight times that of XP3
XRYPS ryp boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4.4 to 5.2 uA over the corners with its gate at VDD
XRYPW ryp boost yp_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XRYN ryn ryn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ yn replica, W/L 4, eight times that of XN2
XRYNS ryn boostb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA (0.9 to 1.0 over the corners): yn lands near its zero-signal level, so the output stays near its pedestal
XRYNW ryn boost yn_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XRCP rcp rcp VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=8 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ vcp replica, eight times XPCP's width
XRCPS rcp boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4.4 to 5.2 uA, about eight times the 0.5 uA of XNCP
XRCPW rcp boost vcp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XRIN rin rin VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ ibn replica, W/L 2, four times that of XND and XND2
XRINS rin boostb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5.0 to 6.2 uA over the corners, about four times the 1 uA of ibn
XRINW rin boost ibn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
.ends core_support
