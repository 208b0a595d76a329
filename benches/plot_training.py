#!/usr/bin/env python3

import argparse
import pathlib
import sys

COLUMNS = ["word", "state", "de", "ref_even", "ref_odd", "delay", "duty"]
STATES = ["off", "stop", "reset", "start", "fill", "train", "lock", "ready", "fail", "park", "idle", "wake"]
LIMITS = {"state": (0, 11), "de": (0, 3), "ref_even": (0, 63), "ref_odd": (0, 63), "delay": (0, 127),
          "duty": (-32, 31)}


def read_trace(path):
    """Columns of a trace written by 'ulldq_model trace', as lists of ints.

    A wrong header, a short or non-numeric row, a code out of its range or a
    word clock that does not rise is an error, and so is an empty trace."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise ValueError(f"{path}: the first line is not the trace header")
    table = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [int(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not an integer") from None
        for name, value in zip(COLUMNS, values):
            low, high = LIMITS.get(name, (0, None))
            if value < low or (high is not None and value > high):
                raise ValueError(f"{path}:{number}: {name} {value} out of range")
        if table["word"] and values[0] <= table["word"][-1]:
            raise ValueError(f"{path}:{number}: word clock {values[0]} does not rise")
        for name, value in zip(COLUMNS, values):
            table[name].append(value)
    if not table["word"]:
        raise ValueError(f"{path}: no rows")
    return table


def draw(table, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words = table["word"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.0, 5.2), dpi=100,
                                gridspec_kw={"height_ratios": [1.0, 1.6, 1.0]})

    # SEQUENCER STATE
    axes[0].step(words, table["state"], where="post", color="black", linewidth=1.0)
    used = sorted(set(table["state"]))
    axes[0].set_yticks(used)
    axes[0].set_yticklabels([STATES[state] for state in used], fontsize=7)
    axes[0].set_ylabel("sequencer")

    # DELAY AND REFERENCES
    axes[1].step(words, table["delay"], where="post", linewidth=0.8, label="delay")
    axes[1].step(words, table["ref_even"], where="post", linewidth=0.8, label="ref_even")
    axes[1].step(words, table["ref_odd"], where="post", linewidth=0.8, linestyle="--", label="ref_odd")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper left", fontsize=7, ncol=3)

    # DUTY AND DE-EMPHASIS
    axes[2].step(words, table["duty"], where="post", linewidth=0.8, label="duty")
    axes[2].step(words, table["de"], where="post", linewidth=0.8, label="de")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("word clocks after the bring-up command")
    axes[2].legend(loc="lower left", fontsize=7, ncol=2)

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    if title:
        axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", help="trace.csv written by 'ulldq_model trace'")
    parser.add_argument("--out", default="doc/img/training_trace.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        table = read_trace(args.trace)
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    draw(table, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
