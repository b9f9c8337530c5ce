Converter step across the 56 mV range threshold
* ============================================================================
* boundary_56.sp  Conversions 1 mV either side of 56 mV
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- inputs
.param tchange={t0+8/fclk}

vsrc vin_src 0 pwl(
+ 0                 55m
+ {tchange}         55m  {tchange + 1n}  57m )

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 2 * tconv + tlast} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
run
.include common/words.ctl
.endc

.end
