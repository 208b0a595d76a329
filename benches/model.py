#!/usr/bin/env python3

import collections
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

MODEL = ROOT / "build" / "model" / "ulldq_model"
ROUTE = ROOT / "channel" / "route_elements.txt"
FIGURES_SCRIPT = ROOT / "benches" / "model_figures.py"
FIGURE_NAMES = ("margin_ui", "trim_offset_mv", "wake_words", "wake_code_changes", "margin_half_ui", "margin_13db_ui")
# The slicer bench's samples, whose offsets the model's slices take
SLICER_SEEDS = 16
LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class ModelError(Exception):
    """A block simulation or a model run that failed."""


def model_binary(model=None):
    path = pathlib.Path(model or os.environ.get("ULLDQ_MODEL", MODEL))
    if not path.is_file():
        raise ModelError(f"{path} is missing; build it with 'make model' before the benches run")
    return path


# BLOCK FIGURES

def measure_figures(env, workdir, seeds=0):
    """Run the block decks at the bench's corner and return the figures file,
    with the slicer offsets of mismatch seeds 1 to `seeds`."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not env.get(key):
            raise ModelError(f"{key} is not set")
    pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    workdir = pathlib.Path(workdir)
    out = workdir / "figures.json"
    log = workdir / "model_figures.log"
    if out.exists():
        out.unlink()
    run = subprocess.run([sys.executable, str(FIGURES_SCRIPT), "--out", str(out), "--seeds", str(seeds)], cwd=ROOT,
                         env=dict(env, SIGNOFF_DIR=str(workdir)), capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.is_file():
        raise ModelError(f"block figures failed (exit {run.returncode}), see {log}")
    return out


# TRAINING AND MARGINS

def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if not found:
            raise ModelError(f"{source}: unparsed line '{line}'")
        value = float(found.group(2))
        if not math.isfinite(value):
            raise ModelError(f"{source}: {found.group(1)} is not finite")
        figures[found.group(1)] = value
    return figures


def train(figures_path, workdir, model=None, slices=16, stretch=True, de=None, extra=()):
    """Train every slice on the model and measure margins and wake.

    Returns the printed figures and the trained codes, with the middle
    slice's codes under "codes" and every slice's under "every_slice".
    """
    workdir = pathlib.Path(workdir)
    codes_path = workdir / "trained_codes.json"
    log = workdir / "model.log"
    command = [str(model_binary(model)), "run", "--figures", str(figures_path), "--route", str(ROUTE),
               "--slices", str(slices), "--codes-out", str(codes_path), "--log", str(log),
               "--stretch", "1" if stretch else "0"]
    if de is not None:
        command += ["--de", str(de)]
    command += list(extra)
    if codes_path.exists():
        codes_path.unlink()
    run = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / "model.err").write_text(run.stderr)
    figures = parse_figures(run.stdout, "model")
    if run.returncode != 0:
        raise ModelError(f"model run failed (exit {run.returncode}): {run.stderr.strip()}; see {log}")
    if not codes_path.is_file():
        raise ModelError("model wrote no trained codes")
    codes = json.loads(codes_path.read_text())
    for key in ("de", "ref_even", "ref_odd", "delay", "range", "duty", "rate_half"):
        if key not in codes.get("codes", {}):
            raise ModelError(f"trained codes have no {key}")
    return figures, codes


# LANE COMPARISON

def waveforms(figures_path, workdir, codes, victim, neighbours, shifts, model=None, dt=1e-12):
    """Slicer-input waveforms of the model, noise and jitter off, one file per
    pair of neighbour shifts (in bits against the victim's first bit). Each
    file has the lane's wrdata columns; timing.json says where each slicer
    samples, counted from the source edge of a bit."""
    workdir = pathlib.Path(workdir)
    pattern = workdir / "model_wave_{}.dat"
    timing = workdir / "model_timing.json"
    bits = lambda sequence: "".join(str(int(bit)) for bit in sequence)
    command = [str(model_binary(model)), "waveform", "--figures", str(figures_path), "--route", str(ROUTE),
               "--codes", json.dumps(codes), "--victim", bits(victim), "--n1", bits(neighbours[0]),
               "--n2", bits(neighbours[1]), "--shifts", ",".join(f"{a}:{b}" for a, b in shifts),
               "--out", str(pattern), "--timing", str(timing), "--dt", repr(dt)]
    run = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if run.returncode != 0:
        raise ModelError(f"model waveform failed (exit {run.returncode}): {run.stderr.strip()}")
    paths = [pathlib.Path(str(pattern).replace("{}", str(index))) for index in range(len(shifts))]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"model wrote no {path.name}")
    return paths, json.loads(timing.read_text())


def worst_alignment(figures_path, workdir, codes, victim, neighbours, measure, model=None, count=32):
    """Neighbour alignments 0, 4, 8 ... bits apart for each neighbour, and the
    one whose model eye is smallest by `measure(path, timing)`, which returns
    an eye height."""
    step = max(1, 127 // count)
    shifts = [((k * step) % 127, (k * step * 3 + 41) % 127) for k in range(count)]
    paths, timing = waveforms(figures_path, workdir, codes, victim, neighbours, shifts, model)
    heights = [measure(path, timing) for path in paths]
    index = min(range(len(heights)), key=lambda k: heights[k])
    return shifts[index], heights[index], list(zip(shifts, heights))


# DE-EMPHASIS CHOICE

def deemphasis_sweep(figures_path, workdir, model=None):
    """margin_ui at 1.6 Gb/s for each de-emphasis code, trained from reset."""
    margins = {}
    for code in range(4):
        folder = pathlib.Path(workdir) / f"de{code}"
        folder.mkdir(parents=True, exist_ok=True)
        printed, _ = train(figures_path, folder, model, stretch=False, de=code, extra=["--half", "0", "--wake", "0"])
        margins[code] = printed["margin_ui"]
    return margins


# LAUNCH SKEW AND DELAY POSITIONS

def launch_skew(figures):
    """After-rise less after-fall pad delay at 1.6 Gb/s on the rising and the
    falling data edge (ps, signed), and the larger of the two in size."""
    driver = figures["driver"]
    out = {}
    for edge in ("rise", "fall"):
        after_rise = driver[f"launch_full_after_rise_{edge}_ps"]
        after_fall = driver[f"launch_full_after_fall_{edge}_ps"]
        out[f"launch_skew_{edge}_ps"] = after_rise - after_fall
    out["launch_skew_ps"] = max(abs(value) for value in out.values())
    return out


def delay_positions(codes):
    """Trained delay code of every slice at 1.6 Gb/s: the spread between the
    largest and smallest, and the slices at each (range, code)."""
    every = codes.get("every_slice")
    if not every:
        raise ModelError("trained codes list no slice")
    if any(slice_codes.get("rate_half") for slice_codes in every):
        raise ModelError("trained codes of some slice are not at 1.6 Gb/s")
    delays = [int(slice_codes["delay"]) for slice_codes in every]
    counts = collections.Counter((int(slice_codes["range"]), int(slice_codes["delay"])) for slice_codes in every)
    return max(delays) - min(delays), dict(sorted(counts.items()))


def positions_line(counts):
    words = [f"{count} at {code}" + (f" (range {range_})" if range_ else "")
             for (range_, code), count in counts.items()]
    return "trained delay codes, slices at each: " + ", ".join(words)


# BENCH

def cpu_seconds():
    """CPU of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--deemphasis":
        workdir = ROOT / "build" / "model" / "deemphasis"
        workdir.mkdir(parents=True, exist_ok=True)
        try:
            margins = deemphasis_sweep(pathlib.Path(sys.argv[2]).resolve(), workdir)
        except (ModelError, OSError, ValueError, KeyError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        for code, margin in margins.items():
            print(f"margin_de{code}_ui = {margin:.4g}")
        print(f"best_de = {max(margins, key=lambda code: margins[code])}")
        return 0

    env = dict(os.environ)
    workdir = pathlib.Path(env.get("SIGNOFF_DIR") or ROOT / "build" / "model" / "bench")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        model = model_binary()
        figures_path = measure_figures(env, workdir, SLICER_SEEDS)
        figures, codes = train(figures_path, workdir, model, extra=["--offsets", "seeds"])
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        skew = launch_skew(json.loads(figures_path.read_text()))
        spread, counts = delay_positions(codes)
    except (ModelError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"trained codes: {json.dumps(codes['codes'])}")
    for name in FIGURE_NAMES:
        if name in figures:
            print(f"{name} = {figures[name]:.4g}")
    for name, value in skew.items():
        print(f"{name} = {value:.4g}")
    print(positions_line(counts))
    print(f"delay_spread_codes = {spread}")
    missing = [name for name in ("margin_ui", "trim_offset_mv", "wake_words", "wake_code_changes") if name not in figures]
    if missing:
        print(f"model: no {', '.join(missing)} from the model", file=sys.stderr)
        return 1
    # Every subprocess.run above has returned, so all children are counted
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
