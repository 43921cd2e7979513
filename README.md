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
The first integrator is drawn in Magic as one cell, int1, which places and routes ota1, dac1 and trim. Each of
the four cells is one short script in layout/. The dac1 units are in common centroid with a ring of dummies,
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
| dac1       | per side 8 sampling/DAC units and 16 integrating units of 0.5 pF, transmission-gate switches |
| dac2       | per side 8 units of 100 fF, driven by the thermometer code |
| trim       | signed 5-bit capacitor injector on the first integrator, 0.6 mV a step |
| comparator | static preamplifier with a signal and a reference pair, StrongARM latch, NAND SR latch |
| ladder     | 32 res_high_po units from VREFN to VREFP with 1.15 pF on every used tap |
| bias       | NMOS diode on IBIAS, mirrored to both OTAs |
| clockgen   | non-overlapping two-phase generator with delayed copies and switch drivers |
| dwaio      | inverter buffers between the analog nets and the d_cosim bridges |

## 2. Results

The table follows the datasheet (doc/datasheet.rst, section 5), where every row, its margin and the project's own
rows are listed. Each figure comes from the CI run of 2026-12-23 on commit 57ad393, which ran `signoff run` whole on
signoff/int1.toml and signoff/labdsm.toml on a clean clone. "int1 extracted" means the whole modulator with int1 from
its Magic extraction, and "model" the real-number model parameterised from block runs of that extraction at the same
corner and sample. The worst value is over tt, ss_hot, ss_cold and ff_cold and over the mismatch samples of the row.

| figure                                   | limit        | worst       | at                | source          |
|------------------------------------------|--------------|-------------|-------------------|-----------------|
| SNDR, -6 dBFS at 1.5 kHz, with DWA       | >= 80 dB     | 51.4 dB     | ss_cold           | model           |
| SNDR at tt, ss_hot and ff_cold           | >= 80 dB     | 84.6 dB     | ss_hot            | model           |
| supply spur, 20 mV at 1 kHz on AVDD      | <= -70 dBFS  | -62.8 dBFS  | ss_cold sample 3  | model           |
| supply spur at tt, ss_hot and ff_cold    | <= -70 dBFS  | -99.4 dBFS  | ff_cold sample 3  | model           |
| offset after the 27 C trim               | <= 1 mV      | 0.39 mV     | tt sample 7       | model           |
| model against transistors, DC mean       | <= 1 % FS    | 0.75 %      | ss_cold, +0.44 V  | model, int1 extracted |
| DC transfer error over 100 cycles        | <= 1 % FS    | 0.75 %      | ss_cold, +0.44 V  | int1 extracted  |
| sine SINAD, -6 dBFS at 6.4 kHz           | >= 60 dB     | 82.5 dB     | tt                | int1 extracted  |
| start-up after the supply ramp           | <= 50 cycles | 11 cycles   | ss_cold           | int1 extracted  |
| total power                              | <= 1300 uW   | 599 uW      | tt                | int1 extracted  |
| ota1 DC gain with its integrator load    | >= 60 dB     | 67.9 dB     | ss_cold           | ota1 extracted  |
| ota1 phase margin                        | >= 60 deg    | 81.1 deg    | tt                | ota1 extracted  |
| ota1 PSRR at DC, 20 samples              | >= 50 dB     | 69.2 dB     | ss_cold sample 17 | ota1 extracted  |
| ota2 phase margin                        | >= 60 deg    | 83.7 deg    | tt                | schematic       |
| quantizer threshold error, 20 samples    | <= 0.25 LSB  | 0.095 LSB   | ff_cold sample 3  | schematic       |
| DWA bench, reset test, route violations  | 0            | 0           |                   | Icarus, OpenROAD |
| DWA setup and hold slack, 5 % derate     | >= 0 ns      | 2.92, 0.21 ns | slow, fast      | OpenROAD        |
| int1 settling error, 0.8 V steps         | <= 49 uV     | 23.9 mV     | ss_cold           | int1 extracted  |
| ladder taps at the strobe                | <= 1 mV      | 1.85 mV     | ff_cold           | int1 extracted  |

The model's SNDR is 84.6 to 85.2 dB at tt, ss_hot and ff_cold with DWA, and 81.7 to 82.0 dB with DWA held off, which
leaves the dac1 mismatch harmonics in the band. The 86 dB stretch is not reached. Four planted faults are caught:
ota1's Miller capacitors ahead of their nulling resistors (ota1_stability), a dac1 bottom plate on the wrong switch net
(LVS of dac1), the negative-weight trim unit on the positive tap (offset_after_trim) and a pointer that advances by one
less than the code (dwa_bench).

At ss_cold the dac1 and trim transmission gates are nearly off at mid-rail, so int1 misses its settling row there, and
the model, which takes int1's sampling from block runs at that corner, misses the SNDR and supply-spur rows there. The
ladder taps are 1.1 to 1.9 mV from their divider values at the strobe, against 1 mV, with the kick common to each
comparator's pair of taps. These rows stand in signoff/pending with their causes (doc/failures/dac1-switches-ss-cold.rst),
and both configurations end in SIGNOFF OPEN. A review of the DWA top and the model (doc/design_review.rst, section 5)
found that reset feeds back -FS for three cycles, that the model clips neither integrator and that its five-point
sampled-charge table hides a third-order term; these stand in signoff/pending too.

## 3. Simulation cost

The tt sine run of the CI run above simulated 1,111 kit devices at 6.7 CPU seconds a clock cycle, from ngspice's
rusage, against the plan's budget of 3 s. At the default reltol the comparator and clock generator nodes hold less
charge than ngspice's chgtol, so their jumps pass the truncation check. The decks keep the default reltol and hold the
time step at 0.5 ns around each clock edge (benches/labdsm_steps.inc), which the quantizer_repeat bench checks against
a run at reltol 1e-4 at every corner. The d_cosim bridges would also lower trtol to 1 for the whole circuit, and the
decks keep it at 7 (xtrtol). The model benches add int1 transients of 2.2 to 2.6 CPU s a cycle (20 to 34 cycles a run)
and a model run of 2^16 cycles in Icarus takes about 10 s. The rows of signoff/labdsm.toml took 3,306 s on this
machine's 8 cores in the CI run above. The CI run of the final tree (commit a5a68d0) took 4,180 s, of which 960 s
went to the three planted faults of signoff/labdsm.toml, against an aim of 30 minutes. Both misses stand in
signoff/pending.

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
| `make sine` | sets up, netlists the schematics, builds the d_cosim library and converts the default sine at tt with the whole modulator, printing its SINAD (about 45 minutes of one core) |
| `make test` | sets up and builds the same, runs the measurement tests and `signoff run` on each configuration in signoff/ |
| `make dwa-bench` | runs the self-checking DWA bench in Icarus |
| `make dwa-flow` | takes the DWA logic through the stock OpenROAD flow and prints its route violations and slacks |
| `make crossings` | runs the shortest bench of each block at the corners outside CI (doc/crossings.rst) |
| `make layout-png` | draws doc/int1_layout.png from the drawn int1 |
| `python3 tools/datasheet_plots.py build/signoff/labdsm --out doc` | draws the datasheet's curves from a finished sign-off run |

CI runs `bash .ci/run`, which prints signoff/pending and calls `make test`. A single bench runs alone with
`signoff sim signoff/labdsm.toml BENCH --corner tt`.
