.subckt acarect VDD VSS INP INN VRET IREF PD IOUT
xbias VDD VSS IREF PD pd_buf pdb boost boostb ib_dda_n ib_dda_p ib_core_n ib_core_p bias
xdda VDD VSS INP INN X VRET G pd_buf pdb ib_dda_n ib_dda_p dda
xcore VDD VSS G X IOUT ib_core_n ib_core_p vcn vcp xt xb yp yp yn yn rect_core
xsupport VDD VSS ib_core_n ib_core_p vcn vcp xt xb yp yp yn yn pd_buf pdb boost boostb core_support
xrret X VRET VSS rret
.ends acarect
