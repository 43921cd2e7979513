quantizer_repeat    comparator decisions with the loop's settings against 1e-4
* ==============================================================================
* quantizer_repeat.sp    comparator decisions with the loop's settings against 1e-4
* ==============================================================================
* The quantizer strobes a slow sine through the clock generator. A run with the
* step settings of the whole-modulator decks is held against one at reltol
* 1e-4, and each decision read just after the strobe against the same output
* just before the next strobe.
.param period  = 781.25n
.param cycles  = 60
.param vcm     = 0.9
.param rsource = 3.2k
.param csource = 0.8p
.param tstart  = 10n
.include ../spice/quantizer.sp

* ------------------------------------------------------------------------------
* Supplies, references, bias and clock
* ------------------------------------------------------------------------------
vavdd  avdd   0      {vdd}
vrefp  vrefp  0      1.3
vrefn  vrefn  0      0.5
ibias  avdd   ibias  10u
rbias  avdd   ibias  10meg
xbias  ibias  vbn    avdd  0  bias
vclk   clksrc 0      pulse(0 {vdd} {tstart} 2n 2n {period / 2 - 2n} {period})
rclk   clksrc clk    50

* ------------------------------------------------------------------------------
* Input, one sine period of 0.9 V diff peak to peak over the run
* ------------------------------------------------------------------------------
vdiff  diff   0      sin(0 0.45 {1 / (cycles * period)})
vcm    cm     0      {vcm}
einp   srcp   cm     diff 0  0.5
einn   srcn   cm     diff 0 -0.5
rinp   srcp   inp    {rsource}
rinn   srcn   inn    {rsource}
cinp   inp    0      {csource}
cinn   inn    0      {csource}

* ------------------------------------------------------------------------------
* Quantizer and its loads
* ------------------------------------------------------------------------------
* The clock generator and quantizer sit at the instance paths of the whole
* modulator, so that labdsm_steps.inc applies to them as it stands. Each
* phase net carries 0.4 pF of MIM, as in the clockgen bench.
.subckt quantizer_stage INP INN VREFP VREFN CLK VBN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 AVDD AVSS
xclock CLK P1 P1B P1D P1DB P2 P2B P2D P2DB AVDD AVSS clockgen
xl1    P1   AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl1b   P1B  AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl1d   P1D  AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl1db  P1DB AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2    P2   AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2b   P2B  AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2d   P2D  AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl2db  P2DB AVSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xquant INP INN VREFP VREFN P1 VBN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 T2 T4 AVDD AVSS quantizer
.ends quantizer_stage

xdut   inp inn vrefp vrefn clk vbn th0 th1 th2 th3 th4 th5 th6 th7 avdd 0 quantizer_stage
cth0   th0  0  20f
cth1   th1  0  20f
cth2   th2  0  20f
cth3   th3  0  20f
cth4   th4  0  20f
cth5   th5  0  20f
cth6   th6  0  20f
cth7   th7  0  20f

.include labdsm_steps.inc

.save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7)
.tran 48.828125n 47.65625u 0 {step_limit}

* ------------------------------------------------------------------------------
* Two runs, each decision read 1/8 period after its strobe and 1/16 period
* before the next
* ------------------------------------------------------------------------------
* CLK rises 10 ns into each period and P1 follows within 30 ns. Strobes with
* the input within 10 mV of a threshold are left out of the comparison of the
* two runs, since either decision is right there.
.control
set num_threads=1
let cycles  = 60
let decided = vector(cycles * 8)
let held    = vector(cycles * 8)
let near    = vector(cycles * 8) * 0
let flips   = vector(2) * 0
let runs    = 0
while runs lt 2
  reset
  if runs eq 1
    option reltol=1e-4
  end
  run
  linearize
  let k = 0
  foreach node th0 th1 th2 th3 th4 th5 th6 th7
    let n = 0
    while n lt cycles
      let after  = v($node)[16 * n + 2] gt 0.9
      let before = v($node)[16 * n + 15] gt 0.9
      if after ne before
        let flips[runs] = flips[runs] + 1
      end
      if runs eq 0
        let decided[8 * n + k] = after
        let input = 0.45 * sin(2 * pi * (n + 0.04) / cycles)
        let near[8 * n + k] = abs(input + 0.35 - 0.1 * k) lt 0.01
      else
        let held[8 * n + k] = after
      end
      let n = n + 1
    end
    let k = k + 1
  end
  destroy all
  let runs = runs + 1
end
let differ        = mean(abs(decided - held) * (1 - near)) * length(held)
let flips_loop    = flips[0]
let flips_tight   = flips[1]
let ones          = mean(held) * length(held)
echo "flips_loop = $&flips_loop"
echo "flips_tight = $&flips_tight"
echo "differ_from_tight = $&differ"
echo "ones_tight = $&ones"
quit 0
.endc

.end
