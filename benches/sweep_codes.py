#!/usr/bin/env python3
"""Code sweep on the transistor lane: de-emphasis, references, delay and range."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/ulldq.toml"
# Reference that each de-emphasis code implies, before any trim
IMPLIED_REFERENCE = {0: 27, 1: 30, 2: 32, 3: 37}
LADDER_STEP = 0.00569
FIRST_DELAY = 40
SECOND_DELAY = 70


def run_lane(tag, codes, corner):
    """Run the lane once through signoff sim and return its figures."""
    folder = ROOT / "build" / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"{tag}.toml"
    config.write_text(f'include = "{CONFIG}"\nname = "{tag}"\n')
    env = dict(os.environ, ULLDQ_CODES=json.dumps(codes))
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "lane",
                          "--corner", corner, "--samples", "0"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(run.stdout + run.stderr)
    match = re.search(rf"^lane {re.escape(corner)}: (.*)$", run.stdout, re.MULTILINE)
    if not match or "exited with" in match.group(1):
        return None
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def score(figures):
    if figures is None or figures.get("bit_errors", 1) != 0:
        return -math.inf
    return min(figures["eye_height_mv"] / 100.0, figures["eye_width_ui"] / 0.4)


def sweep_deemphasis(de, corner, vdd, out):
    ref = IMPLIED_REFERENCE[de]
    base = {"de": de, "ref_even": ref, "ref_odd": ref, "range": 0}
    first = run_lane(f"sweep_de{de}_a", dict(base, delay=FIRST_DELAY), corner)
    second = run_lane(f"sweep_de{de}_b", dict(base, delay=SECOND_DELAY), corner)
    rows = [(dict(base, delay=FIRST_DELAY), first), (dict(base, delay=SECOND_DELAY), second)]
    if first is None or second is None:
        return rows

    # delay from the phase error at two codes, references from the eye middle
    phase = [0.5 * (f["phase_error_even_ui"] + f["phase_error_odd_ui"]) for f in (first, second)]
    slope = (phase[1] - phase[0]) / (SECOND_DELAY - FIRST_DELAY)
    if slope == 0 or math.isnan(slope):
        return rows
    delay = int(round(SECOND_DELAY - phase[1] / slope))
    delay = min(max(delay, 0), 127)
    step_mv = LADDER_STEP * vdd * 1e3
    ref_even = ref + int(round(second["ref_error_even_mv"] / step_mv))
    ref_odd = ref + int(round(second["ref_error_odd_mv"] / step_mv))
    codes = dict(base, delay=delay, ref_even=min(max(ref_even, 0), 63), ref_odd=min(max(ref_odd, 0), 63))
    rows.append((codes, run_lane(f"sweep_de{de}_c", codes, corner)))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--write", action="store_true", help="write the best codes to benches/lane_codes.json")
    args = parser.parse_args()

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda de: sweep_deemphasis(de, args.corner, args.vdd, None), range(4)))

    rows = [row for group in results for row in group]
    keys = ["bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "phase_error_ui",
            "ref_error_even_mv", "ref_error_odd_mv", "energy_pj_per_bit"]
    print("| de | ref even | ref odd | delay | " + " | ".join(keys) + " |")
    print("|" + "---|" * (4 + len(keys)))
    for codes, figures in rows:
        values = [f"{figures[key]:g}" if figures and key in figures else "failed" for key in keys]
        print(f"| {codes['de']} | {codes['ref_even']} | {codes['ref_odd']} | {codes['delay']} | "
              + " | ".join(values) + " |")

    best_codes, best = max(rows, key=lambda row: score(row[1]))
    if score(best) == -math.inf:
        print("sweep: no code set ran without errors")
        return 1
    print(f"best: {json.dumps(best_codes)}")
    if args.write:
        (ROOT / "benches" / "lane_codes.json").write_text(json.dumps(best_codes) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
