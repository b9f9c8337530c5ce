Range decision trip found over conversions of the converter
* ============================================================================
* range_trip.sp  Input at which a range decision trips
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include common/converter.sp
.include word_search.inc

* ---------------------------------------------------------------- threshold
* The 112 mV decision of clock 4 is D9 of the word. The 56 and 224 mV
* decisions of clock 5 are D8, below and above 112 mV (decision = 8). The
* transition from code 220 to 221 of range 1 (110.5 mV) is D0, the last
* fine decision (decision = 0).
.param threshold = 112m
.param decision  = 9
.param unit      = 31.25u

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- search
* The search reads the decision bit as VALID falls, at clock 15, and moves
* VIN by 8, 4, 2 and 1 units before the next track: down after a word above
* the threshold, so the units count negative. Four conversions leave VIN at
* the middle of the last interval, within one unit of the trip, anywhere
* within 15 units of the threshold.
.param conversions = {word_decisions}
.param reach       = {word_units * unit}
.param tend        = {t0 + (conversions - 1) * tconv + 15.5 / fclk}

bvalidn validn  0  v = {vdd} - v(valid)
bdec    dec     0  v = {decision} > 8.5 ? v(d9) : ({decision} > 7.5 ? v(d8) : v(d0))
vsearch search  0  pwl(0 0 {t0} 0 {t0 + 1n} {vdd})
xsearch validn search dec vin_src search_done b0 b1 b2 b3 word_search
+       vcenter={threshold} unit={-unit}

* Bench values carried into the control block
vpthr   par_threshold 0  {threshold}
vpvdd   par_vdd       0  {vdd}
vpend   par_end       0  {tend}
vpreach par_reach     0  {reach}
vpunit  par_unit      0  {unit}

* ---------------------------------------------------------------- run
.tran 0.5n {tend + 1n} 0 {tmax}

.control
set num_threads=1
save v(vin_src) v(search_done) v(b0) v(b1) v(b2) v(b3) v(par_threshold) v(par_vdd)
+    v(par_end) v(par_reach) v(par_unit)
run

let threshold = v(par_threshold)[0]
let level     = v(par_vdd)[0] / 2
let tend      = v(par_end)[0]
let reach     = 1e3 * (v(par_reach)[0] - v(par_unit)[0])
meas tran vtrip    find v(vin_src) at=$&tend
meas tran searched find v(search_done) at=$&tend
meas tran held0    find v(b0) at=$&tend
meas tran held1    find v(b1) at=$&tend
meas tran held2    find v(b2) at=$&tend
meas tran held3    find v(b3) at=$&tend
* A search that did not finish, read an unknown decision (a bit held at
* 0.5 V) or ran into the end of its reach gives no figure.
let garbled = 0
if abs(held0 - 0.5) lt 0.25
  let garbled = 1
end
if abs(held1 - 0.5) lt 0.25
  let garbled = 1
end
if abs(held2 - 0.5) lt 0.25
  let garbled = 1
end
if abs(held3 - 0.5) lt 0.25
  let garbled = 1
end
let trip_mv = 1e3 * vtrip
let err_mv  = abs(1e3 * (vtrip - threshold))
if searched lt level
  echo "error: the search did not finish its conversions"
else
  if garbled gt 0
    echo "error: the search read the decision bit as unknown"
  else
    if err_mv gt reach
      echo "error: the trip lies outside the reach of the search"
    else
      print trip_mv
      print err_mv
    end
  end
end
.endc

.end
