# labdsm

labdsm is a hard-macro, second-order, switched-capacitor delta-sigma modulator on SKY130 with a 9-level
quantizer and data-weighted averaging (DWA) of the first feedback DAC. It is the telemetry ADC front end of a
power-management chip, converting a 10 kHz band at a 1.28 MHz clock (OSR 64) with a full scale of
+-0.8 V differential, from a 1.62 to 1.98 V supply over -40 to 105 C.

## 1. Block diagram

The loop is a cascade of two delaying integrators with distributed feedback (a1 = 0.5, a2 = 1), so the noise
transfer function is (1 - z^-1)^2.

```
 INP/INN --> [int1: dac1 + trim + ota1] --> [int2: dac2 + ota2] --> [quantizer: ladder + 8 comparators]
                 ^  SEL[7:0]                    ^  TH[7:0]                      | TH[7:0]
                 +---------- [dwa, d_cosim] <---+-------------------------------+
                                  |
                               DOUT[3:0]
 bias (IBIAS -> VBN) feeds both OTAs; clockgen (CLK -> P1, P2 and delayed copies) feeds every switch
```

## 2. Status and results

The leaf cells exist as xschem schematics, and the OTA, quantizer and DWA benches run. The whole modulator on
transistors (the hand-written levels int1, int2 and labdsm, and the sine, dcsteps, startup and power benches)
is not built yet, so the modulator does not yet convert a sine. Every row that is not met or not built is
listed in signoff/pending, which CI prints.

The following figures are schematic figures. The OTA figures come from `signoff sim` runs of each bench at
each corner (PSRR with `--samples 5`), and the quantizer figures from the same at tt and ss_cold with
`--samples 3`. The whole `signoff run signoff/labdsm.toml --only spec` of this tree met the four OTA rows at
every corner (ota1_psrr and quantizer_thresholds with 20 samples) and missed quantizer_thresholds, with
values from 0.855 to 1.155 LSB.

| figure                               | tt     | ss_hot | ss_cold | ff_cold | row limit |
|--------------------------------------|--------|--------|---------|---------|-----------|
| ota1 DC gain with integrator load    | 70.1 dB | 68.7 dB | 67.8 dB | 70.7 dB | >= 60 dB |
| ota1 phase margin, integrating phase | 81.0 deg | 82.1 deg | 90.0 deg | 81.2 deg | >= 60 deg |
| ota1 PSRR at DC, 5 samples (worst)   | 102.6 dB | 92.2 dB | 76.4 dB | 101.0 dB | >= 50 dB |
| ota2 phase margin with its load      | 85.4 deg | 85.6 deg | 94.9 deg | 86.1 deg | >= 60 deg |
| quantizer threshold error, worst     | 0.95 LSB | | 0.89 LSB | | <= 0.25 LSB (missed) |

The ota1 noise figures printed by ota1_loop are estimates from .noise, since ngspice's devices are silent in
transient. At tt they are 12.6 nV/rtHz thermal and 7.2 uV of flicker from 20 Hz to 10 kHz referred to the OTA
input, against a flicker budget of 4.5 uV.

## 3. Tools

The project needs the sign-off command `signoff`, installed on the build machine. Only a run whose last line
is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim and its vlnggen script, Verilator,
Icarus Verilog, xschem and the SKY130 PDK under PDK_ROOT.

## 4. Commands

Two commands set up and run everything on a fresh machine.

| command       | what it does |
|---------------|--------------|
| `make all`    | draws the schematics, netlists them and builds the d_cosim DWA library |
| `make test`   | runs the measurement tests, the DWA reset test in Icarus and `signoff run` on each configuration in signoff/ |

The main job, the whole modulator converting the default sine at tt, is not built yet.
