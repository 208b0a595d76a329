#!/usr/bin/env python3

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lanemeas import MeasureError, bits, waveform  # noqa: E402

UI = 625e-12


def run_figures(run, corner):
    """Corner and slicer aperture of a lane run that trained on the model,
    from the block figures it wrote beside its waveforms."""
    path = run / "model" / "figures.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing, so the run did not train on the model")
    figures = json.loads(path.read_text())
    if corner and figures.get("corner") != corner:
        raise ValueError(f"{path} is of corner {figures.get('corner')}, not {corner}")
    return figures["corner"], figures["slicer"]["aperture_ps"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane run, holding lane.dat and model/figures.json")
    parser.add_argument("--corner", default="", help="corner that the run must be of")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default="doc/img/eye_ss.png")
    parser.add_argument("--start", type=float, default=30e-9, help="first time folded, after start-up")
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    table_path = run / "lane.dat"
    try:
        if not table_path.is_file():
            raise ValueError(f"{table_path} is missing; give the folder of a lane run")
        corner, aperture = run_figures(run, args.corner)
        columns = ["v(dq_rx)", "v(xslice.vref_e)", "v(xslice.vref_o)", "v(xslice.cke)", "v(xslice.cko)"]
        table = waveform.read_table(table_path, columns)
    except (OSError, KeyError, ValueError, MeasureError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    title = args.title or f"Slicer input at {corner}, codes trained on the model"
    time = table["time"]
    keep = time >= args.start
    time = time[keep]
    signal = table["v(dq_rx)"][keep]

    # two-UI traces on the slicer clock grid
    edges = bits.crossings(time, table["v(xslice.cke)"][keep], 0.9)
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    for edge in edges[:-1]:
        window = (time >= edge - UI) & (time < edge + UI)
        axis.plot((time[window] - edge) / UI, signal[window], color="tab:blue", alpha=0.25, linewidth=0.7)

    # references and the odd slicer's mean phase
    axis.axhline(np.mean(table["v(xslice.vref_e)"][keep]), color="tab:red", linewidth=0.8, label="vref even")
    axis.axhline(np.mean(table["v(xslice.vref_o)"][keep]), color="tab:orange", linewidth=0.8,
                 linestyle="--", label="vref odd")
    odd = bits.crossings(time, table["v(xslice.cko)"][keep], 0.9)
    offset = np.median([(o - e) for o in odd for e in edges if 0 < o - e < 2 * UI]) / UI - 1.0
    # sampling instants, the clock edges plus the slicer's aperture
    shift = aperture * 1e-12 / UI
    axis.axvline(shift, color="black", linewidth=0.8, label="even sampling instant")
    axis.axvline(offset + shift, color="gray", linewidth=0.8, linestyle="--", label="odd, one UI back")
    axis.set_xlabel("time from the even slicer clock edge (UI)")
    axis.set_ylabel("slicer input (V)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
