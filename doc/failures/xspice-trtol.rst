.. ==============================================================================
.. xspice-trtol.rst    time step of the whole modulator cut by the bridges
.. ==============================================================================

Time step cut by the DWA bridges
================================

The first timing of the whole modulator gave 6.4 CPU seconds a clock cycle
at the default reltol, with 455 accepted and 160 rejected time points a
cycle. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it
holds an XSPICE device, and the d_cosim bridges are such devices. The decks
of the whole modulator now set xtrtol to 7, which keeps the default
truncation tolerance. The same run then took 3.2 s a cycle with 198
accepted points, and its codes matched those of the run at trtol 1.
