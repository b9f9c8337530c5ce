* ============================================================================
* word_search.inc  Input stepped by a search over converter words
* ============================================================================

* Four decisions of the converter (word_decisions), one a word, halve the
* input's step from 8 units down to 1, so REF ends at the middle of the
* last interval, within one unit of the trip anywhere within 15 units
* (word_units) of vcenter. A decision
* high steps REF by +units, so a search of the input uses negative units.
*
* The search is XSPICE logic, not a co-simulation: ngspice runs one Icarus
* simulation a process, and the converter's control is that one.
*
* CLK rises once a word, DEC is the decision of that word, and SEARCH low
* clears the search. Q0 to Q3 count the decisions made (a thermometer), and
* B0 to B3 hold them; bit k takes DEC on the edge that sets Qk. DONE is Q3.
* A decision between 30 % and 70 % of VDD is held as unknown, which leaves
* its bit's level at 0.5 V.

.param word_decisions = 4
.param word_units     = 15

.subckt word_search CLK SEARCH DEC REF DONE B0 B1 B2 B3 vcenter=0.112 unit=-31.25u

aread   [CLK SEARCH] [w_clk w_search] word_search_sense
adec    [DEC] [w_dec] word_search_level
aclear  w_search w_clear word_search_invert
ahigh   w_high word_search_high
alow    w_low  word_search_low

* ---------------------------------------------------------------- decisions made
aq0     w_high w_clk w_low w_clear w_q0 w_q0n word_search_flop
aq1     w_q0   w_clk w_low w_clear w_q1 w_q1n word_search_flop
aq2     w_q1   w_clk w_low w_clear w_q2 w_q2n word_search_flop
aq3     w_q2   w_clk w_low w_clear w_q3 w_q3n word_search_flop

* ---------------------------------------------------------------- decisions held
* Bit k takes DEC while Qk is still low and every earlier Q high
at1     [w_q0 w_q1n] w_t1 word_search_and
at2     [w_q1 w_q2n] w_t2 word_search_and
at3     [w_q2 w_q3n] w_t3 word_search_and
am0a    [w_q0n w_dec] w_m0a word_search_and
am0b    [w_q0 w_b0]   w_m0b word_search_and
am0     [w_m0a w_m0b] w_m0  word_search_or
am1a    [w_t1 w_dec]  w_m1a word_search_and
at1n    w_t1 w_t1n word_search_invert
am1b    [w_t1n w_b1]  w_m1b word_search_and
am1     [w_m1a w_m1b] w_m1  word_search_or
am2a    [w_t2 w_dec]  w_m2a word_search_and
at2n    w_t2 w_t2n word_search_invert
am2b    [w_t2n w_b2]  w_m2b word_search_and
am2     [w_m2a w_m2b] w_m2  word_search_or
am3a    [w_t3 w_dec]  w_m3a word_search_and
at3n    w_t3 w_t3n word_search_invert
am3b    [w_t3n w_b3]  w_m3b word_search_and
am3     [w_m3a w_m3b] w_m3  word_search_or
ab0     w_m0 w_clk w_low w_clear w_b0 w_b0n word_search_flop
ab1     w_m1 w_clk w_low w_clear w_b1 w_b1n word_search_flop
ab2     w_m2 w_clk w_low w_clear w_b2 w_b2n word_search_flop
ab3     w_m3 w_clk w_low w_clear w_b3 w_b3n word_search_flop

* ---------------------------------------------------------------- reference
* Each level swings 0 to 1 V with a 1 ns edge. A decision made counts
* +-weight, one not made yet counts nothing.
alevel  [w_q0 w_q1 w_q2 w_q3 w_b0 w_b1 w_b2 w_b3] [q0 q1 q2 q3 B0 B1 B2 B3] word_search_bit
adone   [w_q3] [DONE_D] word_search_flag
rdone   DONE_D DONE 1
bref    REF 0 v = {vcenter} + {unit} * (8 * v(q0) * (2 * v(B0) - 1) + 4 * v(q1) * (2 * v(B1) - 1)
+                                      + 2 * v(q2) * (2 * v(B2) - 1) + v(q3) * (2 * v(B3) - 1))

.model word_search_sense  adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+                         rise_delay=50p fall_delay=50p
.model word_search_level  adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
+                         rise_delay=50p fall_delay=50p
.model word_search_flag   dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                         t_rise=200p t_fall=200p
.model word_search_bit    dac_bridge out_low=0 out_high=1 out_undef=0.5
+                         t_rise=1n t_fall=1n
.model word_search_flop   d_dff clk_delay=300p set_delay=300p reset_delay=300p
.model word_search_and    d_and rise_delay=100p fall_delay=100p
.model word_search_or     d_or rise_delay=100p fall_delay=100p
.model word_search_invert d_inverter rise_delay=100p fall_delay=100p
.model word_search_high   d_pullup
.model word_search_low    d_pulldown
.ends word_search
