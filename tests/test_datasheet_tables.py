# ============================================================================
# test_datasheet_tables.py  Corner tables of the datasheet
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "tools" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"

[[bench]]
name = "logic"
command = "true"
no_corners = "logic"

[[spec]]
name = "bench_failures"
figure = "logic.failures"
max = 0

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 500
corners = ["tt"]

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -1.5
max = 1.5
samples = 3
statistic = "3sigma"

[[spec]]
name = "matched"
figure = "ac.gain_db"
min = 50
samples = 3

[[spec]]
name = "wide"
figure = "ac.gain_db"
max = 2
stretch = true
"""


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def config(tmp_path):
    return write(tmp_path / "config.toml", CONFIG)


def test_values_land_on_their_corners(tmp_path, config):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "gain,ss_cold,52.5,dB,schematic\ngain,tt,61.25,dB,schematic\n"
                   "power,tt,440.2,uW,schematic\n")
    rows = tables.read_rows(config)
    text = tables.table([row for row in rows["rows"] if row["group"] == "own"],
                        tables.read_values(values), rows["corners"])
    cells = [line.split("- ", 1)[1] for line in text.splitlines() if line.strip().startswith(("* -", "- "))]
    gain = cells[cells.index("gain"):cells.index("gain") + 6]
    assert gain == ["gain", "at least 50 dB", "61.25", "52.5", "not measured", "ac.gain_db"]
    power = cells[cells.index("power"):cells.index("power") + 6]
    assert power == ["power", "at most 500", "440.2", "-", "-", "power.total_uw"]


def test_stretch_rows_form_their_own_group(config):
    groups = {row["name"]: row["group"] for row in tables.read_rows(config)["rows"]}
    assert groups == {"bench_failures": "no_corners", "gain": "own", "power": "own", "offset": "mismatch",
                      "matched": "mismatch", "wide": "stretch"}


def test_bench_with_no_corner_gives_one_value(tmp_path, config):
    rows = {row["name"]: row for row in tables.read_rows(config)["rows"]}
    same = [("tt", "0.0", "schematic"), ("ss_cold", "0.0", "schematic")]
    assert tables.single_cell(rows["bench_failures"], same) == "0"
    with pytest.raises(tables.TableError, match="unequal"):
        tables.single_cell(rows["bench_failures"], [("tt", "0.0", "schematic"), ("ss_cold", "2.0", "schematic")])
    with pytest.raises(tables.TableError, match="unequal"):
        tables.single_cell(rows["bench_failures"], [("tt", "2.0", "schematic"), ("ss_cold", "0.0", "schematic")])


def test_samples_show_their_spread_at_tt_only(tmp_path, config):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   '"offset","tt, 3sigma of 3 samples",0.9,mV,schematic\n'
                   '"offset","tt, 3sigma of 3 samples",-0.4,mV,schematic\n'
                   "matched,tt sample 2,51,dB,schematic\nmatched,tt sample 1,58,dB,schematic\n"
                   "matched,tt sample 3,55,dB,schematic\n")
    rows = {row["name"]: row for row in tables.read_rows(config)["rows"]}
    measured = tables.read_values(values)
    corners = ["tt", "ss_cold", "ff_hot"]
    assert tables.corner_cells(rows["offset"], measured["offset"], corners) == \
        ["-0.4 to 0.9 (mean -+ 3 sigma of 3)", "-", "-"]
    assert tables.corner_cells(rows["matched"], measured["matched"], corners) == ["51 to 58 (3 samples)", "-", "-"]


def test_missing_sample_fails(tmp_path, config):
    rows = {row["name"]: row for row in tables.read_rows(config)["rows"]}
    with pytest.raises(tables.TableError, match="2 of its 3"):
        tables.corner_cells(rows["matched"], [("tt sample 1", "51", "schematic"), ("tt sample 2", "52", "schematic")],
                            ["tt"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "none.csv")


@pytest.mark.parametrize("text", ["row,where\ngain,tt\n", "row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n"])
def test_garbled_values_file_fails(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path / "values.csv", text))


def test_command_fails_on_garbled_config(tmp_path, capsys):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n")
    assert tables.main([str(write(tmp_path / "bad.toml", "[[spec]\n")), str(values)]) == 1
    assert "error" in capsys.readouterr().err
