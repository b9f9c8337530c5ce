# ============================================================================
# figures.py  Bench figures from simulated converter words
# ============================================================================

"""Figures of the whole-converter benches.

A bench writes one table with ngspice's wrdata (wr_singlescale and
wr_vecnames set): a header of vector names and one row a time step. The
columns used are time, vin (the input source), track, valid and d9 to d0.
Each VALID pulse gives one word, read at the middle of the pulse, and its
input is the source voltage at the last falling edge of TRACK before it,
the sampling instant.
"""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from embranger import words

WORD_COLUMNS = tuple(f"d{bit}" for bit in range(9, -1, -1))
COLUMNS = ("time", "vin", "track", "valid") + WORD_COLUMNS


class FigureError(ValueError):
    """A table that can't give the bench's figure."""


@dataclasses.dataclass(frozen=True)
class Conversion:
    vin_mv: float
    word: int

    @property
    def range_index(self):
        return self.word >> 8

    @property
    def code(self):
        return self.word & 0xFF

    @property
    def out_mv(self):
        return words.word_mv(self.word)


# ---------------------------------------------------------------- table
def read_table(path, required=COLUMNS, scale="time"):
    """Columns of a wrdata table by name, over a rising scale column."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path}: empty table")
    header = [name.lower() for name in lines[0]]
    if missing := [name for name in (scale, *required) if name not in header]:
        raise FigureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise FigureError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise FigureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    steps = columns[scale]
    if len(steps) < 2 or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise FigureError(f"{path}: {scale} does not rise through the table")
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise FigureError(f"no sample at {moment:g} s")


def conversions(columns, vdd):
    """Every complete conversion in a table, in time order."""
    if not vdd > 0:
        raise FigureError(f"supply {vdd!r} V is not positive")
    time, level = columns["time"], vdd / 2
    rises = crossings(time, columns["valid"], level, True)
    falls = crossings(time, columns["valid"], level, False)
    samples = crossings(time, columns["track"], level, False)
    found = []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        sample = max((moment for moment in samples if moment < rise), default=None)
        if fall is None or sample is None:
            continue
        middle = (rise + fall) / 2
        word = 0
        for name in WORD_COLUMNS:
            word = word << 1 | (value_at(time, columns[name], middle) > level)
        found.append(Conversion(value_at(time, columns["vin"], sample) * 1e3, word))
    return found


# ---------------------------------------------------------------- figures
def _need(found, count):
    if len(found) != count:
        raise FigureError(f"{len(found)} conversions where the bench makes {count}")


def max_error_lsb(found):
    """Worst |reconstruction - input| in fine LSB of the input's range."""
    if not found:
        raise FigureError("no conversion")
    return max(abs(one.out_mv - one.vin_mv) / words.lsb_mv(words.range_of_input(one.vin_mv)) for one in found)


def boundary(found):
    """Step and its error across a threshold, from one input either side."""
    _need(found, 2)
    low, high = sorted(found, key=lambda one: one.vin_mv)
    if high.vin_mv - low.vin_mv <= 0:
        raise FigureError("the two inputs are equal")
    step_mv = high.out_mv - low.out_mv
    error_lsb = abs(step_mv - (high.vin_mv - low.vin_mv)) / words.lsb_mv(words.range_of_input(high.vin_mv))
    return step_mv, error_lsb


def spread_lsb(found, range_index=0):
    """Spread of repeated conversions in fine LSB of one range."""
    if len(found) < 2:
        raise FigureError("a spread needs two conversions or more")
    outputs = [one.out_mv for one in found]
    return (max(outputs) - min(outputs)) / words.lsb_mv(range_index)


# ---------------------------------------------------------------- command
def supply_volts(given):
    """The logic supply: given on the command line, else SIGNOFF_VDD."""
    try:
        return given if given is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return None


def _report(found):
    for number, one in enumerate(found, start=1):
        print(f"conversion {number}: input {one.vin_mv:9.3f} mV   word {one.word >> 8:02b} {one.code:08b}   "
              f"range {one.range_index}   code {one.code:3d}   output {one.out_mv:8.3f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embranger.figures", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("convert", "boundary", "psr", "words"))
    parser.add_argument("table", help="wrdata table, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--count", type=int, required=True, help="conversions that the bench makes")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply in V (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if (vdd := supply_volts(args.vdd)) is None:
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table
    try:
        found = conversions(read_table(path), vdd)
        _report(found)
        _need(found, args.count)
        if args.bench == "words":
            print(f"words = {len(found)}")
        elif args.bench == "convert":
            print(f"max_err_lsb = {max_error_lsb(found):.4f}")
        elif args.bench == "boundary":
            step_mv, error_lsb = boundary(found)
            print(f"step_mv = {step_mv:.4f}")
            print(f"err_lsb = {error_lsb:.4f}")
        else:
            print(f"spread_lsb = {spread_lsb(found):.4f}")
    except (FigureError, words.WordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
