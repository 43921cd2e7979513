.. ==============================================================================
.. strongarm-one-step-decision.rst    loop decisions lost to long steps
.. ==============================================================================

Loop decisions taken inside one time step
=========================================

The whole-modulator decks held the step short with a comb of breakpoints
every 0.5 ns over 48 ns of each cycle. ngspice cuts the first step after each
breakpoint to a tenth of the gap, so the comb gave 470 of the 588 time points
of a cycle and the tt sine run cost 6.7 CPU seconds a cycle.

The comb was replaced by a pacing oscillator (an XSPICE triangle source whose
temporary breakpoints do not cut the step) that ran only while a latch was
unresolved, from the rise of P1. The quantizer_repeat bench then agreed with
its reltol 1e-4 run at every corner, but a 36-cycle tt sine run took 8 of 34
decisions away from the count that int2's output at the strobe gives, one of
them two codes off. A probe of cycle 29 showed P1 at 0 V at one time point
and at 1.09 V at the next, 1.3 ns later, with comparator 7's latch already
resolved the wrong way. The truncation check scales its tolerance with the
capacitor current, so a node that jumps within one step passes it whatever
the size of the jump, and the pacing had started only after the jump.

The pacing now starts as the clock generator's RC delay node p1_slow passes
0.55 of the supply, about 2 ns before P1 rises at tt, and a second, slower
pacing holds the latches from the fall of CLK until P1 falls, where the SR
latches had otherwise changed state between strobes. The 400-cycle tt sine
run and the 120-cycle dcsteps run at ff_cold and +0.44 V then took every
judged decision (313 and 77) as int2's output asks. Raising
xtrtol from 7 to 14 cut a fifth of the iterations but took one decision two
codes off at tt and at ss_hot, so it stays at 7. Since quantizer_repeat did
not see these misses, every loop run now checks each of its decisions against
its own input (rows loop_decisions_sine and loop_decisions_dc).
