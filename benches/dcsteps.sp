* ==============================================================================
* dcsteps.sp    bitstream mean of the whole modulator at a DC input
* ==============================================================================
.param cycles = 120
.param amp    = 0
.param fin    = 1k
.param phase  = 0
.param vdc    = 0.04
.include labdsm_fixture.inc
.include labdsm_settled.inc

.include labdsm_codes.inc

* ------------------------------------------------------------------------------
* Ladder taps at the strobes
* ------------------------------------------------------------------------------
* The trim and the comparators' reference pairs kick the taps, which must be
* back within 1 mV of their divider values when P1 rises and the comparators
* strobe.
.save v(xdut.p1) v(xdut.t2) v(xdut.t4) v(xdut.xquant.t9) v(xdut.xquant.t11) v(xdut.xquant.t13)
+     v(xdut.xquant.t15) v(xdut.xquant.t17) v(xdut.xquant.t19) v(xdut.xquant.t21) v(xdut.xquant.t23)
.control
wrdata taps.txt v(xdut.p1) v(xdut.t2) v(xdut.t4) v(xdut.xquant.t9) v(xdut.xquant.t11) v(xdut.xquant.t13) v(xdut.xquant.t15) v(xdut.xquant.t17) v(xdut.xquant.t19) v(xdut.xquant.t21) v(xdut.xquant.t23)
.endc
