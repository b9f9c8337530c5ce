Ladder taps and their source resistance for the model
* ============================================================================
* ladder.sp  Taps after switch-on and tap resistance seen from VB
* ============================================================================

.param tclk  = {1/fclk}
.param tout  = 0.3n
.param tedge = 0.2n

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- timing
* VB tracks 0.5 V until the falling edge of clock 0. ON rises tout after
* clock 0 and switches every ladder on from the off state, as the control
* does at clock 3. One SEL line rises tout after clock 1, and the taps are
* read over the last ns before that clock's STROBE. A 10 uA step
* into VB at clock 2 gives the tap resistance, from VB over the last ns
* before the step and before that clock's STROBE.
vtrk   trk   0  pwl(0 {vdd} {0.5*tclk} {vdd} {0.5*tclk+tedge} 0)
vtrkb  trkb  0  pwl(0 0 {0.5*tclk} 0 {0.5*tclk+tedge} {vdd})
vsel   seldrive 0 pwl(0 0 {tclk+tout} 0 {tclk+tout+tedge} {vdd})
rsel   seldrive sel  500
von    ondrive  0 pwl(0 0 {tout} 0 {tout+tedge} {vdd})
ron    ondrive  on   500
vin    vin   0  0.5
vper   per   0  {tclk}

.subckt track_gate vb vin trk trkb vdd
rin  vin vin_r 1k
xmtn vb trk  vin_r 0   sky130_fd_pr__nfet_01v8     l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 m=1
xmtp vb trkb vin_r vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 m=1
.ends

* ---------------------------------------------------------------- one ladder a tap
* Each ladder has its own bench reference through 1 ohm and its bias cell,
* as in the converter, and one select line.
vref0  ref0  0  {vref}
rref0  ref0  vref0  1
xlad0  vref0 vb0  0    0    0    sel  on   vdd 0 ladder
xbias0 vref0 nb0  vdd  0  bias
xtrk0  vb0 vin trk trkb vdd track_gate
ivb0   0     vb0  pwl(0 0 {2*tclk+tout} 0 {2*tclk+tout+tedge} 10u)

vref1  ref1  0  {vref}
rref1  ref1  vref1  1
xlad1  vref1 vb1  0    0    sel  0    on   vdd 0 ladder
xbias1 vref1 nb1  vdd  0  bias
xtrk1  vb1 vin trk trkb vdd track_gate
ivb1   0     vb1  pwl(0 0 {2*tclk+tout} 0 {2*tclk+tout+tedge} 10u)

vref2  ref2  0  {vref}
rref2  ref2  vref2  1
xlad2  vref2 vb2  0    sel  0    0    on   vdd 0 ladder
xbias2 vref2 nb2  vdd  0  bias
xtrk2  vb2 vin trk trkb vdd track_gate
ivb2   0     vb2  pwl(0 0 {2*tclk+tout} 0 {2*tclk+tout+tedge} 10u)

vref3  ref3  0  {vref}
rref3  ref3  vref3  1
xlad3  vref3 vb3  sel  0    0    0    on   vdd 0 ladder
xbias3 vref3 nb3  vdd  0  bias
xtrk3  vb3 vin trk trkb vdd track_gate
ivb3   0     vb3  pwl(0 0 {2*tclk+tout} 0 {2*tclk+tout+tedge} 10u)

* Max step 50 ps, as in the ladder's block testbench
.tran 20p {2.5*tclk} 0 50p

.control
set num_threads=1
set numdgt=12
save v(vref3) v(vb0) v(vb1) v(vb2) v(vb3) v(per)
run

let tclk = v(per)[0]
let tstrobe1 = 1.5*tclk
let tfrom1 = tstrobe1 - 1e-9
let tstep = 2*tclk
let tfrom0 = tstep - 1e-9
let tstrobe2 = 2.5*tclk
let tfrom2 = tstrobe2 - 1e-9

* ---------------------------------------------------------------- taps
meas tran vref avg v(vref3) from=$&tfrom1 to=$&tstrobe1
meas tran tap0 avg v(vb0) from=$&tfrom1 to=$&tstrobe1
meas tran tap1 avg v(vb1) from=$&tfrom1 to=$&tstrobe1
meas tran tap2 avg v(vb2) from=$&tfrom1 to=$&tstrobe1
meas tran tap3 avg v(vb3) from=$&tfrom1 to=$&tstrobe1
print vref > ladder.values
print tap0 >> ladder.values
print tap1 >> ladder.values
print tap2 >> ladder.values
print tap3 >> ladder.values

* ---------------------------------------------------------------- source resistance
meas tran vbase0 avg v(vb0) from=$&tfrom0 to=$&tstep
meas tran vbase1 avg v(vb1) from=$&tfrom0 to=$&tstep
meas tran vbase2 avg v(vb2) from=$&tfrom0 to=$&tstep
meas tran vbase3 avg v(vb3) from=$&tfrom0 to=$&tstep
meas tran vstep0 avg v(vb0) from=$&tfrom2 to=$&tstrobe2
meas tran vstep1 avg v(vb1) from=$&tfrom2 to=$&tstrobe2
meas tran vstep2 avg v(vb2) from=$&tfrom2 to=$&tstrobe2
meas tran vstep3 avg v(vb3) from=$&tfrom2 to=$&tstrobe2
let rtap0 = (vstep0 - vbase0)/10e-6
let rtap1 = (vstep1 - vbase1)/10e-6
let rtap2 = (vstep2 - vbase2)/10e-6
let rtap3 = (vstep3 - vbase3)/10e-6
print rtap0 >> ladder.values
print rtap1 >> ladder.values
print rtap2 >> ladder.values
print rtap3 >> ladder.values
.endc

.end
