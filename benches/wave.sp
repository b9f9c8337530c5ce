Converter waveforms of one conversion
* ============================================================================
* wave.sp  Strobe, track and reset order over one conversion
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- input
vsrc   vin_src  0  150m

* ---------------------------------------------------------------- run
* The edges are read on the 0.1 ns output grid, which resolves the
* sampling order to a few tens of picoseconds.
.tran 0.1n {t0 + tconv + 2 / fclk} 0 {tmax}

.control
set num_threads=1
save clk xadc.track xadc.az xadc.eq xadc.xcore.xcmp.strobe xadc.xcore.xsmp.rstg xadc.xcore.xsmp.bn
+ xadc.dout xadc.xcore.vb xadc.xcore.top xadc.xcore.topd valid
run
linearize clk xadc.track xadc.az xadc.eq xadc.xcore.xcmp.strobe xadc.xcore.xsmp.rstg
+ xadc.xcore.xsmp.bn xadc.dout xadc.xcore.vb xadc.xcore.top xadc.xcore.topd
+ valid
let track  = xadc.track
let az     = xadc.az
let equalize = xadc.eq
let strobe = xadc.xcore.xcmp.strobe
let reset  = xadc.xcore.xsmp.rstg
let gate   = xadc.xcore.xsmp.bn
let dout   = xadc.dout
let vb     = xadc.xcore.vb
let top    = xadc.xcore.top
let topd   = xadc.xcore.topd
set wr_singlescale
set wr_vecnames
wrdata wave.dat clk track az equalize strobe reset gate dout vb top topd valid
.endc

.end
