import numpy as np

from lanemeas import MeasureError

# KIT RANGES
# Operating voltages where the kit's SPICE models are valid, from the SKY130 device details
# (1.8V NMOS FET, 1.8V PMOS FET, 5.0V/10.5V NMOS and PMOS FET, P+ poly precision resistors).
# Gate to drain takes the gate to source range because the devices are symmetric. The body
# junction is judged by VBS at the acting source, the lower channel terminal of an NMOS and the
# higher of a PMOS. A point with VBS and VDS both inside the table is inside the models' range,
# so the drain may sit up to VDS minus VBS from the body.
RANGES = {
    "nmos": {"vgs": 1.95, "vgd": 1.95, "vds": 1.95, "forward": 0.3, "reverse": 1.95},
    "pmos": {"vgs": 1.95, "vgd": 1.95, "vds": 1.95, "forward": 0.1, "reverse": 1.95},
    "nmos_thick": {"vgs": 5.5, "vgd": 5.5, "vds": 11.0, "forward": 0.0, "reverse": 5.5},
    "pmos_thick": {"vgs": 5.5, "vgd": 5.5, "vds": 11.0, "forward": 0.0, "reverse": 5.5},
    "poly": {"vr": 5.0},
}
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__pfet_01v8": "pmos",
    "sky130_fd_pr__nfet_g5v0d10v5": "nmos_thick",
    "sky130_fd_pr__pfet_g5v0d10v5": "pmos_thick",
    "sky130_fd_pr__res_high_po": "poly",
}

# PAD-SIDE DEVICES OF TX_DRIVER
# (name, type, drain, gate, source, body); a resistor lists its two ends as drain and source.
DRIVER = (
    ("xrna", "poly", "pad", None, "pna", None),
    ("xrnb", "poly", "pad", None, "pnb", None),
    ("xrnc", "poly", "pad", None, "pnc", None),
    ("xrnd", "poly", "pad", None, "pnd", None),
    ("xrp", "poly", "pad", None, "pp", None),
    ("xnca", "nmos", "pna", "vddq", "cna", "vss"),
    ("xncb", "nmos", "pnb", "vddq", "cnb", "vss"),
    ("xncc", "nmos", "pnc", "vddq", "cnc", "vss"),
    ("xncd", "nmos", "pnd", "vddq", "cnd", "vss"),
    ("xnsa", "nmos", "cna", "gn", "vss", "vss"),
    ("xnab", "nmos", "cnb", "an1", "mnb", "vss"),
    ("xnob", "nmos", "mnb", "gn", "vss", "vss"),
    ("xnac", "nmos", "cnc", "an2", "mnc", "vss"),
    ("xnoc", "nmos", "mnc", "gn", "vss", "vss"),
    ("xnad", "nmos", "cnd", "an3", "mnd", "vss"),
    ("xnod", "nmos", "mnd", "gn", "vss", "vss"),
    ("xps", "pmos", "pp", "gp", "vddq", "vddq"),
)

# PAD-SIDE DEVICES OF ODT
ODT = (
    ("xrt", "poly", "pad", None, "mid", None),
    ("xpt", "pmos", "mid", "enb", "vddq", "vddq"),
)
RAILS = ("vss", "vddq", "vdd", "pad")

# PAD-SIDE GROUPS OF THE SLICE
# (cell, devices, instance, pad vector) in the lane's naming. The forwarded
# clock's drivers and terminations see the same route as the data pad.
SLICE = (
    ("tx_driver", DRIVER, "xslice.xdq", "v(dq_tx)"),
    ("tx_driver", DRIVER, "xslice.xckp", "v(ckp_tx)"),
    ("tx_driver", DRIVER, "xslice.xckn", "v(ckn_tx)"),
    ("odt", ODT, "xslice.xodt", "v(dq_rx)"),
    ("odt", ODT, "xslice.xodtp", "v(ckp_rx)"),
    ("odt", ODT, "xslice.xodtn", "v(ckn_rx)"),
)


def vectors(devices=DRIVER, prefix="xslice.xdq", pad="v(dq_tx)"):
    """Names of the vectors that device_stress reads, in the lane's naming."""
    nodes = []
    for _, _, *terminals in devices:
        for node in terminals:
            if node is not None and node not in RAILS and node not in nodes:
                nodes.append(node)
    return [pad] + [f"v({prefix}.{node})" for node in nodes]


def device_stress(table, vddq, vdd=None, devices=DRIVER, prefix="xslice.xdq", pad="v(dq_tx)", start=None):
    """Worst terminal voltages of every device type in `devices` over the table, and the margin
    to the kit's range. Returns {type: {quantity: (worst volts, device)}, ...} with a 'margin'
    entry per type, and 'margin', 'worst_type', 'worst_quantity' and 'worst_device'
    over all types."""
    if "time" not in table:
        raise MeasureError("stress table has no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.size < 2:
        raise MeasureError("stress table has fewer than two points")
    keep = np.ones(time.size, dtype=bool) if start is None else time >= start
    if not keep.any():
        raise MeasureError(f"stress table ends before {start:g} s")

    wanted = vectors(devices, prefix, pad)
    missing = [name for name in wanted if name not in table]
    if missing:
        raise MeasureError(f"stress table has no {', '.join(missing)}")
    rails = {"vss": 0.0, "vddq": float(vddq), "pad": None}
    if vdd is not None:
        rails["vdd"] = float(vdd)

    def wave(node):
        if node == "pad":
            column = table[pad]
        elif node in rails and rails[node] is not None:
            return np.full(int(keep.sum()), rails[node])
        elif node in RAILS:
            raise MeasureError(f"stress rail {node} has no value")
        else:
            column = table[f"v({prefix}.{node})"]
        column = np.asarray(column, dtype=float)
        if column.shape != time.shape:
            raise MeasureError(f"stress vector for {node} has {column.size} points, time has {time.size}")
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"stress vector for {node} is not finite")
        return column[keep]

    result = {}
    for name, kind, drain, gate, source, body in devices:
        if kind not in RANGES:
            raise MeasureError(f"{name}: no range for device type {kind}")
        vd, vs = wave(drain), wave(source)
        if kind == "poly":
            found = {"vr": np.max(np.abs(vd - vs))}
        else:
            vg, vb = wave(gate), wave(body)
            low, high = np.minimum(vd, vs), np.maximum(vd, vs)
            if kind.startswith("nmos"):
                acting_source, acting_drain = low, high
                forward = vb - low
                reverse = low - vb
            else:
                acting_source, acting_drain = high, low
                forward = high - vb
                reverse = vb - high
            found = {
                "vgs": np.max(np.abs(vg - acting_source)),
                "vgd": np.max(np.abs(vg - acting_drain)),
                "vds": np.max(high - low),
                "forward": np.max(forward),
                "reverse": np.max(reverse),
            }
        worst = result.setdefault(kind, {})
        for quantity, value in found.items():
            if quantity not in worst or value > worst[quantity][0]:
                worst[quantity] = (float(value), name)

    return judged(result)


def judged(result):
    """Adds each type's margin to the kit's range, and the worst over types
    with its quantity and device."""
    margins = {}
    nearest = {}
    for kind, worst in result.items():
        nearest[kind] = min(worst, key=lambda quantity: RANGES[kind][quantity] - worst[quantity][0])
        margins[kind] = RANGES[kind][nearest[kind]] - worst[nearest[kind]][0]
        worst["margin"] = margins[kind]
    if not margins:
        raise MeasureError("stress has no devices")
    worst_type = min(margins, key=margins.get)
    result["margin"] = margins[worst_type]
    result["worst_type"] = worst_type
    result["worst_quantity"] = nearest[worst_type]
    result["worst_device"] = result[worst_type][nearest[worst_type]][1]
    return result


def slice_groups(cells=None, groups=SLICE):
    """The groups whose cell is on transistors; cells=None keeps them all."""
    return [group for group in groups if cells is None or group[0] in cells]


def slice_vectors(groups=SLICE):
    names = []
    for _, devices, prefix, pad in groups:
        names += [name for name in vectors(devices, prefix, pad) if name not in names]
    return names


def slice_stress(table, vddq, vdd=None, groups=SLICE, start=None):
    """device_stress over every group, each worst named by its instance."""
    if not groups:
        raise MeasureError("stress has no pad-side groups")
    merged = {}
    for _, devices, prefix, pad in groups:
        found = device_stress(table, vddq, vdd, devices, prefix, pad, start)
        for kind, worst in found.items():
            if kind in ("margin", "worst_type", "worst_quantity", "worst_device"):
                continue
            target = merged.setdefault(kind, {})
            for quantity, entry in worst.items():
                if quantity == "margin":
                    continue
                value, name = entry
                if quantity not in target or value > target[quantity][0]:
                    target[quantity] = (value, f"{prefix}.{name}")
    return judged(merged)


def figures(result):
    """Flat figures, stress_<type>_<quantity>_v and stress_<type>_margin_v, then stress_margin_v."""
    out = {}
    for kind in RANGES:
        if kind not in result:
            continue
        for quantity, entry in result[kind].items():
            if quantity == "margin":
                continue
            out[f"stress_{kind}_{quantity}_v"] = entry[0]
        out[f"stress_{kind}_margin_v"] = result[kind]["margin"]
    out["stress_margin_v"] = result["margin"]
    return out
