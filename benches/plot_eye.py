#!/usr/bin/env python3

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lanemeas import bits, waveform  # noqa: E402

UI = 625e-12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="lane.dat written by benches/lane.py")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", default="doc/img/eye_tt.png")
    parser.add_argument("--start", type=float, default=30e-9, help="first time folded, after start-up")
    parser.add_argument("--aperture", type=float, default=0.0, help="slicer bench's aperture_ps at the corner")
    args = parser.parse_args()

    columns = ["v(dq_rx)", "v(xslice.vref_e)", "v(xslice.vref_o)", "v(xslice.cke)", "v(xslice.cko)"]
    table = waveform.read_table(args.table, columns)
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
    shift = args.aperture * 1e-12 / UI
    axis.axvline(shift, color="black", linewidth=0.8, label="even sampling instant")
    axis.axvline(offset + shift, color="gray", linewidth=0.8, linestyle="--", label="odd, one UI back")
    axis.set_xlabel("time from the even slicer clock edge (UI)")
    axis.set_ylabel("slicer input (V)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
