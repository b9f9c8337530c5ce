Sampled state at a low input for the model
* ============================================================================
* sampling.sp  TOP, TOPD and VB after sampling a range-0 input
* ============================================================================

* The phases of sample.sp from the same full-scale code, stopped before
* the first compare clock, with 32 mV in place of VREF. VB moves the other
* way at the sampling instant, and the two states give how TOP follows VB
* once held.

* ---------------------------------------------------------------- settings
.param tstart = 10n
.param tedge  = 0.5n
.param tlogic = 0.2n
.param tdelay = 0.3n
.param half   = {0.5 / fclk}
.param level  = {vref / 32}
.param t13    = {tstart}
.param t14    = {tstart + 1 / fclk}
.param t0     = {tstart + 3 / fclk}
.param t1     = {tstart + 4 / fclk}
.param t3     = {tstart + 6 / fclk}
.param t4     = {tstart + 7 / fclk}

* ---------------------------------------------------------------- supply, clock, reference and input
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
vref   vref_src 0  {vref}
rref   vref_src vref   1
vsrc   vin_src  0  {level}
rsrc   vin_src  vin    1k

* ---------------------------------------------------------------- control levels
.param a13    = {t13 + tdelay}
.param a14    = {t14 + tdelay}
.param f14    = {t14 + half + tdelay}
.param f0     = {t0 + half + tdelay}
.param a1     = {t1 + tdelay}
.param f3     = {t3 + half + tdelay}
vaz    az    0  pwl(0 0 {a14} 0 {a14 + tlogic} {vdd} {f0} {vdd} {f0 + tlogic} 0)
veq    eq    0  pwl(0 0 {a14} 0 {a14 + tlogic} {vdd} {f14} {vdd} {f14 + tlogic} 0
+                   {f0} 0 {f0 + tlogic} {vdd})
vtrack track 0  pwl(0 0 {a1} 0 {a1 + tlogic} {vdd} {f3} {vdd} {f3 + tlogic} 0)
vcode  code  0  pwl(0 {vdd} {a14} {vdd} {a14 + tlogic} 0 {a1} 0 {a1 + tlogic} {vdd})
vbits  bits  0  pwl(0 0 {a1} 0 {a1 + tlogic} {vdd})
vsel   sel3  0  pwl(0 {vdd} {a14} {vdd} {a14 + tlogic} 0)
vstb   stb   0  pwl(0 0 {a13} 0 {a13 + tlogic} {vdd} {a14} {vdd} {a14 + tlogic} 0)
vlow   low   0  0

* Code 252 is BIT8 to BIT3
xcore  vdd 0 vin vref clk track az eq stb sel3 low low low
+      code code code code code code bits bits bits dout embranger_core

* Floating nodes held at their reset level for the operating point only
rhtop  xcore.top          vref           1G
rhtopd xcore.topd         vref           1G
rhx2p  xcore.xcmp.x2p     xcore.xcmp.vr  1G
rhx2n  xcore.xcmp.x2n     xcore.xcmp.vr  1G
rhx3p  xcore.xcmp.x3p     xcore.xcmp.vr  1G
rhx3n  xcore.xcmp.x3n     xcore.xcmp.vr  1G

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
