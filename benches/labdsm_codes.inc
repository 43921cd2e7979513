* ==============================================================================
* labdsm_codes.inc    transient of the modulator that records DOUT
* ==============================================================================
.save v(dout0) v(dout1) v(dout2) v(dout3)
.tran 2n {tstart + cycles * tclk} 0 10n

.control
* The DWA bridges would cut trtol to 1 and more than double the time points.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3)
rusage time
.endc
