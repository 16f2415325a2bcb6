"""Tests of catrak/wireload.py (the table of margins at wirescale = 1 and 2) and
scripts/plot_margins.py on synthetic run folders and json written here: the rows and their
changes, the sign of a change whatever the folders' order and naming, a missing folder, a garbled
figure, a failed bench, and the plot. No simulation."""
import json
import os
import subprocess
import sys

import pytest

from catrak import wireload

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# figures at wirescale 1 and 2; eye heights fall, the delay line's range rises
BASE = {
    "lane": {"errors": (0, 0), "bits": (272, 272), "eye_height_mv": (200.0, 180.0),
             "eye_width_ui": (0.75, 0.70), "lock_error_ps": (5.0, 6.5),
             "energy_pj_per_bit": (0.25, 0.27), "cpu_s_per_bit": (7.5, 7.9),
             "lock_error_measured": (1, 1)},
    "model": {"eye_height_mv": (205.0, 190.0), "eye_width_ui": (0.84, 0.80),
              "timing_margin_ui": (0.51, 0.47), "track_error_ui": (0.10, 0.11),
              "track_off_error_ui": (0.40, 0.42), "vbud_margin_mv": (150.0, 140.0),
              "tbud_margin_ps": (30.0, 27.0), "tbud_margin_ui": (0.36, 0.32)},
    "sampler_mc": {"offset_trimmed_mv": (4.0, 4.5), "samples": (32, 32)},
    "dline": {"step_max_ps": (2.85, 3.2), "range_ps": (317.0, 400.0), "reversals": (0, 0)},
}


def variant(folder, scale, figs, tail=""):
    os.makedirs(folder)
    lines = [f"{k} = {v}" for k, v in figs.items()]
    with open(os.path.join(folder, "command.log"), "w") as f:
        f.write("\n".join(lines) + "\n# | a table line | 1.00 |\n" + tail)
    with open(os.path.join(folder, "header.spice"), "w") as f:
        f.write(f"* ss wirescale={scale}\n.param cscale=1.2\n.param wirescale={scale}\n")
    with open(os.path.join(folder, "command.log.cmd"), "w") as f:
        f.write("cd /x && bash -e -o pipefail -c 'python3 -m catrak.bench'\n")
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write("* cells\n")


def make_runs(tmp, base=BASE, names=("ss_wirescale_1.0", "ss_wirescale_2.0"), lane_names=None,
              order=(0, 1), tails=None):
    """One spec folder a bench, as signoff sim leaves them; returns the folders."""
    tails = tails or {}
    dirs = []
    for bench, figs in base.items():
        spec = tmp / f"catrak.sim.{bench}" / "spec"
        nm = lane_names if bench == "lane" and lane_names else names
        for i in order:
            scale = (1, 2)[i]
            variant(str(spec / bench / nm[i]), scale, {k: v[i] for k, v in figs.items()},
                    tails.get((bench, scale), ""))
        dirs.append(str(spec))
    return dirs


def run(tmp, dirs, *extra):
    out = tmp / "out"
    rc = wireload.main(["--corner", "ss", "--runs", *dirs, "--out", str(out), *extra])
    data = json.load(open(out / "ss.json")) if (out / "ss.json").exists() else None
    return rc, data


def row(data, bench, fig):
    return next(r for r in data["figures"] if r["bench"] == bench and r["figure"] == fig)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("lane_names", [("ss", "ss_wirescale_2"),
                                        ("ss_wirescale_1.0", "ss_wirescale_2.0")])
def test_rows_and_changes(tmp_path, capsys, order, lane_names):
    rc, data = run(tmp_path, make_runs(tmp_path, lane_names=lane_names, order=order))
    assert rc == 0
    r = row(data, "lane", "eye_height_mv")
    assert (r["ws1"], r["ws2"]) == (200.0, 180.0)
    assert r["change"] == pytest.approx(-20.0)
    assert r["change_pct"] == pytest.approx(-10.0)
    assert r["limits"] == [">= 60", ">= 60 at wirescale = 2 (stretch)"]
    r = row(data, "dline", "range_ps")
    assert r["change"] == pytest.approx(83.0) and r["change_pct"] > 0
    assert row(data, "model", "tbud_margin_ps")["change"] == pytest.approx(-3.0)
    assert row(data, "lane", "errors")["change_pct"] is None          # a count: no percent
    assert len(data["figures"]) == 18
    text = capsys.readouterr().out
    assert "| lane | eye_height_mv | mV | 200 | 180 | -20 | -10.00 % | >= 60;" in text
    assert "| dline | range_ps | ps | 317 | 400 | +83 | +26.18 % |" in text
    assert "netlist commit: not recorded" in text
    assert open(tmp_path / "out" / "ss.md").read() == text


def test_rising_figure_swapped_is_negative(tmp_path):
    base = {b: dict(f) for b, f in BASE.items()}
    base["dline"]["range_ps"] = (400.0, 317.0)
    rc, data = run(tmp_path, make_runs(tmp_path, base=base, order=(1, 0)))
    assert rc == 0 and row(data, "dline", "range_ps")["change"] == pytest.approx(-83.0)


def test_commit_from_tree_txt(tmp_path):
    dirs = make_runs(tmp_path)
    lane = tmp_path / "catrak.sim.lane" / "spec" / "lane" / "ss_wirescale_1.0"
    (lane / "tree.txt").write_text("commit 0123abc\nclean\n")
    rc, data = run(tmp_path, dirs)
    assert data["runs"]["lane"]["variants"]["1"]["commit"] == "0123abc"
    assert data["runs"]["lane"]["variants"]["2"]["commit"] == "not recorded"


def test_missing_folder_fails(tmp_path, capsys):
    dirs = make_runs(tmp_path)
    rc, data = run(tmp_path, dirs[:-1] + [str(tmp_path / "nothere")])
    err = capsys.readouterr().err
    assert rc == 2 and data is None
    assert "nothere" in err and "dline" in err


def test_missing_scale_fails(tmp_path, capsys):
    dirs = make_runs(tmp_path)
    os.rename(tmp_path / "catrak.sim.model" / "spec" / "model" / "ss_wirescale_2.0",
              tmp_path / "catrak.sim.model" / "spec" / "model" / "tt_wirescale_2.0")
    rc, _ = run(tmp_path, dirs)
    assert rc == 2 and "wirescale 2" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    base = {b: dict(f) for b, f in BASE.items()}
    del base["model"]["vbud_margin_mv"]
    rc, data = run(tmp_path, make_runs(tmp_path, base=base))
    assert rc == 2 and data is None
    assert "no figure vbud_margin_mv" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["4.0x", "nan", ""])
def test_garbled_number_fails(tmp_path, capsys, bad):
    base = {b: dict(f) for b, f in BASE.items()}
    base["sampler_mc"]["offset_trimmed_mv"] = (4.0, bad)
    rc, data = run(tmp_path, make_runs(tmp_path, base=base))
    assert rc == 2 and data is None
    assert "offset_trimmed_mv" in capsys.readouterr().err


def test_failed_bench_shown_and_exit_nonzero(tmp_path, capsys):
    tails = {("model", 2): "model_bench: characterisation failed: no decision within 14 ps\n"}
    dirs = make_runs(tmp_path, tails=tails)
    rc, data = run(tmp_path, dirs)
    out = capsys.readouterr().out
    assert rc == 1
    r = row(data, "model", "eye_height_mv")
    assert r["ws2"] is None and r["change"] is None
    assert r["failed2"] == "model_bench: characterisation failed: no decision within 14 ps"
    assert "| 205 | failed: model_bench: characterisation failed: no decision within 14 ps |" in out
    rc, _ = run(tmp_path, dirs, "--allow-failed")
    assert rc == 0


def test_lane_lock_error_not_measured_is_failed(tmp_path, capsys):
    base = {b: dict(f) for b, f in BASE.items()}
    base["lane"]["lock_error_measured"] = (1, 0)
    tails = {("lane", 2): "lane: lock error not measured: no decision\nwall_s = 574\n"}
    rc, data = run(tmp_path, make_runs(tmp_path, base=base, tails=tails))
    assert rc == 1
    r = row(data, "lane", "lock_error_ps")
    assert r["failed2"] == "lane: lock error not measured: no decision"
    assert row(data, "lane", "eye_height_mv")["ws2"] == 180.0
    assert any("lock error not measured" in x for x in data["failed"])


def synthetic_json(path, corner, failed=False):
    figs = []
    for b, names in wireload.FIGURES.items():
        for fig, unit in names:
            v1, v2 = BASE[b][fig]
            figs.append({"bench": b, "figure": fig, "unit": unit, "ws1": v1,
                         "ws2": None if failed and fig == "eye_width_ui" else v2,
                         "failed1": None, "failed2": "lane: x" if failed and fig == "eye_width_ui"
                         else None, "change": None, "change_pct": None, "limits": []})
    run_ = {"folder": f"/r/{corner}", "command": "python3 -m catrak.lane", "date": "2025-01-02 03:04",
            "commit": "not recorded", "netlist_sha256": "abc", "failed": None}
    data = {"corner": corner, "scales": [1.0, 2.0], "figures": figs, "failed": [],
            "runs": {"lane": {"spec": "/r", "variants": {"1": run_, "2": run_}}}}
    path.write_text(json.dumps(data))
    return str(path)


def test_plot_margins_writes_png(tmp_path):
    files = [synthetic_json(tmp_path / f"{c}.json", c, failed=(c == "ss")) for c in ("tt", "ss", "ff")]
    out = tmp_path / "m.png"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plot_margins.py"), *files,
                        "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert out.stat().st_size > 1000


def test_plot_margins_missing_input_fails(tmp_path):
    files = [synthetic_json(tmp_path / f"{c}.json", c) for c in ("tt", "ff")]
    out = tmp_path / "m.png"
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plot_margins.py"), *files,
                        str(tmp_path / "ss.json"), "--out", str(out)], capture_output=True, text=True)
    assert p.returncode != 0 and "ss.json" in p.stderr
    assert not out.exists()


@pytest.mark.parametrize("last, failed", [
    ("lane ss: done: 0 errors in 256 bits (2479 s)", None),
    ("lane ss: analysis of the lane runs (1500 s)", "lane ss: analysis of the lane runs (1500 s)"),
    ("lane ss: done: 0 errors in 256 bits", "lane ss: done: 0 errors in 256 bits")])
def test_lane_done_line_is_no_failure(tmp_path, last, failed):
    """The lane ends its log with its progress line `lane CORNER: done: ... (N s)` after its figures:
    that line is no failure; another progress line last (it stopped early) or a garbled one is."""
    tails = {("lane", 1): last + "\n", ("lane", 2): last + "\n"}
    rc, data = run(tmp_path, make_runs(tmp_path, tails=tails))
    r = row(data, "lane", "eye_height_mv")
    assert (r["failed1"], r["failed2"]) == (failed, failed)
    assert rc == (0 if failed is None else 1)
    if failed is None:
        assert (r["ws1"], r["ws2"]) == (200.0, 180.0)


# plot_margins.py --run: one sign-off run's lanes (RUN/spec/lane/CORNER, CORNER_wirescale_2)
RUN_FIGS = {"tt": {"eye_height_mv": 390.0, "eye_width_ui": 0.875, "model_timing_margin_ui": 0.60,
                   "timing_margin_ui": 0.58, "lock_error_ps": 2.8},
            "ss": {"eye_height_mv": 197.0, "eye_width_ui": 0.719, "model_timing_margin_ui": 0.33,
                   "timing_margin_ui": 0.29, "lock_error_ps": 3.3},
            "ss_wirescale_2": {"eye_height_mv": 196.0, "eye_width_ui": 0.703,
                               "model_timing_margin_ui": 0.20, "timing_margin_ui": 0.32,
                               "lock_error_ps": 1.0},
            "ff": {"eye_height_mv": 486.0, "eye_width_ui": 0.938, "model_timing_margin_ui": 0.77,
                   "timing_margin_ui": 0.74, "lock_error_ps": 1.7}}


def plot_margins_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("plot_margins",
                                                  os.path.join(ROOT, "scripts", "plot_margins.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def make_signoff_run(tmp, figs=RUN_FIGS, tails=None):
    tails = tails or {}
    for name, f in figs.items():
        scale = 2 if name.endswith("_wirescale_2") else 1
        variant(str(tmp / "run" / "spec" / "lane" / name), scale, f,
                tails.get(name, f"lane {name}: done: 0 errors in 256 bits (2000 s)\n"))
    return str(tmp / "run")


def fig_of(data, corner, name):
    d = next(x for x in data if x["corner"] == corner)
    return next(r for r in d["figures"] if r["figure"] == name)


def test_plot_margins_run_reads_each_lane(tmp_path):
    mod = plot_margins_module()
    data = mod.run_data(make_signoff_run(tmp_path))
    assert [d["corner"] for d in data] == ["tt", "ss", "ff"]
    r = fig_of(data, "ss", "model_timing_margin_ui")
    assert (r["ws1"], r["ws2"], r["notrun2"]) == (0.33, 0.20, False)   # the two ss lanes, not swapped
    r = fig_of(data, "ss", "timing_margin_ui")
    assert (r["ws1"], r["ws2"]) == (0.29, 0.32)
    r = fig_of(data, "tt", "eye_height_mv")
    assert (r["ws1"], r["ws2"], r["notrun2"], r["failed2"]) == (390.0, None, True, None)
    assert fig_of(data, "ff", "lock_error_ps")["ws1"] == 1.7
    out = tmp_path / "m.png"
    assert mod.main(["--run", str(tmp_path / "run"), "--label", "x", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    titles = [ax.get_title() for ax in mod.plt.gcf().axes[:5]]     # each panel named, in order
    assert titles == [t for _, _, t, _ in mod.RUN_PANELS]


def test_plot_margins_run_failed_lane_marked(tmp_path):
    mod = plot_margins_module()
    run_ = make_signoff_run(tmp_path, tails={"ss_wirescale_2": "lane: no decision in 14 ps\n"})
    r = fig_of(mod.run_data(run_), "ss", "eye_width_ui")
    assert (r["ws1"], r["ws2"], r["failed2"]) == (0.719, None, "lane: no decision in 14 ps")


@pytest.mark.parametrize("damage", ["no_corner", "no_log", "no_figure", "garbled"])
def test_plot_margins_run_missing_or_garbled_fails(tmp_path, capsys, damage):
    mod = plot_margins_module()
    figs = {k: dict(v) for k, v in RUN_FIGS.items()}
    if damage == "no_figure":
        del figs["ff"]["timing_margin_ui"]
    if damage == "garbled":
        figs["tt"]["eye_width_ui"] = "0.8x"
    run_ = make_signoff_run(tmp_path, figs=figs)
    if damage == "no_corner":
        os.rename(os.path.join(run_, "spec", "lane", "ff"), os.path.join(run_, "spec", "lane", "fx"))
    if damage == "no_log":
        os.remove(os.path.join(run_, "spec", "lane", "ss", "command.log"))
    out = tmp_path / "m.png"
    assert mod.main(["--run", run_, "--out", str(out)]) == 2
    assert not out.exists()
    assert capsys.readouterr().err.startswith("plot_margins: ")
    assert mod.main(["--run", str(tmp_path / "nothere"), "--out", str(out)]) == 2


def test_plot_margins_run_unmeasured_lock_marked(tmp_path):
    """A lane that printed lock_error_measured = 0 and no lock_error_ps is marked "not measured";
    a lane with neither, or with lock_error_measured = 1 and no figure, still fails."""
    mod = plot_margins_module()
    figs = {k: dict(v) for k, v in RUN_FIGS.items()}
    del figs["ss_wirescale_2"]["lock_error_ps"]
    figs["ss_wirescale_2"]["lock_error_measured"] = 0
    r = fig_of(mod.run_data(make_signoff_run(tmp_path / "a", figs=figs)), "ss", "lock_error_ps")
    assert (r["ws1"], r["ws2"], r.get("unmeasured2"), r["failed2"]) == (3.3, None, True, None)
    out = tmp_path / "m.png"
    assert mod.main(["--run", str(tmp_path / "a" / "run"), "--out", str(out)]) == 0
    for measured in (None, 1):
        g = {k: dict(v) for k, v in figs.items()}
        if measured is None:
            del g["ss_wirescale_2"]["lock_error_measured"]
        else:
            g["ss_wirescale_2"]["lock_error_measured"] = measured
        run_ = make_signoff_run(tmp_path / f"b{measured}", figs=g)
        assert mod.main(["--run", run_, "--out", str(tmp_path / "n.png")]) == 2
