quantizer    threshold and hysteresis of each quantizer comparator
* ==============================================================================
* quantizer.sp    threshold and hysteresis of each quantizer comparator
* ==============================================================================
* Each input sees 3.2 kOhm and 0.8 pF, ota2's output impedance at 300 MHz while
* it holds in phase 1 at its largest corner (ss_hot, 3.11 kOhm and 0.78 pF),
* rounded up. The ota2_strobe rows hold ota2 to it at every corner.
.param rsource = 3.2k
.param csource = 0.8p
.include ../spice/quantizer.sp
.include quantizer_bisect.inc

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vavdd  avdd   0      {vdd}
vrefp  vrefp  0      1.3
vrefn  vrefn  0      0.5
ibias  avdd   ibias  10u
rbias  avdd   ibias  10meg
xbias  ibias  vbn    avdd  0  bias

* ------------------------------------------------------------------------------
* Quantizer and its loads
* ------------------------------------------------------------------------------
xdut   inp inn vrefp vrefn p1 vbn th0 th1 th2 th3 th4 th5 th6 th7 t2 t4 avdd 0 quantizer

* dac2 input inverter and DWA interface on every output
cth0   th0  0  20f
cth1   th1  0  20f
cth2   th2  0  20f
cth3   th3  0  20f
cth4   th4  0  20f
cth5   th5  0  20f
cth6   th6  0  20f
cth7   th7  0  20f

.end
