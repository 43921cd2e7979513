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

Each block's shortest bench was run at the three crossings on 2026-12-23,
on the tree that adds the comparator preamplifier and the drawn int1 (ota1
and int1 from their extraction, the rest schematic). The commands were
`signoff sim sweeps/crossings.toml BENCH --corner
ff_hot_low,ss_hot_lowrc,ff_cold_highrc --samples 2` for the modulator's
benches, the same with sweeps/int1_crossings.toml for int1_settling, and
`signoff sim sweeps/crossings.toml dcsteps --corner ss_cold --at vicm=0.95`
for the whole modulator with its input common mode 50 mV high. The whole
modulator ran at reltol 1e-4 in these runs. The table gives the worst value
over the three corners (and two mismatch samples where the row has them).

=====================  ==========================  ============  ================  =======
block                  figure                      worst         corner            limit
=====================  ==========================  ============  ================  =======
bias                   diode current error         1.25 %        ff_cold_highrc    2 %
clockgen               non-overlap                 9.52 ns       ss_hot_lowrc      8-20 ns
clockgen               delayed copy                3.69-6.85 ns  both ends         3-8 ns
ota1 (extracted)       DC gain                     67.85 dB      ss_hot_lowrc      60 dB
ota1 (extracted)       phase margin                74.3 deg      ss_hot_lowrc      60 deg
ota2                   phase margin                75.7 deg      ss_hot_lowrc      60 deg
quantizer              worst threshold error       0.075 LSB     ff_hot_low        0.25 LSB
dwaio and DWA logic    errors through the bridges  0             every corner      0
int1 (extracted)       settling error              0.48 uV       ff_cold_highrc    49 uV
whole modulator        int1 common-mode recovery   10 cycles     ff_cold_highrc    20
whole modulator        int2 common-mode recovery   10 cycles     ff_hot_low        20
whole modulator        DC error, VICM 0.95 V       0.75 %        ss_cold, 0.04 V   1 %
=====================  ==========================  ============  ================  =======

Every block works and meets its rows at the crossings, so no case was added
as a row. The DC error at ss_cold with the input common mode 50 mV high is
0, 0.75 and 0.25 % at -0.48, +0.04 and +0.44 V. The 0.75 % is three codes
in 100 cycles, against 0.50 % at most in the ss_cold runs of CI at VCM.
The logs are in build/crossings/.
