Converter DC conversions, two in each range
* ============================================================================
* convert.sp  Eight DC conversions on transistors at one corner
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- inputs
* One input a conversion, changed half a conversion before its track
.param tchange={t0-8/fclk}

vsrc vin_src 0 pwl(
+ 0                           20.9m
+ {tchange + 1 * tconv}       20.9m  {tchange + 1 * tconv + 1n}  45.3m
+ {tchange + 2 * tconv}       45.3m  {tchange + 2 * tconv + 1n}  63.7m
+ {tchange + 3 * tconv}       63.7m  {tchange + 3 * tconv + 1n}  97.1m
+ {tchange + 4 * tconv}       97.1m  {tchange + 4 * tconv + 1n}  131.3m
+ {tchange + 5 * tconv}      131.3m  {tchange + 5 * tconv + 1n}  205.9m
+ {tchange + 6 * tconv}      205.9m  {tchange + 6 * tconv + 1n}  412.7m
+ {tchange + 7 * tconv}      412.7m  {tchange + 7 * tconv + 1n}  950.3m )

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 8 * tconv + tlast} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
run
.include common/words.ctl
.endc

.end
