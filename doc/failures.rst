.. ============================================================================
.. failures.rst  Design failures met and how each was fixed
.. ============================================================================

=================
Design failures
=================

Each note gives the failure as it was seen in simulation, its cause and its
fix. The notes are grouped by block.

1. Comparator
=============

1.1 Latch hysteresis
   The StrongARM outputs drove the NAND SR latch directly. The latch's input
   load depended on the previous decision, so inputs of +-0.3 mV (10 mV at
   the latch) followed the last decision. Fix: equal inverters on both latch
   outputs, then a NOR SR latch.

1.2 Preamplifier gain too low
   With L = 0.15 um input pairs, A1 and A2 were 6.4 and 6.1, because the
   pair's output resistance (about 30 kohm) sat in parallel with the load.
   Fix: L = 0.5 um in stage 1 and 0.3 um in stage 2, for A1 and A2 of about
   9.5 to 10.

1.3 Decision noise too high
   The first cut gave 98 uV at 85 C from a bandwidth near 125 MHz and the
   flicker noise of a small pair (the kit's model also gives an excess noise
   factor near 1.64 for the stage-1 device). Fix: band-limiting capacitors
   across each stage's outputs, a 64/0.5 stage-1 pair, and the current moved
   into stage 1 (85 uA and 19 uA). The decision noise is now 60 to 62 uV.

1.4 Memory after overload
   With the band-limited stages, a 0.9 V overload followed by -1 mV reached
   only 70% of its latch input at STROBE, about 0.27 mV of memory referred
   to the input. Fix: a pMOS equaliser across each stage's outputs, on from
   4.7 ns after STROBE until 4.7 ns after the next rising edge; the latch
   input is then 98% settled.

1.5 Latch offset
   A 2/0.15 latch pair gave a mean plus 3 sigma of 0.69 mV. Fix: a 4/0.3
   pair, for 0.33 mV.

1.6 Timestep too small in the block testbench
   At a 20 ps print step, a clock pulse written as {tc/2-tr} put two
   breakpoints 1e-23 s apart. Fix: a 50 ps step.

1.7 Comparisons in ngspice control blocks
   ``<`` and ``>`` in ``.control`` are taken as file redirection, which made
   stray files and broke the checks. Fix: ``lt`` and ``gt``, and samples
   read on the ``linearize`` grid.

1.8 Tail currents set for another reference
   The comparator's tails were sized for a 4/1 reference diode at 10 uA,
   while the first bias cell had an 8/1 diode at 14 uA, so every tail would
   have run at about 72% of its design current. Fix: the bias cell is the
   4/1 diode fed through a 0.69/65 res_high_po, and the comparator testbench
   uses the bias cell itself.

1.9 Auto-zero switches too small for the shorter auto-zero phase
   Once auto-zero became its own phase of 1.5 clocks, the 0.42/0.84 um
   switches that reset the 2 pF storage capacitors left several millivolts
   of the previous conversion on the stored nodes at ss_cold. Eight
   conversions of 40 mV drifted from code 160 to 158 with a quiet supply.
   Fix: switches four times wider, which settle C1 in the phase; the same
   run then spread by one code.

1.10 First compare after sampling overloaded
   At ss_cold, 111 mV converted in range 2. The bottom-plate gate's charge
   moves the floating VB by about 30 mV at the sampling instant, which
   drove the second stage into saturation, and nothing equalized the stages
   before the first STROBE, because the equalizer followed STROBE alone.
   The latch input still read +58 mV at STROBE for a -0.9 mV input. Fix:
   the equalizer is also on while STROBE_EN and AZ are both low, and it
   releases 4.7 ns after the rising edge of clock 4 as in every compare.
   The same input then converts in range 1.

1.11 Storage switches nearly off at ss_cold
   After a full-scale code the recovery testbench converted 30.125 mV as
   25 mV and 57.25 mV in range 0 at ss_cold (20 LSB). With VR near 1.1 V on
   a 1.7 V supply at -40 C, both devices of each storage switch had almost
   no overdrive, and x2 and x3 still held 45 to 170 mV of the previous
   state when AZ fell. Fix: the four pMOS storage switches are
   pfet_01v8_lvt with L = 0.35 um, and stage 1's are three times wider
   (10.08 um). With that alone the error was still 11 LSB.

1.12 Preamplifier overload stored as offset
   At the start of AZ the bottom plates fall from the last code to VSS and
   drive TOP to about 0.08 V. Stage 1 saturates and recovers through R1 C1
   (25 to 37 ns), which left 84 to 117 mV on C1 after a full-scale code.
   Fix: the stage equalizers stay on for the first 30 ns of AZ, from a late
   copy of AZ made in the cell by a res_high_po and MIM delay (RAZ, CAZ)
   and one inverter. About 3 mV remains on stage 1 when AZ falls at
   ss_cold, and the recovery testbench gives 1 LSB there.

1.13 Equalizer pulse with narrow storage switches
   With the pulse and 3.36 um LVT switches the error was 2 LSB at ss_cold,
   because the switch resistance and the weak equalizer at 1.7 V left
   about 18 mV on C1 when the equalizer opened. Fix: the stage-1 switches
   widened to 10.08 um, as in 1.11.

1.14 Stored charge lost in overload at ff, 85 C, 1.7 V
   The comparator's testbench decided +0.3 mV wrong two compares after a
   +0.9 V overload at ff, 85 C, 1.7 V with resistors and capacitors low,
   one of the corner crossings. The 1.1 V stage-1 overload lifted one x2
   node to within 50 mV of VDD, and the off LVT pMOS storage switch (gate
   at VDD) leaked about 3 mV from C1; C2 behaved the same way. Fix:
   diode-connected nMOS clamps across o1 (1/0.15) and o2 (0.42/0.15),
   which hold the overload near 0.8 V so that the stored nodes stay about
   0.2 V below VDD. They are off for small inputs, and the switch sizes
   that settle at ss, -40 C are kept. The row
   comparator_decisions_ff_low_supply keeps the case.

1.15 Stage 2 slowed by the drawn wiring
   With the comparator simulated from its extracted layout, the noise
   estimate at 85 C rose to 102 uV at tt and 136 uV at ss, and the offset
   reached 1.84 mV (mean plus 3 sigma of 30 samples at tt). The layout
   adds about 245 fF to each stage-1 output and 85 fF to each stage-2
   output, so the gain reached at STROBE fell from about 55 to 34 at tt
   and 22 at ss, and both the decision noise and the latch's offset,
   referred to the input, grew with it. Fix: the band-limiting capacitors
   are cut to leave the wiring in their place (CB1 9 to 4.5 um, CB2 5 to
   2 um), and stage 2 runs at twice the current into half the load (R2
   L = 57 um, four tail units). The gain at STROBE is then 54 at tt and 45
   at ss, the noise 87.8, 95.5 and 87.8 uV at tt, ss and ff (85 C), and
   the offset 0.95 mV at tt.

1.16 Equalizers that raced the storage switches
   EQ rises on the same clock edge that ends AZ. The equalizers turned on
   three gate delays later, before stage 2's storage switches had fully
   opened (four to five delays), so C2 stored about 40 % of stage 1's
   collapse. By chance this cancelled the kickback of 1.17 (residues of
   -0.01, 0.26 and 1.13 %). With the edges ordered, the residue at tt
   became -5.4 %. Fix: two L = 1 inverters delay the equalizers' turn-on,
   which only orders the two edges.

1.17 Kickback of the input pair onto the floating inputs
   In each compare the stage-1 output swing couples back onto the floating
   top plates through the pair's gate-drain capacitance and about 22 fF
   of coupling between the drawn input and stage-1 output tracks. With
   3 mV imposed, the inputs carried 2.81 mV in the compare where the
   resets had held 3.00 mV in auto-zero. Fix: 30 fF MIM capacitors from
   each input to the opposite stage-1 output cancel most of it.

1.18 Equalizer release delayed at clock 4
   A symmetric delay on EQ also delayed the equalizers' release at
   clock 4, and the preamplifier had less time before STROBE. The residues
   were -2.3, -2.9 and -2.5 % at tt, ss_cold and ff_hot. Fix: only the
   turn-on is delayed, and EQ falling releases the equalizers at once
   (-1.2, -0.8 and -2.0 %).

1.19 Neutralization that broke the noise row
   46 fF of neutralization held the residue within +-0.6 % but raised the
   noise estimate at ss_cold and 85 C to 101.7 uV, over its limit, because
   the capacitors load the stage-1 outputs. Fix: 30 fF, with 98.6 uV.

1.20 Noise target of 85 uV not reached
   The noise estimate at 85 C is 98.6 uV at ss_cold and about 90 uV at tt
   and ff_hot on the extracted comparator (81.8 uV of decision noise at
   ss_cold), against a design target of 85 uV at every corner. Three
   attempts were made. First, gamma taken from the corner's simulation (a
   replica unit of the stage-1 pair at its own bias, 1.62 to 1.66) in
   place of the typed 1.65: the sum moved from 98.7 to 98.6 uV. Second,
   the neutralization capacitors left out: 93.5 uV at ss_cold, but the
   residue after auto-zero rose to 7.3, 5.8 and 8.5 % at tt, ss_cold and
   ff_hot, over the az_residue limit of 3 %. Third, a third more stage-1
   current with R1 shortened to keep A1 (twelve tail units, R1 at
   18.75 um), on the schematic at ss_cold: 95.1 uV of decision noise
   against 94.7 uV with nine units. The decision noise is set by the
   capacitance that limits each stage's band, not by gm, so a lower figure
   needs larger band-limiting capacitors and a current raised in
   proportion to keep the gain reached at STROBE. By the same scaling,
   65 uV of decision noise would need about 1.6 times the stage-1 current
   (an estimate, about 90 uW more), which the power limit does not leave.

2. Sampler, bit switches and DAC
================================

2.1 Top-plate reset nearly off at VCM
   pfet_01v8 measured 36 kohm at W = 5 um at ss_cold, because at
   Vsg = 1.024 V it sits near threshold. Fix: pfet_01v8_lvt, 2.7 kohm at
   W = 5 um.

2.2 TOP and TOPD injection mismatch of 0.1 to 0.7 mV
   Seen with reset widths of 20 to 40 um and a slow gate. TOP's bottom
   plates float on the 1 kohm source at high frequency while TOPD's sit on
   VSS, so the channel charge split differently. Fix: a fast gate driver,
   which gives at most 37 uV with W = 8 um.

2.3 Bottom-plate gate 2.2 ns late
   Four L = 1 um delay stages were too many. Fix: two stages, for about
   1.1 ns.

2.4 Track error read after the reset's kick
   The track error was taken at the TRACK midpoint, after the reset's
   injection had already moved VB, and read 157 uV. Fix: read it just
   before the TRACK edge starts.

2.5 Numerical noise on TOP - TOPD
   About +-40 uV came from reltol = 1e-4 and vntol = 1e-7. Fix: vntol =
   1e-8, abstol = 1e-14 and chgtol = 1e-17 in the sampler testbench.

2.6 Internal nets named as ports
   The sampler's buffered TRACK net was named track beside the port TRACK.
   ngspice does not tell case, so the buffer's output was tied to its own
   input and the bridge drove the reset driver directly. Fix: internal nets
   track_buf and az_buf, and a check of every netlist for such pairs.

2.7 Input step stored as offset
   A 0 to 200 mV step 10 ns before clock 3 converted 9.5 mV high. With
   auto-zero released at the sampling instant it still converted 4.5 mV
   high, because the stored offset lags the top plate by about 15 ns while
   the plate still settles from the step. Fix: auto-zero became a phase of
   its own with every bottom plate on VSS, ahead of track, and the top-plate
   reset widened from 8 to 24 um. The step now converts within 0.5 LSB.

2.8 Bit 7 trial slower than planned
   After code 224, BP8 stays on a soft VB while BP7 and BP6 drop, so the
   effective load is about 67 Cu against 48 Cu for the bit 6 trial. With a
   2 kohm tap it settles in 18.3 ns at ss_cold. Not fixed in the cell; the
   500 ohm ladder lowers the tap resistance to about 1.5 kohm, and the
   convert and boundary benches at ss_cold judge the result.

2.9 Supply edge sampled as input
   With the psr square wave starting 64 ns after clock 0, eight
   conversions of 40 mV spread by 7 LSB at tt (5 LSB at 153 ns). The nMOS
   switch gates (bn, tgn) and the pMOS switch n-wells on VB hung on VDD,
   about 150 fF, so an edge that ended 1.2 ns before the top-plate reset
   opened left about 1 mV on VB through the 1 kohm source, which was frozen
   on TOP. Fix: a filtered switch rail in the sampler and in every bit
   switch carries the gate drivers and the wells. The spread at that phase
   became 0, 1 and 0 LSB at tt, ss_cold and ff_hot. The track error grew
   from 0.1 to 10 uV, because a step on VB pushes charge into the rail
   through the wells, which is far below an LSB.

2.10 Wider top-plate resets that offset the sampled state
   Top-plate resets three times wider (72 um) brought TOP within 1 mV of
   VCM 10.6 ns after code 252 at ss_cold, where the 24 um resets take
   29.3 ns, inside the 31 ns of EQ by a small margin. They also raised the
   sampling error about tenfold, to 0.61 mV at tt and 1.52 mV at ff_hot,
   because the larger channel charge splits unevenly between TOP, whose
   bottom plates still hang on VB, and TOPD, whose plates sit on VSS. The
   error comes after auto-zero, so auto-zero cannot remove it, and convert
   at tt read 1.9 to 2.3 LSB. Resets twice as wide gave 0.22 mV at tt and
   0.59 mV at ff_hot. Fix: the 24 um resets are kept. az_residue and
   recovery at every corner hold the half-clock EQ with them.

2.11 VB's jump at the sampling instant carried into the first compare
   With the ladder on from clock 3 (3.10), the clock-4 trip still sat
   0.16, 0.28 and 0.41 mV under 112 mV at tt, ss_cold and ff_hot, while
   the fine-code transition at 110.5 mV sat 0.03 mV low at tt and ss_cold
   (range_trip testbench, four conversions a search). About 1 ns after the
   top-plate reset opens, the bottom-plate gate opens and releases its
   channel and overlap charge onto VB. VB and TOP then both float, so the
   charge lands on VB's wiring and TOP's parasitic alone, about 0.4 pF: at
   111.72 mV and ss_cold VB fell 27 mV, TOP - TOPD read -24.9 mV for the
   rest of clock 3, and the partly shorted stages carried 62 mV on the
   latch inputs into clock 4, where the first compare read +0.35 mV of
   TOP - TOPD as the wrong sign. Attempt: a half-size dummy of each gate
   switch on VB, driven from the switch rail so that it turns on as its
   switch turns off. TOP - TOPD then read -6.4 mV over clock 3 at ss_cold,
   and the clock-4 trip moved to 0.22 mV low there; at tt and ff_hot it
   moved by less than one step of the search (31 uV), and the fine-code
   transition stayed 0.03 mV low at tt and ss_cold. Not kept: the model's
   ctop comes from the hold attenuation of two sampled states, VB's move
   as the gate opens at VREF and at 32 mV, and with the dummies those
   moves shrank from about 20 mV to 3 to 7 mV. At 16 MHz the agreement
   rows held, but at 32 MHz the attenuation came out 1.07 and the stretch
   row agreement_2MSps could not be measured (clean-clone run of commit
   5879c4c). A designed step on VB for that extraction would have to come
   first.

2.12 Bottom plates held on VIN until the first compare (not kept)
   A variant kept the bottom-plate gate closed while EQ is high outside
   AZ, so that VB stayed on VIN from the sampling instant to clock 4 and
   TOP - TOPD within 0.3 mV of zero. The clock-4 trip did not move (0.16,
   0.28 and 0.41 mV low), and the fine-code transition at 110.5 mV moved
   from 0.03 to 0.16 mV low at tt, so the first compare then agreed with
   the fine bits while both sat lower. The gate also opened on the clock-4
   edge, as the tap is switched in, against the plan's rule that a tap and
   VIN never share VB. Not kept.

2.13 Offset of the sampled state at ff_hot
   At ff_hot the fine-code transition at 110.5 mV sits 0.34 mV low, close
   to the clock-4 trip (0.41 mV), so what keeps first_compare_112mV from
   its limit there is mostly not the first compare but the offset of the
   sampled state that 2.10 describes: the top-plate reset's channel charge
   splits one way on TOP, whose plates hang on VB behind the 1 kohm
   source, and another on TOPD, whose plates sit on VSS. On the variant of
   2.12, a 1 ohm source raised TOP - TOPD at the clock-4 strobe by
   0.08 mV at ff_hot, and a slower reset gate (its pull-up pair at 8 or
   3 um in place of 48 um) moved the clock-4 trip out of the search's
   reach at tt and ff_hot. The three attempts at the row are 3.10, 2.11
   and 2.12. It stays open at ss_cold (0.28 mV) and ff_hot (0.41 mV)
   against 0.25 mV: at ss_cold the first compare itself still trips
   0.25 mV below the fine bits, and the sampler's drawing, where the two
   resets' surroundings and the gate's charge can be made alike, is where
   both can be mended.

3. Ladder and bias
==================

3.1 Ladder too slow at Ru = 625 ohm
   The first ladder used three parallel res_high_po strips for each unit
   (W = 5.73 um, L = 31.8 um). Their capacitance to the substrate, about
   62 fF a unit, made the 256 mV tap settle in 16.6 ns at tt and 20.7 ns at
   ss_cold. Fix: one strip (W = 5.73 um, L = 7.53 um, 500 ohm) for every
   unit, 3 x 3 arrays of it for the four lowest units, and Ru = 500 ohm, which
   settles in 13.9 ns at ss_cold with the 48 Cu stand-in load.

3.2 VREF tap switch nearly off
   A pfet_01v8 with its body at VDD measured 114 kohm um at 1.024 V, ss,
   -40 C, so the VREF tap would have needed over 100 um of width. Fix: a
   pfet_01v8_lvt (15 kohm um) beside a small nMOS.

3.3 Bench switch pins in the wrong order
   The stand-in bit switch of the ladder bench was written with gate and
   source exchanged, so the load never connected and VB reached only 0.73 V
   on the VREF tap. Fix: drain, gate, source, body order.

3.4 Scratch decks without the kit's setting
   Plain ngspice runs without ``set ngbehavior=hsa`` read nf and the
   junction areas wrongly and gave settling about 25% slower. Fix: every
   run goes through signoff, which sets it.

3.5 Ladder switch capacitance on a tap
   The first ladder switch, a W = 300 um nMOS above the 256 mV tap, kept
   the tap error at 0.11 LSB, but its capacitance sat on the tap. The
   48 Cu settling went from 11.3 to 16.9 ns at tt, and the settling with
   the DAC load from 14.1 to 19.0 ns. At W = 30 um it still took 12.1 ns,
   with a tap error of 1.17 LSB. Fix: the switch stands at the top of the
   string, between VREF and R16, where its capacitance sits on VREF and
   its on-resistance only scales the taps.

3.6 Leaky LVT switch with its gate swung to VREF
   With the top pfet_01v8_lvt's gate driven between VSS and VREF, the
   ladder drew 55 uA while off at ff_hot, because an LVT gate at VGS = 0
   leaks about 80 nA per um there. Fix: the last inverter of the enable is
   powered from VDD, so the off gate sits 0.8 V above VREF, and the off
   current is 0.045 nA at ff_hot.

3.7 Ladder trim centred on the corners only
   R16 is shortened by the switch's on-resistance. At W = 350 um with R16
   at 7.05 um, the tap error was 0.32 LSB at the ss, low-R-and-C crossing
   and 0.19 LSB at the ff, high-R-and-C crossing, because the switch and
   the resistors move apart there. Fix: W = 600 um and R16 at 7.23 um, for
   at most 0.15 LSB at the crossings and 0.05 LSB at the corners.

3.8 Tap figure moved by the step limit
   The ladder testbench's tap error moved from 0.111 to 0.129 LSB between
   50 and 100 ps of largest step, because it was read at one time point.
   Fix: VB is averaged over the last nanosecond before each STROBE, and the
   figure then moves by less than 0.001 LSB between 50 and 200 ps.

3.9 Power target of 420 uW reached only with the final comparator
   Gating the ladder brought the power at tt from 468.3 to 422.5 uW
   (326.3 uW from VDD, 96.1 uW from VREF) on the power testbench with its
   corrected window, 2.5 uW above the design target, with the comparator
   and sampler of that time. Three attempts at the switch are 3.5 to 3.7
   above, and the narrowest switch that holds the tap error at the
   crossings left that figure. The comparator that takes EQ from the
   control, with its late-AZ delay gone, brought the whole converter to
   419.4 uW, and the row power_design_target holds it there. Switching the
   ladder off also while the VREF tap drives VB would save about 67 uW for
   inputs in range 3 only, so it does not move the figure at its worst
   input and was not built.

3.10 First compare upset by the ladder's switch-on
   The ladder's enable was the OR of SEL inside the cell, so it switched
   on at the rising edge of clock 4, on the edge that applies code 224
   and ends EQ, while the 128 mV tap still sat at 0 V. VB was pulled from
   85 to 25 mV and the released preamplifier integrated it, so the 112 mV
   decision tripped 0.25 to 0.75 mV low while the fine decisions on the
   same tap were exact (design review R20). Fix: the control's output
   LADDER_ON switches the ladder on from the rising edge of clock 3 to the
   end of clock 13, so its kick on VREF lands in track, half a clock
   before the sampling instant, and every tap has settled a clock before
   its first use. The range_trip testbench then found the clock-4 trip
   0.16, 0.28 and 0.41 mV low at tt, ss_cold and ff_hot (2.11 to 2.13).

3.11 Power target missed at the worst input
   The power testbench now converts 254 mV (range 3, code 63), the input
   that draws the most charge from VREF (datasheet section 5.5). With the
   ladder on for one clock more it reads 428.6 uW at tt, 8.6 uW over the
   420 uW target; the 500 uW limit is met. Three attempts, each run on the
   power testbench at 254 mV and tt:
   (1) the bias branch at half its current, its resistor twice as long and
   its diode half as wide: 431.1 uW, since VREF's share fell by 5.0 uW
   but VDD's rose by 7.5 uW: the narrower diode sits at a higher Vgs by
   its narrow-width effect, and the tails took more current;
   (2) with it, a ladder switch of 400 um in place of 600 um and R16
   shortened for the larger Ron: 429.9 uW;
   (3) the ladder off in the fine bits of range 3, where the VREF tap
   drives VB: it saves about 65 uW in range 3 only, and the worst input
   then lies in range 1 (423.9 uW at 60 mV), still over, while it puts the
   ladder's 128 uA step on VREF in the clock-6 compare, which R23 moved
   out of the compares.
   None was kept, since none reaches the target. The row stays open. The compact comparator (design
   review R21) hands back about 34 uW of stage-2 current, where the margin
   is.

4. Converter testbenches
========================

4.1 Offset arithmetic in a control block
   The first offset testbench computed the trip level in ``.control`` from
   ``.meas`` results, which are not vectors there, so every sample failed.
   A control block that held only ``run`` also ran the transient twice.
   Fix: the offset comes from one ``.meas ... param=`` line, and the deck
   has no control block.

4.2 Transient run twice
   A deck with ``.meas`` cards and a control block that runs the transient
   simulated it twice, and the second pass failed its measures. Fix: a deck
   measures either in cards with no control block (offset) or in its
   control block only (power).

4.3 Figures printed under the testbench's name
   Figures printed as ``bench.name = value`` were not read; signoff takes
   the bare name and adds the testbench's. Fix: every deck and script
   prints bare names.

4.4 Overload testbench input drifting through its reset stand-in
   The comparator's overload testbench decided the trip point -125 uV as 1
   after a +0.9 V overload: 1 wrong decision at tt and 2 at ff_hot, on the
   schematic and on the extracted layout alike. Each -0.9 V overload was
   applied by raising INN's bottom plates, which lifted INN to 2.0 V,
   above VDD and outside the converter's top-plate range of 0.11 to
   1.31 V. The testbench's pMOS top-plate reset then conducted and removed
   charge from the floating INN, about +100 uV of input at tt and 3.2 mV
   at ff_hot for each overload, adding up over the conversion. The
   comparator's own memory, read at every STROBE, was 10 uV or less. Fix:
   a negative input lowers INP's bottom plates and a positive one INN's, so
   every overload moves a top plate down. The row then gives 0 wrong
   decisions at tt, ss_cold and ff_hot on the extracted layout.

4.5 Overload testbench input never applied
   In the B-source of the overload testbench, ngspice expanded
   ``{1-search}*v(steps)`` as ``1-search*v(steps)``, so the second run's
   steps never reached the comparator. Fix: parameters are written by bare
   name in the B expression.

4.6 Testbench printing zero errors after failing
   The vectors made before ``reset`` were gone from the new plot, so every
   reading of the second run failed and the count came out as zero. Fix:
   they are set again after the second run, and the errors are counted as
   decisions checked minus decisions right.

4.7 Power window that missed the end of a conversion
   The power testbench averaged from the auto-zero that follows reset to
   the edge of clock 14, so the ladder's switch-off, the word load and a
   whole auto-zero phase fell outside it. It read 8.5 uW low for the
   ungated ladder and 9.8 uW low for the gated one. Fix: the window is one
   whole conversion of 16 clocks from the start of track.

4.8 Offset testbench that could not see the auto-zero
   The ramp testbench held AZ high from the operating point, so the store
   window was in effect infinite. It also decided its ramp in one
   direction for up to 44 compares, and the comparator's trip moves with
   its decision history: on the same five seeds at tt, the ramp read
   +0.05 to +0.55 mV above a binary search run with the same AZ held from
   the operating point. Fix: the testbench starts after a compare of code
   252, runs one auto-zero on the control's schedule and finds the trip by
   a binary search in seven compares, which follows a conversion's own
   decision pattern. On those seeds it reads 0.55 to 0.95 mV where the
   ramp read 0.80 to 1.10 mV.

4.9 Offset search short of reach at 32 MHz
   At ss_cold with a 32 MHz clock, 10 of the 30 samples tripped outside
   the search's +-6.4 mV, so offset_2MSps had no figure. Fix: nine
   compares reach +-25.6 mV. The 30 samples then trip at -10.85 to
   -3.15 mV. At 16 MHz the two compares added ahead of the old search
   change the decision history, and one of the ten samples at ff_hot
   moved by one 0.1 mV step (run ff_hot_sample_3 of
   ``signoff sim ... offset``, 0.65 to 0.75 mV).

4.10 Offset read past the end of the run
   With the search ending later, the transient stopped exactly at the
   time of the read, and its last point fell a rounding error short of
   it. Every measure then found nothing and the run gave no figure. Fix:
   the transient runs 1 ns past the read.

4.11 Testbenches with the time points of a digital circuit
   Eight conversions at tt took 14.3 minutes of one core, and a clean-clone
   ``.ci/run`` in which only the converter testbenches were mended took 86
   minutes on 8 cores, 28 % of its testbench time in the 80 runs of the
   offset search. ngspice lowers the truncation error tolerance (trtol) of
   the whole circuit from 7 to 1 as soon as a deck holds an XSPICE device,
   and every converter testbench holds the control in d_cosim and the
   offset testbench its search, so each analog edge took about twice as
   many time points as the simulator's default asks. Fix: every testbench
   and model deck sets it back to 7 (``set xtrtol=7``). The eight
   conversions then took 6.2 minutes with the same words, and convert,
   boundary_112, psr, recovery and az_step at ss_cold and the agreement at
   tt read as before. The sampling order at ss_cold moved from 1.341 to
   1.352 ns, and psr at 32 MHz from 0 to 1 LSB, its first word one code
   up. The offset search resolves 0.1 mV, and five of twenty mismatch
   samples at ss_cold and ff_hot moved by one step, both ways. Four of them
   rerun at reltol 1e-4 with the tight tolerance sided with the tight one
   three times. On those samples the mean plus 3 sigma moved from 0.88 to
   0.92 mV at ss_cold and from 1.31 to 1.36 mV at ff_hot, and a search took
   less than half the time. That is below the statistical error of a
   mean plus 3 sigma from 10 or 30 samples (about 0.2 and 0.1 mV).

4.12 Sampled state read with 2 ns steps
   With 2 ns steps in the model's sampling testbenches, the attenuation
   taken between the two sampled states gave ctop = 343 fF at ss_cold
   against 383 fF with 0.5 ns steps, and the sampling offset moved by
   70 uV. The sampled state sits on floating plates, and a read to a few
   uV needs the short steps. Fix: both decks keep 0.5 ns steps (387 fF and
   10 uV with the default tolerance, 375 fF and 9 uV at reltol 1e-4).

4.13 Noise testbench refused by the KLU solver
   With ``option klu`` in the configuration's start-up lines, ngspice
   stopped the noise testbench with "Noise simulation is not (yet)
   supported with 'option KLU'", and the model's parameter extraction
   failed at its noise step. Fix: the noise testbench selects the Sparse
   solver with its own ``.options sparse``; every transient testbench runs
   on KLU.

4.14 Decision delay read past its window
   The comparator's block testbench looked for the STROBE and DOUT
   crossings in the 5 ns after the falling clock edge. STROBE now rises
   about 2.5 ns after that edge, and on the +-0.3 mV inputs DOUT follows
   about 3 ns later, so DOUT never crossed inside the window and the
   interpolation divided by a flat pair of samples: tdec_ns read 746 at
   tt and 1.7 V. No row reads tdec_ns. Fix: a 20 ns window, and the figure
   is left out with a message when a crossing is missing. It reads 4.5 ns
   at tt and 3.7 ns at ff_hot, both at 1.7 V.

4.15 Two co-simulations in one ngspice process
   The range testbench first moved its input with the offset search, an
   Icarus image in d_cosim, beside the control, which is another. ngspice
   runs one Icarus simulation a process: the second instance reported
   mismatched port counts ("This VVP simulation has already run and can
   not be reused") and the run gave no figure. Fix: the word search is
   XSPICE logic (``benches/word_search.inc``), tested around an ideal
   converter in ``tests/test_word_search.py``.

4.16 Offset search compiled by each run
   offset.sp and model/sample.sp compiled the search with ``shell iverilog
   ... $ROOT/...``, which ngspice splits at spaces and commas, so in a
   clone whose path held either the compile failed and ngspice waited out
   the run's time-out for the missing image. Fix: ``make rtl`` compiles
   the search into build/rtl, so a failed compile stops the build, and
   each deck names the image in its d_cosim model under $ROOT; the
   sign-off links it into the run folder and stops at once, with "there
   is no file", when it is missing (seen with the image removed). The
   model decks reach the project through a link in their own folder and
   stop with an error for a missing image. Tests: ``tests/test_build.py``
   compiles in a path with a space and a comma, and fails a garbled
   source; ``tests/test_params.py`` runs a model deck with d_cosim from
   such a path and stops a run whose image is missing.

4.17 Memory read in steps of the offset search
   The memory testbench first searched in the offset search's 0.05 mV
   units, so each trip was known to 0.05 mV and their difference to 0.1 mV
   against its 0.125 mV limit. Fix: units of 12.5 uV, anywhere within
   6.4 mV of VREF, which resolve the difference to 25 uV.

5. Comparator layout
====================

5.1 Via pads wider than the finger pitch
   0.32 um via1 pads on 0.44 um source and drain strips gave 146 m1.2 and
   m2.2 errors in KLayout's deck and 876 in Magic's. Fix: pads 0.26 um
   wide and 0.32 um tall.

5.2 Tie rings with narrow contact frames
   Tap contact frames 0.17 um wide failed li.5 (42 errors in KLayout, 85
   in Magic). Fix: 0.33 um frames.

5.3 MIM larger than the generator allows
   Magic's generator refuses a MIM over 30 um, and C1 is 31.5 um square.
   Fix: the kit's drawing procedure is called directly for C1.

5.4 Offset added by the layout
   The first drawn comparator tripped at about -400 uV at tt where the
   schematic trips at +8 uV. vr and NB ran beside one half of x3, control
   tracks crossed one half of a pair only, and the stage-1, stage-2 and
   latch rows were not mirrored, so the coupling that moves between
   auto-zero and compare differed between the halves (x3p 53.4 fF against
   58.7 fF on x3n). Fix: each pair takes two adjacent tracks of equal
   length with a VSS shield between pairs, the control tracks run below
   the pairs, every pair group is mirrored, and a dummy stands left of
   each storage capacitor plate. The trip point is now -40 uV at tt, and
   every control coupling onto a pair matches between its halves within
   0.05 fF.

5.5 Clamp pair beside a stage output
   With both overload clamp pairs in one group, o1p sat beside o2n
   (2.07 fF against 0.79 fF for the other half). Fix: each clamp pair has
   its own guard ring.

6. Model, control bench and flow
================================

6.1 Model clock with no period
   The conversion driver started its clock in an ``always`` block whose
   delay was still zero when the clock period was read from the command
   line, so Icarus looped at time zero until the process ran out of memory.
   A ``case`` on parameter names had also compared strings as bit vectors.
   Fix: the clock starts once the period is known, names are compared with
   ``==``, and every run stops with an error three conversions after its
   last input.

6.2 Shifted-tap parameter files out of date
   The first shifted-tap cases were whole copies of the nominal parameter
   set, and one name later left the set. Fix: a case file holds only the
   lines that differ, and the logic bench merges it into the nominal set
   and stops on an unknown name.

6.3 Routed control refused by the converter
   The flow's final netlist lists its ports in alphabetical order, and the
   clock tree's dummy loads have open outputs, so the gate-level top level
   did not connect. Fix: the netlist writer restores the port order of the
   RTL and gives each open output a node of its own.

6.4 Slack read in the wrong unit
   OpenSTA's worst slack is in seconds, so every slack printed as 0.000.
   Fix: the value is converted to the user's time unit.

6.5 DOUT budget ignored the strobe
   The first SDC gave DOUT 40 % of the period as input delay, although the
   comparator decides in the low half of the clock. Fix: DOUT arrives at
   70 % of the period, and EN and RST_N at 20 %.

6.6 Swapped-range test too weak
   Swapping the weights of ranges 0 and 1 moved the sine fit's pull width
   only from 0.99 to 1.07, because those ranges hold 19 % of the samples.
   Fix: the test judges the two ranges' own widths, which change by a
   factor of two.

6.7 DAC probes never switched on
   ``alter @ibp$plate[acmag] = 1`` inside a ``foreach`` is read by ngspice
   as an index into the loop variable, so every plate's share of the TOP
   swing was divided by zero. Fix: the form ``alter ibp$plate acmag = 1``.

6.8 Sampling offset that followed the input
   The first extraction gave +0.56 mV at 1.024 V and -0.36 mV at 16 mV,
   because the bottom-plate gate kicks VB by about 20 mV as it opens and
   the kick was divided by the 1 MHz attenuation (0.944), where TOP follows
   with 0.924 once held. Fix: the attenuation, and from it C_top, is taken
   between two sampled states, and the offset is then the same from 16 mV
   to 1.024 V within 15 uV.

6.9 Model parameters at 32 MHz
   At ss_cold with a 32 MHz clock the noise testbench's gain at STROBE is
   -0.57 for a negative step, because the preamplifier has not settled,
   and the extraction stopped, so agreement_2MSps was not measured. Fix:
   the parameter file leaves vn and ktc out where the gain is not
   positive, and the model then refuses to run with its noise on. The
   agreement runs with the noise off and gives 0 LSB there.
