.. ============================================================================
.. crossings.rst  Block testbenches at the corner crossings
.. ============================================================================

========================================
Block testbenches at the corner crossings
========================================

1. Crossings
============

The three corners of sign-off move process, supply, temperature and the
passives together. The specification's ranges also allow them apart, so
each block's shortest testbench was run once, outside CI, at the four
crossings listed below. ``make crossings`` runs them through
``signoff/sweeps/crossings.toml``, which sets only these corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.9 V
     - -40 C
     - high
   * - ff_hot_lv
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high

2. Results
==========

Every figure below is from the schematics (the comparator's testbench runs
the schematic, not the drawn cell). The table gives each testbench, the
crossing, its main figures and what was done. The comparator's delays
from STROBE to DOUT were read in a 5 ns window that, with STROBE rising
about 2.5 ns after the clock edge, can end before DOUT toggles (failure
note 4.14); they were not run again with the 20 ns window and stand only
as read then.

.. list-table::
   :header-rows: 1
   :widths: 16 14 42 28

   * - Testbench
     - Crossing
     - Figures
     - Done
   * - cell_comparator
     - ss_cold_hv
     - 0 wrong decisions of 20, 20 strobes and none in a high half,
       A1 10.28, A2 9.54, 0.42 ns from STROBE to DOUT
     - Nothing needed.
   * - cell_comparator
     - ff_hot_lv
     - First run: 1 wrong decision (+0.3 mV two compares after a 0.9 V
       overload). After the fix: 0 wrong, A1 9.33, A2 8.52, 0.40 ns
     - Mended with overload clamps across both stage outputs (failure
       note 1.14). Kept as the row comparator_decisions_ff_low_supply
       (ff_hot at 1.7 V).
   * - cell_comparator
     - ss_rc_low
     - 0 wrong, A1 9.48, A2 8.64, 0.54 ns
     - Nothing needed.
   * - cell_comparator
     - ff_rc_high
     - 0 wrong, A1 10.16, A2 9.41, 0.33 ns
     - Nothing needed.
   * - cell_ladder
     - ss_cold_hv
     - taps 64.000, 128.000, 256.000 mV; ladder 115.9 uA; tap settling
       13.7 ns, with the DAC load 17.9 ns; off leakage 0.01 uV
     - Nothing needed.
   * - cell_ladder
     - ff_hot_lv
     - ladder 145.4 uA; settling 9.1 ns, with the DAC load 10.9 ns;
       off leakage 0.32 uV
     - Nothing needed.
   * - cell_ladder
     - ss_rc_low
     - ladder 154.1 uA; settling 8.6 ns, with the DAC load 10.3 ns
     - Nothing needed.
   * - cell_ladder
     - ff_rc_high
     - ladder 109.3 uA; settling 14.5 ns, with the DAC load 19.0 ns
       (the slowest of all corners, inside the 31 ns high half)
     - Nothing needed.
   * - cell_sampler
     - ss_cold_hv
     - sampling order 0.94 ns; track error 9.7 uV; sampled charge error
       0.02 mV; VB settling 20.9 ns, bit 7 trial 18.1 ns, bit 6 trial
       14.2 ns
     - Nothing needed (ss_cold: 21.2, 18.3 and 14.4 ns).
   * - cell_sampler
     - ff_hot_lv
     - order 1.20 ns; track error 11.7 uV; sampled charge error 0.23 mV;
       settling 15.8, 13.6 and 10.6 ns
     - Nothing needed. The charge error is the largest of all corners
       (ff_hot: 0.17 mV) and is common to every range.
   * - cell_sampler
     - ss_rc_low
     - order 1.27 ns; track error 9.3 uV; charge error 0.02 mV; settling
       15.8, 13.6 and 10.8 ns
     - Nothing needed.
   * - cell_sampler
     - ff_rc_high
     - order 0.98 ns; track error 11.1 uV; charge error 0.12 mV; settling
       20.9, 18.1 and 14.1 ns
     - Nothing needed.

The comparator figures are from one run of its testbench at the four
crossings with the final schematic (after failure notes 1.14 and 1.15),
and the first ff_hot_lv figure from the run that found the fault. The
ladder figures come from one ``signoff sim`` run of cell_ladder and one of
cell_sampler at the four crossings, and one of cell_sampler at tt, ss_cold
and ff_hot for comparison. The sampler's testbench holds the sampler, the
bit switches and the CDAC.

3. After the auto-zero made from the clock
==========================================

The block testbenches ran again at the four crossings after the
comparator took EQ from the control and the ladder was switched off
outside the compares (``make crossings`` on commit 6b91695). The
comparator's testbench now runs its extracted layout. The figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 42 28

   * - Testbench
     - Crossing
     - Figures
     - Done
   * - cell_comparator
     - every crossing
     - 0 wrong decisions of 20, 20 strobes and none in a high half; A1 9.2
       to 9.7, A2 8.5 to 9.0
     - Nothing needed.
   * - cell_sampler
     - ss_cold_hv
     - TOP back within 1 mV of VCM 31.8 ns after code 252 (1.18 mV off
       when EQ ends at 31.25 ns); sampling order 0.94 ns; settling 20.9,
       18.1 and 14.2 ns
     - The slowest recovery of all. The residue that auto-zero leaves
       there (az_residue at ss_cold with VDD at 1.9 V, run once) is
       0.29 % of the imposed 3 mV, against 0.53 % at ss_cold, because
       TOP's last 0.2 mV decays within a few nanoseconds of the 125 ns
       store window.
   * - cell_sampler
     - ff_hot_lv, ss_rc_low, ff_rc_high
     - TOP back within 1 mV after 12.4, 20.8 and 17.7 ns; sampling order
       1.20, 1.27 and 0.98 ns
     - Nothing needed.
   * - cell_ladder
     - every crossing
     - worst tap 0.026, 0.016, 0.148 and 0.150 LSB at ss_cold_hv,
       ff_hot_lv, ss_rc_low and ff_rc_high; VB at the first STROBE within
       0.02 LSB of range 0; settling with the DAC load at most 19.0 ns
       (ff_rc_high)
     - Nothing needed. The largest tap errors are at the crossings where
       the resistors and the ladder switch move apart (failure note 3.7).

The noise testbench ran at 85 C at the same crossings, on the extracted
comparator. Its figures are estimates from ``.noise``, listed below with
the three corners of sign-off at 85 C for comparison.

.. list-table::
   :header-rows: 1

   * - Crossing at 85 C
     - decision (uV)
     - frozen (uV)
     - kT/C (uV)
     - sum (uV rms, estimate)
   * - ss_cold_hv (ss, 1.9 V, R and C high)
     - 78.6
     - 31.6
     - 44.5
     - 95.7
   * - ff_hot_lv (ff, 1.7 V, R and C low)
     - 64.5
     - 34.3
     - 53.1
     - 90.3
   * - ss_rc_low (ss, 1.7 V, R and C low)
     - 68.6
     - 36.4
     - 53.1
     - 94.1
   * - ff_rc_high (ff, 1.9 V, R and C high)
     - 72.4
     - 29.6
     - 44.5
     - 90.0
   * - ss_cold at 85 C, for comparison
     - 81.8
     - 32.2
     - 44.5
     - 98.6

The ss devices with cap-low MIM (ss_rc_low) read 94.1 uV, below the ss
corner with high R and C, where the decision noise is highest. Every
crossing is under the limit of 100 uV and none reaches the design target
of 85 uV (failure note 1.20).

4. Not run
==========

The whole converter was not run at the crossings, and mismatch was not
combined with them. The ladder's testbench now switches the ladder on at
clock 3, as LADDER_ON does; it was not run again at the crossings, so
the ladder figures of section 3 are from the earlier enable, which
switched the ladder on at clock 4.
