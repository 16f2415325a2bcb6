"""Plot the main margins at wirescale = 1 and 2 over three corners, with the specification's limits.

    python3 scripts/plot_margins.py [build/wireload/tt.json build/wireload/ss.json build/wireload/ff.json]
        [--out docs/margins_wirescale.png]
    python3 scripts/plot_margins.py --run build/signoff/catrak [--label "the run's name"]
        [--out docs/margins_wirescale.png]

Reads the json that `python3 -m catrak.wireload --corner C` writes (one a corner; a missing file
fails) and writes a PNG of about 900 x 600 px: grouped bars, one group a corner and one bar a wire
scale, for the lane's eye height and width, the model's timing margin, the sampler's trimmed
offset and the lane's lock error. Each panel carries the limit lines of signoff/catrak.limits.toml
over the corners where they hold; a failed run is marked "failed" where its bar would stand. The
title names the runs: the benches' signoff sim command, the folders' netlist commit (or "not
recorded") and the dates of their command.log.

With --run, the figures come from one sign-off run's lane benches instead (RUN/spec/lane/CORNER and
RUN/spec/lane/CORNER_wirescale_2, the `name = number` lines of their command.log, read as
catrak.wireload reads them): the lane's eye height and width, the model's 1e-12 timing margin that
the lane prints (model_timing_margin_ui, the model bench's timing_margin_ui on the same fit), the
lane's own margin with its measured strobe jitter and lock error (timing_margin_ui) and the lane's
lock error, at tt, ss and ff, each at wirescale 2 where the run holds that lane; a corner and wire
scale the run did not hold is marked "not run", and a lane that printed lock_error_measured = 0
(its detector's votes gave no lock point to read; its command.log says why) "not measured" in the
lock-error panel. --label names the run in the title (default: the
commit of the checkout the run folder lies in). A missing lane folder at wirescale 1, a missing
command.log or figure, or a figure that is not a finite number exits 2 and writes nothing; a lane
whose command.log ends in an error is marked "failed".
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
sys.path.insert(0, ROOT)
from catrak import wireload  # noqa: E402
LIMITS = os.path.join(ROOT, "signoff", "catrak.limits.toml")
PANELS = [("lane", "eye_height_mv", "lane eye height (mV)"),
          ("lane", "eye_width_ui", "lane eye width (UI)"),
          ("model", "timing_margin_ui", "model timing margin 1e-12 (UI)"),
          ("sampler_mc", "offset_trimmed_mv", "sampler offset after trim (mV)"),
          ("lane", "lock_error_ps", "lane lock error (ps)")]
# --run: (bench, figure printed by the lane, title, the row figure whose limits it carries)
RUN_PANELS = [("lane", "eye_height_mv", "lane eye height (mV)", "lane.eye_height_mv"),
              ("lane", "eye_width_ui", "lane eye width (UI)", "lane.eye_width_ui"),
              ("lane", "model_timing_margin_ui", "model timing margin 1e-12 (UI)",
               "model.timing_margin_ui"),
              ("lane", "timing_margin_ui", "lane's 1e-12 margin, its strobe jitter (UI)", None),
              ("lane", "lock_error_ps", "lane lock error (ps)", "lane.lock_error_ps")]
RUN_CORNERS = ("tt", "ss", "ff")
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


def run_data(run_dir):
    """The plot's data (one dict a corner, as catrak.wireload's json) from a sign-off run's lanes."""
    lane = os.path.join(run_dir, "spec", "lane")
    if not os.path.isdir(lane):
        raise wireload.WireloadError(f"no lane bench folder {lane}")
    data = []
    for corner in RUN_CORNERS:
        folders = {1.0: os.path.join(lane, corner), 2.0: os.path.join(lane, f"{corner}_wirescale_2")}
        if not os.path.isdir(folders[1.0]):
            raise wireload.WireloadError(f"no lane folder {folders[1.0]}")
        logs, variants = {}, {}
        for scale, folder in folders.items():
            if not os.path.isdir(folder):
                continue
            log = os.path.join(folder, "command.log")
            logs[scale] = wireload.read_log(log)
            variants[f"{scale:g}"] = wireload.run_info(folder)
        figs, failed = [], []
        for _, name, _, _ in RUN_PANELS:
            r = {"bench": "lane", "figure": name}
            for j, scale in enumerate((1.0, 2.0), start=1):
                r[f"ws{j}"], r[f"failed{j}"], r[f"notrun{j}"] = None, None, scale not in logs
                if scale not in logs:
                    continue
                vals, why = logs[scale]
                if why is not None:
                    r[f"failed{j}"] = why
                    failed.append(f"{folders[scale]}: {why}")
                    continue
                if name == "lock_error_ps" and name not in vals and \
                        vals.get("lock_error_measured") == ["0"]:
                    r[f"unmeasured{j}"] = True      # the lane printed why (its command.log)
                    continue
                r[f"ws{j}"] = wireload.number(vals, name, folders[scale])
            figs.append(r)
        data.append({"corner": corner, "figures": figs, "failed": sorted(set(failed)),
                     "runs": {"lane": {"spec": lane, "variants": variants}}})
    return data


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", nargs="*", default=[os.path.join(ROOT, "build", "wireload", f"{c}.json")
                                                for c in ("tt", "ss", "ff")])
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "margins_wirescale.png"))
    ap.add_argument("--run", help="a sign-off run's folder: plot its lanes' figures instead")
    ap.add_argument("--label", help="with --run: the run's name in the title")
    a = ap.parse_args(argv)
    data = []
    if a.run:
        try:
            data = run_data(a.run)
        except wireload.WireloadError as e:
            print(f"plot_margins: {e}", file=sys.stderr)
            return 2
        panels = RUN_PANELS
    else:
        for path in a.json:
            if not os.path.isfile(path):
                print(f"plot_margins: no {path} (python3 -m catrak.wireload --corner C writes it)",
                      file=sys.stderr)
                return 2
            with open(path) as f:
                data.append(json.load(f))
        panels = [(b, n, t, f"{b}.{n}") for b, n, t in PANELS]
    corners = [d["corner"] for d in data]

    fig, axes = plt.subplots(2, 3, figsize=(9, 6), dpi=100)
    axes = axes.ravel()
    width = 0.38
    for ax, (bench, name, label, limit_figure) in zip(axes, panels):
        for i, d in enumerate(data):
            r = next((x for x in d["figures"] if x["bench"] == bench and x["figure"] == name), None)
            if r is None:
                print(f"plot_margins: {d['corner']}: no figure {bench}.{name}", file=sys.stderr)
                return 2
            for j, s in enumerate((1.0, 2.0)):
                x = i + (j - 0.5) * width
                v, why = r[f"ws{j + 1}"], r[f"failed{j + 1}"]
                if v is None:
                    notrun = r.get(f"notrun{j + 1}") and why is None
                    unmeasured = r.get(f"unmeasured{j + 1}") and why is None
                    text = "not run" if notrun else "not measured" if unmeasured else "failed"
                    ax.text(x, 0, text, rotation=90, ha="center", va="bottom", fontsize=7,
                            color="grey" if notrun or unmeasured else "red")
                    continue
                bar_label = f"wirescale = {s:g}"
                seen = ax.get_legend_handles_labels()[1]
                ax.bar(x, v, width, color=COLOURS[s], label=None if bar_label in seen else bar_label)
        for kind, val, where, stretch in (spec_limits(limit_figure) if limit_figure else []):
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
    if a.run:
        fig.suptitle("Margins with every wire load doubled: the lanes (transistors) of "
                     f"{a.label or 'the sign-off run in ' + a.run}\nnetlist commit: "
                     f"{', '.join(commits)}", fontsize=9)
    else:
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
