Sampling offset, tracking and comparator offset for the model
* ============================================================================
* sample.sp  Track, sampled state and trip after a full-scale code
* ============================================================================

.include $ROOT/benches/common/autozero.sp
.include $ROOT/benches/offset_search.inc
.param tend = {t4 + search_clocks / fclk + half}

.model offset_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_search.vvp"]
+                          delay=300p

* ---------------------------------------------------------------- supply and input
* The offset testbench's schedule, so the plates step from VSS to VIN in
* track
vdd    vdd      0  {vdd}
vsrc   vin_src  0  {vref}

* ---------------------------------------------------------------- reference search
* The compares from clock 4 leave the reference at the trip to 0.05 mV
vsearch search 0  pwl(0 0 {a4} 0 {a4 + tlogic} {vdd})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={vref}

* Bench values carried into the control block
vpfclk par_fclk  0  {fclk}
vpvin  par_vin   0  {vref}
vpvdd  par_vdd   0  {vdd}
vptrk  par_track 0  {a1}
vpfst  par_first 0  {t4}
vpend  par_end   0  {tend}
vprch  par_reach 0  {search_reach}

* 0.5 ns steps at most. The sampled state is read to a few uV, and with
* 2 ns steps ctop came out 10 % low at ss_cold.
.tran 0.5n {tend + 1n} 0 0.5n

.control
set num_threads=1
set numdgt=12
save v(xcore.vb) v(xcore.bp8) v(xcore.top) v(xcore.topd) v(vref_src) v(search_done) v(search_unknown)
+    v(par_fclk) v(par_vin) v(par_vdd) v(par_track) v(par_first) v(par_end) v(par_reach)
run

let fclk   = v(par_fclk)[0]
let vin    = v(par_vin)[0]
let half   = v(par_vdd)[0] / 2
let ttrack = v(par_track)[0]
let tfirst = v(par_first)[0]
let tend   = v(par_end)[0]
let reach  = v(par_reach)[0] - 50u
print fclk > sample.values
print vin >> sample.values

* ---------------------------------------------------------------- tracking
* The MSB plate from VSS to VIN: 50 % and 90 % of the step
let level50 = 0.5 * vin
let level90 = 0.9 * vin
meas tran t50 when v(xcore.bp8)=$&level50 rise=1 from=$&ttrack
meas tran t90 when v(xcore.bp8)=$&level90 rise=1 from=$&ttrack
print t50 >> sample.values
print t90 >> sample.values

* ---------------------------------------------------------------- sampled state
* 1 ns before clock 4, with the plates still on the sampled VB
let thold = tfirst - 1n
meas tran top_hold find v(xcore.top) at=$&thold
meas tran topd_hold find v(xcore.topd) at=$&thold
meas tran vb_hold find v(xcore.vb) at=$&thold
let top_diff = top_hold - topd_hold
let vb_diff = vb_hold - vin
print top_diff >> sample.values
print vb_diff >> sample.values

* ---------------------------------------------------------------- trip
* VB on the VREF tap once the search has ended, relative to VIN. A search
* that did not finish, read an unknown DOUT or ran into the end of its
* reach leaves trip_diff out.
meas tran vb_trip find v(xcore.vb) at=$&tend
meas tran reference find v(vref_src) at=$&tend
meas tran searched find v(search_done) at=$&tend
meas tran garbled find v(search_unknown) at=$&tend
let trip_diff = vb_trip - vin
let step = reference - vin
if searched lt half
  echo "error: the search did not finish its compares"
else
  if garbled gt half
    echo "error: the search read DOUT as unknown"
  else
    if abs(step) gt reach
      echo "error: the trip lies outside the reach of the search"
    else
      print trip_diff >> sample.values
    end
  end
end
.endc

.end
