Ladder taps and their source resistance for the model
* ============================================================================
* ladder.sp  Settled taps and tap resistance seen from VB
* ============================================================================

* ---------------------------------------------------------------- supply
vdd    vdd  0  {vdd}

* ---------------------------------------------------------------- one ladder a tap
* Each ladder has its own bench reference through 1 ohm and its bias cell,
* as in the converter, and one select held high. A 1 A AC current into VB
* reads the source resistance at 1 Hz.
vref0  ref0  0  {vref}
rref0  ref0  vref0  1
xlad0  vref0 vb0  0    0    0    vdd  vdd 0 ladder
xbias0 vref0 nb0  vdd  0  bias
ivb0   0     vb0  dc 0 ac 1

vref1  ref1  0  {vref}
rref1  ref1  vref1  1
xlad1  vref1 vb1  0    0    vdd  0    vdd 0 ladder
xbias1 vref1 nb1  vdd  0  bias
ivb1   0     vb1  dc 0 ac 1

vref2  ref2  0  {vref}
rref2  ref2  vref2  1
xlad2  vref2 vb2  0    vdd  0    0    vdd 0 ladder
xbias2 vref2 nb2  vdd  0  bias
ivb2   0     vb2  dc 0 ac 1

vref3  ref3  0  {vref}
rref3  ref3  vref3  1
xlad3  vref3 vb3  vdd  0    0    0    vdd 0 ladder
xbias3 vref3 nb3  vdd  0  bias
ivb3   0     vb3  dc 0 ac 1

.control
set num_threads=1
set numdgt=12

* ---------------------------------------------------------------- taps
op
let vref = v(vref3)
let tap0 = v(vb0)
let tap1 = v(vb1)
let tap2 = v(vb2)
let tap3 = v(vb3)
print vref > ladder.values
print tap0 >> ladder.values
print tap1 >> ladder.values
print tap2 >> ladder.values
print tap3 >> ladder.values

* ---------------------------------------------------------------- source resistance
ac lin 1 1 1
let rtap0 = real(v(vb0))
let rtap1 = real(v(vb1))
let rtap2 = real(v(vb2))
let rtap3 = real(v(vb3))
print rtap0 >> ladder.values
print rtap1 >> ladder.values
print rtap2 >> ladder.values
print rtap3 >> ladder.values
.endc

.end
