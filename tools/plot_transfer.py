#!/usr/bin/env python3
# ============================================================================
# plot_transfer.py  Datasheet plot of the model's transfer at the thresholds
# ============================================================================

"""Plot the model's transfer function around the three range thresholds."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from embranger import sinefit, words  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/sar_ctrl.sv", "model/embranger_model.sv", "model/embranger_run.sv")
WINDOWS_MV = ((50.0, 62.0), (106.0, 118.0), (218.0, 230.0))
STEP_MV = 0.02


def ideal_mv(vin_mv):
    """Reconstruction of an ideal converter with the same range choice."""
    output = []
    for value in vin_mv:
        range_index = words.range_of_input(value)
        code = min(max(int(value // words.lsb_mv(range_index)), 0), words.CODES - 1)
        output.append(words.reconstruct_mv(range_index, code))
    return numpy.array(output)


def model_mv(params, vin_mv, fclk, folder):
    """Reconstructions of the model, noise off, one conversion an input."""
    folder = Path(folder)
    inputs, image, words_file = folder / "inputs.txt", folder / "model.vvp", folder / "words.txt"
    inputs.write_text("".join(f"{value * 1e-3:.9g}\n" for value in vin_mv))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in SOURCES)],
                   check=True)
    subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}", f"+inputs={inputs}",
                    f"+fclk={fclk:.9g}", f"+words={words_file}", "+noise=0"],
                   check=True, stdout=subprocess.DEVNULL)
    ranges, codes = sinefit.read_words(words_file)
    if len(ranges) != len(vin_mv):
        raise sinefit.SineFitError(f"{len(ranges)} model words for {len(vin_mv)} inputs")
    return sinefit.reconstruct(ranges, codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("output")
    parser.add_argument("--fclk", type=float, default=16e6)
    parser.add_argument("--title", required=True, help="source of the parameters, named in the title")
    args = parser.parse_args(argv)

    windows = [numpy.arange(low, high + STEP_MV / 2, STEP_MV) for low, high in WINDOWS_MV]
    vin_mv = numpy.concatenate(windows)
    try:
        with tempfile.TemporaryDirectory() as folder:
            output_mv = model_mv(args.params, vin_mv, args.fclk, folder)
    except (subprocess.CalledProcessError, sinefit.SineFitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6))
    start = 0
    for axis, window, threshold in zip(axes, windows, words.THRESHOLDS_MV):
        model = output_mv[start:start + len(window)]
        start += len(window)
        axis.plot(window, ideal_mv(window), color="0.6", linewidth=1.6, drawstyle="steps-post", label="ideal")
        axis.plot(window, model, color="black", linewidth=0.8, drawstyle="steps-post", label="model")
        axis.axvline(threshold, color="grey", linewidth=0.6, linestyle="--")
        axis.set_xlim(window[0], window[-1])
        axis.set_xlabel("input (mV)")
        axis.set_title(f"threshold {threshold:g} mV", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("reconstruction (mV)")
    axes[0].legend(fontsize=8, loc="upper left")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
