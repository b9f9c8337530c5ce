Capacitor DAC weights and parasitics for the model
* ============================================================================
* dac.sp  Plate weights, TOP and VB capacitance at 1 MHz
* ============================================================================

* ---------------------------------------------------------------- supply and reference
vdd    vdd      0  {vdd}
vref   vref_src 0  {vref}
rref   vref_src vref  1
vsrc   vin_src  0  {vref / 2}
rsrc   vin_src  vin   1k

* ---------------------------------------------------------------- hold state
* A compare clock with the ladder on, the VREF tap selected, every plate
* on VSS and the equalizers open
vlow   low   0  0
vhigh  high  0  {vdd}
xcore  vdd 0 vin vref low low low low low high high low low low
+      low low low low low low low low low dout embranger_core

* 1 Gohm resistors set the floating top plates and stored nodes at their
* reset level for the operating point; at 1 MHz they are open.
rhtop  xcore.top          vref           1G
rhtopd xcore.topd         vref           1G
rhx2p  xcore.xcmp.x2p     xcore.xcmp.vr  1G
rhx2n  xcore.xcmp.x2n     xcore.xcmp.vr  1G
rhx3p  xcore.xcmp.x3p     xcore.xcmp.vr  1G
rhx3n  xcore.xcmp.x3n     xcore.xcmp.vr  1G

* ---------------------------------------------------------------- AC probes
* One probe a run: each plate, then TOP, then VB
itop   0  xcore.top  dc 0 ac 0
ivb    0  xcore.vb   dc 0 ac 0
ibp8   0  xcore.bp8  dc 0 ac 0
ibp7   0  xcore.bp7  dc 0 ac 0
ibp6   0  xcore.bp6  dc 0 ac 0
ibp5   0  xcore.bp5  dc 0 ac 0
ibp4   0  xcore.bp4  dc 0 ac 0
ibp3   0  xcore.bp3  dc 0 ac 0
ibp2   0  xcore.bp2  dc 0 ac 0
ibp1   0  xcore.bp1  dc 0 ac 0
ibp0   0  xcore.bp0  dc 0 ac 0

.control
set num_threads=1
set numdgt=12
save v(xcore.top) v(xcore.vb) v(xcore.bp8) v(xcore.bp7) v(xcore.bp6) v(xcore.bp5) v(xcore.bp4)
+    v(xcore.bp3) v(xcore.bp2) v(xcore.bp1) v(xcore.bp0)
let omega = 2 * pi * 1e6

* ---------------------------------------------------------------- plate shares
* TOP moves by C(k) / C(TOP) of a plate's own swing
echo "* plate shares" > dac.values
foreach plate 8 7 6 5 4 3 2 1 0
  alter ibp$plate acmag = 1
  ac lin 1 1e6 1e6
  let share$plate = real(v(xcore.top) / v(xcore.bp$plate))
  print share$plate >> dac.values
  alter ibp$plate acmag = 0
  destroy
end

* ---------------------------------------------------------------- TOP and VB
alter itop acmag = 1
ac lin 1 1e6 1e6
let ctotal = imag(1 / v(xcore.top)) / omega
print ctotal >> dac.values
alter itop acmag = 0
destroy

alter ivb acmag = 1
ac lin 1 1e6 1e6
let cvb = imag(1 / v(xcore.vb)) / omega
print cvb >> dac.values
.endc

.end
