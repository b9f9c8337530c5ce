Converter recovery, small inputs right after full-scale ones
* ============================================================================
* recovery.sp  Small inputs converted right after full-scale ones
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- inputs
* Each small input sits at the centre of a code, in range 0, near the
* bottom of range 1 and in range 2, and follows a conversion of code 252
* on the VREF tap. The input changes half a conversion before its track.
.param tchange={t0-8/fclk}
.param vfull=1010m

vsrc vin_src 0 pwl(
+ 0                           {vfull}
+ {tchange + 1 * tconv}       {vfull}  {tchange + 1 * tconv + 1n}  30.125m
+ {tchange + 2 * tconv}       30.125m  {tchange + 2 * tconv + 1n}  {vfull}
+ {tchange + 3 * tconv}       {vfull}  {tchange + 3 * tconv + 1n}  57.25m
+ {tchange + 4 * tconv}       57.25m   {tchange + 4 * tconv + 1n}  {vfull}
+ {tchange + 5 * tconv}       {vfull}  {tchange + 5 * tconv + 1n}  150.5m )

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 6 * tconv + tlast} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
save xadc.az xadc.xcore.top xadc.xcore.topd xadc.xcore.xcmp.o1p xadc.xcore.xcmp.o1n
+ xadc.xcore.xcmp.x2p xadc.xcore.xcmp.x2n xadc.xcore.xcmp.x3p xadc.xcore.xcmp.x3n
run

* Stored nodes of the comparator, for the datasheet plot
let az       = xadc.az
let top_diff = xadc.xcore.top - xadc.xcore.topd
let o1_diff  = xadc.xcore.xcmp.o1p - xadc.xcore.xcmp.o1n
let x2_diff  = xadc.xcore.xcmp.x2p - xadc.xcore.xcmp.x2n
let x3_diff  = xadc.xcore.xcmp.x3p - xadc.xcore.xcmp.x3n
let x2_mean  = (xadc.xcore.xcmp.x2p + xadc.xcore.xcmp.x2n) / 2
set wr_singlescale
set wr_vecnames
wrdata stored.dat az top_diff o1_diff x2_diff x3_diff x2_mean

.include common/words.ctl
.endc

.end
