# ============================================================================
# test_noise.py  Comparator noise sums from the noise bench's files
# ============================================================================

import math

import pytest

from embranger import noise

KT_300 = noise.BOLTZMANN * 300.0


# ---------------------------------------------------------------- file makers
def log_grid(start, stop, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def write_density(folder, frequency, density, header=True):
    lines = ["frequency onoise_spectrum"] if header else []
    lines += [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]
    (folder / noise.DENSITY_FILE).write_text("\n".join(lines) + "\n")


VALUES = {"gain_plus": 80.0, "gain_minus": 80.0, "a1": 9.0, "a2": 9.0,
          "c1": 2e-12, "c2": 0.3e-12, "ctop": 4.1e-12, "gamma": 1.6}


def write_values(folder, **changes):
    values = dict(VALUES, **changes)
    text = "".join(f"{name} {value:.6E}\n" for name, value in values.items())
    (folder / noise.VALUES_FILE).write_text(text)


# ---------------------------------------------------------------- integration
def test_white_density_over_a_band():
    frequency = [1e4, 1e9]
    rms = noise.integrated_rms(frequency, [10e-9, 10e-9])
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e4), rel=1e-9)


def test_white_density_is_cut_at_one_gigahertz():
    frequency = log_grid(1e4, 1e10)
    rms = noise.integrated_rms(frequency, [4e-9] * len(frequency))
    assert rms == pytest.approx(4e-9 * math.sqrt(1e9 - 1e4), rel=1e-6)


def test_single_pole():
    pole, floor = 20e6, 1e-6
    frequency = log_grid(1e3, 1e10, per_decade=200)
    density = [floor / math.sqrt(1 + (f / pole) ** 2) for f in frequency]
    expected = floor * math.sqrt(pole * (math.atan(1e9 / pole) - math.atan(1e3 / pole)))
    assert noise.integrated_rms(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_density_is_squared_not_summed():
    frequency = [1e6, 1e9]
    low = noise.integrated_rms(frequency, [1e-9, 1e-9])
    high = noise.integrated_rms(frequency, [2e-9, 2e-9])
    assert high == pytest.approx(2 * low, rel=1e-12)


def test_table_short_of_one_gigahertz_fails():
    with pytest.raises(noise.NoiseError, match="below"):
        noise.integrated_rms([1e4, 1e8], [1e-9, 1e-9])


# ---------------------------------------------------------------- parts
def test_worst_gain_in_both_orders():
    assert noise.worst_gain(70.0, 80.0) == 70.0
    assert noise.worst_gain(80.0, 70.0) == 70.0


def test_gain_of_wrong_sign_fails():
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.worst_gain(80.0, -80.0)


def test_stored_noise_formula():
    a1, a2, c1, c2, gamma = 9.0, 8.0, 2e-12, 0.3e-12, 1.5
    first = 2 * KT_300 * (1 + gamma * a1) / (a1 ** 2 * c1)
    second = 2 * KT_300 * (1 + gamma * a2) / ((a1 * a2) ** 2 * c2)
    assert noise.stored_rms(300.0, a1, a2, c1, c2, gamma) == pytest.approx(math.sqrt(first + second), rel=1e-12)


def test_stored_noise_falls_with_first_stage_gain():
    low = noise.stored_rms(300.0, 5.0, 8.0, 2e-12, 0.3e-12, 1.5)
    high = noise.stored_rms(300.0, 10.0, 8.0, 2e-12, 0.3e-12, 1.5)
    assert high < low


def test_gamma_that_is_not_positive_fails():
    for gamma in (0.0, -0.4):
        with pytest.raises(noise.NoiseError, match="gamma"):
            noise.stored_rms(300.0, 9.0, 8.0, 2e-12, 0.3e-12, gamma)


def test_ktc_of_both_inputs():
    assert noise.ktc_rms(300.0, 4e-12) == pytest.approx(math.sqrt(2 * KT_300 / 4e-12), rel=1e-12)
    assert noise.ktc_rms(300.0, 4e-12) * 1e6 == pytest.approx(45.5, abs=0.1)


def test_parts_add_in_power():
    assert noise.total_rms(3.0, 4.0) == pytest.approx(5.0)
    assert noise.total_rms(4.0, 3.0) == pytest.approx(5.0)


# ---------------------------------------------------------------- run folder
def test_figures_of_a_run_folder(tmp_path):
    frequency = log_grid(1e4, 1e9)
    write_density(tmp_path, frequency, [8e-7] * len(frequency))
    write_values(tmp_path, gain_plus=80.0, gain_minus=64.0)
    result = noise.figures(tmp_path, 26.85)
    decision = 8e-7 * math.sqrt(1e9 - 1e4) / 64.0
    stored = noise.stored_rms(300.0, 9.0, 9.0, 2e-12, 0.3e-12, 1.6)
    ktc = math.sqrt(2 * KT_300 / 4.1e-12)
    assert result["decision_uv"] == pytest.approx(decision * 1e6, rel=1e-6)
    assert result["stored_uv"] == pytest.approx(stored * 1e6, rel=1e-9)
    assert result["ktc_uv"] == pytest.approx(ktc * 1e6, rel=1e-9)
    assert result["vn_uv"] == pytest.approx(math.sqrt(decision ** 2 + stored ** 2 + ktc ** 2) * 1e6, rel=1e-6)


def test_temperature_raises_the_thermal_parts(tmp_path):
    frequency = log_grid(1e4, 1e9)
    write_density(tmp_path, frequency, [8e-7] * len(frequency))
    write_values(tmp_path)
    cold, hot = noise.figures(tmp_path, -40.0), noise.figures(tmp_path, 85.0)
    assert hot["ktc_uv"] / cold["ktc_uv"] == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-9)
    assert hot["decision_uv"] == cold["decision_uv"]


def test_command_prints_each_part(tmp_path, monkeypatch, capsys):
    frequency = log_grid(1e4, 1e9)
    write_density(tmp_path, frequency, [8e-7] * len(frequency))
    write_values(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["decision_uv", "stored_uv", "ktc_uv", "vn_uv"]


# ---------------------------------------------------------------- bad input
def test_missing_density_file_fails(tmp_path, capsys):
    write_values(tmp_path)
    assert noise.main(["--dir", str(tmp_path), "--temp", "85"]) == 1
    assert "no such table" in capsys.readouterr().err


def test_empty_density_file_fails(tmp_path):
    (tmp_path / noise.DENSITY_FILE).write_text("")
    write_values(tmp_path)
    with pytest.raises(noise.NoiseError, match="empty"):
        noise.figures(tmp_path, 85.0)


def test_garbled_density_file_fails(tmp_path):
    (tmp_path / noise.DENSITY_FILE).write_text("frequency onoise_spectrum\n1e4 3e-7\n1e5 nan\n")
    write_values(tmp_path)
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.figures(tmp_path, 85.0)


def test_density_table_out_of_order_fails(tmp_path):
    write_density(tmp_path, [1e4, 1e9, 1e6], [1e-7, 1e-7, 1e-7])
    write_values(tmp_path)
    with pytest.raises(noise.NoiseError, match="does not rise"):
        noise.figures(tmp_path, 85.0)


def test_missing_value_fails(tmp_path):
    frequency = log_grid(1e4, 1e9)
    write_density(tmp_path, frequency, [8e-7] * len(frequency))
    (tmp_path / noise.VALUES_FILE).write_text("gain_plus 80\ngain_minus 80\n")
    with pytest.raises(noise.NoiseError, match="no value for a1"):
        noise.figures(tmp_path, 85.0)


def test_garbled_value_fails(tmp_path):
    frequency = log_grid(1e4, 1e9)
    write_density(tmp_path, frequency, [8e-7] * len(frequency))
    (tmp_path / noise.VALUES_FILE).write_text("gain_plus eighty\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.figures(tmp_path, 85.0)


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main(["--dir", str(tmp_path)]) == 2
    assert "temperature" in capsys.readouterr().err
