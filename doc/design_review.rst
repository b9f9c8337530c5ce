.. ============================================================================
.. design_review.rst  Findings against the plan and what covers each
.. ============================================================================

===============
Design review
===============

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. A later reading of the plan
and the specification added cases C1 to C4, and a review of the first
built converter, which ran inputs and supply phases that its testbenches
did not use, added R10 and R11. A review of the second landing, which ran
the extracted comparator with an imposed offset and the auto-zero timing of
a conversion, added R12 to R14, and a review of the plan's change that
followed added R15 to R19, and a review of the third landing, which ran
slow ramps across each threshold, the noise bench at the corner crossings
and the waveforms of one conversion, added R20 to R24 and two lesser
findings (L1, L2). The table gives each failing
case, its severity, the fix, and the test or run that covers it. A run named
below is a bench of ``signoff/embranger.toml`` at the corners that its rows
name, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - STROBE had no driver. Wired as the ports allowed, the latch fired
       just after the rising edge of clock 4 and stayed in evaluation, so
       700 mV gave range 3 code 255 or range 0 code 0.
     - Serious
     - The comparator forms STROBE = STROBE_EN and not CLK in its own input
       buffer.
     - convert at every corner; cell_comparator counts one STROBE a compare
       clock and none in a high half (strobes).
   * - R2
     - The power row could not count the logic, because d_cosim draws
       nothing from VDD. It would read about 60 uW low.
     - Serious
     - The power bench runs sar_ctrl, routed by the kit's stock OpenROAD
       flow, on sky130_fd_sc_hd cells at transistor level on VDD
       (``spice/embranger_gates.spice``).
     - power at tt; its cells.spice holds the kit cells.
   * - R3
     - The noise bench would under-report: integrating only to fclk keeps
       about 31% of the power, and the noise frozen on the storage
       capacitors was missing (about 64 uV printed for 105 uV true).
     - Serious
     - The noise bench integrates to 1 GHz, refers to the input with the
       gain reached at STROBE, adds the stored noise and the kT/C of TOP and
       TOPD, and prints each part.
     - noise at 85 C at every corner; tests/test_noise.py.
   * - R4
     - A half-clock gap between the sampler and the tap mux floated VB at
       the first STROBE, so every input looked above 112 mV. Bit switches
       that followed TRACK could also move bottom plates while the top
       plate was still closing.
     - Serious
     - One TRACK edge opens the top-plate reset and then the bottom-plate
       gate inside the sampler. BIT stays all ones during track, and the
       first code and tap arrive at the rising edge of clock 4.
     - cell_sampler (order_ns); convert and the boundary benches at every
       corner; tests/logic/sar_ctrl_tb.sv.
   * - R5
     - At 32 MHz the 1 MS/s sizing cannot settle VB and the preamplifier
       in a half clock, and the comparator noise grows by the square root
       of 2.
     - Serious
     - No claim of 2 MS/s from the same sizing. The stretch rows are
       printed as expected misses.
     - Every stretch row, on every run.
   * - R6
     - VALID was defined both as "when D changes" and as clock 14, so eight
       equal conversions could give one VALID.
     - Minor
     - VALID is high for clock 14 of every conversion.
     - psr, which needs eight words; tests/logic/sar_ctrl_tb.sv.
   * - R7
     - The high half of a compare clock was booked twice, for VB and for
       the preamplifier.
     - Minor
     - 15 ns for VB and 15 ns for the preamplifier and latch. The ladder
       bench measured 18 ns for the worst real trial at ss_cold, so the
       split in use is about 18 ns and 13 ns within the same 31 ns.
     - convert and the boundary benches at ss_cold; cell_ladder.
   * - R8
     - The non-overlap at clock 4 could not be made in the drivers, as the
       ladder had no track input.
     - Minor
     - As R4: SEL is all low during track by the control's schedule.
     - convert; tests/logic/sar_ctrl_tb.sv.
   * - R9
     - Some budget splits exceeded their targets (quantisation 0.75 LSB at
       the boundaries, one code in the supply rejection, A1 A2 of 36, a
       track window of 3.5 clocks).
     - Minor
     - The budget carries these values.
     - The boundary benches and psr.
   * - C1
     - Tap or DAC error moves a code edge at a threshold. With the range 3
       edge of code 56 high by 0.8 mV, 223.9 mV gives 223.5 mV and 224.4 mV
       gives 222 mV, so a rising input reconstructs lower. The boundary rows
       compare only 223 and 225 mV without mismatch.
     - Serious
     - The control holds the fine code to at least 112 in ranges 1 and 2
       and 56 in range 3, and to at most 223 in ranges 0 to 2.
     - control (row control_words_and_thresholds): tests/logic/sar_ctrl_tb.sv
       ramps across 112 and 224 mV in 0.1 mV steps with shifted taps, and
       fails twice without the limits. logic (row logic_bench) ramps across
       56, 112 and 224 mV around the model with taps shifted at each, and
       catches the planted fault floor_mid_off_by_one. On transistors with fixed-seed
       mismatch of every DAC unit, ladder strip and transistor: the rows
       boundary_56mV_mismatch to monotonic_224mV_mismatch (ten samples at
       tt).
   * - C2
     - An input step just before AZ ended was stored as comparator offset,
       since AZ ended while the input still moved the top plate. A 0 to
       200 mV step 10 ns before clock 3 could convert near 217 mV. With AZ
       moved to the sampling instant the step still converted 4.5 to 9.5 mV
       high (az_step at tt), because the offset storage lags the top plate
       by about 15 ns.
     - Serious
     - Auto-zero is a phase of its own ahead of track: from clock 14 to the
       falling edge of clock 15 both top plates are reset to VCM with every
       bottom plate on VSS, and the sampler holds the top-plate reset on
       while TRACK or AZ is high (its AZ port). The top-plate reset is
       24 um wide, so the top plate follows the input within 0.2 mV by the
       sampling instant.
     - track_step (named az_step until L1) at every corner (row
       input_step_before_sampling);
       tests/logic/sar_ctrl_tb.sv checks that AZ and TRACK never overlap
       and that the plates sit on VSS during AZ.
   * - C3
     - With the supply square wave in phase with clock 0, every fine bit is
       decided on a quiet supply, and the psr row passes without testing.
     - Minor
     - The square wave starts 20 ns after clock 0, so that in five of the
       eight conversions an edge ends 0.8 to 4.6 ns before the strobe of
       clock 11, 12 or 13.
     - psr.
   * - C4
     - Supply edges reach TOP through the gates and wells of the DAC and
       tap switches on VB, while TOPD's units go straight to VSS. An edge
       just before the strobe of a late fine bit was expected to flip it
       and spread the eight conversions by more than 2 LSB.
     - Not seen at first, shown as R11
     - At the phase of C3 the coupling spread the words by one code more at
       ss_cold only. The same path at another phase is R11.
     - See R11.
   * - R10
     - A small input converted right after a full-scale one came out low:
       3 LSB at tt and 20 LSB at ss_cold (30.125 mV as 25 mV, 57.25 mV in
       range 0). When AZ starts, the bottom plates fall from the last code
       to VSS, TOP kicks to about 0.08 V and stage 1 overloads. It
       recovered through R1 C1 (25 to 37 ns), and the storage switches had
       almost no overdrive at ss_cold, so up to 170 mV of the previous state
       was stored as offset.
     - Serious
     - The stage equalizers stay on for the first 30 ns of AZ, from a late
       AZ made in the comparator by an RC and an inverter, and the pMOS
       storage switches are LVT (stage 1's three times wider). The stored
       nodes now settle within 1 mV of their level in the phase at every
       corner, and about 3 mV of stage-1 residue remains at ss_cold.
     - recovery at every corner (row recovery_after_full_scale: 30.125,
       57.25 and 150.5 mV, each right after 1010 mV); its stored-node plot
       in the README. logic (row logic_bench) converts large and small
       inputs in both orders around the model, which holds no memory, so
       it covers the control's words in that order only.
   * - R11
     - A supply edge that ended a few ns before the sampling instant was
       sampled as input. VDD reached VB through the gates of its nMOS
       switches and the n-wells of its pMOS switches (about 150 fF) while
       TOPD's units sat on VSS. With the psr square wave starting 64 ns
       after clock 0 the eight words spread by 7 LSB at tt, and at 153 ns
       by 5 LSB. The psr phase of C3 kept every sampling instant 15 ns after
       an edge.
     - Serious
     - The sampler and every bit switch drive their nMOS switch gates and
       bias their pMOS n-wells from a switch rail of their own: VDD through
       a res_high_po (sampler, 122 kohm) or a long pMOS (bit switch,
       1.4 Mohm) into a MOS capacitor, about 250 ns. The rail carries no
       DC current.
     - psr at every corner at 64 ns, the worst of eight phases swept at tt
       and five at ss_cold (doc/psr_phase.rst); psr_phase20 at every corner
       keeps the phase of C3 (row psr_ripple_at_20ns).
   * - R12
     - Auto-zero stored only about 84% of the stage-1 offset. The
       equalizers were released by an RC-delayed copy of AZ inside the
       comparator, 49 ns after AZ rose at tt and 55 ns at ss_cold, which
       left 40 to 45 ns of store against a stage-1 time constant of 25 to
       29 ns. With 3 mV imposed, 0.48 mV reached the next compare.
     - Serious
     - The control makes every window of the auto-zero from the clock and
       drives a new comparator input EQ. EQ is high for the first half of
       clock 14, low for the 125 ns store window that ends with AZ on the
       falling edge of clock 0, and high again until clock 4. The cell's
       late AZ, its RC delay and its idle equalizing are gone. Gate delays
       inside the cell only hold the equalizers off until the storage
       switches have opened.
     - az_residue at every corner (row az_residue: 3 mV imposed on the
       stage-1 pair, the residue after one auto-zero that follows a
       full-scale compare, at most 3% either sign); offset at tt (30
       samples), offset_ss_cold and offset_ff_hot (10 samples each);
       control (tests/logic/sar_ctrl_tb.sv checks every EQ window).
   * - R13
     - The offset testbench and the model's sampling testbench held AZ
       high from the operating point, so the store window was in effect
       infinite, and the offset row, the model's offset parameter and
       recovery missed the residue of R12.
     - Serious
     - Both testbenches start with AZ low in the state that a full-scale
       code leaves and run AZ, EQ, track and the compares on the control's
       schedule, written in clocks. The offset testbench finds the trip
       point by a binary search of the reference in nine compares, over
       +-25.6 mV to 0.1 mV. Own
       rows take the offset at ss_cold and ff_hot, and recovery runs with
       mismatch.
     - offset, offset_ss_cold, offset_ff_hot; recovery_mismatch (three
       samples at ss_cold); the model's parameters in agreement and sine
       (rows agreement, model_ramp_error and sine_pull).
   * - R14
     - At 32 MHz stage 1 was not auto-zeroed at all, because AZ ended
       while the RC-delayed equalizers were still on, so about 86% of the
       stage-1 offset passed.
     - Serious
     - As R12. Every window is a number of clocks, so each scales with the
       clock.
     - offset_2MSps (stretch, 30 samples at ss_cold and 32 MHz), which
       prints a figure since the search reaches +-25.6 mV (-9.87 mV, mean
       minus 3 sigma, a stretch miss); az_residue at ss_cold and 32 MHz, run
       once outside CI and recorded in the datasheet.
   * - R15
     - An EQ of half a clock could end while TOP was still overloaded.
       After code 252, TOP - TOPD was -69 mV at 15.6 ns and -0.63 mV at
       31.25 ns through the old top-plate resets at ss_cold.
     - Serious
     - Resets three times wider brought TOP back in 10.6 ns at ss_cold,
       but offset the sampled state by up to 1.5 mV (failure note 2.10), so
       the 24 um resets stay. They bring TOP within 1 mV of VCM in 29.3 ns
       at ss_cold, inside the 31 ns of EQ, and the residue that auto-zero
       leaves is measured at every corner instead.
     - cell_sampler (TOP's recovery after code 252); az_residue and
       recovery at every corner.
   * - R16
     - A 32 MHz mode counted the compare half clock twice, for VB and for
       the preamplifier.
     - Serious
     - No 32 MHz mode is planned with this schedule. The 2 MS/s stretch
       rows stay printed as misses where they miss.
     - Every stretch row, on every run.
   * - R17
     - Switching blocks off could not pay for a 32 MHz mode within
       500 uW, and switching the preamplifier off in track lifts its
       floating stored nodes near VDD.
     - Serious
     - The preamplifier stays on. The power target is 420 uW at tt, and the
       ladder draws its current only while it is needed, through a pMOS
       switch at the top of the string, which scales every tap alike: its
       enable was the OR of SEL inside the cell, and since R20 it is the
       control's LADDER_ON, from clock 3 to the end of clock 13.
     - power and power_design_target at tt (419.4 uW then; 428.6 uW at
       the worst input since R20 and R24, open);
       ladder_taps_after_switch_on at every corner
       (cell_ladder), which also
       catches the planted fault ladder_tap_on_wrong_strip.
   * - R18
     - Nothing equalized the stages before the first compare, so the kick
       of the bottom plates at the start of track and the jump of VB at the
       sampling instant could reach the stored nodes.
     - Serious
     - The control holds EQ high from the end of AZ until clock 4.
     - convert, the boundary rows and recovery at every corner;
       tests/logic/sar_ctrl_tb.sv.
   * - R19
     - The noise split could not reach 85 uV at cap low, where the sampled
       kT/C alone is 53 uV at 85 C.
     - Minor
     - The split is 53 uV of kT/C, 57 uV of decision noise and 30 uV frozen
       on the storage capacitors. gamma is taken from the corner's own
       simulation.
     - noise at 85 C at every corner; the noise testbench at the corner
       crossings (doc/crossings.rst).
   * - R20
     - The ladder switched on from SEL at the rising edge of clock 4, on
       the edge that applies code 224 and ends EQ, while the 128 mV tap
       sat at 0 V, so the 112 mV decision tripped 0.25 to 0.75 mV low
       while the fine decisions on the same tap were exact, and the
       fine-code floor turned that into output error. About 0.4 mV was
       left with the ladder held on, from VB's jump at the sampling
       instant.
     - Serious
     - The control's output LADDER_ON switches the ladder on from the
       rising edge of clock 3 to the end of clock 13 (failure note 3.10).
       The clock-4 trip then sits 0.16, 0.28 and 0.41 mV low at tt,
       ss_cold and ff_hot, where the fine-code transition at 110.5 mV sits
       0.03, 0.03 and 0.34 mV low. Dummies of the bottom-plate gate cut
       VB's jump from 27 to about 6 mV and brought ss_cold to 0.22 mV, but
       took away the excitation of the model's ctop extraction (2.11);
       holding VB on VIN until clock 4 moved no trip (2.12). The row stays
       open at ss_cold and ff_hot after these three attempts (2.13).
     - range_trip at every corner (row first_compare_112mV), which finds
       the input of the clock-4 trip over four conversions;
       tests/logic/sar_ctrl_tb.sv checks LADDER_ON in every half clock and
       that no tap is selected with the ladder off; cell_ladder switches
       the ladder on at clock 3 (row ladder_taps_after_switch_on). The 56
       and 224 mV trips at ss_cold were found once with the same
       testbench (datasheet section 5.6).
   * - R21
     - Noise has no margin at any corner crossing: 98.7 uV at ss, 1.7 V,
       R high and C low, against 100 uV, before the CDAC is drawn.
     - Serious
     - Not mended here: the compact comparator with the stage-1 current
       for 65 uV of decision noise.
     - signoff/pending (noise_at_crossings); noise at 85 C at every
       corner.
   * - R22
     - recovery_mismatch reads each sample's stored offset, not memory: a
       sample with no memory can fail it and memory of the opposite sign
       can hide in it.
     - Serious
     - Memory is measured apart from offset: the trip found after a
       compare of code 252, whose plates fall to VSS as the auto-zero
       starts, minus the trip after code 0, on the same sample, each to
       12.5 uV. recovery_mismatch stays as it is.
     - memory at every corner (row conversion_memory) and with three
       fixed-seed samples at ss_cold (row conversion_memory_mismatch),
       each within 0.125 mV.
   * - R23
     - What VREF must source at the ladder's switch-on was not stated, and
       the step landed in the first compare, where the bench's 1 ohm
       source hid it.
     - Serious
     - The switch-on moved to the rising edge of clock 3 (R20), half a
       clock before the sampling instant. The datasheet states the step,
       the switch gate's charge and the settling that VREF must give.
     - Datasheet section 5.7.
   * - R24
     - The power target's margin (0.6 uW) was smaller than its dependence
       on the input code, and R20 costs about 8 uW.
     - Serious
     - The power testbench converts 254 mV (range 3, code 63), the input
       that draws the most from VREF, found from a sweep of eight inputs
       (datasheet section 5.5). It reads 428.6 uW at tt, over the 420 uW
       target; three attempts are in failure note 3.11 and the row stays
       open.
     - power at tt (rows power and power_design_target).
   * - L1
     - az_step and its comment described an input step while the offsets
       are stored; with AZ ending at clock 0 its step lands in track.
     - Minor
     - The testbench is named track_step, and its deck and row say that
       the step lands 41 ns before the sampling instant.
     - track_step at every corner (row input_step_before_sampling).
   * - L2
     - The offset and sampling testbenches compiled their search with an
       unquoted shell line, which broke in a path with a comma, and
       ngspice then waited out its time-out.
     - Minor
     - The build compiles the search; a missing image stops the run at
       once (failure note 4.16).
     - tests/test_build.py and tests/test_params.py.
