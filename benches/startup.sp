* ==============================================================================
* startup.sp    whole modulator from a 10 us supply ramp
* ==============================================================================
* No initial conditions: every node starts from the unpowered operating
* point, and the clock runs through the ramp.
.param cycles = 100
.param amp    = 0
.param fin    = 1k
.param phase  = 0
.param vdc    = 0
.param tramp  = 10u
.param vfrom  = 0
.include labdsm_fixture.inc

* The 100 cycles hold the 13 of the ramp, the 50 that the startup row allows
* and the 31-cycle DOUT mean that judges cycle 50, with 6 to spare.
.include labdsm_codes.inc

* ------------------------------------------------------------------------------
* Integrator outputs
* ------------------------------------------------------------------------------
.save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.control
wrdata outputs.txt v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.endc
