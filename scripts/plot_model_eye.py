"""Plot the model's eye at the sampler input (outp - outn) for a fit.

    python3 scripts/plot_model_eye.py FIT.json --out docs/model_eye_tt.png [--run "command"]

Grey: the PRBS7 waveform that the model makes from the fit's pulses (the victim through
model.receiver, both coupled neighbours with the lane's seeds added linearly); red: the peak-distortion worst 1 and worst 0
(every neighbour bit free, at the neighbours' worst alignment, with the supply's worst droop).
"""
import argparse
import os
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.prbs import prbs7  # noqa: E402
from model.eye import LANE_NB_SEEDS, eye_details  # noqa: E402
from model.fit import load  # noqa: E402
from model.pulse import Pulses  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("fit")
    ap.add_argument("--out", required=True)
    ap.add_argument("--run", default="")
    ap.add_argument("--bits", type=int, default=254)
    a = ap.parse_args(argv)
    f = load(a.fit)
    ui = f["ui_ps"]
    e = eye_details(f)
    c = e["centre_ps"]
    p = Pulses(f)
    tau = np.arange(c - ui, c + ui, 0.5)
    k = p.k_max
    nb = a.bits + 2 * k
    b = prbs7(nb, 0x7F).astype(float)
    ks = np.arange(-k, k + 1)
    n = np.arange(k, k + a.bits)
    idx = n[None, :] - ks[:, None]
    v = p.rx.levels(b.astype(np.uint8), tau, periodic=False)[:, k:k + a.bits]
    for j, seed in enumerate(LANE_NB_SEEDS[: len(p.xtalk)]):
        cx, _ = p.cursors(tau, j)
        v = v + cx @ prbs7(nb, seed).astype(float)[idx]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    x = (tau - c) / ui
    ax.plot(x, v[:, ::4], color="0.6", lw=0.3)
    cur = e["curve"]
    m = (cur["tau"] >= c - ui) & (cur["tau"] <= c + ui)
    xx = (cur["tau"][m] - c) / ui
    ax.plot(xx, cur["worst1"][m], color="r", lw=1.2, label="peak distortion: worst 1 / worst 0")
    ax.plot(xx, cur["worst0"][m], color="r", lw=1.2)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time - eye centre (UI)")
    ax.set_ylabel("outp - outn (mV)")
    ax.set_title(f"Catrak model eye at the sampler input, corner {f['corner']}: "
                 f"{e['height_mv']:.0f} mV, {e['width_ui']:.3f} UI (peak distortion)\n"
                 + textwrap.fill(f"run: {a.run or 'by hand'}", 110) + "\n"
                 + textwrap.fill(f"fit: {f['source']}", 110), fontsize=6)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
