.. ============================================================================
.. failures.rst  Design failures met and how each was fixed
.. ============================================================================

=================
Design failures
=================

Each note gives the failure as it was seen in simulation, its cause and its
fix. The notes are grouped by block.

1. Ladder and bias
==================

1.1 Ladder too slow at Ru = 625 ohm
   The first ladder used three parallel res_high_po strips for each unit
   (W = 5.73 um, L = 31.8 um). Their capacitance to the substrate, about
   62 fF a unit, made the 256 mV tap settle in 16.6 ns at tt and 20.7 ns at
   ss_cold. Fix: one strip (W = 5.73 um, L = 7.53 um, 500 ohm) for every
   unit, 3 x 3 arrays of it for the four lowest units, and Ru = 500 ohm, which
   settles in 13.9 ns at ss_cold with the 48 Cu stand-in load.

1.2 VREF tap switch nearly off
   A pfet_01v8 with its body at VDD measured 114 kohm um at 1.024 V, ss,
   -40 C, so the VREF tap would have needed over 100 um of width. Fix: a
   pfet_01v8_lvt (15 kohm um) beside a small nMOS.

1.3 Bench switch pins in the wrong order
   The stand-in bit switch of the ladder bench was written with gate and
   source exchanged, so the load never connected and VB reached only 0.73 V
   on the VREF tap. Fix: drain, gate, source, body order.

1.4 Scratch decks without the kit's setting
   Plain ngspice runs without ``set ngbehavior=hsa`` read nf and the
   junction areas wrongly and gave settling about 25% slower. Fix: every
   run goes through signoff, which sets it.
