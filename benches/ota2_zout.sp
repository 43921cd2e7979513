ota2_zout    output impedance of the second integrator while it holds
* ==============================================================================
* ota2_zout.sp    output impedance of the second integrator while it holds
* ==============================================================================
.param vcm = 0.9
.include $ROOT/spice/int2.sp

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
vavdd   avdd    0       {vdd}
vavss   avss    0       0
vvcm    vcm     0       {vcm}
vrefp   vrefp   0       1.3
vrefn   vrefn   0       0.5
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias

* ------------------------------------------------------------------------------
* Phase 1 held, code 4, first integrator at VCM
* ------------------------------------------------------------------------------
vp1     p1      0       {vdd}
vp1b    p1b     0       0
vp1d    p1d     0       {vdd}
vp1db   p1db    0       0
vp2     p2      0       0
vp2b    p2b     0       {vdd}
vp2d    p2d     0       0
vp2db   p2db    0       {vdd}
vth0    th0     0       {vdd}
vth1    th1     0       {vdd}
vth2    th2     0       {vdd}
vth3    th3     0       {vdd}
vth4    th4     0       0
vth5    th5     0       0
vth6    th6     0       0
vth7    th7     0       0
vin1p   in1p    0       {vcm}
vin1n   in1n    0       {vcm}

xdut    in1p in1n outp outn vcm vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7
+       p1 p1b p1d p1db p2 p2b p2d p2db vbn avdd avss int2

* The summing nodes float while the integrator holds, and the switched CMFB has
* no DC path, so 1 GOhm paths set the operating point and are open at AC.
rdcp    outp    xdut.sump   1g
rdcn    outn    xdut.sumn   1g
ecmfb   cmcdrive 0      vol = '0.6 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))'
rcmfb   cmcdrive xdut.xota.cmc 1g

* 1 A differential into the outputs, so v(outp) - v(outn) is twice the
* impedance of one side
iinjp   0       outp    dc 0    ac 0.5
iinjn   0       outn    dc 0    ac -0.5

.control
set num_threads=1
op
ac dec 20 1k 1g
let side = (v(outp) - v(outn)) / 2
let real_part = real(side)
let imag_part = imag(side)
meas ac zlow  find real_part at=10k
meas ac zre   find real_part at=300meg
meas ac zim   find imag_part at=300meg
if zlow le 0 or zre le 0 or zim ge 0
  echo "ota2_zout: a measure failed or the impedance is not capacitive at 300 MHz"
  quit 1
end

* Parallel R and C of one side at 300 MHz, about the inverse of the
* regeneration time of the comparators
let ratio = -zim / zre
let rpar  = zre * (1 + ratio * ratio)
let cpar  = ratio / (2 * pi * 300e6 * rpar)
let r_kohm = rpar / 1000
let c_pf   = cpar * 1e12
echo "zout_10k_ohm = $&zlow"
echo "zout_strobe_kohm = $&r_kohm"
echo "cout_strobe_pf = $&c_pf"
.endc
.end
