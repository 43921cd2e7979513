model_int2_dc    virtual-ground error of int2 against its output
* ==============================================================================
* model_int2_dc.sp    virtual-ground error of int2 against its output
* ==============================================================================
.include ../spice/int2.sp

.param vcm        = 0.9
.param outer_from = 1.0
.param outer_to   = 1.6
.csparam outer_from = {outer_from}
.csparam outer_to   = {outer_to}

* ------------------------------------------------------------------------------
* Integrator and bias
* ------------------------------------------------------------------------------
xdut    inp inn outp outn vcm vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7
+       p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int2

* 10 uA with 10 MOhm in parallel
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias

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
* Inputs and thermometer code 00001111, each through 1 kOhm
* ------------------------------------------------------------------------------
rinp    vcm     inp     1k
rinn    vcm     inn     1k
vthhi   thhi    0       {vdd}
rth0    thhi    th0     1k
rth1    thhi    th1     1k
rth2    thhi    th2     1k
rth3    thhi    th3     1k
rth4    th4     0       1k
rth5    th5     0       1k
rth6    th6     0       1k
rth7    th7     0       1k

* ------------------------------------------------------------------------------
* DC servos, bench equipment outside the cell
* ------------------------------------------------------------------------------
* The switched-capacitor common-mode loop has no DC path with the phases held,
* so its gate node is servoed to put the output common mode at VCM.
ecmfb   cmcdrive 0      vol = '0.6 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))'
rcmfb   cmcdrive xdut.xota.cmc 1g

* Each summing node takes its DC through 1 GOhm from a loop that forces the
* differential output to the target, so the summing-node difference is the
* error ota2 needs for that output.
vtarget target  0       0
eerror  error   0       vol = '1000 * (v(outp) - v(outn) - v(target))'
esump   sumpdrive 0     vol = 'v(vcm) + v(error) / 2'
esumn   sumndrive 0     vol = 'v(vcm) - v(error) / 2'
rsump   sumpdrive xdut.sump 1g
rsumn   sumndrive xdut.sumn 1g

* ------------------------------------------------------------------------------
* Sweeps of the output target
* ------------------------------------------------------------------------------
* The swing needs the gain next to zero output and the outer stretches alone,
* and three short sweeps cost under half of one over the whole range.
.options klu

.control
set num_threads=1
set numdgt=12
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.xota.cmc) v(vbn)

* zero output, with the CMFB gate and bias for the settled start of
* model_int2_cycles.inc
dc vtarget -0.1 0.1 0.1
let vo = v(outp) - v(outn)
let vx = v(xdut.sump) - v(xdut.sumn)
let points_centre = length(vo)
let cmc = v(xdut.xota.cmc)[1]
let bias = v(vbn)[1]
print points_centre cmc bias
let index = 0
while index < points_centre
  let vo_centre_$&index = vo[index]
  let vx_centre_$&index = vx[index]
  print vo_centre_$&index vx_centre_$&index
  let index = index + 1
end

* the high stretch
dc vtarget $&outer_from $&outer_to 0.1
let vo = v(outp) - v(outn)
let vx = v(xdut.sump) - v(xdut.sumn)
let points_high = length(vo)
print points_high
let index = 0
while index < points_high
  let vo_high_$&index = vo[index]
  let vx_high_$&index = vx[index]
  print vo_high_$&index vx_high_$&index
  let index = index + 1
end

* the low stretch
let low_from = -outer_from
let low_to = -outer_to
dc vtarget $&low_from $&low_to -0.1
let vo = v(outp) - v(outn)
let vx = v(xdut.sump) - v(xdut.sumn)
let points_low = length(vo)
print points_low
let index = 0
while index < points_low
  let vo_low_$&index = vo[index]
  let vx_low_$&index = vx[index]
  print vo_low_$&index vx_low_$&index
  let index = index + 1
end
.endc
.end
