* ============================================================================
* psr_ripple.sp  Square wave on VDD and the 40 mV input
* ============================================================================

* 50 mV peak to peak at 3.3 MHz with 2 ns edges, the first edge starting
* tphase after clock 0. The including deck sets tphase.
.param fripple=3.3e6
.param tripple={1/fripple}
vdd    vdd  0  pulse({vdd - 25m} {vdd + 25m} {t0 + tphase} 2n 2n {tripple / 2 - 2n} {tripple})

vsrc   vin_src  0  40m
