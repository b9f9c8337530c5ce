.. ============================================================================
.. psr_phase.rst  Supply rejection against the ripple phase
.. ============================================================================

=====================================
Supply rejection and the ripple phase
=====================================

1. Design
=========

The bottom-plate bus VB is sampled through the input's source resistance
(1 kohm). While the converter tracks, every device on VB that is held by
VDD couples a supply edge onto VB: the gates of the nMOS switches (bn in
the sampler, tgn in each bit switch) and the n-wells of the pMOS switches
(MSP and MTP). Together this is about 150 fF. TOPD's units sit on VSS and
see none of it, so an edge that ends a few nanoseconds before the top-plate
reset opens leaves up to about 1 mV on VB, which is frozen on TOP as input.

The coupling is removed at its source. The sampler and every bit switch
hold the drivers of their nMOS switch gates and the wells of their pMOS
switches on a switch rail (vsw), which is VDD through a resistor and
decoupled to VSS by a MOS capacitor. A VDD edge reaches VB slowed to the
rail's time constant of about 250 ns. The error that is left is the
coupling capacitance times the source resistance times the rail's slope,
estimated at 50 uV for a 50 mV edge, or 0.2 fine LSB of range 0. The rail
carries no DC current and adds no power.

The elements of the two rails are listed in the following table, with the
figures at tt.

.. list-table::
   :header-rows: 1

   * - Cell
     - Element
     - Size
     - Value at tt
     - Reason
   * - sampler
     - RSW, res_high_po
     - W = 0.35 um, L = 120 um
     - 122 kohm
     - 250 ns with CSW
   * - sampler
     - CSW, nfet_01v8 gate
     - W = 16 um, L = 16 um
     - 2.0 pF
     - 36 mV droop when bn rises at the start of track
   * - dacsw (each unit)
     - MR1, MR2, pfet_01v8 in series, gates on VSS
     - W = 0.42 um, L = 20 um each
     - 1.4 Mohm
     - 280 ns with CSW in a unit area of about 42 um2
   * - dacsw (each unit)
     - CSW, nfet_01v8 gate
     - W = 5 um, L = 5 um
     - 0.2 pF
     - holds tgn's charge with a droop below 50 mV

Each bit-switch unit has a rail of its own, so the rail scales with the
unit's multiplicity (m = 1 to 16) and no net is added to the cell's ports.
The droop that follows each rising switch gate recovers with the rail's
time constant. It moves the gate drive by a few percent and leaves a slope
on the rail at the sampling instant that is below 10 uV on VB.

2. Testbench
============

The psr testbench converts 40 mV eight times through 1 kohm, with a 50 mV
peak-to-peak 3.3 MHz square wave on VDD that has 2 ns edges. The figure is
the spread of the eight words in fine LSB of range 0 (0.25 mV). The first
edge starts at t0 + tphase, where t0 is the rising edge of clock 0 of the
first conversion. Five conversions (5 us) last exactly 33 half ripple
periods, so conversions 1 and 6 meet the same phase with edges of
opposite sign, and the eight sampling instants (falling edge of clock 3)
fall at five distinct distances after an edge.

The distance from the end of the last edge to each sampling instant is
given in the following table for the phases that were run. A distance near
151.5 ns means that the next edge is under way at the sampling instant.

.. list-table::
   :header-rows: 1

   * - tphase (ns)
     - Shortest distance (ns)
     - Conversions with that distance
   * - 20
     - 14.9
     - 4
   * - 39
     - 26.2
     - 1, 6
   * - 58
     - 7.2
     - 1, 6
   * - 64
     - 1.2
     - 1, 6
   * - 77
     - 18.5
     - 3, 8
   * - 96
     - 29.8 (151.0 in conversions 3 and 8)
     - 5
   * - 115
     - 10.8
     - 5
   * - 153
     - 3.1
     - 2, 7

The psr testbench runs at tphase = 64 ns, which has the shortest distance
and gave the largest spread without the switch rail (section 3). The
psr_phase20 testbench keeps the ripple at 20 ns, where every sampling
instant is at least 15 ns after an edge.

3. Results
==========

Every figure below is from the schematic. The runs used ngspice on one
thread with the decks that ``signoff sim`` writes for the psr testbench
(16 MHz clock), with only tphase changed, and read the words with
``python3 -m embranger.figures psr``. The ss_cold runs at 39, 77 and
115 ns came from ``signoff sim ... psr --corner ss_cold --schematic --at
tphase=39n,77n,115n``, and ``make psr-sweep`` repeats the whole sweep at
tt and ss_cold. The column "before" is the design
without the switch rail.

The spread against the ripple phase is given in the following table. A
dash marks a run that was not made.

.. list-table::
   :header-rows: 1

   * - tphase (ns)
     - tt, before (LSB)
     - tt (LSB)
     - ss_cold (LSB)
     - ff_hot (LSB)
   * - 20
     - --
     - 0
     - 1
     - 0
   * - 39
     - --
     - 0
     - 1
     - --
   * - 58
     - --
     - 1
     - 1
     - --
   * - 64
     - 7
     - 0
     - 1
     - 0
   * - 77
     - --
     - 0
     - 1
     - --
   * - 96
     - --
     - 1
     - 1
     - --
   * - 115
     - --
     - 0
     - 0
     - --
   * - 153
     - 5
     - 1
     - 1
     - --

At ss_cold every phase but 115 ns gives the same words: 160 in the first
conversion and 159 in the other seven. The step does not follow the conversions that
meet an edge (1 and 6 at 58 and 64 ns, 2 and 7 at 153 ns), so it is not
sampled ripple but a difference of the first conversion after reset. At tt
the spread of 1 LSB at 58, 96 and 153 ns comes from one word of 159 among
words of 160, in a conversion that meets an edge. What is left of the
coupling is therefore below 1 LSB and at the rounding of a single word.

The switch rail changes the sampler's block figures little. The following
table gives the figures of the sampler block testbench at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the switch rail
   * - Track error, worst copy (uV)
     - 0.14
     - 10.3
   * - Sampling order (ns)
     - 1.09
     - 1.09
   * - Sampled charge error (mV)
     - 0.063
     - 0.057
   * - Bit settling, BP8 alone (ns)
     - 18.3
     - 18.1
   * - Bit settling, bit 7 trial (ns)
     - 15.6
     - 15.6
   * - Bit settling, bit 6 trial (ns)
     - 12.3
     - 12.3

The track error grows because a step on VB moves the rail through the
wells of the pMOS switches, and the rail's slow return is coupled back. It
scales with the input (10 uV at 1.1 V) and stays far below an LSB of any
range.

4. Sources
==========

The following files hold the design and the testbenches of this page.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - xschem/sampler.sch
     - sampler with its switch rail (RSW, CSW)
   * - xschem/dacsw.sch
     - bit switch with its switch rail (MR1, MR2, CSW)
   * - benches/psr.sp
     - psr testbench, ripple phase tphase (default 64 ns)
   * - benches/psr_phase20.sp
     - psr testbench with the ripple at 20 ns
   * - benches/common/psr_ripple.sp
     - square wave on VDD and the 40 mV input, shared by both testbenches
