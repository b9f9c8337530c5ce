.. ============================================================================
.. datasheet.rst  Embranger four-range SAR ADC datasheet
.. ============================================================================

==========================================
Embranger four-range SAR ADC on SKY130
==========================================

1. Description
==============

Embranger is a four-range piecewise-linear successive-approximation ADC
for the analog front end of a SKY130 microcontroller (sky130A, 1.8 V
devices). It converts at 1 MS/s from a 16 MHz clock and returns a 10-bit
word of two range bits and eight fine bits, which spans twelve bits of
dynamic range with a 250 uV step in the lowest range. One capacitor DAC,
one reference tap mux and one auto-zeroed comparator make both the range
decisions and the fine bits, and the comparator stores its offset afresh
on every sample.

The main figures are listed below, each as the worst over the corners
that its row names. Section 5 gives every corner, with the run and the
source of each figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Conditions
   * - Resolution
     - 10-bit word, 12 bits of range
     - four ranges of 256 codes, 0.25 mV to 4 mV steps
   * - Conversion rate
     - 1 MS/s
     - 16 MHz clock, 16 clocks a conversion
   * - Input range
     - 0 to 1.024 V
     - VREF = 1.024 V
   * - Error of eight DC inputs
     - 1.3 LSB at most
     - ff_hot; 0.4 at tt and ss_cold
   * - Error at the thresholds
     - 0.375 LSB at most
     - ten mismatch samples at tt; 0.25 LSB without mismatch
   * - Trip of the 112 mV decision
     - 0.41 mV low at most
     - ff_hot; 0.16 mV at tt, 0.28 mV at ss_cold; target 0.25 mV, open
   * - Conversion memory
     - 0.076 mV at most
     - ss_cold; trip after code 252 minus trip after code 0
   * - Comparator offset, mean + 3 sigma
     - 0.81 mV
     - 30 mismatch samples at tt after one auto-zero, extracted comparator
   * - Input noise at 85 C
     - 98.6 uV rms
     - ss_cold, .noise estimate
   * - Supply rejection, 50 mV p-p square wave
     - 1 LSB spread at most
     - every corner
   * - Power, VDD and VREF
     - 428.6 uW
     - tt, 1 MS/s, the input that draws the most, routed control included
   * - Model against transistors
     - 1 LSB at most
     - eight inputs, ff_hot; 0 LSB at tt and ss_cold
   * - Sine pull width, model
     - 1.12 at most
     - 0.95 full scale, 8192 samples
   * - Comparator area
     - 66,844 um2
     - drawn in Magic

2. Transfer function
====================

The four ranges share ground as their lower reference. A range is chosen
against a threshold at seven eighths of the top of the range below it, as
the following table gives.

.. list-table::
   :header-rows: 1

   * - Range D[9:8]
     - Top T(r)
     - Fine LSB
     - Chosen for VIN in
     - Fine code D[7:0]
   * - 0
     - 64 mV
     - 0.25 mV
     - 0 to 56 mV
     - 0 to 223
   * - 1
     - 128 mV
     - 0.5 mV
     - 56 to 112 mV
     - 112 to 223
   * - 2
     - 256 mV
     - 1 mV
     - 112 to 224 mV
     - 112 to 223
   * - 3
     - 1024 mV
     - 4 mV
     - 224 to 1024 mV
     - 56 to 255

A word with range r and fine code k stands for V = (k + 1/2) T(r) / 256.
Its linear equivalent in 0.25 mV units is k times 1, 2, 4 or 16, which
spans 0 to 4080. A threshold is the fine code 224 placed on the tap of the
range below it, so the range search uses the same DAC, taps and comparator
as the fine bits, and a comparator error near a threshold only moves the
input into the neighbouring range, which still holds it. The fine code is
held inside the overlap of the neighbouring ranges (the last column), so a
rising input never reconstructs lower across a threshold, whatever the tap
and DAC errors at the code edges.

The plot below shows the model's transfer function around the three
thresholds at tt, noise off, with its parameters from the block
testbenches of the ``sine`` run at tt (made by ``tools/plot_transfer.py``).

.. image:: transfer.png

3. Ports
========

The ports of the top level are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V, shared with core logic
   * - VIN
     - input
     - 0 to 1.024 V, driven through up to 1 kohm
   * - VREF
     - input
     - 1.024 V reference, also the top plates' common mode
   * - CLK
     - input
     - 16 MHz conversion clock
   * - RST_N
     - input
     - asynchronous reset, active low
   * - EN
     - input
     - converts continuously while high
   * - D[9:0]
     - output
     - D[9:8] range, D[7:0] fine code
   * - VALID
     - output
     - high for clock 14 of every conversion

4. Timing
=========

A conversion takes 16 clocks, as the following table gives. Every output
of the control changes on the rising edge of CLK, except TRACK, AZ and EQ,
which may change on the falling edge. Every window of the auto-zero is
made from the clock by the control, so each scales with the clock period
and none depends on a delay inside a cell.

.. list-table::
   :header-rows: 1

   * - Clock
     - Action
   * - 14, high half
     - Auto-zero starts. AZ and EQ are high, every bottom plate falls to
       VSS, and both top plates are reset to VCM. EQ shorts both stage
       outputs while TOP recovers from the last code. A start from reset
       begins here.
   * - falling edge of 14 to falling edge of 0
     - Store. AZ stays high and EQ is low, and the comparator stores the
       offsets of both stages for 125 ns.
   * - falling edge of 0
     - AZ falls and EQ rises. The top plates float for half a clock with
       every bottom plate on VSS.
   * - 1 to falling edge of 3
     - Track. Every bottom plate follows VIN, and the top plates are reset
       again.
   * - 3, rising edge
     - LADDER_ON rises and the reference ladder draws its current, half a
       clock before the sampling instant and a whole clock before its
       first tap is used, so that its step on VREF settles in track.
   * - falling edge of 3
     - Sampling instant. The top-plate reset opens, and the bottom-plate
       gate about 1 ns later.
   * - 4
     - EQ falls. VIN against 112 mV (code 224 on the 128 mV tap).
   * - 5
     - VIN against 224 mV or 56 mV, which sets the range.
   * - 6 to 13
     - The eight fine bits, MSB first, on the tap of the range.
   * - 14
     - D is loaded, VALID is asserted and LADDER_ON falls.

The store window holds about 3.5 stage-1 time constants at every corner,
so that at most 3% of the stage-1 offset is left (row az_residue). The
ladder draws its current from the rising edge of clock 3 to the end of
clock 13, eleven clocks of sixteen, and is off in auto-zero and the rest
of track.

STROBE is formed inside the comparator as STROBE_EN and not CLK, so it
fires once in the low half of each of the ten compare clocks, and the
control takes DOUT on the next rising edge. The first word appears 17
clocks after the first clock edge with EN high. EN falling ends the
conversion at its last clock and leaves the converter in auto-zero, and
RST_N may be asserted in any clock.

The waveform below is one conversion of 150 mV at tt from the ``wave``
testbench on the schematic, made by ``tools/plot_conversion.py``. Its lower
panel shows VB, which settles on the tap after every bit's charge step,
and the top-plate difference TOP - TOPD that the comparator decides on.

.. image:: conversion.png

5. Electrical characteristics
=============================

The figures below come from the run named in section 5.1. The comparator
is drawn, and every converter testbench simulates its C-only extraction,
while the sampler, bit switches, DAC, ladder and bias are schematics with
estimated wire loads. signoff labels such rows "met on the schematic". A
figure marked model comes from the real-number model of section 8 with its
parameters from that corner's block testbenches.

5.1 Conditions
--------------

The corners are listed below. VREF is 1.024 V through 1 ohm at every
corner, VIN is driven through 1 kohm with 1 ns edges, and CLK, RST_N and EN
through 50 ohm with 0.5 ns edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 85 C
     - low

The figures of this section, and of sections 6 to 10 unless they say
otherwise, come from one ``.ci/run`` on a clean clone of commit 85151b9
with an empty HOME on 2026-12-22, whose ``signoff run
signoff/embranger.toml`` spec check took 1226 s on 8 cores. The whole run
took 25.8 minutes and 170 minutes of CPU and ended with exit status 0.
``signoff/comparator.toml`` ended SIGNOFF PASS, and
``signoff/embranger.toml`` SIGNOFF OPEN, with two rows open on the list
of ``signoff/pending``: first_compare_112mV at ss_cold and ff_hot and
power_design_target (sections 5.5 and 5.6). Every transient testbench ran at ngspice's default
truncation error tolerance (``doc/failures.rst`` 4.11) and with the KLU
solver; the noise testbench runs on the Sparse solver (4.13). The model
parameters of section 8 are those that the agreement bench of this run
extracted at each corner. The tables of section 5.2 to 5.4 were printed from this run's
``spec/values.csv`` by ``tools/datasheet_tables.py``.

5.2 Figures at each corner
--------------------------

The rows of the specification are listed below with the figure at each
corner that the row names, its limit and the testbench figure that gives
it. Every figure comes from the schematic with the extracted comparator,
except agreement, which compares the model with it. A dash marks a corner
that the row does not name.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - function_tt
     - at most 2 LSB
     - 0.4
     - -
     - -
     - convert.max_err_lsb
   * - function
     - at most 2 LSB
     - 0.4
     - 0.4
     - 1.3
     - convert.max_err_lsb
   * - boundary_56mV
     - at most 2 LSB
     - 0.25
     - 0.25
     - 0.25
     - boundary_56.err_lsb
   * - boundary_112mV
     - at most 2 LSB
     - 0.25
     - 0.25
     - 0.25
     - boundary_112.err_lsb
   * - boundary_224mV
     - at most 2 LSB
     - 0.125
     - 0.125
     - 0.125
     - boundary_224.err_lsb
   * - monotonic_56mV
     - at least 0 mV
     - 2.125
     - 2.125
     - 1.875
     - boundary_56.step_mv
   * - monotonic_112mV
     - at least 0 mV
     - 2.25
     - 2.25
     - 2.25
     - boundary_112.step_mv
   * - monotonic_224mV
     - at least 0 mV
     - 2.5
     - 2.5
     - 2.5
     - boundary_224.step_mv
   * - psr
     - at most 2 LSB
     - 1
     - 1
     - 1
     - psr.spread_lsb
   * - noise
     - at most 100 uV rms
     - 90.53
     - 98.6
     - 89.97
     - noise.vn_uv
   * - power
     - at most 500 uW
     - 428.6
     - -
     - -
     - power.total_uw
   * - agreement
     - at most 2 LSB
     - 0
     - 0
     - 1
     - agreement.max_dev_lsb


The project's own rows are listed below in the same way. model_ramp_error
comes from the model alone, and cell_comparator runs the comparator's
block testbench on its extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - psr_ripple_at_20ns
     - at most 2 LSB
     - 0
     - 0
     - 1
     - psr_phase20.spread_lsb
   * - power_design_target
     - at most 420 uW
     - 428.6
     - -
     - -
     - power.total_uw
   * - comparator_decisions_ff_low_supply
     - at most 0
     - -
     - -
     - 0
     - cell_comparator.errors
   * - ladder_taps_after_switch_on
     - at most 0.25 LSB
     - 0.062
     - 0.02592
     - 0.01564
     - cell_ladder.tap_err_lsb
   * - recovery_after_full_scale
     - at most 2 LSB
     - 0
     - 0
     - 1
     - recovery.max_err_lsb
   * - conversion_memory
     - -0.125 to 0.125 mV
     - 0
     - -0.076
     - -0.025
     - memory.memory_mv
   * - input_step_before_sampling
     - at most 2 LSB
     - 0.5
     - 1.5
     - 0.5
     - track_step.max_err_lsb
   * - first_compare_112mV
     - at most 0.25 mV
     - 0.1562
     - 0.2812
     - 0.4062
     - range_trip.err_mv
   * - az_residue
     - at most 3 %
     - 1.27
     - 0.7415
     - 2.092
     - az_residue.residue_pct
   * - strobe_low_half_only
     - at most 0
     - 0
     - 0
     - 0
     - wave.strobes_high
   * - strobe_every_compare
     - 10 to 10
     - 10
     - 10
     - 10
     - wave.strobes_low
   * - sampling_order
     - at least 0.3 ns
     - 1.129
     - 1.351
     - 0.9785
     - wave.order_ns
   * - model_ramp_error
     - at most 2 LSB
     - 0
     - 0
     - 1
     - sine.max_err_lsb


The power at the input that draws the most (254 mV) splits into 324.0 uW
from VDD and 104.6 uW from VREF, which carries the ladder's 128 uA from
clock 3 to clock 13 and the bias cell's 10 uA. The control is the routed
netlist from the OpenROAD flow at transistor level, with its clock tree
and buffers. The rows of the control's testbenches and of its flow
simulate no corner, and section 9 gives them.

5.3 Mismatch
------------

The offset and the three boundaries were run with fixed-seed mismatch at
tt. Every DAC unit of the weights 2 to 128 and every ladder strip is its
own instance, so each draws its own mismatch. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - offset
     - -1.5 to 1.5 mV
     - -0.3788 to 0.8054 (mean -+ 3 sigma of 30)
     - -
     - -
     - offset.vos_mv
   * - boundary_56mV_mismatch
     - at most 2 LSB
     - 0.25 to 0.25 (10 samples)
     - -
     - -
     - boundary_56.err_lsb
   * - monotonic_56mV_mismatch
     - at least 0 mV
     - 1.875 to 2.125 (10 samples)
     - -
     - -
     - boundary_56.step_mv
   * - boundary_112mV_mismatch
     - at most 2 LSB
     - 0.25 to 0.25 (10 samples)
     - -
     - -
     - boundary_112.err_lsb
   * - monotonic_112mV_mismatch
     - at least 0 mV
     - 1.75 to 2.25 (10 samples)
     - -
     - -
     - boundary_112.step_mv
   * - boundary_224mV_mismatch
     - at most 2 LSB
     - 0.125 to 0.375 (10 samples)
     - -
     - -
     - boundary_224.err_lsb
   * - monotonic_224mV_mismatch
     - at least 0 mV
     - 2.5 to 3.5 (10 samples)
     - -
     - -
     - boundary_224.step_mv
   * - offset_ss_cold
     - -1.5 to 1.5 mV
     - -
     - -0.4976 to 0.5776 (mean -+ 3 sigma of 10)
     - -
     - offset.vos_mv
   * - offset_ff_hot
     - -1.5 to 1.5 mV
     - -
     - -
     - -0.4848 to 0.9848 (mean -+ 3 sigma of 10)
     - offset.vos_mv
   * - recovery_mismatch
     - at most 2 LSB
     - -
     - 0 to 1 (3 samples)
     - -
     - recovery.max_err_lsb
   * - conversion_memory_mismatch
     - -0.125 to 0.125 mV
     - -
     - -0.075 to -0.074 (3 samples)
     - -
     - memory.memory_mv


5.4 At 2 MS/s
-------------

The stretch rows run the same schedule from a 32 MHz clock at ss_cold.
They are printed on every run and gate nothing. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Figure
   * - sine_pull
     - at most 1.3
     - 1.093
     - 1.082
     - 1.116
     - sine.pull_width
   * - function_2MSps
     - at most 2 LSB
     - -
     - 1.075
     - -
     - convert.max_err_lsb
   * - boundary_56mV_2MSps
     - at most 2 LSB
     - -
     - 0.75
     - -
     - boundary_56.err_lsb
   * - boundary_112mV_2MSps
     - at most 2 LSB
     - -
     - 2
     - -
     - boundary_112.err_lsb
   * - boundary_224mV_2MSps
     - at most 2 LSB
     - -
     - 0.375
     - -
     - boundary_224.err_lsb
   * - monotonic_56mV_2MSps
     - at least 0 mV
     - -
     - 1.625
     - -
     - boundary_56.step_mv
   * - monotonic_112mV_2MSps
     - at least 0 mV
     - -
     - 0
     - -
     - boundary_112.step_mv
   * - monotonic_224mV_2MSps
     - at least 0 mV
     - -
     - 3.5
     - -
     - boundary_224.step_mv
   * - offset_2MSps
     - -1.5 to 1.5 mV
     - -
     - -10.08 to -1.69 (mean -+ 3 sigma of 30)
     - -
     - offset.vos_mv
   * - psr_2MSps
     - at most 2 LSB
     - -
     - 1
     - -
     - psr.spread_lsb
   * - noise_2MSps
     - at most 100 uV rms
     - -
     - 1.811e+04
     - -
     - noise.vn_uv
   * - power_2MSps
     - at most 500 uW
     - -
     - 426
     - -
     - power.total_uw
   * - agreement_2MSps
     - at most 2 LSB
     - -
     - 23
     - -
     - agreement.max_dev_lsb


The noise estimate at 32 MHz is not a noise, as section 6 explains. The
offset search reaches +-25.6 mV in nine compares, and the 30 samples at
32 MHz trip between -8.45 and -3.45 mV (-10.08 mV, mean minus 3 sigma, in
this run). The store window there is 1.77 stage-1
time constants, and az_residue, run once at ss_cold with a 32 MHz clock
outside CI, leaves 13.3 % of the imposed offset. The model's agreement at
32 MHz misses by 23 LSB in range 0, because its sampling testbench's trip
search reads 4.7 mV there, where the unsettled preamplifier's memory of
earlier decisions dominates, and the model takes that as a static offset.
All three stand in ``signoff/pending``.

5.5 Power against the input
---------------------------

The power testbench converts one input, and the charge that the DAC draws
from VREF depends on its code, so the testbench converts the input that
drew the most in the sweep below. Each figure is one run of the power
testbench at tt (``signoff sim signoff/embranger.toml power --corner tt
--at vin=...``, outside CI) on the schematic with the extracted comparator
and the routed control on the kit's cells, with the ladder on from clock
3. The runs at 30, 150 and 1000 mV had the sampler's gate dummies of
failure note 2.11, which were not kept and switch once a conversion on
the switch rail; the others had the sampler as it is.

.. list-table::
   :header-rows: 1

   * - Input
     - Word
     - VDD
     - VREF
     - Total
   * - 30 mV
     - range 0, code 120
     - 321.8 uW
     - 100.7 uW
     - 422.5 uW
   * - 60 mV
     - range 1, code 120
     - 323.1 uW
     - 100.8 uW
     - 423.9 uW
   * - 150 mV
     - range 2, code 150
     - 325.7 uW
     - 100.9 uW
     - 426.6 uW
   * - 230 mV
     - range 3, code 57
     - 324.0 uW
     - 104.7 uW
     - 428.6 uW
   * - 254 mV
     - range 3, code 63
     - 324.0 uW
     - 104.6 uW
     - 428.6 uW
   * - 383 mV
     - range 3, code 95
     - 324.0 uW
     - 104.5 uW
     - 428.5 uW
   * - 500 mV
     - range 3, code 125
     - 323.6 uW
     - 104.3 uW
     - 427.9 uW
   * - 1000 mV
     - range 3, code 250
     - 323.6 uW
     - 102.8 uW
     - 426.4 uW

254 mV reads 428.65 uW and 230 mV 428.64 uW, so the testbench converts
254 mV (code 63), where a charge model of the DAC also puts the most
charge drawn from VREF in range 3. The target of 420 uW is missed by
8.6 uW (failure note 3.11) and stands open in ``signoff/pending``; the
limit of 500 uW is met.

5.6 Range decisions
-------------------

The range testbench converts inputs about a threshold, four conversions in
a row, and moves the input after each word by 0.25, 0.125, 0.0625 and
0.03125 mV toward the decision's trip, so that it ends within 31 uV of the
input at which the range decision trips. At 112 mV it reads D9, the
decision of clock 4 (row first_compare_112mV at every corner, section
5.2). The runs below were made once, outside CI, with the same testbench
on the schematic with the extracted comparator and without mismatch: the
clock-5 decisions at 56 and 224 mV read D8 (224 mV with steps four times
larger), and the fine-code transition from code 220 to 221 on the 128 mV
tap (110.5 mV) reads D0. They give the trip of a fine decision beside
that of the first compare.

.. list-table::
   :header-rows: 1

   * - Decision
     - tt
     - ss_cold
     - ff_hot
   * - 56 mV, clock 5
     - -
     - 55.97 mV
     - -
   * - 224 mV, clock 5
     - -
     - 223.88 mV
     - -
   * - code 220 to 221 (110.5 mV), clock 13
     - 110.47 mV
     - 110.47 mV
     - 110.16 mV

The fine decisions at tt and ss_cold trip 0.03 mV low, and at ff_hot
0.34 mV low. At ff_hot the clock-4 trip lies nearly as low as the fine
decisions there, which is mostly the offset of the sampled state (failure
note 2.13); at ss_cold the first compare trips 0.25 mV below the fine
decisions.

The clock-4 trip depends on the conversion before, so it was also found
once with each searched conversion right after a conversion of 1010 mV,
and right after one of 10 mV, outside CI (the range testbench with a
second input source, on the clean-clone run's netlists of commit
85151b9). The results are listed below with the testbench's own order, in
which each searched input follows one within 0.5 mV of it.

.. list-table::
   :header-rows: 1

   * - Conversion before each searched one
     - tt
     - ss_cold
     - ff_hot
   * - the previous searched input (the testbench)
     - 111.84 mV
     - 111.72 mV
     - 111.59 mV
   * - 1010 mV, code 252 of range 3
     - 111.84 mV
     - 111.78 mV
     - 111.59 mV
   * - 10 mV, range 0
     - 111.84 mV
     - 111.72 mV
     - 111.59 mV

No order puts the trip lower than the testbench's own, so the testbench
keeps it.

5.7 Reference input
-------------------

VREF feeds the reference ladder, the top-plate resets (VCM) and the bias
branch. The ladder switches on at the rising edge of clock 3. From then
VREF must source the ladder's 128 uA (at tt; 116 to 145 uA over the
corners) as a step, and the charge that the ladder switch's 600 um gate
(about 1.7 pF) couples as its gate falls from VDD, and be settled within
about 2 mV by the sampling instant, half a clock (31 ns) later. 2 mV of
VREF moves the 128 mV tap by 0.25 mV, which the first compare at clock 4
takes as error at the 112 mV threshold. A source of about 15 ohm at
10 MHz, or about 1.6 nF of decoupling at the VREF pin, meets this. The
step comes once a conversion, in track, and no compare clock holds one:
the ladder switches off at the end of clock 13, after the last compare.
The testbenches drive VREF through 1 ohm.

6. Noise
========

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the input noise is an estimate. The noise testbench runs
``.noise`` on the comparator's extracted netlist in the high half of a
compare clock, integrates the output noise to 1 GHz and refers it to the
input with the preamplifier gain reached at STROBE, half a clock after a
DAC step. It adds in power the noise frozen on the storage capacitors when
AZ opens, 2kT(1 + gamma A1)/(A1^2 C1) and the C2 term over A1 A2, and the
sampled kT/C of TOP and TOPD with the DAC's own capacitance at the corner
plus its wire. gamma is taken in the same run from one unit of the
stage-1 pair at the pair's own bias, as its drain noise over 4kT gm. The
parts at 85 C are listed below.

.. list-table::
   :header-rows: 1

   * - Part at 85 C (uV rms, estimate)
     - tt
     - ss_cold
     - ff_hot
   * - decision noise
     - 69.2
     - 81.8
     - 64.2
   * - frozen on C1 and C2
     - 32.5
     - 32.2
     - 34.0
   * - sampled kT/C of TOP and TOPD
     - 48.5
     - 44.5
     - 53.1
   * - noise.vn_uv, the sum in power
     - 90.5
     - 98.6
     - 90.0

The design target of 85 uV at every corner is not reached, and the
neutralization capacitors that hold the auto-zero residue cost about
5 uV at ss_cold (failure notes 1.19 and 1.20). The estimate at the corner
crossings is recorded in ``doc/crossings.rst``.

At ss_cold with a 32 MHz clock the same testbench reads 18.1 mV, because
the preamplifier has not settled at STROBE in a 15.6 ns half clock and the
gain reached there collapses, so that figure is a limit of the method
rather than a noise.

The model draws the decision noise for every comparison and the fixed part
once a sample, from the parameters vn and ktc of section 8. A 0.95
full-scale sine of 8192 samples, 127 cycles, fitted with each sample
weighted by its range's step over the square root of 12
(``embranger/sinefit.py``), gives the pull widths below. An ideal
quantiser gives 0.99 for this record.

.. list-table::
   :header-rows: 1

   * - Pull width (model)
     - tt
     - ss_cold
     - ff_hot
   * - range 0
     - 1.565
     - 1.513
     - 1.780
   * - range 1
     - 1.184
     - 1.171
     - 1.230
   * - range 2
     - 1.055
     - 1.033
     - 1.047
   * - range 3
     - 0.991
     - 0.991
     - 0.993
   * - sine.pull_width, all samples
     - 1.093
     - 1.082
     - 1.134

The histogram below is the ``sine`` run at tt (made by
``tools/plot_sine.py``). Range 0 is widest, because the input noise of
about 80 uV is comparable with its quantisation noise of 72 uV.

.. image:: sine_pull.png

7. Layout
=========

The comparator is drawn by ``layout/comparator.tcl`` in Magic from the
kit's device generators. The stage-1 pair is common-centroid (ABBA) with
dummies, the stage-2 and latch pairs are interdigitated and mirrored, C1
and C2 stand in MIM rows with dummies, and every pair takes two adjacent
routing tracks of equal length with a VSS shield between pairs. The ports
lie on metal 3.

The drawn comparator is signed off alone by ``signoff/comparator.toml``
(kind analog), with the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - area
     - 66,844 um2
   * - DRC, kit's KLayout deck
     - no violation
   * - LVS
     - 108 devices and 10 ports match
   * - C-only extraction
     - 2,569 fF of wiring
   * - half_lsb_after_overload (trip point +-125 uV right after 0.9 V overloads)
     - 0 wrong at tt, ss_cold and ff_hot, extracted
   * - trip point (stretch)
     - between -40 and -24 uV at tt, ss_cold and ff_hot, extracted

The plot below is made by ``tools/plot_layout.py`` from the built GDS. The
MIM row (C1, C2 and their dummies, the band-limiting, neutralization and
equalizer-delay capacitors)
stands above the routing channel and the device rows below it.

.. image:: comparator_layout.png

The sampler, the bit switches, the DAC, the ladder and the bias are not
drawn. The conversion control is placed and routed by the kit's stock
OpenROAD flow (section 9), whose layout is not merged with the analog
cells.

8. Model
========

The real-number model, ``model/embranger_model.sv``, is SystemVerilog
around the real ``rtl/sar_ctrl.sv`` and runs in Icarus. Each of its four
parts is written as its equation.

Sampler
   After a track time t the plates hold VIN (1 - exp(-t / tau)) plus the
   sampling offset, because every plate starts the track phase from VSS.
   With the noise on, the fixed noise (ktc) is drawn once a sample.

Capacitor DAC
   V_dac = V_B C_on / C_total over the nine plates (128 units down to 1,
   and the terminating unit), and the comparator sees
   a (V_sampled - V_dac), where a = C_total / (C_total + C_top) is the
   attenuation by the top-plate parasitics.

Ladder taps
   V_B settles towards the selected tap through the tap's source
   resistance into C_eff = C_vb + C_on (S - C_on) / S, with
   S = C_total + C_top. A plate that switches first shares its charge with
   V_B through TOP.

Comparator
   DOUT is high when a (V_sampled - V_dac) exceeds the residual offset
   after auto-zero, with the decision noise (vn) added when the noise is
   on. The noise is drawn by ``$dist_normal`` from a named seed given on
   the command line.

Every run that uses the model first takes its parameters from block
testbenches at its own corner (``embranger/params.py``). It runs the decks
of ``benches/model/`` and the noise testbench on the corner's models and
cells (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, with the comparator's
extraction) and writes ``model.params`` into its own run folder. The
parameters and how each is taken are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Testbench
     - Method
   * - tap0 to tap3
     - ladder.sp
     - operating point of each tap through its mux
   * - rtap0 to rtap3
     - ladder.sp
     - a 1 A AC current into VB at 1 Hz
   * - cunit, weight8 to weight0, cvb
     - dac.sp
     - each plate's share of the TOP swing at 1 MHz, core held in a compare state
   * - ctop
     - sample.sp, sampling.sp
     - attenuation between two sampled states (VREF and 32 mV)
   * - track_tau
     - sample.sp
     - 50 % and 90 % crossings of the MSB plate in track
   * - sample_offset
     - sample.sp
     - VB - VIN less (TOP - TOPD) over the attenuation, after the sampling instant
   * - vos
     - sample.sp
     - trip point by a binary search of the reference in nine compares, after a full-scale code and one auto-zero
   * - vn
     - noise.sp
     - decision noise, .noise estimate
   * - ktc
     - noise.sp
     - kT/C of TOP and TOPD and the noise frozen on C1 and C2, estimate

The parameters of the three corners are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - tap0, tap1, tap2 (mV)
     - 64.004, 128.007, 256.015
     - 63.999, 127.997, 255.995
     - 63.994, 127.988, 255.976
   * - tap3 (mV)
     - 1023.86
     - 1023.88
     - 1023.84
   * - rtap0 to rtap3 (ohm)
     - 709, 996, 1566, 671
     - 749, 1086, 1726, 875
     - 654, 893, 1387, 472
   * - cunit (fF)
     - 16.02
     - 19.08
     - 13.31
   * - weight8 to weight0
     - 128 to 1, and 1
     - 128 to 1, and 1
     - 128 to 1, and 1
   * - ctop (fF)
     - 373
     - 388
     - 375
   * - cvb (fF)
     - 172
     - 177
     - 165
   * - track_tau (ns)
     - 7.45
     - 11.72
     - 5.95
   * - sample_offset (uV)
     - 45
     - 11
     - 114
   * - vos (uV)
     - -60
     - -7
     - -71
   * - vn (uV rms, estimate)
     - 61.0
     - 63.5
     - 64.2
   * - ktc (uV rms, estimate)
     - 51.2
     - 41.5
     - 61.4

The weights come out exactly binary, because the schematic's MIM units
carry no mismatch at the nominal corner and no parasitics until drawn. At
ss_cold with a 32 MHz clock the preamplifier has not settled at STROBE, the
noise testbench's gain there is negative, and the parameter file leaves vn
and ktc out. The model then runs with its noise off only, which is all
that the agreement needs.

The ``agreement`` testbench converts eight inputs, two in each range, on
code centres and at least 4 mV from every threshold (16.125, 40.125,
70.25, 100.25, 140.5, 200.5, 402 and 898 mV), with the whole converter on
transistors and with the model, noise off, at the same corner. Its figure
is the largest difference between the two reconstructions in fine LSB of
the input's range. The ``sine`` testbench first runs the model alone on
the same inputs, noise off, and gives its largest error against the
input (row model_ramp_error). The
results are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - tt, transistors / model
     - ss_cold, transistors / model
     - ff_hot, transistors / model
   * - 16.125 mV
     - 0-64 / 0-64
     - 0-64 / 0-64
     - 0-65 / 0-65
   * - 40.125 mV
     - 0-160 / 0-160
     - 0-160 / 0-160
     - 0-161 / 0-161
   * - 70.25 mV
     - 1-140 / 1-140
     - 1-140 / 1-140
     - 1-141 / 1-140
   * - 100.25 mV
     - 1-200 / 1-200
     - 1-200 / 1-200
     - 1-201 / 1-200
   * - 140.5 mV
     - 2-140 / 2-140
     - 2-140 / 2-140
     - 2-140 / 2-140
   * - 200.5 mV
     - 2-200 / 2-200
     - 2-200 / 2-200
     - 2-200 / 2-200
   * - 402 mV
     - 3-100 / 3-100
     - 3-100 / 3-100
     - 3-100 / 3-100
   * - 898 mV
     - 3-224 / 3-224
     - 3-224 / 3-224
     - 3-224 / 3-224
   * - agreement.max_dev_lsb
     - 0
     - 0
     - 1

A word is written as range-code. In the run of section 5.1 the model gives
the same eight words as the transistors at tt and ss_cold. At ff_hot the
transistors read the four inputs of ranges 0 and 1 one code above their
centres, and the model the two of range 0, which is the 1 LSB of rows
agreement and model_ramp_error there; the model's vos at ff_hot reads
-71 uV in this run against -101 uV in the run of commit 2097140. In the
run of commit 39c2585,
whose model sampling testbenches took 2 ns steps (failure note 4.12), the
model read 70.25 and 100.25 mV at 1-140 and 1-200 at ff_hot, so agreement
there was 1 LSB. At ss_cold with a 32 MHz clock
(agreement_2MSps, a stretch row) it misses by 23 LSB in range 0, because
its vos of 4.7 mV comes from a trip search in which the unsettled
preamplifier's memory of earlier decisions dominates (section 5.4).

The plot below shows the model's transfer function around the thresholds,
noise off, with the tt parameters of the ``sine`` run (made by
``tools/plot_transfer.py``).

.. image:: transfer.png

9. Conversion control
=====================

The control, ``rtl/sar_ctrl.sv``, is synthesisable SystemVerilog. Its
outputs are listed below.

.. list-table::
   :header-rows: 1

   * - Output
     - Width
     - Function
   * - track
     - 1
     - high in clocks 1 to 3, falls on the falling edge of clock 3
   * - az
     - 1
     - high from clock 14 to the falling edge of clock 0, and while idle
   * - eq
     - 1
     - high in the first half of clock 14, low in the store window to the
       falling edge of clock 0, high again until clock 4, and high while
       idle
   * - strobe_en
     - 1
     - enables STROBE in the ten compare clocks 4 to 13
   * - ladder_on
     - 1
     - switches the ladder on from the rising edge of clock 3 to the end
       of clock 13
   * - sel
     - 4
     - one-hot tap select (64, 128, 256 mV, VREF), all low while tracking
   * - bit_on
     - 9
     - bottom plates on VB (bit 0 is the terminating unit), all high while tracking
   * - d
     - 10
     - the word, loaded in clock 14
   * - valid
     - 1
     - high for clock 14

The control's testbenches run in Icarus and are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Testbench
     - Limit
     - Figure
   * - logic_bench (logic.failures)
     - tests/logic/embranger_tb.sv around the model
     - 0
     - 0 of 7,080 words
   * - logic_reset (logic.unknown_outputs)
     - tests/logic/reset_tb.sv, control and model
     - 0
     - 0 of 12,129 samples of every output bit
   * - control_words_and_thresholds (control.failures)
     - tests/logic/sar_ctrl_tb.sv around an ideal converter
     - 0
     - 0 of 101 checks

The logic testbench (``tests/logic/embranger_tb.sv``) converts ramps
across the 56, 112 and 224 mV thresholds in fine steps, rising and
falling, every code of every range, and large and small inputs in both
orders, 1,770 words for each parameter set. It runs with the nominal
parameters and with three sets whose taps are shifted so that only the
fine-code limits keep a rising input from reconstructing lower. Every word
must equal the ideal transfer function for the taps of its set. The reset
testbench (``tests/logic/reset_tb.sv``) samples every output bit of the
control and of the model early and late in every half clock, after power-up,
after RST_N asserted in each of the 16 clocks in either half, and after EN
falls in each clock in either half.

The control is placed and routed by the kit's stock OpenROAD flow
(``flow/``, sky130_fd_sc_hd) with the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) libraries and a 5 % derate at 16 MHz. Each corner is timed
on the routed netlist with its parasitics in its own session, with only
that corner's library loaded. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - flow_routed (routing DRC markers, antenna nets, unrouted nets)
     - 0
     - 0 (0, 0, 0 of 292 signal nets)
   * - flow_setup_slow, ss_n40C_1v60
     - at least 0 ns
     - 15.639 ns
   * - flow_hold_slow, ss_n40C_1v60
     - at least 0 ns
     - 0.222 ns
   * - flow_setup_fast, ff_n40C_1v95
     - at least 0 ns
     - 17.809 ns
   * - flow_hold_fast, ff_n40C_1v95
     - at least 0 ns
     - 0.110 ns

The SDC gives DOUT 70 % of the period as input delay, because the
comparator decides in the low half of a compare clock, and EN, RST_N and
every output 20 %. The worst setup path at both corners runs from DOUT to
D[3], and the worst hold check is the removal of RST_N. The flow took
115 s in the build of section 5.1, and up to 285 s in earlier builds on
this machine.

The power testbench runs the routed netlist on the kit's cells at
transistor level, so its current includes the clock tree and the flow's
buffers. The flow runs once, in the build, and the flow bench
(``make flow-figures``) prints the figures of that same run; make runs
the flow again first if one of its sources is newer.

10. Planted faults
==================

Four faults are planted by signoff, each as a patch on a copy of the
project, and each must turn a passing row into a failing one. They are
listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ladder_tap_on_wrong_strip
     - the 128 mV tap switch wired one third of a unit above its tap
     - ladder_taps_after_switch_on, the ladder's block testbench on transistors (about 43 LSB at every corner)
   * - ladder_unit_long
     - the ladder unit above the 256 mV tap drawn at L = 9.53 um in place of 7.53 um, so the three low taps sit 1.4 % low
     - model_ramp_error, the model fed by that corner's block testbenches (3 LSB at tt)
   * - floor_mid_off_by_one
     - the fine-code floor of ranges 1 and 2 written as 111 in place of 112
     - logic_bench
   * - layout_abba_unit
     - one unit of the stage-1 pair drawn on the other side
     - LVS of the comparator (signoff/comparator.toml)

11. What was not run
====================

The following were not run:

- the whole converter at the corner crossings (the block testbenches were,
  as ``doc/crossings.rst`` records);
- mismatch at any corner other than tt, except the offset rows (10 samples
  at ss_cold and ff_hot), recovery and the conversion memory (3 samples at
  ss_cold each);
- the clock-4 trip with mismatch, and the 56 and 224 mV trips at tt and
  ff_hot (section 5.6 gives them at ss_cold, once);
- the power testbench at corners other than tt, and its input sweep again
  after the sampler's gate dummies for the five inputs run before them
  (section 5.5);
- the ripple phase sweep at ff_hot beyond 20 and 64 ns, and the sweep
  again after the auto-zero was made from the clock;
- layout of the sampler, bit switches, DAC, ladder and bias, so their
  parasitics are estimated wire loads;
- the model against the transistors with mismatch, and the sine on
  transistors;
- a routed layout of the control merged with the analog cells, and LVS of
  the control (the flow's own LVS does not run as installed);
- the whole ``.ci/run`` pinned to 2 cores; the run of section 5.1 used
  170 minutes of CPU, which two cores at the same speed a core need at
  least 85 minutes for, against the limit of 120 minutes there.

12. Testbench run times
=======================

The run of section 5.1 spent its time as listed below, from the file
times of each run folder in ``build/signoff/embranger/spec``. Every run is
one ngspice or Icarus process on one thread, timed while eight ran side
by side. One core runs a fixed Python loop up to 1.7 times slower with
all eight busy than alone, so these minutes read high against an idle
machine; the loop took 2.49 s on the idle machine just before the run and
1.39 s just after it, against 1.31 s before the run of commit 2c92c7f,
so this machine's speed moved during the run. The total is the sum over
the runs of a testbench, corners, samples and the 32 MHz runs of the
stretch rows included.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - Total (min)
     - Longest run (min)
   * - offset
     - 80
     - 30.6
     - 0.6
   * - agreement
     - 4
     - 15.9
     - 4.3
   * - recovery
     - 6
     - 14.5
     - 2.6
   * - psr
     - 4
     - 12.1
     - 3.4
   * - convert
     - 4
     - 12.1
     - 3.3
   * - boundary_56
     - 14
     - 11.7
     - 1.0
   * - boundary_224
     - 14
     - 11.3
     - 0.9
   * - boundary_112
     - 14
     - 10.6
     - 0.9
   * - psr_phase20
     - 3
     - 9.4
     - 3.2
   * - power
     - 2
     - 9.4
     - 4.9
   * - sine
     - 3
     - 5.6
     - 1.9
   * - memory
     - 6
     - 4.9
     - 0.9
   * - range_trip
     - 3
     - 3.9
     - 1.4
   * - az_residue
     - 3
     - 3.0
     - 1.1
   * - noise, wave, track_step, cell_comparator, cell_ladder, logic, control, flow
     - 19
     - 6.3
     - 1.1

The spec check took 1226 s of wall time for these 161.5 minutes, and the
planted faults took 145 s more. ``signoff/comparator.toml`` ran before
it, beside the flow, the Python tests and the logic benches (its spec
check in 41 s). The whole ``.ci/run`` took 25.8 minutes and 170 minutes of
CPU, within the aim of 30 minutes and 200 minutes. A later clean-clone run
of commit 625e49d, whose decks derive each search's reach from its own
units and whose search tests share one helper, gave every figure the
same in 25.8 minutes and 169 minutes of CPU (spec check 1224 s, faults
176 s). The clean-clone run of commit 2c92c7f took 23.7 minutes and 156 minutes of CPU, and its
testbenches 148.6 minutes by the same count.

The two testbenches added since, memory (six runs) and range_trip (three),
took 8.8 of these minutes. Every converter testbench now ends 5 ns after
its last word closes, at clock 15 of its last conversion, in place of two
clocks into the next one, which shortens the boundary runs by 8 % and the
single conversion of track_step by 15 %, and the offset testbench no
longer compiles its search in each of its 80 runs. The testbenches common
to both runs took 152.7 minutes against 148.6, so those savings did not
pay for the two new testbenches on this machine: the run grew by about
9 % in CPU and by 2.1 minutes of wall time.

The run of commit 39c2585 had taken 41.5 minutes and 284 minutes of CPU.
The changes since, each checked on the figures named, are listed below
with the time of one run before and after, timed on this machine with at
most seven other runs beside it, so the ratios count rather than the
minutes.

.. list-table::
   :header-rows: 1

   * - Change
     - Run timed
     - Before
     - After
   * - KLU solver for every transient testbench (``[spice] init``; same
       power, words and offset trips)
     - power at tt; recovery at tt; three offset samples at tt
     - 6.7 min; 97 s; 0.33 min each
     - 3.4 min; 81 s; 0.29 min each
   * - overload testbench at 1 ns max step in place of 50 ps (same trip
       points and decisions at every corner)
     - overload, three corners
     - 9.6 min
     - 2.0 min
   * - agreement ramp at 2 ns max step, word vectors saved only (same
       words at ff_hot, 16 and 32 MHz)
     - transistor ramp at ff_hot
     - 221 s
     - 148 s
   * - az_residue at 1 ns max step in place of 0.2 ns (0.473 to 0.463 %)
     - az_residue at ss_cold
     - 2.4 min
     - 1.4 min
   * - flow run once, in the build; the flow bench prints its figures
     - flow bench
     - one flow run, 115 to 285 s
     - none
   * - model_ramp_error run by the sine bench on its own parameters
     - model_ramp at three corners
     - 3 parameter extractions
     - none

The Python tests, the logic benches and the comparator's sign-off now run
beside the flow, which spends most of its time on one core. The machine's
speed also varies: during the slowest earlier run the same Python loop
took two to three times as long as during this one, so the minutes of two
runs compare only roughly. The whole ``.ci/run`` pinned to 2 cores was not
run (section 11).
