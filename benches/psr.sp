Converter supply rejection at 40 mV
* ============================================================================
* psr.sp  Eight conversions of 40 mV with a square wave on VDD
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
* 50 mV peak to peak at 3.3 MHz with 2 ns edges, the first edge starting
* tphase after clock 0. At 64 ns an edge ends 1.2 ns before the sampling
* instant of the first conversion (falling) and of the sixth (rising).
.param tphase=64n
.param fripple=3.3e6
.param tripple={1/fripple}
vdd    vdd  0  pulse({vdd - 25m} {vdd + 25m} {t0 + tphase} 2n 2n {tripple / 2 - 2n} {tripple})

* ---------------------------------------------------------------- inputs
vsrc vin_src 0 40m

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 8 * tconv + 2 / fclk}

.control
run
.include common/words.ctl
.endc

.end
