Sampling offset, tracking and comparator offset for the model
* ============================================================================
* sample.sp  Track, sampled state and trip after a full-scale code
* ============================================================================

.include $ROOT/benches/offset_search.inc

* ---------------------------------------------------------------- settings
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
.param t11    = {tstart + 14 / fclk}

* ---------------------------------------------------------------- supply, clock and input
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
vsrc   vin_src  0  {vref}
rsrc   vin_src  vin    1k

* ---------------------------------------------------------------- control levels
* The offset testbench's schedule. Clock 13 compares code 252 on the VREF
* tap, the auto-zero runs from clock 14 to the falling edge of clock 0 with
* EQ high for its first half clock, EQ is high again until clock 4, and
* track runs from clock 1 to the falling edge of clock 3, so the plates
* step from VSS to VIN. From clock 4 every plate sits on the VREF tap.
.param a13    = {t13 + tdelay}
.param a14    = {t14 + tdelay}
.param f14    = {t14 + half + tdelay}
.param f0     = {t0 + half + tdelay}
.param a1     = {t1 + tdelay}
.param f3     = {t3 + half + tdelay}
.param a4     = {t4 + tdelay}
vaz    az    0  pwl(0 0 {a14} 0 {a14 + tlogic} {vdd} {f0} {vdd} {f0 + tlogic} 0)
veq    eq    0  pwl(0 0 {a14} 0 {a14 + tlogic} {vdd} {f14} {vdd} {f14 + tlogic} 0
+                   {f0} 0 {f0 + tlogic} {vdd} {a4} {vdd} {a4 + tlogic} 0)
vtrack track 0  pwl(0 0 {a1} 0 {a1 + tlogic} {vdd} {f3} {vdd} {f3 + tlogic} 0)
vcode  code  0  pwl(0 {vdd} {a14} {vdd} {a14 + tlogic} 0 {a1} 0 {a1 + tlogic} {vdd})
vbits  bits  0  pwl(0 0 {a1} 0 {a1 + tlogic} {vdd})
vsel   sel3  0  pwl(0 {vdd} {a14} {vdd} {a14 + tlogic} 0 {a4} 0 {a4 + tlogic} {vdd})
vstb   stb   0  pwl(0 0 {a13} 0 {a13 + tlogic} {vdd} {a14} {vdd} {a14 + tlogic} 0
+                   {a4} 0 {a4 + tlogic} {vdd})
vlow   low   0  0

* Code 252 is BIT8 to BIT3
xcore  vdd 0 vin vref clk track az eq stb sel3 low low low
+      code code code code code code bits bits bits dout embranger_core

* The top plates and stored nodes float while AZ is low, so each is held at
* its reset level for the operating point only, through 1 Gohm.
rhtop  xcore.top          vref           1G
rhtopd xcore.topd         vref           1G
rhx2p  xcore.xcmp.x2p     xcore.xcmp.vr  1G
rhx2n  xcore.xcmp.x2n     xcore.xcmp.vr  1G
rhx3p  xcore.xcmp.x3p     xcore.xcmp.vr  1G
rhx3n  xcore.xcmp.x3n     xcore.xcmp.vr  1G

* ---------------------------------------------------------------- reference search
* Seven compares from clock 4 leave the reference at the trip to 0.05 mV
vsearch search 0  pwl(0 0 {a4} 0 {a4 + tlogic} {vdd})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={vref}
rref    vref_src vref  1

* Bench values carried into the control block
vpfclk par_fclk  0  {fclk}
vpvin  par_vin   0  {vref}
vpvdd  par_vdd   0  {vdd}
vptrk  par_track 0  {a1}
vpfst  par_first 0  {t4}
vpend  par_end   0  {t11 + half}

* 0.5 ns steps at most, as the offset testbench
.tran 0.5n {t11 + half} 0 0.5n

.control
set num_threads=1
set numdgt=12
shell iverilog -g2012 -o offset_search.vvp $ROOT/benches/offset_search.sv
save v(xcore.vb) v(xcore.bp8) v(xcore.top) v(xcore.topd) v(vref_src) v(search_done) v(search_unknown)
+    v(par_fclk) v(par_vin) v(par_vdd) v(par_track) v(par_first) v(par_end)
run

let fclk   = v(par_fclk)[0]
let vin    = v(par_vin)[0]
let half   = v(par_vdd)[0] / 2
let ttrack = v(par_track)[0]
let tfirst = v(par_first)[0]
let tend   = v(par_end)[0]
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
* 1 ns before clock 4, with the plates still on the sampled VB
let thold = tfirst - 1n
meas tran top_hold find v(xcore.top) at=$&thold
meas tran topd_hold find v(xcore.topd) at=$&thold
meas tran vb_hold find v(xcore.vb) at=$&thold
let top_diff = top_hold - topd_hold
let vb_diff = vb_hold - vin
print top_diff >> sample.values
print vb_diff >> sample.values

* ---------------------------------------------------------------- trip
* VB on the VREF tap once the search has ended, relative to VIN. A search
* that did not finish, read an unknown DOUT or ran into the end of its
* reach leaves trip_diff out.
meas tran vb_trip find v(xcore.vb) at=$&tend
meas tran reference find v(vref_src) at=$&tend
meas tran searched find v(search_done) at=$&tend
meas tran garbled find v(search_unknown) at=$&tend
let trip_diff = vb_trip - vin
let step = reference - vin
if searched lt half
  echo "error: the search did not finish its seven compares"
else
  if garbled gt half
    echo "error: the search read DOUT as unknown"
  else
    if abs(step) gt 6.3m
      echo "error: the trip lies outside the reach of the search"
    else
      print trip_diff >> sample.values
    end
  end
end
.endc

.end
