Sampler, bit switch and CDAC block testbench
* ============================================================================
* sampler.sp  Track, sampled charge and bit settling at one corner
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/sampler.spice
.include ../../build/netlist/dacsw.spice
.include ../../build/netlist/cdac.spice

.param vdd  = 1.8
.param vref = 1.024
.param fclk = 16e6
.param tc   = {1/fclk}
.param tr   = 0.2n

* ---------------------------------------------------------------- timing
* TRACK falls on the falling edge of clock 3. Codes change on the rising
* edges of clocks 4, 5 and 6, and each is read 2 ns before the next edge.
.param tsample = {3.5*tc}
.param tcode1  = {4*tc}
.param tcode2  = {5*tc}
.param tcode3  = {6*tc}
.param tstop   = {7*tc}
.param tread1  = {tcode2-2n}
.param tread2  = {tcode3-2n}
.param tread3  = {tstop-2n}

.func bitof(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func level(c, k) {vdd*bitof(c, k)}

* ---------------------------------------------------------------- supplies
vvdd    vdd    0  {vdd}
vvref   vref   0  {vref}
vt64    t64    0  {vref/16}
vt256   t256   0  {vref/4}

vtrack  track  0  pwl(0 {vdd} {tsample-tr/2} {vdd} {tsample+tr/2} 0)
vsel    sel    0  pwl(0 0 {tcode1-tr/2} 0 {tcode1+tr/2} {vdd})

* ---------------------------------------------------------------- code source
* BIT8..BIT1 carry the fine code and BIT0 the terminating unit, which stays
* on VSS after track.
.subckt code b8 b7 b6 b5 b4 b3 b2 b1 b0 c1=0 c2=0 c3=0
vb8  b8  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,7)} {tcode2} {level(c1,7)}
+               {tcode2+tr} {level(c2,7)} {tcode3} {level(c2,7)} {tcode3+tr} {level(c3,7)})
vb7  b7  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,6)} {tcode2} {level(c1,6)}
+               {tcode2+tr} {level(c2,6)} {tcode3} {level(c2,6)} {tcode3+tr} {level(c3,6)})
vb6  b6  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,5)} {tcode2} {level(c1,5)}
+               {tcode2+tr} {level(c2,5)} {tcode3} {level(c2,5)} {tcode3+tr} {level(c3,5)})
vb5  b5  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,4)} {tcode2} {level(c1,4)}
+               {tcode2+tr} {level(c2,4)} {tcode3} {level(c2,4)} {tcode3+tr} {level(c3,4)})
vb4  b4  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,3)} {tcode2} {level(c1,3)}
+               {tcode2+tr} {level(c2,3)} {tcode3} {level(c2,3)} {tcode3+tr} {level(c3,3)})
vb3  b3  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,2)} {tcode2} {level(c1,2)}
+               {tcode2+tr} {level(c2,2)} {tcode3} {level(c2,2)} {tcode3+tr} {level(c3,2)})
vb2  b2  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,1)} {tcode2} {level(c1,1)}
+               {tcode2+tr} {level(c2,1)} {tcode3} {level(c2,1)} {tcode3+tr} {level(c3,1)})
vb1  b1  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} {level(c1,0)} {tcode2} {level(c1,0)}
+               {tcode2+tr} {level(c2,0)} {tcode3} {level(c2,0)} {tcode3+tr} {level(c3,0)})
vb0  b0  0  pwl(0 {vdd} {tcode1} {vdd} {tcode1+tr} 0)
.ends

* ---------------------------------------------------------------- front end
* The ladder's tap mux is stood in for by a bench switch and the tap's own
* resistance rtap. Wire loads are estimates, and each comparator input is
* taken as 20 fF of gate.
.model tapmux sw vt=0.6 vh=0 ron=1 roff=1e12

.subckt frontend src tap sel track az b8 b7 b6 b5 b4 b3 b2 b1 b0 vcm vdd rtap=1k
rsrc    src    vin    1k
rtap    tap    tapsw  {rtap}
stap    tapsw  vb     sel  0  tapmux

xsmp    vin  vb  top  topd  vcm  track  az  vdd  0  sampler
xsw8    vb  bp8  b8  vdd  0  dacsw  m=16
xsw7    vb  bp7  b7  vdd  0  dacsw  m=8
xsw6    vb  bp6  b6  vdd  0  dacsw  m=4
xsw5    vb  bp5  b5  vdd  0  dacsw  m=2
xsw4    vb  bp4  b4  vdd  0  dacsw  m=1
xsw3    vb  bp3  b3  vdd  0  dacsw  m=1
xsw2    vb  bp2  b2  vdd  0  dacsw  m=1
xsw1    vb  bp1  b1  vdd  0  dacsw  m=1
xsw0    vb  bp0  b0  vdd  0  dacsw  m=1
xcdac   top  topd  bp8  bp7  bp6  bp5  bp4  bp3  bp2  bp1  bp0  0  cdac

cwvb    vb    0  50f
cwtop   top   0  100f
cwtopd  topd  0  100f
cgtop   top   0  20f
cgtopd  topd  0  20f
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

* ---------------------------------------------------------------- cases
* Copies a to c sample the inputs of the charge check, and their first code
* puts the DAC level on the input, so the ideal TOP - TOPD is zero. Copies d
* and e sample the over-range inputs. The second code of copies a to e gives
* the charge-sharing gain. Copy f switches BP8 alone from VSS onto the
* 256 mV tap. Copy g runs a range 2 conversion from the threshold code: the
* bit 7 trial, then the bit 6 trial after bit 7 was decided low. Copy h
* holds code 252 on the VREF tap after a full-scale sample, and at its
* second code edge every bit falls and AZ closes the top-plate reset, as
* at clock 14.
.param vina = 0.05   coda1 = 200  coda2 = 0
.param vinb = 0.5    codb1 = 125  codb2 = 0
.param vinc = 1.0    codc1 = 250  codc2 = 0
.param vind = -0.02  codd1 = 0    codd2 = 255
.param vine = 1.10   code1 = 255  code2 = 0
.param vinf = 0.2    codf1 = 0    codf2 = 128
.param ving = 0.12   codg1 = 224  codg2 = 128  codg3 = 64
.param vinh = 1.024  codh1 = 252  codh2 = 0

vsa  sa  0  pwl(0 0 1n {vina})
vsb  sb  0  pwl(0 0 1n {vinb})
vsc  sc  0  pwl(0 0 1n {vinc})
vsd  sd  0  pwl(0 0 1n {vind})
vse  se  0  pwl(0 0 1n {vine})
vsf  sf  0  pwl(0 0 1n {vinf})
vsg  sg  0  pwl(0 0 1n {ving})
vsh  sh  0  pwl(0 0 1n {vinh})
vazh azh 0  pwl(0 0 {tcode2} 0 {tcode2+tr} {vdd})

xca  a8 a7 a6 a5 a4 a3 a2 a1 a0  code  c1={coda1}  c2={coda2}  c3={coda2}
xcb  b8 b7 b6 b5 b4 b3 b2 b1 b0  code  c1={codb1}  c2={codb2}  c3={codb2}
xcc  c8 c7 c6 c5 c4 c3 c2 c1 c0  code  c1={codc1}  c2={codc2}  c3={codc2}
xcd  d8 d7 d6 d5 d4 d3 d2 d1 d0  code  c1={codd1}  c2={codd2}  c3={codd2}
xce  e8 e7 e6 e5 e4 e3 e2 e1 e0  code  c1={code1}  c2={code2}  c3={code2}
xcf  f8 f7 f6 f5 f4 f3 f2 f1 f0  code  c1={codf1}  c2={codf2}  c3={codf2}
xcg  g8 g7 g6 g5 g4 g3 g2 g1 g0  code  c1={codg1}  c2={codg2}  c3={codg3}
xch  h8 h7 h6 h5 h4 h3 h2 h1 h0  code  c1={codh1}  c2={codh2}  c3={codh2}

xa  sa  t64   sel  track  0    a8 a7 a6 a5 a4 a3 a2 a1 a0  vref  vdd  frontend  rtap=600
xb  sb  vref  sel  track  0    b8 b7 b6 b5 b4 b3 b2 b1 b0  vref  vdd  frontend  rtap=200
xc  sc  vref  sel  track  0    c8 c7 c6 c5 c4 c3 c2 c1 c0  vref  vdd  frontend  rtap=200
xd  sd  t64   sel  track  0    d8 d7 d6 d5 d4 d3 d2 d1 d0  vref  vdd  frontend  rtap=600
xe  se  vref  sel  track  0    e8 e7 e6 e5 e4 e3 e2 e1 e0  vref  vdd  frontend  rtap=200
xf  sf  t256  sel  track  0    f8 f7 f6 f5 f4 f3 f2 f1 f0  vref  vdd  frontend  rtap=2k
xg  sg  t256  sel  track  0    g8 g7 g6 g5 g4 g3 g2 g1 g0  vref  vdd  frontend  rtap=2k
xh  sh  vref  sel  track  azh  h8 h7 h6 h5 h4 h3 h2 h1 h0  vref  vdd  frontend  rtap=200

* ---------------------------------------------------------------- track error
* VB - VIN just before TRACK starts to fall, worst copy
.meas tran ea_track  find par('v(xa.vb)-v(sa)') at={tsample-tr}
.meas tran eb_track  find par('v(xb.vb)-v(sb)') at={tsample-tr}
.meas tran ec_track  find par('v(xc.vb)-v(sc)') at={tsample-tr}
.meas tran ed_track  find par('v(xd.vb)-v(sd)') at={tsample-tr}
.meas tran ee_track  find par('v(xe.vb)-v(se)') at={tsample-tr}
.meas tran ef_track  find par('v(xf.vb)-v(sf)') at={tsample-tr}
.meas tran eg_track  find par('v(xg.vb)-v(sg)') at={tsample-tr}
.meas tran track_err_uv  param='1e6*max(max(max(abs(ea_track), abs(eb_track)),
+                                           max(abs(ec_track), abs(ed_track))),
+                                       max(max(abs(ee_track), abs(ef_track)), abs(eg_track)))'

* ---------------------------------------------------------------- gate order
.meas tran t_reset   when v(xc.xsmp.rstg)={vdd/2} rise=1
.meas tran t_gaten   when v(xc.xsmp.bn)={vdd/2} fall=1
.meas tran t_gatep   when v(xc.xsmp.bp)={vdd/2} rise=1
.meas tran order_ns  param='1e9*(min(t_gaten, t_gatep) - t_reset)'

* ---------------------------------------------------------------- sampled charge
* TOP - TOPD under each code, and the DAC level minus VIN that it stands for
.meas tran qa1  find par('v(xa.top)-v(xa.topd)') at={tread1}
.meas tran qa2  find par('v(xa.top)-v(xa.topd)') at={tread2}
.meas tran qb1  find par('v(xb.top)-v(xb.topd)') at={tread1}
.meas tran qb2  find par('v(xb.top)-v(xb.topd)') at={tread2}
.meas tran qc1  find par('v(xc.top)-v(xc.topd)') at={tread1}
.meas tran qc2  find par('v(xc.top)-v(xc.topd)') at={tread2}
.meas tran qd1  find par('v(xd.top)-v(xd.topd)') at={tread1}
.meas tran qd2  find par('v(xd.top)-v(xd.topd)') at={tread2}
.meas tran qe1  find par('v(xe.top)-v(xe.topd)') at={tread1}
.meas tran qe2  find par('v(xe.top)-v(xe.topd)') at={tread2}
.meas tran da1  find par('coda1*v(xa.vb)/256 - vina') at={tread1}
.meas tran da2  find par('coda2*v(xa.vb)/256 - vina') at={tread2}
.meas tran db1  find par('codb1*v(xb.vb)/256 - vinb') at={tread1}
.meas tran db2  find par('codb2*v(xb.vb)/256 - vinb') at={tread2}
.meas tran dc1  find par('codc1*v(xc.vb)/256 - vinc') at={tread1}
.meas tran dc2  find par('codc2*v(xc.vb)/256 - vinc') at={tread2}
.meas tran dd1  find par('codd1*v(xd.vb)/256 - vind') at={tread1}
.meas tran dd2  find par('codd2*v(xd.vb)/256 - vind') at={tread2}
.meas tran de1  find par('code1*v(xe.vb)/256 - vine') at={tread1}
.meas tran de2  find par('code2*v(xe.vb)/256 - vine') at={tread2}

* Referred to the input through the gain of the second code step
.meas tran gain  param='(qc1 - qc2)/(dc1 - dc2)'
.meas tran ea_q  param='qa1*(da1 - da2)/(qa1 - qa2) - da1'
.meas tran eb_q  param='qb1*(db1 - db2)/(qb1 - qb2) - db1'
.meas tran ec_q  param='qc1*(dc1 - dc2)/(qc1 - qc2) - dc1'
.meas tran ed_q  param='qd1*(dd1 - dd2)/(qd1 - qd2) - dd1'
.meas tran ee_q  param='qe1*(de1 - de2)/(qe1 - qe2) - de1'
.meas tran sample_err_mv     param='1e3*max(max(abs(ea_q), abs(eb_q)), abs(ec_q))'
.meas tran overrange_err_mv  param='1e3*max(abs(ed_q), abs(ee_q))'

* ---------------------------------------------------------------- top-plate recovery
* TOP and TOPD of copy h against VCM when EQ would end, half a clock after
* the bits fall, and the last time that either is 1 mV off
.meas tran eh_top   find par('abs(v(xh.top)-vref)') at={tcode2+tc/2}
.meas tran eh_topd  find par('abs(v(xh.topd)-vref)') at={tcode2+tc/2}
.meas tran th_top   when par('abs(v(xh.top)-vref)')=1m cross=last from={tcode2} to={tcode3}
.meas tran th_topd  when par('abs(v(xh.topd)-vref)')=1m cross=last from={tcode2} to={tcode3}
.meas tran reset_err_mv  param='1e3*max(eh_top, eh_topd)'
.meas tran reset_ns      param='1e9*(max(th_top, th_topd) - tcode2)'

* ---------------------------------------------------------------- bit settling
* Band: a quarter LSB of the 256 mV range (tap / 1024). BP8 of copy f is
* held to it on its own node. In copy g the band applies to the DAC level,
* which moves by half of BP8 in the bit 7 trial and a quarter of BP7 in the
* bit 6 trial. A bit still outside its band at the read reads as one second.
.meas tran tf_last  when par('abs(v(xf.bp8)-vref/4)')={vref/4096} cross=last from={tcode2} to={tread2}
.meas tran t7_last  when par('abs(v(xg.bp8)-vref/4)')={vref/2048} cross=last from={tcode2} to={tread2}
.meas tran t6_last  when par('abs(v(xg.bp7)-vref/4)')={vref/1024} cross=last from={tcode3} to={tread3}
.meas tran ef_end   find par('abs(v(xf.bp8)-vref/4)*4096/vref') at={tread2}
.meas tran e7_end   find par('abs(v(xg.bp8)-vref/4)*2048/vref') at={tread2}
.meas tran e6_end   find par('abs(v(xg.bp7)-vref/4)*1024/vref') at={tread3}
.meas tran settle_ns       param='ef_end < 1 ? 1e9*(tf_last - tcode2) : 1e9'
.meas tran settle_bit7_ns  param='e7_end < 1 ? 1e9*(t7_last - tcode2) : 1e9'
.meas tran settle_bit6_ns  param='e6_end < 1 ? 1e9*(t6_last - tcode3) : 1e9'

* ---------------------------------------------------------------- run
* Tight tolerances: the charge check resolves a few microvolts on TOP.
.option reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-17
.tran 20p {tstop} 0 0.5n

.control
set num_threads=1
run
quit
.endc

.end
