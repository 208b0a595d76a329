#!/usr/bin/env python3
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_route  # noqa: E402

root = pathlib.Path(__file__).resolve().parent.parent
freqs = np.logspace(7, np.log10(5e9), 400)

fig, ax = plt.subplots(figsize=(6.4, 4.0))
for variant, spec in gen_route.VARIANTS.items():
    scale = gen_route.tune(spec["loss_db"])
    gain = 20 * np.log10(abs(gen_route.s21(freqs, scale)))
    ax.semilogx(freqs / 1e9, gain, label=f"{variant} ({spec['loss_db']:.0f} dB)")
    gain_pads = 20 * np.log10(abs(gen_route.s21(freqs, scale, gen_route.CPAD)))
    ax.semilogx(freqs / 1e9, gain_pads, "--", color=ax.lines[-1].get_color(),
                label=f"{variant} with 200 fF pads")

ax.axvline(0.8, color="grey", linewidth=0.8)
ax.set_xlabel("frequency (GHz)")
ax.set_ylabel("|S21| (dB)")
ax.set_title("Route insertion loss, 40 ohm ends")
ax.grid(True, which="both", linewidth=0.3)
ax.legend(fontsize=8)
fig.tight_layout()

out = root / "doc" / "img" / "channel_loss.png"
out.parent.mkdir(parents=True, exist_ok=True)
fig.savefig(out, dpi=120)
