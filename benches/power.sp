* ==============================================================================
* power.sp    running power of the whole modulator
* ==============================================================================
.param cycles = 30
.param amp    = 0.4
.param fin    = 6400
.param phase  = 0
.param vdc    = 0
.include labdsm_fixture.inc
.include labdsm_settled.inc

* ------------------------------------------------------------------------------
* Power delivered by each source over the last 10 cycles
* ------------------------------------------------------------------------------
* The sources are constant, so each power is its voltage times its mean
* current. IBIAS is drawn from AVDD, so the AVDD figure holds the bias current.
.param from = {tstart + 20 * tclk}
.param to   = {tstart + 30 * tclk}
.meas tran iavdd  avg i(vavdd) from={from} to={to}
.meas tran idvdd  avg i(vdvdd) from={from} to={to}
.meas tran ivrefp avg i(vrefp) from={from} to={to}
.meas tran ivrefn avg i(vrefn) from={from} to={to}
.meas tran ivcm   avg i(vvcm)  from={from} to={to}
.meas tran avdd_uw  param='-1e6 * vdd * iavdd'
.meas tran dvdd_uw  param='-1e6 * dvdd * idvdd'
.meas tran vrefp_uw param='-1e6 * 1.3 * ivrefp'
.meas tran vrefn_uw param='-1e6 * 0.5 * ivrefn'
.meas tran vcm_uw   param='-1e6 * vcm * ivcm'
.meas tran total_uw param='avdd_uw + dvdd_uw + vrefp_uw + vrefn_uw + vcm_uw'

.save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vvcm)
.tran 2n {tstart + cycles * tclk} 0 {step_limit}

.control
run
* Batch mode would run the .tran line a second time, without the measures.
quit
.endc
