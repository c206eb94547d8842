* X: wiring to rret and dda, NF's p-well over its deep n-well, PF's n-well
cw_top_x xdut.x 0 120f
cw_top_g xdut.g 0 30f
* core_support beside rect_core, a short track on each shared net
cw_top_xt xdut.xt 0 5f
cw_top_xb xdut.xb 0 5f
cw_top_yp xdut.yp 0 5f
cw_top_yn xdut.yn 0 5f
cw_top_vcn xdut.vcn 0 5f
cw_top_vcp xdut.vcp 0 5f
