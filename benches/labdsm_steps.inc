* ==============================================================================
* labdsm_steps.inc    short time steps at the clock edges
* ==============================================================================
* The comparator and clock generator nodes hold a few fC, under ngspice's
* chgtol of 10 fC, so the truncation check never shortens the step for them.
* This source puts a breakpoint every 0.5 ns from 2 to 35 ns after each rising
* clock edge, where phase 1 rises and the comparators decide, and from 391 to
* 406 ns after it, where phase 1 falls. It drives only its own resistor. TSTART
* is the first rising clock edge, and the times assume the 1.28 MHz clock.
vstep  stepwin 0 pwl(
+ 0 0 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1
+ 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0 12.5n 1 13n 0
+ 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0 16.5n 1 17n 0 17.5n 1 18n 0 18.5n 1
+ 19n 0 19.5n 1 20n 0 20.5n 1 21n 0 21.5n 1 22n 0 22.5n 1 23n 0 23.5n 1 24n 0
+ 24.5n 1 25n 0 25.5n 1 26n 0 26.5n 1 27n 0 27.5n 1 28n 0 28.5n 1 29n 0 29.5n 1
+ 30n 0 30.5n 1 31n 0 31.5n 1 32n 0 32.5n 1 33n 0 33.5n 1 34n 0 34.5n 1 35n 0
+ 391n 0 391.5n 1 392n 0 392.5n 1 393n 0 393.5n 1 394n 0 394.5n 1 395n 0
+ 395.5n 1 396n 0 396.5n 1 397n 0 397.5n 1 398n 0 398.5n 1 399n 0 399.5n 1
+ 400n 0 400.5n 1 401n 0 401.5n 1 402n 0 402.5n 1 403n 0 403.5n 1 404n 0
+ 404.5n 1 405n 0 405.5n 1 406n 0 781.25n 0
+ ) r=0 td={tstart}
rstep  stepwin 0 1k
