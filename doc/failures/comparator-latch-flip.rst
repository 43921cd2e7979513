.. ==============================================================================
.. comparator-latch-flip.rst    quantizer codes lost at the end of phase 1
.. ==============================================================================

Quantizer codes lost at the end of phase 1
==========================================

The first sine run of the whole modulator at tt gave a SINAD of 20 dB, and
the dcsteps runs at -0.48 and +0.44 V missed by 42 and 65 % of full scale.
The codes jumped between 0 and 8 from one cycle to the next. In the loop the
thermometer code read 100 ns after the strobe often differed from the one
that the DWA register captured when phase 1 fell, and some codes had
bubbles.

A probe of one comparator showed the StrongARM outputs holding a clean
decision for 380 ns and then swapping in a single time step of about 1 ns,
just before phase 1 fell, with the clock and the inputs still steady. The
SR latch followed them, so dac2 integrated one code while DOUT and the DWA
pointer took another. The same quantizer with the clock generator in front
of it, without the rest of the loop, showed the swaps in 15 of 38 cycles at
the default reltol of 1e-3, none at 1e-4 or 2e-4, and 2 at 5e-4. Gear
integration and a smaller chgtol reduced them but did not remove them in
the loop. The swap is a numerical jump of a bistable node in a long step,
not a property of the circuit, which holds its state at tight tolerances.

The whole-modulator decks now run at reltol 1e-4. That gave the same code
at the strobe, at the end of the cycle and in the DWA register in every one
of 40 cycles, but the tt sine run of CI took 7.3 CPU seconds a cycle instead of 3.6. A
comparator whose hold state survives the default tolerance, for example
one that resets right after it decides and keeps the code in the SR latch
alone, is the planned way back to the faster runs.

The quantizer_repeat bench shows the jump without the rest of the loop. It
strobes a slow sine through the quantizer and the clock generator for 60
cycles and reads each code 1/8 period after its strobe and 1/16 period
before the next. At tt the comparators with their preamplifiers gave 51
changes between strobes at the default tolerance and none at reltol 1e-4,
and 121 codes read after the strobes, away from any threshold, differed
between the two runs. Gear integration left 44 changes and trtol 1 left 37, both with every
code right after its strobe. Some of the changes are SR latches that
jump while LP and LN both sit at AVDD, in the step where the clock generator
switches, so a StrongARM that resets soon after its decision does not remove
them on its own. A StrongARM reset 40 ns after the strobe, from a delay
inside the comparator that was starved from VBN, also jumped in its hold
state when the delay stage switched, in 2 of 144 bisection strobes even at
reltol 1e-4, and it was not kept.
