Sampled state at a low input for the model
* ============================================================================
* sampling.sp  TOP, TOPD and VB after sampling a range-0 input
* ============================================================================

* The phases of sample.sp from the same full-scale code, stopped before
* the first compare clock, with 32 mV in place of VREF. VB moves the other
* way at the sampling instant, and the two states give how TOP follows VB
* once held.

.include $ROOT/benches/common/autozero.sp
.param level = {vref / 32}

* ---------------------------------------------------------------- supply, reference and input
vdd    vdd      0  {vdd}
vref   vref_src 0  {vref}
vsrc   vin_src  0  {level}

vpvin  par_vin   0  {level}
vpfst  par_first 0  {t4}

* 0.5 ns steps at most, as sample.sp
.tran 0.5n {t4} 0 0.5n

.control
set num_threads=1
set numdgt=12
save v(xcore.vb) v(xcore.top) v(xcore.topd) v(par_vin) v(par_first)
run

let vin    = v(par_vin)[0]
let tfirst = v(par_first)[0]
print vin > sampling.values

* ---------------------------------------------------------------- sampled state
let thold = tfirst - 1n
meas tran top_hold find v(xcore.top) at=$&thold
meas tran topd_hold find v(xcore.topd) at=$&thold
meas tran vb_hold find v(xcore.vb) at=$&thold
let top_diff = top_hold - topd_hold
let vb_diff = vb_hold - vin
print top_diff >> sampling.values
print vb_diff >> sampling.values
.endc

.end
