* ==============================================================================
* labdsm_settled.inc    settled start of the whole modulator
* ==============================================================================
.param tramp = 1n
.param vfrom = {vdd}

* Integrator outputs and summing nodes at VCM. The CMFB gates and refresh
* capacitors take their settled tt values, because with the switch network
* all capacitive the operating point leaves them to gmin and the common
* modes then take about ten cycles to recover.
.ic v(xdut.out1p)=0.9 v(xdut.out1n)=0.9 v(xdut.out2p)=0.9 v(xdut.out2n)=0.9
+   v(xdut.xint1.sump)=0.9 v(xdut.xint1.sumn)=0.9 v(xdut.xint2.sump)=0.9 v(xdut.xint2.sumn)=0.9
+   v(xdut.xint1.xota_cmc)=0.717 v(xdut.xint2.xota.cmc)=0.707
+   v(xdut.xint1.xota_rtp)=0.9 v(xdut.xint1.xota_rtn)=0.9 v(xdut.xint1.xota_rbp)=0.717 v(xdut.xint1.xota_rbn)=0.717
+   v(xdut.xint2.xota.rtp)=0.9 v(xdut.xint2.xota.rtn)=0.9 v(xdut.xint2.xota.rbp)=0.707 v(xdut.xint2.xota.rbn)=0.707

.include labdsm_latches.inc
