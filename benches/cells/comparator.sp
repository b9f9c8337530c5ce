Comparator block testbench
* ============================================================================
* comparator.sp  Decisions, strobes, gains and recovery over two conversions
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
vfclk  fclk  0  {fclk}

* Tail reference
xbias  vref  nb  vdd  0  bias
cwnb   nb    0  20f

* ---------------------------------------------------------------- comparator
xcmp   inp  inn  nb  az  eq  strobe_en  clk  dout  vdd  0  comparator
cwout  dout  0  5f

* CDAC stand-in: TOPD (INP) has its bottom plates on VSS, TOP (INN) on the
* driven bus bn
xcdp   inp  0   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xcdn   inn  bn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
cwinp  inp  0   100f
cwinn  inn  0   100f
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

* ---------------------------------------------------------------- compare sequence
* Input INP - INN of each compare clock, clocks 4 to 13 of each conversion.
* The bottom plates of INN move by the input times gain_in, which makes up
* for the division by the comparator's own input capacitance.
.param bn0     = 0.5
.param gain_in = 1.15
.param v1  = 1m    v2  = -1m   v3  = 0.3m  v4  = -0.3m v5  = 0.9
.param v6  = -1m   v7  = -0.29 v8  = 1m    v9  = -0.3m v10 = 0.3m
.param v11 = 0.9   v12 = -1m   v13 = 0.3m  v14 = -0.3m v15 = -0.29
.param v16 = 1m    v17 = -1m   v18 = 1m    v19 = -0.3m v20 = 0.3m
.param te  = 1n
vbn  bnsrc  0  pwl(
+ 0              {bn0}
+ {t0+4*tc+td}      {bn0}                {t0+4*tc+td+te}      {bn0-gain_in*v1}
+ {t0+5*tc+td}      {bn0-gain_in*v1}     {t0+5*tc+td+te}      {bn0-gain_in*v2}
+ {t0+6*tc+td}      {bn0-gain_in*v2}     {t0+6*tc+td+te}      {bn0-gain_in*v3}
+ {t0+7*tc+td}      {bn0-gain_in*v3}     {t0+7*tc+td+te}      {bn0-gain_in*v4}
+ {t0+8*tc+td}      {bn0-gain_in*v4}     {t0+8*tc+td+te}      {bn0-gain_in*v5}
+ {t0+9*tc+td}      {bn0-gain_in*v5}     {t0+9*tc+td+te}      {bn0-gain_in*v6}
+ {t0+10*tc+td}     {bn0-gain_in*v6}     {t0+10*tc+td+te}     {bn0-gain_in*v7}
+ {t0+11*tc+td}     {bn0-gain_in*v7}     {t0+11*tc+td+te}     {bn0-gain_in*v8}
+ {t0+12*tc+td}     {bn0-gain_in*v8}     {t0+12*tc+td+te}     {bn0-gain_in*v9}
+ {t0+13*tc+td}     {bn0-gain_in*v9}     {t0+13*tc+td+te}     {bn0-gain_in*v10}
+ {t0+14*tc+td}     {bn0-gain_in*v10}    {t0+14*tc+td+te}     {bn0}
+ {t0+20*tc+td}     {bn0}                {t0+20*tc+td+te}     {bn0-gain_in*v11}
+ {t0+21*tc+td}     {bn0-gain_in*v11}    {t0+21*tc+td+te}     {bn0-gain_in*v12}
+ {t0+22*tc+td}     {bn0-gain_in*v12}    {t0+22*tc+td+te}     {bn0-gain_in*v13}
+ {t0+23*tc+td}     {bn0-gain_in*v13}    {t0+23*tc+td+te}     {bn0-gain_in*v14}
+ {t0+24*tc+td}     {bn0-gain_in*v14}    {t0+24*tc+td+te}     {bn0-gain_in*v15}
+ {t0+25*tc+td}     {bn0-gain_in*v15}    {t0+25*tc+td+te}     {bn0-gain_in*v16}
+ {t0+26*tc+td}     {bn0-gain_in*v16}    {t0+26*tc+td+te}     {bn0-gain_in*v17}
+ {t0+27*tc+td}     {bn0-gain_in*v17}    {t0+27*tc+td+te}     {bn0-gain_in*v18}
+ {t0+28*tc+td}     {bn0-gain_in*v18}    {t0+28*tc+td+te}     {bn0-gain_in*v19}
+ {t0+29*tc+td}     {bn0-gain_in*v19}    {t0+29*tc+td+te}     {bn0-gain_in*v20}
+ {t0+31*tc+td}     {bn0-gain_in*v20}    {t0+31*tc+td+te}     {bn0} )

* A step of 20 ps or less lets two pulse breakpoints land 1e-23 s apart,
* which stops ngspice with "timestep too small".
.tran 50p {t0+30.5*tc}

.control
set num_threads=1
save v(clk) v(dout) v(inp) v(inn) v(vdd) v(fclk) i(vvdd)
+ v(xcmp.strobe) v(xcmp.lp) v(xcmp.ln)
+ v(xcmp.o1p) v(xcmp.o1n) v(xcmp.x2p) v(xcmp.x2n) v(xcmp.o2p) v(xcmp.o2n)
run
linearize

* ---------------------------------------------------------------- samples
* Waveforms are read at sample indices on the 50 ps grid of linearize.
let step = 50p
let tclk = 1/v(fclk)[0]
let t0 = 2*tclk
let half = v(vdd)[0]/2
let vd_in = v(inp) - v(inn)
let vd_o1 = v(xcmp.o1p) - v(xcmp.o1n)
let vd_x2 = v(xcmp.x2p) - v(xcmp.x2n)
let vd_o2 = v(xcmp.o2p) - v(xcmp.o2n)
let window = floor(20n/step)

* ---------------------------------------------------------------- expected decisions
compose expected values 1 0 1 0 1 0 0 1 0 1  1 0 1 0 0 1 0 1 0 1
compose clock    values 4 5 6 7 8 9 10 11 12 13  20 21 22 23 24 25 26 27 28 29

* ---------------------------------------------------------------- decisions
* A decision is wrong when DOUT at the capturing edge, or the latch outputs
* 1 ns before it, disagree with the sign of the input. Where DOUT must
* toggle, the delay runs from STROBE to DOUT, each crossing interpolated
* between the two samples around it. Both must cross within 20 ns of the
* falling clock edge; DOUT follows STROBE by about 3 ns at tt and 1.7 V
* on a 1 mV input, so a shorter window reads past the edge.
let errors = 0
let tdec = 0
let unresolved = 0
let vsmall = 1
let index = 0
let previous = -1
while index lt 20
  let ibefore = floor(((clock[index] + 0.5)*tclk + t0 - 0.3n)/step + 0.5)
  let icapture = floor(((clock[index] + 1)*tclk + t0)/step + 0.5)
  let ilatch = icapture - floor(1n/step)
  let decision = v(dout)[icapture] gt half
  let latched = (v(xcmp.lp)[ilatch] lt half) & (v(xcmp.ln)[ilatch] gt half)
  let other = (v(xcmp.ln)[ilatch] lt half) & (v(xcmp.lp)[ilatch] gt half)
  if (decision ne expected[index]) | (latched ne expected[index]) | (other eq expected[index])
    let errors = errors + 1
  end
  if abs(vd_in[ibefore]) lt vsmall
    let vsmall = abs(vd_in[ibefore])
  end
  if (previous ge 0) & (expected[index] ne previous)
    let ilast = ibefore + window
    let strobe_part = v(xcmp.strobe)[$&ibefore,$&ilast]
    let dout_part = v(dout)[$&ibefore,$&ilast]
    let istr = floor(ibefore + mean(strobe_part lt half)*length(strobe_part) - 0.5)
    if expected[index] gt 0.5
      let iout = floor(ibefore + mean(dout_part lt half)*length(dout_part) - 0.5)
    else
      let iout = floor(ibefore + mean(dout_part gt half)*length(dout_part) - 0.5)
    end
    if (istr ge ilast - 1) | (iout ge ilast - 1)
      let unresolved = unresolved + 1
    end
    let tstr = (istr + (half - v(xcmp.strobe)[istr])/(v(xcmp.strobe)[istr+1] - v(xcmp.strobe)[istr]))*step
    let tout = (iout + (half - v(dout)[iout])/(v(dout)[iout+1] - v(dout)[iout]))*step
    if tout - tstr gt tdec
      let tdec = tout - tstr
    end
  end
  let previous = expected[index]
  let index = index + 1
end

* ---------------------------------------------------------------- strobes
let strobe_on = v(xcmp.strobe) gt half
let clock_on = v(clk) gt half
let points = length(strobe_on)
let rising = strobe_on[1,points-1] - strobe_on[0,points-2]
let starts = rising gt 0.5
let strobes = mean(starts)*length(starts)
let strobes_high = mean(starts*clock_on[1,points-1])*length(starts)

* ---------------------------------------------------------------- stage gains
let iplus = floor((4.5*tclk + t0 - 0.3n)/step + 0.5)
let iminus = floor((5.5*tclk + t0 - 0.3n)/step + 0.5)
let a1 = (vd_o1[iplus] - vd_o1[iminus])/(vd_in[iplus] - vd_in[iminus])
let a2 = (vd_o2[iplus] - vd_o2[iminus])/(vd_x2[iplus] - vd_x2[iminus])

* ---------------------------------------------------------------- preamplifier current
* Mean VDD current in the high half of clock 2, with the latch in reset
let ifrom = floor((2*tclk + t0 + 5n)/step)
let ito = floor((2.5*tclk + t0 - 2n)/step)
let ivdd = mean(i(vvdd)[$&ifrom,$&ito])

* ---------------------------------------------------------------- figures
let ipre_ua = -ivdd*1e6
let tdec_ns = tdec*1e9
let vsmall_uv = vsmall*1e6
echo "errors = $&errors"
echo "strobes = $&strobes"
echo "strobes_high = $&strobes_high"
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "ipre_ua = $&ipre_ua"
if unresolved gt 0
  echo "no tdec_ns: $&unresolved toggles without both crossings in the window"
else
  echo "tdec_ns = $&tdec_ns"
end
echo "vsmall_uv = $&vsmall_uv"
.endc

.end
