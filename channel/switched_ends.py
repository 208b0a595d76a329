#!/usr/bin/env python3
import argparse
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanemeas.prbs import prbs7  # noqa: E402

STATES = ("high", "rise", "fall", "held")
UI = 625e-12
LEAD = 2e-9          # s, parked high before the first bit
STEP = 5e-12         # s, grid of both waveforms
BITS = 135           # PRBS7 and 8 more, so that every history meets the sampling phase


class EndsError(Exception):
    pass


# DRIVER ENDS
def read_ends(path):
    """Conductances of every state at each code, the edge ramps and the
    pads, from a block figures file."""
    try:
        figures = json.loads(pathlib.Path(path).read_text())
        driver, odt = figures["driver"], figures["odt"]
        ends = []
        for code in range(4):
            ends.append({state: (1.0 / driver[f"pullup_{state}_ohm"][code], 1.0 / driver[f"pulldown_{state}_ohm"][code])
                         for state in STATES})
        out = {
            "vddq": float(figures["vddq_v"]),
            "ends": ends,
            # The model's linear source ramp lasts the 20 to 80 % time over 0.6
            "rise": [edge * 1e-12 / 0.6 for edge in code_edges(driver, "rise")],
            "fall": [edge * 1e-12 / 0.6 for edge in code_edges(driver, "fall")],
            "driver_cap": driver["pad_cap_ff"] * 1e-15,
            "odt": float(odt["r_ohm"]),
            "odt_cap": odt["pad_cap_ff"] * 1e-15,
        }
    except (OSError, ValueError, KeyError, IndexError, TypeError, ZeroDivisionError) as error:
        raise EndsError(f"{path}: no driver ends ({error!r})") from None
    for code in range(4):
        for state, (up, down) in out["ends"][code].items():
            if not (math.isfinite(up) and math.isfinite(down) and up > 0 and down > 0):
                raise EndsError(f"{path}: code {code} {state} has a conductance that is not positive")
    return out


def code_edges(driver, edge):
    """Each code's 20 to 80 % time. A figures file without them gives code
    3's edge at every code, as the model reads it."""
    if f"{edge}_by_code_ps" not in driver:
        return [driver[f"{edge}_ps"]] * 4
    edges = [float(value) for value in driver[f"{edge}_by_code_ps"]]
    if len(edges) != 4:
        raise ValueError(f"{edge}_by_code_ps holds {len(edges)} codes")
    return edges


def state_of(bit, previous):
    if bit:
        return "high" if previous else "rise"
    return "fall" if previous else "held"


def conductance_steps(bits, ends, rise, fall, lead=LEAD, ui=UI):
    """Pull-up and pull-down conductance as PWL points. Each bit's legs ramp
    linearly from the old state's conductance, starting on the UI grid; the
    ramp takes the rise time where the pad goes up and the fall time where it
    goes down."""
    up, down = [(0.0, ends["high"][0])], [(0.0, ends["high"][1])]
    previous, state = 1, "high"
    for n, bit in enumerate(bits):
        next_state = state_of(int(bit), previous)
        previous = int(bit)
        if ends[next_state] == ends[state]:
            continue
        # A 1 lifts the pad, and so does a held 0 after the first 0
        rising = next_state in ("high", "rise") or (state == "fall" and next_state == "held")
        start = lead + n * ui
        end = start + (rise if rising else fall)
        for points, side in ((up, 0), (down, 1)):
            points.append((start, ends[state][side]))
            points.append((end, ends[next_state][side]))
        state = next_state
    return up, down


def pwl(points):
    return " ".join(f"{t:.6e} {value:.9e}" for t, value in points)


def deck(figures, bits, netlist, header=None, waves="switched_ends.txt", step=STEP):
    lines = ["switched driver ends on the route, every de-emphasis code"]
    if header:
        lines.append(f".include {header}")
    lines += [f".include {netlist}", f".include {ROOT / 'channel' / 'route.spice'}", "",
              f"vq vq 0 {figures['vddq']}"]
    for code in range(4):
        up, down = conductance_steps(bits, figures["ends"][code], figures["rise"][code], figures["fall"][code])
        lines += [
            "",
            f"* CODE {code}",
            "* The legs are conductances held on control nodes, as siemens in volts.",
            f"vgup{code} gup{code} 0 pwl({pwl(up)})",
            f"vgdn{code} gdn{code} 0 pwl({pwl(down)})",
            f"bup{code} vq near{code} i = v(gup{code}) * (v(vq) - v(near{code}))",
            f"bdn{code} near{code} 0 i = v(gdn{code}) * v(near{code})",
            f"cdie{code} near{code} 0 {figures['driver_cap']:.6e}",
            f"xline{code} near{code} far{code} 0 route",
            f"rodt{code} far{code} vq {figures['odt']:.6f}",
            f"codt{code} far{code} 0 {figures['odt_cap']:.6e}",
        ]
    stop = LEAD + len(bits) * UI + 2e-9
    far = " ".join(f"v(far{code})" for code in range(4))
    lines += ["", ".control", "set num_threads=1", f"tran 1p {stop:.6e} 0 {step:.3e}",
              f"linearize {far}", f"wrdata {waves} {far}", ".endc", ".end", ""]
    return "\n".join(lines)


# COMPARISON
def read_waves(path, columns):
    """wrdata rows: a time and a value for each wave."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EndsError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 100:
        raise EndsError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {2 * columns} columns")
    if not np.all(np.isfinite(table)):
        raise EndsError(f"{path}: a value is not finite")
    return table[:, 0], [table[:, 2 * k + 1] for k in range(columns)]


def read_model(path):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise EndsError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise EndsError(f"{path}: not a model waveform")
    return table[:, 0], table[:, 1]


def sampling_phase(time, wave, bits, lead=LEAD, ui=UI, points=64, latest=4e-9):
    """Time after each bit's edge, the route's delay included, at which the
    wave's eye is most open: the lowest 1 less the highest 0."""
    bits = np.asarray(bits, dtype=int)
    if bits.min() == bits.max():
        raise EndsError("the bits hold no 0 or no 1, so there is no eye")
    starts = lead + np.arange(len(bits)) * ui
    best, best_phase = -math.inf, None
    for delay in np.arange(0, latest, ui / points):
        inside = starts + delay <= time[-1]
        sent = bits[inside]
        if inside.sum() < len(bits) // 2 or sent.min() == sent.max():
            continue
        seen = np.interp(starts[inside] + delay, time, wave)
        opening = seen[sent == 1].min() - seen[sent == 0].max()
        if opening > best:
            best, best_phase = opening, delay
    if best_phase is None:
        raise EndsError("the waveform ends before the eye")
    return best_phase, best


def worst_difference(time, model, spice, bits, phase, lead=LEAD, ui=UI):
    """Largest difference of the two waves at the sampling phase over every bit."""
    samples = lead + np.arange(len(bits)) * ui + phase
    inside = samples <= min(time[-1], spice[0][-1])
    if inside.sum() < len(bits) // 2:
        raise EndsError("the waveforms end before half of the bits")
    ours = np.interp(samples[inside], time, model)
    theirs = np.interp(samples[inside], spice[0], spice[1])
    return float(np.max(np.abs(ours - theirs)))


# RUN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", required=True)
    parser.add_argument("--elements", required=True)
    parser.add_argument("--model", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--header")
    parser.add_argument("--work", required=True)
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    try:
        figures = read_ends(args.figures)
        bits = [int(b) for b in prbs7(BITS)]
        deck_path = work / "switched_ends.sp"
        waves = work / "switched_ends.txt"
        if waves.exists() and not os.environ.get("SWITCHED_ENDS_REUSE"):
            waves.unlink()
        deck_path.write_text(deck(figures, bits, args.netlist, args.header, waves=str(waves)))
        if not (waves.exists() and os.environ.get("SWITCHED_ENDS_REUSE")):
            with open(work / "switched_ends.log", "w") as log:
                run = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT)
            text = (work / "switched_ends.log").read_text()
            if run.returncode != 0 or "error" in text.lower():
                raise EndsError(f"ngspice failed, see {work / 'switched_ends.log'}")
        spice_time, spice = read_waves(waves, 4)

        for code in range(4):
            out = work / f"switched_ends_model_{code}.txt"
            run = subprocess.run([args.model, "ends", "--figures", args.figures, "--route", args.elements,
                                  "--code", str(code), "--bits", "".join(map(str, bits)), "--lead", str(LEAD),
                                  "--ui", str(UI), "--dt", str(STEP), "--out", str(out)],
                                 capture_output=True, text=True)
            if run.returncode != 0:
                raise EndsError(f"model ends run failed: {run.stderr.strip()}")
            time, model = read_model(out)
            phase, opening = sampling_phase(time, model, bits)
            error = worst_difference(time, model, (spice_time, spice[code]), bits, phase)
            print(f"# code {code}: sampling {phase * 1e12:.1f} ps after the edge, model eye {opening * 1e3:.1f} mV")
            print(f"switched_end_error_mv = {error * 1e3:.3f}")
    except EndsError as error:
        print(f"switched_ends: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
