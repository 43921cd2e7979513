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

Each preamplifier output now carries a 290 fF MIM to AVDD, which divides the
kick by its capacitance against the input devices' and keeps the load referred
to the supply that the resistors hang from. The preamplifier settles in about
25 ns behind it, within the 380 ns phase. In the stress bench's run at ff_cold
the largest voltage that a preamplifier input device holds for 1 ns fell from
2.58 to 2.05 V (gate to drain), against 1.98 V of AVDD, and the quantizer
bench gives thresholds within 0.085 LSB at ff_cold over 20 samples
(development runs). What is left stands in signoff/pending under
comparator_preamp_kick.
