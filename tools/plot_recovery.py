#!/usr/bin/env python3
# ============================================================================
# plot_recovery.py  Datasheet plot of the stored nodes after overload
# ============================================================================

"""Plot the recovery testbench's stored-node table around one auto-zero phase."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from embranger.figures import FigureError, crossings, read_table  # noqa: E402

COLUMNS = ("az", "top_diff", "o1_diff", "x2_diff", "x3_diff")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="stored.dat of one recovery run")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run in V")
    parser.add_argument("--phase", type=int, default=2, help="auto-zero phase to show, from 1")
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.table, COLUMNS)
        time = columns["time"]
        rises = crossings(time, columns["az"], args.vdd / 2, True)
        falls = crossings(time, columns["az"], args.vdd / 2, False)
        if len(rises) < args.phase:
            raise FigureError(f"{len(rises)} auto-zero phases where phase {args.phase} is asked for")
        start = rises[args.phase - 1]
        end = next((moment for moment in falls if moment > start), None)
        if end is None:
            raise FigureError("the auto-zero phase does not end in the table")
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Window from 20 ns before AZ rises to 60 ns after it falls
    first, last = start - 20e-9, end + 60e-9
    keep = [index for index, moment in enumerate(time) if first <= moment <= last]
    nanoseconds = [(time[index] - start) * 1e9 for index in keep]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for name, label in (("top_diff", "TOP - TOPD"), ("o1_diff", "stage 1 out")):
        upper.plot(nanoseconds, [columns[name][index] * 1e3 for index in keep], linewidth=0.8, label=label)
    upper.set_ylabel("mV")
    upper.set_title(args.title, fontsize=10)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    for name, label in (("x2_diff", "x2p - x2n"), ("x3_diff", "x3p - x3n")):
        lower.plot(nanoseconds, [columns[name][index] * 1e3 for index in keep], linewidth=0.8, label=label)
    for axis in (upper, lower):
        axis.axvline(0, color="grey", linewidth=0.6, linestyle="--")
        axis.axvline((end - start) * 1e9, color="grey", linewidth=0.6, linestyle="--")
    lower.set_ylabel("mV")
    lower.set_xlabel("time from AZ rising (ns); dashed: AZ rises and falls")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
