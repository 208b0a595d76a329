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
    ("odt", "benches/odt.sp"),
    ("slicer", "benches/slicer.sp"),
    ("ladder", "benches/ladder.sp"),
    ("launch", "benches/launch.sp"),
    ("duty_units", "benches/duty_units.sp"),
    ("clock_units", "benches/clock_units.sp"),
    ("fwd_pair", "benches/fwd_pair.sp"),
]

# The unit decks take these from the head the script writes, so they must not
# set them themselves.
CLOCK_DECKS = ("duty_units", "clock_units")
CLOCK_PARAMETERS = ("pace", "tmax")
# The slowest pace fits ss, so an unknown process gets it. The line at ff
# takes 0.76 of its delay at tt, so ff's pace sits below tt's.
CLOCK_PACE = {"tt": 1.1, "ff": 0.85, "ss": 1.5}
# The line adds up its stages' truncation error, which grows with the square
# of the cap. At tt the code-0 figures read 7 to 11 ps longer than with a 4 ps
# cap, and a 12 ps cap adds 5 ps more for a tenth less CPU, so the cap stays
# at 10 ps.
CLOCK_STEP = "10p"
CODES = (0, 2, 4, 6)              # de-emphasis in dB of codes 0 to 3
EDGE_AGREEMENT_PS = 0.05          # code 3's edge printed twice, once per code and once alone
DRIVER_STATES = ("high", "rise", "fall", "held")
UI = 625e-12
LAUNCH_SETTLE = 8e-9              # s, start of the steady byte stream in benches/launch.sp
CLOCKS_PER_BYTE = 4               # the launch deck's byte pattern repeats every four clock periods
LAUNCH_SPREAD = 3e-12             # s, largest spread of one launch delay over the record
PAIR_SETTLE = 14e-9               # s, first rate-mux edge taken in benches/fwd_pair.sp
PAIR_SPREAD = 5e-12               # s, largest spread of the pair's phase at the rate mux
PAIR_EDGES = 6
SETTLE_WINDOW_NS = 100.0          # the ladder bench reads an unsettled run as its whole window
CLOCK_NAME = re.compile(r"^ins_(full|half)_r[01]_(base|dly[0-6]|duty[0-5])_(even|odd)_ps$")
FAILED_MEASURE = re.compile(r"\bmeas\b.*\bfailed")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# The slicer bench's own deck, cut before its resolution runs, gives each
# mismatch seed's offset. Its samples run under the kit's mismatch with
# .option seed set to the sample's number, counted from 1.
SLICER_DECK = "benches/slicer.sp"
SLICER_CUT = "* RESOLUTION AT 5 MV"
MISMATCH_OFF = re.compile(r"^\.param MC_MM_SWITCH=0\s*$", re.MULTILINE)
SEED_LINE = re.compile(r"^\.option seed=\d+\s*$", re.MULTILINE)


class FigureError(Exception):
    pass


# DECK RUNS
def deck_text(body_path, env, parameters=None):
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
    for name, value in (parameters or {}).items():
        # A second .param of the same name in the body would win silently
        if re.search(rf"^\.param\b.*\b{name}\s*=", "\n".join(lines), re.MULTILINE | re.IGNORECASE):
            raise FigureError(f"{body_path} sets {name} itself, so the script's value would not hold")
        head.append(f".param {name}={value}")
    return "\n".join(head + lines[1:]) + "\n"


def seeded_header(text, seed):
    """The corner's header with the kit's mismatch on and the given seed."""
    if len(MISMATCH_OFF.findall(text)) != 1 or len(SEED_LINE.findall(text)) != 1:
        raise FigureError("the header has no single MC_MM_SWITCH=0 and .option seed line to set a mismatch seed by")
    text = MISMATCH_OFF.sub(".param MC_MM_SWITCH=1", text)
    return SEED_LINE.sub(f".option seed={seed}", text)


def offset_deck_body():
    """The slicer deck up to its resolution runs, printing the offset."""
    lines = (ROOT / SLICER_DECK).read_text().splitlines()
    if lines.count(SLICER_CUT) != 1:
        raise FigureError(f"{SLICER_DECK} has no single '{SLICER_CUT}' line to end the offset search at")
    body = lines[:lines.index(SLICER_CUT)]
    body += ["let offset_raw_mv = 1e3*$offset", "print offset_raw_mv", "echo search_failed = $failed",
             ".endc", ".end"]
    return "\n".join(body) + "\n"


def run_offset_seed(seed, header_text, body, env, folder):
    """Raw offset in mV of the slicer bench's circuit under one mismatch seed,
    from the offset deck `body` and the corner's header text."""
    header = folder / f"header_seed{seed}.spice"
    header.write_text(seeded_header(header_text, seed))
    log, cpu = run_deck(f"slicer_seed{seed}", body, dict(env, SIGNOFF_HEADER=str(header)), folder)
    figures = parse_figures(log)
    if take(figures, f"slicer seed {seed}", "search_failed", 0, 1) != 0:
        raise FigureError(f"slicer seed {seed}: the offset lies outside the search range")
    return take(figures, f"slicer seed {seed}", "offset_raw_mv", -100, 100), cpu


def check_log(name, text):
    # A failed gmin step that a later source step recovers is only a warning.
    for line in text.splitlines():
        lowered = line.lower()
        if ("error" in lowered or "simulation interrupted" in lowered or "timestep too small" in lowered
                or FAILED_MEASURE.search(lowered)):
            raise FigureError(f"{name}: ngspice reported '{line.strip()}'")


def run_deck(name, body, env, folder, parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(ROOT / body, env, parameters)
    (folder / f"{name}.sp").write_text(text)
    # skywaterpdk halves the kit's subcircuit expansion, which grows with the
    # square of the device count, and leaves every result as it was.
    # wait4 gives this deck's own CPU while the others run beside it.
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-D", "skywaterpdk", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise FigureError(f"{name}: ngspice exited with {process.returncode}, see {folder / (name + '.log')}")
    check_log(name, log)
    return log, cpu


def usable_cores():
    return len(os.sched_getaffinity(0))


def figure_jobs(environ, cores=None):
    """Decks run side by side, one a usable core, or fewer where
    ULLDQ_FIGURE_JOBS says so."""
    cores = usable_cores() if cores is None else cores
    word = environ.get("ULLDQ_FIGURE_JOBS")
    if word is None:
        return cores
    try:
        jobs = int(word)
    except ValueError:
        raise FigureError(f"ULLDQ_FIGURE_JOBS reads '{word}', not a count") from None
    if jobs < 1:
        raise FigureError(f"ULLDQ_FIGURE_JOBS reads {jobs}, fewer than one deck at a time")
    return min(jobs, cores)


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
    out.update(code_edges(figures))
    out.update(driver_ends(figures))
    return out


def code_edges(figures):
    """Rise and fall of each de-emphasis code, code 3's agreeing with the
    edges printed alone."""
    out = {f"{edge}_by_code_ps": [take(figures, "driver", f"{edge}_{db}_ps", 1, 500) for db in CODES]
           for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        if abs(out[f"{edge}_by_code_ps"][3] - figures[f"{edge}_ps"]) > EDGE_AGREEMENT_PS:
            raise FigureError(f"driver: {edge}_{CODES[3]}_ps reads {out[f'{edge}_by_code_ps'][3]:g}, "
                              f"not {edge}_ps = {figures[f'{edge}_ps']:g}")
    return out


def driver_ends(figures):
    """Pull-up and pull-down secants of each driver state at every code. The
    side that is off reads as its leakage, and the side that drives must be
    the stronger one by far."""
    out = {}
    for state in DRIVER_STATES:
        for side in ("pullup", "pulldown"):
            out[f"{side}_{state}_ohm"] = [take(figures, "driver", f"{side}_{state}_{db}_ohm", 1.0, 1e13)
                                          for db in CODES]
        for code in range(4):
            up, down = out[f"pullup_{state}_ohm"][code], out[f"pulldown_{state}_ohm"][code]
            driving, off = (up, down) if state in ("high", "rise") else (down, up)
            if not (driving < 1000 and off > 100 * driving):
                raise FigureError(f"driver: the {state} state of code {code} reads {up:g} ohm up and "
                                  f"{down:g} ohm down, so its driving side is not the stronger")
    # The probes' pad capacitance, less the bench's 200 fF, at a held 1 and a held 0
    high = take(figures, "driver", "c_pad_high_ff", 0, 2000)
    low = take(figures, "driver", "c_pad_low_ff", 0, 2000)
    out["pad_cap_ff"] = 0.5 * (high + low)
    return out


def odt_figures(figures):
    return {"r_ohm": take(figures, "odt", "r_odt_ohm", 10, 200),
            "pad_cap_ff": take(figures, "odt", "c_pad_ff", 0, 2000)}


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
    out = dict(figures)
    for name in out:
        if not CLOCK_NAME.match(name):
            raise FigureError(f"clock units: unexpected figure {name}")
    for rate in ("full", "half"):
        wanted = [f"ins_{rate}_r{r}_{unit}_{s}_ps" for r in (0, 1) for s in ("even", "odd")
                  for unit in ["base"] + [f"dly{b}" for b in range(7)] + [f"duty{b}" for b in range(6)]]
        present = [name for name in wanted if name in out]
        if rate == "half" and not present:
            continue
        missing = [name for name in wanted if name not in out]
        if missing:
            raise FigureError(f"clock units: {len(missing)} figures missing, first {missing[0]}")
    for name, value in out.items():
        if not 0 < value < 20000:
            raise FigureError(f"clock units: {name} = {value:g} ps is out of range")
    return dict(sorted(out.items()))


# CLOCK UNITS
DUTY_SETTINGS = ("base", "duty5", "duty0", "duty1", "duty2", "duty3", "duty4", "half")
LINE_SETTINGS = ("base", "dly0", "dly1", "dly2", "dly3", "dly4", "dly5", "dly6", "range0")
SETTLE = 100e-12                  # s, code buffers switch the loads within this after a change
EXIT_MARGIN = 20e-12              # s, a measured edge leaves the block this long before the next change


def setting_starts(table, count, deck):
    """Start of each setting, where the marker steps from k to k + 1."""
    starts = []
    for k in range(count):
        found = bits.crossings(table["time"], table["mark"], k + 0.5, True)
        if found.size != 1:
            raise FigureError(f"{deck}: the marker crosses {k + 0.5} {found.size} times")
        starts.append(float(found[0]))
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise FigureError(f"{deck}: settings are out of order")
    return starts + [float(table["time"][-1])]


def node_edges(table, name, level):
    return (bits.crossings(table["time"], table[name], level, True),
            bits.crossings(table["time"], table[name], level, False))


def first_after(times, moment):
    later = times[times > moment]
    return float(later[0]) if later.size else None


def last_before(times, moment):
    earlier = times[times < moment]
    return float(earlier[-1]) if earlier.size else None


def counted(inputs, outputs, index, deck, what):
    """Output edge `index` of a block whose nodes start at rest, so its
    output edges follow its input edges one for one."""
    if outputs.size == 0 or inputs.size == 0 or outputs[0] <= inputs[0]:
        raise FigureError(f"{deck}: {what} does not start after its input")
    if index >= outputs.size:
        raise FigureError(f"{deck}: {what} edge {index} never arrives")
    return float(outputs[index])


def duty_delays(table, vdd):
    """Pad-to-ckw delays of the edges measured in each setting of the duty
    deck, and pad-to-ckl delays of both slicers' edges at code 0 at each
    rate. The measured edge is the first to enter duty_adjust after the
    change whose opposite edge before it entered after the change too."""
    deck = "duty_units"
    starts = setting_starts(table, len(DUTY_SETTINGS), deck)
    half = vdd / 2
    pad = table["ckp_rx"] - table["ckn_rx"]
    pad_rise = bits.crossings(table["time"], pad, 0.0, True)
    pad_fall = bits.crossings(table["time"], pad, 0.0, False)
    ckr_rise, ckr_fall = node_edges(table, "ckr", half)
    ckw_rise, ckw_fall = node_edges(table, "ckw", half)
    ckh_rise, ckh_fall = node_edges(table, "ckh", half)
    ckl_rise, ckl_fall = node_edges(table, "ckl", half)

    out = {}
    for k, name in enumerate(DUTY_SETTINGS[:-1]):
        begin, end = starts[k] + SETTLE, starts[k + 1] - EXIT_MARGIN
        for direction, own, opposite, pads, outputs in (("rise", ckr_rise, ckr_fall, pad_rise, ckw_rise),
                                                        ("fall", ckr_fall, ckr_rise, pad_fall, ckw_fall)):
            before = first_after(opposite, begin)
            entry = None if before is None else first_after(own, before)
            if entry is None:
                raise FigureError(f"{deck}: no {direction} edge enters duty_adjust in setting {name}")
            index = int(np.count_nonzero(own < entry))
            exit_time = counted(own, outputs, index, deck, f"ckw {direction}")
            if exit_time > end:
                raise FigureError(f"{deck}: the {direction} edge of setting {name} was still in duty_adjust "
                                  "when the next setting began, so pace must grow")
            counted(pads, own, index, deck, f"ckr {direction}")
            out[(name, direction)] = exit_time - float(pads[index])
            if name == "base":
                mux = first_after(ckl_rise if direction == "rise" else ckl_fall, exit_time)
                if mux is None or mux > end:
                    raise FigureError(f"{deck}: ckl does not follow ckw in setting base")
                out[("full", "even" if direction == "rise" else "odd")] = mux - float(pads[index])

    # At 0.8 Gb/s div2 toggles on ckw's rising edges, and ckh's rising and
    # falling edges clock the even and the odd slicer.
    begin, end = starts[-2] + SETTLE, starts[-1]
    for slicer, divided, outputs in (("even", ckh_rise, ckl_rise), ("odd", ckh_fall, ckl_fall)):
        mux = first_after(outputs, begin + 2 * UI)
        divider = None if mux is None else last_before(divided, mux)
        source = None if divider is None else last_before(ckw_rise, divider)
        if source is None or mux > end:
            raise FigureError(f"{deck}: no {slicer} edge through div2 at 0.8 Gb/s")
        index = int(np.count_nonzero(ckw_rise < source))
        out[("half", slicer)] = mux - float(pad_rise[index]) if index < pad_rise.size else None
        if out[("half", slicer)] is None or not 0 < out[("half", slicer)] < 10e-9:
            raise FigureError(f"{deck}: the {slicer} edge at 0.8 Gb/s follows no pad edge")
    return out


def line_delays(table, vdd):
    """Delays from ckl through the line in each setting of the line deck: to
    the slicer clocks (cke follows a rising, cko a falling ckl edge) and to
    node a, the end of the line's first half. Each setting sends, after its
    change, a falling edge F0, then R1 and F1 after 625 ps each, then R2 and
    F2 after 1.25 ns each, and the next setting's first edge R0 just before
    it begins, so each node carries three edges of each polarity within the
    setting: R0, R1, R2 and F0, F1, F2."""
    deck = "clock_units"
    starts = setting_starts(table, len(LINE_SETTINGS), deck)
    half = vdd / 2
    ckl_rise, ckl_fall = node_edges(table, "ckl", half)
    a_rise, a_fall = node_edges(table, "half_line", half)
    cke_rise = bits.crossings(table["time"], table["cke"], half, True)
    cko_rise = bits.crossings(table["time"], table["cko"], half, True)

    out = {}
    for k, name in enumerate(LINE_SETTINGS):
        begin, end = starts[k], starts[k + 1]
        window = lambda times: times[(times > begin) & (times < end)]
        rises, falls = window(ckl_rise), window(ckl_fall)
        if rises.size < 2 or falls.size != 3 or falls[0] < begin + SETTLE:
            raise FigureError(f"{deck}: setting {name} drives {rises.size} rising and {falls.size} falling "
                              "edges into the line, or drives them before the code settled")
        inputs = {"R1": rises[0], "R2": rises[1], "F1": falls[1], "F2": falls[2]}
        for node, rise, fall in (("slicer", cke_rise, cko_rise), ("half_line", a_rise, a_fall)):
            seen_rise, seen_fall = window(rise), window(fall)
            if seen_rise.size != 3 or seen_fall.size != 3:
                raise FigureError(f"{deck}: {node} shows {seen_rise.size} rising and {seen_fall.size} falling "
                                  f"edges in setting {name}, so an edge was lost or pace must grow")
            for edge, seen in (("R1", seen_rise[1]), ("R2", seen_rise[2]), ("F1", seen_fall[1]),
                               ("F2", seen_fall[2])):
                delay = seen - inputs[edge]
                if not 0 < delay < end - begin:
                    raise FigureError(f"{deck}: {node} edge {edge} of setting {name} reads {delay:g} s")
                out[(name, node, edge)] = delay
    return out


# Edge through the line and delay to the rate mux for each rate and slicer
SLICER_EDGES = {("full", "even"): "R1", ("full", "odd"): "F1", ("half", "even"): "R2", ("half", "odd"): "F2"}


def compose_clock(duty, line):
    """ins_ figures in ps, from pad to each slicer clock: the code-0 delay
    to ckl plus the code-0 delay from ckl, and for each code bit that
    delay plus the bit's own step in its deck. duty_adjust moves only the
    falling edge, so at 1.6 Gb/s the odd slicer takes the falling step and
    the even slicer the rising one, and at 0.8 Gb/s both take the rising
    step through div2."""
    out = {}
    for (rate, slicer), edge in SLICER_EDGES.items():
        for range_ in (0, 1):
            head = f"ins_{rate}_r{range_}"
            tail = f"_{slicer}_ps"
            code0 = line[("range0" if range_ == 0 else "base", "slicer", edge)]
            base = duty[(rate, slicer)] + code0
            out[head + "_base" + tail] = 1e12 * base
            node = "half_line" if range_ == 0 else "slicer"
            for bit in range(7):
                step = line[(f"dly{bit}", node, edge)] - line[("base", node, edge)]
                out[head + f"_dly{bit}" + tail] = 1e12 * (base + step)
            direction = "fall" if (rate, slicer) == ("full", "odd") else "rise"
            for bit in range(6):
                step = duty[(f"duty{bit}", direction)] - duty[("base", direction)]
                out[head + f"_duty{bit}" + tail] = 1e12 * (base + step)
    return out


def clock_units_figures(folder, vdd):
    try:
        duty = waveform.read_table(folder / "duty_units.dat", ["mark", "ckp_rx", "ckn_rx", "ckr", "ckw", "ckh", "ckl"])
        line = waveform.read_table(folder / "clock_units.dat", ["mark", "ckl", "half_line", "cke", "cko"])
    except MeasureError as error:
        raise FigureError(f"clock units: {error}") from None
    delays = duty_delays(duty, vdd)
    out = clock_figures(compose_clock(delays, line_delays(line, vdd)))
    for slicer in ("even", "odd"):
        value = 1e12 * delays[("full", slicer)]
        if not 0 < value < 20000:
            raise FigureError(f"duty units: the {slicer} edge reaches the rate mux after {value:g} ps")
        out[f"mux_full_{slicer}_ps"] = value
    return out


# FORWARDED PAIR
def pair_phases(table, vdd, settle=PAIR_SETTLE):
    """Where the rate mux output (ckl) lands behind the whole forwarded pair
    within one clock period, as the mean of its rising edge after a gclk
    rise (even slicer) and its next falling edge after a gclk fall (odd
    slicer). Counted modulo the period, because the pair starts parked and
    clk_rx then gives edges of its own, so ckl's edges cannot be counted back
    to gclk's. The clock-units figures give the whole periods. The mean is
    taken because the route's slow skin branches still move the pair's duty
    at the end of the record at tt, while the mean holds within a few ps."""
    time = table["time"]
    period = 2 * UI
    edges = gate_edges(table, vdd)
    phases = {}
    for direction in ("rise", "fall"):
        sources = np.array([t for t, kind in edges if kind == direction])
        arrivals = bits.crossings(time, table["ckl"], vdd / 2, direction == "rise")
        arrivals = arrivals[arrivals >= settle]
        found = []
        for arrival in arrivals:
            before = sources[sources < arrival]
            if before.size == 0 or arrival - before[-1] > period:
                raise FigureError(f"fwd_pair: ckl edge at {arrival:g} s follows no gclk {direction} within a period")
            found.append((arrival, arrival - before[-1]))
        phases[direction] = found
    means = []
    for arrival, even in phases["rise"]:
        later = [phase for t, phase in phases["fall"] if t > arrival]
        if later:
            means.append(even + 0.5 * ((later[0] - even + UI) % period - UI))
    if len(means) < PAIR_EDGES:
        raise FigureError(f"fwd_pair: {len(means)} pairs of ckl edges from {settle * 1e9:g} ns, fewer than {PAIR_EDGES}")
    angle = 2 * np.pi * np.array(means) / period
    mean = (math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) % (2 * np.pi)) * period / (2 * np.pi)
    spread = (np.array(means) - mean + UI) % period - UI
    if spread.max() - spread.min() > PAIR_SPREAD:
        raise FigureError(f"fwd_pair: the mean phase spreads over {1e12 * (spread.max() - spread.min()):.1f} ps, "
                          "the pair is not steady")
    return {"pair_mux_phase_full_ps": 1e12 * mean}


def pair_figures(folder, vdd):
    try:
        table = waveform.read_table(folder / "fwd_pair.dat", ["clk", "gclk", "ckl"])
    except MeasureError as error:
        raise FigureError(f"fwd_pair: {error}") from None
    return pair_phases(table, vdd)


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

    # Named by the gclk edge that sends the bit, never by the bit's index:
    # the final mux sends d1, d3, d5 and d7 after a rise.
    out = {}
    for phase in ("rise", "fall"):
        rise = steady_mean(data[(phase, "rise")], f"rising data edge after a gclk {phase}")
        fall = steady_mean(data[(phase, "fall")], f"falling data edge after a gclk {phase}")
        head = f"launch_full_after_{phase}"
        out[f"{head}_ps"] = 0.5e12 * (rise + fall)
        out[f"{head}_rise_ps"] = 1e12 * rise
        out[f"{head}_fall_ps"] = 1e12 * fall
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


def pad_phase(table, vdd, settle=LAUNCH_SETTLE):
    """Where the data pad's crossings fall on the UI grid of the clock at
    the gate's input, counted from its first rising crossing: a circular
    mean, since the grid wraps. The lane places its crosstalk sources on
    this grid, as neighbouring slices on the same clock would switch."""
    time = table["time"]
    start = bits.crossings(time, table["clk"], vdd / 2, True)
    if start.size == 0:
        raise FigureError("launch: clk does not rise")
    pad = table["pad_dq"]
    steady = time >= settle
    mid = 0.5 * (pad[steady].max() + pad[steady].min())
    crossings = np.concatenate([bits.crossings(time, pad, mid, rising) for rising in (True, False)])
    crossings = crossings[crossings >= settle]
    if crossings.size < 4:
        raise FigureError("launch: the data pad has too few steady crossings for its phase")
    angle = 2 * np.pi * (crossings - start[0]) / UI
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return {"launch_pad_phase_ps": 1e12 * (mean % (2 * np.pi)) * UI / (2 * np.pi)}


def launch_figures(folder, vdd):
    try:
        table = waveform.read_table(folder / "launch.dat", ["clk", "gclk", "dout", "pad_dq", "pad_ckp", "pad_ckn"])
    except MeasureError as error:
        raise FigureError(f"launch: {error}") from None
    out = launch_delays(table, vdd, edges=gate_edges(table, vdd))
    out.update(pad_phase(table, vdd))
    return out


# WHOLE RUN
def write_figures(path, result):
    # The generated key comes first and shares the first line with the brace.
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{" + json.dumps(result, indent=2)[1:].lstrip() + "\n")


def collect(env, folder, origin, seeds=0):
    missing = [body for _, body in DECKS if not (ROOT / body).is_file()]
    if missing:
        raise FigureError(f"{', '.join(missing)} not found, so the block figures cannot be made")
    vdd = float(env["SIGNOFF_VDD"])
    logs, cpu = {}, {}
    unit_parameters = {"pace": clock_pace(env.get("SIGNOFF_PROCESS")), "tmax": CLOCK_STEP}
    # The decks are independent, so they run side by side, longest first.
    jobs = figure_jobs(os.environ)
    order = sorted(DECKS, key=lambda deck: deck[0] != "clock_units")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {}
        for name, body in order:
            parameters = unit_parameters if name in CLOCK_DECKS else None
            running[name] = pool.submit(run_deck, name, body, env, folder, parameters)
        seeded = []
        if seeds:
            seed_folder = folder / "seeds"
            seed_folder.mkdir(parents=True, exist_ok=True)
            body = seed_folder / "slicer_offset.body"
            body.write_text(offset_deck_body())
            header_text = pathlib.Path(env["SIGNOFF_HEADER"]).read_text()
            seeded = [pool.submit(run_offset_seed, seed, header_text, body, env, seed_folder)
                      for seed in range(1, seeds + 1)]
        for name, job in running.items():
            logs[name], cpu[name] = job.result()
        seed_offsets = []
        for seed, job in enumerate(seeded, start=1):
            offset, cpu[f"slicer_seed{seed}"] = job.result()
            seed_offsets.append(offset)
    for name in CLOCK_DECKS + ("fwd_pair",):
        logs.pop(name)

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
        "odt": odt_figures(figures["odt"]),
        "slicer": dict(slicer_figures(figures["slicer"]), **({"seed_offsets_mv": seed_offsets} if seeds else {})),
        "ladder": ladder_figures(figures["ladder"], vdd),
        "clock": dict(clock_units_figures(folder, vdd), **pair_figures(folder, vdd)),
    }
    return result, cpu


def run_under_signoff(corner, out, seeds=0, runs=None):
    # Outside a bench the script runs itself as the one bench of a
    # configuration under build/, with every cell schematic in analog/.
    cells = sorted(path.stem for path in (ROOT / "analog").glob("*.spice"))
    folder = ROOT / "build" / "figures"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / f"figures_{corner}.toml"
    target = pathlib.Path(out).resolve()
    command = (f"python3 benches/model_figures.py --out {target} --seeds {seeds} "
               f"--origin 'make figures, signoff sim at {corner}'")
    config.write_text(
        f'include = "{LIMITS}"\nname = "figures"\n\n'
        f'[library]\ncells = {json.dumps(cells)}\nschematic = "analog/{{cell}}.spice"\n\n'
        f'[spice]\ninit = ["set num_threads=1"]\n\n'
        f'[[bench]]\nname = "figures"\ncommand = "{command}"\ncell = {json.dumps(cells)}\nminutes = 60\n')
    # Each corner gets its own run folder, so corners can run side by side
    runs = (pathlib.Path(runs).resolve() if runs else ROOT / "build" / "signoff") / f"figures_{corner}"
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "figures", "--corner", corner,
                          "--samples", "0", "--out", str(runs)], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    log = runs / "spec" / "figures" / corner / "command.log"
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
    parser.add_argument("--seeds", type=int, default=0, help="also the slicer offset of mismatch seeds 1 to N")
    parser.add_argument("--runs", help="with --corner, the folder for the decks' runs (default build/signoff)")
    args = parser.parse_args()
    if args.corner:
        return run_under_signoff(args.corner, args.out, args.seeds, args.runs)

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
        result, cpu = collect(env, folder, origin, args.seeds)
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
