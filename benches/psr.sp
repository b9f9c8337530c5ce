Converter supply rejection at 40 mV
* ============================================================================
* psr.sp  Eight conversions of 40 mV with a square wave on VDD
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
* 50 mV peak to peak at 3.3 MHz with 2 ns edges. The first edge starts
* 20 ns after clock 0, so that in five of the eight conversions an edge
* ends 0.8 to 4.6 ns before the strobe of clock 11, 12 or 13, where the
* fine bits are smallest.
.param fripple=3.3e6
.param tripple={1/fripple}
vdd    vdd  0  pulse({vdd - 25m} {vdd + 25m} {t0 + 20n} 2n 2n {tripple / 2 - 2n} {tripple})

* ---------------------------------------------------------------- inputs
vsrc vin_src 0 40m

* ---------------------------------------------------------------- run
.tran 0.5n {t0 + 8 * tconv + 2 / fclk}

.control
run
.include common/words.ctl
.endc

.end
