.. ==============================================================================
.. preamp-output-kick.rst    comparator preamplifier outputs above the supply
.. ==============================================================================

Comparator preamplifier outputs above the supply
================================================

A 3-cycle run of the sine deck at ff_cold with every node saved, made to find
why ff_cold takes twice the Newton iterations of tt, showed the preamplifier
outputs of all eight comparators above AVDD. As P1 falls, the StrongARM's
reset pulls X, Y and the tail from 0 to about 1.9 V within half a nanosecond,
and the input devices' gate capacitance carries the preamplifier outputs,
which see only their 80 kOhm res_high_po loads, from 1.97 to 3.09 V with AVDD
at 1.98 V. They fall back over about 3 ns. As P1 rises, the evaluation pulls
them 0.74 V down. The input devices' gate-to-bulk voltage then exceeds the
supply, and the fast swings cost Newton iterations at every corner.

No fix is built yet. A clamp or a reset of the preamplifier outputs, or a
smaller kick from the reset devices, is to be weighed against the quantizer
rows, and the item stands in signoff/pending as comparator_preamp_kick.
