* ==============================================================================
* sine.sp    -6 dBFS sine converted by the whole modulator
* ==============================================================================
.param cycles = 400
.param amp    = 0.4
.param fin    = 6400
.param phase  = 0
.param vdc    = 0
.include labdsm_fixture.inc
.include labdsm_settled.inc

.include labdsm_codes.inc
