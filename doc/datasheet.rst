.. ==============================================================================
.. datasheet.rst    labdsm delta-sigma modulator datasheet
.. ==============================================================================

labdsm: second-order delta-sigma modulator, SKY130
==================================================

1. Description
--------------

labdsm is a hard-macro, fully differential, second-order switched-capacitor
delta-sigma modulator with a 9-level quantizer, made as the telemetry ADC
front end of a power-management chip on SKY130. It converts a 10 kHz band at a
1.28 MHz clock (OSR 64) with a full scale of +-0.8 V differential and delivers
one 4-bit code (0 to 8) each clock cycle on DOUT. A decimation filter is not
part of the macro.

The loop is a cascade of two delaying integrators with distributed feedback
(a1 = Cs1 / Ci1 = 0.5, a2 = 1), which gives a noise transfer function of
(1 - z^-1)^2. Both integrators use a two-stage Miller OTA with
switched-capacitor common-mode feedback. The first DAC is eight 0.5 pF MIM
units whose selection rotates by data-weighted averaging (DWA), so their
mismatch is shaped out of the band. A signed 5-bit capacitor trim on the first
integrator corrects the input offset in 0.6 mV steps. The first integrator,
int1, is drawn in Magic and every figure that involves it comes from its
extraction.

2. Operating conditions
-----------------------

The macro is specified over the conditions below. All voltages are referred to
AVSS and DVSS.

===========================  =========================================  ==========
parameter                    range                                      unit
===========================  =========================================  ==========
AVDD                         1.62 to 1.98                               V
DVDD                         1.62 to 1.98, within 0.1 V of AVDD         V
junction temperature         -40 to 105                                 C
CLK                          1.28, 50 % duty cycle                      MHz
VREFP, VREFN, VCM            1.3, 0.5, 0.9 (from bench references)      V
IBIAS                        10, sunk by the bias diode                 uA
input common mode            VCM +- 0.05                                V
input full scale             +-0.8 differential                         V
===========================  =========================================  ==========

3. Pins
-------

The macro has the pins listed below.

==========  ======  ==========================================================
pin         dir     function
==========  ======  ==========================================================
AVDD, AVSS  supply  analog blocks and the clock generator
DVDD, DVSS  supply  DWA logic
INP, INN    in      differential input
VREFP       in      1.3 V reference, top of the ladder and DAC level
VREFN       in      0.5 V reference, bottom of the ladder and DAC level
VCM         in      0.9 V common-mode reference
IBIAS       in      10 uA bias current
CLK         in      1.28 MHz clock; CLK high is phase 1
RST_N       in      low resets the DWA pointer and DOUT
DWA_EN      in      1 rotates the DAC unit selection, 0 holds the pointer
TRIM[4:0]   in      offset trim code, two's complement, -16 to +15
DOUT[3:0]   out     number of first-DAC units driven to VREFP, 0 to 8
==========  ======  ==========================================================

4. Timing
---------

The clock generator derives two non-overlapping phases from CLK, each with a
delayed copy for the bottom-plate switches. The comparators strobe as phase 1
rises, on the second integrator's held output, and the DWA register takes the
thermometer code when phase 1 falls. The table gives the timing that the
benches hold the design to.

==============================================  ==================  ===========
quantity                                        value               row
==============================================  ==================  ===========
non-overlap between the phases                  8 to 20 ns          clock_nonoverlap
lag of the delayed copies                       3 to 8 ns           clock_delayed_copy
DOUT update after the fall of CLK               registered, < 100 ns  dwa_setup_slack
SEL valid after the fall of phase 1             < 5 ns              dwa_setup_slack
latency from a strobe to DOUT                   half a clock cycle
RST_N release to the first rotation             2 falling edges of phase 1
DWA_EN change to its effect                     2 falling edges of phase 1
==============================================  ==================  ===========

RST_N asserts at once and is released through a two-register synchroniser on
the falling edge of phase 1, and DWA_EN passes a synchroniser of the same
depth, so both may change at any time. DOUT counts the units that the code of
the last strobe drives to VREFP, so its mean over many cycles is 4 + 5 Vin / V
for a DC input Vin.

RESULTS_PLACEHOLDER
