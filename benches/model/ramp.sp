Converter ramp on transistors for the model agreement
* ============================================================================
* ramp.sp  Whole converter on a DC ramp, one conversion a point
* ============================================================================

* The ramp source vin_src and the parameter points are placed ahead of
* this body, with the corner, the cells and the top level.

* ---------------------------------------------------------------- bench timing
.param tstart  = 10n
.param tedge   = 0.5n
.param t0      = {tstart + 2 / fclk}
.param tconv   = {16 / fclk}
.param tchange = {t0 - 8 / fclk}

* ---------------------------------------------------------------- supply, reference, clock and controls
vdd    vdd       0  {vdd}
vref   vref_src  0  {vref}
rref   vref_src  vref  1
vclk   clk_src   0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src   clk    50
vrst   rst_src   0  pwl(0 0 {tstart / 2} 0 {tstart / 2 + tedge} {vdd})
rrst   rst_src   rst_n  50
ven    en_src    0  {vdd}
ren    en_src    en     50

* ---------------------------------------------------------------- converter
xadc   vdd  0  vin  vref  clk  rst_n  en
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid  embranger
rsrc   vin_src  vin  1k

* ---------------------------------------------------------------- word loads
cl9    d9     0  10f
cl8    d8     0  10f
cl7    d7     0  10f
cl6    d6     0  10f
cl5    d5     0  10f
cl4    d4     0  10f
cl3    d3     0  10f
cl2    d2     0  10f
cl1    d1     0  10f
cl0    d0     0  10f
clv    valid  0  10f

* ---------------------------------------------------------------- run
* Max step 2 ns, as the converter testbenches: at ff_hot, at 16 and 32 MHz,
* the words match those of a 0.5 ns limit. Only the word table's vectors
* are kept.
.tran 0.5n {t0 + points * tconv + 2 / fclk} 0 2n

.control
set num_threads=1
save vin_src xadc.track valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
run
linearize vin_src xadc.track valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
let vin   = vin_src
let track = xadc.track
set wr_singlescale
set wr_vecnames
wrdata words.dat vin track valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
.endc

.end
