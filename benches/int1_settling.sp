int1_settling    settling of the first integrator's output step
* ==============================================================================
* int1_settling.sp    settling of the first integrator's output step
* ==============================================================================
.param vcm     = 0.9
.param tclk    = 781.25n
.param half    = {tclk / 2}
.param long    = {4 * half}
.param quarter = {half / 2}
.param tstart  = 20n
.param t8      = {tstart + 8 * tclk}
.param t9      = {t8 + half + long}
.param t10     = {t9 + half + long}
.param t11     = {t10 + half + long}
.param t12     = {t11 + half + long}
.param t13     = {t12 + half + long}
.param t14     = {t13 + half + long}
.param short   = {(half - 10n) / 4}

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

* The trim's ladder taps as their Thevenin equivalents: the two parts of the
* string of 32 res_high_po units of 1.78 kOhm in parallel, and the 1.15 pF tap
* capacitor. VREFN is the third level.
vt2    t2s   0 0.55
vt4    t4s   0 0.6
rt2    t2s   t2 3.3k
rt4    t4s   t4 6.2k
xct2   t2 avss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xct4   t4 avss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ------------------------------------------------------------------------------
* Phases through 50 Ohm with 2 ns edges
* ------------------------------------------------------------------------------
* Eight cycles at 1.28 MHz, then four whose phase 2 lasts four times as long,
* then two more like the last two whose phase 1 lasts a quarter of its length.
* The phases keep 10 ns apart at mid-swing and the delayed copies lag by
* 4 ns, as the clock generator gives them. Each phase is one source for the
* normal cycles in series with one for the long ones.
.subckt phase out start=0 normal=1n stretched=1n late=1n low=0 high=1.8
vnormal mid  0   pulse({low} {high} {tstart + start} 2n 2n {normal - 2n} {tclk} 8)
vlong   last mid pulse(0 {high - low} {t8 + start} 2n 2n {stretched - 2n} {half + long} 4)
vlate   out  last pulse(0 {high - low} {t12 + start} 2n 2n {late - 2n} {half + long} 2)
.ends phase

xp1    p1s   phase start=0            normal={half - 10n} stretched={half - 10n} late={short} high={vdd}
xp1b   p1bs  phase start=0            normal={half - 10n} stretched={half - 10n} late={short} low={vdd} high=0
xp1d   p1ds  phase start=4n           normal={half - 10n} stretched={half - 10n} late={short} high={vdd}
xp1db  p1dbs phase start=4n           normal={half - 10n} stretched={half - 10n} late={short} low={vdd} high=0
xp2    p2s   phase start={half}       normal={half - 10n} stretched={long - 10n} late={long - 10n} high={vdd}
xp2b   p2bs  phase start={half}       normal={half - 10n} stretched={long - 10n} late={long - 10n} low={vdd} high=0
xp2d   p2ds  phase start={half + 4n}  normal={half - 10n} stretched={long - 10n} late={long - 10n} high={vdd}
xp2db  p2dbs phase start={half + 4n}  normal={half - 10n} stretched={long - 10n} late={long - 10n} low={vdd} high=0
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
* Zero in the first cycle, then +0.8 V and -0.8 V differential in turn, each
* set in the middle of the phase 2 before its sampling phase.
vinp   srcp 0 pwl(0 {vcm}
+ {tstart + 1 * tclk - quarter} {vcm}         {tstart + 1 * tclk - quarter + 1n} {vcm + 0.4}
+ {tstart + 2 * tclk - quarter} {vcm + 0.4}   {tstart + 2 * tclk - quarter + 1n} {vcm - 0.4}
+ {tstart + 3 * tclk - quarter} {vcm - 0.4}   {tstart + 3 * tclk - quarter + 1n} {vcm + 0.4}
+ {tstart + 4 * tclk - quarter} {vcm + 0.4}   {tstart + 4 * tclk - quarter + 1n} {vcm - 0.4}
+ {tstart + 5 * tclk - quarter} {vcm - 0.4}   {tstart + 5 * tclk - quarter + 1n} {vcm + 0.4}
+ {tstart + 6 * tclk - quarter} {vcm + 0.4}   {tstart + 6 * tclk - quarter + 1n} {vcm - 0.4}
+ {tstart + 7 * tclk - quarter} {vcm - 0.4}   {tstart + 7 * tclk - quarter + 1n} {vcm + 0.4}
+ {t8 - quarter}               {vcm + 0.4}   {t8 - quarter + 1n}               {vcm - 0.4}
+ {t9 - quarter}               {vcm - 0.4}   {t9 - quarter + 1n}               {vcm + 0.4}
+ {t11 - quarter}              {vcm + 0.4}   {t11 - quarter + 1n}              {vcm - 0.4}
+ {t12 - quarter}              {vcm - 0.4}   {t12 - quarter + 1n}              {vcm + 0.4}
+ {t13 - quarter}              {vcm + 0.4}   {t13 - quarter + 1n}              {vcm - 0.4})
vinn   srcn 0 pwl(0 {vcm}
+ {tstart + 1 * tclk - quarter} {vcm}         {tstart + 1 * tclk - quarter + 1n} {vcm - 0.4}
+ {tstart + 2 * tclk - quarter} {vcm - 0.4}   {tstart + 2 * tclk - quarter + 1n} {vcm + 0.4}
+ {tstart + 3 * tclk - quarter} {vcm + 0.4}   {tstart + 3 * tclk - quarter + 1n} {vcm - 0.4}
+ {tstart + 4 * tclk - quarter} {vcm - 0.4}   {tstart + 4 * tclk - quarter + 1n} {vcm + 0.4}
+ {tstart + 5 * tclk - quarter} {vcm + 0.4}   {tstart + 5 * tclk - quarter + 1n} {vcm - 0.4}
+ {tstart + 6 * tclk - quarter} {vcm - 0.4}   {tstart + 6 * tclk - quarter + 1n} {vcm + 0.4}
+ {tstart + 7 * tclk - quarter} {vcm + 0.4}   {tstart + 7 * tclk - quarter + 1n} {vcm - 0.4}
+ {t8 - quarter}               {vcm - 0.4}   {t8 - quarter + 1n}               {vcm + 0.4}
+ {t9 - quarter}               {vcm + 0.4}   {t9 - quarter + 1n}               {vcm - 0.4}
+ {t11 - quarter}              {vcm - 0.4}   {t11 - quarter + 1n}              {vcm + 0.4}
+ {t12 - quarter}              {vcm + 0.4}   {t12 - quarter + 1n}              {vcm - 0.4}
+ {t13 - quarter}              {vcm - 0.4}   {t13 - quarter + 1n}              {vcm + 0.4})
rinp   srcp inp 1k
rinn   srcn inn 1k

* ------------------------------------------------------------------------------
* DAC code through 1 kOhm, changed as phase 1 falls
* ------------------------------------------------------------------------------
* Code 8 in the even cycles and 0 in the odd ones, against the input, so the
* differential output steps by the full 0.8 V each cycle between -0.4 and
* +0.4 V. Cycles 8, 10 and 12 (code 8) and 9, 11 and 13 (code 0) are the long
* ones, and from cycle 10 on the input follows the code.
vsel   selbase 0       pulse(0 {vdd} {tstart + half - 10n} 1n 1n {tclk - 1n} {2 * tclk} 4)
vsell  sel     selbase pulse(0 {vdd} {t8 + half - 10n} 1n 1n {half + long - 1n} {2 * (half + long)} 3)
rsel0  sel sel0 1k
rsel1  sel sel1 1k
rsel2  sel sel2 1k
rsel3  sel sel3 1k
rsel4  sel sel4 1k
rsel5  sel sel5 1k
rsel6  sel sel6 1k
rsel7  sel sel7 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

* ------------------------------------------------------------------------------
* Integrator with the second integrator's sampling load
* ------------------------------------------------------------------------------
* The eight 100 fF Cs2 units of a side, as one 800 fF capacitor that stays on
* through both phases. The kit's mf sets only the mismatch, not the value.
xdut   inp inn outp outn vcm vrefp vrefn t2 t4
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4
+      p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int1
xcsp   outp avss sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcsn   outn avss sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95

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

* ------------------------------------------------------------------------------
* Tracking: the same steps after a phase 1 of a quarter length
* ------------------------------------------------------------------------------
* From cycle 10 on the code equals the input, so the ideal step is zero, while
* each bottom plate travels the full 0.8 V from the opposite reference in
* phase 1. Cycles 12 and 13 repeat 10 and 11 with a quarter-length phase 1, so
* their steps differ only by what the plates failed to track. A step runs from
* the end of one phase 2 to the end of the next, so that it holds the kick of
* each phase edge once.
.meas tran pb9 find v(outp) at={t9 + half + long - 20n}
.meas tran nb9 find v(outn) at={t9 + half + long - 20n}
.meas tran pb10 find v(outp) at={t10 + half + long - 20n}
.meas tran nb10 find v(outn) at={t10 + half + long - 20n}
.meas tran pb11 find v(outp) at={t11 + half + long - 20n}
.meas tran nb11 find v(outn) at={t11 + half + long - 20n}
.meas tran pb12 find v(outp) at={t12 + half + long - 20n}
.meas tran nb12 find v(outn) at={t12 + half + long - 20n}
.meas tran pb13 find v(outp) at={t13 + half + long - 20n}
.meas tran nb13 find v(outn) at={t13 + half + long - 20n}
.meas tran step10    param = '(pb10 - nb10) - (pb9 - nb9)'
.meas tran step11    param = '(pb11 - nb11) - (pb10 - nb10)'
.meas tran step12    param = '(pb12 - nb12) - (pb11 - nb11)'
.meas tran step13    param = '(pb13 - nb13) - (pb12 - nb12)'
.meas tran tracking_uv param = 'max(abs(step12 - step10), abs(step13 - step11)) * 1e6'

.save v(outp) v(outn)
.options method=gear reltol=1e-5
.tran 1n {t14}
.control
set num_threads=1
.endc
.end
