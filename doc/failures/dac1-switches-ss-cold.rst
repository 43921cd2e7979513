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

A transmission gate of nfet_01v8_lvt 2/0.15 and pfet_01v8 4/0.15 conducts
in weak inversion from 0.8 to 1.1 V at that corner (217 kOhm at 0.9 V against
1.6 kOhm at tt), because the two thresholds with body effect add up to more
than the supply. Its resistance is then exponential in the thresholds, so
widening alone would leave the settling to mismatch and temperature. Every
switch that passes the input, VCM or an integrator output sits in that band,
in dac1, trim, dac2 and the CMFB capacitors of both OTAs.

The fix gives those NMOS gates a bootstrap cell each group (xschem
bootstrap.sch). While its clock is low the cell charges a 390 fF capacitor to
AVDD. While it is high the capacitor sits between the switch's source and its
gate, so the gate drive is about 0.85 AVDD whatever the passed voltage, and no
device sees more than AVDD across two terminals. int1 and int2 each hold six
cells: the input sampling gates (INP and INN), the top-plate gates to VCM in
both phases, and the CMFB gates that sample the OTA outputs. The trim no
longer works around mid-rail. Its three levels moved from T14, T16 and T18
(0.85, 0.9, 0.95 V) to VREFN, T2 and T4 (0.5, 0.55, 0.6 V), which keeps its 50 mV
steps, lets its transmission gates conduct at every corner, and keeps its
kicks off the comparators' taps.

At ss_cold the schematic's int1_settling error fell from 23.9 mV to 0.79 uV
(development run of the int1 configuration on the schematic), and a new int2
settling bench gives 30.8 mV on the old switches and 0.16 uV on the new ones.
