* sensor inputs and loop nodes inside the core
cw_core_xt xdut.xt 0 15f
cw_core_xb xdut.xb 0 25f
cw_core_yp xdut.yp 0 15f
* yn runs along the eleven units of the output mirror
cw_core_yn xdut.yn 0 30f
cw_core_o1 xdut.xcore.o1 0 20f
cw_core_p3 xdut.xcore.p3 0 5f
cw_core_p4 xdut.xcore.p4 0 5f
cw_core_n2 xdut.xcore.n2 0 5f
cw_core_vcn xdut.vcn 0 20f
cw_core_vcp xdut.vcp 0 20f
