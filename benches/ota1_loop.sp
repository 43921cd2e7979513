ota1_loop    loop gain of ota1 in the integrating phase
* ==============================================================================
* ota1_loop.sp    loop gain of ota1 in the integrating phase
* ==============================================================================
.param vcm       = 0.9
.param vicm      = 0.85
.param supply_ac = 0
.param signal_ac = 1

.include $ROOT/benches/ota_int1_fixture.inc

.control
set num_threads=1
let worst_gain   = 1e9
let worst_margin = 1e9
let worst_ugf    = 1e20
let worst_cross  = 1e20
let worst_supply = 0
let flicker      = 0
let density      = 0
let gain         = -1
let cross        = -1
let ugf          = -1
let phase        = 1e3

* ------------------------------------------------------------------------------
* Both ends of the input common mode
* ------------------------------------------------------------------------------
foreach common 0.85 0.95
  alterparam vicm = $common
  reset
  op
  echo "operating point at vicm $common"
  let idd = -i(vavdd) * 1e6
  print v(outp) v(outn) v(sump) v(sumn) v(xdut.cmc) v(vbn) v(xdut.tail) v(xdut.x1p) v(xdut.xcm) idd
  if idd > worst_supply
    let worst_supply = idd
  end
  ac dec 40 1 100
  let opendb = db(v(outp) - v(outn))
  let gain = -1
  meas ac gain_at find opendb at=10
  let gain = gain_at

  * The loop phase is unwrapped from 1 kHz, where the DC paths of the break no
  * longer load the summing nodes.
  ac dec 40 1k 1g

  let open  = v(outp) - v(outn)
  let loop  = v(sump) - v(sumn)
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  let opendb = db(open)
  let cross = -1
  let ugf   = -1
  let phase = 1e3
  meas ac cross when loopdb=0 fall=1
  meas ac ugf   when opendb=0 fall=1
  meas ac phase find loopph when loopdb=0 fall=1
  if gain < 0 or cross < 0 or ugf < 0 or phase > 999
    echo "ota1_loop: a measure failed at vicm $common"
    quit 1
  end
  let margin = 180 + phase
  echo "vicm $common gain $&gain dB margin $&margin deg crossover $&cross Hz ugf $&ugf Hz"
  if gain < worst_gain
    let worst_gain = gain
  end
  if margin < worst_margin
    let worst_margin = margin
  end
  if ugf < worst_ugf
    let worst_ugf = ugf
  end
  if cross < worst_cross
    let worst_cross = cross
  end
end

* ------------------------------------------------------------------------------
* Worst of the two
* ------------------------------------------------------------------------------
echo "dc_gain_db = $&worst_gain"
echo "phase_margin_deg = $&worst_margin"
echo "ugf_hz = $&worst_ugf"
echo "loop_crossover_hz = $&worst_cross"
echo "idd_ua = $&worst_supply"

* ------------------------------------------------------------------------------
* Noise at vicm 0.95 V
* ------------------------------------------------------------------------------
* These are .noise estimates, input-referred, since ngspice devices are silent in transient.
noise v(outp, outn) vinj dec 20 20 10k
let flicker = inoise_total * 1e6
noise v(outp, outn) vinj dec 2 1meg 1.1meg
setplot previous
let density = inoise_spectrum * 1e9
echo "flicker_uv_20hz_10khz_estimate = $&flicker"
echo "thermal_density_nv_estimate = $&density"
.endc
.end
