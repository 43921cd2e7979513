* ==============================================================================
* bias.sp    diode current of the bias cell from the bench source
* ==============================================================================
vavdd  avdd  0 {vdd}

* 10 uA with 10 MOhm of source resistance
ibias  avdd  ibias 10u
rbias  avdd  ibias 10meg
vsense ibias diode 0
xdut   diode vbn avdd 0 bias

.control
set num_threads=1
op
let diode = i(vsense) * 1e6
let error = abs(diode - 10) / 10 * 100
echo "diode_ua = $&diode"
echo "error_pct = $&error"
echo "vbn_v = $&v(vbn)"
.endc
.end
