Converter step across the 224 mV range threshold
* ============================================================================
* boundary_224.sp  Conversions 1 mV either side of 224 mV
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- inputs
.param tchange={t0+8/fclk}

vsrc vin_src 0 pwl(
+ 0                 223m
+ {tchange}         223m  {tchange + 1n}  225m )

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 2 * tconv + tlast} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
run
.include common/words.ctl
.endc

.end
