# ============================================================================
# test_word_search.py  Trip search over words of the range testbench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "range_trip.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# The range testbench's search and control block around an ideal converter:
# one word every 1 us, whose decision is high while VIN lies above the trip.
CIRCUIT = """word search around an ideal converter
.param vdd=1.8 fclk=16e6 tconv={{16 / fclk}} t0=20n
.param threshold={threshold} decision=9 unit=31.25u conversions=4
.param reach={{15 * unit}}
.param tend={{t0 + (conversions - 1) * tconv + 15.5 / fclk}}
.include "{root}/benches/word_search.inc"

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


def control_block():
    text = DECK.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert match, f"{DECK} has no control block"
    return match[0]


def run(tmp_path, converter, threshold="112m", search="vdd"):
    deck = CIRCUIT.format(root=ROOT, converter=converter, threshold=threshold, search="{" + search + "}")
    (tmp_path / "search.sp").write_text(deck + control_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(trip_mv|err_mv) = (\S+)$", log, re.MULTILINE)}
    errors = re.findall(r"^error: .*$", log, re.MULTILINE)
    return figures, errors, log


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
    figures, errors, log = run(tmp_path, IDEAL.format(trip=trip))
    assert not figures, log
    assert any("reach" in error for error in errors), log


def test_mid_level_decision_gives_no_figure(tmp_path):
    figures, errors, log = run(tmp_path, "vdec dec 0 {vdd / 2}")
    assert not figures, log
    assert any("unknown" in error for error in errors), log


def test_search_never_started_gives_no_figure(tmp_path):
    figures, errors, log = run(tmp_path, IDEAL.format(trip="112.1m"), search="0")
    assert not figures, log
    assert any("finish" in error for error in errors), log
