* ============================================================================
* offset_search.inc  Reference stepped by a binary search of the trip
* ============================================================================

* benches/offset_search.sv in Icarus reads DOUT on each rising edge while
* SEARCH is high and steps REF about vcenter by 0.05 mV units. The build
* compiles it to build/rtl/offset_search.vvp (make rtl), and the including
* deck names that image in its d_cosim model offset_search_logic. The
* search ends search_clocks after SEARCH rises, with REF at the trip to
* one unit anywhere within search_units units of vcenter (search_reach in
* the default units of 0.05 mV).
.param search_clocks = 9
.param search_units  = 511
.param search_reach  = {search_units * 50u}

.subckt offset_search CLK SEARCH DOUT REF DONE UNKNOWN vcenter=1.024 unit=50u

aread   [CLK SEARCH] [s_clk s_search] offset_search_sense
adout   [DOUT] [s_dout] offset_search_level
alogic  [s_clk s_search s_dout]
+       [s_done s_error s_l9 s_l8 s_l7 s_l6 s_l5 s_l4 s_l3 s_l2 s_l1 s_l0] offset_search_logic
adone   [s_done s_error] [DONE UNKNOWN] offset_search_flag
alevel  [s_l9 s_l8 s_l7 s_l6 s_l5 s_l4 s_l3 s_l2 s_l1 s_l0]
+       [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0] offset_search_bit

* ---------------------------------------------------------------- reference
* Each bit swings 0 to 1 V with a 1 ns edge, so the sum is the level.
bref    REF  0  v = {vcenter} + {unit} * (v(l0) + 2 * v(l1) + 4 * v(l2) + 8 * v(l3)
+                   + 16 * v(l4) + 32 * v(l5) + 64 * v(l6) + 128 * v(l7)
+                   + 256 * v(l8) - 512 * v(l9))

.model offset_search_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+                          rise_delay=50p fall_delay=50p
* DOUT between 30 % and 70 % of VDD at a rising edge reads as unknown,
* which the search reports as an error.
.model offset_search_level adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
+                          rise_delay=50p fall_delay=50p
.model offset_search_flag  dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                          t_rise=200p t_fall=200p
.model offset_search_bit   dac_bridge out_low=0 out_high=1 out_undef=0.5
+                          t_rise=1n t_fall=1n
.ends offset_search
