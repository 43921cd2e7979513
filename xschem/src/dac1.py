# ==============================================================================
# dac1.py    first-integrator sampling DAC and integrating array
# ==============================================================================
import scdac

# Cs1 = 8 x 0.5 pF and Ci1 = 16 x 0.5 pF per side, so a1 = 0.5. The switches
# settle a 0.5 pF unit in about 1 ns through 1.5 kOhm of source and gate.
scdac.build("dac1", "first-integrator sampling DAC, 8 + 16 units of 0.5 pF per side",
            units=8, c_unit=0.5e-12, integrating=16, switch=(2.0, 4.0), select_pin="SEL")
