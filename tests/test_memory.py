# ============================================================================
# test_memory.py  Trip difference of the memory testbench
# ============================================================================

import shutil

import pytest

import decks

DECK = decks.ROOT / "benches" / "memory.sp"

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or shutil.which("iverilog") is None,
    reason="needs ngspice with its Icarus bridge")

# The memory testbench's two searches and control block around an ideal
# comparator, latched on each falling edge, whose offset is one value in
# the first pass and another in the second.
CIRCUIT = """memory search around an ideal comparator
.param vdd=1.8 vref=1.024 fclk=16e6 tstart=10n tedge=0.5n tlogic=0.2n
.include "{root}/benches/offset_search.inc"
.model offset_search_logic d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=300p
.param unit=12.5u
.param reach={{search_units * unit}}
.param tnext={{16 / fclk}}
.param a4={{tstart + 7 / fclk + 0.3n}}
.param tfirst={{tstart + (7.5 + search_clocks) / fclk}}
.param tsecond={{tfirst + tnext}}

vdd    vdd      0  {{vdd}}
vclk   clk_src  0  pulse(0 {{vdd}} {{tstart}} {{tedge}} {{tedge}} {{0.5 / fclk - tedge}} {{1 / fclk}})
rclk   clk_src  clk  50
vsrc   vin      0  {{vref}}
vsearch search  0  pwl(0 0 {{a4}} 0 {{a4 + tlogic}} {{vdd}} {{tfirst + 1n}} {{vdd}} {{tfirst + 1n + tlogic}} 0
+                      {{a4 + tnext}} 0 {{a4 + tnext + tlogic}} {{{second}}})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={{vref}} unit={{unit}}
rref   vref_src vref  1

{comparator}

vpvref  par_vref   0  {{vref}}
vpvdd   par_vdd    0  {{vdd}}
vpfirst par_first  0  {{tfirst}}
vpsec   par_second 0  {{tsecond}}
vpreach par_reach  0  {{reach}}
vpunit  par_unit   0  {{unit}}
.tran 0.5n {{tsecond + 1n}} 0 0.5n
"""

# The offset changes at clock 14 of the second pass, as the kick would
IDEAL = """bdiff  diff 0  v = v(vin) - v(vref) + (time < {{tfirst + 2 / fclk}} ? {first} : {second})
adiff  [diff clk] [d_diff d_clk] ideal_sense
ainv   d_clk d_clk_n ideal_invert
alatch d_diff d_clk_n d_low d_low d_dout d_dout_n ideal_latch
alow   d_low ideal_low
aout   [d_dout] [dout] ideal_drive
.model ideal_sense  adc_bridge in_low=0 in_high=0
.model ideal_invert d_inverter
.model ideal_latch  d_dff
.model ideal_low    d_pulldown
.model ideal_drive  dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p"""

NAMES = ["trip_after_0_mv", "trip_after_252_mv", "memory_mv"]

# ngspice prints four digits here without the sign-off's start-up file
PRINTED = 0.0005


def run(tmp_path, comparator, second="vdd"):
    decks.link_search_image(tmp_path)
    circuit = CIRCUIT.format(root=decks.ROOT, comparator=comparator, second=second)
    return decks.run(tmp_path, circuit, DECK, NAMES)


# ---------------------------------------------------------------- known answers
# Each trip lies within one 12.5 uV unit of its offset, so the difference
# lies within 25 uV of the change: a factor of 2, a swapped sign or the
# passes read the wrong way round miss by more. Both orders of unequal
# offsets are run.
@pytest.mark.parametrize("first_mv, second_mv", [(0.30, 0.22), (0.22, 0.30), (-1.37, -1.12), (2.05, 2.05)])
def test_memory_is_the_second_trip_less_the_first(tmp_path, first_mv, second_mv):
    figures, errors, log = run(tmp_path, IDEAL.format(first=f"{first_mv}m", second=f"{second_mv}m"))
    assert not errors, log
    assert abs(figures["trip_after_0_mv"][0] - first_mv) <= 0.0125 + PRINTED, log
    assert abs(figures["trip_after_252_mv"][0] - second_mv) <= 0.0125 + PRINTED, log
    assert abs(figures["memory_mv"][0] - (second_mv - first_mv)) <= 0.025 + 2 * PRINTED, log


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("first, second", [("7m", "0.2m"), ("0.2m", "-7m")])
def test_trip_beyond_reach_gives_no_figure(tmp_path, first, second):
    decks.assert_refused(run(tmp_path, IDEAL.format(first=first, second=second)), "reach")


def test_mid_level_dout_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, "vdout dout 0 {vdd / 2}"), "unknown")


def test_second_search_never_started_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, IDEAL.format(first="0.2m", second="0.3m"), second="0"),
                         "after code 252 did not finish")
