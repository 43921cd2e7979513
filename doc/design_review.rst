.. ==============================================================================
.. design_review.rst    review findings of labdsm and where each is shown
.. ==============================================================================

Design review
=============

The plan of labdsm was reviewed before any design work by reviewers who had
only the specification and the plan, and it was fixed before the first
circuit was drawn. Two later cases came from a second reading of the plan.
Further findings came from the first whole-modulator runs. Each row below
gives the failing case, its severity, the fix, and the bench or run that
shows it. A row whose bench is not built yet names the step that will build
it, and its open part stands in signoff/pending.

1. Findings on the plan
-----------------------

The table lists the findings on the plan in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - R1
     - The summing-node common mode of int1 settles at twice VCM less the
       input common mode, so ota1 sees 0.85 to 0.95 V. An NMOS pair with
       0.65 to 0.75 V of VGS at ss_cold and 1.62 V leaves too little for
       its tail, and the gain row fails first.
     - serious
     - Every ota1 budget holds from 0.85 to 0.95 V of input common mode.
     - ota1_loop runs both ends and prints the worse, at every corner
       (ota1_dc_gain, ota1_stability). The dcsteps run at ss_cold with the
       input common mode 50 mV high belongs to the crossings outside CI and
       is not run yet.
   * - R2
     - 100 kOhm beside the 10 uA bias source took 5.5 to 7.5 uA, so the
       OTAs ran at a fraction of their current that changed 2:1 over
       corners.
     - serious
     - IBIAS comes from 10 uA with 10 MOhm in parallel.
     - Every bench that holds the bias cell uses that source. The bias
       bench prints the diode current at each corner (bias_current row,
       within 2 % of 10 uA).
   * - R3
     - A ramp of 64 strobes knew each threshold to about 6 mV, so a 30 mV
       error could read 24 mV and pass the quarter-step row.
     - serious
     - Each threshold is found by bisection on a DC input to 1 mV, from
       both sides. The comparator offset budget is 5 mV sigma.
     - quantizer bench (quantizer_thresholds), and the bisection test
       against stand-in comparators with known thresholds
       (tests/test_bisect.py).
   * - R4
     - Kickback of the reference pairs moves the ladder taps by tens of
       millivolts at the strobe and shifts the outer thresholds.
     - serious
     - Every used tap has 1.15 pF of MIM to AVSS. The taps and inputs now
       also sit behind a preamplifier (K1), and the quantizer bench drives
       its inputs from ota2's measured 2.5 kOhm and 0.7 pF (ota2_zout).
     - quantizer bench (quantizer_thresholds). The tap-voltage check in
       the sine run is not built.
   * - R5
     - OTA noise is sampled over the closed-loop bandwidth, not 10 kHz.
       With 1 pF of Miller capacitance the sampled share is about 16 uV and
       SNDR falls to about 83 dB.
     - serious
     - Cc is 4 pF per side (four 1 pF MIM units in ota1) and the budget
       splits sampled thermal noise from flicker.
     - ota1_loop prints the thermal density and the 20 Hz to 10 kHz
       flicker as .noise estimates, which say so. The flicker estimate
       exceeds its 4.5 uV share at tt; the noise budget is redone with the
       corners.
   * - R6
     - A sign search stops one trim step from zero, which with the drift
       misses the 1 mV offset row.
     - serious
     - The final code and its neighbour are both averaged and the smaller
       mean is kept, each over at least 4,096 cycles.
     - trim bench (offset_after_trim) and the search tests in
       tests/test_model.py.
   * - R7
     - The model would read trim values from capacitances alone, so a unit
       moved to the wrong tap would pass.
     - serious
     - The model takes the signed step of each trim bit from int1
       transients at three temperatures.
     - trim bench, and the planted trim-sign fault
       (tests/faults/trim_sign_unit.patch), which must fail
       trim_bit_weights, the one-run check of the same steps.
   * - R8
     - 1,200 devices at about 8.8 s a cycle made the sine run alone about
       an hour.
     - serious
     - At most about 1,000 devices and 3 s a cycle, one thread, settled
       initial conditions, and only the nets a measure reads saved.
     - The tt sine run prints its CPU seconds, time points a cycle and
       kit device count, which the README reports with the figures of the
       CI run (section 3 there).
   * - R9
     - 60 cycles from the start of a 10 us ramp left 47 after it, under the
       50-cycle limit, with nothing to show that the common modes stay.
     - minor
     - The startup bench runs 100 cycles, counts from the end of the ramp,
       and a cycle counts only if both common modes stay within 20 mV to
       the end. Finding V4 added the differential outputs and the DOUT
       mean.
     - startup bench (startup row), and the tests in
       tests/test_startup.py.
   * - R10
     - The trim units were left out of the noise and PSRR budgets.
     - minor
     - 3.9 uV of trim kT/C is budgeted and ota1 terms are referred with
       1.19.
     - sndr bench. The model takes kT/C from the extracted Cs1 and trim
       capacitance and refers ota1's noise by (Cs1 + Ctrim) / Cs1.
   * - R11
     - Supply-rejection shares were subtracted in decibels, although every
       path carries the same ripple.
     - minor
     - The budget adds amplitudes: ota1 75 uV, all other paths 178 uV.
     - supply_spur bench, whose int1 transient puts the clock generator
       and switch drivers on the stepped AVDD with int1.
   * - R12
     - "Within 0.1 V of AVDD" let DVDD go outside the supply range.
     - minor
     - DVDD is 1.62 to 1.98 V and within 0.1 V of AVDD.
     - datasheet operating conditions (doc/datasheet.rst).
   * - S1
     - The model took one ota1 gain, so at ss_cold a gain falling from
       60 dB to 54 dB at 0.5 V of output leaves a third harmonic near
       -74 dBc that a one-gain model cannot show. At a 6.4 kHz tone every
       harmonic also falls outside the band.
     - serious
     - The model takes ota1's virtual-ground error against output voltage
       and int1's sampled charge against input level as tables from runs at
       each corner, and the sndr tone is 1.5 kHz.
     - sndr bench, whose ss_hot run keeps the spectra with DWA on and off
       (doc/spectrum.png). The sampled-charge table is taken with each
       input level balanced by the DAC, so the integrator's own settling
       does not enter it.
   * - S2
     - ota1 and dac1 drawn as two cells and joined in SPICE leave the
       summing-node, output, phase and supply wires between them undrawn,
       unchecked and unextracted, and the trim has no layout.
     - serious
     - int1 is one drawn cell that places and routes ota1, dac1 and trim,
       with DRC, LVS and extraction, and every bench that holds int1
       simulates its extraction.
     - int1's analog configuration (signoff/int1.toml) and every
       whole-modulator and model bench, which simulate int1's extraction.

2. Findings from the first whole-modulator runs
-----------------------------------------------

The first runs of the assembled modulator showed the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - K1
     - At each strobe the eight comparators pull both ota2 outputs down by
       up to 0.2 V and change their difference by about 0.1 V, so a code
       of 1 or 2 came out with the second integrator at -0.7 V.
     - serious
     - Each comparator has a static preamplifier (two pairs of 8 um2
       devices, each comparing one input with its own tap, 80 kOhm loads,
       5 uA tails from VBN, a gain of 3.7) before a single-pair StrongARM,
       and the NAND stacks take LP and LN on their bottom device. The
       preamplifiers add 80 uA.
     - quantizer bench, 0.025 to 0.095 LSB over four corners and 20
       samples in the CI run of 2026-12-23, hysteresis at most 2 mV. The
       tt sine run of the same CI gave 79.6 dB of SINAD (62.0 dB before).
   * - K2
     - At the default reltol of 1e-3 the StrongARM latch jumps to the other
       state in a long time step just before phase 1 falls, and the SR
       latch follows, so dac2 and the DWA register saw different codes and
       the first sine run gave 20 dB.
     - serious
     - The truncation check scales its tolerance with the capacitor
       current, so a latch that jumps inside one step passes it. The decks
       first ran at reltol 1e-4, then at the default reltol with a comb of
       0.5 ns breakpoints around each clock edge (7.2 CPU s a cycle), and
       now with a pacing oscillator that holds the step short from just
       before P1 rises until the latches resolve, and while they hold
       through the fall of CLK (labdsm_steps.inc,
       doc/failures/strongarm-one-step-decision.rst).
     - quantizer_repeat bench (quantizer_hold, quantizer_codes_vs_tight)
       at every corner, and each decision of the loop runs against int2's
       output at its strobe (loop_decisions_sine, loop_decisions_dc).
   * - K3
     - ota2's second-stage PMOS carries 16.7 uA while its CMFB sink is
       sized for 20 uA, so the CMFB gate sits below VBN and the ota2
       output common mode settled at 0.885 V, 15 mV below VCM, in a
       40-cycle tt run of the dcsteps deck at -0.48 V.
     - minor
     - The sinks are W 6.67 at L 1, 16.7 uA at VBN like the output PMOS.
     - cmfb_step bench (cmfb2_final_mv), -0.46 mV at tt against -14.7 mV
       before, and the startup bench.
   * - K4
     - The MIM units of dac1, dac2 and trim came out at about half their
       stated value (a dac1 unit 254 fF against 500 fF), so Cs1 was 2.03 pF,
       barely the 2 pF per side that the specification asks for, and the
       kT/C share of the noise budget doubled.
     - serious
     - Each unit side is set from 2 fF/um2 with the kit's 0.15 um edge
       growth: 15.66 um for dac1, 6.92 um for dac2, 3.31 to 13.71 um for
       the trim units, the sizes that the ota1 and ota2 benches already
       used for their loads.
     - sine, dcsteps, startup and power benches, which hold the cells.

3. Findings on the first cut
----------------------------

A review of the first cut that converts at tt gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - C1
     - The quantizer bench at tt with 20 samples put the thresholds at
       -451 to -421 mV and 425 to 442 mV for the outer pair, a gain of
       about 1.25 that grows with the threshold, and a stiff source left
       0.27 to 0.45 LSB. Kickback from the comparators that had decided
       reached both the inputs and the taps.
     - serious
     - The preamplifier of K1, and a bench source with ota2's output
       impedance at the strobe.
     - quantizer bench (quantizer_thresholds) at four corners and 20
       samples, ota2_zout bench.
   * - C2
     - The leaf schematics were written by a Python program as grids of
       devices joined by labels, so the schematic was not the source.
     - serious
     - Every leaf was redrawn once by hand in xschem, arranged as the
       circuit reads, with vector instances for unit arrays, and the
       program was deleted. Each new netlist equalled the old one.
     - `make netlists`, and every bench that holds the cells.
   * - C3
     - The clock and d_cosim benches were in a configuration that CI did
       not run.
     - serious
     - They are rows of the project's own in signoff/labdsm.toml
       (clock_nonoverlap, clock_delayed_copy, dwa_through_bridges), and CI
       runs every configuration in signoff/.
     - CI, at every corner.
   * - C4
     - The quantizer bisection cost about 36 CPU s a sample, 48 of CI's 57
       core-minutes.
     - minor
     - Seven halvings of a 64 mV bracket, steps on the clock's own
       breakpoints and a half-period step limit, 33 CPU s a sample at tt
       with the larger comparator. The whole-modulator runs remain the
       longest: CI took 3,392 s, and the sine run alone about 48 minutes
       (whole_modulator_cost, ci_time).
     - quantizer bench, CI wall time in the README.

4. Review of the comparator preamplifier
----------------------------------------

The preamplifier changed the plan's comparator, so it was reviewed by a
reviewer who had only the specification, the plan and the changed
comparator. The cases below were shown with runs of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - P1
     - At ss_cold the tail of the pair on the lowest tap (T9, 0.725 V) is in
       triode (68 mV of VDS against 111 mV of VDSAT), so the two pairs of an
       outer comparator have unequal gm and the input common mode no longer
       cancels. A common mode 50 mV below VCM moves threshold 1 by 28 mV,
       and the quantizer bench at 0.85 V failed 18 of 20 samples (worst
       0.345 LSB). At 0.87 V the worst was 0.205 LSB.
     - minor
     - None yet. In the loop ota2's output common mode settles within
       0.5 mV of VCM at every corner and crossing, and the kick at the
       strobe is 3 to 6 mV, far from the 30 mV that the row needs to fail.
       An lvt pair or a wider tail would restore the headroom.
     - cmfb_step bench (cmfb2_final_mv, -0.46 to +0.31 mV), quantizer
       bench with `--at vcm=0.85` outside CI.
   * - P2
     - The preamplifiers draw about 72 uA, while the plan's budget for the
       comparators and SR latches is still 30 uW.
     - minor
     - The budget row is about 150 uW, and the transistor total about
       800 uW, still under the 1.3 mW limit.
     - power bench (power row).

5. Review of the DWA top and the model
--------------------------------------

The DWA logic's reset and enable synchronisers and the real-number model with
its block runs were reviewed by a reviewer who had only the specification, the
plan and the changed files. The cases below were worked through with Icarus
runs of the model and the RTL, some with the parameter files of CI's block
runs, and with the kit's Liberty tables. D1 and D2 are fixed, and the others
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - D1
     - While the DWA core is held in reset, SEL is 0 and dac1 feeds back
       -FS. The two-register release holds it for three falling edges of
       P1, where the old top held it for one, with dac2 already following
       the code. At +0.44 V int1 gains 0.62 V a cycle and reaches about
       1.9 V differential in the model.
     - serious
     - Reset loads the mid code (SEL 00001111, DOUT 4), which feeds back
       zero, and the pointer to unit 4, so that the next code continues
       the rotation.
     - dwa_bench, dwa_reset (dwa_reset_code row) and dwa_cosim, which
       checks the reset state after a second reset in the run, since
       Verilator starts with RST_N already low.
   * - D2
     - The flow's slow corner is ss_100C_1v60, while ss_n40C_1v60 is up to
       4 % slower in clock-to-Q and 12 % in reset-to-Q.
     - minor
     - flow/dwa.sh times ss_n40C_1v60 beside the other two, and the slack
       figures are the worst of the three. It is met without repair, so
       the flow's own repair corners are unchanged.
     - dwa_flow bench (dwa_setup_slack, dwa_hold_slack).
   * - M1
     - The model bounds neither integrator and extends its +-0.6 V
       virtual-ground table linearly. With the reset of D1, a sweep of the
       DC input from 0.432 to 0.448 V moved the model's mean by up to
       1.5 % FS against the same model clipped at 1 V, past the 1 %
       agreement limit. The three CI inputs agree within 0.75 %.
     - serious while D1 stands
     - Extend the DC sweep to the swing limit and clip both integrators
       there, tested against the recovery from twice full scale.
     - dcsteps bench (model_agreement); the swing figures of the model
       benches; tests/test_model_loop.py clips an input of 1.5 times full
       scale in both signs.
   * - M2
     - The sampled-charge table has five points joined by straight lines,
       and the -6 dBFS tone peaks at 0.4 V, so an odd curve x + kx^3 is a
       straight line over the tone's range. A curve with -80 dBc of HD3
       gives none in the model.
     - serious
     - Null all nine DAC levels and fit a polynomial, with a test that a
       known cubic gives its HD3 within 1 dB.
     - sndr bench (charge figures); tests/test_model_loop.py, where a
       cubic of -80 dBc gives its HD3 within 1 dB.
   * - M3
     - params.py takes 20 ns of each phase 2 for the non-overlap and the
       delayed edge, a value typed from the clockgen bench (11 to 26 ns).
     - minor
     - Take it from the clock generator's run at the corner. The settling
       time is at least 19 time constants, so no figure moves.
     - integrate_ns figure of the model benches.
   * - M4
     - The trim search takes the direction of the trim (a higher code
       raises the mean) as a constant, although the bench measures each
       bit's signed step.
     - minor
     - The direction is a property of the design that the datasheet
       states, and the search must not follow a wrong unit. A wrong sign
       unit gives a bit step of the wrong sign, which fails
       trim_bit_weights.
     - trim and trim_steps benches with tests/faults/trim_sign_unit.patch.

6. Review of the first complete build
-------------------------------------

The first complete build (model, DWA flow and datasheet) was read and measured
on CI's run folders by a reviewer who had the specification, the plan and the
built tree. Each case below passed the rows of that build. V4 is fixed with D1.
V1 and V3 are fixed by bootstrapped gates on every switch that passes the
input, VCM or an OTA output, and by moving the trim to the foot of the ladder
(doc/failures/dac1-switches-ss-cold.rst). The model carries the memory of V2
and int2's sampling error of V3, and the sndr bench prints the figures of V6
(datasheet, section 10). The rows that V2 and V5 asked for are built, and
those that miss stand in signoff/pending under the names given.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - shown by
   * - V1
     - A transmission gate of nfet_01v8_lvt 2/0.15 and pfet_01v8 4/0.15
       at ss, 1.62 V and -40 C conducts only in weak inversion from 0.8 to
       1.1 V (217 kOhm at 0.9 V, 1.6 kOhm at tt), since the two
       thresholds with body effect exceed the supply. Every switch that
       passes VCM, the input or an integrator output sits in that band.
     - serious
     - Boost the NMOS gates or move the switched nodes out of the band,
       with no terminal pair above AVDD. Widening alone must hold over
       mismatch.
     - int1_settling, int2_settling, sndr and supply_spur at ss_cold; the
       project's terminal_voltage row at ff_cold, which stands in
       signoff/pending for the clock generator's and the comparators' NAND
       middle nodes.
   * - V2
     - The sampled-charge table nulls each level with a DAC code of the
       same value, so the bottom plates' memory of the previous code sums
       to zero there, while in the loop the previous code differs each
       cycle. A residue of 3 to 5 % would take the SNDR to 76 dB.
     - serious
     - An int1 run with the input held and the previous code varied, a
       memory term in the model, and int1_settling with a short phase 1.
     - memory figures of the sndr bench; the int1_tracking row, pending
       as int1:spec:int1_tracking.
   * - V3
     - dac2's switches scale with its capacitors and see the same band,
       and no run sees int2's settling; the model takes int2 as ideal but
       for its gain.
     - minor
     - Mend dac2 with dac1, add an int2 settling row at every corner and
       carry int2's sampling error into the model.
     - int2_settling row at every corner; int2 figures of the sndr
       bench.
   * - V4
     - The start-up figure read only common modes. In CI's tt run both
       integrators sat at +1.67 to +1.80 V differential from cycle 12 to
       21, driven by the reset's -FS, while the figure read 0, since
       outputs at opposite rails have a common mode of exactly VCM.
     - serious
     - The figure counts until both differential outputs stay inside
       +-1.0 V, both common modes within 20 mV of VCM, and a 31-cycle
       triangular mean of DOUT within 1 % of full scale of the input.
       D1 removes the -FS drive.
     - startup row, with a record at opposite rails in
       tests/test_startup.py that must count its cycles.
   * - V5
     - offset_after_trim runs int1 at tt alone. CI's block runs give
       -3.65 mV of offset at ss_cold against -0.46 mV at tt, so a slow die
       trimmed at 27 C could drift by about 3 mV at -40 C.
     - serious
     - A row of the project's own that trims at 27 C on ss (1.62 V) and ff
       (1.98 V) and reads the offset at -40 and 105 C on the same die.
     - trim_process_offset row, 20 samples at ss and ff.
   * - V6
     - The sign-off's models give the MIM 0.47 %/sqrt(um2) of mismatch,
       the kit's classic model file 2.8 %/sqrt(um2), so DWA is judged
       against the smaller, and labdsm.toml's comment quotes the larger.
     - minor
     - State both and print the SNDR with and without DWA at the larger
       mismatch.
     - sndr bench (larger-mismatch figures) and the comment of
       dac1_unit_spread in labdsm.toml.
   * - V7
     - With ideal parameters the model gives 92.46 dB against 92.5 dB from
       an independent simulation of the same noise transfer function, and
       the same codes two cycles later.
     - none
     - None needed in the model.
     - the review's own comparison; no row.
