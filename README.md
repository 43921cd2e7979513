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

Every figure below is a schematic figure. Each comes from the run of `bash .ci/run` on this tree, made on this
machine on 2026-12-22, which ran `signoff run signoff/labdsm.toml` whole. Its verdict was SIGNOFF OPEN, because
the rows listed in signoff/pending are not met yet. Mismatch figures take the worst of 20 fixed-seed samples.

| figure                                  | tt       | ss_hot   | ss_cold  | ff_cold  | limit |
|-----------------------------------------|----------|----------|----------|----------|-------|
| sine SINAD, -6 dBFS at 6.4 kHz          | 62.0 dB  |          |          |          | >= 60 dB |
| DC transfer error, worst of three inputs| 0.25 %   | 0.25 %   | 0.50 %   | 0.25 %   | <= 1 % of full scale |
| start-up, cycles after the ramp         | 9        | 7        | 11       | 11       | <= 50 cycles |
| total power                             | 458 uW   |          |          |          | <= 1300 uW |
| ota1 DC gain with integrator load       | 70.1 dB  | 68.7 dB  | 67.8 dB  | 70.7 dB  | >= 60 dB |
| ota1 phase margin, integrating phase    | 81.0 deg | 82.1 deg | 90.0 deg | 81.2 deg | >= 60 deg |
| ota1 PSRR at DC                         | 91.7 dB  | 86.5 dB  | 72.5 dB  | 86.5 dB  | >= 50 dB |
| ota2 phase margin with its load         | 85.4 deg | 85.6 deg | 94.9 deg | 86.1 deg | >= 60 deg |
| quantizer threshold error               | 1.135 LSB| 1.195 LSB| 1.055 LSB| 1.095 LSB| <= 0.25 LSB (missed) |
| bias diode current error                | 1.08 %   | 0.91 %   | 0.85 %   | 1.25 %   | <= 2 % |
| clock non-overlap                       | 11.2 ns  | 14.8 ns  | 19.0 ns  | 8.4 ns   | 8 to 20 ns |
| DWA through the bridges, errors         | 0        | 0        | 0        | 0        | 0 |

The DC inputs are -0.48, +0.04 and +0.44 V differential, each averaged over 100 cycles after 20. One code in
100 cycles is 0.25 % of full scale. The power splits into 441 uW from AVDD (with the 10 uA of IBIAS), 1.8 uW
from DVDD and 15 uW from the references. The ota1 noise figures are estimates from .noise, since ngspice's
devices are silent in transient. At tt they are 12.6 nV/rtHz of thermal density and 7.2 uV of flicker from
20 Hz to 10 kHz referred to the OTA input, and 15.5 nV/rtHz and 8.0 uV at ss_hot.

The real-number model, and with it the SNDR, supply-spur and trim rows, is not built yet. No layout is drawn
yet, so no figure is extracted.

## 3. Simulation cost

The tt sine run of the CI run above simulated 970 kit devices at 7.3 CPU seconds a clock cycle, from
ngspice's rusage, against the plan's budget of 3 s. The budget is missed because the whole-modulator decks run
at reltol 1e-4. At the default tolerance the comparator latches jump state in long time steps, which cost about
3.6 s a cycle but gave wrong codes. The d_cosim bridges would also lower trtol to 1 for the whole circuit, and
the decks keep it at 7 (xtrtol), which halves the time points. The whole CI run took 3,327 s (55 minutes) on this machine's
8 cores, against an aim of 30 minutes. Both misses stand in signoff/pending.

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
