* ==============================================================================
* labdsm_fixture.inc    sources and loads around the whole modulator
* ==============================================================================
.include ../spice/labdsm.sp

.param fclk   = 1.28e6
.param tclk   = {1 / fclk}
.param tstart = 20n
.param vcm    = 0.9
.param vicm   = {vcm}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vavdd  avdd  0 pwl(0 {vfrom} {tramp} {vdd})
vdvdd  dvdd  0 pwl(0 {vfrom * dvdd / vdd} {tramp} {dvdd})
vrefp  vrefp 0 1.3
vrefn  vrefn 0 0.5
vvcm   vcm   0 {vcm}

* bias current, 10 uA with 10 MOhm of source resistance
ibias  avdd ibias 10u
rbias  avdd ibias 10meg

* ------------------------------------------------------------------------------
* Input, 1 kOhm per side
* ------------------------------------------------------------------------------
vinp   srcp 0 sin({vicm + vdc / 2} {amp / 2} {fin} {tstart} 0 {phase})
vinn   srcn 0 sin({vicm - vdc / 2} {-amp / 2} {fin} {tstart} 0 {phase})
rinp   srcp inp 1k
rinn   srcn inn 1k

* ------------------------------------------------------------------------------
* Clock through 50 Ohm with 2 ns edges, control pins through 1 kOhm
* ------------------------------------------------------------------------------
vclk   clksrc 0 pulse(0 {vdd} {tstart} 2n 2n {tclk / 2 - 2n} {tclk})
rclk   clksrc clk 50

* time-step control
.include labdsm_steps.inc

* Reset is released one cycle after the supplies are up.
vrst   rstsrc 0 pwl(0 0 {tramp + tclk} 0 {tramp + tclk + 2n} {dvdd})
rrst   rstsrc rst_n 1k
rdwa   dvdd dwa_en 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k

* ------------------------------------------------------------------------------
* Modulator and output pads
* ------------------------------------------------------------------------------
xdut   avdd 0 dvdd 0 inp inn vrefp vrefn vcm ibias clk rst_n dwa_en
+      trim0 trim1 trim2 trim3 trim4 dout0 dout1 dout2 dout3 labdsm

cdout0 dout0 0 1p
cdout1 dout1 0 1p
cdout2 dout2 0 1p
cdout3 dout3 0 1p
