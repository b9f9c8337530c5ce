#!/usr/bin/env python3
# ============================================================================
# plot_sine.py  Datasheet plot of the sine fit's pulls
# ============================================================================

"""Plot the pull histogram of one sine record beside the unit Gaussian."""

import argparse
import math
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from embranger import sinefit  # noqa: E402

LIMIT = 6.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words", help="words file of one sine record")
    parser.add_argument("output")
    parser.add_argument("--cycles", type=float, help="starting cycles in the record")
    parser.add_argument("--title", required=True, help="source of the record, named in the title")
    args = parser.parse_args(argv)
    try:
        ranges, codes = sinefit.read_words(args.words)
        fit = sinefit.fit_sine(ranges, codes, args.cycles)
    except sinefit.SineFitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    pulls = numpy.clip(fit.pulls, -LIMIT, LIMIT)
    edges = numpy.linspace(-LIMIT, LIMIT, 61)
    axis_points = numpy.linspace(-LIMIT, LIMIT, 400)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.hist(pulls, bins=edges, density=True, color="0.7", edgecolor="0.4", linewidth=0.4,
              label=f"pulls, width {fit.pull_width:.3f}")
    for width, style, label in ((1.0, "-", "unit Gaussian"), (fit.pull_width, "--", "Gaussian of the fitted width")):
        density = numpy.exp(-0.5 * (axis_points / width) ** 2) / (width * math.sqrt(2 * math.pi))
        axis.plot(axis_points, density, style, color="black", linewidth=1.0, label=label)

    widths = fit.range_widths()
    text = "\n".join(f"range {index}: {numpy.sum(ranges == index)} samples, width {width:.3f}"
                     for index, width in widths.items())
    axis.text(0.02, 0.97, text, transform=axis.transAxes, fontsize=7, va="top", family="monospace")
    axis.set_xlabel("pull (residual over step / sqrt(12))")
    axis.set_ylabel("density")
    axis.set_xlim(-LIMIT, LIMIT)
    axis.set_title(textwrap.fill(args.title, 80), fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
