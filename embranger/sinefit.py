# ============================================================================
# sinefit.py  Weighted sine fit and pull width of converted words
# ============================================================================

"""Weighted sine fit of converted words.

The words file holds one conversion a line, "vin range code" (the input in
volts at the sampling instant, the range r and the fine code k), as the
model's driver writes it. Each word is reconstructed as (k + 1/2) T(r) / 256
and weighted by its range's quantisation noise, T(r) / 256 / sqrt(12). The
fit finds amplitude, phase, offset and frequency. The pull of a sample is
its residual over its own weight's sigma, so an ideal converter gives pulls
of unit width in every range.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy

from embranger import words

ITERATIONS = 20
MIN_SAMPLES = 16
MIN_RANGE_SAMPLES = 8


class SineFitError(ValueError):
    """Words that can't be fitted."""


@dataclasses.dataclass(frozen=True)
class SineFit:
    amplitude_mv: float
    phase_rad: float
    offset_mv: float
    cycles: float
    pulls: numpy.ndarray
    ranges: numpy.ndarray

    @property
    def pull_width(self):
        return float(numpy.std(self.pulls))

    def range_widths(self):
        """Pull width in each range with enough samples to judge."""
        widths = {}
        for index in range(len(words.RANGE_TOPS_MV)):
            pulls = self.pulls[self.ranges == index]
            if len(pulls) >= MIN_RANGE_SAMPLES:
                widths[index] = float(numpy.std(pulls))
        return widths


# ---------------------------------------------------------------- reading
def read_words(path):
    """Ranges and fine codes of a words file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SineFitError(f"{path}: no such words file")
    ranges, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3:
            raise SineFitError(f"{path}:{number}: {len(fields)} fields where 'vin range code' is expected")
        try:
            vin = float(fields[0])
            range_index, code = int(fields[1]), int(fields[2])
        except ValueError:
            raise SineFitError(f"{path}:{number}: {text!r} is not 'vin range code'") from None
        if not math.isfinite(vin):
            raise SineFitError(f"{path}:{number}: input {fields[0]!r} is not finite")
        if range_index not in range(len(words.RANGE_TOPS_MV)):
            raise SineFitError(f"{path}:{number}: range {range_index} is outside 0 to {len(words.RANGE_TOPS_MV) - 1}")
        if not 0 <= code < words.CODES:
            raise SineFitError(f"{path}:{number}: fine code {code} is outside 0 to {words.CODES - 1}")
        ranges.append(range_index)
        codes.append(code)
    if len(ranges) < MIN_SAMPLES:
        raise SineFitError(f"{path}: {len(ranges)} words, at least {MIN_SAMPLES} are needed")
    return numpy.array(ranges), numpy.array(codes)


# ---------------------------------------------------------------- fit
def reconstruct(ranges, codes, tops_mv=words.RANGE_TOPS_MV):
    return (codes + 0.5) * numpy.asarray(tops_mv)[ranges] / words.CODES


def sigmas(ranges, tops_mv=words.RANGE_TOPS_MV):
    """Quantisation noise of each sample's range, step over sqrt(12)."""
    return numpy.asarray(tops_mv)[ranges] / words.CODES / math.sqrt(12.0)


def peak_cycles(values):
    """Cycles in the record at the largest spectral line but DC."""
    spectrum = numpy.abs(numpy.fft.rfft(values - numpy.mean(values)))
    spectrum[0] = 0.0
    return float(numpy.argmax(spectrum))


def fit_sine(ranges, codes, cycles=None, tops_mv=words.RANGE_TOPS_MV, weight_tops_mv=None):
    """Four-parameter sine fit weighted by each range's quantisation noise.

    tops_mv sets the reconstruction and weight_tops_mv the weights (the same
    tops unless given).
    """
    ranges = numpy.asarray(ranges, dtype=int)
    codes = numpy.asarray(codes, dtype=float)
    if len(ranges) != len(codes) or len(ranges) < MIN_SAMPLES:
        raise SineFitError(f"{len(ranges)} ranges and {len(codes)} codes, at least {MIN_SAMPLES} of each are needed")
    values = reconstruct(ranges, codes, tops_mv)
    sigma = sigmas(ranges, tops_mv if weight_tops_mv is None else weight_tops_mv)
    count = len(values)
    index = numpy.arange(count, dtype=float)

    if cycles is None:
        cycles = peak_cycles(values)
    if not 0 < cycles < count / 2:
        raise SineFitError(f"{cycles} cycles in {count} samples is no sine to fit")
    omega = 2.0 * math.pi * cycles / count

    # Three-parameter start at the given frequency
    basis = numpy.column_stack((numpy.cos(omega * index), numpy.sin(omega * index), numpy.ones(count)))
    solution = _weighted_solve(basis, values, sigma)

    # Gauss-Newton on the frequency
    for _ in range(ITERATIONS):
        cosine, sine = numpy.cos(omega * index), numpy.sin(omega * index)
        slope = index * (-solution[0] * sine + solution[1] * cosine)
        basis = numpy.column_stack((cosine, sine, numpy.ones(count), slope))
        solution = _weighted_solve(basis, values, sigma)
        omega += solution[3]
        if abs(solution[3]) * count < 1e-7:
            break
    else:
        raise SineFitError(f"frequency did not settle in {ITERATIONS} iterations")

    cosine, sine = numpy.cos(omega * index), numpy.sin(omega * index)
    basis = numpy.column_stack((cosine, sine, numpy.ones(count)))
    solution = _weighted_solve(basis, values, sigma)
    pulls = (values - basis @ solution) / sigma
    return SineFit(
        amplitude_mv=float(math.hypot(solution[0], solution[1])),
        phase_rad=float(math.atan2(-solution[1], solution[0])),
        offset_mv=float(solution[2]),
        cycles=float(omega * count / (2.0 * math.pi)),
        pulls=pulls,
        ranges=ranges,
    )


def _weighted_solve(basis, values, sigma):
    solution, _, rank, _ = numpy.linalg.lstsq(basis / sigma[:, None], values / sigma, rcond=None)
    if rank < basis.shape[1]:
        raise SineFitError("the words do not determine a sine")
    return solution


def worst_range(widths):
    """Range with the widest pulls."""
    if not widths:
        raise SineFitError("no range holds enough samples to judge")
    return max(widths, key=widths.get)


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description="Pull width of a weighted sine fit to converted words.")
    parser.add_argument("words", help="words file, one 'vin range code' line a conversion")
    parser.add_argument("--cycles", type=float, help="starting cycles in the record (default: spectral peak)")
    parser.add_argument("--samples", type=int, help="words that the record must hold")
    args = parser.parse_args(argv)
    try:
        ranges, codes = read_words(args.words)
        if args.samples is not None and len(ranges) != args.samples:
            raise SineFitError(f"{args.words}: {len(ranges)} words where the record holds {args.samples}")
        fit = fit_sine(ranges, codes, args.cycles)
        widths = fit.range_widths()
        worst = worst_range(widths)
    except SineFitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"samples = {len(ranges)}")
    print(f"cycles = {fit.cycles:.6f}")
    print(f"amplitude_mv = {fit.amplitude_mv:.4f}")
    print(f"offset_mv = {fit.offset_mv:.4f}")
    for index in range(len(words.RANGE_TOPS_MV)):
        print(f"samples_range{index} = {int(numpy.sum(ranges == index))}")
    for index, width in widths.items():
        print(f"pull_width_range{index} = {width:.4f}")
    print(f"worst_range = {worst}")
    print(f"pull_width = {fit.pull_width:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
