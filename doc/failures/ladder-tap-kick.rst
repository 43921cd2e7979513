.. ==============================================================================
.. ladder-tap-kick.rst    ladder taps not back at the strobe
.. ==============================================================================

Ladder taps not back at the strobe
==================================

The dcsteps bench now samples every used ladder tap when P1 rises. In the CI
run of commit 57ad393 the taps sat 1.12 to 1.85 mV from their divider values
at every corner, against 1 mV. T16 was the worst at tt, ss_hot and ss_cold,
and T9 at ff_cold. The trim's return switches to T16 open as P2D falls, about
11 ns before the strobe, and their charge kicks the middle of the ladder by
about 4 mV, which the 14 kOhm and 1.15 pF of each tap cannot take out in that
time. The kick is nearly common to the two taps of each comparator, whose
difference stayed within 0.27 to 1.12 mV (0.011 LSB), so the thresholds
hardly move.

The fix is to open the trim's T16 switches on an edge that leaves the taps
time to settle, or to balance the charge of their NMOS and PMOS halves. It is
not made yet, and the ladder_tap_settling row stands in signoff/pending.
