#!/usr/bin/env python3
# ============================================================================
# plot_conversion.py  Datasheet plot of one conversion's waveforms
# ============================================================================

"""Plot the wave testbench's table: control levels, STROBE and the top plate."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from embranger.figures import FigureError, read_table  # noqa: E402

LEVELS = (
    ("clk", "CLK"),
    ("az", "AZ"),
    ("equalize", "EQ"),
    ("track", "TRACK"),
    ("reset", "top reset gate"),
    ("gate", "bottom gate"),
    ("strobe", "STROBE"),
    ("dout", "DOUT"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="One conversion of 150 mV, tt, schematic")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.table, [name for name, _ in LEVELS] + ["top", "topd", "vb"])
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = [moment * 1e9 for moment in columns["time"]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 6.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for offset, (name, label) in enumerate(reversed(LEVELS)):
        upper.plot(time, [offset * 2.2 + value for value in columns[name]], linewidth=0.8)
        upper.text(time[0] - 5, offset * 2.2 + 0.6, label, ha="right", fontsize=8)
    upper.set_yticks([])
    upper.set_title(args.title, fontsize=10)
    lower.plot(time, [(top - topd) * 1e3 for top, topd in zip(columns["top"], columns["topd"])],
               linewidth=0.8, label="TOP - TOPD")
    lower.plot(time, [value * 1e3 for value in columns["vb"]], linewidth=0.8, label="VB")
    lower.set_ylabel("mV")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=8, loc="lower right")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
