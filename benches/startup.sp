* ==============================================================================
* startup.sp    whole modulator from a 10 us supply ramp
* ==============================================================================
* No initial conditions: every node starts from the unpowered operating
* point, and the clock runs through the ramp.
.param cycles = 100
.param amp    = 0
.param fin    = 1k
.param phase  = 0
.param vdc    = 0
.param tramp  = 10u
.param vfrom  = 0
.include labdsm_fixture.inc

.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.tran 2n {tstart + cycles * tclk} 0 10n

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.endc
