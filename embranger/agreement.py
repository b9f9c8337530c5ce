# ============================================================================
# agreement.py  Real-number model against the transistors on one ramp
# ============================================================================

"""Comparison of the real-number model with the converter on transistors.

Both commands work in SIGNOFF_DIR at the corner of the environment. They
first extract the model parameters from the block testbenches (embranger.params)
and run the model, noise off, on the ramp below at SIGNOFF_FCLK.

agreement also converts the ramp with the whole converter on transistors
(benches/model/ramp.sp) and prints max_dev_lsb, the worst
|R(model) - R(transistors)| in fine LSB of each input's range.

model prints max_err_lsb, the model's own worst |R - input| over the ramp
in the same units. Given --params, it runs the model on a parameter file
already extracted at this corner (the sine bench's) and extracts none.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from embranger import figures, params, words

# Two points in each range, ascending, on code centres and at least 4 mV
# from every threshold
RAMP_MV = (16.125, 40.125, 70.25, 100.25, 140.5, 200.5, 402.0, 898.0)

RAMP_DECK = params.DECKS / "ramp.sp"
MODEL_SOURCES = ("rtl/sar_ctrl.sv", "model/embranger_model.sv", "model/embranger_run.sv")


class AgreementError(ValueError):
    """A run or a result that can't give the figure."""


# ---------------------------------------------------------------- transistors
def ramp_source(inputs_v):
    """PWL input of the ramp deck: each value from half a conversion before its track."""
    points = [f"+ 0 {inputs_v[0]:.9g}"]
    for index in range(1, len(inputs_v)):
        points.append(f"+ {{tchange + {index} * tconv}} {inputs_v[index - 1]:.9g} "
                      f"{{tchange + {index} * tconv + 1n}} {inputs_v[index]:.9g}")
    return "\n".join([f".param points={len(inputs_v)}", "vsrc vin_src 0 pwl(", *points, "+ )"])


def transistor_words(folder, corner, inputs_v):
    """Words of the ramp converted on transistors, in input order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = params.top_level(folder)
    deck = params.compose(RAMP_DECK.read_text(), corner, top)
    title, _, body = deck.partition("\n")
    params.run_deck(folder, "ramp", title + "\n" + ramp_source(inputs_v) + "\n" + body)
    try:
        found = figures.conversions(figures.read_table(folder / "words.dat"), corner.vdd)
    except figures.FigureError as error:
        raise AgreementError(str(error)) from None
    if len(found) != len(inputs_v):
        raise AgreementError(f"{len(found)} transistor conversions for {len(inputs_v)} inputs")
    for one, vin in zip(found, inputs_v):
        if abs(one.vin_mv - vin * 1e3) > 0.01:
            raise AgreementError(f"conversion of {one.vin_mv:.3f} mV where the ramp holds {vin * 1e3:.3f} mV")
    return [one.word for one in found]


# ---------------------------------------------------------------- model
def read_model_words(path, count):
    """Words of the model's words file: 'vin_sampled range code' a line."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise AgreementError(f"{path}:{number}: not 'vin_sampled range code'")
        try:
            sampled, range_index, code = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError:
            raise AgreementError(f"{path}:{number}: a field is not a number") from None
        if not math.isfinite(sampled) or range_index not in range(4) or not 0 <= code < words.CODES:
            raise AgreementError(f"{path}:{number}: range {range_index} code {code} is not a word")
        found.append(range_index << 8 | code)
    if len(found) != count:
        raise AgreementError(f"{path}: {len(found)} model words for {count} inputs")
    return found


def model_words(folder, params_path, inputs_v, fclk):
    """Compiles and runs the model, noise off, on the inputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value:.9g}\n" for value in inputs_v))
    image, words_file, log = folder / "model.vvp", folder / "model_words.txt", folder / "model.log"
    words_file.unlink(missing_ok=True)
    sources = [str(params.ROOT / source) for source in MODEL_SOURCES]
    commands = (
        ["iverilog", "-g2012", "-o", str(image), *sources],
        ["vvp", "-n", str(image), f"+params={Path(params_path).resolve()}", f"+inputs={inputs}",
         f"+fclk={fclk:.9g}", f"+words={words_file}", "+noise=0"],
    )
    with log.open("w") as output:
        for command in commands:
            try:
                result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                        stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise AgreementError(f"{command[0]} is not on the PATH") from None
            if result.returncode != 0:
                raise AgreementError(f"{command[0]} exited with {result.returncode}, see {log}")
    if "FATAL" in log.read_text(errors="replace").upper():
        raise AgreementError(f"the model stopped with a fatal error, see {log}")
    return read_model_words(words_file, len(inputs_v))


# ---------------------------------------------------------------- figures
def input_lsb_mv(vin_mv):
    return words.lsb_mv(words.range_of_input(vin_mv))


def deviation_lsb(vin_mv, model_word, transistor_word):
    """|R(model) - R(transistors)| in fine LSB of the input's range."""
    return abs(words.word_mv(model_word) - words.word_mv(transistor_word)) / input_lsb_mv(vin_mv)


def error_lsb(vin_mv, word):
    """|R - input| in fine LSB of the input's range."""
    return abs(words.word_mv(word) - vin_mv) / input_lsb_mv(vin_mv)


def worst(values):
    if not values:
        raise AgreementError("no point to judge")
    return max(values)


def _word_text(word):
    return f"{word >> 8:02b} {word & 0xFF:08b}"


# ---------------------------------------------------------------- commands
def _setup(params_file=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise AgreementError("SIGNOFF_DIR is not set")
    corner = params.corner_from_environment()
    folder = Path(folder)
    if params_file is not None:
        if not Path(params_file).is_file():
            raise AgreementError(f"{params_file}: no such file")
        return folder, corner, Path(params_file)
    parameter_folder = folder / "params"
    extracted = params.extract(parameter_folder, corner)
    params.write_params(parameter_folder / params.PARAMS_FILE, extracted, params.ideal_names())
    for name in params.ideal_names():
        if name in extracted:
            print(f"model parameter {name:<15} {extracted[name]:.6g}")
    return folder, corner, parameter_folder / params.PARAMS_FILE


def agreement():
    folder, corner, params_path = _setup()
    inputs_v = [value * 1e-3 for value in RAMP_MV]
    transistor = transistor_words(folder / "ramp", corner, inputs_v)
    model = model_words(folder / "model", params_path, inputs_v, corner.fclk)
    deviations = []
    for number, (vin_mv, word_t, word_m) in enumerate(zip(RAMP_MV, transistor, model), start=1):
        deviations.append(deviation_lsb(vin_mv, word_m, word_t))
        print(f"point {number}: input {vin_mv:8.3f} mV   transistors {_word_text(word_t)}   "
              f"model {_word_text(word_m)}   deviation {deviations[-1]:.2f} LSB")
    print(f"max_dev_lsb = {worst(deviations):.4f}")


def model_only(params_file=None):
    folder, corner, params_path = _setup(params_file)
    inputs_v = [value * 1e-3 for value in RAMP_MV]
    model = model_words(folder / "model", params_path, inputs_v, corner.fclk)
    errors = []
    for number, (vin_mv, word) in enumerate(zip(RAMP_MV, model), start=1):
        errors.append(error_lsb(vin_mv, word))
        print(f"point {number}: input {vin_mv:8.3f} mV   model {_word_text(word)}   "
              f"output {words.word_mv(word):8.3f} mV   error {errors[-1]:.2f} LSB")
    print(f"max_err_lsb = {worst(errors):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embranger.agreement", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("agreement", "model"))
    parser.add_argument("--params", help="model: a parameter file extracted at this corner")
    args = parser.parse_args(argv)
    if args.params and args.bench != "model":
        parser.error("--params is for the model command only")
    try:
        agreement() if args.bench == "agreement" else model_only(args.params)
    except (AgreementError, params.ParamsError, words.WordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
