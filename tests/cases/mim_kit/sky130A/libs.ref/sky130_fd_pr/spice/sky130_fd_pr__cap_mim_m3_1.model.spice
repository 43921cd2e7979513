* ==============================================================================
* sky130_fd_pr__cap_mim_m3_1.model.spice    stand-in for the kit's classic MIM
* ==============================================================================
.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
.param carea = 'camimc*(wc)*(lc)'
.param czero = 'carea + cperim+MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01*2.8*(carea + cperim)/sqrt(wc*lc*mf)'
.ends
