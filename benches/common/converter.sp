* ============================================================================
* converter.sp  Whole converter with its bench clock and loads
* ============================================================================

.include cells.sp
.include clock.sp
.include word_loads.sp

xadc   vdd  0  vin  vref  clk  rst_n  en
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid  embranger

* Input through its source resistance
rsrc   vin_src  vin  1k

* Clock 0 of the first conversion starts two edges after the first one,
* which begins the auto-zero phase
.param t0={tstart+2/fclk}
.param tconv={16/fclk}

* A run of n conversions ends at t0 + n tconv + tlast: 5 ns after VALID of
* the last conversion falls at its clock 15, which closes its word
.param tlast={5n-1/fclk}
