Comparator decisions of half an LSB right after a full overload
* ============================================================================
* overload.sp  Half-LSB decisions right after a 0.9 V overload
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
xcmp   inp  inn  nb  az  strobe_en  clk  dout  vdd  0  comparator
cwout  dout  0  5f

* CDAC stand-in: INP has its bottom plates on VSS, INN on the driven bus bn
xcdp   inp  0   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xcdn   inn  bn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
cwinp  inp  0   100f
cwinn  inn  0   100f
rbn    bn   bnsrc  500

* Top-plate reset stand-in
xtpn   inp  track    vref  0    sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpp   inp  track_n  vref  vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnn   inn  track    vref  0    sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnp   inn  track_n  vref  vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- conversion timing
* AZ and TRACK start high so that the operating point holds the stored
* nodes at their reset level.
vclk     clk        0  pulse(0 {vdd} 0 {tr} {tr} {tc/2-tr} {tc})
vaz      az         0  pulse({vdd} 0 {3.5*tc+td} {tr} {tr} {12.5*tc-tr} {16*tc})
vtrack   track      0  pulse({vdd} 0 {3.5*tc+td} {tr} {tr} {12.5*tc-tr} {16*tc})
vtrackn  track_n    0  pulse(0 {vdd} {3.5*tc+td} {tr} {tr} {12.5*tc-tr} {16*tc})
vsen     strobe_en  0  pulse(0 {vdd} {4*tc+td} {tr} {tr} {10*tc-tr} {16*tc})

* ---------------------------------------------------------------- compare sequence
* INP - INN in compare clocks 4 to 13: overloads of either sign, each
* followed by half a fine LSB of range 0 of the opposite sign. The bottom
* plates of INN move by the input times gain_in, which makes up for the
* division by the comparator's own input capacitance.
.param bn0     = 0.5
.param gain_in = 1.15
.param vlsb    = 125u
.param v1 = 0.9   v2 = {-vlsb}  v3 = -0.9  v4  = {vlsb}   v5  = 0.9
.param v6 = {-vlsb}  v7 = -0.9  v8 = {vlsb}  v9 = 0.9     v10 = {-vlsb}
.param te  = 1n
vbn  bnsrc  0  pwl(
+ 0              {bn0}
+ {4*tc+td}      {bn0}                {4*tc+td+te}     {bn0-gain_in*v1}
+ {5*tc+td}      {bn0-gain_in*v1}     {5*tc+td+te}     {bn0-gain_in*v2}
+ {6*tc+td}      {bn0-gain_in*v2}     {6*tc+td+te}     {bn0-gain_in*v3}
+ {7*tc+td}      {bn0-gain_in*v3}     {7*tc+td+te}     {bn0-gain_in*v4}
+ {8*tc+td}      {bn0-gain_in*v4}     {8*tc+td+te}     {bn0-gain_in*v5}
+ {9*tc+td}      {bn0-gain_in*v5}     {9*tc+td+te}     {bn0-gain_in*v6}
+ {10*tc+td}     {bn0-gain_in*v6}     {10*tc+td+te}    {bn0-gain_in*v7}
+ {11*tc+td}     {bn0-gain_in*v7}     {11*tc+td+te}    {bn0-gain_in*v8}
+ {12*tc+td}     {bn0-gain_in*v8}     {12*tc+td+te}    {bn0-gain_in*v9}
+ {13*tc+td}     {bn0-gain_in*v9}     {13*tc+td+te}    {bn0-gain_in*v10}
+ {15*tc+td}     {bn0-gain_in*v10}    {15*tc+td+te}    {bn0} )

* A step of 20 ps or less lets two pulse breakpoints land 1e-23 s apart,
* which stops ngspice with "timestep too small".
.tran 50p {14.5*tc}

.control
set num_threads=1
save v(clk) v(dout) v(vdd)
run
linearize

* ---------------------------------------------------------------- decisions
* DOUT is read at the clock edge that ends each compare clock. Only the
* half-LSB decisions are counted.
let step = 50p
let tclk = 62.5n
let half = v(vdd)[0]/2
compose expected values 1 0 0 1 1 0 0 1 1 0
compose counted  values 0 1 0 1 0 1 0 1 0 1
let errors = 0
let index = 0
while index lt 10
  let icapture = floor((index + 5)*tclk/step + 0.5)
  let decision = v(dout)[icapture] gt half
  if (counted[index] gt 0.5) & (decision ne expected[index])
    let errors = errors + 1
  end
  let index = index + 1
end
echo "errors = $&errors"
.endc

.end
