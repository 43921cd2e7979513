.. ==============================================================================
.. quantizer-reltol.rst    comparators misread at the default reltol
.. ==============================================================================

Quantizer decisions wrong at the default tolerance
==================================================

The first quantizer bench runs read comparator 1 high after a strobe 150 mV
below its threshold, and the preset strobes of several comparators gave the
wrong level. The same deck with a 0.1 ns step limit gave the right decisions,
so the circuit was sound and the time step was not. At the default reltol of
1e-3, ngspice steps across the first nanosecond of regeneration and settles
the latch on the wrong side. The bisection include now sets reltol to 1e-4,
which gives the same decisions as the 0.1 ns run without a step limit.
