Ladder and bias block testbench
* ============================================================================
* ladder.sp  Tap values, VB settling, off leakage and bias current
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/ladder.spice
.include ../../build/netlist/bias.spice

.param vdd  = 1.8
.param vref = 1.024
.param fclk = 16e6
.param tclk = {1/fclk}
.param vin  = 0
.option num_threads=1

* ---------------------------------------------------------------- supplies
Vdd   VDD   0  {vdd}
Vref  VREF  0  {vref}
Vlad  VREF  VREF_LAD   0
Vbias VREF  VREF_BIAS  0
Vper  PER   0  {tclk}

* ---------------------------------------------------------------- devices under test
Xlad  VREF_LAD VB SEL3 SEL2 SEL1 SEL0 VDD 0 ladder
Xbias VREF_BIAS NB VDD 0 bias

* ---------------------------------------------------------------- wire loads
Cvb    VB         0  50f
Ct64   xlad.t64   0  10f
Ct128  xlad.t128  0  10f
Ct256  xlad.t256  0  10f
Cnb    NB         0  20f

* ---------------------------------------------------------------- tap selects
* One-hot SEL from clock 4: 128, 64, 64, 128, 128, 256, 256, then VREF until
* clock 15. Every edge sits on a rising clock edge.
Vsel0 SEL0 0 PWL(0 0 {5*tclk} 0 {5*tclk+0.2n} {vdd} {7*tclk} {vdd} {7*tclk+0.2n} 0)
Vsel1 SEL1 0 PWL(0 0 {4*tclk} 0 {4*tclk+0.2n} {vdd} {5*tclk} {vdd} {5*tclk+0.2n} 0
+                {7*tclk} 0 {7*tclk+0.2n} {vdd} {9*tclk} {vdd} {9*tclk+0.2n} 0)
Vsel2 SEL2 0 PWL(0 0 {9*tclk} 0 {9*tclk+0.2n} {vdd} {11*tclk} {vdd} {11*tclk+0.2n} 0)
Vsel3 SEL3 0 PWL(0 0 {11*tclk} 0 {11*tclk+0.2n} {vdd} {15*tclk} {vdd} {15*tclk+0.2n} 0)

* ---------------------------------------------------------------- DAC stand-in
* 48 Cu of MIM on a bit switch. BIT drops in the low half of clocks 5, 7, 9
* and 11, so the plate comes back from VSS at the next rising edge.
XCdac  PLATE 0 sky130_fd_pr__cap_mim_m3_1 W=19.6 L=19.6 MF=1 m=1
XMbn   VB BIT  PLATE 0   sky130_fd_pr__nfet_01v8     L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMbp   VB BITB PLATE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 m=1
XMbg   PLATE BITB 0 0     sky130_fd_pr__nfet_01v8     L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=1
Vbit  BIT  0 PWL(0 {vdd}
+  {5.75*tclk} {vdd}  {5.75*tclk+0.2n} 0  {6*tclk} 0  {6*tclk+0.2n} {vdd}
+  {7.75*tclk} {vdd}  {7.75*tclk+0.2n} 0  {8*tclk} 0  {8*tclk+0.2n} {vdd}
+  {9.75*tclk} {vdd}  {9.75*tclk+0.2n} 0 {10*tclk} 0 {10*tclk+0.2n} {vdd}
+ {11.75*tclk} {vdd} {11.75*tclk+0.2n} 0 {12*tclk} 0 {12*tclk+0.2n} {vdd})
Vbitb BITB 0 PWL(0 0
+  {5.75*tclk} 0  {5.75*tclk+0.2n} {vdd}  {6*tclk} {vdd}  {6*tclk+0.2n} 0
+  {7.75*tclk} 0  {7.75*tclk+0.2n} {vdd}  {8*tclk} {vdd}  {8*tclk+0.2n} 0
+  {9.75*tclk} 0  {9.75*tclk+0.2n} {vdd} {10*tclk} {vdd} {10*tclk+0.2n} 0
+ {11.75*tclk} 0 {11.75*tclk+0.2n} {vdd} {12*tclk} {vdd} {12*tclk+0.2n} 0)

* ---------------------------------------------------------------- sampler stand-in
* VIN through 1 kohm and a gate that opens at the falling edge of clock 3
Vin    VIN  0  {vin}
Rin    VIN  VIN_R  1k
XMtn   VB VTRACK  VIN_R 0   sky130_fd_pr__nfet_01v8     L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=1
XMtp   VB VTRACKB VIN_R VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
Vtrk   VTRACK  0 PWL(0 {vdd} {3.5*tclk} {vdd} {3.5*tclk+0.2n} 0)
Vtrkb  VTRACKB 0 PWL(0 0 {3.5*tclk} 0 {3.5*tclk+0.2n} {vdd})

* ---------------------------------------------------------------- DAC load
* A second ladder drives a DAC of 256 Cu through fast plate switches for a
* 113 mV input: clock 4 on 128 mV with 224 units, clock 5 on 256 mV, then
* 128, 64 and 96 units. Clock 6 is the hardest trial. The tap must supply
* 48 Cu times its voltage as the top plate falls, into 64 Cu seen from VB.
.subckt plate_switch PLATE BIT BITB VB VDD
XMn  VB BIT  PLATE 0   sky130_fd_pr__nfet_01v8     L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMp  VB BITB PLATE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 m=1
XMg  PLATE BITB 0 0    sky130_fd_pr__nfet_01v8     L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
.ends

Xlad2  VREF VB2 0 SEL2D SEL1D 0 VDD 0 ladder
Cvb2   VB2  0  50f
Ct128d xlad2.t128 0 10f
Ct256d xlad2.t256 0 10f
Ctop   TOP  0  100f
XCa    TOP PA sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=128 m=128
XCb    TOP PB sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=64  m=64
XCc    TOP PC sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=32  m=32
XCr    TOP PR sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=32  m=32
XSa    PA BA BAB VB2 VDD plate_switch
XSb    PB BB BBB VB2 VDD plate_switch
XSc    PC BC BCB VB2 VDD plate_switch
XSr    PR BR BRB VB2 VDD plate_switch
XMtop  TOP VTRACK VREF 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMvb2  VB2 VTRACK VIN2_R 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=1
Vin2   VIN2 0 0.113
Rin2   VIN2 VIN2_R 1k
Vsel1d SEL1D 0 PWL(0 0 {4*tclk} 0 {4*tclk+0.2n} {vdd} {5*tclk} {vdd} {5*tclk+0.2n} 0)
Vsel2d SEL2D 0 PWL(0 0 {5*tclk} 0 {5*tclk+0.2n} {vdd})
Vba    BA  0 PWL(0 {vdd} {7*tclk} {vdd} {7*tclk+0.2n} 0)
Vbab   BAB 0 PWL(0 0 {7*tclk} 0 {7*tclk+0.2n} {vdd})
Vbb    BB  0 PWL(0 {vdd} {6*tclk} {vdd} {6*tclk+0.2n} 0 {7*tclk} 0 {7*tclk+0.2n} {vdd})
Vbbb   BBB 0 PWL(0 0 {6*tclk} 0 {6*tclk+0.2n} {vdd} {7*tclk} {vdd} {7*tclk+0.2n} 0)
Vbc    BC  0 PWL(0 {vdd} {6*tclk} {vdd} {6*tclk+0.2n} 0 {8*tclk} 0 {8*tclk+0.2n} {vdd})
Vbcb   BCB 0 PWL(0 0 {6*tclk} 0 {6*tclk+0.2n} {vdd} {8*tclk} {vdd} {8*tclk+0.2n} 0)
Vbr    BR  0 PWL(0 {vdd} {4*tclk} {vdd} {4*tclk+0.2n} 0)
Vbrb   BRB 0 PWL(0 0 {4*tclk} 0 {4*tclk+0.2n} {vdd})

* ---------------------------------------------------------------- mirror stand-in
* One preamplifier tail copy at the bias device's own size, drain near its
* operating point
XMm    TAIL NB 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 m=1
Vtail  TAIL 0 0.35

.tran 20p {16*tclk}

.control
set num_threads=1
save v(vb) v(top) v(vin) v(vref) v(nb) v(per) v(xlad.t64) v(xlad.t128) v(xlad.t256)
+ i(vlad) i(vbias) i(vtail)
run

* ---------------------------------------------------------------- static figures
let tclk  = v(per)[0]
let tquiet = 3*tclk
meas tran t64  find v(xlad.t64)  at=$&tquiet
meas tran t128 find v(xlad.t128) at=$&tquiet
meas tran t256 find v(xlad.t256) at=$&tquiet
meas tran tref find v(vref)      at=$&tquiet
meas tran ilad find i(vlad)      at=$&tquiet
meas tran iref find i(vbias)     at=$&tquiet
meas tran itail find i(vtail)    at=$&tquiet
meas tran vnb  find v(nb)        at=$&tquiet

let tap64_mv  = 1e3*t64
let tap128_mv = 1e3*t128
let tap256_mv = 1e3*t256
let i_ladder_ua = 1e6*ilad
let iref_ua   = 1e6*iref
let ib_ua     = -1e6*itail
let nb_mv     = 1e3*vnb
let p_ladder_uw = 1e6*ilad*tref

* boundary error from tap ratios, in fine LSB of the upper range
let ratio56_lsb  = 56*(64/tap64_mv - 128/tap128_mv)/0.5
let ratio112_lsb = 112*(128/tap128_mv - 256/tap256_mv)/1
let ratio224_lsb = 224*(256/tap256_mv - 1024/(1e3*tref))/4

* ---------------------------------------------------------------- off mux
* VB held by VIN through 1 kohm during clock 2 of track, SEL all low
let toff0 = 2*tclk
let toff1 = 3*tclk
let offerr = abs(v(vb) - v(vin))
meas tran offmax max offerr from=$&toff0 to=$&toff1
let off_leak_uv = 1e6*offmax

* ---------------------------------------------------------------- VB settling
* Each event starts at a rising edge and is judged against the tap's idle value
* over 0.7 clock, before BIT next drops. Events: clock 4 from VSS on 128,
* 5 to 64, 6 from VSS on 64, 7 to 128, 8 from VSS on 128, 9 to 256, 10 from
* VSS on 256, 11 to VREF, 12 from VSS on VREF.
compose evclock values 4 5 6 7 8 9 10 11 12
compose evtarget values 128 64 64 128 128 256 256 1024 1024
let settle_ns = 0
let worst_clock = 0
let settle_ok = 1
let n = 0
while n < length(evclock)
  let k = evclock[n]
  let target = evtarget[n]
  let ref = t128
  if target = 64
    let ref = t64
  end
  if target = 256
    let ref = t256
  end
  if target = 1024
    let ref = tref
  end
  let band = ref/1024
  let t0 = k*tclk
  let t1 = (k + 0.7)*tclk
  let err = abs(v(vb) - ref)
  let tcross = -1
  let eend = 1
  meas tran eend find err at=$&t1
  meas tran tcross when err=$&band cross=last from=$&t0 to=$&t1
  if tcross < t0
    echo "settling event at clock $&k: VB never reached the band"
    let settle_ok = 0
  end
  if eend > band
    echo "settling event at clock $&k: VB outside the band at the window end"
    let settle_ok = 0
  end
  let ts = 1e9*(tcross - t0)
  echo "event clock $&k target $&target mV settle $&ts ns"
  if ts > settle_ns
    let settle_ns = ts
    let worst_clock = k
  end
  let n = n + 1
end

* ---------------------------------------------------------------- DAC load settling
* TOP against its own value late in the clock, band 0.25 LSB of range 2
let settle_dac_ns = 0
foreach k 6 7 8
  let t0 = $k*tclk
  let t1 = ($k + 0.9)*tclk
  let tcross = -1
  meas tran topend find v(top) at=$&t1
  let errtop = abs(v(top) - topend)
  meas tran tcross when errtop=0.25e-3 cross=last from=$&t0 to=$&t1
  if tcross < t0
    echo "DAC load trial at clock $k: TOP never reached the band"
    let settle_ok = 0
  end
  let ts = 1e9*(tcross - t0)
  echo "DAC load trial clock $k settle $&ts ns"
  if ts > settle_dac_ns
    let settle_dac_ns = ts
  end
end

* ---------------------------------------------------------------- results
echo "tap64_mv = $&tap64_mv"
echo "tap128_mv = $&tap128_mv"
echo "tap256_mv = $&tap256_mv"
echo "i_ladder_ua = $&i_ladder_ua"
echo "p_ladder_uw = $&p_ladder_uw"
echo "ratio56_lsb = $&ratio56_lsb"
echo "ratio112_lsb = $&ratio112_lsb"
echo "ratio224_lsb = $&ratio224_lsb"
echo "off_leak_uv = $&off_leak_uv"
echo "iref_ua = $&iref_ua"
echo "ib_ua = $&ib_ua"
echo "nb_mv = $&nb_mv"
if settle_ok = 1
  echo "settle_ns = $&settle_ns"
  echo "settle_dac_ns = $&settle_dac_ns"
  echo "worst settling at clock $&worst_clock"
else
  echo "settle_ns not printed: a settling event failed"
end
.endc

.end
