* ==============================================================================
* model_int2_cycles.inc    int2 cycle by cycle at the corner's clock edges
* ==============================================================================
.include ../spice/int2.sp

.param vcm  = 0.9

* settled output common mode and CMFB gate, set by the run
.param cm0  = 0.9
.param cmc0 = 0.72

* ------------------------------------------------------------------------------
* Integrator and bias
* ------------------------------------------------------------------------------
xdut    inp inn outp outn vcm vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7
+       p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int2

* 10 uA with 10 MOhm in parallel
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* The inputs, TH and the phases are the run's sources, written with the deck.
vavdd   avdd    0       {vdd}
vavss   avss    0       0
vrefp   vrefp   0       1.3
vrefn   vrefn   0       0.5
vvcm    vcm     0       {vcm}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* The run writes the phase sources with the deck, each edge placed where the
* corner's clock generator run puts it. The clock generator itself doubled the
* run's time points and cost it three and a half times the CPU time at tt.
* The sources leave out the shapes and skews of its edges.

* ------------------------------------------------------------------------------
* Quantizer load, per side
* ------------------------------------------------------------------------------
* eight comparator preamplifier input gates at their tail and load levels, as
* in ota2_loop.sp, and the routing to the comparators
vptail  ptail   0       0.35
vpout   pout    0       1.4
xmqp0   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp1   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp2   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp3   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp4   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp5   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp6   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp7   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn0   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn1   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn2   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn3   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn4   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn5   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn6   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn7   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwirep  outp    0       50f
cwiren  outn    0       50f

* ------------------------------------------------------------------------------
* Bench resistors, 1 kOhm per pin
* ------------------------------------------------------------------------------
rinp    srcp    inp     1k
rinn    srcn    inn     1k
rth0    ths0    th0     1k
rth1    ths1    th1     1k
rth2    ths2    th2     1k
rth3    ths3    th3     1k
rth4    ths4    th4     1k
rth5    ths5    th5     1k
rth6    ths6    th6     1k
rth7    ths7    th7     1k

* ------------------------------------------------------------------------------
* Settled start
* ------------------------------------------------------------------------------
* The run starts in phase 2 with the CMFB's capacitive nodes at the values of
* a DC run of the same corner, as model_int1_cycles.inc does.
.ic v(outp)={cm0} v(outn)={cm0} v(xdut.sump)={vcm} v(xdut.sumn)={vcm}
+   v(xdut.xota.cmc)={cmc0} v(xdut.xota.rtp)={cm0} v(xdut.xota.rtn)={cm0}
+   v(xdut.xota.rbp)={cmc0} v(xdut.xota.rbn)={cmc0}

.save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)
.end
