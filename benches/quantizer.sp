* ==============================================================================
* quantizer.sp    threshold and hysteresis of each quantizer comparator
* ==============================================================================
* The inputs see 3 kOhm and 1 pF per side, about the output impedance and
* load of ota2 in its integrating phase.
.include ../spice/quantizer.sp
.include quantizer_bisect.inc

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd  avdd   0  {vdd}
vrefp  vrefp  0  1.3
vrefn  vrefn  0  0.5

* ------------------------------------------------------------------------------
* Quantizer and its loads
* ------------------------------------------------------------------------------
xdut inp inn vrefp vrefn p1 th0 th1 th2 th3 th4 th5 th6 th7 t14 t16 t18 avdd 0 quantizer

* dac2 input inverter and DWA interface on every output
cth0  th0  0  20f
cth1  th1  0  20f
cth2  th2  0  20f
cth3  th3  0  20f
cth4  th4  0  20f
cth5  th5  0  20f
cth6  th6  0  20f
cth7  th7  0  20f

.end
