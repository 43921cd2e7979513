.. ==============================================================================
.. dac-unit-half-value.rst    DAC and trim capacitors at half their value
.. ==============================================================================

DAC and trim capacitors at half their value
===========================================

A read of the dac1 netlist against the kit's capacitor model showed each
0.5 pF unit drawn 11.11 um square, which the model gives as 254 fF. The
side had been solved from the area term with a factor of two in the wrong
place, so every unit of dac1, dac2 and the trim was about half its value.
Cs1 was 2.03 pF per side, Ci1 4.1 pF and Cs2 0.4 pF, while the ota1 and
ota2 loop benches loaded the amplifiers with the intended 4, 8 and 0.8 pF.
The ratios, and so the loop coefficients and the trim step, were nearly
right, which is why the first runs converted. The units are now 15.66 um
(dac1), 6.92 um (dac2) and 3.31, 4.75, 6.78, 9.65 and 13.71 um (trim), from
2 fF/um2 with 0.15 um of edge growth per side.
