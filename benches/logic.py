#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import cpu_seconds  # noqa: E402

BINARY = ROOT / "build" / "model" / "ulldq_model"
FIGURES = ROOT / "model" / "figures_tt.json"
ROUTE = ROOT / "channel" / "route_elements.txt"
CASES = ["bringup_de0", "bringup_de1", "bringup_de2", "bringup_de3", "lossy_route", "phase_sweep", "two_eyes",
         "rate_down", "rate_up", "rx_late", "bclk_rx_drop",
         "duty_020_tt", "duty_020_ss", "duty_020_ff", "duty_030_tt", "duty_030_ss", "duty_030_ff",
         "phase_duty_tt", "phase_duty_ss", "phase_duty_ff",
         "tx_duty_3ui", "rate_duty", "idle_wake", "idle_drain", "lock_retry", "lock_mission_seek", "rate_from_fail"]
CASE_LINE = re.compile(r"^case (\w+): (pass|fail): (.*)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (BINARY, FIGURES, ROUTE):
        if not path.is_file():
            print(f"logic: {path} is missing", file=sys.stderr)
            return 1

    run = subprocess.run([str(BINARY), "case", "--name", "all", "--figures", str(FIGURES), "--route", str(ROUTE)],
                         cwd=workdir, capture_output=True, text=True)
    (workdir / "cases.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"logic: model exited {run.returncode}: {run.stderr.strip()}", file=sys.stderr)
        return 1

    try:
        verdicts, extra = tally(run.stdout)
    except ValueError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    failures = 0
    for name, verdict, detail in verdicts:
        failures += verdict != "pass"
        print(f"case {name}: {verdict}: {detail}")
    for name, value in extra.items():
        print(f"{name} = {value:.4g}")
    print(f"cases = {len(verdicts)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def tally(text):
    """Verdicts of the expected cases, in order, and the extra figures.

    A case that did not report counts as failed; an unknown case, a case
    reported twice or any other line is an error."""
    seen, extra = {}, {}
    for line in text.splitlines():
        found = CASE_LINE.match(line)
        if found:
            if found.group(1) in seen:
                raise ValueError(f"case {found.group(1)} reported twice")
            seen[found.group(1)] = (found.group(2), found.group(3))
            continue
        found = FIGURE_LINE.match(line)
        if found:
            extra[found.group(1)] = float(found.group(2))
            continue
        raise ValueError(f"unparsed model line '{line}'")
    unknown = sorted(set(seen) - set(CASES))
    if unknown:
        raise ValueError(f"cases not in the bench's list: {', '.join(unknown)}")
    verdicts = [(name,) + seen.get(name, ("fail", "the case did not report")) for name in CASES]
    return verdicts, extra


if __name__ == "__main__":
    sys.exit(main())
