# ============================================================================
# test_agreement.py  Model against transistors, and the model's own error
# ============================================================================

import pytest

from embranger import agreement, params


def word(range_index, code):
    return range_index << 8 | code


# ---------------------------------------------------------------- ramp
def test_ramp_has_two_points_a_range_away_from_thresholds():
    thresholds = (56.0, 112.0, 224.0)
    ranges = [agreement.words.range_of_input(vin) for vin in agreement.RAMP_MV]
    assert ranges == [0, 0, 1, 1, 2, 2, 3, 3]
    assert list(agreement.RAMP_MV) == sorted(agreement.RAMP_MV)
    assert min(abs(vin - threshold) for vin in agreement.RAMP_MV for threshold in thresholds) >= 4.0


def test_ramp_source_steps_between_conversions():
    text = agreement.ramp_source([0.016125, 0.040125, 0.07025])
    assert text.splitlines() == [
        ".param points=3",
        "vsrc vin_src 0 pwl(",
        "+ 0 0.016125",
        "+ {tchange + 1 * tconv} 0.016125 {tchange + 1 * tconv + 1n} 0.040125",
        "+ {tchange + 2 * tconv} 0.040125 {tchange + 2 * tconv + 1n} 0.07025",
        "+ )",
    ]


# ---------------------------------------------------------------- figures
def test_deviation_in_lsb_of_the_input_range():
    assert agreement.deviation_lsb(16.125, word(0, 65), word(0, 64)) == pytest.approx(1.0)
    assert agreement.deviation_lsb(16.125, word(0, 64), word(0, 65)) == pytest.approx(1.0)
    assert agreement.deviation_lsb(402.0, word(3, 100), word(3, 102)) == pytest.approx(2.0)


def test_deviation_across_ranges():
    # 16.25 mV from range 1 against 16.125 mV from range 0, in 0.25 mV
    assert agreement.deviation_lsb(16.125, word(1, 32), word(0, 64)) == pytest.approx(0.5)


def test_error_against_the_input():
    assert agreement.error_lsb(16.125, word(0, 65)) == pytest.approx(1.0)
    assert agreement.error_lsb(16.125, word(0, 63)) == pytest.approx(1.0)
    assert agreement.error_lsb(898.0, word(3, 224)) == pytest.approx(0.0)
    assert agreement.error_lsb(200.5, word(2, 197)) == pytest.approx(3.0)


def test_worst_in_both_orders():
    assert agreement.worst([0.5, 2.25]) == 2.25
    assert agreement.worst([2.25, 0.5]) == 2.25


def test_worst_of_nothing_fails():
    with pytest.raises(agreement.AgreementError):
        agreement.worst([])


# ---------------------------------------------------------------- model words
def test_model_words_in_order(tmp_path):
    path = tmp_path / "model_words.txt"
    path.write_text("1.6125e-02 0 64\n8.98e-01 3 224\n")
    assert agreement.read_model_words(path, 2) == [word(0, 64), word(3, 224)]


@pytest.mark.parametrize("text", ["1.6e-02 0 64\n", "1.6e-02 0 64\n1.6e-02 0\n", "1.6e-02 4 64\n2e-02 0 1\n",
                                  "1.6e-02 0 256\n2e-02 0 1\n", "x 0 64\n2e-02 0 1\n"])
def test_short_or_garbled_model_words_fail(tmp_path, text):
    path = tmp_path / "model_words.txt"
    path.write_text(text)
    with pytest.raises(agreement.AgreementError):
        agreement.read_model_words(path, 2)


def test_missing_model_words_fail(tmp_path):
    with pytest.raises(agreement.AgreementError, match="no such file"):
        agreement.read_model_words(tmp_path / "model_words.txt", 2)


# ---------------------------------------------------------------- model runs
def test_ideal_model_converts_the_ramp_to_its_code_centres(tmp_path):
    inputs = [vin * 1e-3 for vin in agreement.RAMP_MV]
    found = agreement.model_words(tmp_path, params.IDEAL, inputs, 16e6)
    assert [agreement.error_lsb(vin, one) for vin, one in zip(agreement.RAMP_MV, found)] == [0.0] * 8


def test_model_with_garbled_parameters_fails(tmp_path):
    garbled = tmp_path / "model.params"
    garbled.write_text(params.IDEAL.read_text().replace("cunit           16e-15", "cunit           sixteen"))
    with pytest.raises(agreement.AgreementError):
        agreement.model_words(tmp_path / "run", garbled, [0.016125], 16e6)


def test_command_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main(["model"]) == 1


# ---------------------------------------------------------------- model on given parameters
def corner_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* test\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VREF", "1.024")


def test_model_on_given_parameters_extracts_none(monkeypatch, tmp_path, capsys):
    corner_environment(monkeypatch, tmp_path)
    assert agreement.main(["model", "--params", str(params.IDEAL)]) == 0
    out = capsys.readouterr().out
    assert "max_err_lsb = 0.0000" in out
    assert "model parameter" not in out
    assert not (tmp_path / "run" / "params").exists()


def test_model_on_missing_parameters_fails(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    assert agreement.main(["model", "--params", str(tmp_path / "none.params")]) == 1


def test_parameters_given_to_agreement_are_refused():
    with pytest.raises(SystemExit):
        agreement.main(["agreement", "--params", str(params.IDEAL)])
