Converter with an input step late in track
* ============================================================================
* track_step.sp  A 0 to 200 mV step 10 ns before clock 3
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- inputs
* The step lands in track, 41 ns before the sampling instant at the falling
* edge of clock 3, after the offsets are stored (AZ ends with clock 0). The
* plates, VB and the top-plate reset must settle it in that time.
.param tstep={t0+3/fclk-10n}

vsrc vin_src 0 pwl(0 0 {tstep} 0 {tstep + 1n} 200m)

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + tconv + tlast} 0 {tmax}

.control
set num_threads=1
.include common/save_words.ctl
run
.include common/words.ctl
.endc

.end
