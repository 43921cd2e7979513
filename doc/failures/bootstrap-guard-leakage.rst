.. ==============================================================================
.. bootstrap-guard-leakage.rst    bootstrap guard node lifted by leakage
.. ==============================================================================

Bootstrap guard node lifted by leakage
======================================

The first bootstrap cell pulled its gate output G to AVSS through two NMOS in
series, MGUARD with its gate on AVDD and MOFF on CKB, so that MOFF never sees
the boosted gate. While the switch is on, the node between them, GUARD, was
left floating. In the first whole-modulator stress run at ff_cold (1.98 V,
-40 C) the subthreshold current of MGUARD, which holds G at up to 2.8 V across
it, charged GUARD through each 380 ns phase to 2.58 V, 0.25 V below G. MOFF
then held 2.58 V from drain to source, 0.6 V above AVDD, in the input
bootstrap of int2 (development run of the stress bench, held for far longer
than 1 ns). Cold MOFF leaks too little to hold the node down.

A PMOS of minimum size (MPARK) now ties GUARD to AVDD while CKB is low, so
MGUARD sees at most G less AVDD and MOFF exactly AVDD. A transient run of the
cell alone at ff_cold holds GUARD at 1.980 V through the on phase, with a peak
of 1.997 V at the clock edge.
