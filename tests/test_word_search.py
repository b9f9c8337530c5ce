# ============================================================================
# test_word_search.py  Trip search over words of the range testbench
# ============================================================================

import shutil

import pytest

import decks

DECK = decks.ROOT / "benches" / "range_trip.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# The range testbench's search and control block around an ideal converter:
# one word every 1 us, whose decision is high while VIN lies above the trip.
CIRCUIT = """word search around an ideal converter
.param vdd=1.8 fclk=16e6 tconv={{16 / fclk}} t0=20n
.param threshold={threshold} decision=9 unit=31.25u
.include "{root}/benches/word_search.inc"
.param conversions={{word_decisions}}
.param reach={{word_units * unit}}
.param tend={{t0 + (conversions - 1) * tconv + 15.5 / fclk}}

vvalidn validn 0  pulse(0 {{vdd}} {{t0 + 15 / fclk}} 1n 1n {{1 / fclk}} {{tconv}})
vsearch search 0  pwl(0 0 {{t0}} 0 {{t0 + 1n}} {search})
xsearch validn search dec vin_src search_done b0 b1 b2 b3 word_search
+       vcenter={{threshold}} unit={{-unit}}
rvin    vin_src 0  1meg
{converter}

vpthr   par_threshold 0  {{threshold}}
vpvdd   par_vdd       0  {{vdd}}
vpend   par_end       0  {{tend}}
vpreach par_reach     0  {{reach}}
vpunit  par_unit      0  {{unit}}
.tran 1n {{tend + 1n}} 0 2n
"""

IDEAL = "bdec dec 0 v = v(vin_src) > {trip} ? {{vdd}} : 0"


def run(tmp_path, converter, threshold="112m", search="vdd"):
    circuit = CIRCUIT.format(root=decks.ROOT, converter=converter, threshold=threshold,
                             search="{" + search + "}")
    figures, errors, log = decks.run(tmp_path, circuit, DECK, ["trip_mv", "err_mv"])
    return {name: values[-1] for name, values in figures.items()}, errors, log


# ---------------------------------------------------------------- known answers
# The search ends within one unit (0.03125 mV) of the trip, so an error of a
# factor of 2, a swapped sign or a lost step misses by more than allowed.
@pytest.mark.parametrize("trip_mv", [112.31, 111.62, 112.04, 111.97, 112.40, 111.60])
def test_trip_found_within_a_unit(tmp_path, trip_mv):
    figures, errors, log = run(tmp_path, IDEAL.format(trip=f"{trip_mv}m"))
    assert not errors, log
    assert abs(figures["trip_mv"] - trip_mv) <= 0.03125 + 1e-6, log
    assert figures["err_mv"] == pytest.approx(abs(figures["trip_mv"] - 112), abs=1e-4), log


def test_other_threshold_is_searched_about_itself(tmp_path):
    figures, errors, log = run(tmp_path, IDEAL.format(trip="56.2m"), threshold="56m")
    assert not errors, log
    assert abs(figures["trip_mv"] - 56.2) <= 0.03125 + 1e-6, log
    assert figures["err_mv"] == pytest.approx(figures["trip_mv"] - 56, abs=1e-4), log


# ---------------------------------------------------------------- failures
# A trip 14 units or more from the threshold ends the search on its last
# level, 15 units out, where it can't tell the trip from one beyond.
@pytest.mark.parametrize("trip", ["112.6m", "111.4m", "112.44m", "111.56m"])
def test_beyond_reach_gives_no_figure(tmp_path, trip):
    decks.assert_refused(run(tmp_path, IDEAL.format(trip=trip)), "reach")


def test_mid_level_decision_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, "vdec dec 0 {vdd / 2}"), "unknown")


def test_search_never_started_gives_no_figure(tmp_path):
    decks.assert_refused(run(tmp_path, IDEAL.format(trip="112.1m"), search="0"), "finish")
