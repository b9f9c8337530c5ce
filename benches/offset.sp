Comparator offset after auto-zero, converter core as load
* ============================================================================
* offset.sp  Input-referred offset from one slow reference ramp
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/cells.sp

* ---------------------------------------------------------------- settings
.param vdd=1.8
.param vref=1.024
.param fclk=16e6
.param tstart=10n
.param tedge=0.5n
.param tlogic=0.2n
.param fine=3m
.param fine_clocks=30
.param coarse=3.5m
.param coarse_clocks=7
.param clocks={fine_clocks + 2 * coarse_clocks}

* ---------------------------------------------------------------- supply, clock and input
vdd    vdd      0  {vdd}
vclk   clk_src  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src  clk    50
vsrc   vin_src  0  {vref}
rsrc   vin_src  vin    1k

* ---------------------------------------------------------------- reference ramp
* Auto-zero ends on the falling edge of clock 1, track runs from clock 2 to
* the falling edge of clock 5, and from clock 6 the VREF tap carries the
* reference onto every bottom plate. The reference climbs from -5 mV to
* +5 mV about VREF: 0.5 mV a clock outside +-1.5 mV and 0.1 mV a clock
* inside it, so any offset within +-5 mV gives a figure and those near the
* limit are resolved to 0.1 mV.
.param tzero={tstart + 1.5 / fclk}
.param ttrack={tstart + 2 / fclk}
.param tsample={tstart + 5.5 / fclk}
.param tfirst={tstart + 6 / fclk}
.param tfine={tfirst + coarse_clocks / fclk}
.param tcoarse={tfine + fine_clocks / fclk}
.param coarse_step={coarse / coarse_clocks}
.param fine_step={fine / fine_clocks}
vref   vref_src 0  pwl(0 {vref - fine / 2 - coarse} {tfirst} {vref - fine / 2 - coarse}
+                      {tfine} {vref - fine / 2} {tcoarse} {vref + fine / 2}
+                      {tcoarse + coarse_clocks / fclk} {vref + fine / 2 + coarse})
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

* ---------------------------------------------------------------- offset
.tran 0.5n {tfirst + clocks / fclk + 1 / fclk}

.meas tran tflip  when v(dout)='vdd / 2' fall=1 from={tfirst}

* The strobe before the flip compared the input with the reference of its
* clock; the trip lies half a step below that.
.meas tran strobe param='floor((tflip - tfirst) * fclk - 0.5)'
.meas tran vos_mv param='1e3 * (strobe < coarse_clocks ? strobe * coarse_step - fine / 2 - coarse : (strobe < coarse_clocks + fine_clocks ? (strobe - coarse_clocks) * fine_step - fine / 2 : (strobe - coarse_clocks - fine_clocks) * coarse_step + fine / 2))'

.end
