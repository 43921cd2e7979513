* ==============================================================================
* stress.sp    device terminal voltages over a whole-modulator start-up
* ==============================================================================
* From a 10 us supply ramp with a -1 dBFS input at its peak, so that both
* integrators swing their widest while the bootstrap cells start.
.param cycles = 40
.param amp    = 0.713
.param fin    = 6400
.param phase  = 90
.param vdc    = 0
.param tramp  = 10u
.param vfrom  = 0
.include labdsm_fixture.inc

* Every node is kept, since the post script takes each MOSFET's terminals
* from the expanded listing.
.tran 2n {tstart + cycles * tclk} 0 {step_limit}

.control
run
set filetype=binary
listing expand > listing.txt
write stress.raw
rusage all
.endc
