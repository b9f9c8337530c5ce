Converter supply rejection at 40 mV
* ============================================================================
* psr.sp  Eight conversions of 40 mV with a square wave on VDD
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
* The ripple starts tphase after clock 0. At 64 ns an edge ends 1.2 ns
* before the sampling instant of the first conversion (falling) and of the
* sixth (rising), the worst of the phases swept.
.param tphase=64n
.include common/psr_ripple.sp

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 8 * tconv + tlast} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
run
.include common/words.ctl
.endc

.end
