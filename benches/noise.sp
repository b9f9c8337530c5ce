Comparator noise testbench
* ============================================================================
* noise.sp  Comparator output noise and preamplifier gain at STROBE
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/cdac.spice

.param vdd   = 1.8
.param vref  = 1.024
.param fclk  = 16e6
.param tc    = {1/fclk}
.param td    = 0.5n
.param tr    = 0.2n
.param vstep = 0.5m

* ngspice runs .noise with the Sparse solver only, not with the KLU solver
* that the configuration selects
.options sparse

* Values for the noise sums: the wire load on each input and the sides of
* the cell's C1 and C2. The sampled capacitance is the CDAC's own at the
* corner plus the wire.
.param cwire   = 100f
.param c1_side = 31.5
.param c2_side = 12.1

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

* CDAC stand-in and top-plate reset, as in the block testbench
xcdp   inp  0   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
xcdn   inn  bn  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16
cwinp  inp  0   100f
cwinn  inn  0   100f
rbn    bn   bnsrc  500
xtpn   inp  track    vref  0    sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpp   inp  track_n  vref  vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnn   inn  track    vref  0    sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnp   inn  track_n  vref  vdd  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- amplify-phase hold
* Noiseless 1 Gohm resistors hold the floating inputs at VREF and the stored
* nodes at the reset level, so the operating point is that of the amplify
* phase. With the capacitors beside them their corners sit below 1 kHz, far
* under the band, and noisy=0 keeps them out of the sum.
rhinp  inp       vref      1G  noisy=0
rhinn  inn       vref      1G  noisy=0
rhx2p  xcmp.x2p  xcmp.vr   1G  noisy=0
rhx2n  xcmp.x2n  xcmp.vr   1G  noisy=0
rhx3p  xcmp.x3p  xcmp.vr   1G  noisy=0
rhx3n  xcmp.x3n  xcmp.vr   1G  noisy=0

* Reference capacitors give the corner's C1, C2 and CDAC top plate, and
* sources carry the values above into the control block
xcdref  ctref  ctdref  0 0 0 0 0 0 0 0 0  0  cdac
vctref  ctref  0  dc 0 ac 1
vctdref ctdref 0  dc 0
xc1ref  c1ref  0  sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
xc2ref  c2ref  0  sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
vc1ref  c1ref  0  dc 0 ac 1
vc2ref  c2ref  0  dc 0 ac 1
vcwire  par_cwire  0  {cwire*1e12}

* ---------------------------------------------------------------- stage-1 pair replica
* One unit of the stage-1 pair held at the pair's own gate, source and
* drain voltages. Its channel noise against the thermal noise of the
* 100 ohm drain resistor gives gamma = Sid/(4kT gm) at the corner without
* the temperature, because both currents see the same impedance.
ereg    repg   0  inp      0  1
eres    reps   0  xcmp.s1  0  1
ered    repr   0  xcmp.o1n 0  1
vrepg   repgi  repg  dc 0 ac 0
xrep    repd  repgi  reps  0  sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rrep    repd  repr  100

* ---------------------------------------------------------------- timing
* The DC values put .noise in a compare clock's high half: STROBE_EN and
* CLK high, so that STROBE, AZ and the equalizer are off. Everything is low
* at t = 0 of the transient. AZ and TRACK are high from the start to the
* sampling instant, and EQ for the first half clock and again from the end
* of AZ to clock 4, as the control drives them. Clock 4 compares zero,
* clock 5 a positive and clock 6 a negative step, each settled from the
* equalized state as in a conversion.
vclk     clk        0  dc {vdd} pulse(0 {vdd} 0 {tr} {tr} {tc/2-tr} {tc})
vaz      az         0  pulse(0 {vdd} 0.1n {tr} {tr} {3.5*tc+td-0.1n-tr} {16*tc})
vtrack   track      0  pulse(0 {vdd} 0.1n {tr} {tr} {3.5*tc+td-0.1n-tr} {16*tc})
vtrackn  track_n    0  pulse({vdd} 0 0.1n {tr} {tr} {3.5*tc+td-0.1n-tr} {16*tc})
veq      eq         0  pwl(0 0 0.1n 0 {0.1n+tr} {vdd} {tc/2+td} {vdd} {tc/2+td+tr} 0
+                          {3.5*tc+td} 0 {3.5*tc+td+tr} {vdd} {4*tc+td} {vdd} {4*tc+td+tr} 0)
vsen     strobe_en  0  dc {vdd} pulse(0 {vdd} {4*tc+td} {tr} {tr} {10*tc-tr} {16*tc})
vbn      bnsrc      0  dc 0.5 ac 1 pwl(
+ 0              0.5
+ {5*tc+td}      0.5             {5*tc+td+1n}   {0.5-vstep}
+ {6*tc+td}      {0.5-vstep}     {6*tc+td+1n}   {0.5+vstep} )

.control
set num_threads=1

* ---------------------------------------------------------------- output noise
noise v(xcmp.x3p,xcmp.x3n) vbn dec 50 10k 1G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum

* ---------------------------------------------------------------- stage-1 excess noise factor
noise v(repd) vrepg lin 1 1meg 1meg 1
setplot noise3
let ratio = v(onoise.m.xrep.msky130_fd_pr__nfet_01v8.id)^2/v(onoise_rrep_thermal)^2

* ---------------------------------------------------------------- values
op
let stop = 7/v(fclk)
set stop = "$&stop"
let gamma = noise3.ratio/(100*@m.xrep.msky130_fd_pr__nfet_01v8[gm])
let cwire = v(par_cwire)*1e-12
set cwire = "$&cwire"
echo "gamma $&gamma" > noise_values.txt
echo "gamma = $&gamma"

ac lin 1 1e6 1e6
let ctop = mag(i(vctref))/(2*pi*1e6) + $cwire
let ctop_pf = ctop*1e12
echo "ctop $&ctop" >> noise_values.txt
echo "ctop_pf = $&ctop_pf"
let c1 = mag(i(vc1ref))/(2*pi*1e6)
let c2 = mag(i(vc2ref))/(2*pi*1e6)
let c1_pf = c1*1e12
let c2_pf = c2*1e12
echo "c1 $&c1" >> noise_values.txt
echo "c2 $&c2" >> noise_values.txt
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

* ---------------------------------------------------------------- gain at STROBE
* The 50 ps step also keeps ngspice from stopping with "timestep too small",
* which a finer step causes when two pulse breakpoints land 1e-23 s apart.
tran 50p $stop
linearize
let step = 50p
let tclk = 1/v(fclk)[0]
let vd_in = v(inp) - v(inn)
let vd_o1 = v(xcmp.o1p) - v(xcmp.o1n)
let vd_x2 = v(xcmp.x2p) - v(xcmp.x2n)
let vd_o2 = v(xcmp.o2p) - v(xcmp.o2n)
let vd_x3 = v(xcmp.x3p) - v(xcmp.x3n)
let izero = floor((4.5*tclk - 0.3n)/step + 0.5)
let iplus = floor((5.5*tclk - 0.3n)/step + 0.5)
let iminus = floor((6.5*tclk - 0.3n)/step + 0.5)
let gain_plus = (vd_x3[iplus] - vd_x3[izero])/(vd_in[iplus] - vd_in[izero])
let gain_minus = (vd_x3[iminus] - vd_x3[izero])/(vd_in[iminus] - vd_in[izero])
let a1 = (vd_o1[iplus] - vd_o1[izero])/(vd_in[iplus] - vd_in[izero])
let a2 = (vd_o2[iplus] - vd_o2[izero])/(vd_x2[iplus] - vd_x2[izero])
echo "gain_plus $&gain_plus" >> noise_values.txt
echo "gain_minus $&gain_minus" >> noise_values.txt
echo "a1 $&a1" >> noise_values.txt
echo "a2 $&a2" >> noise_values.txt
echo "gain_plus = $&gain_plus"
echo "gain_minus = $&gain_minus"
echo "a1 = $&a1"
echo "a2 = $&a2"
.endc

.end
