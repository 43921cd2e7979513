.. ==============================================================================
.. crossings.rst    block benches at the corners outside CI
.. ==============================================================================

Crossings outside CI
====================

1. Corners
----------

CI runs tt, ss_hot, ss_cold and ff_cold. The specification's ranges also
allow the crossings below, which are defined in sweeps/corners.toml and run
once outside CI with `make crossings`. Slow and cold is CI's ss_cold.

==============  =======  ======  =======  =================
corner          process  supply  temp     resistors and MIM
==============  =======  ======  =======  =================
ff_hot_low      ff       1.62 V  105 C    typical
ss_hot_lowrc    ss       1.62 V  105 C    low
ff_cold_highrc  ff       1.98 V  -40 C    high
==============  =======  ======  =======  =================

2. Results
----------

Each changed block's shortest bench was run at the three crossings on
2026-12-24, on the tree that bootstraps the switches of both integrators and
moves the trim to the foot of the ladder (int1 from its extraction, the rest
schematic). The commands were `signoff sim sweeps/crossings.toml BENCH
--corner ff_hot_low,ss_hot_lowrc,ff_cold_highrc` with `--samples 2` where the
row has samples, and the same with sweeps/int1_crossings.toml for
int1_settling. The table gives the worst value over the three corners (and two
mismatch samples where the row has them). The logs are in build/crossings/.

=====================  ===========================  ============  ================  =======
block                  figure                       worst         corner            limit
=====================  ===========================  ============  ================  =======
clockgen               non-overlap                  9.70 ns       ss_hot_lowrc      8-20 ns
clockgen               delayed copy                 3.79-6.33 ns  both ends         3-8 ns
ota1                   DC gain                      67.91 dB      ss_hot_lowrc      60 dB
ota1                   phase margin                 74.6 deg      ss_hot_lowrc      60 deg
ota2                   phase margin                 76.7 deg      ss_hot_lowrc      60 deg
quantizer              worst threshold error        0.065 LSB     ff_hot_low        0.25 LSB
int1 (extracted)       settling error               0.49 uV       ff_cold_highrc    49 uV
int1 (extracted)       tracking, quarter phase 1    346 uV        ff_cold_highrc    49 uV
int2                   settling error               0.18 uV       ff_cold_highrc    1000 uV
=====================  ===========================  ============  ================  =======

Every block but one meets its rows at the crossings. The int1 tracking row
misses at the crossings as it does at CI's corners (signoff/pending,
int1:spec:int1_tracking), and no new case was added as a row. The bias cell,
the DWA logic and the whole-modulator figures were not run again on this
tree. On the tree before it (2026-12-23, reltol 1e-4) they gave a diode
current error of 1.25 %, no errors through the bridges, common-mode recovery
within 10 cycles, and a DC error of 0.75 % at ss_cold with the input common
mode 50 mV high.
