.. ==============================================================================
.. startup-common-mode-only.rst    start-up figure blind to railed outputs
.. ==============================================================================

Start-up figure blind to railed outputs
=======================================

The start-up figure counted the cycles until both integrators' output common
modes stayed within 20 mV of VCM. In CI's tt run of the first complete build
it read 0 cycles, while both integrators sat at +1.67 to +1.80 V differential
from cycle 12 to 21. Outputs driven to opposite rails keep their common mode
at VCM, so the figure could not see them. They were driven there by the DWA
reset, which held SEL at 0 for the three falls of P1 that the release takes,
so dac1 fed back minus full scale.

The reset now loads the mid code, which feeds back zero. The figure now also
requires both differential outputs within +-1.0 V and a running mean of DOUT
within 1 % of full scale of the input. A plain mean needs 100 cycles to stay
within half that limit on a settled ideal loop, since its error is int1's
change over the window divided by a1 and the window, so the mean is a
triangular one over 31 cycles, which cancels int1's state to first order and
stays within 1.5 mV. The record keeps its 100 cycles: the 13 of the ramp, the
50 of the row and the 31 of the mean, with 6 to spare.
