* clockgen bench
* ==============================================================================
* clockgen.sp    phase gaps, delayed copies and current of clockgen
* ==============================================================================
.option savecurrents=0
.param period = 781.25n
.param start  = '4 * period - 50n'
.param half   = 'vdd / 2'

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdd  avdd 0    {vdd}
vss  avss 0    0
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 'period / 2 - 2n' {period})
rclk clk_src clk 50

* ------------------------------------------------------------------------------
* Device under test and phase loads
* ------------------------------------------------------------------------------
* Each phase net carries the gates of about 30 transmission gates, taken as
* 0.4 pF of MIM per net.
xdut clk p1 p1b p1d p1db p2 p2b p2d p2db avdd avss clockgen
xl1   p1   avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl1b  p1b  avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl1d  p1d  avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl1db p1db avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2   p2   avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2b  p2b  avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2d  p2d  avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2db p2db avss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

* ------------------------------------------------------------------------------
* Gaps between phases, from mid-phase 2 of the fifth cycle
* ------------------------------------------------------------------------------
.meas tran gap21   trig v(p2)  val=half fall=1 td=start targ v(p1) val=half rise=1 td=start
.meas tran gap12   trig v(p1)  val=half fall=1 td=start targ v(p2) val=half rise=1 td=start
.meas tran gap21d  trig v(p2d) val=half fall=1 td=start targ v(p1) val=half rise=1 td=start
.meas tran gap12d  trig v(p1d) val=half fall=1 td=start targ v(p2) val=half rise=1 td=start

* ------------------------------------------------------------------------------
* Lag of the delayed copies
* ------------------------------------------------------------------------------
.meas tran lag1r   trig v(p1) val=half rise=1 td=start targ v(p1d) val=half rise=1 td=start
.meas tran lag1f   trig v(p1) val=half fall=1 td=start targ v(p1d) val=half fall=1 td=start
.meas tran lag2r   trig v(p2) val=half rise=1 td=start targ v(p2d) val=half rise=1 td=start
.meas tran lag2f   trig v(p2) val=half fall=1 td=start targ v(p2d) val=half fall=1 td=start

* ------------------------------------------------------------------------------
* Complement skew and supply current over one period
* ------------------------------------------------------------------------------
.meas tran skew1   trig v(p1)  val=half rise=1 td=start targ v(p1b)  val=half fall=1 td=start
.meas tran skew1d  trig v(p1d) val=half rise=1 td=start targ v(p1db) val=half fall=1 td=start
.meas tran clk_p1  trig v(clk) val=half rise=1 td=start targ v(p1)   val=half rise=1 td=start
.meas tran width1  trig v(p1)  val=half rise=1 td=start targ v(p1)   val=half fall=1 td=start
.meas tran supply  avg i(vdd) from='4 * period' to='5 * period'

.meas tran nonoverlap_min_ns         param='min(gap12, gap21) * 1e9'
.meas tran nonoverlap_delayed_min_ns param='min(gap12d, gap21d) * 1e9'
.meas tran delay_min_ns              param='min(min(lag1r, lag1f), min(lag2r, lag2f)) * 1e9'
.meas tran delay_max_ns              param='max(max(lag1r, lag1f), max(lag2r, lag2f)) * 1e9'
.meas tran skew_max_ns               param='max(abs(skew1), abs(skew1d)) * 1e9'
.meas tran clk_to_p1_ns              param='clk_p1 * 1e9'
.meas tran p1_width_ns               param='width1 * 1e9'
.meas tran current_ua                param='-supply * 1e6'
.meas tran power_uw                  param='-supply * vdd * 1e6'

.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2d) i(vdd)
.options method=gear
.tran 0.1n '5 * period + 20n'
.control
set num_threads=1
.endc
.end
