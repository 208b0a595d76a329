#!/usr/bin/env python3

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
UI = 625e-12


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


def corrected(codes, figures, vdd, step_ui):
    """Codes that move each slicer's reference to its eye middle and the
    clock to the middle of the two slicers' eye centres."""
    phase = 0.5 * (figures["phase_error_even_ui"] + figures["phase_error_odd_ui"])
    delay = min(max(codes["delay"] + int(round(phase / step_ui)), 0), 127)
    step_mv = LADDER_STEP * vdd * 1e3
    ref_even = codes["ref_even"] + int(round(figures["ref_error_even_mv"] / step_mv))
    ref_odd = codes["ref_odd"] + int(round(figures["ref_error_odd_mv"] / step_mv))
    return dict(codes, delay=delay, ref_even=min(max(ref_even, 0), 63),
                ref_odd=min(max(ref_odd, 0), 63))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--delay", type=int, required=True, help="delay code of the first round")
    parser.add_argument("--step-ps", type=float, required=True,
                        help="delay-line step at this corner, from the delay-line bench")
    parser.add_argument("--ref-shift", type=int, default=0,
                        help="codes added to every implied reference in the first round")
    parser.add_argument("--rounds", type=int, choices=(1, 2), default=2)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--write", action="store_true", help="write the best codes to benches/lane_codes.json")
    args = parser.parse_args()
    step_ui = args.step_ps * 1e-12 / UI

    # first round at the implied references, second at the corrected codes
    first = [{"de": de, "ref_even": ref + args.ref_shift, "ref_odd": ref + args.ref_shift,
              "delay": args.delay, "range": 0} for de, ref in IMPLIED_REFERENCE.items()]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        first_results = list(pool.map(lambda c: run_lane(f"sweep_de{c['de']}_a", c, args.corner), first))
        second, second_results = [], []
        if args.rounds == 2:
            second = [corrected(c, f, args.vdd, step_ui) for c, f in zip(first, first_results) if f]
            second_results = list(pool.map(lambda c: run_lane(f"sweep_de{c['de']}_b", c, args.corner), second))

    rows = list(zip(first, first_results)) + list(zip(second, second_results))
    keys = ["bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "phase_error_even_ui",
            "phase_error_odd_ui", "ref_error_even_mv", "ref_error_odd_mv", "energy_pj_per_bit"]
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
