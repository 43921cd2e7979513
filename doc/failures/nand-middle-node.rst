.. ==============================================================================
.. nand-middle-node.rst    NAND stack middle nodes beyond the rails
.. ==============================================================================

NAND stack middle nodes beyond the rails
========================================

The stress bench keeps every node of a start-up at ff_cold (1.98 V, -40 C)
and reports the largest voltage that any MOSFET holds for 1 ns. Besides the
comparator preamplifier (preamp-output-kick.rst) and the bootstrap guard node
(bootstrap-guard-leakage.rst), it found the middle node of two-input NAND
stacks held beyond a rail for a whole phase. In the clock generator the node
between the clock device and the feedback device is left floating at ground
when the feedback input P2DB (or P1DB) falls while the clock input is low, and
the falling gate carries it to -0.19 to -0.40 V, so the upper NMOS holds 2.17
to 2.37 V from drain to source. The comparator's NAND SR latch does the same
when LP or LN falls with its latch already set, 2.2 to 2.29 V.

Swapping the clock generator's stack, clock input at the foot, kept the
non-overlap and delays within 0.01 ns but moved the kick to the other device:
the middle node then floats high when the feedback input rises and reaches
2.7 V, so the change was taken back (development runs of the clockgen and
stress benches). The SR latch keeps LP and LN on the lower devices, since the
other order would load the StrongARM outputs with the latch state and add
hysteresis. Both stand in signoff/pending under labdsm:spec:terminal_voltage.
