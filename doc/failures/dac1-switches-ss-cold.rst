.. ==============================================================================
.. dac1-switches-ss-cold.rst    int1 does not settle at ss_cold
.. ==============================================================================

int1 does not settle at ss_cold
===============================

The int1 configuration was first judged at tt, ss_hot and ff_cold only. Run at
ss_cold (1.62 V, -40 C) in a development run, the int1_settling bench missed
its 49 uV limit by a wide margin (23.9 mV of step error), and the model's int1
block runs there gave a 3.7 mV offset and code-dependent sampling errors of
up to 5.6 mV, where tt gives a 0.46 mV offset and sampling errors within 17 uV.

The int1 cycle runs show the cause. The first cycle after an input change
keeps about 3 % of the previous level, and each later cycle keeps part of the
reference that the bottom plate held in the phase 2 before. The dac1 and trim
switches are transmission gates of nfet_01v8_lvt and pfet_01v8 driven from
AVDD. At 1.62 V and -40 C on the slow corner the PMOS threshold is close to
the 0.9 V that the top plates return to, and the NMOS has about 0.15 V of
overdrive there, so both devices are nearly off at mid-rail and the plates do
not finish moving within a phase. The whole-modulator benches pass at ss_cold
because the loop's steps are small and the error is largely an offset (the
dc_transfer row reads 0.50 % there, its worst corner).

The fix is wider top-plate and input switches in dac1 and trim, or a larger
gate drive for the top-plate switches, and ss_cold is now one of the int1
configuration's corners so that the int1_settling row guards it. Until the
switches are resized the row and the model's SNDR at ss_cold stand in
signoff/pending.
