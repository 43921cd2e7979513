* ==============================================================================
* model_int1_cycles.inc    int1 clocked by clockgen, cycle by cycle
* ==============================================================================
.param vcm    = 0.9
.param fclk   = 1.28e6
.param tclk   = {1 / fclk}
.param tstart = 20n

* settled output common mode and CMFB gate, set by the run
.param cm0    = 0.895
.param cmc0   = 0.717

* ------------------------------------------------------------------------------
* Integrator, bias and ladder
* ------------------------------------------------------------------------------
* These three come first and in the order of model_int1_dc.sp, so that their
* mismatch draws under a sample's seed are the same in both decks.
xdut    inp inn outp outn vcm vrefp vrefn t2 t4
+       sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4
+       p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int1

* 10 uA with 10 MOhm in parallel
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias

xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 t4 t2 avss ladder

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------
* AVDD, the inputs, SEL and TRIM are the schedule's sources, written with the
* deck. AVDD feeds the clock generator as well as int1.
vavss   avss    0       0
vrefp   vrefp   0       1.3
vrefn   vrefn   0       0.5
vvcm    vcm     0       {vcm}

* ------------------------------------------------------------------------------
* Clock through 50 Ohm with 2 ns edges
* ------------------------------------------------------------------------------
vclk    clksrc  0       pulse(0 {vdd} {tstart} 2n 2n {tclk / 2 - 2n} {tclk})
rclk    clksrc  clk     50
xclock  clk p1 p1b p1d p1db p2 p2b p2d p2db avdd avss clockgen

* ------------------------------------------------------------------------------
* Second integrator's sampling load
* ------------------------------------------------------------------------------
* The eight 100 fF Cs2 units of a side as one 800 fF MIM on through both
* phases.
xcsp    outp    avss    sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcsn    outn    avss    sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95

* ------------------------------------------------------------------------------
* Bench resistors, 1 kOhm per pin
* ------------------------------------------------------------------------------
rinp    srcp    inp     1k
rinn    srcn    inn     1k
rsel0   sels0   sel0    1k
rsel1   sels1   sel1    1k
rsel2   sels2   sel2    1k
rsel3   sels3   sel3    1k
rsel4   sels4   sel4    1k
rsel5   sels5   sel5    1k
rsel6   sels6   sel6    1k
rsel7   sels7   sel7    1k
rtrim0  trims0  trim0   1k
rtrim1  trims1  trim1   1k
rtrim2  trims2  trim2   1k
rtrim3  trims3  trim3   1k
rtrim4  trims4  trim4   1k

* ------------------------------------------------------------------------------
* Settled start
* ------------------------------------------------------------------------------
* The run starts in phase 2, with the refresh capacitors on the outputs and
* the CMFB gate. The operating point leaves these capacitive nodes to gmin,
* and the output common mode settles over more than ten cycles from a start
* a few millivolts off, moving the offset by several microvolts. The run sets
* cm0 and cmc0 from a DC run of the same corner and sample.
.ic v(outp)={cm0} v(outn)={cm0} v(xdut.sump)={vcm} v(xdut.sumn)={vcm}
+   v(xdut.xota_cmc)={cmc0} v(xdut.xota_rtp)={cm0} v(xdut.xota_rtn)={cm0}
+   v(xdut.xota_rbp)={cmc0} v(xdut.xota_rbn)={cmc0}

.save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
.end
