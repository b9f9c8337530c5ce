# ============================================================================
# timing.py  Strobe and sampling-order figures of one conversion
# ============================================================================

"""Timing figures from the wave testbench.

The table holds clk, track, strobe (inside the comparator), reset (the
top-plate reset's pMOS gate, on while low) and gate (the bottom-plate
nMOS gate, on while high). A STROBE pulse belongs to the half of the clock
in which it starts. The sampling order is the time from the top-plate reset
opening to the bottom-plate gate opening after the falling edge of TRACK.
"""

import argparse
import os
import sys
from pathlib import Path

from embranger.figures import FigureError, crossings, read_table, supply_volts, value_at

COLUMNS = ("clk", "track", "strobe", "reset", "gate")


def strobe_halves(columns, vdd):
    """STROBE pulses that start in the low and in the high half of CLK."""
    time, level = columns["time"], vdd / 2
    low = high = 0
    for start in crossings(time, columns["strobe"], level, True):
        if value_at(time, columns["clk"], start) < level:
            low += 1
        else:
            high += 1
    return low, high


def sampling_order_ns(columns, vdd):
    """Bottom-plate gate opening minus top-plate reset opening, in ns."""
    time, level = columns["time"], vdd / 2
    samples = crossings(time, columns["track"], level, False)
    if not samples:
        raise FigureError("TRACK never falls")
    instant = samples[0]
    opened = [moment for moment in crossings(time, columns["reset"], level, True) if moment >= instant - 1e-9]
    gated = [moment for moment in crossings(time, columns["gate"], level, False) if moment >= instant - 1e-9]
    if not opened or not gated:
        raise FigureError("the top-plate reset or the bottom-plate gate never opens after TRACK falls")
    return (gated[0] - opened[0]) * 1e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embranger.timing", description=__doc__.split("\n")[0])
    parser.add_argument("table", help="wrdata table, relative to SIGNOFF_DIR when that is set")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply in V (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if (vdd := supply_volts(args.vdd)) is None:
        return 2
    try:
        if not vdd > 0:
            raise FigureError(f"supply {vdd!r} V is not positive")
        columns = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.table, COLUMNS)
        low, high = strobe_halves(columns, vdd)
        order = sampling_order_ns(columns, vdd)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"strobes_low = {low}")
    print(f"strobes_high = {high}")
    print(f"order_ns = {order:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
