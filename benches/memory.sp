Conversion memory: trip after a full-scale code minus trip after code 0
* ============================================================================
* memory.sp  Offset trip after code 252 minus after code 0
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ---------------------------------------------------------------- settings
.param vdd  = 1.8
.param vref = 1.024
.param fclk = 16e6

.include common/cells.sp
.include common/autozero.sp
.include offset_search.inc

* Two passes of the offset testbench's auto-zero, track and trip search on
* one sample. Clock 13 of the first compares code 0, so its auto-zero
* starts with no kick; clock 13 of the second follows the first search and
* compares code 252, whose plates fall to VSS as the second auto-zero
* starts. The difference of the two trips is the memory of the code before.
.param code_before = 0
.param tnext       = {16 / fclk}
.param tfirst      = {t4 + search_clocks / fclk + half}
.param tsecond     = {tfirst + tnext}

* Units of 12.5 uV, a quarter of the offset testbench's: each trip is
* found within one unit anywhere within 6.4 mV of VREF, so the difference
* is resolved to 25 uV against its 125 uV limit.
.param unit        = 12.5u
.param reach       = {search_units * unit}

.model offset_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_search.vvp"]
+                          delay=300p

* ---------------------------------------------------------------- supply and input
vdd    vdd      0  {vdd}
vsrc   vin_src  0  {vref}

* ---------------------------------------------------------------- reference search
* SEARCH falls after the first trip is read, so the search returns the
* reference to VREF at clock 14 of the second pass, with the plates' kick,
* and starts again at its clock 4.
vsearch search 0  pwl(0 0 {a4} 0 {a4 + tlogic} {vdd} {tfirst + 1n} {vdd} {tfirst + 1n + tlogic} 0
+                     {b4} 0 {b4 + tlogic} {vdd})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={vref} unit={unit}

* Bench values carried into the control block
vpvref  par_vref   0  {vref}
vpvdd   par_vdd    0  {vdd}
vpfirst par_first  0  {tfirst}
vpsec   par_second 0  {tsecond}
vpreach par_reach  0  {reach}
vpunit  par_unit   0  {unit}

* ---------------------------------------------------------------- run
* 2 ns steps at most, as the offset testbench
.tran 0.5n {tsecond + 1n} 0 2n

.control
set num_threads=1
save v(vref_src) v(search_done) v(search_unknown) v(par_vref) v(par_vdd) v(par_first)
+    v(par_second) v(par_reach) v(par_unit)
run

let vcenter = v(par_vref)[0]
let level   = v(par_vdd)[0] / 2
let tfirst  = v(par_first)[0]
let tsecond = v(par_second)[0]
let reach   = 1e3 * (v(par_reach)[0] - v(par_unit)[0])
meas tran ref_after_0   find v(vref_src) at=$&tfirst
meas tran ref_after_252 find v(vref_src) at=$&tsecond
meas tran done_first    find v(search_done) at=$&tfirst
meas tran done_second   find v(search_done) at=$&tsecond
meas tran garbled_first  find v(search_unknown) at=$&tfirst
meas tran garbled_second find v(search_unknown) at=$&tsecond
* Each search must finish, read no unknown DOUT and stay inside its reach,
* or no figure is printed.
let trip_after_0_mv   = 1e3 * (ref_after_0 - vcenter)
let trip_after_252_mv = 1e3 * (ref_after_252 - vcenter)
let memory_mv = trip_after_252_mv - trip_after_0_mv
if done_first lt level
  echo "error: the search after code 0 did not finish its compares"
else
  if done_second lt level
    echo "error: the search after code 252 did not finish its compares"
  else
    if garbled_first gt level
      echo "error: the search after code 0 read DOUT as unknown"
    else
      if garbled_second gt level
        echo "error: the search after code 252 read DOUT as unknown"
      else
        if abs(trip_after_0_mv) gt reach
          echo "error: the trip after code 0 lies outside the reach of the search"
        else
          if abs(trip_after_252_mv) gt reach
            echo "error: the trip after code 252 lies outside the reach of the search"
          else
            print trip_after_0_mv
            print trip_after_252_mv
            print memory_mv
          end
        end
      end
    end
  end
end
.endc

.end
