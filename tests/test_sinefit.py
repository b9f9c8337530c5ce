# ============================================================================
# test_sinefit.py  Weighted sine fit and pull widths
# ============================================================================

import math

import numpy
import pytest

from embranger import sinefit, words

SAMPLES = 8192
CYCLES = 127
OFFSET_MV = 512.0
AMPLITUDE_MV = 0.95 * 512.0
TOPS = numpy.array(words.RANGE_TOPS_MV)


# ---------------------------------------------------------------- ideal converter
def sine_mv(cycles=CYCLES, phase=0.3):
    index = numpy.arange(SAMPLES)
    return OFFSET_MV + AMPLITUDE_MV * numpy.sin(2 * math.pi * cycles * index / SAMPLES + phase)


def convert(vin_mv):
    ranges = numpy.array([words.range_of_input(value) for value in vin_mv])
    codes = numpy.floor(vin_mv / (TOPS[ranges] / words.CODES)).astype(int)
    return ranges, numpy.clip(codes, 0, words.CODES - 1)


def quantisation_width(vin_mv, ranges, codes):
    """Pull width of the ideal words about the true input."""
    error = sinefit.reconstruct(ranges, codes) - vin_mv
    return float(numpy.std(error / sinefit.sigmas(ranges)))


def write_words(path, vin_mv, ranges, codes):
    lines = [f"{vin / 1e3:.9f} {r} {k}" for vin, r, k in zip(vin_mv, ranges, codes)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def ideal():
    vin = sine_mv()
    return (vin, *convert(vin))


# ---------------------------------------------------------------- ideal quantisation
def test_ideal_sine_visits_every_range(ideal):
    _, ranges, _ = ideal
    assert set(ranges) == {0, 1, 2, 3}
    assert numpy.sum(ranges == 0) > 500


def test_ideal_quantisation_gives_unit_width(ideal):
    vin, ranges, codes = ideal
    expected = quantisation_width(vin, ranges, codes)
    assert expected == pytest.approx(1.0, abs=0.03)

    fit = sinefit.fit_sine(ranges, codes, CYCLES)
    assert fit.pull_width == pytest.approx(expected, abs=0.01)
    for width in fit.range_widths().values():
        assert width == pytest.approx(1.0, abs=0.05)


def test_fit_recovers_the_sine(ideal):
    _, ranges, codes = ideal
    fit = sinefit.fit_sine(ranges, codes, CYCLES + 0.3)
    assert fit.cycles == pytest.approx(CYCLES, abs=1e-3)
    assert fit.amplitude_mv == pytest.approx(AMPLITUDE_MV, abs=0.05)
    assert fit.offset_mv == pytest.approx(OFFSET_MV, abs=0.05)
    assert fit.phase_rad == pytest.approx(0.3 - math.pi / 2, abs=1e-3)


def test_frequency_from_the_spectrum(ideal):
    _, ranges, codes = ideal
    assert sinefit.peak_cycles(sinefit.reconstruct(ranges, codes)) == CYCLES
    assert sinefit.fit_sine(ranges, codes).cycles == pytest.approx(CYCLES, abs=1e-3)


def test_frequency_off_a_bin():
    vin = sine_mv(cycles=101.37)
    fit = sinefit.fit_sine(*convert(vin), 101.0)
    assert fit.cycles == pytest.approx(101.37, abs=1e-3)
    assert fit.pull_width == pytest.approx(1.0, abs=0.03)


# ---------------------------------------------------------------- added noise
@pytest.mark.parametrize("noise_mv", [0.1, 0.25])
def test_gaussian_noise_widens_as_theory_gives(noise_mv):
    generator = numpy.random.default_rng(7)
    vin = sine_mv() + generator.normal(0.0, noise_mv, SAMPLES)
    ranges, codes = convert(vin)
    fit = sinefit.fit_sine(ranges, codes, CYCLES)

    # Quantisation and noise add in power, sample by sample
    sigma = sinefit.sigmas(ranges)
    expected = math.sqrt(numpy.mean(1.0 + (noise_mv / sigma) ** 2))
    assert fit.pull_width == pytest.approx(expected, rel=0.03)

    lowest = math.sqrt(1.0 + (noise_mv / sigma[ranges == 0][0]) ** 2)
    assert fit.range_widths()[0] == pytest.approx(lowest, rel=0.05)
    assert sinefit.worst_range(fit.range_widths()) == 0


# ---------------------------------------------------------------- wrong weights
def test_doubled_weight_halves_the_width(ideal):
    _, ranges, codes = ideal
    right = sinefit.fit_sine(ranges, codes, CYCLES).pull_width
    doubled = sinefit.fit_sine(ranges, codes, CYCLES, weight_tops_mv=2 * TOPS).pull_width
    assert doubled == pytest.approx(right / 2, rel=0.01)
    assert right - doubled > 0.4


@pytest.mark.parametrize("swap", [(0, 1), (2, 3)])
def test_swapped_ranges_are_caught(ideal, swap):
    _, ranges, codes = ideal
    tops = TOPS.copy()
    tops[list(swap)] = tops[list(reversed(swap))]
    right = sinefit.fit_sine(ranges, codes, CYCLES).pull_width
    swapped_both = sinefit.fit_sine(ranges, codes, CYCLES, tops_mv=tops)
    assert swapped_both.pull_width > 5 * right

    # A swapped weight alone shows in the two ranges' own widths
    lower, upper = swap
    ratio = TOPS[upper] / TOPS[lower]
    widths = sinefit.fit_sine(ranges, codes, CYCLES, weight_tops_mv=tops).range_widths()
    assert widths[lower] == pytest.approx(1 / ratio, rel=0.05)
    assert widths[upper] == pytest.approx(ratio, rel=0.05)
    assert sinefit.worst_range(widths) == upper


# ---------------------------------------------------------------- worst range
def test_worst_range_in_both_orders():
    assert sinefit.worst_range({0: 1.4, 3: 1.1}) == 0
    assert sinefit.worst_range({0: 1.1, 3: 1.4}) == 3
    assert sinefit.worst_range({3: 1.1, 0: 1.4}) == 0


def test_worst_range_from_words_in_both_orders(ideal):
    vin, _, _ = ideal
    generator = numpy.random.default_rng(3)
    for noisy, quiet in ((0, 3), (3, 0)):
        ranges, _ = convert(vin)
        extra = numpy.where(ranges == noisy, 1.0 if noisy == 3 else 0.1, 0.0)
        noisy_ranges, codes = convert(vin + extra * generator.normal(size=SAMPLES))
        widths = sinefit.fit_sine(noisy_ranges, codes, CYCLES).range_widths()
        assert widths[noisy] > widths[quiet] + 0.1
        assert sinefit.worst_range(widths) == noisy


def test_no_range_to_judge_fails():
    with pytest.raises(sinefit.SineFitError):
        sinefit.worst_range({})


# ---------------------------------------------------------------- words files
def test_command_prints_the_width(tmp_path, capsys, ideal):
    path = tmp_path / "words.txt"
    write_words(path, *ideal)
    assert sinefit.main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["pull_width"]) == pytest.approx(quantisation_width(*ideal), abs=0.01)
    assert int(figures["samples"]) == SAMPLES
    assert {f"pull_width_range{index}" for index in range(4)} <= set(figures)


def test_comments_and_blank_lines_are_skipped(tmp_path, ideal):
    path = tmp_path / "words.txt"
    write_words(path, *ideal)
    path.write_text("# vin range code\n\n" + path.read_text())
    ranges, codes = sinefit.read_words(path)
    assert len(ranges) == SAMPLES
    assert (codes == ideal[2]).all()


def test_missing_file_fails(tmp_path, capsys):
    assert sinefit.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such words file" in capsys.readouterr().err


@pytest.mark.parametrize("bad_line, message", [
    ("0.5 3", "fields"),
    ("0.5 3 12x", "is not"),
    ("volts 3 12", "is not"),
    ("nan 3 12", "not finite"),
    ("0.5 4 12", "range 4"),
    ("0.5 -1 12", "range -1"),
    ("0.5 3 256", "fine code 256"),
    ("0.5 2 -1", "fine code -1"),
])
def test_garbled_line_fails(tmp_path, capsys, ideal, bad_line, message):
    path = tmp_path / "words.txt"
    write_words(path, *ideal)
    lines = path.read_text().splitlines()
    lines[100] = bad_line
    path.write_text("\n".join(lines) + "\n")
    assert sinefit.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert message in error and ":101:" in error


def test_too_few_words_fail(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("0.5 3 128\n" * 4)
    with pytest.raises(sinefit.SineFitError, match="at least"):
        sinefit.read_words(path)


def test_constant_input_is_no_sine():
    with pytest.raises(sinefit.SineFitError):
        sinefit.fit_sine(numpy.full(64, 3), numpy.full(64, 128))


def test_short_record_fails(tmp_path, capsys, ideal):
    path = tmp_path / "words.txt"
    write_words(path, *ideal)
    assert sinefit.main([str(path), "--samples", str(SAMPLES + 1)]) == 1
    assert "words where the record holds" in capsys.readouterr().err
