int2_settling    settling of the second integrator's output step
* ==============================================================================
* int2_settling.sp    settling of the second integrator's output step
* ==============================================================================
.include ../spice/int2.sp

.param vcm     = 0.9
.param tclk    = 781.25n
.param half    = {tclk / 2}
.param long    = {4 * half}
.param quarter = {half / 2}
.param tstart  = 20n
.param t8      = {tstart + 8 * tclk}
.param t9      = {t8 + half + long}
.param t10     = {t9 + half + long}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vavdd  avdd  0 {vdd}
vavss  avss  0 0
vrefp  vrefp 0 1.3
vrefn  vrefn 0 0.5
vvcm   vcm   0 {vcm}

* 10 uA with 10 MOhm into an NMOS diode of the bias cell's size
ibias  avdd  vbn 10u
rbias  avdd  vbn 10meg
xmbias vbn vbn avss avss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbias vbn avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ------------------------------------------------------------------------------
* Phases through 50 Ohm with 2 ns edges
* ------------------------------------------------------------------------------
* Eight cycles at 1.28 MHz, then two whose phase 2 lasts four times as long.
* The phases keep 10 ns apart at mid-swing and the delayed copies lag by
* 4 ns, as the clock generator gives them. Each phase is one source for the
* normal cycles in series with one for the long ones.
.subckt phase out start=0 normal=1n stretched=1n low=0 high=1.8
vnormal mid 0   pulse({low} {high} {tstart + start} 2n 2n {normal - 2n} {tclk} 8)
vlong   out mid pulse(0 {high - low} {t8 + start} 2n 2n {stretched - 2n} {half + long} 2)
.ends phase

xp1    p1s   phase start=0            normal={half - 10n} stretched={half - 10n} high={vdd}
xp1b   p1bs  phase start=0            normal={half - 10n} stretched={half - 10n} low={vdd} high=0
xp1d   p1ds  phase start=4n           normal={half - 10n} stretched={half - 10n} high={vdd}
xp1db  p1dbs phase start=4n           normal={half - 10n} stretched={half - 10n} low={vdd} high=0
xp2    p2s   phase start={half}       normal={half - 10n} stretched={long - 10n} high={vdd}
xp2b   p2bs  phase start={half}       normal={half - 10n} stretched={long - 10n} low={vdd} high=0
xp2d   p2ds  phase start={half + 4n}  normal={half - 10n} stretched={long - 10n} high={vdd}
xp2db  p2dbs phase start={half + 4n}  normal={half - 10n} stretched={long - 10n} low={vdd} high=0
rp1    p1s   p1   50
rp1b   p1bs  p1b  50
rp1d   p1ds  p1d  50
rp1db  p1dbs p1db 50
rp2    p2s   p2   50
rp2b   p2bs  p2b  50
rp2d   p2ds  p2d  50
rp2db  p2dbs p2db 50

* ------------------------------------------------------------------------------
* Input, 1 kOhm per side
* ------------------------------------------------------------------------------
* +0.2 V differential in the first cycle, then -0.4 V and +0.4 V in turn, each
* set in the middle of the phase 2 before its sampling phase. With the DAC at
* code 4 the output steps by 0.4 V each cycle between -0.2 and +0.2 V, inside
* int2's swing, while the bottom plates still swing from the input to both
* references.
vinp   srcp 0 pwl(0 {vcm + 0.1}
+ {tstart + 1 * tclk - quarter}  {vcm + 0.1}   {tstart + 1 * tclk - quarter + 1n} {vcm - 0.2}
+ {tstart + 2 * tclk - quarter}  {vcm - 0.2}   {tstart + 2 * tclk - quarter + 1n} {vcm + 0.2}
+ {tstart + 3 * tclk - quarter}  {vcm + 0.2}   {tstart + 3 * tclk - quarter + 1n} {vcm - 0.2}
+ {tstart + 4 * tclk - quarter}  {vcm - 0.2}   {tstart + 4 * tclk - quarter + 1n} {vcm + 0.2}
+ {tstart + 5 * tclk - quarter}  {vcm + 0.2}   {tstart + 5 * tclk - quarter + 1n} {vcm - 0.2}
+ {tstart + 6 * tclk - quarter}  {vcm - 0.2}   {tstart + 6 * tclk - quarter + 1n} {vcm + 0.2}
+ {tstart + 7 * tclk - quarter}  {vcm + 0.2}   {tstart + 7 * tclk - quarter + 1n} {vcm - 0.2}
+ {t8 - quarter}                 {vcm - 0.2}   {t8 - quarter + 1n}                {vcm + 0.2}
+ {t9 - quarter}                 {vcm + 0.2}   {t9 - quarter + 1n}                {vcm - 0.2})
vinn   srcn 0 pwl(0 {vcm - 0.1}
+ {tstart + 1 * tclk - quarter}  {vcm - 0.1}   {tstart + 1 * tclk - quarter + 1n} {vcm + 0.2}
+ {tstart + 2 * tclk - quarter}  {vcm + 0.2}   {tstart + 2 * tclk - quarter + 1n} {vcm - 0.2}
+ {tstart + 3 * tclk - quarter}  {vcm - 0.2}   {tstart + 3 * tclk - quarter + 1n} {vcm + 0.2}
+ {tstart + 4 * tclk - quarter}  {vcm + 0.2}   {tstart + 4 * tclk - quarter + 1n} {vcm - 0.2}
+ {tstart + 5 * tclk - quarter}  {vcm - 0.2}   {tstart + 5 * tclk - quarter + 1n} {vcm + 0.2}
+ {tstart + 6 * tclk - quarter}  {vcm + 0.2}   {tstart + 6 * tclk - quarter + 1n} {vcm - 0.2}
+ {tstart + 7 * tclk - quarter}  {vcm - 0.2}   {tstart + 7 * tclk - quarter + 1n} {vcm + 0.2}
+ {t8 - quarter}                 {vcm + 0.2}   {t8 - quarter + 1n}                {vcm - 0.2}
+ {t9 - quarter}                 {vcm - 0.2}   {t9 - quarter + 1n}                {vcm + 0.2})
rinp   srcp inp 1k
rinn   srcn inn 1k

* code 4 through 1 kOhm
rth0   avdd th0 1k
rth1   avdd th1 1k
rth2   avdd th2 1k
rth3   avdd th3 1k
rth4   th4  0   1k
rth5   th5  0   1k
rth6   th6  0   1k
rth7   th7  0   1k

* ------------------------------------------------------------------------------
* Integrator with the quantizer's load
* ------------------------------------------------------------------------------
* Eight comparator inputs and their wiring per side, about 0.2 pF.
xdut   inp inn outp outn vcm vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7
+      p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int2
xcqp   outp avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcqn   outn avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Output in the long phases 2, one, two and three normal phase lengths in
* ------------------------------------------------------------------------------
* The first read is where a normal cycle starts to open its summing-node
* switch. By the second the step has settled, and the third gives the slow
* drift of the held output (common-mode feedback, leakage), which is taken
* out.
.meas tran pd1 find v(outp) at={t8 + 2 * half - 10n}
.meas tran nd1 find v(outn) at={t8 + 2 * half - 10n}
.meas tran pd2 find v(outp) at={t8 + 3 * half - 10n}
.meas tran nd2 find v(outn) at={t8 + 3 * half - 10n}
.meas tran pd3 find v(outp) at={t8 + 4 * half - 10n}
.meas tran nd3 find v(outn) at={t8 + 4 * half - 10n}
.meas tran pu1 find v(outp) at={t9 + 2 * half - 10n}
.meas tran nu1 find v(outn) at={t9 + 2 * half - 10n}
.meas tran pu2 find v(outp) at={t9 + 3 * half - 10n}
.meas tran nu2 find v(outn) at={t9 + 3 * half - 10n}
.meas tran pu3 find v(outp) at={t9 + 4 * half - 10n}
.meas tran nu3 find v(outn) at={t9 + 4 * half - 10n}
.meas tran pd0 find v(outp) at={t8 + half - 10n}
.meas tran nd0 find v(outn) at={t8 + half - 10n}

.meas tran down_error param = '(pd2 - nd2) - (pd1 - nd1) - ((pd3 - nd3) - (pd2 - nd2))'
.meas tran up_error   param = '(pu2 - nu2) - (pu1 - nu1) - ((pu3 - nu3) - (pu2 - nu2))'
.meas tran step_mv    param = '((pd1 - nd1) - (pd0 - nd0)) * 1e3'
.meas tran drift_uv   param = '((pd3 - nd3) - (pd2 - nd2)) * 1e6'
.meas tran error_uv   param = 'max(abs(down_error), abs(up_error)) * 1e6'

.save v(outp) v(outn)
.options method=gear reltol=1e-5
.tran 1n {t10}
.control
set num_threads=1
.endc
.end
