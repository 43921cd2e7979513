* ==============================================================================
* bisect_standin.sp    threshold bisection against a behavioural quantizer
* ==============================================================================
* Each stand-in comparator is a Schmitt trigger, so its threshold is
* base + offset + hysteresis/2 from a low decision and base + offset -
* hysteresis/2 from a high one. The offsets and hysteresis are test inputs.
.param vdd = 1.8
.param offset1 = 0  offset2 = 0  offset3 = 0  offset4 = 0
.param offset5 = 0  offset6 = 0  offset7 = 0  offset8 = 0
.param width1  = 0  width2  = 0  width3  = 0  width4  = 0
.param width5  = 0  width6  = 0  width7  = 0  width8  = 0
.param stuck4  = 0
.param rsource = 2.5k
.param csource = 0.7p

.include ../../benches/quantizer_bisect.inc

vavdd  avdd  0  {vdd}
cclock p1    0  10f

* ------------------------------------------------------------------------------
* Stand-in comparators
* ------------------------------------------------------------------------------
.subckt standin inp inn th threshold=0 width=0 stuck=0
bout th 0 v = {vdd} * ({stuck} * 0.5 + (1 - {stuck}) * u(v(inp) - v(inn) - {threshold} - {width} * (0.5 - v(state) / {vdd})))
rstate th state 1k
cstate state 0 1p
.ends standin

xs1 inp inn th0 standin threshold={-0.35 + offset1} width={width1}
xs2 inp inn th1 standin threshold={-0.25 + offset2} width={width2}
xs3 inp inn th2 standin threshold={-0.15 + offset3} width={width3}
xs4 inp inn th3 standin threshold={-0.05 + offset4} width={width4} stuck={stuck4}
xs5 inp inn th4 standin threshold={ 0.05 + offset5} width={width5}
xs6 inp inn th5 standin threshold={ 0.15 + offset6} width={width6}
xs7 inp inn th6 standin threshold={ 0.25 + offset7} width={width7}
xs8 inp inn th7 standin threshold={ 0.35 + offset8} width={width8}

.end
