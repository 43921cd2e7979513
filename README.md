# labdsm

labdsm is a hard-macro, second-order, switched-capacitor delta-sigma modulator on SKY130 with a 9-level
quantizer and data-weighted averaging (DWA) of the first feedback DAC. It is the telemetry ADC front end of a
power-management chip. It converts a 10 kHz band at a 1.28 MHz clock (OSR 64) with a full scale of +-0.8 V
differential, from a 1.62 to 1.98 V supply over -40 to 105 C.

## 1. Block diagram

The loop is a cascade of two delaying integrators with distributed feedback (a1 = 0.5, a2 = 1), so the noise
transfer function is (1 - z^-1)^2. A rotating pointer selects the eight units of the first DAC, so their
mismatch is shaped out of band.

```
 INP/INN --> [int1: dac1 + trim + ota1] --> [int2: dac2 + ota2] --> [quantizer: ladder + 8 comparators]
                 ^  SEL[7:0]                    ^  TH[7:0]                      | TH[7:0]
                 +---------- [dwa, d_cosim] <---+-------------------------------+
                                  |
                               DOUT[3:0]
 bias (IBIAS -> VBN) feeds both OTAs; clockgen (CLK -> P1, P2 and delayed copies) feeds every switch
```

The leaf cells are xschem schematics in xschem/, and the levels above them are hand-written SPICE in spice/.
The first integrator is drawn in Magic as one cell, int1, which places and routes ota1, dac1, trim and six
bootstrap cells. Each of the five cells is one short script in layout/. The dac1 units are in common centroid with a ring of dummies,
both sides interleaved, and ota1's input pair is interdigitated with its halves mirrored about the array's axis.

![int1 layout](doc/int1_layout.png)

The picture is made from the drawn int1 by tools/layout_png.py (`make layout-png`). int1 is 533 by 213 um,
with dac1 in the middle, ota1 on the right and the trim on the left.
The DWA logic is SystemVerilog in rtl/ (dwa_top.sv with its reset and enable synchronisers around dwa.sv), run inside
the ngspice top level through d_cosim and Verilator, with transistor buffers (dwaio) on both sides of the bridges. It
is also taken through the stock OpenROAD flow on sky130_fd_sc_hd by flow/dwa.sh. The real-number SystemVerilog model
of the loop in model/ instantiates the same RTL, and the model benches build its parameters from block runs of the
extracted int1 and the other cells at each corner and mismatch sample. The datasheet is doc/datasheet.rst.

| cell       | content |
|------------|---------|
| ota1       | two-stage Miller OTA, NMOS lvt input pair, 4 pF Miller capacitance a side, switched-capacitor CMFB |
| ota2       | ota1 at about a third of its current |
| dac1       | per side 8 sampling/DAC units and 16 integrating units of 0.5 pF, transmission-gate switches whose NMOS on the input and VCM take bootstrapped gates |
| dac2       | per side 8 units of 100 fF, driven by the thermometer code, bootstrapped as dac1 |
| bootstrap  | constant-VGS gate drive, about 0.85 AVDD above the passed node, six in each integrator |
| trim       | signed 5-bit capacitor injector on the first integrator, 0.6 mV a step, switched between VREFN, T2 and T4 |
| comparator | static preamplifier with a signal and a reference pair and 290 fF on each output, StrongARM latch, NAND SR latch |
| ladder     | 32 res_high_po units from VREFN to VREFP with 1.15 pF on every used tap (eight thresholds and the trim's T2 and T4) |
| bias       | NMOS diode on IBIAS, mirrored to both OTAs |
| clockgen   | non-overlapping two-phase generator with delayed copies and switch drivers |
| dwaio      | inverter buffers between the analog nets and the d_cosim bridges |

## 2. Results

The table follows the datasheet (doc/datasheet.rst, section 5), where every row, its margin and the project's own
rows are listed. The rows that the switch rework (bootstrapped gates, the trim at the foot of the ladder, hold
capacitors on the comparator preamplifiers) changes give the figures of runs on commit d23ee3d or 95f1b77, named in
the last column: "CI 95f1b77" is the signoff/int1.toml part of the CI run of 95f1b77 on a clean clone, and "dev" a
development run of the named bench on d23ee3d. The other rows come from the CI run of e14e9b3, on the tree before the
rework, and are marked "CI e14e9b3". Its whole-modulator rows (DC transfer, model against transistors, sine,
start-up, power) come from the tree before the rework, circuit and model both, and were not run on the reworked tree
for this table. "int1 extracted" means the whole modulator with int1 from its Magic extraction,
and "model" the real-number model parameterised from block runs of that extraction at the same corner and sample.

| figure                                   | limit        | worst       | at                | source          | run |
|------------------------------------------|--------------|-------------|-------------------|-----------------|-----|
| SNDR, -6 dBFS at 1.5 kHz, with DWA       | >= 80 dB     | 79.25 dB    | ff_cold           | model           | dev, sndr at four corners |
| SNDR at tt, ss_hot and ss_cold           | >= 80 dB     | 82.2 dB     | tt                | model           | dev |
| supply spur, 20 mV at 1 kHz on AVDD      | <= -70 dBFS  | -102.5 dBFS | ss_cold sample 2  | model           | dev, 2 samples at ss_cold |
| offset after the 27 C trim on ss and ff  | <= 1 mV      | 0.43 mV     | ff sample 2       | model           | dev, 2 samples each |
| offset after the 27 C trim               | <= 1 mV      | 0.39 mV     | tt sample 7       | model           | CI e14e9b3 |
| model against transistors, DC mean       | <= 1 % FS    | 0.25 %      | tt, -0.48 V       | model, int1 extracted | CI e14e9b3 |
| DC transfer error over 100 cycles        | <= 1 % FS    | 0.25 %      | tt, +0.04 V       | int1 extracted  | CI e14e9b3 |
| sine SINAD, -6 dBFS at 6.4 kHz           | >= 60 dB     | 79.4 dB     | tt                | int1 extracted  | CI e14e9b3 |
| start-up after the supply ramp           | <= 50 cycles | 12 cycles   | ss_cold           | int1 extracted  | CI e14e9b3 |
| total power                              | <= 1300 uW   | 599 uW      | tt                | int1 extracted  | CI e14e9b3 |
| ota1 DC gain with its integrator load    | >= 60 dB     | 67.9 dB     | ss_cold           | ota1 extracted  | CI e14e9b3 |
| ota1 phase margin                        | >= 60 deg    | 81.1 deg    | tt                | ota1 extracted  | CI e14e9b3 |
| ota1 PSRR at DC, 20 samples              | >= 50 dB     | 69.2 dB     | ss_cold sample 17 | ota1 extracted  | CI e14e9b3 |
| ota2 phase margin                        | >= 60 deg    | 83.7 deg    | tt                | schematic       | CI e14e9b3 |
| quantizer threshold error, 20 samples    | <= 0.25 LSB  | 0.085 LSB   | ff_cold sample 11 | schematic       | dev, tt and ff_cold |
| DWA bench, reset tests, route violations | 0            | 0           |                   | Icarus, OpenROAD | CI e14e9b3 |
| DWA setup and hold slack, 5 % derate     | >= 0 ns      | 2.21, 0.21 ns | ss_n40C_1v60, ff_n40C_1v95 | OpenROAD | CI e14e9b3 |
| int1 settling error, 0.8 V steps         | <= 49 uV     | 2.50 uV     | ss_cold           | int1 extracted  | CI 95f1b77 |
| int1 tracking, quarter-length phase 1    | <= 49 uV     | 411 uV      | ff_cold           | int1 extracted  | CI 95f1b77 |
| int2 settling error, 0.4 V steps         | <= 1000 uV   | 0.16 uV     | ss_cold           | schematic       | dev |
| ladder taps at the strobe                | <= 1 mV      | 1.45 mV     | tt, +0.04 V       | int1 extracted  | dev, dcsteps at tt |
| device voltage held 1 ns, less AVDD      | <= 10 mV     | 235 mV      | ff_cold           | int1 extracted  | dev, two stress runs (signoff/pending) |

The bootstrapped switches close the rows that ss_cold missed before: int1's settling error there fell from 23.9 mV to
2.5 uV, the model's SNDR from 51.4 to 84.4 dB and its supply spur from -62.8 to -102.5 dBFS (doc/failures/
dac1-switches-ss-cold.rst). The model itself was rebuilt at the same time (datasheet, section 10), and with it the
SNDR at ff_cold is 79.25 dB, because int2's block runs there give sampling errors of several millivolts. Four planted
faults are caught in the CI run of e14e9b3: ota1's Miller capacitors ahead of their nulling resistors
(ota1_stability), a dac1 bottom plate on the wrong switch net (LVS of dac1, caught again in the CI run of 95f1b77),
the negative-weight trim unit on the positive tap (trim_bit_weights) and a pointer that advances by one less than the
code (dwa_bench).

The rows that miss stand in signoff/pending with their causes and attempts, and both configurations end in SIGNOFF
OPEN. The review of the first complete build (doc/design_review.rst, section 6) and the review of the DWA top and the
model (section 5) list what else is open.

## 3. Simulation cost

The tt sine run of the CI run above simulated 1,111 kit devices at 3.72 CPU seconds and 211 accepted time points a
clock cycle (1,237 Newton iterations), from ngspice's rusage, against the plan's budget of 3 s. The CI run of 57ad393
gave 6.7 s, and a profile of the deck of 205a868 gave 588 points. CI took 2,994 s wall on this machine's 8 cores and 356 core-minutes, against
30 minutes and 200 core-minutes. Of that, the whole-modulator transistor decks took about 200 core-minutes: dcsteps
109 (12 runs), startup 53, sine 25 and cmfb_step 11. The ff_cold runs cost about twice the iterations of tt. After
the switch rework, the CI run of e4c330d on a clean clone took 6,008 s wall and 736 core-minutes. Both misses stand
in signoff/pending (whole_modulator_cost, ci_time).

The switch rework adds benches to CI. The stress bench keeps every node of a 40-cycle start-up at ff_cold and took
797 CPU s of analysis with int1 schematic and 1,218 s with it extracted (development runs); its raw file is about
1.3 GB. The trim_process bench trims 20 samples on ss and ff at 27 C at about 90 and 130 CPU s a
sample, about 74 core-minutes in all. int2_settling takes about a minute a corner, and int1_settling is two long
cycles longer for the tracking row. The model benches' block runs grew with the nine-level fit, the memory runs and
int2's and the clock generator's runs, by 34 to 39 % for sndr and 3 to 9 % for supply_spur, trim and trim_steps at
tt (development runs on b0611db with the new model).

At the default reltol a StrongARM can go from reset to a full decision inside one time step and land on the wrong side,
because ngspice's truncation check scales its tolerance with the node current and so passes the jump. The decks used
to hold the step at 0.5 ns with a comb of breakpoints over 48 ns of every cycle, and ngspice cuts the first step after
each breakpoint to a tenth of the gap, so the comb gave 470 of the 588 points. They now run with KLU and a pacing
oscillator (an XSPICE triangle source, whose temporary breakpoints do not cut the step), which holds the step at 0.4 ns
from about 2 ns before P1 rises until every latch has resolved, and at 2 ns from the fall of CLK until P1 falls
(benches/labdsm_steps.inc). Every loop run checks each decision against int2's output at its strobe, and
quantizer_repeat runs the same settings against reltol 1e-4 at every corner. The attempts are listed below with the
runs that gave their figures; the development runs shared the machine with two to four other jobs, so their CPU
seconds are less exact than their point and iteration counts.

| attempt | figure | kept |
|---------|--------|------|
| KLU in place of the default solver | 36-cycle tt sine deck with the comb: 6.69 to 4.29 CPU s a cycle, the same points | yes |
| pacing from the rise of P1 only | 36-cycle tt sine deck: 193 points a cycle, but 8 of 34 decisions wrong (doc/failures/strongarm-one-step-decision.rst) | no |
| pacing from p1_slow, 0.4 ns and 2 ns steps | 40-cycle sine decks at the four corners: no wrong decision; 1,167 iterations a cycle at tt, 2,785 at ff_cold | yes |
| xtrtol 14 in place of 7 | 40-cycle sine decks: a fifth fewer iterations, but one decision two codes off at tt and at ss_hot | no |
| device bypass | 36-cycle tt sine deck: 22 % less CPU, but int1 and int2 215 uV and 5.6 mV from a reltol 1e-4 run, against 56 uV and 0.54 mV without | no |
| abstol 1e-10, xmu 0.3 and 0.4, gear, backward Euler | 8- to 24-cycle decks: within 5 % of the iterations, or more | no |
| step limit 100 ns, a clock edge without breakpoints | 12-cycle tt deck: no fewer iterations | no |

At ff_cold Newton takes about 10 iterations a point at the clock edges, against about 5 at tt, at any step control
tried. The StrongARM's reset bootstraps its input gates, and so the preamplifier outputs behind their 80 kOhm loads,
from 1.97 to 3.09 V with AVDD at 1.98 V (3-cycle ff_cold sine deck with every node saved). This is a circuit matter,
listed as comparator_preamp_kick. The model benches' int1 transients run at reltol 2e-4, checked against gear with a
1 ns step at reltol 1e-5, and a model run of 2^16 cycles in Icarus took 12 to 14 CPU s in the CI run above.

## 4. Tools

The project needs the sign-off command `signoff`, installed on the build machine. Only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and its vlnggen script, Verilator, Icarus
Verilog, xschem, Magic, netgen, KLayout with its Python module, OpenROAD-flow-scripts with Yosys, OpenROAD and OpenSTA,
Python 3 with NumPy and pytest, and the SKY130 PDK under PDK_ROOT. tools/setup.sh installs the Debian and Python
packages and stops where a tool of the machine image is missing. The datasheet plots need Matplotlib, which CI does not.

## 5. Commands

The commands below set up and run everything on a fresh machine.

| command     | what it does |
|-------------|--------------|
| `make sine` | sets up, netlists the schematics, builds the d_cosim library and converts the default sine at tt with the whole modulator, printing its SINAD (about 25 minutes of one core) |
| `make test` | sets up and builds the same, runs the measurement tests and `signoff run` on each configuration in signoff/ |
| `make dwa-bench` | runs the self-checking DWA bench in Icarus |
| `make dwa-flow` | takes the DWA logic through the stock OpenROAD flow and prints its route violations and slacks |
| `make crossings` | runs the shortest bench of each block at the corners outside CI (doc/crossings.rst) |
| `make layout-png` | draws doc/int1_layout.png from the drawn int1 |
| `python3 tools/datasheet_plots.py build/signoff/labdsm --out doc` | draws the datasheet's curves from a finished sign-off run |

CI runs `bash .ci/run`, which prints signoff/pending and calls `make test`. A single bench runs alone with
`signoff sim signoff/labdsm.toml BENCH --corner tt`.
