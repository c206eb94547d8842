.subckt acarect VDD VSS INP INN VRET IREF PD IOUT CAL CMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias VDD VSS IREF PD CAL pd_buf pdb boost boostb cal_on cal_onb ib_dda_n ib_dda_p ib_core_n ib_core_p iref_cal ib_cmp bias
xdda VDD VSS INP INN X vsense G pd_buf pdb ib_dda_n ib_dda_p dda
xcore VDD VSS G X IOUT ib_core_n ib_core_p vcn vcp xt xb yp yp yn yn rect_core
xsupport VDD VSS ib_core_n ib_core_p vcn vcp xt xb yp yp yn yn pd_buf pdb boost boostb core_support
xtrim VDD VSS X VRET vsense TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rtrim
xref VDD VSS iref_cal rtap TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 rref
xcmp VDD VSS rtap VRET cal_on cal_onb ib_cmp CMP cmp
.ends acarect
