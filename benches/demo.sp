Converter demonstration inputs
* ============================================================================
* demo.sp  Five DC inputs, one below ground, one over the top
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- inputs
.param tchange={t0-8/fclk}

vsrc vin_src 0 pwl(
+ 0                           -20m
+ {tchange + 1 * tconv}       -20m   {tchange + 1 * tconv + 1n}  20.9m
+ {tchange + 2 * tconv}       20.9m  {tchange + 2 * tconv + 1n}  100m
+ {tchange + 3 * tconv}       100m   {tchange + 3 * tconv + 1n}  300m
+ {tchange + 4 * tconv}       300m   {tchange + 4 * tconv + 1n}  1.10 )

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 5 * tconv + 2 / fclk} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
run
.include common/words.ctl
.endc

.end
