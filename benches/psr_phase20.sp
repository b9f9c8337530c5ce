Converter supply rejection at 40 mV, ripple at 20 ns
* ============================================================================
* psr_phase20.sp  Supply rejection with the ripple 20 ns after clock 0
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
* The ripple starts 20 ns after clock 0. In five of the eight conversions
* an edge ends 0.8 to 4.6 ns before the strobe of clock 11, 12 or 13, where
* the fine bits are smallest, and every sampling instant is at least 15 ns
* after an edge.
.param tphase=20n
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
