#!/usr/bin/env python3
# ============================================================================
# check_net_names.py  Inner nets that ngspice would merge with ports
# ============================================================================

"""Fail on a subcircuit net that differs from one of its ports only in case.

xschem keeps case, ngspice does not, so such a net is silently the port.
"""

import re
import sys
from pathlib import Path


def clashes(text):
    found = []
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text):
        ports = {port.lower(): port for port in match[2].replace("\n+", " ").split() if "=" not in port}
        for line in match[3].replace("\n+", " ").split("\n"):
            words = line.split()
            if not words or words[0][0] not in "xXmMrRcC":
                continue
            for word in words[1:]:
                if "=" in word:
                    break
                if word.lower() in ports and word != ports[word.lower()]:
                    found.append(f"{match[1]}: net {word} is port {ports[word.lower()]}")
    return sorted(set(found))


def main(argv):
    if not argv:
        print("usage: check_net_names.py NETLIST...", file=sys.stderr)
        return 2
    found = []
    for name in argv:
        found += clashes(Path(name).read_text())
    for line in found:
        print(f"error: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
