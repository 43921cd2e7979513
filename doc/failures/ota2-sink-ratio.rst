.. ==============================================================================
.. ota2-sink-ratio.rst    ota2 output common mode 15 mV low
.. ==============================================================================

ota2 output common mode 15 mV low
=================================

A 40-cycle tt run of the dcsteps deck settled the ota2 output common mode at
0.885 V, 15 mV below VCM. ota2's second-stage PMOS devices mirror the
stage-one loads by 1.67 and carry 16.7 uA, while the CMFB sink devices were
drawn as the 20 uA tail mirror of VBN. The switched-capacitor loop balances
the two by holding the sink gate below VBN, and the refresh capacitor, which
is charged to VBN and VCM, then leaves the outputs low by that difference
through the sense capacitors. The sinks are now W 6.67 at L 1, which gives
16.7 uA at VBN. The cmfb_step bench at tt then settled the ota2 output
common mode 0.46 mV below VCM (it was 14.7 mV below with the old sinks).
