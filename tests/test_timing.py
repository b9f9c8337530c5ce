# ============================================================================
# test_timing.py  Strobe halves and sampling order
# ============================================================================

import pytest

from embranger import timing
from embranger.figures import FigureError

VDD = 1.8
PERIOD = 62.5e-9
STEP = 0.1e-9


def table(strobe_starts, reset_open, gate_open, track_fall=218.75e-9, end=400e-9):
    """A wave table: CLK high in the first half of each period."""
    rows = []
    time = 0.0
    while time < end:
        clk = VDD if (time % PERIOD) < PERIOD / 2 else 0.0
        strobe = VDD if any(start <= time < start + 5e-9 for start in strobe_starts) else 0.0
        track = VDD if time < track_fall else 0.0
        reset = VDD if time >= reset_open else 0.0
        gate = VDD if time < gate_open else 0.0
        rows.append((time, clk, track, strobe, reset, gate))
        time += STEP
    head = "time clk track strobe reset gate"
    return head + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def columns(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return timing.read_table(path, timing.COLUMNS)


def test_strobes_in_low_and_high_halves(tmp_path):
    # Two strobes 1 ns into a low half, one 10 ns into a high half
    starts = [PERIOD * 4.5 + 1e-9, PERIOD * 5.5 + 1e-9, PERIOD * 6 + 10e-9]
    found = columns(tmp_path, table(starts, 219e-9, 220e-9))
    assert timing.strobe_halves(found, VDD) == (2, 1)


def test_order_known_answer(tmp_path):
    found = columns(tmp_path, table([], 219.05e-9, 220.15e-9))
    assert timing.sampling_order_ns(found, VDD) == pytest.approx(1.1, abs=0.05)


def test_order_sign_when_gate_opens_first(tmp_path):
    found = columns(tmp_path, table([], 220.15e-9, 219.05e-9))
    assert timing.sampling_order_ns(found, VDD) == pytest.approx(-1.1, abs=0.05)


def test_reset_never_opening_fails(tmp_path):
    found = columns(tmp_path, table([], 1.0, 220e-9))
    with pytest.raises(FigureError, match="never opens"):
        timing.sampling_order_ns(found, VDD)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time clk track strobe\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(FigureError, match="no column reset, gate"):
        timing.read_table(path, timing.COLUMNS)


def test_command_prints_figures(tmp_path, capsys):
    (tmp_path / "wave.dat").write_text(table([PERIOD * 4.5 + 1e-9], 219.05e-9, 220.15e-9))
    assert timing.main([str(tmp_path / "wave.dat"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "strobes_low = 1" in out
    assert "strobes_high = 0" in out
    assert "order_ns = 1.1" in out


def test_command_missing_table_fails(tmp_path):
    assert timing.main([str(tmp_path / "absent.dat"), "--vdd", "1.8"]) == 1
