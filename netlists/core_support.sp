.subckt core_support VDD VSS ibn ibp vcn vcp xt xb yp_drv yp_gate yn_drv yn_gate pd pdb
* Cascode lines, power-down clamps and wake-up aids of rect_core. None of these devices
* needs matching, so they stay out of the drawn core.

* CASCODE LINES
* vcn: strong-inversion diode about 0.3 V above the cascodes' Vgs, so that the output mirror units
* keep 0.25 V of Vds at full scale, where 0.1 V left their ratio 2 % high
XPCN vcn ibp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XNCN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.7 nrs=0.7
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
* Switches in their drains turn them off in power-down, where the sensor inputs float; clamping
* those inputs instead let PF draw current from VRET through the resistor.
XBP bpd xt yp_drv VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT: pulls yp to about xt + 0.45 V
XBPS bpd pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN bnd xb yn_drv VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT: pulls yn to about xb - 0.4 V
XBNS bnd pd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends core_support
