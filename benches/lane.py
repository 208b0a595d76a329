#!/usr/bin/env python3

import json
import math
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from lanemeas import MeasureError, bits, energy, stress, waveform  # noqa: E402
from lanemeas.lane import (BYTE_PERIOD, UI, first_bit_time, instance_nets, measure_eyes,  # noqa: E402
                           model_heights, subckt_pins, worst_figures)
from lanemeas.prbs import prbs7  # noqa: E402
from lanemeas.worst import worst  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model as link  # noqa: E402

CLOCK_PERIOD = 2 * UI
CLOCK_START = 0.5e-9
RESET_END = 2.0e-9
GATE_OPEN = 3.3e-9
SKIP_BITS = 32
HISTORY_BITS = 254      # each slicer meets every PRBS7 history
MAX_LATENCY = 96
LEAF_CELLS = ["tspc_latch", "mux2", "div2", "clk_gate", "tx_driver", "odt",
              "ref_ladder", "ref_select", "strongarm", "sr_latch", "clk_rx",
              "duty_adjust", "delay_line", "phase_split"]
LEVELS = ["word_clock", "serialiser", "fwd_clock", "deserialiser"]
STANDIN_DIR = ROOT / "tests" / "cases" / "standins"
SLICE = ROOT / "levels" / "slice.spice"
NEIGHBOUR_SEEDS = (0x15, 0x5A)
NEIGHBOUR_LAUNCH = GATE_OPEN + 1.5e-9   # earliest first edge of the crosstalk sources
NEIGHBOUR_EDGE = 50e-12
CLOCK_EDGE = 40e-12
BYTE_LAUNCH = 5.1e-9  # in phase with bclk_tx rising at tt (10.09 ns, then every byte)
BYTE_CLEARANCE = 1.0e-9
VICTIM_SEED = 0x7F
WARM_TEMP = 25.0
PARK_NODE = "xslice.xgate.pk"       # park latch of the clock gate
VECTORS = (["v(dq_rx)", "v(xslice.vref_e)", "v(xslice.vref_o)", "v(xslice.cke)",
            "v(xslice.cko)", "v(bclk_tx)", "v(bclk_rx)", "v(dq_tx)"]
           + [f"v(b{i})" for i in range(8)] + [f"v(q{i})" for i in range(8)]
           + ["i(vvdd)", "i(vvddq)", "i(vvddqck)"])


def stress_groups(standins):
    """Pad-side groups of the driver and ODT cells that are on transistors."""
    if standins == "all":
        return []
    return [group for group in stress.SLICE if group[0] not in (standins or [])]


def lane_vectors(standins):
    """The bench's vectors, and the pad-side nodes of every driver and ODT on transistors."""
    return list(VECTORS) + [name for name in stress.slice_vectors(stress_groups(standins)) if name not in VECTORS]


# CODES FROM THE MODEL

def trained_codes(env, folder):
    """Block figures at this corner, then the logic's training on the model.
    ULLDQ_CODES (a JSON dict) replaces the training, for sweeps and stand-in
    lanes only."""
    override = env.get("ULLDQ_CODES")
    if override:
        codes = json.loads(override)
        for key in ("de", "ref_even", "ref_odd", "delay", "range"):
            if key not in codes:
                raise link.ModelError(f"ULLDQ_CODES has no {key}")
        return codes, None, {}
    folder.mkdir(parents=True, exist_ok=True)
    link.model_binary()
    # The lane takes the middle slice's codes from the same link as the model
    # bench, whose other slices carry the slicer bench's seeds.
    figures_path = link.measure_figures(env, folder, link.SLICER_SEEDS)
    printed, trained = link.train(figures_path, folder, stretch=False,
                                  extra=["--half", "0", "--wake", "0", "--offsets", "seeds", "--trim", "0"])
    return trained["codes"], figures_path, printed


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def slice_nets(static):
    """The bench's net on each slice pin. Pins and nets share names, but for
    ground."""
    names = (["clk", "rst_tx", "gate_en", "bclk_tx", "wclk", "dq_tx", "ckp_tx", "ckn_tx", "dq_rx", "ckp_rx",
              "ckn_rx", "rst_rx", "bclk_rx", "vdd", "vddq", "vddq_ck"]
             + [f"b{i}" for i in range(8)] + [f"q{i}" for i in range(8)] + list(static))
    nets = {name: name for name in names}
    nets["vss"] = "0"
    return nets


# BENCH SOURCES

def neighbour_launch(figures_path):
    """First edge of the crosstalk sources, on the victim pad's own UI grid
    at this corner, because neighbouring slices switch on the same clock.
    The launch deck gives that grid's phase against the clock source's
    rising midpoint. Given codes bring no figures, so the fixed start
    stands."""
    if figures_path is None:
        return NEIGHBOUR_LAUNCH
    phase = 1e-12 * json.loads(figures_path.read_text())["driver"]["launch_pad_phase_ps"]
    first = CLOCK_START + CLOCK_EDGE / 2 + phase - NEIGHBOUR_EDGE / 2
    return first + math.ceil((NEIGHBOUR_LAUNCH - first) / UI) * UI


def pwl_bits(name, node, sequence, vdd, start, period=UI, edge=NEIGHBOUR_EDGE, initial=None):
    level = vdd if initial is None else initial
    points = [(0.0, level)]
    for index, bit in enumerate(sequence):
        t = start + index * period
        target = vdd if bit else 0.0
        if target != level:
            points.append((t, level))
            points.append((t + edge, target))
            level = target
    body = " ".join(f"{t * 1e12:.1f}p {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def byte_lines(vdd, nbytes, seed, launch):
    """PRBS7 bytes on b0..b7 (b0 first on the wire), one byte per byte period
    from `launch`, through the 200 ohm that a logic output would have."""
    stream = prbs7(8 * (nbytes + 4), seed)
    lines = ["* BENCH BYTE SOURCE"]
    for index in range(8):
        column = stream[index::8]
        lines.append(pwl_bits(f"vgen{index}", f"bx{index}", column, vdd, launch - BYTE_PERIOD,
                              period=BYTE_PERIOD, edge=60e-12, initial=vdd if column[0] else 0.0))
        lines.append(f"rgen{index} bx{index} b{index} 200")
    return lines


def build_deck(env, codes, nbytes, standins, neighbour_seeds=NEIGHBOUR_SEEDS,
               neighbour_launch=NEIGHBOUR_LAUNCH, victim_seed=VICTIM_SEED, nodeset=None):
    vdd = float(env["SIGNOFF_VDD"])
    header = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    stop = GATE_OPEN + 1e-9 + nbytes * BYTE_PERIOD + 4e-9
    lines = [f"ulldq lane at {env.get('SIGNOFF_CORNER', 'unknown')}", f".include {header}"]

    # cells and levels
    if standins:
        lines.append(f".include {STANDIN_DIR / 'digital.spice'}")
    if standins != "all":
        lines.append(f".include {netlist}")
    for level in LEVELS:
        if standins == "all" or level in standins:
            lines.append(f".include {STANDIN_DIR / (level + '.spice')}")
        else:
            lines.append(f".include {ROOT / 'levels' / (level + '.spice')}")
    if standins:
        for cell in LEAF_CELLS:
            if (standins == "all" or cell in standins) and (STANDIN_DIR / (cell + ".spice")).exists():
                lines.append(f".include {STANDIN_DIR / (cell + '.spice')}")
        delay = 0.25e-9 + codes["delay"] * (10e-12 if not codes["range"] else 20e-12)
        lines.append(f".param standin_delay={delay:.4g}")
    lines.append(f".include {SLICE}")
    lines.append(f".include {ROOT / 'channel' / 'route.spice'}")

    # supplies
    lines += [
        f"vvdd vdd 0 {vdd}",
        f"vvddq vddq 0 {vdd}",
        f"vvddqck vddq_ck 0 {vdd}",
        f"vbench vbench 0 {vdd}",
    ]

    # clock, resets, enables
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines += [
        f"vclk clk_src 0 pulse(0 {vdd} {CLOCK_START} {CLOCK_EDGE} {CLOCK_EDGE} {high} {CLOCK_PERIOD})",
        "rclk clk_src clk 50",
        f"vrst rst_src 0 pwl(0 {vdd} {RESET_END} {vdd} {RESET_END + 50e-12} 0)",
        "rrst_tx rst_src rst_tx 200",
        "rrst_rx rst_src rst_rx 200",
        f"ven en_src 0 pwl(0 0 {GATE_OPEN} 0 {GATE_OPEN + 50e-12} {vdd})",
        "ren en_src gate_en 200",
    ]
    static = {"de1": (codes["de"] >> 1) & 1, "de0": codes["de"] & 1, "oe": 1,
              "odt_en": 1, "ref_en": 1, "ck_en": 1, "range": codes["range"],
              "rate_half": codes.get("rate_half", 0)}
    for name, bit in zip([f"refe{i}" for i in reversed(range(6))], code_bits(codes["ref_even"], 6)):
        static[name] = bit
    for name, bit in zip([f"refo{i}" for i in reversed(range(6))], code_bits(codes["ref_odd"], 6)):
        static[name] = bit
    for name, bit in zip([f"dly{i}" for i in reversed(range(7))], code_bits(codes["delay"], 7)):
        static[name] = bit
    duty = codes.get("duty", 0) & 0x3F
    for name, bit in zip([f"duty{i}" for i in reversed(range(6))], code_bits(duty, 6)):
        static[name] = bit
    for name, bit in static.items():
        lines.append(f"vs_{name} s_{name} 0 {vdd if bit else 0}")
        lines.append(f"rs_{name} s_{name} {name} 1k")

    lines += byte_lines(vdd, nbytes, victim_seed, BYTE_LAUNCH)

    # neighbours through 40 ohm, on the victim's clock
    nbits = nbytes * 8 + 16
    for index, seed in enumerate(neighbour_seeds, start=1):
        lines.append(pwl_bits(f"vn{index}", f"n{index}_src", prbs7(nbits, seed), vdd, neighbour_launch))
        lines.append(f"rn{index} n{index}_src n{index}_near 40")
        lines.append(f"rt{index} n{index}_far vbench 40")

    # slice and route
    nets = instance_nets(subckt_pins(SLICE, "slice"), slice_nets(static))
    lines += [
        "xslice " + " ".join(nets) + " slice",
        "xroute dq_tx dq_rx n1_near n1_far n2_near n2_far 0 route_dq",
        "xroutep ckp_tx ckp_rx 0 route",
        "xrouten ckn_tx ckn_rx 0 route",
    ]

    # The stand-ins' XSPICE events share breakpoints with the bench sources,
    # and without a 5 ps cap ngspice cut the step to 1e-24 s there. On the
    # transistor lane the slicer clock edges drift late roughly with the square
    # of the cap. Against a 5 ps cap with default tolerances and no bypass they
    # moved 2.7, 4.5 and 9.3 ps on average (4.9, 5.8 and 11.1 ps at worst)
    # under caps of 8, 10 and 12.5 ps, and the sampled input by 1.9, 2.8 and
    # 6.1 mV, with the same bits. That reference sat 1.7 ps late of a 2.5 ps
    # cap. The 8 and 12.5 ps caps take 13% more and 12% fewer iterations than
    # 10 ps. Gear integration put the clocks 21 ps late, and a 20 ps cap under
    # trtol=1 put them 7.5 ps late for 43% more iterations.
    max_step = "5p" if standins else "10p"
    # The park latch has no state at a DC operating point, and the pair came
    # up with one leg driven low, whose DC level the route's skin branches
    # then hold on the received legs for hundreds of ns. Silicon has been
    # parked long before bring-up, so the lane starts parked.
    if nodeset:
        lines.append(f".include {nodeset}")
    elif parked_start(standins):
        lines.append(f".ic v({PARK_NODE})={vdd}")
    lines += [
        # KLU factors this matrix of coupled route cells about eight times faster
        ".options klu",
        # Device bypass skips reloading a transistor whose terminals did not
        # move. It saves a fifth of the CPU and moves the slicer clocks by 2 ps.
        ".options bypass=1",
        # Looser Newton and truncation tolerances take 11% fewer iterations and
        # move the slicer clocks by at most 3 ps. The absolute floors of 1 nA
        # and 0.1 mV save 5% more and moved the eyes by at most 4 mV and 0.003
        # UI at tt.
        ".options reltol=2e-3 abstol=1e-9 vntol=1e-4",
        # Keeping every node of a 140 ns run took 3.7 GB a corner
        ".save " + " ".join(lane_vectors(standins)),
        f".tran 1p {stop:.4g} 0 {max_step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        "linearize " + " ".join(lane_vectors(standins)),
        "wrdata lane.dat " + " ".join(lane_vectors(standins)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vdd, stop


# WARM START

def parked_start(standins):
    return standins != "all" and "clk_gate" not in (standins or [])


def operating_point_deck(deck):
    """The lane deck at WARM_TEMP, parked by its .ic, as the first point of a
    transient that writes every node. A plain .op ignores the .ic."""
    lines = deck.splitlines()
    control = lines.index(".control")
    body = [line for line in lines[1:control] if not line.startswith((".save", ".tran"))]
    return "\n".join([lines[0]] + body[:1] + [f".temp {WARM_TEMP:g}"] + body[1:] + [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 1p 1p",
        "write lane_op.raw",
        ".endc",
        ".end",
    ]) + "\n"


def nodeset_lines(voltages, per_line=8):
    items = [f"v({name})={value:.5g}" for name, value in sorted(voltages.items())]
    return [(".nodeset " if start == 0 else "+ ") + " ".join(items[start:start + per_line])
            for start in range(0, len(items), per_line)]


def warm_start(deck, workdir):
    """Parked operating point of the deck at WARM_TEMP, written as a nodeset
    file.

    With the kit's ff models at -20 C the cold start fails in gmin and
    source stepping (timestep too small at the forwarded-clock driver), and
    an .ic on the park latch there fails the same way, while the same deck
    at 25 C converges with the .ic, and from its node voltages the -20 C
    operating point converges parked in a few iterations.
    """
    (workdir / "lane_op.sp").write_text(operating_point_deck(deck))
    raw = workdir / "lane_op.raw"
    if raw.exists():
        raw.unlink()
    run = subprocess.run(["ngspice", "-b", "lane_op.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "lane_op.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"warm-start operating point failed (exit {run.returncode}), see {workdir / 'lane_op.log'}")
    voltages = waveform.read_operating_point(raw, first_of_transient=True)
    path = workdir / "lane_nodeset.spice"
    path.write_text("\n".join(nodeset_lines(voltages)) + "\n")
    return path


# MEASUREMENT

def sample_bus(time, signals, at, threshold):
    return np.array([bits.sample(time, signal, at, threshold) for signal in signals]).T


def measure_bits(table, vdd, nbytes):
    time = table["time"]
    half = vdd / 2
    byte_signals = [table[f"v(b{i})"] for i in range(8)]

    # sent bytes, read at the serialiser's capture edge (bclk_tx falling)
    tx_edges = bits.crossings(time, table["v(bclk_tx)"], half)
    tx_edges = tx_edges[tx_edges > GATE_OPEN]
    captures = bits.crossings(time, table["v(bclk_tx)"], half, rising=False)
    captures = captures[captures > GATE_OPEN]
    if len(captures) < nbytes // 2 or len(tx_edges) == 0:
        raise MeasureError(f"only {len(captures)} TX byte-clock capture edges")
    sent = sample_bus(time, byte_signals, captures, half).ravel()

    # The byte source is timed from the byte clock's phase at tt, so check
    # that no byte changed near a capture edge at this corner.
    changes = np.concatenate([bits.crossings(time, signal, half, rising=rising)
                              for signal in byte_signals for rising in (True, False)])
    clearance = bits.clearance(captures, changes)
    if clearance < BYTE_CLEARANCE:
        raise MeasureError(f"a byte changed {clearance * 1e12:.0f} ps from a bclk_tx capture edge "
                           f"(at least {BYTE_CLEARANCE * 1e12:.0f} ps needed), so BYTE_LAUNCH no longer "
                           f"fits the byte clock's phase")

    # received words, read at each RX byte-clock edge
    rx_edges = bits.crossings(time, table["v(bclk_rx)"], half)
    rx_edges = rx_edges[(rx_edges > GATE_OPEN) & (rx_edges < time[-1] - 50e-12)]
    received = sample_bus(time, [table[f"v(q{i})"] for i in range(8)], rx_edges, half).ravel()
    result = bits.compare(sent, received, SKIP_BITS, MAX_LATENCY, min_latency=-MAX_LATENCY)
    return sent, tx_edges[0] + 3 * BYTE_PERIOD, result, clearance


def measure_energy(table, vdd, settle):
    time = table["time"]
    t_stop = time[-1] - UI
    nbits = (t_stop - settle) / UI
    slice_pj = sum(energy.pj_per_bit(time, table[f"i({name})"], vdd, settle, t_stop, nbits)
                   for name in ("vvdd", "vvddq"))
    clock_pj = energy.pj_per_bit(time, table["i(vvddqck)"], vdd, settle, t_stop, nbits)
    return slice_pj, clock_pj


# MODEL AGAINST LANE

def model_eye(table, vdd, sent, settle, codes, figures_path, folder, neighbour_seeds, neighbour_launch,
              aperture):
    """The model's slicer input on the lane's own stimulus, noise and jitter
    off, folded by the lane's eye code about the lane's own sampling
    instants. Returns the worst height of the two slicers."""
    time = table["time"]
    tx_edges = bits.crossings(time, table["v(bclk_tx)"], vdd / 2)
    tx_edges = tx_edges[tx_edges > GATE_OPEN]
    if len(tx_edges) == 0:
        raise MeasureError("no TX byte-clock edge after the gate opens")
    start = first_bit_time(table, sent, tx_edges[0])
    nbits = len(sent) + 16
    neighbours = [prbs7(nbits, seed) for seed in neighbour_seeds]
    # both sources are centred on their edges: the neighbours' 50 ps ramps start at their launch
    shift = (neighbour_launch + NEIGHBOUR_EDGE / 2 - start) / UI
    paths, _ = link.waveforms(figures_path, folder, codes, sent, neighbours, [(shift, shift)])
    model = waveform.read_table(paths[0], ["v(dq_rx)", "v(vref_e)", "v(vref_o)"])
    heights = model_heights(table, model, vdd, sent, settle, aperture, start)
    return worst(heights, False, "model eye height")


def bench(env, account):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(key):
            print(f"lane: {key} is not set", file=sys.stderr)
            return 2
    workdir = pathlib.Path(env["SIGNOFF_DIR"])
    pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    try:
        codes, figures_path, trained = trained_codes(env, workdir / "model")
    except (link.ModelError, OSError, ValueError, KeyError) as error:
        print(f"lane: no codes from the model: {error}", file=sys.stderr)
        return 1
    for name, value in trained.items():
        print(f"model_{name} = {value:.4g}")
    account["lane_start"] = link.cpu_seconds()
    # One word more, because at ss the RX byte clock starts a word later and
    # 36 bytes compared only 248 bits there.
    nbytes = int(env.get("ULLDQ_BYTES", str(math.ceil((HISTORY_BITS + SKIP_BITS) / 8) + 1)))
    standin = env.get("ULLDQ_STANDIN", "")
    standins = "all" if standin == "all" else [name for name in standin.split(",") if name]

    try:
        crosstalk_start = neighbour_launch(figures_path)
    except (OSError, ValueError, KeyError) as error:
        print(f"lane: no launch phase for the crosstalk sources: {error}", file=sys.stderr)
        return 1
    print(f"neighbour_launch_ps = {crosstalk_start * 1e12:.1f}")
    deck, vdd, _ = build_deck(env, codes, nbytes, standins, neighbour_launch=crosstalk_start)
    if float(env["SIGNOFF_TEMP"]) != WARM_TEMP:
        try:
            nodeset = warm_start(deck, workdir)
        except MeasureError as error:
            print(f"lane: {error}", file=sys.stderr)
            return 1
        deck, vdd, _ = build_deck(env, codes, nbytes, standins, neighbour_launch=crosstalk_start, nodeset=nodeset)
    (workdir / "lane.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "lane.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "simulation interrupted" in run.stdout.lower():
        print(f"lane: ngspice failed (exit {run.returncode}), see {workdir / 'lane.log'}", file=sys.stderr)
        return 1

    try:
        table = waveform.read_table(workdir / "lane.dat", lane_vectors(standins))
        sent, settle, result, clearance = measure_bits(table, vdd, nbytes)
        slice_pj, clock_pj = measure_energy(table, vdd, settle)
        pad_max, pad_min = waveform.extremes(table["time"], table["v(dq_tx)"], settle, table["time"][-1])
    except MeasureError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    print(f"lane codes: {json.dumps(codes)}")
    print(f"bits_compared = {result.bits_compared}")
    if result.bits_compared < HISTORY_BITS:
        print(f"lane: {result.bits_compared} bits compared, fewer than the {HISTORY_BITS} that meet every "
              f"PRBS7 history at both slicers", file=sys.stderr)
    account["bits"] = result.bits_compared
    print(f"bit_errors = {result.bit_errors}")
    print(f"latency_bits = {result.latency}")
    print(f"energy_pj_per_bit = {slice_pj:.2f}")
    print(f"energy_clock_pj_per_bit = {clock_pj:.2f}")
    print(f"pad_max_v = {pad_max:.3f}")
    print(f"pad_min_v = {pad_min:.3f}")
    print(f"byte_clearance_ps = {clearance * 1e12:.0f}")

    # PAD-SIDE DEVICES
    # Judged from the gate's opening on, because the parked start holds every node at rest.
    if stress_groups(standins):
        try:
            found = stress.slice_stress(table, vddq=vdd, vdd=vdd, groups=stress_groups(standins), start=GATE_OPEN)
        except MeasureError as error:
            print(f"lane: pad-side devices not judged: {error}", file=sys.stderr)
            return 1
        for name, value in stress.figures(found).items():
            print(f"{name} = {value:.4f}")
        print(f"stress_worst = {found['worst_type']} {found['worst_quantity']} of {found['worst_device']}",
              file=sys.stderr)

    # A broken RX clock leaves no eye to fold. The bits above still stand, and
    # the eye figures are left out, so their rows read as not measured.
    if figures_path is None:
        aperture = 0.0
        print("lane: codes were given, so the eyes are folded at the slicer clock edges", file=sys.stderr)
    else:
        aperture = 1e-12 * json.loads(figures_path.read_text())["slicer"]["aperture_ps"]
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    try:
        eyes, ref_errors = measure_eyes(table, vdd, sent, settle, aperture)
    except MeasureError as error:
        print(f"lane: no eye measured: {error}", file=sys.stderr)
        return 0
    for name, found, ref_error in zip(("even", "odd"), eyes, ref_errors):
        print(f"eye_height_{name}_mv = {found.height * 1e3:.1f}")
        print(f"ref_error_{name}_mv = {ref_error * 1e3:.1f}")
        print(f"eye_width_{name}_ui = {found.width:.3f}")
        if math.isnan(found.phase_error):
            print(f"lane: the {name} eye is closed, so it has no phase error", file=sys.stderr)
        else:
            print(f"phase_error_{name}_ui = {found.phase_error:.3f}")

    # A figure that fails is left out, so its row reads as not measured.
    figures = worst_figures(eyes)
    for name, scale, unit, digits in (("eye_height", 1e3, "mv", 1), ("eye_width", 1, "ui", 3),
                                      ("phase_error", 1, "ui", 3)):
        if isinstance(figures[name], MeasureError):
            print(f"lane: no {name}: {figures[name]}", file=sys.stderr)
        else:
            print(f"{name}_{unit} = {figures[name] * scale:.{digits}f}")

    # MODEL AGREEMENT
    if figures_path is None:
        print("lane: codes were given, so the model was not compared", file=sys.stderr)
        return 0
    try:
        height = model_eye(table, vdd, sent, settle, codes, figures_path, workdir / "model",
                           NEIGHBOUR_SEEDS, crosstalk_start, aperture)
    except (link.ModelError, MeasureError, OSError, ValueError, KeyError) as error:
        # The lane's own figures above still stand, and model_error_pct is
        # left out, so its row reads as not measured.
        print(f"lane: model comparison failed: {error}", file=sys.stderr)
        return 0
    print(f"model_eye_height_mv = {height * 1e3:.1f}")
    lane_height = figures["eye_height"]
    if not isinstance(lane_height, MeasureError) and lane_height > 0:
        print(f"model_error_pct = {100 * abs(height - lane_height) / lane_height:.1f}")
    return 0


def main():
    account = {}
    status = bench(dict(os.environ), account)

    # CPU
    total = link.cpu_seconds()
    print(f"cpu_s = {total:.0f}")
    if "lane_start" in account:
        lane = total - account["lane_start"]
        print(f"lane_cpu_s = {lane:.0f}")
        if account.get("bits"):
            print(f"cpu_per_bit_s = {lane / account['bits']:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
