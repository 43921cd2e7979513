# ==============================================================================
# dac2.py    second-integrator sampling DAC and integrating array
# ==============================================================================
import scdac

# Cs2 = Ci2 = 8 x 100 fF per side, so a2 = 1. Minimum-width gates are ample
# for 100 fF units.
scdac.build("dac2", "second-integrator sampling DAC, 8 + 8 units of 100 fF per side",
            units=8, c_unit=100e-15, integrating=8, switch=(0.42, 0.84), select_pin="TH")
