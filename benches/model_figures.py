#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import re
import concurrent.futures
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanemeas import MeasureError, bits, waveform  # noqa: E402

LIMITS = "signoff/ulldq.limits.toml"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_DIR")

# Decks in the order they run. Each includes its own levels through $ROOT.
DECKS = [
    ("driver", "benches/driver.sp"),
    ("slicer", "benches/slicer.sp"),
    ("ladder", "benches/ladder.sp"),
    ("launch", "benches/launch.sp"),
    ("clock_units", "benches/clock_units.sp"),
]

CLOCK_LOOP = "foreach run 0 1 2 3"
CLOCK_RUNS = (0, 1, 2, 3)
CLOCK_PACE_LINE = ".param pace=1.5 "
# The deck's default pace fits ss, so an unknown process gets it.
CLOCK_PACE = {"tt": 1.1, "ff": 1.0, "ss": 1.5}
# The driver deck's own 2 ps cap and Gear integration serve its de-emphasis
# rows. For the model a 10 ps cap with trapezoidal integration moves the
# levels by at most 0.2 mV and the edges by at most 0.9 ps, at a quarter of
# the time.
DRIVER_EDITS = [("option method=gear", "option method=trap"), ("tran 1p 13.5n 0 2p", "tran 1p 13.5n 0 10p")]
CLOCK_FIGURE = re.compile(r"^\s*(ins_|check_|meas_failures\b)")
CODES = (0, 2, 4, 6)              # de-emphasis in dB of codes 0 to 3
UI = 625e-12
LAUNCH_SETTLE = 9e-9              # s, start of the steady byte stream in benches/launch.sp
CLOCKS_PER_BYTE = 4               # the launch deck's byte pattern repeats every four clock periods
LAUNCH_SPREAD = 3e-12             # s, largest spread of one launch delay over the record
SETTLE_WINDOW_NS = 100.0          # the ladder bench reads an unsettled run as its whole window
CLOCK_NAME = re.compile(r"^ins_(full|half)_r[01]_(base|dly[0-6]|duty[0-5])_(even|odd)_ps$")
FAILED_MEASURE = re.compile(r"\bmeas\b.*\bfailed")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


# DECK RUNS
def deck_text(body_path, env):
    lines = pathlib.Path(body_path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise FigureError(f"{body_path} is empty")
    head = [
        lines[0],
        f".param vdd={env['SIGNOFF_VDD']}",
        f".temp {env['SIGNOFF_TEMP']}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        # KLU gives the same answers as the default solver and takes a third
        # less time on the driver and ladder decks.
        ".options klu",
    ]
    return "\n".join(head + lines[1:]) + "\n"


def check_log(name, text):
    # A failed gmin step that a later source step recovers is only a warning.
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "simulation interrupted" in lowered or "timestep too small" in lowered
                or FAILED_MEASURE.search(lowered)):
            raise FigureError(f"{name}: ngspice reported '{line.strip()}'")


def run_deck(name, body, env, folder, edits=()):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(ROOT / body, env)
    for old, new in edits:
        if old not in text:
            raise FigureError(f"{name}: '{old}' is not in {body}")
        text = text.replace(old, new)
    (folder / f"{name}.sp").write_text(text)
    # wait4 gives this deck's own CPU while the others run beside it
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise FigureError(f"{name}: ngspice exited with {process.returncode}, see {folder / (name + '.log')}")
    check_log(name, log)
    return log, cpu


def figure_jobs(environ):
    """Decks run side by side, every one at once unless ULLDQ_FIGURE_JOBS
    says how many."""
    word = environ.get("ULLDQ_FIGURE_JOBS")
    if word is None:
        return len(DECKS) + len(CLOCK_RUNS) - 1
    try:
        jobs = int(word)
    except ValueError:
        raise FigureError(f"ULLDQ_FIGURE_JOBS reads '{word}', not a count") from None
    if jobs < 1:
        raise FigureError(f"ULLDQ_FIGURE_JOBS reads {jobs}, fewer than one deck at a time")
    return jobs


def clock_pace(process):
    return CLOCK_PACE.get(process, CLOCK_PACE["ss"])


# PARSING
def parse_figures(text):
    """Every 'name = number' line of an ngspice log. A name printed twice
    must give the same number both times."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"{name} reads '{word}', not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} reads {word}")
        if name in found and found[name] != value:
            raise FigureError(f"{name} is printed as {found[name]} and as {value}")
        found[name] = value
    return found


def take(figures, deck, name, low=-math.inf, high=math.inf):
    if name not in figures:
        raise FigureError(f"{deck}: no figure {name}")
    value = figures[name]
    if not low <= value <= high:
        raise FigureError(f"{deck}: {name} = {value:g} is outside {low:g} to {high:g}")
    return value


# BLOCK FIGURES
def driver_figures(figures, vddq):
    out = {}
    for key in ("high", "first_zero", "held_zero"):
        out[f"{key}_v"] = [take(figures, "driver", f"{key}_{db}_v", 0.0, 1.2 * vddq) for db in CODES]
    for code in range(4):
        if not out["first_zero_v"][code] < out["high_v"][code] or not out["held_zero_v"][code] < out["high_v"][code]:
            raise FigureError(f"driver: a 0 of code {code} is not below its 1")
    out["rise_ps"] = take(figures, "driver", "rise_ps", 1, 500)
    out["fall_ps"] = take(figures, "driver", "fall_ps", 1, 500)
    return out


def slicer_figures(figures):
    if take(figures, "slicer", "offset_mv") >= 999:
        raise FigureError("slicer: the offset lies outside the search range")
    sensitivity = take(figures, "slicer", "sensitivity_mv", 0, 999)
    if sensitivity >= 999:
        raise FigureError("slicer: no input up to 10 mV is resolved in time")
    aperture = take(figures, "slicer", "aperture_ps", -200, 999)
    if aperture >= 999:
        raise FigureError("slicer: the sampling instant lies outside its search")
    return {
        "offset_mv": take(figures, "slicer", "offset_raw_mv", -100, 100),
        "sensitivity_mv": sensitivity,
        "hysteresis_mv": take(figures, "slicer", "hysteresis_mv", 0, 100),
        "aperture_ps": aperture,
    }


def ladder_figures(figures, vddq):
    out = {}
    for selector in ("even", "odd"):
        out[f"taps_{selector}_v"] = [take(figures, "ladder", f"tap_{selector}_{code}", 0.0, vddq) for code in range(64)]
    for key, name in (("settle_full_ns", "settle_ns"), ("settle_step_ns", "settle_step_ns")):
        value = take(figures, "ladder", name, 0.0, SETTLE_WINDOW_NS)
        if value >= SETTLE_WINDOW_NS - 0.1:
            raise FigureError(f"ladder: {name} fills its whole window, the reference never settled")
        out[key] = value
    return out


def clock_figures(figures):
    if figures.get("meas_failures", 0) != 0:
        raise FigureError(f"clock_units: {figures['meas_failures']:g} measures failed")
    out = {name: value for name, value in figures.items() if name.startswith("ins_")}
    for name in out:
        if not CLOCK_NAME.match(name):
            raise FigureError(f"clock_units: unexpected figure {name}")
    for rate in ("full", "half"):
        wanted = [f"ins_{rate}_r{r}_{unit}_{s}_ps" for r in (0, 1) for s in ("even", "odd")
                  for unit in ["base"] + [f"dly{b}" for b in range(7)] + [f"duty{b}" for b in range(6)]]
        present = [name for name in wanted if name in out]
        if rate == "half" and not present:
            continue
        missing = [name for name in wanted if name not in out]
        if missing:
            raise FigureError(f"clock_units: {len(missing)} figures missing, first {missing[0]}")
    for name, value in out.items():
        if not 0 < value < 20000:
            raise FigureError(f"clock_units: {name} = {value:g} ps is out of range")
    return dict(sorted(out.items()))


# LAUNCH DELAYS
def steady_mean(samples, what, period=1):
    """Mean of a steady run of delays. With period > 1 the delays repeat
    with the byte pattern, so only the means of whole pattern periods must
    agree, and the mean is taken over whole periods."""
    if len(samples) < period:
        raise FigureError(f"launch: no {what} in the steady part of the record")
    whole = len(samples) - len(samples) % period
    means = [sum(samples[k:k + period]) / period for k in range(0, whole, period)]
    if max(means) - min(means) > LAUNCH_SPREAD:
        raise FigureError(f"launch: {what} spreads over {1e12 * (max(means) - min(means)):.1f} ps, "
                          "the stream is not steady")
    return sum(samples[:whole]) / whole


def launch_delays(table, vdd, settle=LAUNCH_SETTLE, edges=None):
    """Delays from the gated clock (gclk) to the data pad and to the
    crossing of the forwarded pair. A data edge belongs to the last gclk
    edge before its dout edge, because the final mux switches on gclk."""
    time = table["time"]
    half = vdd / 2
    if edges is None:
        edges = [(t, "rise") for t in bits.crossings(time, table["gclk"], half, True)]
        edges += [(t, "fall") for t in bits.crossings(time, table["gclk"], half, False)]
    edges = sorted(edges)
    edge_times = np.array([t for t, _ in edges])
    if edge_times.size < 4:
        raise FigureError("launch: gclk does not toggle")

    steady = time >= settle
    if np.count_nonzero(steady) < 2:
        raise FigureError("launch: the record ends before the stream is steady")
    pad = table["pad_dq"]
    mid = 0.5 * (pad[steady].max() + pad[steady].min())

    data = {(phase, direction): [] for phase in ("rise", "fall") for direction in ("rise", "fall")}
    for direction in ("rise", "fall"):
        rising = direction == "rise"
        pad_times = bits.crossings(time, pad, mid, rising)
        for t_dout in bits.crossings(time, table["dout"], half, rising):
            if t_dout < settle:
                continue
            before = np.nonzero(edge_times < t_dout)[0]
            if before.size == 0 or t_dout - edge_times[before[-1]] > UI:
                raise FigureError(f"launch: dout edge at {t_dout:g} s follows no gclk edge within a UI")
            t_edge, phase = edges[before[-1]]
            later = pad_times[(pad_times > t_dout) & (pad_times < t_dout + 2 * UI)]
            if later.size == 0:
                if t_dout + 2 * UI > time[-1]:
                    continue
                raise FigureError(f"launch: dout edge at {t_dout:g} s never reaches the pad")
            data[(phase, direction)].append(later[0] - t_edge)

    clock = {"rise": [], "fall": []}
    difference = table["pad_ckp"] - table["pad_ckn"]
    for direction in ("rise", "fall"):
        own = edge_times[[kind == direction for _, kind in edges]]
        for t_cross in bits.crossings(time, difference, 0.0, direction == "rise"):
            if t_cross < settle:
                continue
            before = own[own < t_cross]
            if before.size == 0 or t_cross - before[-1] > 2 * UI:
                raise FigureError(f"launch: clock crossing at {t_cross:g} s follows no gclk edge within a period")
            clock[direction].append(t_cross - before[-1])

    out = {}
    for phase, name in (("rise", "even"), ("fall", "odd")):
        rise = steady_mean(data[(phase, "rise")], f"rising data edge after a gclk {phase}")
        fall = steady_mean(data[(phase, "fall")], f"falling data edge after a gclk {phase}")
        out[f"launch_data_{name}_ps"] = 0.5e12 * (rise + fall)
        out[f"launch_data_{name}_rise_ps"] = 1e12 * rise
        out[f"launch_data_{name}_fall_ps"] = 1e12 * fall
    for direction in ("rise", "fall"):
        out[f"launch_clock_{direction}_ps"] = 1e12 * steady_mean(clock[direction], f"forwarded-clock {direction}",
                                                                 period=CLOCKS_PER_BYTE)
    return out


def gate_edges(table, vdd):
    """The gated clock's rising edges, with each falling edge placed where a
    gate without duty error would put it: one input high time after the
    rise. Delays taken from these edges carry the gate's own duty error to
    the pads, as the model needs."""
    time = table["time"]
    half = vdd / 2
    rising_in = bits.crossings(time, table["clk"], half, True)
    falling_in = bits.crossings(time, table["clk"], half, False)
    edges = []
    for t_out in bits.crossings(time, table["gclk"], half, True):
        if rising_in.size == 0 or t_out <= rising_in[0]:
            continue
        before = rising_in[(rising_in < t_out) & (rising_in > t_out - 2 * UI)]
        if before.size == 0:
            raise FigureError(f"launch: gclk rise at {t_out:g} s follows no clk rise within a period")
        after = falling_in[falling_in > before[-1]]
        if after.size == 0:
            continue
        edges.append((t_out, "rise"))
        edges.append((t_out + after[0] - before[-1], "fall"))
    if not edges:
        raise FigureError("launch: the clock gate passes no edge")
    return edges


def launch_figures(folder, vdd):
    try:
        table = waveform.read_table(folder / "launch.dat", ["clk", "gclk", "dout", "pad_dq", "pad_ckp", "pad_ckn"])
    except MeasureError as error:
        raise FigureError(f"launch: {error}") from None
    return launch_delays(table, vdd, edges=gate_edges(table, vdd))


# WHOLE RUN
def write_figures(path, result):
    # The generated key comes first and shares the first line with the brace.
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{" + json.dumps(result, indent=2)[1:].lstrip() + "\n")


def collect(env, folder, origin):
    missing = [body for _, body in DECKS if not (ROOT / body).is_file()]
    if missing:
        raise FigureError(f"{', '.join(missing)} not found, so the block figures cannot be made")
    vdd = float(env["SIGNOFF_VDD"])
    logs, cpu = {}, {}
    # The decks are independent, so they run side by side and the bench waits
    # only for the longest, the clock units.
    jobs = figure_jobs(os.environ)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}
        for name, body in DECKS:
            if name == "clock_units":
                # Its four rate and range runs are independent, so each gets a deck of its own.
                pace = clock_pace(env.get("SIGNOFF_PROCESS"))
                for run in CLOCK_RUNS:
                    edits = [(CLOCK_LOOP, f"foreach run {run}"), (CLOCK_PACE_LINE, f".param pace={pace} ")]
                    running[f"{name}_{run}"] = pool.submit(run_deck, f"{name}_{run}", body, env, folder, edits)
            else:
                edits = DRIVER_EDITS if name == "driver" else []
                running[name] = pool.submit(run_deck, name, body, env, folder, edits)
        for name, job in running.items():
            logs[name], cpu[name] = job.result()
    # The deck's own measures (tdec, tpad, tout) print once per setting, so
    # only its echoed figures are read.
    logs["clock_units"] = "\n".join(line for run in CLOCK_RUNS for line in logs.pop(f"clock_units_{run}").splitlines()
                                    if CLOCK_FIGURE.match(line))

    figures = {name: parse_figures(text) for name, text in logs.items()}
    driver = driver_figures(figures["driver"], vdd)
    driver.update(launch_figures(folder, vdd))
    result = {
        "generated": f"by benches/model_figures.py ({origin}), do not edit",
        "corner": env["SIGNOFF_CORNER"],
        "vdd_v": vdd,
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "vddq_v": vdd,
        "driver": driver,
        "slicer": slicer_figures(figures["slicer"]),
        "ladder": ladder_figures(figures["ladder"], vdd),
        "clock": clock_figures(figures["clock_units"]),
    }
    return result, cpu


def run_under_signoff(corner, out):
    # Outside a bench the script runs itself as the one bench of a
    # configuration under build/, with every cell schematic in analog/.
    cells = sorted(path.stem for path in (ROOT / "analog").glob("*.spice"))
    folder = ROOT / "build" / "figures"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "figures.toml"
    target = pathlib.Path(out).resolve()
    command = (f"python3 benches/model_figures.py --out {target} "
               f"--origin 'make figures, signoff sim at {corner}'")
    config.write_text(
        f'include = "{LIMITS}"\nname = "figures"\n\n'
        f'[library]\ncells = {json.dumps(cells)}\nschematic = "analog/{{cell}}.spice"\n\n'
        f'[spice]\ninit = ["set num_threads=1"]\n\n'
        f'[[bench]]\nname = "figures"\ncommand = "{command}"\ncell = {json.dumps(cells)}\nminutes = 60\n')
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "figures", "--corner", corner,
                          "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    log = ROOT / "build" / "signoff" / "figures.sim.figures" / "spec" / "figures" / corner / "command.log"
    if log.is_file():
        sys.stdout.write(log.read_text())
    if run.returncode != 0 or not target.is_file() or target.stat().st_mtime < config.stat().st_mtime:
        print(f"model_figures: no figures written at {corner}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="JSON file of block figures")
    parser.add_argument("--corner", help="run under signoff sim at this corner")
    parser.add_argument("--origin", help="how the run was started, for the file's generated key")
    args = parser.parse_args()
    if args.corner:
        return run_under_signoff(args.corner, args.out)

    missing = [key for key in ENVIRONMENT if not os.environ.get(key)]
    if missing:
        print(f"model_figures: {', '.join(missing)} not set, run under signoff or give --corner", file=sys.stderr)
        return 2
    env = {key: os.environ[key] for key in ENVIRONMENT}
    if os.environ.get("SIGNOFF_PROCESS"):
        env["SIGNOFF_PROCESS"] = os.environ["SIGNOFF_PROCESS"]
    folder = pathlib.Path(env["SIGNOFF_DIR"]) / "figures"
    origin = args.origin or f"python3 benches/model_figures.py at {env['SIGNOFF_CORNER']}"

    try:
        result, cpu = collect(env, folder, origin)
    except (FigureError, OSError) as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    write_figures(out, result)
    for name, seconds in cpu.items():
        print(f"model_figures: {name} deck took {seconds:.1f} s of CPU")
    print(f"model_figures: {sum(cpu.values()):.1f} s of CPU at {env['SIGNOFF_CORNER']}, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
