* bias lines from bias to the dda and the core, about 100 um each
cw_bias_dda_n xdut.ib_dda_n 0 20f
cw_bias_dda_p xdut.ib_dda_p 0 20f
cw_bias_core_n xdut.ib_core_n 0 20f
cw_bias_core_p xdut.ib_core_p 0 20f
* power-down lines to every block
cw_bias_pd xdut.pd_buf 0 30f
cw_bias_pdb xdut.pdb 0 30f
cw_bias_boost xdut.boost 0 20f
cw_bias_boostb xdut.boostb 0 20f
cw_bias_vgp xdut.xbias.vgp 0 10f
cw_bias_vgn xdut.xbias.vgn 0 10f
cw_bias_vcp xdut.xbias.vcp 0 10f
cw_bias_vcn xdut.xbias.vcn 0 10f
