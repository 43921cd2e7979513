* ==============================================================================
* cmfb_step.sp    common-mode loops recovering from an output step
* ==============================================================================
.param cycles = 30
.param amp    = 0
.param fin    = 1k
.param phase  = 0
.param vdc    = 0
.param tramp  = 1n
.param vfrom  = {vdd}
.include labdsm_fixture.inc

* ------------------------------------------------------------------------------
* Output common-mode steps
* ------------------------------------------------------------------------------
* Both loops start from the settled state of labdsm_settled.inc with int1's
* outputs 100 mV above VCM and int2's 100 mV below. The summing nodes start at
* VCM, so the step is charge on the integrating capacitors as a disturbance
* leaves it.
.ic v(xdut.out1p)=1.0 v(xdut.out1n)=1.0 v(xdut.out2p)=0.8 v(xdut.out2n)=0.8
+   v(xdut.xint1.sump)=0.9 v(xdut.xint1.sumn)=0.9 v(xdut.xint2.sump)=0.9 v(xdut.xint2.sumn)=0.9
+   v(xdut.xint1.xota_cmc)=0.717 v(xdut.xint2.xota.cmc)=0.707
+   v(xdut.xint1.xota_rtp)=0.9 v(xdut.xint1.xota_rtn)=0.9 v(xdut.xint1.xota_rbp)=0.717 v(xdut.xint1.xota_rbn)=0.717
+   v(xdut.xint2.xota.rtp)=0.9 v(xdut.xint2.xota.rtn)=0.9 v(xdut.xint2.xota.rbp)=0.707 v(xdut.xint2.xota.rbn)=0.707

.include labdsm_latches.inc

.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.tran 2n {tstart + cycles * tclk} 0 {step_limit}

.control
run
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
rusage time
.endc
