#!/usr/bin/env python3
import argparse
import pathlib

import numpy as np

# LINE PARAMETERS
Z0 = 40.0                 # ohm, every segment
CPAD = 200e-15            # F, pad and ESD at each end
F_TUNE = 800e6            # Hz
F_REF = 1e9               # skin coefficients are quoted at 1 GHz

SEGMENTS = [
    dict(name="pkg", length_mm=10.0, delay_ps=70.0, rdc=0.5,
         skin=3.2, tan_delta=0.015, sections=2, cells=3),
    dict(name="board", length_mm=55.0, delay_ps=350.0, rdc=1.5,
         skin=1.1, tan_delta=0.02, sections=7, cells=4),
    dict(name="pkg", length_mm=10.0, delay_ps=70.0, rdc=0.5,
         skin=3.2, tan_delta=0.015, sections=2, cells=3),
]

# These two set the far-end crosstalk, which the channel bench reads back,
# so change them together with a bench run.
COUPLING_C = 0.07         # Cm / C of the victim to one neighbour
COUPLING_L = 0.33         # Lm / L of the victim to one neighbour

# FIT BANDS
SKIN_CORNERS = np.logspace(6.0, 10.5, 10)
DIEL_CORNERS = np.logspace(7.5, 10.5, 4)
FIT_FREQS = np.logspace(6.5, 10.3, 200)

VARIANTS = {
    "route": dict(loss_db=10.0, path="route.spice"),
    "route_13db": dict(loss_db=13.0, path="route_13db.spice"),
}


# LADDER FITS
def ladder_fit(corners, target):
    # Both ladders have the shape weight * x^2 / (1 + x^2), x = f / corner,
    # so fixed corners leave a linear least-squares problem in the weights.
    x = FIT_FREQS[:, None] / corners[None, :]
    basis = x**2 / (1 + x**2)
    weights, *_ = np.linalg.lstsq(basis / target[:, None], np.ones_like(target), rcond=None)
    if np.any(weights <= 0):
        raise SystemExit("ladder fit gave a negative element, move the corners")
    return weights


SKIN_UNIT = ladder_fit(SKIN_CORNERS, np.sqrt(FIT_FREQS / F_REF))
DIEL_UNIT = ladder_fit(DIEL_CORNERS, FIT_FREQS / F_REF)


def skin_branches(r_ref):
    # (R, L) of each parallel R-L cell for r_ref ohm at F_REF
    r = SKIN_UNIT * r_ref
    return [(ri, ri / (2 * np.pi * fc)) for ri, fc in zip(r, SKIN_CORNERS)]


def diel_branches(g_ref):
    # (R, C) of each series R-C branch for g_ref siemens at F_REF
    g = DIEL_UNIT * g_ref
    return [(1 / gi, gi / (2 * np.pi * fc)) for gi, fc in zip(g, DIEL_CORNERS)]


# LINE DESCRIPTION
def loss_sections(scale):
    # Values of each segment's loss section at this skin scale
    out = {}
    for seg in SEGMENTS:
        n = seg["sections"]
        c_section = seg["delay_ps"] * 1e-12 / n / Z0
        out[seg["name"]] = dict(
            rdc=seg["rdc"] / n,
            skin=skin_branches(scale * seg["skin"] * seg["length_mm"] / n),
            diel=diel_branches(2 * np.pi * F_REF * c_section * seg["tan_delta"]),
        )
    return out


def atoms(neighbours=0):
    # One conductor, near end first: series L, shunt C and loss sections.
    # Each cell is L/2, C, L/2 with the loss section in the middle of its
    # section, and touching half inductors are merged.
    out = []
    for seg in SEGMENTS:
        cells = seg["cells"]
        tau = seg["delay_ps"] * 1e-12 / seg["sections"] / cells
        c_cell = tau / Z0
        for _ in range(seg["sections"]):
            for i in range(cells):
                if i == cells // 2:
                    out.append(("loss", seg["name"]))
                out.append(("L", Z0 * tau / 2))
                out.append(("C", c_cell * (1 - neighbours * COUPLING_C), c_cell * COUPLING_C))
                out.append(("L", Z0 * tau / 2))
    merged = []
    for atom in out:
        if merged and atom[0] == "L" and merged[-1][0] == "L":
            merged[-1] = ("L", merged[-1][1] + atom[1])
        else:
            merged.append(atom)
    return merged


def series_impedance(sec, w):
    total = np.full_like(w, sec["rdc"], dtype=complex)
    for r, l in sec["skin"]:
        total += r * 1j * w * l / (r + 1j * w * l)
    return total


def shunt_admittance(sec, w):
    total = np.zeros_like(w, dtype=complex)
    for r, c in sec["diel"]:
        total += 1j * w * c / (1 + 1j * w * r * c)
    return total


# ABCD CASCADE
def s21(freqs, scale, cpad=0.0):
    w = 2 * np.pi * np.asarray(freqs, dtype=float)
    losses = loss_sections(scale)
    one = np.ones_like(w, dtype=complex)
    zero = np.zeros_like(one)

    chain = [(one, zero, 1j * w * cpad, one)]
    for atom in atoms():
        if atom[0] == "L":
            chain.append((one, 1j * w * atom[1], zero, one))
        elif atom[0] == "C":
            chain.append((one, zero, 1j * w * atom[1], one))
        else:
            sec = losses[atom[1]]
            chain.append((one, series_impedance(sec, w), zero, one))
            chain.append((one, zero, shunt_admittance(sec, w), one))
    chain.append((one, zero, 1j * w * cpad, one))

    a, b, c, d = one, zero, zero, one
    for ea, eb, ec, ed in chain:
        a, b, c, d = a * ea + b * ec, a * eb + b * ed, c * ea + d * ec, c * eb + d * ed
    return 2 / (a + b / Z0 + c * Z0 + d)


def victim_s21(freq, scale):
    # Nodal analysis of the three coupled conductors, pads apart, every end
    # at 40 ohm and the victim driven from its near end
    w = 2 * np.pi * freq
    losses = loss_sections(scale)
    lines = [atoms(2), atoms(1), atoms(1)]
    nodes = {}

    def node(key):
        return nodes.setdefault(key, len(nodes))

    admittances, inductors = [], []
    ends = []
    for line, sequence in enumerate(lines):
        here = node((line, 0))
        ends.append(here)
        step = 0
        for atom in sequence:
            if atom[0] == "C":
                admittances.append((here, None, 1j * w * atom[1]))
                continue
            step += 1
            there = node((line, step))
            if atom[0] == "L":
                inductors.append((here, there, atom[1]))
            else:
                sec = losses[atom[1]]
                admittances.append((here, there, 1 / series_impedance(sec, np.array([w]))[0]))
                admittances.append((there, None, shunt_admittance(sec, np.array([w]))[0]))
            here = there
        ends.append(here)

    # victim shunts pair with each neighbour's shunts in order
    for neighbour in (1, 2):
        step_v = step_n = 0
        for atom_v, atom_n in zip(lines[0], lines[neighbour]):
            if atom_v[0] == "C":
                admittances.append((nodes[(0, step_v)], nodes[(neighbour, step_n)],
                                    1j * w * atom_v[2]))
            else:
                step_v += 1
                step_n += 1

    n_nodes, count = len(nodes), len(inductors)
    per_line = count // 3
    matrix = np.zeros((n_nodes + count, n_nodes + count), dtype=complex)
    rhs = np.zeros(n_nodes + count, dtype=complex)
    for a, b, y in admittances + [(end, None, 1 / Z0) for end in ends]:
        matrix[a, a] += y
        if b is not None:
            matrix[b, b] += y
            matrix[a, b] -= y
            matrix[b, a] -= y
    for k, (a, b, value) in enumerate(inductors):
        row = n_nodes + k
        matrix[a, row] += 1
        matrix[b, row] -= 1
        matrix[row, a] += 1
        matrix[row, b] -= 1
        matrix[row, row] -= 1j * w * value
    for k in range(per_line):
        for neighbour in (1, 2):
            j = neighbour * per_line + k
            mutual = COUPLING_L * np.sqrt(inductors[k][2] * inductors[j][2])
            matrix[n_nodes + k, n_nodes + j] -= 1j * w * mutual
            matrix[n_nodes + j, n_nodes + k] -= 1j * w * mutual

    rhs[ends[0]] = 2 / Z0
    return np.linalg.solve(matrix, rhs)[ends[1]]


def loss_db(freq, scale, cpad=0.0):
    return -20 * np.log10(abs(s21([freq], scale, cpad)[0]))


def victim_loss_db(freq, scale):
    return -20 * np.log10(abs(victim_s21(freq, scale)))


def tune(target_db, loss=loss_db):
    # Loss rises monotonically with the skin scale, so bisect on it
    low, high = 0.0, 10.0
    for _ in range(40):
        mid = (low + high) / 2
        if loss(F_TUNE, mid) < target_db:
            low = mid
        else:
            high = mid
    if high >= 10.0:
        raise SystemExit(f"{target_db} dB is out of reach of the skin scale")
    return (low + high) / 2


# NETLIST WRITER
def fmt(value):
    return f"{value:.5g}"


def loss_subckt(name, sec):
    lines = [f".subckt {name} a b vss", f"Rdc a s0 {fmt(sec['rdc'])}"]
    for i, (r, l) in enumerate(sec["skin"]):
        nxt = "b" if i == len(sec["skin"]) - 1 else f"s{i + 1}"
        lines.append(f"Rskin{i} s{i} {nxt} {fmt(r)}")
        lines.append(f"Lskin{i} s{i} {nxt} {fmt(l)}")
    for i, (r, c) in enumerate(sec["diel"]):
        lines.append(f"Rdiel{i} b d{i} {fmt(r)}")
        lines.append(f"Cdiel{i} d{i} vss {fmt(c)}")
    lines.append(".ends")
    return lines


def conductor(loss_prefix, prefix, near, far, neighbours):
    # Netlist of one conductor, with the node after every inductor and at
    # every shunt capacitor kept for the coupling elements
    sequence = atoms(neighbours)
    lines = [f"Cpad_{prefix}_near {near} vss {{cpad}}",
             f"Cpad_{prefix}_far {far} vss {{cpad}}"]
    inductors, shunt_nodes = [], []
    node, count = near, 0
    last = max(i for i, atom in enumerate(sequence) if atom[0] != "C")
    for i, atom in enumerate(sequence):
        if atom[0] == "C":
            lines.append(f"C{prefix}{i} {node} vss {fmt(atom[1])}")
            shunt_nodes.append((node, atom[2]))
            continue
        count += 1
        out = far if i == last else f"{prefix}{count}"
        if atom[0] == "L":
            lines.append(f"L{prefix}{i} {node} {out} {fmt(atom[1])}")
            inductors.append(f"L{prefix}{i}")
        else:
            lines.append(f"X{prefix}{i} {node} {out} vss {loss_prefix}_{atom[1]}_loss")
        node = out
    return lines, inductors, shunt_nodes


def netlist(variant, target_db, command):
    # The victim is tuned on its own because the quiet neighbours draw
    # 0.4 dB from it at 800 MHz.
    dq = "route_dq" + variant[len("route"):]
    scale = tune(target_db)
    scale_dq = tune(target_db, victim_loss_db)
    out = [
        f"* Generated by channel/gen_route.py ({command}), do not edit.",
        f"* {variant} and {dq}: {Z0:g} ohm, {target_db:.1f} dB at 800 MHz without pads,",
        f"* skin scale {scale:.5f} and {scale_dq:.5f} (victim, neighbours quiet).",
        "",
        "* LOSS SECTIONS",
    ]
    for prefix, value in ((variant, scale), (dq, scale_dq)):
        for name, sec in loss_sections(value).items():
            out.extend(loss_subckt(f"{prefix}_{name}_loss", sec))
            out.append("")

    out.append("* SINGLE LINE")
    out.append(f".subckt {variant} near far vss cpad={fmt(CPAD)}")
    lines, _, _ = conductor(variant, "w", "near", "far", 0)
    out.extend(lines)
    out.append(".ends")
    out.append("")

    out.append("* VICTIM WITH TWO NEIGHBOURS")
    out.append(f".subckt {dq} near far n1_near n1_far n2_near n2_far vss cpad={fmt(CPAD)}")
    victim, victim_l, victim_c = conductor(dq, "v", "near", "far", 2)
    out.extend(victim)
    for prefix, near, far in (("a", "n1_near", "n1_far"), ("b", "n2_near", "n2_far")):
        lines, inductors, shunts = conductor(dq, prefix, near, far, 1)
        out.extend(lines)
        out.append(f"* coupling to {near[:2]}")
        for i, (mine, theirs) in enumerate(zip(victim_l, inductors)):
            out.append(f"K{prefix}{i} {mine} {theirs} {fmt(COUPLING_L)}")
        for i, ((mine, cm), (theirs, _)) in enumerate(zip(victim_c, shunts)):
            out.append(f"Cm{prefix}{i} {mine} {theirs} {fmt(cm)}")
    out.append(".ends")
    return scale, scale_dq, "\n".join(out) + "\n"


# ELEMENT LIST
def element_records(subckt, scale, coupled):
    # Records of one subcircuit for the C++ route, values as in the netlist
    records = []
    coupling = (COUPLING_L, COUPLING_C) if coupled else (0.0, 0.0)
    records.append(f"{subckt} line z0 {fmt(Z0)} cpad {fmt(CPAD)} "
                   f"coupling_l {fmt(coupling[0])} coupling_c {fmt(coupling[1])}")
    for name, sec in loss_sections(scale).items():
        records.append(f"{subckt} section {name} rdc {fmt(sec['rdc'])}")
        for i, (r, l) in enumerate(sec["skin"]):
            records.append(f"{subckt} skin {name} {i} {fmt(r)} {fmt(l)}")
        for i, (r, c) in enumerate(sec["diel"]):
            records.append(f"{subckt} diel {name} {i} {fmt(r)} {fmt(c)}")

    conductors = [("victim", "v", 2), ("n1", "a", 1), ("n2", "b", 1)] if coupled else [("victim", "w", 0)]
    for label, prefix, neighbours in conductors:
        records.append(f"{subckt} pad {label} Cpad_{prefix}_near Cpad_{prefix}_far")
        for i, atom in enumerate(atoms(neighbours)):
            if atom[0] == "L":
                records.append(f"{subckt} {label} {i} L{prefix}{i} L {fmt(atom[1])}")
            elif atom[0] == "C":
                mutual = atom[2] if coupled else 0.0
                records.append(f"{subckt} {label} {i} C{prefix}{i} C {fmt(atom[1])} {fmt(mutual)}")
            else:
                records.append(f"{subckt} {label} {i} X{prefix}{i} loss {atom[1]}")
    records.append(f"{subckt} end {len(records)}")
    return records


def element_list(command, scales):
    out = [
        f"# Generated by channel/gen_route.py ({command}), do not edit.",
        "# Elements of every route subcircuit for the C++ route model, near end first.",
        "# Values are in ohm, H and F. A capacitor gives its value to ground and its",
        "# mutual capacitance to each neighbour, and the end record counts the records.",
    ]
    for variant, (scale, scale_dq) in scales.items():
        dq = "route_dq" + variant[len("route"):]
        out.append("")
        out.extend(element_records(variant, scale, False))
        out.append("")
        out.extend(element_records(dq, scale_dq, True))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent))
    parser.add_argument("--table", help="write |S21| of both variants as csv")
    args = parser.parse_args()
    command = "python3 channel/gen_route.py"

    scales, both = {}, {}
    for variant, spec in VARIANTS.items():
        scale, scale_dq, text = netlist(variant, spec["loss_db"], command)
        scales[variant] = scale
        both[variant] = (scale, scale_dq)
        pathlib.Path(args.out, spec["path"]).write_text(text)
        print(f"{variant}: skin scale {scale:.5f}, "
              f"{loss_db(400e6, scale):.2f} / {loss_db(800e6, scale):.2f} / "
              f"{loss_db(1.6e9, scale):.2f} dB at 0.4 / 0.8 / 1.6 GHz, "
              f"victim skin scale {scale_dq:.5f}, {victim_loss_db(800e6, scale_dq):.2f} dB")
    pathlib.Path(args.out, "route_elements.txt").write_text(element_list(command, both))

    if args.table:
        freqs = np.logspace(7, np.log10(5e9), 301)
        columns = [freqs] + [20 * np.log10(abs(s21(freqs, s))) for s in scales.values()]
        np.savetxt(args.table, np.column_stack(columns), delimiter=",",
                   header="freq_hz," + ",".join(f"{v}_s21_db" for v in scales), comments="")


if __name__ == "__main__":
    main()
