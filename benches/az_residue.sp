Stage-1 offset left after one auto-zero, converter core as load
* ============================================================================
* az_residue.sp  Offset left by auto-zero after a full-scale code
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/sampler.spice
.include ../build/netlist/dacsw.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/ladder.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/comparator.spice

* ---------------------------------------------------------------- settings
.param vdd    = 1.8
.param vref   = 1.024
.param fclk   = 16e6
.param tc     = {1/fclk}
.param tlogic = 0.3n
.param tedge  = 0.2n
.param vin    = 0.112
.param vos    = 3m
.param vgain  = 0.3m
.param top13  = -14.4m
.param vr     = {0.6512*vdd}

* ---------------------------------------------------------------- method
* Three copies of the core share every source and every time step. Copy a
* has 3 mV in series with INP, copy b none, and copy c none until track,
* when 0.3 mV steps in after its auto-zero. The latch input (x3p - x3n)
* 0.3 ns before the clock-4 STROBE of copy a minus that of copy b is the
* residue times the gain, and copy c minus copy b is vgain times the same
* gain, so their ratio is the input-referred residue. Charge injection,
* recovery and the numerical error of each step are common to the copies
* and drop out, which leaves a resolution far below 0.1 % of 3 mV.
*
* Note that the residue holds more than the unsettled part of the store
* window: the part of the offset that stage 1 has not rebuilt by STROBE,
* and the pair's kickback onto the floating inputs in the compare, both
* make it negative.

* ---------------------------------------------------------------- core
* Sampler, bit switches, CDAC, ladder, bias and comparator wired as in the
* converter, with INP = TOPD + the imposed source. Wire loads as in the
* top level.
.subckt core vdd vin_src vref_src clk_src track az eq sen lon sel3 sel2 sel1 sel0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 vos0=0 vos1=0
rsrc   vin_src   vin    1k
rref   vref_src  vref   1
rclk   clk_src   clk    50
xsmp   vin  vb  top  topd  vref  track  az  vdd  0  sampler
xsw8   vb  bp8  b8  vdd  0  dacsw  m=16
xsw7   vb  bp7  b7  vdd  0  dacsw  m=8
xsw6   vb  bp6  b6  vdd  0  dacsw  m=4
xsw5   vb  bp5  b5  vdd  0  dacsw  m=2
xsw4   vb  bp4  b4  vdd  0  dacsw  m=1
xsw3   vb  bp3  b3  vdd  0  dacsw  m=1
xsw2   vb  bp2  b2  vdd  0  dacsw  m=1
xsw1   vb  bp1  b1  vdd  0  dacsw  m=1
xsw0   vb  bp0  b0  vdd  0  dacsw  m=1
xcdac  top  topd  bp8  bp7  bp6  bp5  bp4  bp3  bp2  bp1  bp0  0  cdac
xlad   vref  vb  sel3  sel2  sel1  sel0  lon  vdd  0  ladder
xbias  vref  nb  vdd  0  bias
vimp   inp  topd  pwl(0 {vos0} {tgain} {vos0} {tgain+tedge} {vos1})
xcmp   inp  top  nb  az  eq  sen  clk  dout  vdd  0  comparator
cwtop   top   0  45f
cwtopd  topd  0  45f
cwvb    vb    0  50f
cwdout  dout  0  5f
cwbp8   bp8   0  5f
cwbp7   bp7   0  5f
cwbp6   bp6   0  5f
cwbp5   bp5   0  5f
cwbp4   bp4   0  5f
cwbp3   bp3   0  5f
cwbp2   bp2   0  5f
cwbp1   bp1   0  5f
cwbp0   bp0   0  5f
.ends

* ---------------------------------------------------------------- schedule
* t = 0 is the rising edge of clock 13, and clock n of the next conversion
* starts at cn. Logic outputs change tlogic after their clock edge.
.param c14   = {tc}
.param c0    = {3*tc}
.param c1    = {4*tc}
.param c3    = {6*tc}
.param c4    = {7*tc}
.param tgain = {c1+tlogic}
.param tread = {c4+tc/2-0.3n}
.param a0    = {c14+tlogic}
.param a1    = {c14+tlogic+tedge}
.param e0    = {c14+tc/2+tlogic}
.param e1    = {c14+tc/2+tlogic+tedge}
.param z0    = {c0+tc/2+tlogic}
.param z1    = {c0+tc/2+tlogic+tedge}
.param k0    = {c1+tlogic}
.param k1    = {c1+tlogic+tedge}
.param s0    = {c1+2.5*tc+tlogic}
.param s1    = {c1+2.5*tc+tlogic+tedge}
.param l0    = {c3+tlogic}
.param l1    = {c3+tlogic+tedge}
.param f0    = {c4+tlogic}
.param f1    = {c4+tlogic+tedge}

* ---------------------------------------------------------------- sources
vvdd   vdd    0  {vdd}
vvref  vref   0  {vref}
vvin   vin    0  {vin}
vclk   clk    0  pulse({vdd} 0 {tc/2} {tedge} {tedge} {tc/2-tedge} {tc})

* Values for the control block
vpfclk  pfclk   0  {fclk}
vpvos   pvos    0  {vos}
vpgain  pgain   0  {vgain}
vplog   plogic  0  {tlogic}

* AZ from clock 14 to the falling edge of clock 0. EQ over the high half of
* clock 14, then from the falling edge of clock 0 to clock 4. TRACK from
* clock 1 to the falling edge of clock 3.
vaz    az     0  pwl(0 0 {a0} 0 {a1} {vdd} {z0} {vdd} {z1} 0)
veq    eq     0  pwl(0 0 {a0} 0 {a1} {vdd} {e0} {vdd} {e1} 0 {z0} 0 {z1} {vdd} {f0} {vdd} {f1} 0)
vtrack track  0  pwl(0 0 {k0} 0 {k1} {vdd} {s0} {vdd} {s1} 0)
vsen   sen    0  pwl(0 {vdd} {a0} {vdd} {a1} 0 {f0} 0 {f1} {vdd})

* The ladder on until clock 14 and again from clock 3. The VREF tap until
* clock 14, nothing in auto-zero and track, the 128 mV tap for the first
* compare
vlon   lon    0  pwl(0 {vdd} {a0} {vdd} {a1} 0 {l0} 0 {l1} {vdd})
vsel3  sel3   0  pwl(0 {vdd} {a0} {vdd} {a1} 0)
vsel1  sel1   0  pwl(0 0 {f0} 0 {f1} {vdd})
vsel0  sel0   0  0

* Code 252 (BIT8 to BIT3 high), every bit low from clock 14, all ones in
* track, and 1110 0000 0 for the first compare
vbhi   bhi    0  pwl(0 {vdd} {a0} {vdd} {a1} 0 {k0} 0 {k1} {vdd})
vbmid  bmid   0  pwl(0 {vdd} {a0} {vdd} {a1} 0 {k0} 0 {k1} {vdd} {f0} {vdd} {f1} 0)
vblo   blo    0  pwl(0 0 {k0} 0 {k1} {vdd} {f0} {vdd} {f1} 0)

xa  vdd vin vref clk track az eq sen lon sel3 sel0 sel1 sel0
+   bhi bhi bhi bmid bmid bmid blo blo blo  core  vos0={vos} vos1={vos}
xb  vdd vin vref clk track az eq sen lon sel3 sel0 sel1 sel0
+   bhi bhi bhi bmid bmid bmid blo blo blo  core  vos0=0 vos1=0
xc  vdd vin vref clk track az eq sen lon sel3 sel0 sel1 sel0
+   bhi bhi bhi bmid bmid bmid blo blo blo  core  vos0=0 vos1={vgain}

* ---------------------------------------------------------------- state at clock 13
* The run starts in clock 13 of a conversion of a full-scale input that
* ended at code 252 on the VREF tap: TOP sits 14.4 mV below VCM, so stage 2
* is overloaded, and the stored nodes hold VR from the last auto-zero.
* These nodes float, so they are set for the operating point and released.
.ic v(xa.top)={vref+top13} v(xa.topd)={vref}
+   v(xb.top)={vref+top13} v(xb.topd)={vref}
+   v(xc.top)={vref+top13} v(xc.topd)={vref}
.ic v(xa.xcmp.x2p)={vr} v(xa.xcmp.x2n)={vr} v(xa.xcmp.x3p)={vr} v(xa.xcmp.x3n)={vr}
.ic v(xb.xcmp.x2p)={vr} v(xb.xcmp.x2n)={vr} v(xb.xcmp.x3p)={vr} v(xb.xcmp.x3n)={vr}
.ic v(xc.xcmp.x2p)={vr} v(xc.xcmp.x2n)={vr} v(xc.xcmp.x3p)={vr} v(xc.xcmp.x3n)={vr}

* ---------------------------------------------------------------- run
* Max step 1 ns: against 0.2 ns the residue at ss_cold moves from 0.473 %
* to 0.463 % of 3 mV, in 60 % of the time.
.option reltol=1e-4 noinit
.tran 0.1n {tread+0.5n} 0 1n

.control
set num_threads=1
save v(xa.xcmp.x3p) v(xa.xcmp.x3n) v(xb.xcmp.x3p) v(xb.xcmp.x3n)
+ v(xc.xcmp.x3p) v(xc.xcmp.x3n) v(xa.xcmp.o1p) v(xa.xcmp.o1n)
+ v(xb.xcmp.o1p) v(xb.xcmp.o1n) v(pfclk) v(pvos) v(pgain) v(plogic)
run

* ---------------------------------------------------------------- residue
let tc = 1/v(pfclk)[0]
let tread = 7.5*tc - 0.3n
meas tran xap find v(xa.xcmp.x3p) at=$&tread
meas tran xan find v(xa.xcmp.x3n) at=$&tread
meas tran xbp find v(xb.xcmp.x3p) at=$&tread
meas tran xbn find v(xb.xcmp.x3n) at=$&tread
meas tran xcp find v(xc.xcmp.x3p) at=$&tread
meas tran xcn find v(xc.xcmp.x3n) at=$&tread
let shift = (xap - xan) - (xbp - xbn)
let step = (xcp - xcn) - (xbp - xbn)
let gain = step/v(pgain)[0]
let residue_signed_pct = 100*shift/(gain*v(pvos)[0])
let residue_pct = abs(residue_signed_pct)

* ---------------------------------------------------------------- stage-1 time constant
* Stage 1 of copy a against copy b at three equally spaced times of the
* store window W, which runs from EQ falling to AZ falling
let window = 2*tc
let t1 = 1.5*tc + v(plogic)[0] + 0.1*window
let t2 = t1 + 0.35*window
let t3 = t2 + 0.35*window
let o1_shift = v(xa.xcmp.o1p) - v(xa.xcmp.o1n) - v(xb.xcmp.o1p) + v(xb.xcmp.o1n)
meas tran oa1 find o1_shift at=$&t1
meas tran oa2 find o1_shift at=$&t2
meas tran oa3 find o1_shift at=$&t3
let tau1 = 0.35*window/ln((oa2 - oa1)/(oa3 - oa2))
let tau1_ns = 1e9*tau1
let store_taus = window/tau1

echo "gain = $&gain"
echo "tau1_ns = $&tau1_ns"
echo "store_taus = $&store_taus"
echo "residue_signed_pct = $&residue_signed_pct"
echo "residue_pct = $&residue_pct"
.endc

.end
