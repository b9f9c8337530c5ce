Converter supply rejection at 40 mV, ripple at 20 ns
* ============================================================================
* psr_phase20.sp  Supply rejection with the ripple 20 ns after clock 0
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
* 50 mV peak to peak at 3.3 MHz with 2 ns edges, the first edge starting
* 20 ns after clock 0. In five of the eight conversions an edge ends 0.8 to
* 4.6 ns before the strobe of clock 11, 12 or 13, where the fine bits are
* smallest, and every sampling instant is at least 15 ns after an edge.
.param tphase=20n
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
