# ============================================================================
# test_offset_search.py  Trip search of the offset testbench
# ============================================================================

import shutil

import pytest

import decks

DECK = decks.ROOT / "benches" / "offset.sp"

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or shutil.which("iverilog") is None,
    reason="needs ngspice with its Icarus bridge")

# The offset testbench's search timing around an ideal comparator, which is
# latched on each falling edge and trips where the reference is the input
# plus the offset. The control block is the testbench's own.
CIRCUIT = """offset search around an ideal comparator
.param vdd=1.8 vref=1.024 fclk=16e6 tstart=10n tedge=0.5n tlogic=0.2n
.include "{root}/benches/offset_search.inc"
.model offset_search_logic d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=300p
.param tsearch={{tstart + 7 / fclk + 0.3n}}
.param tend={{tstart + (7.5 + search_clocks) / fclk}}

vdd    vdd      0  {{vdd}}
vclk   clk_src  0  pulse(0 {{vdd}} {{tstart}} {{tedge}} {{tedge}} {{0.5 / fclk - tedge}} {{1 / fclk}})
rclk   clk_src  clk  50
vsrc   vin      0  {{vref}}
vsearch search  0  pwl(0 0 {{tsearch}} 0 {{tsearch + tlogic}} {{{search}}})
xsearch clk search dout vref_src search_done search_unknown offset_search vcenter={{vref}}
rref   vref_src vref  1

{comparator}

vpvref par_vref 0  {{vref}}
vpvdd  par_vdd  0  {{vdd}}
vpend  par_end  0  {{tend}}
vpreach par_reach 0 {{search_reach}}
.tran 0.5n {{tend + 1n}} 0 0.5n
"""

IDEAL = """bdiff  diff 0  v = v(vin) + {offset} - v(vref)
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


def run(tmp_path, comparator, search="vdd"):
    decks.link_search_image(tmp_path)
    circuit = CIRCUIT.format(root=decks.ROOT, comparator=comparator, search=search)
    return decks.run(tmp_path, circuit, DECK, ["vos_mv"])


# ---------------------------------------------------------------- known answers
# Each trip lies inside a 0.1 mV interval of the search, so an error of a
# factor of 2, a swapped sign or a lost half step misses by far more than
# the 0.05 mV allowed.
@pytest.mark.parametrize("offset_mv", [2.37, -4.12, 0.63, -0.08, 6.22, 17.43, -24.86])
def test_trip_found_within_half_a_step(tmp_path, offset_mv):
    figures, errors, log = run(tmp_path, IDEAL.format(offset=f"{offset_mv}m"))
    assert not errors, log
    assert len(figures["vos_mv"]) == 1, log
    assert abs(figures["vos_mv"][0] - offset_mv) <= 0.05 + 1e-6


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("offset", ["26m", "-30m"])
def test_beyond_reach_gives_no_figure(tmp_path, offset):
    decks.assert_refused(run(tmp_path, IDEAL.format(offset=offset)), "reach")


def test_mid_level_dout_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, "vdout dout 0 {vdd / 2}"), "unknown")


def test_undriven_dout_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, "rdout dout 0 1G"))


def test_search_never_started_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, IDEAL.format(offset="1m"), search="0"), "finish")
