# ============================================================================
# noise.py  Input-referred comparator noise from the noise bench
# ============================================================================

"""Input-referred noise of the comparator, an estimate.

The noise bench leaves two files in its run folder. noise_density.txt is the
wrdata table of the output noise density at the latch inputs (frequency in
Hz, density in V/sqrt(Hz)). noise_values.txt holds one "name value" pair a
line: the gain from the comparator input to the latch input reached at
STROBE for a positive and a negative step (gain_plus, gain_minus), the stage
gains a1 and a2, the storage capacitors c1 and c2, each input's sampled
capacitance ctop (all in F) and the stage-1 excess noise factor gamma,
which the bench takes from one unit of the pair at the pair's own bias.

Three parts add in power. The decision noise is the output noise integrated
to 1 GHz and divided by the smaller of the two gains. The stored noise is
the noise frozen on C1 and C2 when AZ opens, 2kT(1 + gamma A1)/(A1^2 C1) and
2kT(1 + gamma A2)/((A1 A2)^2 C2). The sampled kT/C of both inputs is
2kT/Ctop.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from embranger.figures import FigureError, read_table

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
F_MAX = 1e9

DENSITY_FILE = "noise_density.txt"
VALUES_FILE = "noise_values.txt"
VALUE_NAMES = ("gain_plus", "gain_minus", "a1", "a2", "c1", "c2", "ctop", "gamma")


class NoiseError(ValueError):
    """Bench output that can't give the noise figures."""


class UnsettledError(NoiseError):
    """A gain at STROBE that is not positive, so no noise can be referred."""


# ---------------------------------------------------------------- reading
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {text!r} is not finite")
    return value


def read_density(path):
    """Frequencies and noise densities of the wrdata table."""
    try:
        columns = read_table(path, ("onoise_spectrum",), scale="frequency")
    except FigureError as error:
        raise NoiseError(str(error)) from None
    frequency, density = columns["frequency"], columns["onoise_spectrum"]
    if frequency[0] <= 0 or any(value < 0 for value in density):
        raise NoiseError(f"{path}: a frequency or density is negative")
    return frequency, density


def read_values(path):
    """The bench's named values, every one of VALUE_NAMES required."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}: line {number} is not 'name value'")
        values[fields[0]] = _number(fields[1], f"{path}: line {number}")
    if missing := [name for name in VALUE_NAMES if name not in values]:
        raise NoiseError(f"{path}: no value for {', '.join(missing)}")
    return values


# ---------------------------------------------------------------- noise parts
def integrated_rms(frequency, density, f_max=F_MAX):
    """RMS of a density integrated from the first frequency to f_max.

    The power density is taken as a straight line between samples, and the
    last interval is cut at f_max.
    """
    if f_max <= frequency[0]:
        raise NoiseError(f"the table starts at {frequency[0]:g} Hz, above {f_max:g} Hz")
    if frequency[-1] < f_max:
        raise NoiseError(f"the table ends at {frequency[-1]:g} Hz, below {f_max:g} Hz")
    power = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], min(frequency[index], f_max)
        low_power, high_power = density[index - 1] ** 2, density[index] ** 2
        if high < frequency[index]:
            share = (high - low) / (frequency[index] - low)
            high_power = low_power + share * (high_power - low_power)
        power += 0.5 * (low_power + high_power) * (high - low)
        if high >= f_max:
            break
    return math.sqrt(power)


def worst_gain(first, second):
    """The smaller of two gains, which gives the larger input noise."""
    if not (first > 0 and second > 0):
        raise UnsettledError(f"gains {first:g} and {second:g} at STROBE are not both positive, so the "
                             "preamplifier has not settled and the noise has no estimate")
    return min(first, second)


def stored_rms(temperature_k, a1, a2, c1, c2, gamma):
    """Noise frozen on C1 and C2 at AZ release, referred to the input."""
    if min(a1, a2, c1, c2) <= 0:
        raise NoiseError("stage gains and capacitors must be positive")
    if gamma <= 0:
        raise NoiseError(f"gamma {gamma:g} is not positive, so the pair's channel noise was not measured")
    kt = BOLTZMANN * temperature_k
    first = 2 * kt * (1 + gamma * a1) / (a1 ** 2 * c1)
    second = 2 * kt * (1 + gamma * a2) / ((a1 * a2) ** 2 * c2)
    return math.sqrt(first + second)


def ktc_rms(temperature_k, ctop):
    """Sampled kT/C of the two comparator inputs."""
    if ctop <= 0:
        raise NoiseError("the sampled capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * temperature_k / ctop)


def total_rms(*parts):
    """Uncorrelated parts added in power."""
    return math.sqrt(sum(part ** 2 for part in parts))


# ---------------------------------------------------------------- figures
def figures(folder, temperature_c):
    """Decision, stored, kT/C and total noise in uV rms."""
    temperature_k = temperature_c + ZERO_CELSIUS
    if temperature_k <= 0:
        raise NoiseError(f"temperature {temperature_c:g} C is below absolute zero")
    folder = Path(folder)
    frequency, density = read_density(folder / DENSITY_FILE)
    values = read_values(folder / VALUES_FILE)
    gain = worst_gain(values["gain_plus"], values["gain_minus"])
    decision = integrated_rms(frequency, density) / gain
    stored = stored_rms(temperature_k, values["a1"], values["a2"], values["c1"], values["c2"], values["gamma"])
    ktc = ktc_rms(temperature_k, values["ctop"])
    return {
        "decision_uv": decision * 1e6,
        "stored_uv": stored * 1e6,
        "ktc_uv": ktc * 1e6,
        "vn_uv": total_rms(decision, stored, ktc) * 1e6,
    }


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embranger.noise", description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder given (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    temperature = args.temp
    if temperature is None:
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            print("error: no temperature given (--temp or SIGNOFF_TEMP)", file=sys.stderr)
            return 2
    try:
        result = figures(folder, temperature)
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("decision_uv", "stored_uv", "ktc_uv", "vn_uv"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
