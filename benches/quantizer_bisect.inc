* ==============================================================================
* quantizer_bisect.inc    threshold bisection of an eight-comparator quantizer
* ==============================================================================
* The deck places the quantizer between nodes inp, inn, p1, th0 to th7 and
* avdd, and defines vdd and the source impedance (rsource, csource).

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* One transient holds 18 strobes. A strobe far below is followed by the
* test values of comparators 1 to 8 in rising order, so every comparator
* decides low on the strobe before its own test. A strobe far above is then
* followed by the test values from comparator 8 down to 1, so every
* comparator decides high before its test. Each value steps in with the
* fall of P1, as the ota2 output starts to move in phase 2, so the input and
* clock edges share their breakpoints.
.param period  = 781.25n
.param vcm     = 0.9
.param low1 = 0  high1 = 0
.param low2 = 0  high2 = 0
.param low3 = 0  high3 = 0
.param low4 = 0  high4 = 0
.param low5 = 0  high5 = 0
.param low6 = 0  high6 = 0
.param low7 = 0  high7 = 0
.param low8 = 0  high8 = 0

* Regeneration is mis-stepped at the default reltol, so the deck sets its own.
.option reltol=1e-4

vclock  clock  0    pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclock  clock  p1   50

vdiff   diff   0    pwl(
+ 0 -0.5
+ {1*period}    -0.5      {1*period+2n}    {low1}
+ {2*period}    {low1}    {2*period+2n}    {low2}
+ {3*period}    {low2}    {3*period+2n}    {low3}
+ {4*period}    {low3}    {4*period+2n}    {low4}
+ {5*period}    {low4}    {5*period+2n}    {low5}
+ {6*period}    {low5}    {6*period+2n}    {low6}
+ {7*period}    {low6}    {7*period+2n}    {low7}
+ {8*period}    {low7}    {8*period+2n}    {low8}
+ {9*period}    {low8}    {9*period+2n}    0.5
+ {10*period}   0.5       {10*period+2n}   {high8}
+ {11*period}   {high8}   {11*period+2n}   {high7}
+ {12*period}   {high7}   {12*period+2n}   {high6}
+ {13*period}   {high6}   {13*period+2n}   {high5}
+ {14*period}   {high5}   {14*period+2n}   {high4}
+ {15*period}   {high4}   {15*period+2n}   {high3}
+ {16*period}   {high3}   {16*period+2n}   {high2}
+ {17*period}   {high2}   {17*period+2n}   {high1}
+ )
vcm     cm     0    {vcm}
einp    srcp   cm   diff 0  0.5
einn    srcn   cm   diff 0 -0.5
rinp    srcp   inp  {rsource}
rinn    srcn   inn  {rsource}
cinp    inp    0    {csource}
cinn    inn    0    {csource}

.save v(avdd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7)

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------
* Search m = 2(k-1) + side finds the threshold of comparator k approached from
* a low decision (side 0) or a high one (side 1). Seven halvings take the
* 128 mV bracket to 1 mV. A bracket end that no decision ever confirmed means
* the threshold lies outside the bracket, more than 0.63 steps from ideal,
* and the run fails.
.control
set num_threads=1
let ideal = vector(16)
let m = 0
while m lt 16
  let ideal[m] = -0.35 + 0.1 * floor(m / 2)
  let m = m + 1
end
let below     = ideal - 0.064
let above     = ideal + 0.064
let trial     = vector(16)
let choice    = vector(16)
let seenlow   = vector(16) * 0
let seenhigh  = vector(16) * 0
let failed    = 0

let pass = 0
while pass lt 7
  let trial = (below + above) / 2
  let value = trial[0]
  alterparam low1 = $&value
  let value = trial[1]
  alterparam high1 = $&value
  let value = trial[2]
  alterparam low2 = $&value
  let value = trial[3]
  alterparam high2 = $&value
  let value = trial[4]
  alterparam low3 = $&value
  let value = trial[5]
  alterparam high3 = $&value
  let value = trial[6]
  alterparam low4 = $&value
  let value = trial[7]
  alterparam high4 = $&value
  let value = trial[8]
  alterparam low5 = $&value
  let value = trial[9]
  alterparam high5 = $&value
  let value = trial[10]
  alterparam low6 = $&value
  let value = trial[11]
  alterparam high6 = $&value
  let value = trial[12]
  alterparam low7 = $&value
  let value = trial[13]
  alterparam high7 = $&value
  let value = trial[14]
  alterparam low8 = $&value
  let value = trial[15]
  alterparam high8 = $&value
  reset
  tran 97.65625n 14.0625u 0 390.625n
  linearize
  let supply = v(avdd)[0]

  * decisions before and at each test strobe, read 1/8 period before P1 falls
  let k = 0
  foreach node th0 th1 th2 th3 th4 th5 th6 th7
    let m = 0
    while m lt 2
      let search = 2 * k + m
      let cycle  = (1 - m) * (k + 1) + m * (17 - k)
      let before = v($node)[8 * cycle - 1]
      let result = v($node)[8 * cycle + 7]
      if abs(before - m * supply) gt 0.2 * supply
        echo error: comparator $&k did not decide $&m before its test, $&before V
        let failed = 1
      end
      if abs(result - supply / 2) lt 0.3 * supply
        echo error: comparator $&k gave no decision, $&result V
        let failed = 1
      end
      let choice[search] = result gt supply / 2
      let m = m + 1
    end
    let k = k + 1
  end
  if failed
    quit 1
  end

  * halving
  let above    = choice * trial + (1 - choice) * above
  let below    = (1 - choice) * trial + choice * below
  let seenhigh = seenhigh + choice
  let seenlow  = seenlow + 1 - choice
  destroy all
  let pass = pass + 1
end

if vecmin(seenlow) eq 0
  echo error: a threshold lies more than 63 mV below ideal
  print seenlow
  quit 1
end
if vecmin(seenhigh) eq 0
  echo error: a threshold lies more than 63 mV above ideal
  print seenhigh
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let found = (below + above) / 2
let error = abs(found - ideal) / 0.1
let worst = vecmax(error)
let hysteresis = 0
let k = 0
foreach name threshold1_mv threshold2_mv threshold3_mv threshold4_mv threshold5_mv threshold6_mv threshold7_mv threshold8_mv
  let fromlow  = 1000 * found[2 * k]
  let fromhigh = 1000 * found[2 * k + 1]
  let average  = (fromlow + fromhigh) / 2
  echo $name = $&average
  if abs(fromlow - fromhigh) gt hysteresis
    let hysteresis = abs(fromlow - fromhigh)
  end
  let k = k + 1
end
echo hysteresis_max_mv = $&hysteresis
echo threshold_error_lsb = $&worst
quit 0
.endc
