# ============================================================================
# test_params.py  Model parameters from block testbench results
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from embranger import noise, params

CASES = Path(__file__).resolve().parent / "cases"
PLATES = params.PLATES


# ---------------------------------------------------------------- helpers
def write(path, text):
    path.write_text(text)
    return path


def ideal_shares(unit=16e-15, ctop=200e-15, scale=None):
    capacitances = {plate: unit * (2 ** (plate - 1) if plate else 1) for plate in PLATES}
    if scale:
        capacitances.update({plate: capacitances[plate] * factor for plate, factor in scale.items()})
    total = sum(capacitances.values()) + ctop
    return {plate: value / total for plate, value in capacitances.items()}, total


# ---------------------------------------------------------------- reading
def test_values_of_a_ladder_run():
    values = params.read_values(CASES / "params_ladder_tt.values", params.LADDER_NAMES)
    assert values["tap1"] == pytest.approx(0.1279827487645)
    assert values["rtap2"] == pytest.approx(1564.784815809)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="no such file"):
        params.read_values(tmp_path / "ladder.values", params.LADDER_NAMES)


def test_missing_name_fails(tmp_path):
    text = (CASES / "params_ladder_tt.values").read_text().replace("rtap3", "rtap9")
    with pytest.raises(params.ParamsError, match="no value for rtap3"):
        params.read_values(write(tmp_path / "ladder.values", text), params.LADDER_NAMES)


@pytest.mark.parametrize("line", ["tap0 0.064", "tap0 = 6.4e-2x", "= 0.064", "tap0 = nan"])
def test_garbled_line_fails(tmp_path, line):
    text = (CASES / "params_ladder_tt.values").read_text() + line + "\n"
    with pytest.raises(params.ParamsError):
        params.read_values(write(tmp_path / "ladder.values", text), params.LADDER_NAMES)


def test_ideal_names_are_the_nominal_set():
    names = params.ideal_names()
    assert len(names) == len(set(names)) == 25
    assert names[:2] == ["tap0", "tap1"] and names[-3:] == ["vos", "vn", "ktc"]


# ---------------------------------------------------------------- corner
def corner_environment(tmp_path, **changes):
    environment = {
        "SIGNOFF_HEADER": str(write(tmp_path / "header.spice", "* tt\n")),
        "SIGNOFF_NETLIST": str(write(tmp_path / "cells.spice", "* cells\n")),
        "SIGNOFF_VDD": "1.7", "SIGNOFF_TEMP": "-40", "SIGNOFF_VREF": "1.024",
    }
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


def test_corner_takes_the_clock_when_a_row_sets_it(tmp_path):
    corner = params.corner_from_environment(corner_environment(tmp_path))
    assert (corner.vdd, corner.temp, corner.fclk) == (1.7, -40.0, 16e6)
    corner = params.corner_from_environment(corner_environment(tmp_path, SIGNOFF_FCLK="32e6"))
    assert corner.fclk == 32e6


@pytest.mark.parametrize("change", [{"SIGNOFF_VDD": None}, {"SIGNOFF_TEMP": "cold"},
                                    {"SIGNOFF_NETLIST": "/no/such/cells.spice"}])
def test_corner_without_a_value_fails(tmp_path, change):
    with pytest.raises(params.ParamsError):
        params.corner_from_environment(corner_environment(tmp_path, **change))


# ---------------------------------------------------------------- decks
def test_deck_carries_corner_cells_and_clock(tmp_path):
    corner = params.corner_from_environment(corner_environment(tmp_path, SIGNOFF_FCLK="32e6"))
    deck = params.compose("Title line\nbody card\n", corner, Path("/x/top.spice")).splitlines()
    assert deck[0] == "Title line" and deck[-1] == "body card"
    assert f'.include "{corner.header}"' in deck and f'.include "{corner.netlist}"' in deck
    assert '.include "/x/top.spice"' in deck and ".param fclk=32000000" in deck


def test_deck_reaches_the_project_through_its_folder_link(tmp_path):
    corner = params.corner_from_environment(corner_environment(tmp_path))
    deck = params.compose("Title line\n.include $ROOT/benches/x.inc\n", corner, Path("/x/top.spice"))
    assert ".include project/benches/x.inc" in deck.splitlines()
    top = params.top_level(tmp_path)
    assert (tmp_path / "project").resolve() == params.ROOT
    assert 'sim_args=["project/build/rtl/sar_ctrl.vvp"]' in top.read_text()
    assert str(params.ROOT) not in top.read_text()


# ---------------------------------------------------------------- d_cosim images
def startup(monkeypatch, tmp_path):
    folder = tmp_path / "startup"
    folder.mkdir()
    write(folder / ".spiceinit", "set xtrtol=7\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))


def test_missing_image_stops_the_run_at_once(monkeypatch, tmp_path):
    startup(monkeypatch, tmp_path)
    params.project_link(tmp_path)
    deck = '* deck\n.model m d_cosim simulation="ivlng" sim_args=["project/build/rtl/none.vvp"]\n.end\n'
    with pytest.raises(params.ParamsError, match="sim_args: there is no file .*none.vvp"):
        params.run_deck(tmp_path, "deck", deck)
    assert not (tmp_path / "deck.log").exists()


def test_missing_control_image_in_the_top_level_stops_the_run(monkeypatch, tmp_path):
    startup(monkeypatch, tmp_path)
    params.top_level(tmp_path)
    write(tmp_path / "top.spice", (tmp_path / "top.spice").read_text().replace("sar_ctrl.vvp", "gone.vvp"))
    with pytest.raises(params.ParamsError, match="gone.vvp"):
        params.run_deck(tmp_path, "deck", "* deck\n.end\n")


TINY = """`timescale 1ns / 1ps
module tiny (input logic [0:0] inputs, output logic [0:0] outputs);
  assign outputs = ~inputs;
endmodule
"""

TINY_DECK = """d_cosim from a project path with a space and a comma
.include $ROOT/benches/load.inc
vin  a  0  pwl(0 0 5n 0 5.1n 1.8)
ain  [a] [d_a] sense
alog [d_a] [d_y] tiny
aout [d_y] [y] drive
.model sense adc_bridge in_low=0.9 in_high=0.9
.model drive dac_bridge out_low=0 out_high=1.8
.model tiny  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tiny.vvp"]
.tran 0.1n 10n
.control
run
meas tran early find v(y) at=2n
meas tran late  find v(y) at=9n
print early late
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                    reason="needs ngspice with its Icarus bridge")
def test_model_deck_runs_from_a_path_with_a_space_and_a_comma(monkeypatch, tmp_path):
    project = tmp_path / "a project, copy"
    write_tree = {"benches/load.inc": "rload y 0 1meg\n"}
    for name, text in write_tree.items():
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        write(project / name, text)
    (project / "build" / "rtl").mkdir(parents=True)
    write(tmp_path / "tiny.sv", TINY)
    subprocess.run(["iverilog", "-g2012", "-o", str(project / "build" / "rtl" / "tiny.vvp"),
                    str(tmp_path / "tiny.sv")], check=True)
    monkeypatch.setattr(params, "ROOT", project)
    startup(monkeypatch, tmp_path)
    folder = tmp_path / "run, here"
    folder.mkdir()
    params.project_link(folder)
    corner = params.corner_from_environment(corner_environment(tmp_path))
    top = write(folder / "top.spice", "* top\n")
    params.run_deck(folder, "tiny", params.compose(TINY_DECK, corner, top))
    log = (folder / "tiny.log").read_text()
    levels = dict(re.findall(r"^(early|late) = (\S+)$", log, re.MULTILINE))
    assert float(levels["early"]) > 1.7 and float(levels["late"]) < 0.1, log


def test_noise_deck_loses_only_its_own_corner():
    body = params.noise_body(params.NOISE_DECK.read_text())
    assert ".lib" not in body and ".include" not in body
    assert ".param vdd" not in body and ".param fclk" not in body
    assert ".param vstep = 0.5m" in body and "noise v(xcmp.x3p,xcmp.x3n)" in body


# ---------------------------------------------------------------- ladder
def test_ladder_passes_taps_and_resistances():
    values = params.read_values(CASES / "params_ladder_tt.values", params.LADDER_NAMES)
    ladder = params.ladder_params(values)
    assert ladder["tap0"] == pytest.approx(0.06399137498288)
    assert ladder["rtap0"] == pytest.approx(708.428111325)


def test_ladder_with_swapped_taps_fails():
    values = params.read_values(CASES / "params_ladder_tt.values", params.LADDER_NAMES)
    values["tap1"], values["tap2"] = values["tap2"], values["tap1"]
    with pytest.raises(params.ParamsError, match="do not rise"):
        params.ladder_params(values)


def test_ladder_with_negative_resistance_fails():
    values = params.read_values(CASES / "params_ladder_tt.values", params.LADDER_NAMES)
    values["rtap1"] = -values["rtap1"]
    with pytest.raises(params.ParamsError, match="not all positive"):
        params.ladder_params(values)


# ---------------------------------------------------------------- DAC
def test_ideal_array_gives_binary_weights():
    shares, total = ideal_shares()
    dac = params.dac_params(shares, total, 170e-15, 4096 / 4296)
    assert dac["cunit"] == pytest.approx(16e-15)
    assert dac["ctop"] == pytest.approx(200e-15)
    assert dac["cvb"] == 170e-15
    assert [dac[f"weight{plate}"] for plate in PLATES] == pytest.approx([128, 64, 32, 16, 8, 4, 2, 1, 1])
    assert params.attenuation(dac) == pytest.approx(4096 / 4296)


def test_long_msb_moves_its_weight_and_the_unit():
    shares, total = ideal_shares(scale={8: 1.02})
    dac = params.dac_params(shares, total, 170e-15, 0.95)
    assert dac["cunit"] == pytest.approx(16e-15 * (256 + 128 * 0.02) / 256)
    assert dac["weight8"] / dac["weight7"] == pytest.approx(2 * 1.02)


def test_tt_dac_run():
    values = params.read_values(CASES / "params_dac_tt.values", params.DAC_NAMES)
    dac = params.dac_params({plate: values[f"share{plate}"] for plate in PLATES}, values["ctotal"], values["cvb"],
                            0.92)
    assert dac["weight8"] == pytest.approx(128, rel=1e-6)
    assert dac["cunit"] == pytest.approx(4.344894892091e-12 * 0.9437 / 256, rel=1e-3)
    assert dac["ctop"] == pytest.approx(256 * dac["cunit"] * (1 / 0.92 - 1))


def test_hold_attenuation_takes_ctop_over_small_signal():
    shares, total = ideal_shares()
    dac = params.dac_params(shares, total, 170e-15, 0.8)
    assert dac["ctop"] == pytest.approx(4096e-15 / 4)
    assert params.attenuation(dac) == pytest.approx(0.8)


def test_attenuation_beyond_one_fails():
    shares, total = ideal_shares()
    with pytest.raises(params.ParamsError):
        params.dac_params(shares, total, 170e-15, 1.2)


def test_plates_beyond_the_total_fail():
    shares, total = ideal_shares()
    with pytest.raises(params.ParamsError, match="plates hold"):
        params.dac_params({plate: share * 2 for plate, share in shares.items()}, total, 170e-15, 0.95)


def test_missing_plate_fails():
    shares, total = ideal_shares()
    del shares[0]
    with pytest.raises(params.ParamsError, match="not BP0 to BP8"):
        params.dac_params(shares, total, 170e-15, 0.95)


# ---------------------------------------------------------------- sampler
def test_hold_attenuation_from_two_states():
    # 1 mV left by the reset in both, and TOP follows 0.9 of each VB move
    high, low = (20e-3, 1e-3 + 0.9 * 20e-3), (-20e-3, 1e-3 - 0.9 * 20e-3)
    assert params.hold_attenuation(high, low) == pytest.approx(0.9)
    assert params.hold_attenuation(low, high) == pytest.approx(0.9)


def test_hold_attenuation_of_the_tt_runs():
    sample = params.read_values(CASES / "params_sample_tt.values", params.SAMPLE_NAMES)
    sampling = params.read_values(CASES / "params_sampling_tt.values", params.SAMPLING_NAMES)
    share = params.hold_attenuation((sample["vb_diff"], sample["top_diff"]),
                                    (sampling["vb_diff"], sampling["top_diff"]))
    assert share == pytest.approx((33.313 + 19.792) / (36.615 + 20.86391))
    offset = params.sample_offset(sample["vb_diff"], sample["top_diff"], share)
    assert offset == pytest.approx(params.sample_offset(sampling["vb_diff"], sampling["top_diff"], share))


def test_hold_attenuation_from_alike_states_fails():
    with pytest.raises(params.ParamsError, match="too alike"):
        params.hold_attenuation((20e-3, 19e-3), (20.5e-3, 19.4e-3))


def test_hold_attenuation_beyond_one_fails():
    with pytest.raises(params.ParamsError, match="outside"):
        params.hold_attenuation((20e-3, 30e-3), (-20e-3, -30e-3))


def test_track_tau_from_two_crossings():
    assert params.track_tau(10e-9, 10e-9 + 7e-9 * math.log(5)) == pytest.approx(7e-9)


def test_track_crossings_out_of_order_fail():
    with pytest.raises(params.ParamsError):
        params.track_tau(20e-9, 10e-9)


def test_sample_offset_removes_the_plate_follow():
    assert params.sample_offset(2e-3, 0.9e-3, 0.9) == pytest.approx(1e-3)
    assert params.sample_offset(2e-3, -0.9e-3, 0.9) == pytest.approx(3e-3)


def test_sample_offset_outside_attenuation_fails():
    with pytest.raises(params.ParamsError):
        params.sample_offset(2e-3, 0.9e-3, 1.5)


# ---------------------------------------------------------------- comparator
def test_trip_of_the_tt_run_lies_inside_the_search():
    sample = params.read_values(CASES / "params_sample_tt.values", params.SAMPLE_NAMES)
    assert abs(sample["trip_diff"]) < 6.4e-3


def test_sample_run_without_a_trip_fails(tmp_path):
    text = "".join(line + "\n" for line in (CASES / "params_sample_tt.values").read_text().splitlines()
                   if not line.startswith("trip_diff"))
    with pytest.raises(params.ParamsError, match="no value for trip_diff"):
        params.read_values(write(tmp_path / "sample.values", text), params.SAMPLE_NAMES)


def test_residual_offset_sign():
    # A trip 0.4 mV under the sampled input is a positive offset at INP - INN
    assert params.residual_offset(0.1e-3, 0.5e-3, 0.9) == pytest.approx(0.36e-3)
    assert params.residual_offset(0.5e-3, 0.1e-3, 0.9) == pytest.approx(-0.36e-3)


def test_noise_parts(tmp_path):
    write(tmp_path / noise.DENSITY_FILE, "frequency onoise_spectrum\n1e4 1e-6\n1e9 1e-6\n")
    write(tmp_path / noise.VALUES_FILE,
          "gain_plus 100\ngain_minus 50\na1 10\na2 5\nc1 2e-12\nc2 1e-12\nctop 4e-12\ngamma 1\n")
    result = params.noise_params(tmp_path, 26.85, 4e-12)
    kt = noise.BOLTZMANN * 300.0
    assert result["vn"] == pytest.approx(1e-6 * math.sqrt(1e9 - 1e4) / 50)
    stored = 2 * kt * 11 / (100 * 2e-12) + 2 * kt * 6 / (2500 * 1e-12)
    assert result["ktc"] == pytest.approx(math.sqrt(2 * kt / 4e-12 + stored))


def test_unsettled_gain_gives_no_noise(tmp_path):
    write(tmp_path / noise.DENSITY_FILE, "frequency onoise_spectrum\n1e4 1e-6\n1e9 1e-6\n")
    write(tmp_path / noise.VALUES_FILE,
          "gain_plus 3\ngain_minus -0.57\na1 10\na2 5\nc1 2e-12\nc2 1e-12\nctop 4e-12\ngamma 1\n")
    with pytest.raises(params.UnsettledError, match="-0.57"):
        params.noise_params(tmp_path, 27, 4e-12)


def test_missing_noise_table_fails(tmp_path):
    write(tmp_path / noise.VALUES_FILE, "gain_plus 100\n")
    with pytest.raises(params.ParamsError):
        params.noise_params(tmp_path, 27, 4e-12)


# ---------------------------------------------------------------- parameter file
def full_set(value=1.0):
    return {name: value for name in params.ideal_names()}


def test_parameter_file_lists_every_name_once(tmp_path):
    values = full_set()
    values["vos"] = 3.82e-4
    params.write_params(tmp_path / "model.params", values, params.ideal_names())
    pairs = [line.split() for line in (tmp_path / "model.params").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert [name for name, _ in pairs] == params.ideal_names()
    assert dict(pairs)["vos"] == "0.000382"


def test_parameter_file_without_noise(tmp_path):
    values = full_set()
    del values["vn"]
    del values["ktc"]
    params.write_params(tmp_path / "model.params", values, params.ideal_names())
    text = (tmp_path / "model.params").read_text()
    assert "\nvn " not in text and "\nktc " not in text
    assert "no estimate" in text


@pytest.mark.parametrize("change", ["drop", "add"])
def test_parameter_file_with_wrong_names_fails(tmp_path, change):
    values = full_set()
    if change == "drop":
        del values["ktc"]
    else:
        values["gain"] = 1.0
    with pytest.raises(params.ParamsError):
        params.write_params(tmp_path / "model.params", values, params.ideal_names())


# ---------------------------------------------------------------- start-up settings
def test_decks_take_the_sign_off_start_up_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("set xtrtol=7\n")
    assert params.startup_folder({"SPICE_USERINIT_DIR": str(tmp_path)}) == tmp_path


@pytest.mark.parametrize("environment", [{}, {"SPICE_USERINIT_DIR": ""}, {"SPICE_USERINIT_DIR": "/nonexistent"}])
def test_deck_without_start_up_file_fails(environment):
    with pytest.raises(params.ParamsError):
        params.startup_folder(environment)


def test_run_deck_refuses_without_start_up_file(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(params.ParamsError):
        params.run_deck(tmp_path, "empty", "* empty\n.end\n")
    assert not (tmp_path / "empty.log").exists()
