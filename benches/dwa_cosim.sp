* dwa_cosim demonstration
* ==============================================================================
* dwa_cosim.sp    DWA logic in d_cosim between transistor buffers
* ==============================================================================
.param period = 781.25n

* ------------------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------------------
vdd   avdd 0 {vdd}
vddd  dvdd 0 {dvdd}
vssd  dvss 0 0
vp1   p1_src 0     pulse(0 {vdd} 10n 2n 2n 'period / 2 - 20n' {period})
rp1   p1_src p1    50
vrst  rst_n 0      pwl(0 0 100n 0 102n {vdd} 12600n {vdd} 12602n 0)
ven   dwa_en 0     pwl(0 {vdd} 7852.5n {vdd} 7854.5n 0)

* ------------------------------------------------------------------------------
* Thermometer codes 3 5 8 0 7 2 6 1 4 3 5 2 7 8, one a cycle from cycle 2
* ------------------------------------------------------------------------------
* RST_N rises before the first falling edge of P1 and the reset synchroniser
* releases the pointer on the second, so cycles 0 and 1 hold the mid code and
* the codes start in cycle 2 from unit 4. Code 9 is the bubble code 00001011.
* DWA_EN falls in cycle 10 and its synchroniser holds it two edges, so the
* pointer stops from code 10 on. RST_N falls again in cycle 16, while P1 is
* high.
vth0 th0 0 pwl(0 0 1602.5n 0 1604.5n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd})
vth1 th1 0 pwl(0 0 1602.5n 0 1604.5n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd}
+ 7071.25n {vdd} 7073.25n 0 7852.5n 0 7854.5n {vdd})
vth2 th2 0 pwl(0 0 1602.5n 0 1604.5n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd}
+ 5508.75n {vdd} 5510.75n 0 6290n 0 6292n {vdd} 7071.25n {vdd} 7073.25n 0 7852.5n 0 7854.5n {vdd}
+ 8633.75n {vdd} 8635.75n 0 9415n 0 9417n {vdd} 10196.25n {vdd} 10198.25n 0 10977.5n 0 10979.5n {vdd})
vth3 th3 0 pwl(0 0 2383.75n 0 2385.75n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd}
+ 5508.75n {vdd} 5510.75n 0 6290n 0 6292n {vdd} 7071.25n {vdd} 7073.25n 0 7852.5n 0 7854.5n {vdd}
+ 10196.25n {vdd} 10198.25n 0 10977.5n 0 10979.5n {vdd})
vth4 th4 0 pwl(0 0 2383.75n 0 2385.75n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd}
+ 5508.75n {vdd} 5510.75n 0 6290n 0 6292n {vdd} 7071.25n {vdd} 7073.25n 0
+ 9415n 0 9417n {vdd} 10196.25n {vdd} 10198.25n 0 10977.5n 0 10979.5n {vdd})
vth5 th5 0 pwl(0 0 3165n 0 3167n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd}
+ 5508.75n {vdd} 5510.75n 0 6290n 0 6292n {vdd} 7071.25n {vdd} 7073.25n 0 10977.5n 0 10979.5n {vdd})
vth6 th6 0 pwl(0 0 3165n 0 3167n {vdd} 3946.25n {vdd} 3948.25n 0 4727.5n 0 4729.5n {vdd}
+ 5508.75n {vdd} 5510.75n 0 10977.5n 0 10979.5n {vdd})
vth7 th7 0 pwl(0 0 3165n 0 3167n {vdd} 3946.25n {vdd} 3948.25n 0 11758.75n 0 11760.75n {vdd})

* ------------------------------------------------------------------------------
* Buffers, bridges and logic
* ------------------------------------------------------------------------------
xio p1 rst_n dwa_en th0 th1 th2 th3 th4 th5 th6 th7 dq0 dq1 dq2 dq3
+   dclk drst_n den dth0 dth1 dth2 dth3 dth4 dth5 dth6 dth7 dout0 dout1 dout2 dout3 dvdd dvss dwaio

atoggle [dth7 dth6 dth5 dth4 dth3 dth2 dth1 dth0 den drst_n dclk]
+       [bth7 bth6 bth5 bth4 bth3 bth2 bth1 bth0 ben brst_n bclk] to_logic
adwa    [bth7 bth6 bth5 bth4 bth3 bth2 bth1 bth0 ben brst_n bclk]
+       [bq3 bq2 bq1 bq0 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0] dwa_logic
aback   [bq3 bq2 bq1 bq0 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0]
+       [dq3 dq2 dq1 dq0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] to_analog

.model to_logic  adc_bridge in_low='0.4 * dvdd' in_high='0.6 * dvdd' rise_delay=1n fall_delay=1n
.model dwa_logic d_cosim    simulation="$ROOT/build/cosim/dwa_cosim.so" delay=1n
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef='dvdd / 2' t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Each SEL line meets an input inverter of the DAC and each DOUT pin a 1 pF pad.
.subckt selinv a y vdd
xn y a 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
xs0 sel0 selb0 dvdd selinv
xs1 sel1 selb1 dvdd selinv
xs2 sel2 selb2 dvdd selinv
xs3 sel3 selb3 dvdd selinv
xs4 sel4 selb4 dvdd selinv
xs5 sel5 selb5 dvdd selinv
xs6 sel6 selb6 dvdd selinv
xs7 sel7 selb7 dvdd selinv
cpad0 dout0 0 1p
cpad1 dout1 0 1p
cpad2 dout2 0 1p
cpad3 dout3 0 1p

* ------------------------------------------------------------------------------
* Delay from P1 falling to SEL at the DAC inverters
* ------------------------------------------------------------------------------
* Cycle 3 turns units 4 to 6 off and units 7 and 0 to 3 on.
.meas tran sel_off trig v(p1) val='vdd / 2' fall=4 targ v(selb4) val='dvdd / 2' rise=1 td='3 * period'
.meas tran sel_on  trig v(p1) val='vdd / 2' fall=4 targ v(selb7) val='dvdd / 2' fall=1 td='3 * period'
.meas tran sel_delay_ns param='max(sel_off, sel_on) * 1e9'

.save v(dvdd) v(p1) v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7)
+     v(dout0) v(dout1) v(dout2) v(dout3)
.tran 1n '17 * period'

.control
set num_threads=1
run
linearize v(dvdd) v(p1) v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7) v(dout0) v(dout1) v(dout2) v(dout3)

* Expected rotation
* Units are checked 6 ns after P1 falls, ahead of the earliest P2D, and again
* 300 ns later to catch a late glitch.
let step     = 1e-9
let period   = 781.25e-9
let half     = v(dvdd)[0] / 2
let pointer  = 4
let failures = 0
let cycle    = 2
set counts   = ( 3 5 8 0 7 2 6 1 4 3 5 2 7 8 )
foreach count $counts
  let check = 0
  while check lt 2
    let index = floor((cycle * period + 383.6e-9 + 6e-9 + check * 300e-9) / step + 0.5)
    let unit = 0
    while unit lt 8
      let wanted = ((unit - pointer + 8) % 8) lt $count
      let node = v(selb0)
      if unit = 1
        let node = v(selb1)
      end
      if unit = 2
        let node = v(selb2)
      end
      if unit = 3
        let node = v(selb3)
      end
      if unit = 4
        let node = v(selb4)
      end
      if unit = 5
        let node = v(selb5)
      end
      if unit = 6
        let node = v(selb6)
      end
      if unit = 7
        let node = v(selb7)
      end
      let driven = node[index] lt half
      if driven  ne  wanted
        let failures = failures + 1
        echo "cycle $&cycle unit $&unit wrong"
      end
      let unit = unit + 1
    end
    let code = (v(dout0)[index] gt half) + 2 * (v(dout1)[index] gt half) + 4 * (v(dout2)[index] gt half) + 8 * (v(dout3)[index] gt half)
    if code  ne  $count
      let failures = failures + 1
      echo "cycle $&cycle dout $&code"
    end
    let check = check + 1
  end
  if cycle lt 12
    let pointer = (pointer + $count) % 8
  end
  let cycle = cycle + 1
end

* Mid code at both checks of cycles 0 and 1 while the reset synchroniser
* releases, and from the second reset on: units 0 to 3 and DOUT 4. Verilator
* starts every register at zero and sees no edge of RST_N at power-up, so the
* asynchronous load is checked at the second reset, 200 ns before P1 falls.
set instants = ( 389.6e-9 689.6e-9 1170.85e-9 1470.85e-9 12800e-9 12889.6e-9 13189.6e-9 )
foreach instant $instants
  let index = floor($instant / step + 0.5)
  let wrong = (v(dout0)[index] gt half) + (v(dout1)[index] gt half) + (v(dout2)[index] lt half) + (v(dout3)[index] gt half)
  let wrong = wrong + (v(selb0)[index] gt half) + (v(selb1)[index] gt half) + (v(selb2)[index] gt half) + (v(selb3)[index] gt half)
  let wrong = wrong + (v(selb4)[index] lt half) + (v(selb5)[index] lt half) + (v(selb6)[index] lt half) + (v(selb7)[index] lt half)
  if wrong  ne  0
    echo "reset state at $instant s: $&wrong outputs wrong"
  end
  let failures = failures + wrong
end
echo "failures = $&failures"

* Batch mode would run the .tran line a second time
quit
.endc
.end
