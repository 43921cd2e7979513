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
integrator corrects the input offset in 0.6 mV steps. Every NMOS switch that
passes the input, VCM or an OTA output takes its gate from a bootstrap cell,
which holds it about 0.85 AVDD above the passed node, so the switches conduct
at every corner. Section 5 gives the largest voltage across any device. The first
integrator, int1, is drawn in Magic and every figure that involves it comes
from its extraction.

2. Operating conditions
-----------------------

The macro is specified over the conditions below. All voltages are referred to
AVSS and DVSS.

====================  =====================================  ====
parameter             range                                  unit
====================  =====================================  ====
AVDD                  1.62 to 1.98                           V
DVDD                  1.62 to 1.98, within 0.1 V of AVDD     V
junction temperature  -40 to 105                             C
CLK                   1.28, 50 % duty cycle                  MHz
VREFP, VREFN, VCM     1.3, 0.5, 0.9 (from bench references)  V
IBIAS                 10, sunk by the bias diode             uA
input common mode     VCM +- 0.05                            V
input full scale      +-0.8 differential                     V
====================  =====================================  ====

3. Pins
-------

The macro has the pins listed below.

==========  ======  =====================================================
pin         dir     function
==========  ======  =====================================================
AVDD, AVSS  supply  analog blocks and the clock generator
DVDD, DVSS  supply  DWA logic
INP, INN    in      differential input
VREFP       in      1.3 V reference, top of the ladder and DAC level
VREFN       in      0.5 V reference, bottom of the ladder and DAC level
VCM         in      0.9 V common-mode reference
IBIAS       in      10 uA bias current
CLK         in      1.28 MHz clock; CLK high is phase 1
RST_N       in      low holds the mid code, SEL 00001111 and DOUT 4
DWA_EN      in      1 rotates the DAC unit selection, 0 holds the pointer
TRIM[4:0]   in      offset trim code, two's complement, -16 to +15
DOUT[3:0]   out     number of first-DAC units driven to VREFP, 0 to 8
==========  ======  =====================================================

4. Timing
---------

The clock generator derives two non-overlapping phases from CLK, each with a
delayed copy for the bottom-plate switches. The comparators strobe as phase 1
rises, on the second integrator's held output, and the DWA register takes the
thermometer code when phase 1 falls. The table gives the timing that the
benches hold the design to.

====================================  ==========================  ==================
quantity                              value                       row
====================================  ==========================  ==================
non-overlap between the phases        8 to 20 ns                  clock_nonoverlap
lag of the delayed copies             3 to 8 ns                   clock_delayed_copy
DOUT valid after the fall of phase 1  < 100 ns                    dwa_setup_slack
SEL valid after the fall of phase 1   < 5 ns                      dwa_setup_slack
latency from a strobe to DOUT         half a clock cycle
RST_N release to the first rotation   3 falling edges of phase 1
DWA_EN change to its effect           3 falling edges of phase 1
====================================  ==========================  ==================

RST_N asserts at once and is released through a two-register synchroniser on
the falling edge of phase 1, and DWA_EN passes a synchroniser of the same
depth, so both may change at any time. While RST_N is low and over its
release, the DWA logic holds the mid code, four units to VREFP and four to
VREFN, so the first DAC feeds back zero, and the first code after it starts
at unit 4. DOUT counts the units that the code of
the last strobe drives to VREFP, so its mean over many cycles is 4 + 5 Vin
for a DC input Vin in volts.

5. Performance
--------------

The figures below come from three sources, named in the last column. "CI
e14e9b3" is the CI run of 2026-12-24 on commit e14e9b3, on the tree before the
switch rework, which ran `signoff run` whole on signoff/labdsm.toml and
signoff/int1.toml on a clean clone. Its whole-modulator rows (DC transfer,
model against transistors, sine, start-up, power) come from the tree before
the rework, circuit and model both, and were not run on the reworked tree
for this table. "CI 95f1b77" is the signoff/int1.toml part of the CI run of
95f1b77 on a clean clone. "dev" is a development run of the row's bench on
d23ee3d, which holds the same circuits, at the corners and samples given. Each
row gives the worst value over the corners tt (1.8 V, 27 C), ss_hot (1.62 V,
105 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), and over the
fixed-seed mismatch samples where the row has them, unless the run names
fewer. "int1 extracted" means the whole modulator with int1, and ota1, dac1,
trim and its bootstrap cells inside it, from its Magic extraction and the
other blocks from their schematics; "model" means the real-number model
parameterised from block runs of the extracted int1 and the other blocks at
the same corner and sample. Noise in the model is an estimate from .noise,
since ngspice devices are silent in transient. The model's tone is 1503.9 Hz
and its ripple 996.1 Hz, each on a bin of the 2^16-cycle record, analysed
with a Blackman-Harris window.

==========================================  ============  ==========  =================  =========  =====================  ===============
figure                                      limit         worst       where              margin     source                 run
==========================================  ============  ==========  =================  =========  =====================  ===============
SNDR, -6 dBFS at 1.5 kHz, with DWA          >= 80 dB      79.25 dB    ff_cold            -0.75 dB   model                  dev, 4 corners
supply spur, 20 mV at 1 kHz on AVDD         <= -70 dBFS   -102.5 dBFS ss_cold sample 2   +32.5 dB   model                  dev, ss_cold
offset after the 27 C trim, -40 to 105 C    <= 1 mV       0.39 mV     tt sample 7        +0.61 mV   model                  CI e14e9b3
model against transistors, DC mean          <= 1 % FS     0.25 %      tt, -0.48 V        +0.75 %    model, int1 extracted  CI e14e9b3
DC transfer error over 100 cycles           <= 1 % FS     0.25 %      tt, +0.04 V        +0.75 %    int1 extracted         CI e14e9b3
sine SINAD, -6 dBFS at 6.4 kHz, 400 cycles  >= 60 dB      79.4 dB     tt                 +19.4 dB   int1 extracted         CI e14e9b3
start-up after the supply ramp              <= 50 cycles  12 cycles   ss_cold            38 cycles  int1 extracted         CI e14e9b3
total power                                 <= 1300 uW    599 uW      tt                 701 uW     int1 extracted         CI e14e9b3
ota1 DC gain with its integrator load       >= 60 dB      67.9 dB     ss_cold            +7.9 dB    ota1 extracted         CI e14e9b3
ota1 phase margin                           >= 60 deg     81.1 deg    tt                 +21.1 deg  ota1 extracted         CI e14e9b3
ota1 PSRR at DC, 20 samples                 >= 50 dB      69.2 dB     ss_cold sample 17  +19.2 dB   ota1 extracted         CI e14e9b3
ota2 phase margin with the quantizer load   >= 60 deg     83.7 deg    tt                 +23.7 deg  schematic              CI e14e9b3
quantizer threshold error, 20 samples       <= 0.25 LSB   0.085 LSB   ff_cold sample 11  0.165 LSB  schematic              dev, tt, ff_cold
DWA bench failures                          0             0           logic                         Icarus                 CI e14e9b3
unknown outputs after reset                 0             0           logic                         Icarus                 CI e14e9b3
route violations of the DWA logic           0             0           flow                          OpenROAD               CI e14e9b3
setup slack, three corners, 5 % derate      >= 0 ns       2.21 ns     ss_n40C_1v60       2.21 ns    OpenROAD               CI e14e9b3
hold slack, three corners, 5 % derate       >= 0 ns       0.21 ns     ff_n40C_1v95       0.21 ns    OpenROAD               CI e14e9b3
==========================================  ============  ==========  =================  =========  =====================  ===============

The project's own rows are given in the next table, in the same way.

=====================================  ============  ===============  ================  =========  ==============  ===============
figure                                 limit         worst            where             margin     source          run
=====================================  ============  ===============  ================  =========  ==============  ===============
int1 settling error, 0.8 V steps       <= 49 uV      2.50 uV          ss_cold           46.5 uV    int1 extracted  CI 95f1b77
int1 tracking, quarter-length phase 1  <= 49 uV      411 uV           ff_cold           missed     int1 extracted  CI 95f1b77
int2 settling error, 0.4 V steps       <= 1000 uV    0.16 uV          ss_cold           999.8 uV   schematic       dev, ss_cold
trim over process, ss and ff at 27 C   <= 1 mV       0.43 mV          ff sample 2       0.57 mV    model           dev, 2 samples
device voltage held 1 ns, over AVDD    <= 10 mV      235 mV           ff_cold           missed     int1 extracted  dev, stress
ladder taps at the strobe              <= 1 mV       1.45 mV          tt, +0.04 V       missed     int1 extracted  dev, tt
int1 CM recovery after a 100 mV step   <= 20 cycles  16 cycles        ss_cold           4 cycles   int1 extracted  CI e14e9b3
int2 CM recovery after a 100 mV step   <= 20 cycles  9 cycles         ss_hot            11 cycles  int1 extracted  CI e14e9b3
dac1 unit spread from the extraction   <= 0.05 %     0.0063 %         ff_cold           0.044 %    int1 extracted  CI e14e9b3
ota2 output resistance at the strobe   <= 3.2 kOhm   3.11 kOhm        ss_hot            0.09 kOhm  schematic       CI e14e9b3
ota2 output capacitance at the strobe  <= 0.8 pF     0.78 pF          ss_hot            0.02 pF    schematic       CI e14e9b3
comparator changes between strobes     0             0                every corner                 schematic       CI e14e9b3
codes that differ from reltol 1e-4     0             0                every corner                 schematic       CI e14e9b3
loop decisions against int2's output   0             0                every corner                 int1 extracted  CI e14e9b3
DWA reset to the mid code              0 errors      0                logic                        Icarus          CI e14e9b3
trim bit weights against 0.6 mV        <= 2 %        0.29 %           tt                1.71 %     model           CI e14e9b3
bias diode current error               <= 2 %        1.25 %           ff_cold           0.75 %     schematic       CI e14e9b3
clock non-overlap                      8 to 20 ns    8.38 ns          ff_cold           0.38 ns    schematic       dev, 4 corners
delayed copy lag                       3 to 8 ns     3.34 to 7.36 ns  ff_cold, ss_cold  0.34 ns    schematic       dev, 4 corners
DWA through the d_cosim bridges        0 errors      0                every corner                 schematic       CI e14e9b3
=====================================  ============  ===============  ================  =========  ==============  ===============

The model's SNDR per corner is given below with the SNDR of the same loop with
DWA held off (DWA_EN low), for the dac1 unit mismatch of the sign-off's models
(0.47 %/sqrt(um2)) and for the same draw scaled to the kit's classic model
file (2.8 %/sqrt(um2)). The figures come from development runs of the sndr
bench on d23ee3d.

=======  =============  =======  ================  ====================  =======================
corner   SNDR with DWA  SFDR     SNDR without DWA  SNDR with DWA, 2.8 %  SNDR without DWA, 2.8 %
=======  =============  =======  ================  ====================  =======================
tt       82.2 dB        86.5 dB  83.0 dB           82.2 dB               67.3 dB
ss_hot   83.4 dB        91.7 dB  83.9 dB           83.7 dB               67.1 dB
ss_cold  84.4 dB        90.2 dB  84.7 dB           84.2 dB               67.0 dB
ff_cold  79.25 dB       81.6 dB  80.6 dB           79.3 dB               67.9 dB
=======  =============  =======  ================  ====================  =======================

At the sign-off's mismatch the draw leaves DWA little to remove, while at the
classic file's mismatch DWA is worth 15 to 17 dB. The 86 dB stretch figure is
not reached. Total power splits into 582 uW from AVDD (with the 10 uA of
IBIAS), 1.8 uW from DVDD and 15 uW net from the references in the CI run of
e14e9b3; the bootstrap cells draw no static current. The flow's power report
gives 5.5 uW for the DWA logic at its slow corner and 6.5 uW at its fast one.
The routed DWA logic holds 140 standard cells of sky130_fd_sc_hd in 1558 um2
of design area.

6. Offset trim
--------------

The trim is a signed capacitor injector on the first integrator's summing
nodes. TRIM[4:0] is two's complement, and a higher code raises the output
mean by 0.60 mV a step at the input. In the trim_steps bench of the CI run
of e14e9b3 the model's bits gave 0.602, 1.203, 2.403, 4.801 and -9.600 mV at tt, and the
end codes correct untrimmed offsets from -9.01 to +9.60 mV. The procedure is
run once, at 27 C:

1. The input is shorted to VCM.
2. For each trial code, at least 4,096 cycles of DOUT are passed through a
   sinc-cubed decimator of length 32 and the decimated output is averaged.
3. The code is found by a binary search on the offset-binary code (TRIM[4]
   inverted, so the first trial is code 0), from its top bit down. A bit is
   kept when the mean at the trial code is not above zero.
4. The final code and the code above it are both averaged, and the one whose
   mean is nearer zero is kept.

The trim bench runs this procedure on the model for 20 fixed-seed mismatch
samples of the extracted int1, whose offset and trim steps come from int1
transients at 27, -40 and 105 C, and then reads the offset at -40 and 105 C
with the code found at 27 C. The table gives the worst sample.

======================  =======  ============
offset, input-referred  27 C     -40 to 105 C
======================  =======  ============
before trim (TRIM = 0)  3.67 mV  3.72 mV
after the 27 C trim     0.30 mV  0.39 mV
======================  =======  ============

The codes found lie from -5 to +6. The sample standard deviation of the
untrimmed offset at 27 C is 2.2 mV.

7. Typical characteristics
--------------------------

The output spectrum of the model at ss_hot with a -6 dBFS tone at 1.5 kHz,
with DWA on and off, is shown below. With DWA off the dac1 unit mismatch
leaves the harmonics in the band, and DWA moves that error above the band.

.. image:: spectrum.png

The DC transfer error of the transistors (int1 extracted) and of the model
over the same 100 cycles is shown below for the three DC inputs at every
corner.

.. image:: dc_transfer.png

The model's input-referred offset of the 20 mismatch samples against
temperature, before and after the 27 C trim, is shown below.

.. image:: trim_offset.png

The plots are made by tools/datasheet_plots.py from the folders of the CI
run of e14e9b3, before the switch rework (`python3 tools/datasheet_plots.py
build/signoff/labdsm --out doc`).

8. Layout
---------

The first integrator is drawn as one cell, int1, of 533 by 213 um, with dac1
in the middle, ota1 on the right and the trim on the left. The dac1 units are
placed in common centroid with a ring of dummy units, both sides interleaved,
and the ota1 input pair is interdigitated with its halves mirrored. Its six
bootstrap cells, of 25 by 14.5 um each, sit in the free strip under the dac1
array (input and VCM gates) and above the right end of ota1 (CMFB gates). It passes
DRC and LVS in the CI run, and its extraction is what every bench above
simulates.

.. image:: int1_layout.png

9. Open items
-------------

The items below are not met and stand in signoff/pending, which CI prints.

- The model's SNDR misses 80 dB at ff_cold (section 5). int2's block runs
  there give sampling errors of several millivolts over its nine levels,
  against under 2 mV at tt, and the model carries them into int2. Whether
  the error is int2's or its block run's is not found yet.
- With phase 1 cut to a quarter, int1's null steps move by 0.23 to 0.41 mV
  at every corner, against 49 uV, most at ff_cold, where the switches are
  strongest, so the change is not their resistance alone.
- A used ladder tap stands off its divider value at the strobe by more than
  1 mV. The trim now switches between VREFN, T2 and T4, off the comparators'
  taps, and the worst tap is the trim's T4.
- In operation the middle nodes of the clock generator's NAND stacks and of
  the comparators' SR latches are kicked beyond a rail for a phase, so an
  upper NMOS holds up to 0.4 V more than AVDD at ff_cold
  (doc/failures/nand-middle-node.rst). The comparator preamplifier outputs
  still rise above AVDD at the StrongARM's reset, although 290 fF on each
  now holds the kick to 0.07 V. During the start-up from the supply ramp,
  int2's top-plate switch to its summing node holds 2.45 V from gate to
  source, and no row judges the start-up yet.
- The whole-modulator transient costs more than its 3 s a cycle, and CI
  takes more than 30 minutes on 8 cores and 200 core-minutes.
- Smaller items: the source junction areas of even-finger devices, the skew of
  the clock generator's complements, and the MIM overlap capacitance that
  Magic adds on top of the MIM devices.

10. Real-number model
---------------------

The model benches (sndr, supply_spur, trim, trim_steps and the model half of
dcsteps) build the real-number model from block runs at the row's corner and
sample. The table gives where each of its terms comes from.

=============================  ==========================================  ==========================================
term                           block run                                   form in the model
=============================  ==========================================  ==========================================
int1 and int2 clip levels      int1 and int2 held in phase 2, DC sweeps    each side's output where the OTA's gain
                               out to 0.2 V inside the supply              falls to a tenth of its gain at zero
ota1 virtual-ground error      int1's DC sweep in 0.1 V steps              straight lines between the points
int1 sampled charge            int1 transient, nine input levels, each     fifth-order polynomial with odd and even
                               in a pair on the two zero codes             terms, and the input offset
bottom-plate memory            the same transient, a cycle after all       quadratic eps(vin) of the units on SEL0
                               units on one reference against the pair     to SEL3, and of those on SEL4 to SEL7
int2 sampled charge            int2 transient, nine levels on their        fifth-order polynomial with its offset
                               thermometer codes, phases at the clock
                               generator's edges
phase 2 integrating time       clockgen bench at the corner                from the rise of P2D to the fall of P2
dac1 unit mismatch             kit MIM draws under the run's seed          per-unit capacitance
=============================  ==========================================  ==========================================

The sndr bench also runs the loop with the same draw of the dac1 units
scaled from the sign-off models' MIM mismatch (0.47 %/sqrt(um2), 0.03 % a
unit) to that of the kit's classic model file (2.8 %/sqrt(um2), 0.18 % a
unit). The figures below come from development runs of the sndr bench on
commit b0611db, with the switches before the rework, and this model, not
from a CI run. The same bench gave
84.4 dB at ss_hot and 85.1 dB at ff_cold with DWA, where the model of
the CI run of e14e9b3 gave 84.5 and 86.2 dB, so the 86 dB stretch is no longer reached
at ff_cold, where four noise seeds spread the figure over 0.5 dB. At
ss_cold, where the dac1 switches are nearly off, it gave 26.4 dB against
51.4 dB, with a memory of up to 12 % that does not follow the previous
reference in a straight line.

=====================================  ============  ==================
figure at tt                           model         CI e14e9b3 model  
=====================================  ============  ==================
SNDR with DWA                          85.3 dB       85.4 dB
SNDR without DWA                       84.5 dB       79.4 dB
SNDR with DWA, classic mismatch        85.0 dB
SNDR without DWA, classic mismatch     67.1 dB
phase 2 integrating time               374.4 ns      370.6 ns, typed
int1 and int2 clip levels              +-1.54 V      none
cube term of int1's sampled input      7.5e-5        none, 5 points
rms residual of that fit               1.4 uV
=====================================  ============  ==================

At tt the units on SEL4 to SEL7 keep 0.060 to 0.063 % of their previous
reference, with the sign opposite to incomplete tracking, and those on SEL0 to
SEL3 under 0.01 %. The cause is not found. With DWA held off this memory
cancels part of the harmonics of this draw of the units: with the memory set
to zero the same run gives 79.9 dB without DWA and 84.8 dB with it. The cube
term puts the third harmonic of the -6 dBFS tone at about -110 dBc.
