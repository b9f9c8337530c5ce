Sampling offset, tracking and comparator offset for the model
* ============================================================================
* sample.sp  Track, sampling offset and residual offset on one ramp
* ============================================================================

* ---------------------------------------------------------------- settings
.param tstart        = 10n
.param tedge         = 0.5n
.param tlogic        = 0.2n
.param fine          = 1m
.param fine_clocks   = 20
.param middle        = 1m
.param middle_clocks = 10
.param coarse        = 3.5m
.param coarse_clocks = 7
.param clocks        = {fine_clocks + 2 * middle_clocks + 2 * coarse_clocks}

* ---------------------------------------------------------------- supply, clock and input
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
vsrc   vin_src  0  {vref}
rsrc   vin_src  vin    1k

* ---------------------------------------------------------------- reference ramp
* The offset testbench's ramp, slower near zero. Auto-zero ends on the
* falling edge of clock 1 with every plate on VSS, track runs from clock 2
* to the falling edge of clock 5, so the plates step from VSS to VIN, and
* from clock 6 the VREF tap climbs from -5 mV to +5 mV about the input: by
* 0.5 mV a clock outside +-1.5 mV, 0.1 mV a clock inside it and 0.05 mV a
* clock inside +-0.5 mV.
.param tzero     = {tstart + 1.5 / fclk}
.param ttrack    = {tstart + 2 / fclk}
.param tsample   = {tstart + 5.5 / fclk}
.param tfirst    = {tstart + 6 / fclk}
.param tmiddle   = {tfirst + coarse_clocks / fclk}
.param tfine     = {tmiddle + middle_clocks / fclk}
.param tafter    = {tfine + fine_clocks / fclk}
.param tcoarse   = {tafter + middle_clocks / fclk}
.param ramp_low  = {vref - fine / 2 - middle}
.param ramp_high = {vref + fine / 2 + middle}
vref   vref_src 0  pwl(0 {ramp_low - coarse} {tfirst} {ramp_low - coarse} {tmiddle} {ramp_low}
+                      {tfine} {vref - fine / 2} {tafter} {vref + fine / 2} {tcoarse} {ramp_high}
+                      {tcoarse + coarse_clocks / fclk} {ramp_high + coarse})
rref   vref_src vref   1

* ---------------------------------------------------------------- control levels
vaz    az    0  pwl(0 {vdd} {tzero} {vdd} {tzero + tlogic} 0)
vtrack track 0  pwl(0 0 {ttrack} 0 {ttrack + tlogic} {vdd} {tsample} {vdd} {tsample + tlogic} 0)
vbit   bits  0  pwl(0 0 {ttrack} 0 {ttrack + tlogic} {vdd})
vsel   sel3  0  pwl(0 0 {tfirst + 0.3n} 0 {tfirst + 0.3n + tlogic} {vdd})
vstb   stb   0  pwl(0 0 {tfirst + 0.3n} 0 {tfirst + 0.3n + tlogic} {vdd})
vlow   low   0  0

xcore  vdd 0 vin vref clk track az stb sel3 low low low
+      bits bits bits bits bits bits bits bits bits dout embranger_core

* Bench values carried into the control block
vpfclk par_fclk  0  {fclk}
vpvin  par_vin   0  {vref}
vpvdd  par_vdd   0  {vdd}
vptrk  par_track 0  {ttrack}
vpfst  par_first 0  {tfirst}

.tran 0.5n {tfirst + clocks / fclk + 1 / fclk}

.control
set num_threads=1
set numdgt=12
save v(xcore.vb) v(xcore.bp8) v(xcore.top) v(xcore.topd) v(dout)
+    v(par_fclk) v(par_vin) v(par_vdd) v(par_track) v(par_first)
run

let fclk   = v(par_fclk)[0]
let vin    = v(par_vin)[0]
let half   = v(par_vdd)[0] / 2
let ttrack = v(par_track)[0]
let tfirst = v(par_first)[0]
print fclk > sample.values
print vin >> sample.values

* ---------------------------------------------------------------- tracking
* The MSB plate from VSS to VIN: 50 % and 90 % of the step
let level50 = 0.5 * vin
let level90 = 0.9 * vin
meas tran t50 when v(xcore.bp8)=$&level50 rise=1 from=$&ttrack
meas tran t90 when v(xcore.bp8)=$&level90 rise=1 from=$&ttrack
print t50 >> sample.values
print t90 >> sample.values

* ---------------------------------------------------------------- sampled state
* 1 ns before clock 6, with the plates still on the sampled VB
let thold = tfirst - 1n
meas tran top_hold find v(xcore.top) at=$&thold
meas tran topd_hold find v(xcore.topd) at=$&thold
meas tran vb_hold find v(xcore.vb) at=$&thold
let top_diff = top_hold - topd_hold
let vb_diff = vb_hold - vin
print top_diff >> sample.values
print vb_diff >> sample.values

* ---------------------------------------------------------------- first flip
* The strobe of a compare clock fires in its low half. The trip lies
* between the tap of the strobe that flipped DOUT and the one before it.
meas tran tflip when v(dout)=$&half fall=1 from=$&tfirst
let strobe = floor((tflip - tfirst) * fclk - 0.5)
let tstrobe = tfirst + (strobe + 0.5) / fclk - 1n
let tbefore = tstrobe - 1 / fclk
meas tran tap_flip find v(xcore.vb) at=$&tstrobe
meas tran tap_before find v(xcore.vb) at=$&tbefore
let tap_flip_diff = tap_flip - vin
let tap_before_diff = tap_before - vin
print strobe >> sample.values
print tap_flip_diff >> sample.values
print tap_before_diff >> sample.values
.endc

.end
