Comparator offset after auto-zero, converter core as load
* ============================================================================
* offset.sp  Input-referred offset from a binary search of the reference
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/cells.sp
.include offset_search.inc

* ---------------------------------------------------------------- settings
.param vdd=1.8
.param vref=1.024
.param fclk=16e6
.param tstart=10n
.param tedge=0.5n
.param tlogic=0.2n
.param tdelay=0.3n

* Rising edge of each clock, counted from the last compare of the
* conversion before
.param t13={tstart}
.param t14={tstart + 1 / fclk}
.param t0={tstart + 3 / fclk}
.param t1={tstart + 4 / fclk}
.param t3={tstart + 6 / fclk}
.param t4={tstart + 7 / fclk}
.param t11={tstart + 14 / fclk}
.param half={0.5 / fclk}

* ---------------------------------------------------------------- supply, clock and input
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
vsrc   vin_src  0  {vref}
rsrc   vin_src  vin    1k

* ---------------------------------------------------------------- control levels
* Clock 13 compares code 252 on the VREF tap, as after a full-scale input.
* Clock 14 starts the auto-zero with every plate on VSS and EQ high for its
* first half, the offsets are stored until the falling edge of clock 0, EQ
* is high again until clock 4, and track runs from clock 1 to the falling
* edge of clock 3. Every plate then sits on the VREF tap.
.param a13={t13 + tdelay}
.param a14={t14 + tdelay}
.param f14={t14 + half + tdelay}
.param f0={t0 + half + tdelay}
.param a1={t1 + tdelay}
.param f3={t3 + half + tdelay}
.param a4={t4 + tdelay}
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
* its reset level for the operating point only, through 1 Gohm (under 1 nA
* in the run).
rhtop  xcore.top          vref           1G
rhtopd xcore.topd         vref           1G
rhx2p  xcore.xcmp.x2p     xcore.xcmp.vr  1G
rhx2n  xcore.xcmp.x2n     xcore.xcmp.vr  1G
rhx3p  xcore.xcmp.x3p     xcore.xcmp.vr  1G
rhx3n  xcore.xcmp.x3n     xcore.xcmp.vr  1G

* ---------------------------------------------------------------- reference search
* From clock 4 each compare moves the reference about VREF, and after seven
* the source sits at the trip to 0.05 mV, anywhere within +-6.4 mV.
vsearch search 0  pwl(0 0 {a4} 0 {a4 + tlogic} {vdd})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={vref}
rref    vref_src vref  1

* Bench values carried into the control block
vpvref par_vref 0  {vref}
vpvdd  par_vdd  0  {vdd}
vpend  par_end  0  {t11 + half}

* ---------------------------------------------------------------- offset
* 0.5 ns steps at most, as the former ramp testbench
.tran 0.5n {t11 + half} 0 0.5n

.control
set num_threads=1
shell iverilog -g2012 -o offset_search.vvp $ROOT/benches/offset_search.sv
save v(vref_src) v(search_done) v(search_unknown) v(par_vref) v(par_vdd) v(par_end)
run

let vcenter = v(par_vref)[0]
let level   = v(par_vdd)[0] / 2
let tend    = v(par_end)[0]
meas tran reference find v(vref_src) at=$&tend
meas tran searched  find v(search_done) at=$&tend
meas tran garbled   find v(search_unknown) at=$&tend
* A search that did not finish, read an unknown DOUT or ran into the end
* of its reach gives no figure.
let vos_mv = 1e3 * (reference - vcenter)
if searched lt level
  echo "error: the search did not finish its seven compares"
else
  if garbled gt level
    echo "error: the search read DOUT as unknown"
  else
    if abs(vos_mv) gt 6.3
      echo "error: the trip lies outside the reach of the search"
    else
      print vos_mv
    end
  end
end
.endc

.end
