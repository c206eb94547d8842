* X: wiring to rtrim and dda, NF's p-well over its deep n-well, PF's n-well
cw_top_x xdut.x 0 120f
cw_top_g xdut.g 0 30f
* core_support beside rect_core, a short track on each shared net
cw_top_xt xdut.xt 0 5f
cw_top_xb xdut.xb 0 5f
cw_top_yp xdut.yp 0 5f
cw_top_yn xdut.yn 0 5f
cw_top_vcn xdut.vcn 0 5f
cw_top_vcp xdut.vcp 0 5f
* trim and calibration, about 100 um each
cw_top_vsense xdut.vsense 0 20f
cw_top_rtap xdut.rtap 0 20f
cw_top_iref_cal xdut.iref_cal 0 20f
cw_top_ib_cmp xdut.ib_cmp 0 20f
cw_top_cal_on xdut.cal_on 0 20f
cw_top_cal_onb xdut.cal_onb 0 20f
