* ==============================================================================
* ota_int1_fixture.inc    ota1 in its integrating phase, loop broken
* ==============================================================================
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd   avdd    0       dc {vdd}    ac {supply_ac}
vavss   avss    0       0
vvcm    vcm     0       {vcm}
vrefp   vrefp   0       1.3
vrefn   vrefn   0       0.5
vt2     t2      0       0.55
vt4     t4      0       0.6

* bench current source with its 10 MOhm
ibias   avdd    ibias   10u
rbias   avdd    ibias   10meg
xbias   ibias   vbn     avdd    avss    bias

* phases held at their integrating levels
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
xdut    gatep   gaten   outp    outn    vcm     vbn     p1  p1b p2  p2b p1  bop bon avdd avss ota1

* The loop opens at the gates, where the summing nodes lose only the pair's gate
* capacitance. Each gate takes its DC from its own output through 1 GOhm, shifted
* so that the input common mode is vicm while the outputs sit at VCM.
vinj    drive   0       dc 0        ac {signal_ac}
einjp   drivep  0       drive   0   0.5
einjn   driven  0       drive   0   -0.5
cinjp   drivep  gatep   1
cinjn   driven  gaten   1
vshiftp outp_s  outn    {vicm - vcm}
vshiftn outn_s  outp    {vicm - vcm}
rdcp    outp_s  gatep   1g
rdcn    outn_s  gaten   1g

* The SC common-mode loop has no DC path while the phases are held, so a servo
* holds its gate node for the operating point and is open at AC.
ecmfb   cmcdrive 0      vol = '0.6 + 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))'
rcmfb   cmcdrive xdut.cmc 1g

* summing nodes take their DC the same way
rsump   sump    gaten   1g
rsumn   sumn    gatep   1g

* ------------------------------------------------------------------------------
* Integrator load, per side
* ------------------------------------------------------------------------------
* Ci1 16 x 0.5 pF, output to summing node
xcip0   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip1   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip2   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip3   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip4   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip5   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip6   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip7   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip8   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip9   outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip10  outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip11  outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip12  outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip13  outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip14  outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcip15  outp sump  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin0   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin1   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin2   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin3   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin4   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin5   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin6   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin7   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin8   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin9   outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin10  outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin11  outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin12  outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin13  outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin14  outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcin15  outn sumn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Cs1 8 x 0.5 pF, bottom plates on the references as in the DAC phase
xcsp0   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp1   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp2   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp3   sump vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp4   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp5   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp6   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp7   sump vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn0   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn1   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn2   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn3   sumn vrefp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn4   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn5   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn6   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn7   sumn vrefn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* trim units 24, 48, 96, 192 and 384 fF on ladder taps
xctp0   sump t2   sky130_fd_pr__cap_mim_m3_1 w=3.31  l=3.31
xctp1   sump t2   sky130_fd_pr__cap_mim_m3_1 w=4.75  l=4.75
xctp2   sump t2   sky130_fd_pr__cap_mim_m3_1 w=6.78  l=6.78
xctp3   sump t2   sky130_fd_pr__cap_mim_m3_1 w=9.65  l=9.65
xctp4   sump t4   sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xctn0   sumn t2   sky130_fd_pr__cap_mim_m3_1 w=3.31  l=3.31
xctn1   sumn t2   sky130_fd_pr__cap_mim_m3_1 w=4.75  l=4.75
xctn2   sumn t2   sky130_fd_pr__cap_mim_m3_1 w=6.78  l=6.78
xctn3   sumn t2   sky130_fd_pr__cap_mim_m3_1 w=9.65  l=9.65
xctn4   sumn vrefn   sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71

* summing-node routing
csump   sump    0       30f
csumn   sumn    0       30f
