Ladder and bias block testbench
* ============================================================================
* ladder.sp  Tap errors after switch-on, VB settling and bias current
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/ladder.spice
.include ../../build/netlist/bias.spice

.param vdd   = 1.8
.param vref  = 1.024
.param fclk  = 16e6
.param tclk  = {1/fclk}
.param tout  = 0.3n
.param tgap  = 0.5n
.param tedge = 0.2n
.option num_threads=1

* Clock k rises at k*tclk and its STROBE is the falling edge half a clock
* later. Every SEL and ON edge comes tout after its rising edge. ON
* switches each ladder on at clock 3 and off at clock 14, as the control
* does. Where one-hot lines swap, the new line rises tgap after the old
* one falls.

* ---------------------------------------------------------------- supplies
Vdd   VDD   0  {vdd}
Vref  VREF  0  {vref}
Vbias VREF  VREF_BIAS  0
Vper  PER   0  {tclk}

* ---------------------------------------------------------------- select drive
* One control output through its own source resistance
.subckt select_once OUT ton=1 toff=2
Vdrive DRIVE 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Rout   DRIVE OUT 500
.ends

.subckt select_twice OUT ton1=1 toff1=2 ton2=3 toff2=4
Vdrive DRIVE 0 PWL(0 0 {ton1} 0 {ton1+tedge} {vdd} {toff1} {vdd} {toff1+tedge} 0
+                  {ton2} 0 {ton2+tedge} {vdd} {toff2} {vdd} {toff2+tedge} 0)
Rout   DRIVE OUT 500
.ends

* ---------------------------------------------------------------- sampler stand-in
* VIN through 1 kohm and a gate that opens at the falling edge of clock 3
.subckt track_gate VB VIN VTRACK VTRACKB VDD
Rin  VIN VIN_R 1k
XMtn VB VTRACK  VIN_R 0   sky130_fd_pr__nfet_01v8     L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=1
XMtp VB VTRACKB VIN_R VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
.ends

Vtrk   VTRACK  0 PWL(0 {vdd} {3.5*tclk} {vdd} {3.5*tclk+tedge} 0)
Vtrkb  VTRACKB 0 PWL(0 0 {3.5*tclk} 0 {3.5*tclk+tedge} {vdd})

* ---------------------------------------------------------------- ladder enable
* One control output a ladder, high from clock 3 to clock 14
.subckt ladder_on OUT
Xon  OUT select_once ton={3*tclk+tout} toff={14*tclk+tout}
.ends

* ---------------------------------------------------------------- tap error
* Two ladders, each switched on at clock 3 from the off state that the
* previous conversion left, with every tap in turn on VB from clock 4. VB
* carries its wire load only, so each tap is read as the ladder makes it.
.subckt tapped_ladder VREF VB SEL3 SEL2 SEL1 SEL0 VDD VTRACK VTRACKB VIN
Xon   ON ladder_on
Xlad  VREF VB SEL3 SEL2 SEL1 SEL0 ON VDD 0 ladder
Xtrk  VB VIN VTRACK VTRACKB VDD track_gate
Cvb   VB        0  50f
Ct64  xlad.t64  0  10f
Ct128 xlad.t128 0  10f
Ct256 xlad.t256 0  10f
.ends

* 128, then 64 to clock 9, then 128
Vlad0  VREF  REF0  0
Vin0   VIN0  0     30m
Xc0    REF0 VB0 0 0 C0SEL1 C0SEL0 VDD VTRACK VTRACKB VIN0 tapped_ladder
Xc0s1  C0SEL1 select_twice ton1={4*tclk+tout} toff1={5*tclk+tout} ton2={10*tclk+tout+tgap} toff2={14*tclk+tout}
Xc0s0  C0SEL0 select_once  ton={5*tclk+tout+tgap} toff={10*tclk+tout}

* 128, then 256 to clock 9, then VREF
Vlad1  VREF  REF1  0
Vin1   VIN1  0     900m
Xc1    REF1 VB1 C1SEL3 C1SEL2 C1SEL1 0 VDD VTRACK VTRACKB VIN1 tapped_ladder
Xc1s1  C1SEL1 select_once ton={4*tclk+tout}       toff={5*tclk+tout}
Xc1s2  C1SEL2 select_once ton={5*tclk+tout+tgap}  toff={10*tclk+tout}
Xc1s3  C1SEL3 select_once ton={10*tclk+tout+tgap} toff={14*tclk+tout}

* ---------------------------------------------------------------- bit trials
* A ladder with a 48 Cu plate on a bit switch: 128, 64, 64, 128, 128, 256,
* 256, then VREF. BIT drops in the low half of clocks 5, 7, 9 and 11, so
* the plate comes back from VSS at the next rising edge.
Vlad   VREF  VREF_LAD  0
Vin    VIN   0  0
Xon    ON ladder_on
Xlad   VREF_LAD VB SEL3 SEL2 SEL1 SEL0 ON VDD 0 ladder
Xtrk   VB VIN VTRACK VTRACKB VDD track_gate
Cvb    VB         0  50f
Ct64   xlad.t64   0  10f
Ct128  xlad.t128  0  10f
Ct256  xlad.t256  0  10f
Xs1    SEL1 select_twice ton1={4*tclk+tout} toff1={5*tclk+tout} ton2={7*tclk+tout+tgap} toff2={9*tclk+tout}
Xs0    SEL0 select_once  ton={5*tclk+tout+tgap}  toff={7*tclk+tout}
Xs2    SEL2 select_once  ton={9*tclk+tout+tgap}  toff={11*tclk+tout}
Xs3    SEL3 select_once  ton={11*tclk+tout+tgap} toff={14*tclk+tout}

XCdac  PLATE 0 sky130_fd_pr__cap_mim_m3_1 W=19.6 L=19.6 MF=1 m=1
XMbn   VB BIT  PLATE 0   sky130_fd_pr__nfet_01v8     L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMbp   VB BITB PLATE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 m=1
XMbg   PLATE BITB 0 0     sky130_fd_pr__nfet_01v8     L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=1
Vbit  BIT  0 PWL(0 {vdd}
+  {5.75*tclk} {vdd}  {5.75*tclk+tedge} 0  {6*tclk} 0  {6*tclk+tedge} {vdd}
+  {7.75*tclk} {vdd}  {7.75*tclk+tedge} 0  {8*tclk} 0  {8*tclk+tedge} {vdd}
+  {9.75*tclk} {vdd}  {9.75*tclk+tedge} 0 {10*tclk} 0 {10*tclk+tedge} {vdd}
+ {11.75*tclk} {vdd} {11.75*tclk+tedge} 0 {12*tclk} 0 {12*tclk+tedge} {vdd})
Vbitb BITB 0 PWL(0 0
+  {5.75*tclk} 0  {5.75*tclk+tedge} {vdd}  {6*tclk} {vdd}  {6*tclk+tedge} 0
+  {7.75*tclk} 0  {7.75*tclk+tedge} {vdd}  {8*tclk} {vdd}  {8*tclk+tedge} 0
+  {9.75*tclk} 0  {9.75*tclk+tedge} {vdd} {10*tclk} {vdd} {10*tclk+tedge} 0
+ {11.75*tclk} 0 {11.75*tclk+tedge} {vdd} {12*tclk} {vdd} {12*tclk+tedge} 0)

* ---------------------------------------------------------------- DAC load
* A ladder drives a DAC of 256 Cu through fast plate switches. Clock 4 is on
* 128 mV with 224 units on VB, which the ladder meets as it switches on.
* At 113 mV: clock 5 on 256 mV, then 128, 64 and 96 units, where clock 6 is
* the hardest trial (48 Cu of top-plate swing into 64 Cu seen from VB). At
* 1 V the first compare steps VB down by most of full scale, and the
* conversion goes on into range 3.
.subckt plate_switch PLATE BIT BITB VB VDD
XMn  VB BIT  PLATE 0   sky130_fd_pr__nfet_01v8     L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
XMp  VB BITB PLATE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 m=1
XMg  PLATE BITB 0 0    sky130_fd_pr__nfet_01v8     L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
.ends

.subckt dac_load VB TOP VREF VIN VTRACK VTRACKB BA BAB BB BBB BC BCB BR BRB VDD
Cvb  VB   0  50f
Ctop TOP  0  100f
XCa  TOP PA sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=128 m=128
XCb  TOP PB sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=64  m=64
XCc  TOP PC sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=32  m=32
XCr  TOP PR sky130_fd_pr__cap_mim_m3_1 W=2.83 L=2.83 MF=32  m=32
XSa  PA BA BAB VB VDD plate_switch
XSb  PB BB BBB VB VDD plate_switch
XSc  PC BC BCB VB VDD plate_switch
XSr  PR BR BRB VB VDD plate_switch
XMtop TOP VTRACK VREF 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
Xtrk  VB VIN VTRACK VTRACKB VDD track_gate
.ends

Xonm   ONM ladder_on
Xladm  VREF VBM 0 SELM2 SELM1 0 ONM VDD 0 ladder
Ct128m xladm.t128 0 10f
Ct256m xladm.t256 0 10f
Vinm   VINM 0 0.113
Xdacm  VBM TOPM VREF VINM VTRACK VTRACKB BA BAB BB BBB BC BCB BR BRB VDD dac_load
Xsm1   SELM1 select_once ton={4*tclk+tout}      toff={5*tclk+tout}
Xsm2   SELM2 select_once ton={5*tclk+tout+tgap} toff={14*tclk+tout}
Vba    BA  0 PWL(0 {vdd} {7*tclk} {vdd} {7*tclk+tedge} 0)
Vbab   BAB 0 PWL(0 0 {7*tclk} 0 {7*tclk+tedge} {vdd})
Vbb    BB  0 PWL(0 {vdd} {6*tclk} {vdd} {6*tclk+tedge} 0 {7*tclk} 0 {7*tclk+tedge} {vdd})
Vbbb   BBB 0 PWL(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {7*tclk} {vdd} {7*tclk+tedge} 0)
Vbc    BC  0 PWL(0 {vdd} {6*tclk} {vdd} {6*tclk+tedge} 0 {8*tclk} 0 {8*tclk+tedge} {vdd})
Vbcb   BCB 0 PWL(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd} {8*tclk} {vdd} {8*tclk+tedge} 0)
Vbr    BR  0 PWL(0 {vdd} {4*tclk} {vdd} {4*tclk+tedge} 0)
Vbrb   BRB 0 PWL(0 0 {4*tclk} 0 {4*tclk+tedge} {vdd})

Xonf   ONF ladder_on
Xladf  VREF VBF SELF3 SELF2 SELF1 0 ONF VDD 0 ladder
Ct128f xladf.t128 0 10f
Ct256f xladf.t256 0 10f
Vinf   VINF 0 1.0
Xdacf  VBF TOPF VREF VINF VTRACK VTRACKB VDD 0 FB FBB FB FBB BR BRB VDD dac_load
Xsf1   SELF1 select_once ton={4*tclk+tout}      toff={5*tclk+tout}
Xsf2   SELF2 select_once ton={5*tclk+tout+tgap} toff={6*tclk+tout}
Xsf3   SELF3 select_once ton={6*tclk+tout+tgap} toff={14*tclk+tout}
Vfb    FB  0 PWL(0 {vdd} {6*tclk} {vdd} {6*tclk+tedge} 0)
Vfbb   FBB 0 PWL(0 0 {6*tclk} 0 {6*tclk+tedge} {vdd})

* ---------------------------------------------------------------- bias
Xbias  VREF_BIAS NB VDD 0 bias
Cnb    NB 0  20f

* One preamplifier tail copy at the bias device's own size, drain near its
* operating point
XMm    TAIL NB 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 m=1
Vtail  TAIL 0 0.35

* Max step 200 ps. Against 50 ps the tap errors and settling times move by
* less than 0.001 LSB and 0.01 ns, in a quarter of the run time.
.tran 20p {16*tclk} 0 200p

.control
set num_threads=1
save v(vref) v(vdd) v(per) v(nb) v(vin) v(vb) v(vb0) v(vb1) v(vbm) v(vbf) v(topm)
+ v(xc0.xlad.t128) v(xc0.xlad.enable_on) v(xc1.xlad.enable_on) v(xlad.enable_on)
+ i(vlad0) i(vlad) i(vbias) i(vtail)
run

let tclk = v(per)[0]
let ok = 1
let ok_tap = 1

* ---------------------------------------------------------------- tap error
* VB of each ladder over the last ns before every STROBE from clock 4 to
* 13, against its ideal share of VREF, in fine LSB of the tap's range:
* 256 (VB / ideal - 1). The average keeps integration noise of a few uV
* out of the figure.
compose units0 values 2 1 1 1 1 1 2 2 2 2
compose units1 values 2 4 4 4 4 4 16 16 16 16
let err1 = 0
let err2 = 0
let err4 = 0
let err16 = 0
foreach copy 0 1
  let sequence = units$copy
  let n = 0
  while n lt 10
    let ts = (n + 4.5)*tclk
    let tw = ts - 1e-9
    let units = sequence[n]
    let vbs = -1
    let vrs = -1
    meas tran vbs avg v(vb$copy) from=$&tw to=$&ts
    meas tran vrs avg v(vref) from=$&tw to=$&ts
    if vbs lt -0.5
      echo "tap error: no VB at a STROBE of ladder $copy"
      let ok_tap = 0
    end
    if vrs lt 0
      echo "tap error: no VREF at a STROBE of ladder $copy"
      let ok_tap = 0
    end
    let e = 256*abs(vbs/(units*vrs/16) - 1)
    if units = 1
      if e gt err1
        let err1 = e
      end
    end
    if units = 2
      if e gt err2
        let err2 = e
      end
    end
    if units = 4
      if e gt err4
        let err4 = e
      end
    end
    if units = 16
      if e gt err16
        let err16 = e
      end
    end
    let n = n + 1
  end
end
let tap_err_lsb = err1
if err2 gt tap_err_lsb
  let tap_err_lsb = err2
end
if err4 gt tap_err_lsb
  let tap_err_lsb = err4
end
if err16 gt tap_err_lsb
  let tap_err_lsb = err16
end

* ---------------------------------------------------------------- settled taps
* Each tap at the last STROBE before its ladder moves to the next one
let tmid = 9.5*tclk
let tlast = 13.5*tclk
let tquiet = 3*tclk
meas tran t64  find v(vb0)  at=$&tmid
meas tran t128 find v(vb0)  at=$&tlast
meas tran t256 find v(vb1)  at=$&tmid
meas tran tref find v(vref) at=$&tlast
meas tran ilad find i(vlad0) at=$&tlast
meas tran ioff find i(vlad0) at=$&tquiet
meas tran iref find i(vbias) at=$&tquiet
meas tran itail find i(vtail) at=$&tquiet
meas tran vnb  find v(nb)    at=$&tquiet

* Ladder power over one whole conversion
let tconv = 16*tclk
let pref = v(vref)*i(vlad0)
meas tran pavg avg pref from=0 to=$&tconv

let tap64_mv  = 1e3*t64
let tap128_mv = 1e3*t128
let tap256_mv = 1e3*t256
let i_ladder_ua = 1e6*ilad
let i_off_na = 1e9*ioff
let p_ladder_uw = 1e6*pavg
let iref_ua = 1e6*iref
let ib_ua   = -1e6*itail
let nb_mv   = 1e3*vnb

* boundary error from tap ratios, in fine LSB of the upper range
let ratio56_lsb  = 56*(64/tap64_mv - 128/tap128_mv)/0.5
let ratio112_lsb = 112*(128/tap128_mv - 256/tap256_mv)/1
let ratio224_lsb = 224*(256/tap256_mv - 1024/(1e3*tref))/4

* ---------------------------------------------------------------- switch-on
* The 128 mV tap node from ON at clock 3 to a quarter LSB of range 1 of
* its settled value, and the deepest dent of any enable while it should be
* high
let t3 = 3*tclk
meas tran t128node find v(xc0.xlad.t128) at=$&tlast
let band128 = t128node/1024
let t4 = 4*tclk
let err128 = abs(v(xc0.xlad.t128) - t128node)
let ton = -1
meas tran ton when err128=$&band128 cross=last from=$&t3 to=$&t4
if ton lt t3
  echo "switch-on: the 128 mV tap never reached its band"
  let ok = 0
end
let tap_on_ns = 1e9*(ton - t3)
let tfrom = 3.5*tclk
let tto = 13.9*tclk
meas tran emin0 min v(xc0.xlad.enable_on) from=$&tfrom to=$&tto
meas tran emin1 min v(xc1.xlad.enable_on) from=$&tfrom to=$&tto
meas tran emin2 min v(xlad.enable_on) from=$&tfrom to=$&tto
let enable_min = emin0
if emin1 lt enable_min
  let enable_min = emin1
end
if emin2 lt enable_min
  let enable_min = emin2
end
let enable_dip_mv = 1e3*(v(vdd)[0] - enable_min)

* ---------------------------------------------------------------- first compare
* VB at the STROBE of clock 4 against the settled 128 mV tap, with the DAC
* load, in fine LSB of range 0
let tstrobe = 4.5*tclk
meas tran vfirstm find v(vbm) at=$&tstrobe
meas tran vfirstf find v(vbf) at=$&tstrobe
let first_err_lsb = abs(vfirstm - t128)/0.25e-3
if abs(vfirstf - t128)/0.25e-3 gt first_err_lsb
  let first_err_lsb = abs(vfirstf - t128)/0.25e-3
end

* ---------------------------------------------------------------- off mux
* VB held by VIN through 1 kohm during clock 2 of track, SEL all low
let toff0 = 2*tclk
let toff1 = 3*tclk
let offerr = abs(v(vb) - v(vin))
meas tran offmax max offerr from=$&toff0 to=$&toff1
let off_leak_uv = 1e6*offmax

* ---------------------------------------------------------------- VB settling
* Each event starts at a rising edge and is judged against the settled tap
* over 0.7 clock, before BIT next drops. Events: clock 4 from VSS on 128,
* 5 to 64, 6 from VSS on 64, 7 to 128, 8 from VSS on 128, 9 to 256, 10 from
* VSS on 256, 11 to VREF, 12 from VSS on VREF.
compose evclock values 4 5 6 7 8 9 10 11 12
compose evtarget values 128 64 64 128 128 256 256 1024 1024
let settle_ns = 0
let worst_clock = 0
let n = 0
while n lt length(evclock)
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
  if tcross lt t0
    echo "settling event at clock $&k: VB never reached the band"
    let ok = 0
  end
  if eend gt band
    echo "settling event at clock $&k: VB outside the band at the window end"
    let ok = 0
  end
  let ts = 1e9*(tcross - t0)
  echo "event clock $&k target $&target mV settle $&ts ns"
  if ts gt settle_ns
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
  meas tran topend find v(topm) at=$&t1
  let errtop = abs(v(topm) - topend)
  meas tran tcross when errtop=0.25e-3 cross=last from=$&t0 to=$&t1
  if tcross lt t0
    echo "DAC load trial at clock $k: TOP never reached the band"
    let ok = 0
  end
  let ts = 1e9*(tcross - t0)
  echo "DAC load trial clock $k settle $&ts ns"
  if ts gt settle_dac_ns
    let settle_dac_ns = ts
  end
end

* ---------------------------------------------------------------- results
if ok_tap = 1
  echo "tap_err_lsb = $&tap_err_lsb"
  echo "tap64_err_lsb = $&err1"
  echo "tap128_err_lsb = $&err2"
  echo "tap256_err_lsb = $&err4"
  echo "tapref_err_lsb = $&err16"
else
  echo "tap_err_lsb not printed: a tap measure failed"
end
echo "tap64_mv = $&tap64_mv"
echo "tap128_mv = $&tap128_mv"
echo "tap256_mv = $&tap256_mv"
echo "i_ladder_ua = $&i_ladder_ua"
echo "i_off_na = $&i_off_na"
echo "p_ladder_uw = $&p_ladder_uw"
echo "ratio56_lsb = $&ratio56_lsb"
echo "ratio112_lsb = $&ratio112_lsb"
echo "ratio224_lsb = $&ratio224_lsb"
echo "off_leak_uv = $&off_leak_uv"
echo "iref_ua = $&iref_ua"
echo "ib_ua = $&ib_ua"
echo "nb_mv = $&nb_mv"
echo "enable_dip_mv = $&enable_dip_mv"
if ok = 1
  echo "tap_on_ns = $&tap_on_ns"
  echo "first_err_lsb = $&first_err_lsb"
  echo "settle_ns = $&settle_ns"
  echo "settle_dac_ns = $&settle_dac_ns"
  echo "worst settling at clock $&worst_clock"
else
  echo "settling figures not printed: a measure failed"
end
.endc

.end
