* ============================================================================
* autozero.sp  Core through one or two auto-zeros after a compare
* ============================================================================

* The including deck sets vdd, vref and fclk, drives VIN_SRC with the input
* to sample and VREF_SRC with the reference, and ends the run.

* ---------------------------------------------------------------- clocks
.param tstart = 10n
.param tedge  = 0.5n
.param tlogic = 0.2n
.param tdelay = 0.3n
.param half   = {0.5 / fclk}

* Rising edge of each clock, counted from the last compare of the
* conversion before
.param t13    = {tstart}
.param t14    = {tstart + 1 / fclk}
.param t0     = {tstart + 3 / fclk}
.param t1     = {tstart + 4 / fclk}
.param t3     = {tstart + 6 / fclk}
.param t4     = {tstart + 7 / fclk}

vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
rsrc   vin_src  vin    1k
rref   vref_src vref   1

* ---------------------------------------------------------------- control levels
* Clock 13 compares on the VREF tap, code 252 as after a full-scale input
* (code_before = 1) or code 0 (code_before = 0). Clock 14 starts the
* auto-zero with every plate on VSS and EQ high for its first half, the
* offsets are stored until the falling edge of clock 0, EQ is high again
* until clock 4, and track runs from clock 1 to the falling edge of clock
* 3. The ladder is on at clock 13, off from clock 14 and on again from
* clock 3. From clock 4 every plate sits on the VREF tap.
*
* A second pass repeats the schedule tnext later, after clock 13 of the
* first pass compares code 252. Its points lie past the end of a run that
* leaves tnext at 1 s.
.param code_before = 1
.param tnext       = 1
.param a13    = {t13 + tdelay}
.param a14    = {t14 + tdelay}
.param f14    = {t14 + half + tdelay}
.param f0     = {t0 + half + tdelay}
.param a1     = {t1 + tdelay}
.param a3     = {t3 + tdelay}
.param f3     = {t3 + half + tdelay}
.param a4     = {t4 + tdelay}
.param b13    = {a13 + tnext}
.param b14    = {a14 + tnext}
.param g14    = {f14 + tnext}
.param g0     = {f0 + tnext}
.param b1     = {a1 + tnext}
.param b3     = {a3 + tnext}
.param g3     = {f3 + tnext}
.param b4     = {a4 + tnext}
.param vcode0 = {code_before * vdd}
vaz    az    0  pwl(0 0 {a14} 0 {a14 + tlogic} {vdd} {f0} {vdd} {f0 + tlogic} 0
+                   {b14} 0 {b14 + tlogic} {vdd} {g0} {vdd} {g0 + tlogic} 0)
veq    eq    0  pwl(0 0 {a14} 0 {a14 + tlogic} {vdd} {f14} {vdd} {f14 + tlogic} 0
+                   {f0} 0 {f0 + tlogic} {vdd} {a4} {vdd} {a4 + tlogic} 0
+                   {b14} 0 {b14 + tlogic} {vdd} {g14} {vdd} {g14 + tlogic} 0
+                   {g0} 0 {g0 + tlogic} {vdd} {b4} {vdd} {b4 + tlogic} 0)
vtrack track 0  pwl(0 0 {a1} 0 {a1 + tlogic} {vdd} {f3} {vdd} {f3 + tlogic} 0
+                   {b1} 0 {b1 + tlogic} {vdd} {g3} {vdd} {g3 + tlogic} 0)
vcode  code  0  pwl(0 {vcode0} {a14} {vcode0} {a14 + tlogic} 0 {a1} 0 {a1 + tlogic} {vdd}
+                   {b14} {vdd} {b14 + tlogic} 0 {b1} 0 {b1 + tlogic} {vdd})
vbits  bits  0  pwl(0 0 {a1} 0 {a1 + tlogic} {vdd}
+                   {b13} {vdd} {b13 + tlogic} 0 {b1} 0 {b1 + tlogic} {vdd})
vlad   ladon 0  pwl(0 {vdd} {a14} {vdd} {a14 + tlogic} 0 {a3} 0 {a3 + tlogic} {vdd}
+                   {b14} {vdd} {b14 + tlogic} 0 {b3} 0 {b3 + tlogic} {vdd})
vsel   sel3  0  pwl(0 {vdd} {a14} {vdd} {a14 + tlogic} 0 {a4} 0 {a4 + tlogic} {vdd}
+                   {b14} {vdd} {b14 + tlogic} 0 {b4} 0 {b4 + tlogic} {vdd})
vstb   stb   0  pwl(0 0 {a13} 0 {a13 + tlogic} {vdd} {a14} {vdd} {a14 + tlogic} 0
+                   {a4} 0 {a4 + tlogic} {vdd}
+                   {b14} {vdd} {b14 + tlogic} 0 {b4} 0 {b4 + tlogic} {vdd})
vlow   low   0  0

* ---------------------------------------------------------------- core
* Code 252 is BIT8 to BIT3
xcore  vdd 0 vin vref clk track az eq stb ladon sel3 low low low
+      code code code code code code bits bits bits dout embranger_core

* The top plates and stored nodes float while AZ is low, so each is held at
* its reset level for the operating point only, through 1 Gohm (under 1 nA
* in the run).
rhtop  xcore.top          vref           1G
rhtopd xcore.topd         vref           1G
rhx2p  xcore.xcmp.x2p     xcore.xcmp.vr  1G
rhx2n  xcore.xcmp.x2n     xcore.xcmp.vr  1G
rhx3p  xcore.xcmp.x3p     xcore.xcmp.vr  1G
rhx3n  xcore.xcmp.x3n     xcore.xcmp.vr  1G
