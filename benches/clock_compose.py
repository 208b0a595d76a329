#!/usr/bin/env python3
"""Error of the insertion delays composed from unit weights against a full
code sweep: clock_compose.py UNITS_LOG SWEEP_LOG."""

import re
import sys

FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$")
UI = 625e-12


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
    if figures.get("meas_failures", 1) != 0:
        raise ValueError(f"{path}: missing figures or failed measures")
    return figures


def composed(units, code, slicer):
    base = units[f"ins_full_r0_base_{slicer}_ps"]
    total = base
    for bit in range(7):
        if code >> bit & 1:
            total += units[f"ins_full_r0_dly{bit}_{slicer}_ps"] - base
    return total


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        units = read_figures(argv[1])
        sweep = read_figures(argv[2])
        errors = []
        for slicer in ("even", "odd"):
            for code in range(128):
                measured = sweep[f"ins_full_r0_code{code}_{slicer}_ps"]
                errors.append((abs(composed(units, code, slicer) - measured), code, slicer))
    except (OSError, KeyError, ValueError) as error:
        print(f"clock_compose: {error}", file=sys.stderr)
        return 1
    worst, code, slicer = max(errors)
    print(f"compose_error_ps = {worst:.2f}")
    print(f"compose_error_ui = {worst * 1e-12 / UI:.4f}")
    print(f"compose_worst_code = {code}")
    print(f"compose_worst_slicer = {slicer}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
