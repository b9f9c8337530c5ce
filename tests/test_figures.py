# ============================================================================
# test_figures.py  Bench figures from converter word tables
# ============================================================================

import pytest

from embranger import figures
from embranger.figures import Conversion

VDD = 1.8
PERIOD = 62.5e-9


# ---------------------------------------------------------------- table maker
def table_text(inputs_mv, words_out, step=1e-9):
    """A wrdata-like table of conversions, 16 clocks each."""
    names = figures.COLUMNS
    rows = []
    conversion = 16 * PERIOD
    end = conversion * len(inputs_mv) + 2 * PERIOD
    time = 0.0
    while time < end:
        index = min(int(time // conversion), len(inputs_mv) - 1)
        phase = time - index * conversion
        track = VDD if phase < 3.5 * PERIOD else 0.0
        valid = VDD if 14 * PERIOD <= phase < 15 * PERIOD else 0.0
        word = words_out[index]
        bits = [VDD * (word >> bit & 1) for bit in range(9, -1, -1)]
        rows.append([time, inputs_mv[index] * 1e-3, track, valid, *bits])
        time += step
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"


def write(tmp_path, text):
    path = tmp_path / "words.dat"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- decoding
def test_words_and_inputs_decoded(tmp_path):
    path = write(tmp_path, table_text([20.9, 700.0], [0b00_0101_0011, 0b11_1010_1111]))
    found = figures.conversions(figures.read_table(path), VDD)
    assert [one.word for one in found] == [0b00_0101_0011, 0b11_1010_1111]
    assert found[0].vin_mv == pytest.approx(20.9, abs=1e-6)
    assert found[1].vin_mv == pytest.approx(700.0, abs=1e-6)


def test_input_taken_at_sampling_instant(tmp_path):
    text = table_text([100.0, 300.0], [0, 0])
    lines = text.splitlines()
    header = lines[0].split()
    column = header.index("vin")
    late = []
    for line in lines[1:]:
        values = line.split()
        # The source moves after the second sampling instant; the word keeps the earlier value
        if float(values[0]) > 16 * PERIOD + 5 * PERIOD:
            values[column] = "9.0e-01"
        late.append(" ".join(values))
    found = figures.conversions(figures.read_table(write(tmp_path, "\n".join([lines[0], *late]))), VDD)
    assert found[1].vin_mv == pytest.approx(300.0, abs=1e-6)


# ---------------------------------------------------------------- figures
def test_max_error_known_answer():
    # 20.9 mV as code 83 (20.875 mV) is 0.1 LSB low; 700 mV as code 174 (698 mV) is 0.5 LSB low
    found = [Conversion(20.9, 0b00_0101_0011), Conversion(700.0, 0b11_1010_1110)]
    assert figures.max_error_lsb(found) == pytest.approx(0.5)


def test_max_error_either_order():
    high = Conversion(40.0, 160 + 6)     # 41.625 mV, 6.5 LSB high
    low = Conversion(40.0, 160 - 2)      # 39.625 mV, 1.5 LSB low
    assert figures.max_error_lsb([high, low]) == pytest.approx(6.5)
    assert figures.max_error_lsb([low, high]) == pytest.approx(6.5)
    below = Conversion(40.0, 160 - 9)    # 8.5 LSB low
    assert figures.max_error_lsb([high, below]) == pytest.approx(8.5)
    assert figures.max_error_lsb([below, high]) == pytest.approx(8.5)


def test_error_in_lsb_of_input_range():
    # 150 mV lies in range 2 (1 mV LSB) although the word says range 3
    found = [Conversion(150.0, 0b11_0010_0101)]          # code 37: 150 mV exactly
    assert figures.max_error_lsb(found) == pytest.approx(0.0)
    found = [Conversion(150.0, 0b11_0010_0110)]          # code 38: 154 mV
    assert figures.max_error_lsb(found) == pytest.approx(4.0)


def test_boundary_known_answer_and_order():
    below = Conversion(55.0, 0b00_1101_1100)             # code 220: 55.125 mV
    above = Conversion(57.0, 0b01_0111_0010)             # code 114: 57.25 mV
    for pair in ([below, above], [above, below]):
        step_mv, error_lsb = figures.boundary(pair)
        assert step_mv == pytest.approx(2.125)
        assert error_lsb == pytest.approx(0.25)


def test_boundary_fall_is_negative_step():
    below = Conversion(223.0, 0b10_1101_1111)            # 223.5 mV
    above = Conversion(225.0, 0b11_0011_0111)            # code 55: 222 mV
    step_mv, error_lsb = figures.boundary([above, below])
    assert step_mv == pytest.approx(-1.5)
    assert error_lsb == pytest.approx(3.5 / 4.0)


def test_spread_known_answer_and_order():
    found = [Conversion(40.0, 160), Conversion(40.0, 162), Conversion(40.0, 159)]
    assert figures.spread_lsb(found) == pytest.approx(3.0)
    assert figures.spread_lsb(list(reversed(found))) == pytest.approx(3.0)


# ---------------------------------------------------------------- bad input
def test_missing_table_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no such table"):
        figures.read_table(tmp_path / "absent.dat")


def test_empty_table_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="empty"):
        figures.read_table(write(tmp_path, ""))


def test_missing_column_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no column valid"):
        figures.read_table(write(tmp_path, "time vin track\n0 0 0\n1 0 0\n"))


def test_garbled_value_fails(tmp_path):
    text = table_text([20.0], [80]).splitlines()
    text[5] = text[5].replace("e", "x", 1)
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.read_table(write(tmp_path, "\n".join(text)))


def test_short_row_fails(tmp_path):
    text = table_text([20.0], [80]).splitlines()
    text[7] = " ".join(text[7].split()[:-1])
    with pytest.raises(figures.FigureError, match="values for"):
        figures.read_table(write(tmp_path, "\n".join(text)))


def test_wrong_count_fails(tmp_path, capsys):
    path = write(tmp_path, table_text([20.0], [80]))
    assert figures.main(["convert", str(path), "--count", "8", "--vdd", "1.8"]) == 1
    assert "1 conversions where the bench makes 8" in capsys.readouterr().err


def test_command_prints_figure(tmp_path, capsys):
    path = write(tmp_path, table_text([55.0, 57.0], [0b00_1101_1100, 0b01_0111_0010]))
    assert figures.main(["boundary", str(path), "--count", "2", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "step_mv = 2.1250" in out
    assert "err_lsb = 0.2500" in out


def test_word_listing_prints_count(tmp_path, capsys):
    path = write(tmp_path, table_text([-20.0, 300.0, 1100.0], [0, 0b11_0100_1011, 0b11_1111_1111]))
    assert figures.main(["words", str(path), "--count", "3", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "words = 3" in out
    assert "code 255   output 1022.000 mV" in out


def test_no_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write(tmp_path, table_text([20.0], [80]))
    assert figures.main(["convert", str(path), "--count", "1"]) == 2
