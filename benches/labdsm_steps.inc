* ==============================================================================
* labdsm_steps.inc    time-step control of the whole-modulator decks
* ==============================================================================
* At the default reltol a StrongARM can go from reset to a full decision
* inside one time step, and land on the wrong side, because the truncation
* check scales its tolerance with the node current and so passes the jump.
* A pacing oscillator holds the step at 0.4 ns while the comparators decide
* and at 2 ns while their latches hold through the fall of CLK. Its temporary
* breakpoints, unlike a comb of fixed breakpoints, do not cut the step to a
* tenth after each one.
.options klu
.param step_limit = 50n

* The pacing oscillator and the DWA bridges are XSPICE devices, which cut
* trtol to 1 unless xtrtol is set, and that would more than double the time
* points. At 14 a 40-cycle sine run at tt took one decision two codes away
* from its input.
.control
set xtrtol=7
.endc

* ------------------------------------------------------------------------------
* Pacing
* ------------------------------------------------------------------------------
* pace_on is 1 from a few ns before P1 rises until every latch differential
* passes 0.9 V, and 0.3 from the fall of CLK until P1 falls, while the
* latches hold through the clock generator's switching. A StrongARM can
* decide within 1.3 ns of P1's rise, inside one step, so the pacing starts as
* the clock generator's RC delay node p1_slow passes 0.55 of the supply,
* about 2 ns ahead of P1 at tt. pace_on drives only the oscillator's control
* input. One small source a comparator keeps the derivatives that ngspice
* evaluates short.
bpace1 pace1 0 v = uramp(1 - abs(v(xdut.xquant.xcomp1.lp) - v(xdut.xquant.xcomp1.ln)) / 0.9)**2
bpace2 pace2 0 v = uramp(1 - abs(v(xdut.xquant.xcomp2.lp) - v(xdut.xquant.xcomp2.ln)) / 0.9)**2
bpace3 pace3 0 v = uramp(1 - abs(v(xdut.xquant.xcomp3.lp) - v(xdut.xquant.xcomp3.ln)) / 0.9)**2
bpace4 pace4 0 v = uramp(1 - abs(v(xdut.xquant.xcomp4.lp) - v(xdut.xquant.xcomp4.ln)) / 0.9)**2
bpace5 pace5 0 v = uramp(1 - abs(v(xdut.xquant.xcomp5.lp) - v(xdut.xquant.xcomp5.ln)) / 0.9)**2
bpace6 pace6 0 v = uramp(1 - abs(v(xdut.xquant.xcomp6.lp) - v(xdut.xquant.xcomp6.ln)) / 0.9)**2
bpace7 pace7 0 v = uramp(1 - abs(v(xdut.xquant.xcomp7.lp) - v(xdut.xquant.xcomp7.ln)) / 0.9)**2
bpace8 pace8 0 v = uramp(1 - abs(v(xdut.xquant.xcomp8.lp) - v(xdut.xquant.xcomp8.ln)) / 0.9)**2
bpace_on pace_on 0 v = min(1,
+ min(1, uramp(0.55 - v(xdut.xclock.p1_slow) / {vdd}) * 10) *
+ min(1, v(pace1) + v(pace2) + v(pace3) + v(pace4) + v(pace5) + v(pace6) + v(pace7) + v(pace8)) +
+ 0.3 * min(1, uramp(0.5 - v(clk) / {vdd}) * 5) * min(1, uramp(v(xdut.p1) / {vdd} - 0.2) * 3.3))

* 2.5 GHz at 1, 0.5 GHz at 0.3, 1 kHz (no effect) below 0.02
apace  pace_on pace pace_clock
.model pace_clock triangle(cntl_array=[0 0.02 0.3 1] freq_array=[1e3 1e3 0.5e9 2.5e9] out_low=0 out_high=1 duty_cycle=0.5)
rpace  pace 0 1k
