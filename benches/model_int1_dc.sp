model_int1_dc    virtual-ground error of int1 against its output
* ==============================================================================
* model_int1_dc.sp    virtual-ground error of int1 against its output
* ==============================================================================
.param vcm        = 0.9
.param sweep_from = -0.6
.param sweep_to   = 0.6
.param sweep_step = 0.05
.csparam sweep_from = {sweep_from}
.csparam sweep_to   = {sweep_to}
.csparam sweep_step = {sweep_step}

* ------------------------------------------------------------------------------
* Integrator, bias and ladder
* ------------------------------------------------------------------------------
* These three come first and in the order of model_int1_cycles.inc, so that
* their mismatch draws under a sample's seed are the same in both decks.
xdut    inp inn outp outn vcm vrefp vrefn t2 t4
+       sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4
+       p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int1

* 10 uA with 10 MOhm in parallel
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias

xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 t4 t2 avss ladder

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd   avdd    0       {vdd}
vavss   avss    0       0
vrefp   vrefp   0       1.3
vrefn   vrefn   0       0.5
vvcm    vcm     0       {vcm}

* ------------------------------------------------------------------------------
* Phases held at their integrating levels
* ------------------------------------------------------------------------------
vp1     p1      0       0
vp1b    p1b     0       {vdd}
vp1d    p1d     0       0
vp1db   p1db    0       {vdd}
vp2     p2      0       {vdd}
vp2b    p2b     0       0
vp2d    p2d     0       {vdd}
vp2db   p2db    0       0

* ------------------------------------------------------------------------------
* Inputs, DAC code 00001111 and trim 0, each through 1 kOhm
* ------------------------------------------------------------------------------
rinp    vcm     inp     1k
rinn    vcm     inn     1k
vselhi  selhi   0       {vdd}
rsel0   selhi   sel0    1k
rsel1   selhi   sel1    1k
rsel2   selhi   sel2    1k
rsel3   selhi   sel3    1k
rsel4   sel4    0       1k
rsel5   sel5    0       1k
rsel6   sel6    0       1k
rsel7   sel7    0       1k
rtrim0  trim0   0       1k
rtrim1  trim1   0       1k
rtrim2  trim2   0       1k
rtrim3  trim3   0       1k
rtrim4  trim4   0       1k

* ------------------------------------------------------------------------------
* DC servos, bench equipment outside the cell
* ------------------------------------------------------------------------------
* The switched-capacitor common-mode loop has no DC path with the phases held,
* so its gate node is servoed to put the output common mode at VCM.
ecmfb   cmcdrive 0      vol = '0.6 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))'
rcmfb   cmcdrive xdut.xota_cmc 1g

* The summing nodes see only capacitors and gates. Each takes its DC through
* 1 GOhm from a loop that forces the differential output to the target, about
* VCM, so the summing-node difference is the error ota1 needs for that output.
vtarget target  0       0
eerror  error   0       vol = '1000 * (v(outp) - v(outn) - v(target))'
esump   sumpdrive 0     vol = 'v(vcm) + v(error) / 2'
esumn   sumndrive 0     vol = 'v(vcm) - v(error) / 2'
rsump   sumpdrive xdut.sump 1g
rsumn   sumndrive xdut.sumn 1g

* ------------------------------------------------------------------------------
* Sweep of the output target
* ------------------------------------------------------------------------------
* KLU gives the default solver's table within 1 nV in a quarter less time at
* tt. The CMFB gate, which only the 1 GOhm servo holds, lands within 4 uV.
.options klu

.control
set num_threads=1
set numdgt=12
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.xota_cmc) v(vbn)
dc vtarget $&sweep_from $&sweep_to $&sweep_step
let vo = v(outp) - v(outn)
let vx = v(xdut.sump) - v(xdut.sumn)
let points = length(vo)

* CMFB gate and bias where the output is zero, for the settled start of
* model_int1_cycles.inc
let middle = floor(points / 2)
let cmc = v(xdut.xota_cmc)[middle]
let bias = v(vbn)[middle]
print points cmc bias

let index = 0
while index < points
  let vo_$&index = vo[index]
  let vx_$&index = vx[index]
  print vo_$&index vx_$&index
  let index = index + 1
end
.endc
.end
