"""Plot the channel model's loss: |H(f)|/|H(0)| of the 3 mm line alone, 40 ohm source to 50 ohm end.

Runs catrak.channel.line_loss (ngspice .ac at tt: rscale = cscale = 1) and writes
docs/channel_loss.png (600 x 400 px) with the 6 GHz point marked.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from catrak import channel  # noqa: E402


def main():
    r = channel.line_loss(os.path.join(ROOT, "bench", "ch_line3mm.sp"), rscale=1.0, cscale=1.0,
                          f_start=1e8, f_stop=20e9)
    db = 20 * np.log10(np.abs(r["h"]) / abs(r["h0"]))
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(r["f"] / 1e9, db, lw=1.5)
    ax.plot([6.0], [-r["loss_db"]], "o", color="C3")
    ax.annotate(f"6 GHz: {-r['loss_db']:.2f} dB", xy=(6.0, -r["loss_db"]),
                xytext=(1.2, -r["loss_db"] - 0.9), arrowprops=dict(arrowstyle="->"))
    ax.set_xlim(0.1, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|H(f)| / |H(0)| (dB)")
    ax.set_title("corner tt: channel model, ngspice .ac, line alone, 40 ohm to 50 ohm", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", "channel_loss.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out, dpi=100)
    print(f"loss_db = {r['loss_db']:.4f}")
    print(f"r_over_wl = {r['r_over_wl']:.4f}")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
