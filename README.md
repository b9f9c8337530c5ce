# Embranger

Embranger is a four-range piecewise-linear SAR ADC for the analog front end
of a SKY130 microcontroller (sky130A, 1.8 V devices). It converts at 1 MS/s
from a 16 MHz clock and returns a 10-bit word of two range bits and eight
fine bits, which gives twelve bits of dynamic range with a 250 uV step in
the lowest range. One capacitor DAC, one reference tap mux and one
auto-zeroed comparator make both the range decisions and the fine bits, and
the comparator stores its offset afresh on every sample.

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
                    AZ, STROBE_EN, CLK
 CLK RST_N EN ── sar_ctrl ── TRACK AZ STROBE_EN SEL[3:0] BIT[8:0]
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

A conversion takes 16 clocks. From clock 14 of the previous conversion to
the falling edge of clock 15, AZ is high: both top plates are reset to VCM
with every bottom plate on VSS, and the comparator stores its offsets while
nothing moves. TRACK then connects every bottom plate to VIN for clocks 0 to
3 with the top plates still reset, and falls on the falling edge of clock 3,
which is the sampling instant. Clocks 4 and 5 compare the input with 112 mV
and then with 224 mV or 56 mV, clocks 6 to 13 find the fine bits MSB first
on the tap of the chosen range, and clock 14 loads D and asserts VALID.
The bottom plates fall from the last code to VSS as AZ rises, which
overloads the preamplifier, so the comparator holds its stage equalizers
on for the first 30 ns of AZ (a late copy of AZ made in the cell) and
stores its offsets in the 64 ns that follow.
STROBE is formed inside the comparator as STROBE_EN and not CLK, so it fires
once in the low half of every compare clock. A start from reset begins with
the auto-zero phase, so the first word appears 17 clocks after the first
clock edge with EN high.

## 5. Results

Each figure below names the testbench and the corners that made it, and
whether it comes from the schematic, an extracted layout or the model. No
block is drawn yet, so every transistor figure is from the schematics with
estimated wire loads, and no row is judged on the model yet. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). The figures come
from one `signoff run signoff/embranger.toml` in a clean clone on 2026-12-20,
whose spec check took 21 minutes on 8 cores. The rows of the specification
and the project's own rows are listed below, with the worst figure over the
corners that each row names.

| Row | Limit | Figure | Worst at | Testbench | Source |
|-----|-------|--------|----------|-----------|--------|
| function_tt (eight DC inputs) | at most 2 LSB | 0.4 LSB | tt | convert | schematic |
| function (the same, every corner) | at most 2 LSB | 0.9 LSB | ss_cold | convert | schematic |
| boundary_56mV | at most 2 LSB | 0.75 LSB | tt, ss_cold | boundary_56 | schematic |
| boundary_112mV | at most 2 LSB | 0.75 LSB | tt, ss_cold | boundary_112 | schematic |
| boundary_224mV | at most 2 LSB | 0.125 LSB | every corner | boundary_224 | schematic |
| monotonic_56mV | at least 0 mV | 1.625 mV | tt, ss_cold | boundary_56 | schematic |
| monotonic_112mV | at least 0 mV | 1.25 mV | tt, ss_cold | boundary_112 | schematic |
| monotonic_224mV | at least 0 mV | 2.5 mV | every corner | boundary_224 | schematic |
| offset, mean plus 3 sigma | within 1.5 mV | 0.65 mV | tt, 30 samples | offset | schematic, not yet the extracted layout |
| psr, spread of eight words | at most 2 LSB | 2 LSB | ss_cold | psr | schematic |
| noise at 85 C | below 100 uV rms | 88.1 uV rms | ff_hot | noise | schematic, .noise estimate |
| power, VDD and VREF | below 500 uW | 375.1 uW | tt | power | schematic and synthesised control |
| input_step_before_sampling | at most 2 LSB | 1.5 LSB | ss_cold | az_step | schematic |
| strobe_low_half_only | 0 | 0 | every corner | wave | schematic |
| strobe_every_compare | 10 | 10 | every corner | wave | schematic |
| sampling_order | at least 0.3 ns | 1.0 ns | ff_hot | wave | schematic |
| control_words_and_thresholds | 0 | 0 | no corner | control | RTL in Icarus |
| agreement, model against transistors | at most 2 LSB | not measured | | | no model yet |

The power splits into 232.4 uW from VDD and 142.7 uW from VREF, which
carries the ladder's 128 uA and the bias cell's 10 uA. The noise estimate at ff_hot is 62 uV of
decision noise, 34 uV frozen on the storage capacitors and 53 uV of sampled
kT/C on 3.5 pF a side. The rows of the logic bench and the OpenROAD flow are
not measured yet and stand in `signoff/pending` with the parts not built.

The stretch rows at 2 MS/s (32 MHz clock, ss_cold) are printed on every run
and gate nothing. With the 1 MS/s sizing they are expected to miss, as the
preamplifier and VB do not settle in a 15.6 ns half clock, and they do: the
same run gave 3.7 LSB for the eight DC inputs, 3, 2.5 and 1.875 LSB at the
three thresholds, steps of -0.5 and -5.5 mV at 112 and 224 mV, 1.66 mV of
offset, a spread of 7 LSB, 138 uV of noise and 337 uW.

## 6. Verification

The benches are plain ngspice decks in `benches/`. The whole-converter
benches (convert, boundary_56, boundary_112, boundary_224, psr,
psr_phase20, recovery, az_step, wave) run `spice/embranger.spice` with the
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
the Yosys netlist of `rtl/sar_ctrl.sv` on sky130_fd_sc_hd cells at
transistor level on VDD, over one whole cycle of 16 clocks at tt. The offset
bench runs the converter core with its control levels from bench sources:
after auto-zero and track of a 1.024 V input, the VREF tap carries a
reference that climbs from -5 mV to +5 mV about the input, by 0.5 mV a
clock outside +-1.5 mV and 0.1 mV a clock inside, and the first decision
that flips gives the offset. The noise bench runs `.noise` on the
comparator's extracted netlist in a compare clock's high half, integrates
the output noise to 1 GHz, refers it to the input with the gain reached at
STROBE, and adds the noise frozen on the storage capacitors and the sampled
kT/C of TOP and TOPD with the CDAC's own capacitance at the corner. Its
figure is an estimate, since ngspice has no periodic noise analysis.

A run of one conversion takes about 35 s of one core at tt. The control's
own testbench, `tests/logic/sar_ctrl_tb.sv` (bench control), converts ideal
inputs in Icarus, ramps across the 112 mV and 224 mV thresholds with
shifted taps, and checks that auto-zero, track and strobes never overlap.

The comparator's layout is signed off alone by `signoff/comparator.toml`
(kind analog): zero DRC errors in the kit's KLayout deck and Magic's full
rules, an LVS match, a C-only extraction, and its row
half_lsb_after_overload on the extracted netlist at its own tt, ss_cold and
ff_hot. That bench first finds the comparator's own trip point with a slow
ramp, then decides the trip point +-125 uV, each right after a 0.9 V
overload of the opposite sign.

The block testbenches in `benches/cells/` (cell_comparator, cell_sampler,
cell_ladder) are run with `signoff sim`, and one row judges
cell_comparator at ff, 85 C, 1.7 V. They also ran once at the four corner
crossings (`make crossings`, recorded in `doc/crossings.rst`). The
sampler's testbench stands in the ladder by the tap's resistance and an
ideal switch; the whole-converter testbenches have no ideal element between
blocks.

Two faults are planted by signoff in copies of the project. In
`signoff/embranger.toml` the 128 mV tap switch is wired one third of a unit
above its tap (`tests/faults/ladder_tap_on_wrong_strip.patch`), which the
row function_tt must catch. In `signoff/comparator.toml` one unit of the
stage-1 pair is drawn on the wrong side (`tests/faults/layout_abba_unit.patch`),
which LVS must catch.

Not run: the whole converter at the corner crossings, and mismatch at any
corner but tt.

## 7. Use

The tools come with the machine: ngspice 45 with d_cosim and Icarus, xschem,
Yosys, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. signoff is a tool that the project needs and does not
contain. Only a run whose last line is `SIGNOFF PASS` is signed off; a run
that ends `SIGNOFF OPEN` has every miss on the list in `signoff/pending`.

    make convert    # a handful of DC inputs on transistors at tt
    make check      # build, tests, and signoff run on every configuration
    make crossings  # block testbenches at the corner crossings, outside CI

`make convert` runs the demo testbench through `signoff sim` and prints
each input with its word and reconstruction. `make
check` is what CI runs (`.ci/run` installs what it uses first); it builds
the netlists, the Icarus image of the control and its synthesised netlist,
draws the comparator in Magic, runs the Python tests and the control's
testbench, prints `signoff/pending`, and runs `signoff run` on each
configuration in `signoff/`.

## 8. Contents

The project is laid out as below.

| Path | Contents |
|------|----------|
| xschem/ | leaf cells: sampler, dacsw, cdac, ladder, bias, comparator |
| layout/ | Magic Tcl script that draws the comparator |
| spice/ | top level, and its variant with the synthesised control |
| rtl/ | conversion control and its d_cosim wrapper |
| benches/ | ngspice decks, one for each figure, and block benches in benches/cells/ |
| embranger/ | reconstruction, word and timing figures, and the noise sum |
| flow/ | synthesis script for the control |
| tools/ | synthesised netlist to SPICE, net-name check, datasheet plots |
| tests/ | pytest tests, the control's testbench, and planted faults in tests/faults/ |
| signoff/ | configurations, locked limits, open items, and the crossings in signoff/sweeps/ |
| doc/ | design review table, design failures, ripple phase sweep, corner crossings, datasheet plots |
