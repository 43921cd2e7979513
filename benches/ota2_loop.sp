ota2_loop    loop gain of ota2 with the quantizer load
* ==============================================================================
* ota2_loop.sp    loop gain of ota2 with the quantizer load
* ==============================================================================
.param vcm  = 0.9
.param vicm = 0.9
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and phases
* ------------------------------------------------------------------------------
vavdd   avdd    0       {vdd}
vavss   avss    0       0
vvcm    vcm     0       {vcm}
vrefp   vrefp   0       1.3
vrefn   vrefn   0       0.5
vptail  ptail   0       0.35
vpout   pout    0       1.4
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias
vp1     p1      0       0
vp1b    p1b     0       {vdd}
vp2     p2      0       {vdd}
vp2b    p2b     0       0

* bootstrapped gates held at their integrating levels, the outputs' gates
* about 0.85 AVDD above VCM as the bootstrap cells give them
vbop    bop     0       {vcm + 0.85 * vdd}
vbon    bon     0       {vcm + 0.85 * vdd}

* ------------------------------------------------------------------------------
* Amplifier and loop break
* ------------------------------------------------------------------------------
xdut    gatep   gaten   outp    outn    vcm     vbn     p1  p1b p2  p2b p1  bop bon avdd avss ota2

* The loop opens at the gates, which take their DC from the outputs through 1 GOhm.
vinj    drive   0       dc 0        ac 1
einjp   drivep  0       drive   0   0.5
einjn   driven  0       drive   0   -0.5
cinjp   drivep  gatep   1
cinjn   driven  gaten   1
vshiftp outp_s  outn    {vicm - vcm}
vshiftn outn_s  outp    {vicm - vcm}
rdcp    outp_s  gatep   1g
rdcn    outn_s  gaten   1g
rsump   sump    gaten   1g
rsumn   sumn    gatep   1g

* The SC common-mode loop has no DC path while the phases are held, so a servo
* holds its gate node for the operating point and is open at AC.
ecmfb   cmcdrive 0      vol = '0.6 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))'
rcmfb   cmcdrive xdut.cmc 1g

* ------------------------------------------------------------------------------
* Integrator load, per side
* ------------------------------------------------------------------------------
* Ci2 8 x 100 fF
xcip0   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip1   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip2   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip3   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip4   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip5   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip6   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcip7   outp sump  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin0   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin1   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin2   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin3   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin4   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin5   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin6   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcin7   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cs2 8 x 100 fF on the references
xcsp0   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp1   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp2   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp3   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp4   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp5   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp6   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsp7   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn0   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn1   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn2   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn3   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn4   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn5   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn6   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsn7   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ------------------------------------------------------------------------------
* Quantizer load, per side
* ------------------------------------------------------------------------------
* eight comparator preamplifier input gates, in saturation at their tail and
* load levels
xmqp0   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp1   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp2   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp3   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp4   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp5   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp6   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqp7   pout outp ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn0   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn1   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn2   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn3   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn4   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn5   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn6   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmqn7   pout outn ptail avss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* routing to eight comparators
cwirep  outp    0       50f
cwiren  outn    0       50f
csump   sump    0       10f
csumn   sumn    0       10f

.control
set num_threads=1
let gain   = -1
let cross  = -1
let ugf    = -1
let phase  = 1e3
let supply = 0
op
let supply = -i(vavdd) * 1e6
print v(outp) v(outn) v(sump) v(xdut.cmc) v(vbn) supply
ac dec 40 1 100
let opendb = db(v(outp) - v(outn))
meas ac gain_at find opendb at=10
let gain = gain_at

* The loop phase is unwrapped from 1 kHz, where the DC paths of the break no
* longer load the summing nodes.
ac dec 40 1k 1g

let open   = v(outp) - v(outn)
let loop   = v(sump) - v(sumn)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
let opendb = db(open)
meas ac cross_at when loopdb=0 fall=1
meas ac ugf_at   when opendb=0 fall=1
meas ac phase_at find loopph when loopdb=0 fall=1
let cross = cross_at
let ugf   = ugf_at
let phase = phase_at
if gain < 0 or cross < 0 or ugf < 0 or phase > 999
  echo "ota2_loop: a measure failed"
  quit 1
end
let margin = 180 + phase
echo "dc_gain_db = $&gain"
echo "phase_margin_deg = $&margin"
echo "ugf_hz = $&ugf"
echo "loop_crossover_hz = $&cross"
echo "idd_ua = $&supply"
.endc
.end
