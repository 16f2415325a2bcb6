"""Plot the main margins at wirescale = 1 and 2 over three corners, with the specification's limits.

    python3 scripts/plot_margins.py [build/wireload/tt.json build/wireload/ss.json build/wireload/ff.json]
        [--out docs/margins_wirescale.png]

Reads the json that `python3 -m catrak.wireload --corner C` writes (one a corner; a missing file
fails) and writes a PNG of about 900 x 600 px: grouped bars, one group a corner and one bar a wire
scale, for the lane's eye height and width, the model's timing margin, the sampler's trimmed
offset and the lane's lock error. Each panel carries the limit lines of signoff/catrak.limits.toml
over the corners where they hold; a failed run is marked "failed" where its bar would stand. The
title names the runs: the benches' signoff sim command, the folders' netlist commit (or "not
recorded") and the dates of their command.log.
"""
import argparse
import json
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "catrak.limits.toml")
PANELS = [("lane", "eye_height_mv", "lane eye height (mV)"),
          ("lane", "eye_width_ui", "lane eye width (UI)"),
          ("model", "timing_margin_ui", "model timing margin 1e-12 (UI)"),
          ("sampler_mc", "offset_trimmed_mv", "sampler offset after trim (mV)"),
          ("lane", "lock_error_ps", "lane lock error (ps)")]
COLOURS = {1.0: "tab:blue", 2.0: "tab:orange"}


def spec_limits(figure):
    """[(kind, value, corners or None, stretch)] of the rows on figure at wirescale 1 (no `at`)."""
    with open(LIMITS, "rb") as f:
        rows = tomllib.load(f).get("spec", [])
    out = []
    for r in rows:
        if r.get("figure") != figure or r.get("at"):
            continue
        for key in ("min", "max"):
            if key in r:
                item = (key, float(r[key]), tuple(r["corners"]) if "corners" in r else None,
                        bool(r.get("stretch")))
                if item not in out:
                    out.append(item)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", nargs="*", default=[os.path.join(ROOT, "build", "wireload", f"{c}.json")
                                                for c in ("tt", "ss", "ff")])
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "margins_wirescale.png"))
    a = ap.parse_args(argv)
    data = []
    for path in a.json:
        if not os.path.isfile(path):
            print(f"plot_margins: no {path} (python3 -m catrak.wireload --corner C writes it)",
                  file=sys.stderr)
            return 2
        with open(path) as f:
            data.append(json.load(f))
    corners = [d["corner"] for d in data]

    fig, axes = plt.subplots(2, 3, figsize=(9, 6), dpi=100)
    axes = axes.ravel()
    width = 0.38
    for ax, (bench, name, label) in zip(axes, PANELS):
        for i, d in enumerate(data):
            r = next((x for x in d["figures"] if x["bench"] == bench and x["figure"] == name), None)
            if r is None:
                print(f"plot_margins: {d['corner']}: no figure {bench}.{name}", file=sys.stderr)
                return 2
            for j, s in enumerate((1.0, 2.0)):
                x = i + (j - 0.5) * width
                v, why = r[f"ws{j + 1}"], r[f"failed{j + 1}"]
                if v is None:
                    ax.text(x, 0, "failed", rotation=90, ha="center", va="bottom", fontsize=7,
                            color="red")
                    continue
                ax.bar(x, v, width, color=COLOURS[s], label=f"wirescale = {s:g}" if i == 0 else None)
        for kind, val, where, stretch in spec_limits(f"{bench}.{name}"):
            for i, c in enumerate(corners):
                if where is None or c in where:
                    ax.hlines(val, i - 0.5, i + 0.5, colors="red",
                              linestyles=":" if stretch else "--", linewidth=1.2)
            first = next(i for i, c in enumerate(corners) if where is None or c in where)
            ax.text(first - 0.5, val, f"{'>=' if kind == 'min' else '<='} {val:g}"
                    + (f" ({', '.join(where)})" if where else "") + (" stretch" if stretch else ""),
                    ha="left", va="bottom", fontsize=7, color="red",
                    bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1})
        ax.set_xticks(range(len(corners)), corners)
        ax.set_title(label, fontsize=9)
        ax.tick_params(labelsize=8)
        ax.grid(axis="y", alpha=0.3)
    axes[-1].axis("off")
    axes[-1].legend(*axes[0].get_legend_handles_labels(), fontsize=8, loc="lower left")
    commits = sorted({v["commit"] for d in data for r in d["runs"].values()
                      for v in r["variants"].values()})
    dates = sorted({v["date"][:10] for d in data for r in d["runs"].values()
                    for v in r["variants"].values()})
    notes = ["runs read:"]
    for d in data:
        n = sum(len(r["variants"]) for r in d["runs"].values())
        notes.append(f"{d['corner']}: {len(d['runs'])} benches, {n} folders"
                     + (f", {len(d['failed'])} failed" if d["failed"] else ""))
    notes += ["red: limits of signoff/catrak.limits.toml", "(dotted: stretch)"]
    axes[-1].text(0, 1, "\n".join(notes), va="top", fontsize=8, transform=axes[-1].transAxes)
    fig.suptitle("Margins with every wire load doubled: signoff sim signoff/catrak.toml BENCH "
                 f"--corner C --at wirescale=1,2 ({', '.join(corners)})\nnetlist commit: "
                 f"{', '.join(commits)}; command.log dates {', '.join(dates)}", fontsize=9)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
