.. ==============================================================================
.. quantizer-kickback.rst    quantizer thresholds moved by latch kickback
.. ==============================================================================

Quantizer thresholds moved by latch kickback
============================================

The quantizer bench placed the eight thresholds at -451 to -421, -342 to
-320, -227 to -193, -84 to -61, 62 to 79, 194 to 226, 316 to 341 and 425 to
442 mV against the ideal -350 to +350 mV in 100 mV steps, with 15 mV of
hysteresis. The worst error over four corners and 20 mismatch samples was
0.835 to 1.195 quantizer steps against the 0.25 of the specification. In the
loop the same comparators pulled both ota2 outputs down by up to 0.2 V at
each strobe.

Each StrongARM had its signal and reference pairs directly on the ota2
outputs and on the ladder taps. At the strobe the tail node falls from about
1 V to ground, and the gate capacitance of the 32 input devices carries that
step onto the inputs and the taps. The comparators that had already decided
kept X and Y at ground for the rest of the phase, so the kick depended on
the code and on the direction of the last decision. With a stiff source the
errors fell to 0.27 to 0.45 steps, and with ideal taps the thresholds were
still more than 127 mV off, so the kick reached both the inputs and the
taps.

Every comparator now has a static preamplifier in front of its StrongARM.
Two NMOS pairs of 8 um2 a device each compare one input with its own ladder
tap (INP with REFP, INN with REFN), so both pairs sit near balance at the
threshold and the input common mode cancels. The pairs share 80 kOhm
res_high_po loads, take 5 uA tails mirrored from VBN and give a gain of
about 3.7. The StrongARM has a single input pair on the preamplifier
outputs, so its kick reaches the inputs and taps only through the gate to
drain capacitance of the preamplifier. The NAND stacks of the SR latch now
take LP and LN on their bottom device, which loads both nodes alike in
either held state. Before that change the latch repeated its last decision
below about 5 mV of input.

The quantizer adds 80 uA, 144 uW at 1.8 V. The bench now drives the inputs
from 2.5 kOhm and 0.7 pF per side, the output impedance of ota2 at 300 MHz
while it holds (ota2_zout bench at tt). Over four corners and 20 samples the
worst threshold error is now 0.025 to 0.095 steps, with 2.3 to 4.3 mV of
sigma a threshold and at most 2 mV of hysteresis.
