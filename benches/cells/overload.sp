Comparator trip point, then half-LSB decisions right after a full overload
* ============================================================================
* overload.sp  Trip point and half-LSB decisions after overload
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/comparator.spice
.include ../../build/netlist/bias.spice

.param vdd  = 1.8
.param vref = 1.024
.param fclk = 16e6
.param tc   = {1/fclk}
.param td   = 0.5n
.param tr   = 0.2n

* ---------------------------------------------------------------- supplies
vvdd   vdd   0  {vdd}
vvref  vref  0  {vref}

* Tail reference
xbias  vref  nb  vdd  0  bias
cwnb   nb    0  20f

* ---------------------------------------------------------------- comparator
xcmp   inp  inn  nb  az  eq  strobe_en  clk  dout  vdd  0  comparator
cwout  dout  0  5f

* CDAC stand-in: each input has its bottom plates on a driven bus
xcdp   inp  bp  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xcdn   inn  bn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
cwinp  inp  0   100f
cwinn  inn  0   100f
rbp    bp   bpsrc  500
rbn    bn   bnsrc  500

* Top-plate reset stand-in
xtpn   inp  rst      vref  0    sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpp   inp  rst_n    vref  vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnn   inn  rst      vref  0    sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnp   inn  rst_n    vref  vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- conversion timing
* The run begins at clock 14, as a start from reset does, so clock k of
* the first conversion starts at t0 + k*tc. Logic outputs change td after
* their clock edge. EQ is the sum of its two windows: the high half of
* clock 14, and the falling edge of clock 0 to clock 4. The top-plate
* reset stand-in is closed while AZ or TRACK is high.
.param t0 = {2*tc}
vclk     clk        0    pulse(0 {vdd} 0 {tr} {tr} {tc/2-tr} {tc})
vaz      az         0    pulse({vdd} 0 {t0+0.5*tc+td} {tr} {tr} {13.5*tc-tr} {16*tc})
veqa     eq         eqb  pulse({vdd} 0 {0.5*tc+td} {tr} {tr} {15.5*tc-tr} {16*tc})
veqb     eqb        0    pulse(0 {vdd} {t0+0.5*tc+td} {tr} {tr} {3.5*tc-tr} {16*tc})
vrst     rst        0    pulse({vdd} 0 {t0+3.5*tc+td} {tr} {tr} {10.5*tc-tr} {16*tc})
vrstn    rst_n      0    pulse(0 {vdd} {t0+3.5*tc+td} {tr} {tr} {10.5*tc-tr} {16*tc})
vsen     strobe_en  0    pulse(0 {vdd} {t0+4*tc+td} {tr} {tr} {10*tc-tr} {16*tc})

* ---------------------------------------------------------------- input bus
* INP - INN is set by the bottom plates, which move by the input times
* gain_in to make up for the division by the comparator's own input
* capacitance. A positive input lowers INN and a negative one lowers INP,
* so a 0.9 V overload of either sign moves a top plate down and never
* above VDD, as in the converter. A plate lifted above VDD would leak
* through its pMOS reset and shift the input for the rest of the
* conversion. Both buses are back at bn0 whenever the top plates are
* reset. The first run (search = 1) ramps the input slowly through the
* trip point. The second brings overloads of either sign, each followed
* by half a fine LSB of range 0 of the opposite sign about the trip point.
.param search  = 1
.param bn0     = 0.5
.param gain_in = 1.15
.param te      = 1n
.param vstart  = -488u
.param dv      = 16u
.param nconv   = 6
.param trip    = 0
.param vlsb    = 125u
.param v1 = 0.9          v2 = {trip-vlsb}   v3 = -0.9         v4  = {trip+vlsb}
.param v5 = 0.9          v6 = {trip-vlsb}   v7 = -0.9         v8  = {trip+vlsb}
.param v9 = 0.9          v10 = {trip-vlsb}
.param tstop = {t0 + (search > 0.5 ? (16*nconv-1.5)*tc : 14.5*tc)}

vramp    ramp    0  pwl(
+ {t0+4*tc}         {vstart}             {t0+14*tc}           {vstart+10*dv}
+ {t0+20*tc}        {vstart+10*dv}       {t0+30*tc}           {vstart+20*dv}
+ {t0+36*tc}        {vstart+20*dv}       {t0+46*tc}           {vstart+30*dv}
+ {t0+52*tc}        {vstart+30*dv}       {t0+62*tc}           {vstart+40*dv}
+ {t0+68*tc}        {vstart+40*dv}       {t0+78*tc}           {vstart+50*dv}
+ {t0+84*tc}        {vstart+50*dv}       {t0+94*tc}           {vstart+60*dv} )
vwindow  window  0  pulse(0 1 {t0+4*tc+td} {te} {te} {10*tc-te} {16*tc})
vsteps   steps   0  pwl(
+ 0              0
+ {t0+4*tc+td}      0                    {t0+4*tc+td+te}      {v1}
+ {t0+5*tc+td}      {v1}                 {t0+5*tc+td+te}      {v2}
+ {t0+6*tc+td}      {v2}                 {t0+6*tc+td+te}      {v3}
+ {t0+7*tc+td}      {v3}                 {t0+7*tc+td+te}      {v4}
+ {t0+8*tc+td}      {v4}                 {t0+8*tc+td+te}      {v5}
+ {t0+9*tc+td}      {v5}                 {t0+9*tc+td+te}      {v6}
+ {t0+10*tc+td}     {v6}                 {t0+10*tc+td+te}     {v7}
+ {t0+11*tc+td}     {v7}                 {t0+11*tc+td+te}     {v8}
+ {t0+12*tc+td}     {v8}                 {t0+12*tc+td+te}     {v9}
+ {t0+13*tc+td}     {v9}                 {t0+13*tc+td+te}     {v10}
+ {t0+14*tc+td}     {v10}                {t0+14*tc+td+te}     0 )
bbn  bnsrc  0  v = bn0 - gain_in*max(search*v(ramp)*v(window) + (1 - search)*v(steps), 0)
bbp  bpsrc  0  v = bn0 + gain_in*min(search*v(ramp)*v(window) + (1 - search)*v(steps), 0)

* Output on a 50 ps grid, max step 1 ns. The error control holds the
* edges: against a 50 ps limit the trip points and decisions at tt,
* ss_cold and ff_hot do not move, in a fifth of the time. A step of 20 ps
* or less lets two pulse breakpoints land 1e-23 s apart, which stops
* ngspice with "timestep too small".
.tran 50p {tstop} 0 1n

.control
set num_threads=1
save v(clk) v(dout) v(vdd)

* ---------------------------------------------------------------- trip point
* DOUT is read at the clock edge that ends each compare clock. The ramp
* rises by dv in each compare clock and stands still while the top plates
* are reset. The trip point lies between the inputs of the last 0 and the
* first 1 once the zeros are counted, so a stray decision moves it by one
* step only. The ramp starts half a step off the grid of dv, so a measured
* trip point is never exactly zero.
let tclk = 62.5n
let t0 = 2*tclk
let nconv = 6
let vstart = -488u
let dv = 16u
run
linearize
let step = 50p
let half = v(vdd)[0]/2
let ndecision = 10*nconv
let zeros = 0
let conversion = 0
while conversion lt nconv
  let clock = 4
  while clock lt 14
    let icapture = floor(((16*conversion + clock + 1)*tclk + t0)/step + 0.5)
    if v(dout)[icapture] lt half
      let zeros = zeros + 1
    end
    let clock = clock + 1
  end
  let conversion = conversion + 1
end

* The input of decision k, counted from 0, is vstart + (k + 0.5)*dv
let trip = vstart + zeros*dv
let trip_uv = trip*1e6
echo "zeros $&zeros of $&ndecision"

* ---------------------------------------------------------------- overload
* Only the half-LSB decisions are counted, and a decision that cannot be
* read counts as wrong. Without a crossing in the ramp neither figure is
* printed, so the run fails.
if (zeros gt 0) & (zeros lt ndecision)
  echo "trip_uv = $&trip_uv"
  alterparam trip = $&trip
  alterparam search = 0
  reset
  run
  linearize
  let tclk = 62.5n
  let t0 = 2*tclk
  let step = 50p
  compose expected values 1 0 0 1 1 0 0 1 1 0
  compose counted  values 0 1 0 1 0 1 0 1 0 1
  let half = v(vdd)[0]/2
  let checked = 0
  let right = 0
  let index = 0
  while index lt 10
    let icapture = floor(((index + 5)*tclk + t0)/step + 0.5)
    let decision = v(dout)[icapture] gt half
    let checked = checked + counted[index]
    let right = right + counted[index]*(decision eq expected[index])
    let index = index + 1
  end
  let errors = checked - right
  echo "errors = $&errors"
else
  echo "no trip point in the ramp"
end
.endc

.end
