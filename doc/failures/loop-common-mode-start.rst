.. ==============================================================================
.. loop-common-mode-start.rst    integrator common modes slow from the start
.. ==============================================================================

Integrator common modes slow from a settled start
=================================================

With only the integrator outputs and summing nodes given as initial
conditions, the output common modes of both integrators started at 0.68 V
and needed about ten cycles to come within 20 mV of VCM. The CMFB gates and
refresh capacitors of ota1 and ota2 hang on switches and capacitors alone,
so the operating point left them to gmin, and the dynamic gmin stepping of
the operating point failed before true gmin stepping found one. The
settled start now also gives the CMFB gates (0.717 V in ota1, 0.707 V in
ota2) and the refresh capacitor plates their tt values from the end of
that run.
