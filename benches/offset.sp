Comparator offset after auto-zero, converter core as load
* ============================================================================
* offset.sp  Input-referred offset from a binary search of the reference
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ---------------------------------------------------------------- settings
.param vdd  = 1.8
.param vref = 1.024
.param fclk = 16e6

.include common/cells.sp
.include common/autozero.sp
.include offset_search.inc
.param tend = {t4 + search_clocks / fclk + half}

.model offset_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_search.vvp"]
+                          delay=300p

* ---------------------------------------------------------------- supply and input
vdd    vdd      0  {vdd}
vsrc   vin_src  0  {vref}

* ---------------------------------------------------------------- reference search
* From clock 4 each compare moves the reference about VREF, and the search
* leaves it at the trip.
vsearch search 0  pwl(0 0 {a4} 0 {a4 + tlogic} {vdd})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={vref}

* Bench values carried into the control block
vpvref  par_vref  0  {vref}
vpvdd   par_vdd   0  {vdd}
vpend   par_end   0  {tend}
vpreach par_reach 0  {search_reach}

* ---------------------------------------------------------------- offset
* 2 ns steps at most, as the converter testbenches. The run goes 1 ns past
* the read, so that the last time point never falls short of it.
.tran 0.5n {tend + 1n} 0 2n

.control
set num_threads=1
save v(vref_src) v(search_done) v(search_unknown) v(par_vref) v(par_vdd) v(par_end) v(par_reach)
run

let vcenter = v(par_vref)[0]
let level   = v(par_vdd)[0] / 2
let tend    = v(par_end)[0]
let reach   = 1e3 * v(par_reach)[0] - 0.05
meas tran reference find v(vref_src) at=$&tend
meas tran searched  find v(search_done) at=$&tend
meas tran garbled   find v(search_unknown) at=$&tend
* A search that did not finish, read an unknown DOUT or ran into the end
* of its reach gives no figure.
let vos_mv = 1e3 * (reference - vcenter)
if searched lt level
  echo "error: the search did not finish its compares"
else
  if garbled gt level
    echo "error: the search read DOUT as unknown"
  else
    if abs(vos_mv) gt reach
      echo "error: the trip lies outside the reach of the search"
    else
      print vos_mv
    end
  end
end
.endc

.end
