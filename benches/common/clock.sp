* ============================================================================
* clock.sp  Bench reference, clock, reset and enable
* ============================================================================

.param vdd    = 1.8
.param vref   = 1.024
.param fclk   = 16e6
.param tclk   = {1 / fclk}
.param tstart = 10n
.param tedge  = 0.5n

* Largest transient step. Edges and settling are held by the error
* control; 2 ns only stops long strides through quiet clock halves, and
* the words match those of a 0.5 ns limit.
.param tmax   = 2n

* ---------------------------------------------------------------- reference
vref   vref_src  0  {vref}
rref   vref_src  vref  1

* ---------------------------------------------------------------- clock and controls
* First rising edge at tstart, after reset is released
vclk   clk_src   0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5 / fclk - tedge} {1 / fclk})
rclk   clk_src   clk    50
vrst   rst_src   0  pwl(0 0 {tstart / 2} 0 {tstart / 2 + tedge} {vdd})
rrst   rst_src   rst_n  50
ven    en_src    0  {vdd}
ren    en_src    en     50
