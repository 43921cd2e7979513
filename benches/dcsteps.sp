* ==============================================================================
* dcsteps.sp    bitstream mean of the whole modulator at a DC input
* ==============================================================================
.param cycles = 120
.param amp    = 0
.param fin    = 1k
.param phase  = 0
.param vdc    = 0.04
.include labdsm_fixture.inc
.include labdsm_settled.inc

.include labdsm_codes.inc
