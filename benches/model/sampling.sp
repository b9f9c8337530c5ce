Sampled state at a low input for the model
* ============================================================================
* sampling.sp  TOP, TOPD and VB after sampling a range-0 input
* ============================================================================

* The same phases and reference as sample.sp, stopped before the first
* compare clock, with 32 mV in place of VREF. VB moves the other way at the
* sampling instant, and the two states give how TOP follows VB once held.

* ---------------------------------------------------------------- settings
.param tstart  = 10n
.param tedge   = 0.5n
.param tlogic  = 0.2n
.param level   = {vref / 32}
.param tzero   = {tstart + 1.5 / fclk}
.param ttrack  = {tstart + 2 / fclk}
.param tsample = {tstart + 5.5 / fclk}
.param tfirst  = {tstart + 6 / fclk}

* ---------------------------------------------------------------- supply, clock, reference and input
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
vref   vref_src 0  {vref - 5m}
rref   vref_src vref   1
vsrc   vin_src  0  {level}
rsrc   vin_src  vin    1k

* ---------------------------------------------------------------- control levels
vaz    az    0  pwl(0 {vdd} {tzero} {vdd} {tzero + tlogic} 0)
vtrack track 0  pwl(0 0 {ttrack} 0 {ttrack + tlogic} {vdd} {tsample} {vdd} {tsample + tlogic} 0)
vbit   bits  0  pwl(0 0 {ttrack} 0 {ttrack + tlogic} {vdd})
vlow   low   0  0

xcore  vdd 0 vin vref clk track az low low low low low
+      bits bits bits bits bits bits bits bits bits dout embranger_core

vpvin  par_vin   0  {level}
vpfst  par_first 0  {tfirst}

.tran 0.5n {tfirst}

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
