ota1_psrr    differential supply rejection of ota1 at DC
* ==============================================================================
* ota1_psrr.sp    differential supply rejection of ota1 at DC
* ==============================================================================
.param vcm       = 0.9
.param vicm      = 0.9
.param supply_ac = 0
.param signal_ac = 1

.include $ROOT/benches/ota_int1_fixture.inc

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Differential gain, then AVDD to output, at 10 Hz and vicm 0.9 V
* ------------------------------------------------------------------------------
let psrr   = 0
let signal = 0
let supply = 0
op
ac lin 1 10 10
let signal = mag(v(outp) - v(outn))

alterparam signal_ac = 0
alterparam supply_ac = 1
reset
op
ac lin 1 10 10
let supply = mag(v(outp) - v(outn))

if signal <= 0 or supply <= 0
  echo "ota1_psrr: no response"
  quit 1
end
let psrr = db(signal / supply)
echo "psrr_dc_db = $&psrr"
.endc
.end
