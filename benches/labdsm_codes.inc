* ==============================================================================
* labdsm_codes.inc    transient of the modulator that records DOUT
* ==============================================================================
.save v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.p1) v(xdut.out2p) v(xdut.out2n)
.tran 2n {tstart + cycles * tclk} 0 {step_limit}

.control
run
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3)
wrdata strobes.txt v(xdut.p1) v(xdut.out2p) v(xdut.out2n)
rusage all
.endc
