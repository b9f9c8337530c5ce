# Embranger

Embranger is a four-range piecewise-linear SAR ADC for the analog front end
of a SKY130 microcontroller (sky130A, 1.8 V devices). It converts at 1 MS/s
from a 16 MHz clock and returns a 10-bit word of two range bits and eight
fine bits, which gives twelve bits of dynamic range with a 250 uV step in
the lowest range. One capacitor DAC, one reference tap mux and one
auto-zeroed comparator make both the range decisions and the fine bits, and
the comparator stores its offset afresh on every sample.

The datasheet, `doc/datasheet.rst`, gives every figure at each corner with
its testbench and source, the noise, the layout, the real-number model and
the control's flow. This page keeps the design, the results and the use.

## 1. Transfer function

The four ranges share ground as their lower reference. A range is chosen
against a threshold at seven eighths of the top of the range below it, so
an input near a threshold is always converted inside a range that holds it.
The ranges are listed below.

| Range | Top      | Fine LSB | Chosen for VIN in |
|-------|----------|----------|-------------------|
| 0     | 64 mV    | 0.25 mV  | 0 to 56 mV        |
| 1     | 128 mV   | 0.5 mV   | 56 to 112 mV      |
| 2     | 256 mV   | 1 mV     | 112 to 224 mV     |
| 3     | 1024 mV  | 4 mV     | 224 to 1024 mV    |

A word with range r (D[9:8]) and fine code k (D[7:0]) stands for
V = (k + 1/2) T(r) / 256. A threshold is the fine code 224 placed on the tap
of the range below it, so the range search uses the same DAC, taps and
comparator as the fine bits. The fine code is held to 112 or more in ranges
1 and 2, to 56 or more in range 3 and to 223 or less in ranges 0 to 2, so a
rising input never reconstructs lower across a threshold, whatever the tap
and DAC errors at the code edges.

## 2. Block diagram

```
 VREF ─┬──────────────────────────┬──────────────────── VCM = VREF
       │                          │
   ladder 16 x Ru            bias R + nMOS ── NB ────────────┐
   taps 64, 128, 256 mV, VREF                                │
   tap mux SEL[3:0] ──┐                                      │
 VIN ── sampler TG ── VB                                     │
                      │                                      │
      dacsw x 9 ── BP[8:0]                                   │
                      │                                      │
   cdac 128..1 Cu + term Cu ── TOP ──┬── top-plate reset     │
                                     │   (TRACK or AZ)       │
        dummy 256 Cu ───────── TOPD ─┘                       │
                                     │                       │
        comparator  pre1 ─ C1 ─ pre2 ─ C2 ─ StrongARM ─ SR ── DOUT
                    AZ, EQ, STROBE_EN, CLK
 CLK RST_N EN ── sar_ctrl ── TRACK AZ EQ STROBE_EN LADDER_ON SEL[3:0] BIT[8:0]
                         └── D[9:0] VALID
```

The leaf cells are xschem schematics in `xschem/`, the top level is
`spice/embranger.spice`, and the conversion control is
`rtl/sar_ctrl.sv`. In the whole-converter benches the control runs in
Icarus through ngspice's d_cosim, and every control line enters its cell
through the cell's own transistor buffer.

The sampler and every bit switch drive their nMOS switch gates and bias
the n-wells of their pMOS switches on VB from a switch rail of their own
(VDD through a resistor, decoupled by a MOS capacitor, about 250 ns), so a
supply edge reaches VB too slowly to be sampled as input. The comparator
is drawn in Magic by `layout/comparator.tcl`, and every converter bench
simulates its extracted netlist.

## 3. Ports

The ports of the top level are listed below.

| Port     | Direction | Function |
|----------|-----------|----------|
| VDD, VSS | supply    | 1.7 to 1.9 V, shared with core logic |
| VIN      | input     | 0 to 1.024 V |
| VREF     | input     | 1.024 V reference from the bench |
| CLK      | input     | 16 MHz conversion clock |
| RST_N    | input     | asynchronous reset, active low |
| EN       | input     | converts continuously while high |
| D[9:0]   | output    | D[9:8] range, D[7:0] fine code |
| VALID    | output    | high for clock 14 of every conversion |

## 4. Conversion timing

A conversion takes 16 clocks, and every window of the auto-zero is made
from the clock by the control. From clock 14 to the falling edge of clock 0,
AZ is high: both top plates are reset to VCM with every bottom plate on VSS.
The bottom plates fall from the last code as AZ rises, which overloads the
preamplifier, so EQ holds both stage outputs equalized for the first half
of clock 14 while the top plates recover. The comparator then stores its
offsets for 125 ns with EQ low, and EQ rises again as AZ falls. TRACK
connects every bottom plate to VIN from clock 1 with the top plates still
reset, and falls on the falling edge of clock 3, which is the sampling
instant. EQ stays high until clock 4, so neither the kick of the bottom
plates nor the sampling instant reaches the stored nodes. Clocks 4 and 5
compare the input with 112 mV and then with 224 mV or 56 mV, clocks 6 to 13
find the fine bits MSB first on the tap of the chosen range, and clock 14
loads D and asserts VALID. STROBE is formed inside the comparator as
STROBE_EN and not CLK, so it fires once in the low half of every compare
clock, and the comparator equalizes its stages shortly after each STROBE.
The reference ladder draws its current from the rising edge of clock 3 to
the end of clock 13 (LADDER_ON), so its step on VREF settles in track and
every tap has settled a whole clock before the first compare uses it; the
datasheet (section 5.7) states what VREF must source. A start from reset begins with the auto-zero phase, so
the first word appears 17 clocks after the first clock edge with EN high.

## 5. Results

Each figure below names the testbench and the corners that made it, and
whether it comes from the schematic, an extracted layout or the model. The
comparator is drawn, and every converter testbench simulates its C-only
extraction; the other cells are schematics with estimated wire loads, but
signoff labels every row of this configuration "met on the schematic"
(listed in `signoff/pending` under row_sources). The agreement, model_ramp_error
and sine rows are judged on the real-number model, with its parameters from
block testbenches at the same corner. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.9 V, 85 C, resistors and capacitors low). The figures come from one
`.ci/run` in a clean clone of commit 85151b9 with an empty HOME on
2026-12-22. It took 25.8 minutes on 8 cores and 170 minutes of CPU and
ended with exit status 0, and its `signoff run signoff/embranger.toml`
spec check took 1226 s. `signoff/comparator.toml` ended SIGNOFF PASS and
`signoff/embranger.toml` SIGNOFF OPEN: two rows, first_compare_112mV at
ss_cold and ff_hot and power_design_target, are missed and stand in
`signoff/pending` with three attempts each. Every transient testbench runs at
ngspice's default truncation error tolerance and with the KLU solver; the
figures that moved from the tighter tolerance are listed in
`doc/failures.rst` (4.11). Against the run of commit 39c2585, on the
Sparse solver with shorter steps in az_residue and the agreement ramp,
every converter word and offset trip is the same; az_residue moved by
0.01 % or less of the 3 mV, and the model rows moved with the model's
sampling testbenches, which went back to 0.5 ns steps in between (4.12).
The datasheet gives every corner. The rows of the specification are
listed below with the worst figure over the corners that each row names,
and the margin to the limit.

| Row | Limit | Figure | Margin | Worst at | Testbench | Source |
|-----|-------|--------|--------|----------|-----------|--------|
| function_tt (eight DC inputs) | at most 2 LSB | 0.4 LSB | 1.6 LSB | tt | convert | schematic, extracted comparator |
| function (the same, every corner) | at most 2 LSB | 1.3 LSB | 0.7 LSB | ff_hot (tt 0.4, ss_cold 0.4) | convert | schematic, extracted comparator |
| boundary_56mV | at most 2 LSB | 0.25 LSB | 1.75 LSB | every corner | boundary_56 | schematic, extracted comparator |
| boundary_112mV | at most 2 LSB | 0.25 LSB | 1.75 LSB | every corner | boundary_112 | schematic, extracted comparator |
| boundary_224mV | at most 2 LSB | 0.125 LSB | 1.875 LSB | every corner | boundary_224 | schematic, extracted comparator |
| monotonic_56mV | at least 0 mV | 1.875 mV | 1.875 mV | ff_hot (tt 2.125, ss_cold 2.125) | boundary_56 | schematic, extracted comparator |
| monotonic_112mV | at least 0 mV | 2.25 mV | 2.25 mV | every corner | boundary_112 | schematic, extracted comparator |
| monotonic_224mV | at least 0 mV | 2.5 mV | 2.5 mV | every corner | boundary_224 | schematic, extracted comparator |
| offset, mean plus 3 sigma | within 1.5 mV | 0.81 mV (mean minus 3 sigma -0.38 mV) | 0.69 mV | tt, 30 samples | offset | extracted comparator, schematic core |
| psr, ripple at 64 ns | at most 2 LSB | 1 LSB | 1 LSB | every corner | psr | schematic, extracted comparator |
| noise at 85 C | below 100 uV rms | 98.6 uV rms | 1.4 uV | ss_cold (tt 90.5, ff_hot 90.0) | noise | extracted comparator, .noise estimate |
| power, VDD and VREF, 254 mV | below 500 uW | 428.6 uW | 71.4 uW | tt | power | schematic, extracted comparator, routed control |
| agreement, model against transistors | at most 2 LSB | 1 LSB | 1 LSB | ff_hot (tt 0, ss_cold 0) | agreement | model against schematic with extracted comparator |
| logic_bench | 0 | 0 | 0 | no corner | logic | RTL and model in Icarus |
| logic_reset | 0 | 0 | 0 | no corner | logic | RTL and model in Icarus |
| flow_routed | 0 | 0 | 0 | no corner | flow | routed control, sky130hd |
| flow_setup_slow, ss_n40C_1v60 | at least 0 ns | 15.567 ns | 15.567 ns | no corner | flow | routed control with parasitics, 5% derate |
| flow_hold_slow, ss_n40C_1v60 | at least 0 ns | 0.330 ns | 0.330 ns | no corner | flow | routed control with parasitics, 5% derate |
| flow_setup_fast, ff_n40C_1v95 | at least 0 ns | 17.799 ns | 17.799 ns | no corner | flow | routed control with parasitics, 5% derate |
| flow_hold_fast, ff_n40C_1v95 | at least 0 ns | 0.115 ns | 0.115 ns | no corner | flow | routed control with parasitics, 5% derate |

The model's parameters in that run took ctop as 373, 388 and 375 fF at
tt, ss_cold and ff_hot.

The noise row has the least margin. Its design target of 85 uV was not
reached (`doc/failures.rst` 1.20, and `signoff/pending`).

The project's own rows are listed below in the same way.

| Row | Limit | Figure | Worst at | Testbench | Source |
|-----|-------|--------|----------|-----------|--------|
| first_compare_112mV, open | at most 0.25 mV | 0.41 mV, missed | ff_hot (tt 0.16, ss_cold 0.28, missed) | range_trip | schematic, extracted comparator |
| conversion_memory | within 0.125 mV | -0.076 mV (margin 0.049 mV) | ss_cold (tt 0, ff_hot -0.025) | memory | extracted comparator, schematic core |
| conversion_memory_mismatch | within 0.125 mV | -0.075 mV (margin 0.050 mV) | ss_cold, 3 samples (-0.075, -0.075, -0.074) | memory | extracted comparator, schematic core |
| az_residue | at most 3 % | 2.09 % | ff_hot (tt 1.27, ss_cold 0.74) | az_residue | extracted comparator, schematic core |
| offset_ss_cold, mean plus 3 sigma | within 1.5 mV | 0.58 mV (mean minus 3 sigma -0.50 mV) | ss_cold, 10 samples | offset | extracted comparator, schematic core |
| offset_ff_hot, mean plus 3 sigma | within 1.5 mV | 0.98 mV (mean minus 3 sigma -0.48 mV) | ff_hot, 10 samples | offset | extracted comparator, schematic core |
| power_design_target, open | at most 420 uW | 428.6 uW, missed | tt, 254 mV | power | schematic, extracted comparator, routed control |
| ladder_taps_after_switch_on | at most 0.25 LSB | 0.062 LSB | tt (ss_cold 0.026, ff_hot 0.016) | cell_ladder | schematic |
| recovery_after_full_scale | at most 2 LSB | 1 LSB | ff_hot (tt 0, ss_cold 0) | recovery | schematic, extracted comparator |
| recovery_mismatch | at most 2 LSB | 1 LSB | ss_cold, 3 samples (1, 0, 1) | recovery | schematic, extracted comparator |
| psr_ripple_at_20ns | at most 2 LSB | 1 LSB | ff_hot (tt 0, ss_cold 0) | psr_phase20 | schematic, extracted comparator |
| boundary_56mV_mismatch | at most 2 LSB | 0.25 LSB | tt, 10 samples | boundary_56 | schematic, extracted comparator |
| boundary_112mV_mismatch | at most 2 LSB | 0.25 LSB | tt, 10 samples | boundary_112 | schematic, extracted comparator |
| boundary_224mV_mismatch | at most 2 LSB | 0.375 LSB | tt, 10 samples | boundary_224 | schematic, extracted comparator |
| monotonic_56mV_mismatch | at least 0 mV | 1.875 mV | tt, 10 samples | boundary_56 | schematic, extracted comparator |
| monotonic_112mV_mismatch | at least 0 mV | 1.75 mV | tt, 10 samples | boundary_112 | schematic, extracted comparator |
| monotonic_224mV_mismatch | at least 0 mV | 2.5 mV | tt, 10 samples | boundary_224 | schematic, extracted comparator |
| comparator_decisions_ff_low_supply | 0 | 0 | ff, 85 C, 1.7 V | cell_comparator | extracted comparator |
| input_step_before_sampling | at most 2 LSB | 1.5 LSB | ss_cold (tt 0.5, ff_hot 0.5) | track_step | schematic, extracted comparator |
| strobe_low_half_only | 0 | 0 | every corner | wave | schematic, extracted comparator |
| strobe_every_compare | 10 | 10 | every corner | wave | schematic, extracted comparator |
| sampling_order | at least 0.3 ns | 0.98 ns | ff_hot (tt 1.13, ss_cold 1.35) | wave | schematic, extracted comparator |
| control_words_and_thresholds | 0 | 0 | no corner | control | RTL in Icarus |
| model_ramp_error | at most 2 LSB | 1 LSB | ff_hot (tt 0, ss_cold 0) | sine | model |
| comparator: half_lsb_after_overload | 0 | 0 | tt, ss_cold, ff_hot | overload | extracted comparator |

The recovery row with mismatch reads 1 LSB in two of its three samples
at ss_cold. The conversion memory on the same kind of sample (the trip
after code 252 minus the trip after code 0) is -0.075 mV, a quarter of
the 0.25 mV LSB of range 0, and hardly moves with mismatch. The clock-4
trip misses its 0.25 mV at ss_cold and ff_hot: at ff_hot the fine-code
transition at 110.5 mV sits 0.34 mV low as well, and at ss_cold the first
compare trips 0.25 mV below the fine bits (datasheet section 5.6,
`doc/failures.rst` 2.11 to 2.13).

The power at 254 mV (range 3, code 63), the input that drew the most in
a sweep of eight inputs (datasheet section 5.5), splits into 324.0 uW
from VDD and 104.6 uW from VREF, which carries the ladder's 128 uA from
clock 3 to the end of clock 13 and the bias cell's 10 uA. The control in the
power bench is the routed netlist of the OpenROAD flow, with its clock tree
and buffers. The noise estimate
at ss_cold and 85 C is 81.8 uV of decision noise, 32.2 uV frozen on the
storage capacitors and 44.5 uV of sampled kT/C on 5.0 pF a side.

`signoff run signoff/comparator.toml` signs off the drawn comparator alone:
zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS
match, and its row at tt, ss_cold and ff_hot on the extraction, where the
trip point found by its bench lies at -40 to -24 uV. The cell measures
66,844 um2, and the planted layout fault is caught by LVS. The layout is
shown below (made by `tools/plot_layout.py` from the built GDS), with the
MIM row (C1, C2 and their dummies, the band-limiting, neutralization and
equalizer-delay capacitors)
above the routing channel and the device rows below.

![Comparator layout](doc/comparator_layout.png)

The stored nodes of the comparator settle within the auto-zero phase after
code 252 of range 3. The plot below is from the recovery testbench at
ss_cold, the slowest corner, on the extracted comparator (made by
`tools/plot_recovery.py` from that run's stored.dat). The small inputs
after each full-scale one converted exactly to their code centres there.

![Stored nodes after a full-scale code](doc/recovery.png)

The stretch rows are printed on every run and gate nothing. On the model,
the 0.95 full-scale sine of 8192 samples gives a pull width of 1.094, 1.082
and 1.116 at tt, ss_cold and ff_hot (sine_pull, at most 1.3). At 2 MS/s
(32 MHz clock, ss_cold) the same run gave 1.075 LSB for the eight DC
inputs, 0.75, 2 and 0.375 LSB at the three thresholds, steps of 1.625, 0
and 3.5 mV, a spread of 1 LSB and 426.0 uW. The offset there is -10.08 mV
(mean minus 3 sigma of 30 samples), the agreement between the model and
the transistors misses by 23 LSB, and the noise estimate reads 18.1 mV,
because the preamplifier has not settled at STROBE in a 15.6 ns half
clock. `signoff/pending` lists these misses.

## 6. Verification

The benches are plain ngspice decks in `benches/`. The whole-converter
benches (convert, boundary_56, boundary_112, boundary_224, psr,
psr_phase20, recovery, track_step, wave, range_trip) run `spice/embranger.spice` with the
control in d_cosim and the comparator's extracted netlist. VIN is driven
through 1 kohm with 1 ns edges, CLK, RST_N and EN through 50 ohm with
0.5 ns edges, and VREF through 1 ohm. The word figures are made from the
simulated VALID, D and TRACK waveforms by `embranger/figures.py`, and the
timing figures of the wave bench by `embranger/timing.py`.

The recovery bench converts 30.125 mV, 57.25 mV and 150.5 mV (code centres
in ranges 0, 1 and 2), each right after 1010 mV (code 252 of range 3), and
writes the comparator's stored nodes for the plot below. The psr bench
starts its square wave 64 ns after clock 0, the worst of the phases swept
in `doc/psr_phase.rst`, where an edge ends 1.2 ns before the sampling
instant of the first and sixth conversions, and psr_phase20 keeps the
earlier phase of 20 ns. The boundary benches also run with fixed-seed
mismatch (ten samples at tt). Every DAC unit of the weights 2 to 128 and
every ladder strip is its own instance there, so each draws its own
mismatch.

The power bench runs `spice/embranger_gates.spice`, in which the control is
the netlist of `rtl/sar_ctrl.sv` routed by the kit's stock OpenROAD flow, on
sky130_fd_sc_hd cells at transistor level on VDD, over one whole
conversion of 16 clocks from the start of track at tt. The az_residue bench
runs three copies of the converter core side by side on one time step: one
with 3 mV in series with the comparator's INP, one without, and one whose
input steps by 0.3 mV after its auto-zero. Each starts from a compare of
code 252 and runs one auto-zero with the control's schedule, and the
latch inputs just before the first STROBE give the residue of the 3 mV in
percent, referred to the input by the gain of the third copy. The offset
bench runs the converter core with its control levels from bench sources
on the control's schedule, written in clocks. It starts with AZ low after
a compare of code 252 on the VREF tap, runs one auto-zero and the track of
a 1.024 V input, and then finds the comparator's trip point by a binary
search of the VREF tap's level in nine compares, over +-25.6 mV to
0.1 mV. The search is a bench-only module in Icarus
(`benches/offset_search.sv`, compiled by `make rtl`), tested with pytest
around an ideal comparator. The memory bench runs the same auto-zero,
track and search twice on one sample, in units of 12.5 uV: first after a
compare of code 0, then after a compare of code 252, whose plates fall to
VSS as the second auto-zero starts, and prints the difference of the two
trips. The range bench (range_trip) converts four inputs about a
threshold with the whole converter and moves VIN after each word toward
the trip of the range decision, to 31 uV; the search there is XSPICE
logic (`benches/word_search.inc`), since ngspice runs one Icarus
simulation a process and the control is that one. The noise bench runs `.noise` on the
comparator's extracted netlist in a compare clock's high half, integrates
the output noise to 1 GHz, refers it to the input with the gain reached at
STROBE, and adds the noise frozen on the storage capacitors and the sampled
kT/C of TOP and TOPD with the CDAC's own capacitance at the corner. Its
figure is an estimate, since ngspice has no periodic noise analysis.

Eight conversions at tt take 117 s of one core on an idle machine, about
15 s a conversion. The control's
own testbench, `tests/logic/sar_ctrl_tb.sv` (bench control), converts ideal
inputs in Icarus, ramps across the 112 mV and 224 mV thresholds with
shifted taps, checks that auto-zero, track and strobes never overlap,
checks LADDER_ON in every half clock, and that no tap is selected while
the ladder is off.

The real-number model, `model/embranger_model.sv`, runs around the real
control in Icarus (section 8 of the datasheet). Every bench that uses it
first takes its parameters from block testbenches at its own corner
(`embranger/params.py`, decks in `benches/model/`) on the corner's models
and cells, with the comparator's extraction. The agreement bench converts
eight inputs, two in each range, with the whole converter on transistors
and with the model, noise off, and prints the largest difference in fine
LSB. The sine bench runs the model alone, noise off, on the same inputs
(row model_ramp_error), then converts a 0.95 full-scale sine of 8192
samples on the model with its noise on from a fixed seed, and `embranger/sinefit.py` fits it with each
sample weighted by its range's step over the square root of 12.

The logic bench (`tests/logic/model.sh`) runs two Icarus testbenches around
the model. `embranger_tb.sv` converts ramps across every threshold, every
code and large and small inputs in both orders, with nominal taps and with
taps shifted at each threshold, and checks every word against the ideal
transfer function. `reset_tb.sv` counts every X or Z on the outputs of the
control and the model after power-up, after RST_N in each clock and half
clock, and after EN falls in each clock and half clock. The flow
(`flow/run.sh`) takes the control through the kit's stock OpenROAD flow on
sky130hd, then times the routed netlist with its parasitics at
ss_n40C_1v60 and at ff_n40C_1v95, one corner a session, with a 5% derate at
16 MHz, and counts routing DRC markers, antenna violations and unrouted
nets. `make build` runs it, and the power bench simulates its routed
netlist; the flow bench (`make flow-figures`) prints the figures of that
same run, and make runs the flow again first if one of its sources is
newer.

The comparator's layout is signed off alone by `signoff/comparator.toml`
(kind analog): zero DRC errors in the kit's KLayout deck and Magic's full
rules, an LVS match, a C-only extraction, and its row
half_lsb_after_overload on the extracted netlist at its own tt, ss_cold and
ff_hot. That bench first finds the comparator's own trip point with a slow
ramp, then decides the trip point +-125 uV, each right after a 0.9 V
overload of the opposite sign.

The block testbenches in `benches/cells/` (cell_comparator, cell_sampler,
cell_ladder) are run with `signoff sim`. One row judges cell_comparator at
ff, 85 C, 1.7 V, and one judges cell_ladder at every corner: two ladders
are switched on at clock 3 from their off state, as LADDER_ON does, each
tap in turn drives VB from clock 4,
and VB over the last nanosecond before each STROBE is held against its
share of VREF. The sampler's testbench also times TOP's recovery after
code 252. They also ran once at the four corner
crossings (`make crossings`, recorded in `doc/crossings.rst`). The
sampler's testbench stands in the ladder by the tap's resistance and an
ideal switch; the whole-converter testbenches have no ideal element between
blocks.

Four faults are planted by signoff in copies of the project. In
`signoff/embranger.toml` the 128 mV tap switch is wired one third of a unit
above its tap (`tests/faults/ladder_tap_on_wrong_strip.patch`), which the
row ladder_taps_after_switch_on must catch on the ladder's block
testbench; the ladder unit above the 256 mV tap is drawn
2 um too long (`tests/faults/ladder_unit_long.patch`), which moves the
model's taps so that the row model_ramp_error must catch it; and the
control's fine-code floor of ranges 1 and 2 is written as 111
(`tests/faults/floor_mid_off_by_one.patch`), which the row logic_bench must
catch. In `signoff/comparator.toml` one unit of the stage-1 pair is drawn
on the wrong side (`tests/faults/layout_abba_unit.patch`), which LVS must
catch.

Not run: the whole converter at the corner crossings, mismatch at any
corner but tt except the rows that name ss_cold or ff_hot, and the power
testbench at any corner but tt (datasheet, section 11).

## 7. Use

The tools come with the machine: ngspice 45 with d_cosim and Icarus, xschem,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. signoff is a tool that the project needs and does not
contain. Only a run whose last line is `SIGNOFF PASS` is signed off; a run
that ends `SIGNOFF OPEN` has every miss on the list in `signoff/pending`.

    make convert    # a handful of DC inputs on transistors at tt
    make check      # build, tests, and signoff run on every configuration
    make crossings  # block testbenches at the corner crossings, outside CI

`make convert` runs the demo testbench (`signoff/sweeps/demo.toml`)
through `signoff sim` and prints each input with its word and
reconstruction. `make check` is the test command, and CI runs it through
`.ci/run`, which first installs the Debian packages that it uses. It sets
up its own Python environment in `build/venv` (pytest and numpy), builds
the netlists and the Icarus images of the control and of the offset
testbench's search, and draws the comparator in Magic. While the OpenROAD flow places and routes the control, it runs
the Python tests, the control's and the model's testbenches and
`signoff run signoff/comparator.toml`; it then prints `signoff/pending` and
runs `signoff run signoff/embranger.toml`. `make signoff` runs both
configurations side by side.
A whole run took 25.8 minutes on 8 cores and 170 minutes of CPU for
commit 85151b9, 25.8 minutes and 169 minutes for commit 625e49d, whose
decks derive each search's reach and whose figures are all the same, and
23.7 minutes and 156 minutes of CPU for commit 2c92c7f,
before the range and memory testbenches (datasheet,
section 12).

## 8. Contents

The project is laid out as below.

| Path | Contents |
|------|----------|
| xschem/ | leaf cells: sampler, dacsw, cdac, ladder, bias, comparator |
| layout/ | Magic Tcl script that draws the comparator |
| spice/ | top level, and its variant with the routed control on kit cells |
| rtl/ | conversion control and its d_cosim wrapper |
| model/ | real-number model, its conversion driver and the nominal parameters |
| benches/ | ngspice decks, one for each figure, and block benches in benches/cells/ |
| embranger/ | reconstruction, word and timing figures, the noise sum, model parameters, agreement and sine fit |
| flow/ | stock OpenROAD flow of the control, its SDC and the slack and routing checks |
| tools/ | gate netlist to SPICE, net-name check, datasheet plots |
| tests/ | pytest tests, the logic testbenches in tests/logic/, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations, locked limits, open items, and the crossings and demo in signoff/sweeps/ |
| doc/ | datasheet, design review table, design failures, ripple phase sweep, corner crossings, datasheet plots |
