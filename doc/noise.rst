.. ==============================================================================
.. noise.rst    in-band noise budget of labdsm from ota1's .noise runs
.. ==============================================================================

Noise budget
============

1. Basis
--------

The budget is differential, referred to the modulator input, in the 10 kHz
band, against a -6 dBFS tone of 283 mV rms. ngspice devices are silent in
transient, so the ota1 terms are estimates from .noise on ota1 in its
integrating phase with its integrator load (the ota1_loop bench, input
common mode 0.95 V). Every ota1 term is referred to the modulator input by
(Cs1 + Ctrim) / Cs1 = 1.19.

The ota1 thermal noise is sampled once a cycle, so its whole closed-loop
variance folds into the Nyquist band and 1/OSR of it lands in band. Its
in-band share is the thermal density times the square root of the noise
bandwidth over OSR, with the noise bandwidth pi/2 times the loop crossover
that the same bench measures. The flicker term is the .noise input noise
integrated from 20 Hz to 10 kHz, which holds the band's thermal part too.
The kT/C terms scale with the corner's temperature. Quantization, DAC1
mismatch after DWA and the second integrator keep the plan's values, since
no run gives them yet.

2. Measured ota1 terms
----------------------

The figures below were printed by the ota1_loop bench in the CI run of
2026-12-23 (`signoff run signoff/labdsm.toml`), on ota1's extraction.

=========  =================  ===============  ============
corner     thermal (nV/rtHz)  crossover (MHz)  flicker (uV)
=========  =================  ===============  ============
tt         12.62              10.94            7.22
ss_hot     15.49              8.50             7.98
ss_cold    10.11              11.93            6.66
ff_cold    10.19              14.23            6.62
=========  =================  ===============  ============

3. Budget at each corner
------------------------

Each column below is the in-band rms of one source at the modulator input,
in uV, and the last rows give their root sum of squares and the SNDR it
allows.

==========================================  ======  ======  =======  =======
source                                      tt      ss_hot  ss_cold  ff_cold
==========================================  ======  ======  =======  =======
kT/C of Cs1, both phases, 4kT/(Cs1 OSR)     8.05    9.03    7.09     7.09
kT/C of the trim units                      3.47    3.90    3.07     3.07
ota1 thermal, sampled                       7.78    8.42    6.51     7.17
ota1 flicker and band thermal               8.60    9.50    7.93     7.88
quantization, ideal loop (plan)             7.60    7.60    7.60     7.60
DAC1 mismatch after DWA (plan)              3.00    3.00    3.00     3.00
second integrator and comparators (plan)    2.00    2.00    2.00     2.00
total                                       16.8    18.1    15.4     15.6
SNDR (dB)                                   84.5    83.9    85.3     85.2
==========================================  ======  ======  =======  =======

The plan allowed 4.5 uV of flicker. The measured flicker is about twice
that, and it takes the ss_hot total from 15.6 to 18.1 uV. Every corner
still leaves at least 3 dB above the 80 dB SNDR limit (the least is
3.9 dB, at ss_hot), so ota1's input pair keeps its size. The 86 dB stretch
needs ota1's thermal and flicker terms together at or below 5.8 uV, and
they reach 12.7 uV at ss_hot, so the stretch row is not expected to be met
without a larger input pair or chopping.

The model's sndr row takes these terms from the same bench at its own
corner, so this table is a design check and not the figure that is judged.

4. Against the model
--------------------

In the CI run of 2026-12-23 on commit 57ad393 the model gave 85.1, 84.6 and
85.2 dB at tt, ss_hot and ff_cold, within 0.7 dB of the budget's 84.5, 83.9
and 85.2 dB. The model draws the dac1 unit mismatch and runs the real loop
with its thresholds, where the budget keeps the plan's values for those
terms. At ss_cold the model gave 51.4 dB, because int1's sampling switches
are too slow at that corner (doc/failures/dac1-switches-ss-cold.rst), which
no noise term shows.
