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

The whole-modulator decks were first run at reltol 1e-4. That gave the same code
at the strobe, at the end of the cycle and in the DWA register in every one
of 40 cycles, but the tt sine run of CI took 7.3 CPU seconds a cycle instead of 3.6. A
comparator that resets right after it decides and keeps the code in the SR
latch alone was considered as the way back to the faster runs.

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

Cause and fix
-------------

The jumps come from the time step, not from the latch. With phase 1 driven
by an ideal pulse instead of the clock generator, the same quantizer gave no
change between strobes and no wrong code at the default reltol. With the clock
generator, the StrongARM outputs swapped while phase 1 stayed within 0.3 mV
of AVDD, in the step where the generator's own inverters switched, and several
comparators swapped in the same step. Each comparator and clock generator
node holds a few fC, less than ngspice's chgtol of 10 fC, so the truncation
check does not see a full swing of such a node and accepts the step. A
smaller chgtol alone helps only in part, as the table shows.

The whole-modulator decks now run at the default reltol with a breakpoint
every 0.5 ns from 2 to 35 ns after each rising clock edge and from 391 to
406 ns after it (labdsm_steps.inc), and keep the 10 ns step limit and xtrtol
of 7. The quantizer_repeat bench runs with the same settings against a run at
reltol 1e-4. The settings that were tried at tt are listed below (60 cycles,
changes between strobes and codes that differ from the 1e-4 run).

.. list-table::
   :header-rows: 1

   * - Setting
     - Changes
     - Codes differing
   * - default reltol
     - 65
     - 134
   * - reltol 2e-4
     - 226
     - 0
   * - reltol 3e-4
     - 103
     - 0
   * - step limit 1 ns
     - 0
     - 186
   * - chgtol 1e-16
     - 0
     - 9
   * - Gear and chgtol 1e-15
     - 0 (9 at ss_cold)
     - 0
   * - breakpoints every 1 ns at the edges
     - 0
     - 0 (1 at ss_cold)
   * - breakpoints every 0.5 ns at the edges
     - 0
     - 0

The breakpoints every 0.5 ns gave no change and no differing code at tt,
ss_cold and ff_cold. The power bench of the whole modulator took 184 CPU
seconds for its 30 cycles at tt against 253 s at reltol 1e-4, and gave
a total power within 0.2 % of it.
