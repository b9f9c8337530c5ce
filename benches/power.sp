Converter power at 1 MS/s with the routed control
* ============================================================================
* power.sp  Supply and reference power over one conversion
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/cells.sp
.include ../spice/embranger_gates.spice
.include ../build/flow/sar_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include common/clock.sp
.include common/word_loads.sp

* ---------------------------------------------------------------- input
* 254 mV converts to range 3, code 63 (0011 1111), the input that drew the
* most power in a sweep of eight inputs from 30 to 1000 mV on this
* testbench at tt, 6.2 uW above the least (30 mV, datasheet section 5.5).
* In range 3 every fine trial runs on the VREF tap, whose charge comes
* from VREF itself, and at the bottom of the range the first compares
* hand the least charge back to the lower taps; a charge model of the DAC
* also puts code 63 highest in range 3.
.param vin = 254m

* ---------------------------------------------------------------- converter
vdd    vdd      0    {vdd}
vsrc   vin_src  0    {vin}
rsrc   vin_src  vin  1k

xadc   vdd  0  vin  vref  clk  rst_n  en
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid  embranger_gates

* ---------------------------------------------------------------- power
* One whole conversion of 16 clocks from the start of track, which follows
* the auto-zero phase of the start from reset. The window then holds every
* switching event of a conversion once, among them the ladder's switch-on at
* clock 3 and its switch-off at clock 14. The window and the source levels
* reach the control block through the sources below.
.param tzero={tstart + 3 / fclk}
.param tconv={16/fclk}

* Max step 2 ns. The error control holds the edges, and the limit only
* stops long strides through quiet clock halves.
.tran 0.5n {tzero + tconv} 0 2n

vwin0  p_from  0  {tzero}
vwin1  p_to    0  {tzero + tconv}

.control
set num_threads=1
save i(vdd) i(vref) v(vdd) v(vref_src) v(p_from) v(p_to)
save vin_src xadc.track valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
run
let from  = v(p_from)[0]
let to    = v(p_to)[0]
meas tran ivdd avg i(vdd)  from=$&from to=$&to
meas tran iref avg i(vref) from=$&from to=$&to
let vdd_uw   = -ivdd * v(vdd)[0] * 1e6
let vref_uw  = -iref * v(vref_src)[0] * 1e6
let total_uw = vdd_uw + vref_uw
echo "vdd_uw = $&vdd_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total_uw"
.include common/words.ctl
.endc

.end
