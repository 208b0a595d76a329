#!/usr/bin/env python3

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lanemeas import MeasureError, stress, waveform  # noqa: E402
from lanemeas.prbs import prbs7  # noqa: E402

UI = 625e-12
EDGE = 50e-12
START = 2e-9
ZEROS = 32                  # 20 ns of 0s
ONES = 16                   # 10 ns of 1s
PRBS_BITS = 127
VICTIM_SEED = 0x7F
NEIGHBOUR_SEEDS = (0x15, 0x5A)
SETTLE = 1e-9
CODES = {0: (0, 0), 3: (1, 1)}
NODES = ("gn", "gp")


def pattern():
    """Victim bits: 1s, a run of 0s, a run of 1s, then PRBS7. Neighbours stay high through
    the runs and switch on their own PRBS7 from the first PRBS bit."""
    victim = [1] * 2 + [0] * ZEROS + [1] * ONES + [int(b) for b in prbs7(PRBS_BITS, VICTIM_SEED)]
    quiet = 2 + ZEROS + ONES
    neighbours = [[1] * quiet + [int(b) for b in prbs7(PRBS_BITS, seed)] for seed in NEIGHBOUR_SEEDS]
    return victim, neighbours, quiet


def pwl(name, node, bits, vdd, start, invert=False):
    level = (0.0 if bits[0] else vdd) if invert else (vdd if bits[0] else 0.0)
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        target = (0.0 if bit else vdd) if invert else (vdd if bit else 0.0)
        if target != level:
            t = start + index * UI
            points += [(t, level), (t + EDGE, target)]
            level = target
    return f"{name} {node} 0 pwl(" + " ".join(f"{t * 1e12:.1f}p {v:.4g}" for t, v in points) + ")"


def route_storage(path=ROOT / "channel" / "route.spice", top="route_dq", prefix="Xv"):
    """Internal inductance of the victim's skin cells at low frequency, the line's own
    inductance and the longest skin time constant, read from the route netlist."""
    text = path.read_text()
    bodies = {m.group(1): m.group(2) for m in re.finditer(r"^\.subckt (\S+)(.*?)^\.ends", text, re.M | re.S)}
    if top not in bodies:
        raise MeasureError(f"{path.name} has no subckt {top}")
    internal = external = tau = 0.0
    for line in bodies[top].splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith(prefix):
            cells = {}
            for cell in bodies[fields[-1]].splitlines():
                parts = cell.split()
                if parts and parts[0].startswith(("Lskin", "Rskin")):
                    cells.setdefault(parts[0][5:], {})[parts[0][0]] = float(parts[3])
            internal += sum(c["L"] for c in cells.values())
            tau = max([tau] + [c["L"] / c["R"] for c in cells.values()])
        elif fields[0].startswith("L" + prefix[1:]):
            external += float(fields[3])
    if internal <= 0 or external <= 0:
        raise MeasureError(f"{path.name}: no skin cells or series inductors in {top}")
    return internal, external, tau


def build_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    victim, neighbours, quiet = pattern()
    stop = START + len(victim) * UI + 2e-9
    prefixes = {code: f"x{code}" for code in CODES}
    saved = []
    lines = [f"tx_driver into route_dq and odt, pad above vddq, at {env.get('SIGNOFF_CORNER', 'unknown')}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'channel' / 'route.spice'}",
             f"vvdd vdd 0 {vdd}", f"vvddq vddq 0 {vdd}", f"vhi hi 0 {vdd}"]

    # pre-driver outputs: the bench sources are inverted by a final-mux-sized inverter
    lines.append(pwl("vsd", "sd", victim, vdd, START, invert=True))
    lines.append(pwl("vsp", "sp", [1] + victim[:-1], vdd, START, invert=True))
    for net, source in (("d", "sd"), ("p", "sp")):
        lines.append(f"Xb{net}p {net} {source} vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 "
                     "ad=4.64 as=4.64 pd=32.58 ps=32.58")
        lines.append(f"Xb{net}n {net} {source} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 "
                     "ad=2.32 as=2.32 pd=16.58 ps=16.58")

    for code, (de1, de0) in CODES.items():
        x = prefixes[code]
        levels = {0: "0", 1: "hi"}
        lines += [
            f"{x} d p {levels[de1]} {levels[de0]} hi pad{code} vdd vddq 0 tx_driver",
            f"xroute{code} pad{code} far{code} n1near{code} n1far{code} n2near{code} n2far{code} 0 route_dq",
            f"xodt{code} far{code} hi vdd vddq 0 odt",
        ]
        for index, bits in enumerate(neighbours, start=1):
            lines += [pwl(f"vn{index}_{code}", f"n{index}src{code}", bits, vdd, START),
                      f"rn{index}_{code} n{index}src{code} n{index}near{code} 40",
                      f"rt{index}_{code} n{index}far{code} vddq 40"]
        saved += stress.vectors(prefix=x, pad=f"v(pad{code})")
        saved += [f"v({x}.{node})" for node in NODES]
    saved += ["v(d)"]

    lines += [
        ".options klu",
        ".save " + " ".join(saved),
        f".tran 1p {stop:.4g} 0 10p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "wrdata driver_stress.dat " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved, quiet


def edge_times(time, wave, level, rising):
    above = wave > level
    index = [i for i in range(1, len(wave)) if above[i] != above[i - 1] and above[i] == rising]
    out = []
    for i in index:
        t0, t1, v0, v1 = time[i - 1], time[i], wave[i - 1], wave[i]
        out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def skew(table, x, vdd, rising):
    """Mean time of gp's edges after gn's, same direction, in ps."""
    gn = edge_times(table["time"], table[f"v({x}.gn)"], vdd / 2, rising)
    gp = edge_times(table["time"], table[f"v({x}.gp)"], vdd / 2, rising)
    if not gn or len(gn) != len(gp):
        raise MeasureError(f"{x}: {len(gn)} gn edges against {len(gp)} gp edges")
    return 1e12 * sum(b - a for a, b in zip(gn, gp)) / len(gn)


def main():
    env = dict(os.environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if key not in env:
            print(f"driver_stress: {key} is not set", file=sys.stderr)
            return 2
    workdir = pathlib.Path(env.get("SIGNOFF_DIR") or ROOT / "build" / "driver_stress")
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    deck, saved, quiet = build_deck(env)
    (workdir / "driver_stress.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "driver_stress.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "driver_stress.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"driver_stress: ngspice exit {run.returncode}, see {workdir / 'driver_stress.log'}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        table = waveform.read_table(str(workdir / "driver_stress.dat"), saved)
        internal, external, tau = route_storage()
        figures = {}
        prbs_start = START + quiet * UI
        for code in CODES:
            x = f"x{code}"
            pad = table[f"v(pad{code})"]
            result = stress.device_stress(table, vdd, vdd, prefix=x, pad=f"v(pad{code})", start=SETTLE)
            for name, value in stress.figures(result).items():
                figures[f"{name}_{code}"] = value
            for kind in stress.RANGES:
                for quantity, entry in result.get(kind, {}).items():
                    if quantity != "margin":
                        print(f"worst {kind} {quantity} code {code}: {entry[0]:.3f} V at {entry[1]}")
            runs = waveform.extremes(table["time"], pad, SETTLE, prbs_start)
            prbs = waveform.extremes(table["time"], pad, prbs_start, table["time"][-1])
            figures[f"pad_max_v_{code}"] = max(runs[0], prbs[0])
            figures[f"pad_min_v_{code}"] = min(runs[1], prbs[1])
            figures[f"pad_max_runs_v_{code}"] = runs[0]
            figures[f"pad_max_prbs_v_{code}"] = prbs[0]
            figures[f"gp_after_gn_rise_ps_{code}"] = skew(table, x, vdd, True)
            figures[f"gp_after_gn_fall_ps_{code}"] = skew(table, x, vdd, False)
    except MeasureError as error:
        print(f"driver_stress: {error}", file=sys.stderr)
        return 1
    figures["stress_margin_v"] = min(value for name, value in figures.items()
                                     if name.startswith("stress_margin_v_"))
    figures["route_internal_uh"] = internal * 1e6
    figures["route_external_nh"] = external * 1e9
    figures["route_tau_ns"] = tau * 1e9
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
