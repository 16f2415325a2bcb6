"""Plot the eye at the sampler input (outp - outn) from a lane run folder: docs/eye_CORNER.png.

Usage: python3 scripts/plot_eye.py build/lane/tt ["the run's command"]   (after `make lane CORNER=tt`)
The optional second argument names the command that made the run folder (default: make lane).
The waveform is folded about the eye centre that the lane's own measurement found; the title names
the run (command, corner, transistors or stand-ins) and its figures.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(run_dir, command=None):
    z = np.load(os.path.join(run_dir, "lane_eye.npz"))
    t, v, ui, c = z["t"], z["v"], float(z["ui"]), float(z["centre"])
    m = (t >= float(z["t_from"])) & (t <= float(z["t_to"]))
    ph = ((t[m] - c) / ui + 1.0) % 2.0 - 1.0          # -1 .. 1 UI around the centre
    corner = str(z["corner"])
    kind = "behavioural stand-ins" if int(z["behavioural"]) else "transistors"
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(ph, v[m] * 1e3, ",", color="tab:blue", alpha=0.3)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time from eye centre (UI, 1 UI = 83.3 ps)")
    ax.set_ylabel("outp - outn (mV)")
    command = command or f"make lane CORNER={corner}"
    ax.set_title(f"{command}, {corner} ({kind}): eye at the sampler input\n"
                 f"height {float(z['height_mv']):.0f} mV, width {float(z['width_ui']):.2f} UI, "
                 f"{int(z['errors'])} errors in {int(z['bits'])} bits", fontsize=9)
    fig.tight_layout()
    out = os.path.join(ROOT, "docs", f"eye_{corner}.png")
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_eye.py RUN_FOLDER [COMMAND]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
