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
The DWA pointer is SystemVerilog in rtl/, run inside the ngspice top level through d_cosim and Verilator, with
transistor buffers (dwaio) on both sides of the bridges.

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

Each figure below comes from the run of `bash .ci/run` on a clean clone of this tree, made on this machine on
2026-12-23, which ran `signoff run` whole on signoff/int1.toml (SIGNOFF PASS) and signoff/labdsm.toml (SIGNOFF
OPEN, because the rows listed in signoff/pending are not met yet). The source column says what was simulated.
"int1 extracted" means that int1, with ota1, dac1 and trim inside it, is simulated from its Magic extraction and
every other block from its schematic. Mismatch figures take the worst of 20 fixed-seed samples.

| figure                                  | source          | tt       | ss_hot   | ss_cold  | ff_cold  | limit |
|-----------------------------------------|-----------------|----------|----------|----------|----------|-------|
| sine SINAD, -6 dBFS at 6.4 kHz          | int1 extracted  | 79.6 dB  |          |          |          | >= 60 dB |
| DC transfer error, worst of three inputs| int1 extracted  | 0.25 %   | 0.25 %   | 0.50 %   | 0.25 %   | <= 1 % of full scale |
| start-up, cycles after the ramp         | int1 extracted  | 0        | 6        | 11       | 7        | <= 50 cycles |
| total power                             | int1 extracted  | 600 uW   |          |          |          | <= 1300 uW |
| int1 common-mode step recovery          | int1 extracted  | 10       | 9        | 15       | 10       | <= 20 cycles |
| int2 common-mode step recovery          | int1 extracted  | 9        | 9        | 5        | 8        | <= 20 cycles |
| ota1 DC gain with integrator load       | ota1 extracted  | 70.2 dB  | 68.8 dB  | 67.9 dB  | 70.9 dB  | >= 60 dB |
| ota1 phase margin, integrating phase    | ota1 extracted  | 81.1 deg | 82.0 deg | 89.9 deg | 81.6 deg | >= 60 deg |
| ota1 PSRR at DC                         | ota1 extracted  | 88.8 dB  | 85.4 dB  | 69.2 dB  | 83.0 dB  | >= 50 dB |
| int1 settling error, 0.8 V step         | int1 extracted  | 0.10 uV  | 0.33 uV  |          | 0.05 uV  | <= 49 uV |
| dac1 sampling unit spread               | int1 extracted  | 0.0056 % | 0.0050 % | 0.0050 % | 0.0063 % | <= 0.05 % |
| ota2 phase margin with its load         | schematic       | 83.7 deg | 84.0 deg | 93.6 deg | 84.4 deg | >= 60 deg |
| quantizer threshold error               | schematic       | 0.085 LSB| 0.075 LSB| 0.075 LSB| 0.095 LSB| <= 0.25 LSB |
| comparator changes between strobes      | schematic       | 0        | 0        | 0        | 0        | 0 |
| bias diode current error                | schematic       | 1.08 %   | 0.91 %   | 0.85 %   | 1.25 %   | <= 2 % |
| clock non-overlap                       | schematic       | 11.2 ns  | 14.8 ns  | 19.0 ns  | 8.4 ns   | 8 to 20 ns |
| DWA through the bridges, errors         | schematic       | 0        | 0        | 0        | 0        | 0 |

The int1 settling row is judged in signoff/int1.toml, at its own corners tt, ss_hot and ff_cold. The DC inputs are -0.48, +0.04 and +0.44 V differential, each averaged
over 100 cycles after 20. One code in 100 cycles is 0.25 % of full scale. The power splits into 582 uW from
AVDD (with the 10 uA of IBIAS), 3.1 uW from DVDD and 15 uW net from the references, and the comparator
preamplifiers take 80 uA of it. The extracted dac1 unit is 522.6 fF at tt, of which 22.7 fF is the overlap
that Magic adds under each MIM (signoff/pending). The ota1 noise figures are estimates from .noise, since
ngspice's devices are silent in transient, and doc/noise.rst turns them into the in-band budget, which leaves
83.9 dB of SNDR at ss_hot. The shortest bench of each block was also run at the crossings outside CI
(doc/crossings.rst).

The real-number model, and with it the SNDR, supply-spur, trim and model-agreement rows, is not built yet, and
neither is the DWA logic's flow through OpenROAD.

## 3. Simulation cost

The tt sine run of the CI run above simulated 1,111 kit devices at 7.2 CPU seconds a clock cycle, from
ngspice's rusage, against the plan's budget of 3 s. At the default reltol the comparator and clock generator
nodes hold less charge than ngspice's chgtol, so their jumps pass the truncation check. The decks keep the
default reltol and hold the time step at 0.5 ns around each clock edge (benches/labdsm_steps.inc), which the
quantizer_repeat bench checks against a run at reltol 1e-4 at every corner. The d_cosim bridges would also lower
trtol to 1 for the whole circuit, and the decks keep it at 7 (xtrtol). The whole CI run took 3,392 s (57
minutes) on this machine's 8 cores, against an aim of 30 minutes, and the 400-cycle sine run alone takes about
48 minutes. Both misses stand in signoff/pending.

## 4. Tools

The project needs the sign-off command `signoff`, installed on the build machine. Only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and its vlnggen script, Verilator, Icarus
Verilog, xschem, Magic, netgen, KLayout with its Python module, Python 3 with NumPy and pytest, and the SKY130
PDK under PDK_ROOT. tools/setup.sh installs
the Debian and Python packages and stops where a tool of the machine image is missing.

## 5. Commands

The commands below set up and run everything on a fresh machine.

| command     | what it does |
|-------------|--------------|
| `make sine` | sets up, netlists the schematics, builds the d_cosim library and converts the default sine at tt with the whole modulator, printing its SINAD (about an hour of one core) |
| `make test` | sets up and builds the same, runs the measurement tests and `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the shortest bench of each block at the corners outside CI (doc/crossings.rst) |
| `make layout-png` | draws doc/int1_layout.png from the drawn int1 |

CI runs `bash .ci/run`, which prints signoff/pending and calls `make test`. A single bench runs alone with
`signoff sim signoff/labdsm.toml BENCH --corner tt`.
