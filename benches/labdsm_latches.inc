* ==============================================================================
* labdsm_latches.inc    defined start of the quantizer's SR latches
* ==============================================================================
* The operating point leaves the SR latches metastable at mid-rail, and how
* they fall then depends on roundoff. They start at the mid code, TH0 to TH3
* high, which the zero differential start and the DWA reset both give.
.ic v(xdut.xquant.xcomp1.q)=1.6 v(xdut.xquant.xcomp1.qb)=0 v(xdut.xquant.xcomp2.q)=1.6 v(xdut.xquant.xcomp2.qb)=0
+   v(xdut.xquant.xcomp3.q)=1.6 v(xdut.xquant.xcomp3.qb)=0 v(xdut.xquant.xcomp4.q)=1.6 v(xdut.xquant.xcomp4.qb)=0
+   v(xdut.xquant.xcomp5.q)=0 v(xdut.xquant.xcomp5.qb)=1.6 v(xdut.xquant.xcomp6.q)=0 v(xdut.xquant.xcomp6.qb)=1.6
+   v(xdut.xquant.xcomp7.q)=0 v(xdut.xquant.xcomp7.qb)=1.6 v(xdut.xquant.xcomp8.q)=0 v(xdut.xquant.xcomp8.qb)=1.6
