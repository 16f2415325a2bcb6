"""What doubling every estimated wire load (the corner parameter wirescale = 2) does to the margins.

    python3 -m catrak.wireload --corner ss [--runs DIR ...] [--out build/wireload] [--allow-failed]

Reads the run folders that `signoff sim signoff/catrak.toml BENCH --corner C --at wirescale=1,2`
leaves for the benches lane, model, sampler_mc and dline (default: each bench's
build/signoff/catrak.sim.BENCH/spec; --runs takes such spec folders, or the catrak.sim.* folders
above them, in any order: each bench must be in exactly one). In each spec folder the bench's
folder holds one folder a variant: C_wirescale_1.0 and C_wirescale_2.0 under `--at`, or C and
C_wirescale_2 for the lane's own wirescale = 2 rows. The wire scale of a variant is the
`.param wirescale=` of its header.spice (else its folder's name, else the corner's own). From
each variant's command.log (the `name = number` lines the bench printed) it takes:
    lane        errors, bits, eye_height_mv, eye_width_ui, lock_error_ps, energy_pj_per_bit,
                cpu_s_per_bit
    model       eye_height_mv, eye_width_ui, timing_margin_ui, track_error_ui,
                track_off_error_ui, vbud_margin_mv (voltage budget's margin), tbud_margin_ps
                (timing budget's margin, linear sum)
    sampler_mc  offset_trimmed_mv
    dline       step_max_ps, range_ps, reversals
and prints one markdown table: each figure at wirescale = 1 and 2, the change (wirescale 2 less
wirescale 1) and, except for counts and a zero at wirescale 1, the change in percent; the bounds
of signoff/catrak.limits.toml that hold at the corner; then the folders read, each with its
command, its command.log's date and the netlist's commit (tree.txt, written by a lane run by
hand; else the HEAD of the git checkout the folder lies in; else "not recorded") and the sha256
of its cells.spice.
Writes the same table to OUT/CORNER.md and the numbers to OUT/CORNER.json.

A missing folder, command.log or figure, a figure that does not parse as a finite number, or two
folders with one wire scale exit 2 naming them, and write nothing. A variant whose command.log
ends in a line that is not a figure (an error; lines starting with # are the model's tables)
failed (the lane's own last line, `lane CORNER: done: ... (N s)`, is not read as one; any other
progress line last is); so did the lane's lock error where it prints lock_error_measured = 0. A
failure is shown as "failed: <reason line>" and exits 1, unless --allow-failed.
"""
import argparse
import datetime
import hashlib
import json
import math
import os
import re
import sys
import tomllib

from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "catrak.limits.toml")
BENCHES = ("lane", "model", "sampler_mc", "dline")
SCALES = (1.0, 2.0)
# bench -> (figure, unit); counts get no percent change
FIGURES = {
    "lane": [("errors", "errors"), ("bits", "bits"), ("eye_height_mv", "mV"),
             ("eye_width_ui", "UI"), ("lock_error_ps", "ps"), ("energy_pj_per_bit", "pJ/b"),
             ("cpu_s_per_bit", "CPU s/b")],
    "model": [("eye_height_mv", "mV"), ("eye_width_ui", "UI"), ("timing_margin_ui", "UI"),
              ("track_error_ui", "UI"), ("track_off_error_ui", "UI"), ("vbud_margin_mv", "mV"),
              ("tbud_margin_ps", "ps")],
    "sampler_mc": [("offset_trimmed_mv", "mV")],
    "dline": [("step_max_ps", "ps"), ("range_ps", "ps"), ("reversals", "steps")],
}
COUNTS = {"lane.errors", "lane.bits", "dline.reversals"}
LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# the last progress line of a bench that ended (catrak.spice.Progress: `WHAT CORNER: done: ... (N s)`,
# which the lane writes after its figures); any other progress line last means it stopped early
DONE = re.compile(r"^\w+ \S+: done: .* \(\d+ s\)$")


class WireloadError(RuntimeError):
    """Something the table needs is missing or garbled."""


def default_runs():
    return [os.path.join(ROOT, "build", "signoff", f"catrak.sim.{b}", "spec") for b in BENCHES]


def find_benches(dirs):
    """bench -> its spec folder, from the given folders (spec folders or the folders above)."""
    found, problems = {}, []
    for d in dirs:
        if not os.path.isdir(d):
            problems.append(f"no run folder {d}")
            continue
        spec = os.path.join(d, "spec") if os.path.isdir(os.path.join(d, "spec")) else d
        here = [b for b in BENCHES if os.path.isdir(os.path.join(spec, b))]
        if not here:
            problems.append(f"{spec} holds none of the benches {', '.join(BENCHES)}")
        for b in here:
            if b in found:
                problems.append(f"bench {b} is in both {found[b]} and {spec}")
            found[b] = spec
    lost = [b for b in BENCHES if b not in found]
    if lost:
        problems.append(f"benches with no run folder: {', '.join(lost)}")
    if problems:
        raise WireloadError("\n".join(problems))
    return found


def corner_scale(corner):
    """The corner's own wirescale in the locked limits file (1.0 if it states none)."""
    try:
        c = spice.corner(corner)
    except spice.SpiceError as e:
        raise WireloadError(str(e)) from e
    return float(c.get("params", {}).get("wirescale", 1.0))


def header_scale(path):
    """The last `.param wirescale=` of a header.spice, or None."""
    val = None
    with open(path) as f:
        for line in f:
            m = re.match(r"(?i)^\s*\.param\s+wirescale\s*=\s*(\S+)", line)
            if m:
                try:
                    val = float(m.group(1))
                except ValueError:
                    raise WireloadError(f"{path}: wirescale {m.group(1)!r} is not a number")
    return val


def variants(bench_dir, corner):
    """wire scale -> variant folder, for the corner's folders in a bench's folder."""
    pat = re.compile(rf"^{re.escape(corner)}(?:_wirescale_(\d+(?:\.\d*)?))?$")
    out, problems = {}, []
    for name in sorted(os.listdir(bench_dir)):
        m = pat.match(name)
        path = os.path.join(bench_dir, name)
        if not m or not os.path.isdir(path):
            continue
        scale = float(m.group(1)) if m.group(1) else corner_scale(corner)
        hdr = os.path.join(path, "header.spice")
        if os.path.isfile(hdr):
            hs = header_scale(hdr)
            if hs is not None and not math.isclose(hs, scale) and m.group(1):
                problems.append(f"{path}: its name says wirescale {scale:g}, its header.spice {hs:g}")
            scale = hs if hs is not None else scale
        if scale in out:
            problems.append(f"two folders at wirescale {scale:g}: {out[scale]} and {path}")
        out[scale] = path
    for s in SCALES:
        if s not in out:
            problems.append(f"no folder at corner {corner}, wirescale {s:g} in {bench_dir}")
    if problems:
        raise WireloadError("\n".join(problems))
    return {s: out[s] for s in SCALES}


def read_log(path):
    """(figures as name -> list of texts, the failure's reason line or None) of a command.log."""
    if not os.path.isfile(path):
        raise WireloadError(f"no {path}")
    with open(path, errors="replace") as f:
        lines = [ln.rstrip() for ln in f]
    figs = {}
    for ln in lines:
        m = LINE.match(ln)
        if m:
            figs.setdefault(m.group(1), []).append(m.group(2))
    meaningful = [ln.strip() for ln in lines if ln.strip() and not ln.lstrip().startswith("#")]
    if meaningful and DONE.match(meaningful[-1]):
        meaningful.pop()
    if not meaningful:
        return figs, "command.log is empty"
    last = meaningful[-1]
    return figs, (None if LINE.match(last) else last)


def number(figs, name, where):
    """The finite number printed under name (once, or always the same), else WireloadError."""
    if name not in figs:
        raise WireloadError(f"{where}: no figure {name}")
    vals = set(figs[name])
    if len(vals) > 1:
        raise WireloadError(f"{where}: {name} printed with different values {sorted(vals)}")
    text = vals.pop()
    try:
        v = float(text)
    except ValueError:
        raise WireloadError(f"{where}: {name} = {text!r} is not a number")
    if not math.isfinite(v):
        raise WireloadError(f"{where}: {name} = {text} is not a finite number")
    return v


def checkout_commit(folder):
    """The commit of the git checkout the folder lies in (its HEAD, and "with changes" where the
    checkout's cells/, bench/, rtl/, catrak/ or model/ differ from it); "not recorded" outside a
    checkout or without git."""
    import subprocess
    try:
        top = subprocess.run(["git", "-C", folder, "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, timeout=20)
        if top.returncode:
            return "not recorded"
        root = top.stdout.strip()
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, timeout=20).stdout.strip()
        diff = subprocess.run(["git", "-C", root, "status", "--porcelain", "--", "cells", "bench",
                               "rtl", "catrak", "model"],
                              capture_output=True, text=True, timeout=20).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "not recorded"
    if not head:
        return "not recorded"
    return head + (" with changes" if diff else "") + " (the checkout the run folder lies in)"


def run_info(folder):
    """Command, date of command.log, netlist commit and cells.spice sha256 of a variant folder."""
    info = {"folder": os.path.abspath(folder)}
    cmd = os.path.join(folder, "command.log.cmd")
    info["command"] = open(cmd).read().strip() if os.path.isfile(cmd) else "not recorded"
    log = os.path.join(folder, "command.log")
    info["date"] = datetime.datetime.fromtimestamp(os.path.getmtime(log)).strftime("%Y-%m-%d %H:%M")
    tree = os.path.join(folder, "tree.txt")
    commit = "not recorded"
    if os.path.isfile(tree):
        t = open(tree).read().splitlines()
        if t and t[0].startswith("commit "):
            commit = t[0][len("commit "):].strip()
            if len(t) > 1 and t[1].startswith("differs"):
                commit += f" (cells/bench/rtl differ from it: {max(0, len(t) - 2)} files)"
    if commit == "not recorded":
        commit = checkout_commit(folder)
    info["commit"] = commit
    cells = os.path.join(folder, "cells.spice")
    info["netlist_sha256"] = (hashlib.sha256(open(cells, "rb").read()).hexdigest()[:12]
                              if os.path.isfile(cells) else "not recorded")
    return info


def limits(bench, fig, corner):
    """The bounds of the specification's rows on bench.fig that hold at the corner, as text."""
    with open(LIMITS, "rb") as f:
        rows = tomllib.load(f).get("spec", [])
    out = []
    for r in rows:
        if r.get("figure") != f"{bench}.{fig}" or corner not in r.get("corners", [corner]):
            continue
        for key, op in (("min", ">="), ("max", "<=")):
            if key in r:
                at = "".join(f" at {k} = {v}" for k, v in r.get("at", {}).items())
                txt = f"{op} {r[key]:g}{at}" + (" (stretch)" if r.get("stretch") else "")
                if txt not in out:
                    out.append(txt)
    return out


def collect(corner, dirs):
    """Every figure at both wire scales. Returns the dict written as CORNER.json."""
    specs = find_benches(dirs)
    problems, runs, rows = [], {}, []
    for b in BENCHES:
        try:
            var = variants(os.path.join(specs[b], b), corner)
        except WireloadError as e:
            problems.append(str(e))
            continue
        runs[b] = {"spec": os.path.abspath(specs[b]), "variants": {}}
        per = {}
        for s, folder in var.items():
            log = os.path.join(folder, "command.log")
            try:
                figs, failed = read_log(log)
            except WireloadError as e:
                problems.append(str(e))
                continue
            runs[b]["variants"][f"{s:g}"] = dict(run_info(folder), failed=failed)
            vals = {}
            for fig, _ in FIGURES[b]:
                if failed:
                    vals[fig] = (None, failed)
                    continue
                if b == "lane" and fig == "lock_error_ps" and \
                        figs.get("lock_error_measured") == ["0"]:
                    why = next((ln for ln in open(log, errors="replace").read().splitlines()
                                if ln.startswith("lane: lock error not measured")),
                               "lock_error_measured = 0")
                    vals[fig] = (None, why.strip())
                    runs[b]["variants"][f"{s:g}"]["failed"] = why.strip()
                    continue
                try:
                    vals[fig] = (number(figs, fig, log), None)
                except WireloadError as e:
                    problems.append(str(e))
            per[s] = vals
        if len(per) < len(SCALES):
            continue
        for fig, unit in FIGURES[b]:
            if any(fig not in per[s] for s in SCALES):
                continue
            (v1, f1), (v2, f2) = per[1.0][fig], per[2.0][fig]
            change = pct = None
            if v1 is not None and v2 is not None:
                change = v2 - v1
                if f"{b}.{fig}" not in COUNTS and v1 != 0:
                    pct = 100.0 * change / abs(v1)
            rows.append({"bench": b, "figure": fig, "unit": unit, "ws1": v1, "ws2": v2,
                         "failed1": f1, "failed2": f2, "change": change, "change_pct": pct,
                         "limits": limits(b, fig, corner)})
    if problems:
        raise WireloadError("\n".join(problems))
    failed = [f"{b} at wirescale {s}: {v['failed']}" for b, r in runs.items()
              for s, v in r["variants"].items() if v["failed"]]
    return {"corner": corner, "scales": list(SCALES), "runs": runs, "figures": rows,
            "failed": failed}


def fmt(v, count=False):
    if count:
        return f"{v:.0f}"
    return f"{v:.5g}"


def cell(v, why, count):
    return f"failed: {why}".replace("|", r"\|") if why else fmt(v, count)


def table(data):
    """The markdown text of CORNER.md."""
    c = data["corner"]
    out = [f"# Every wire load doubled at {c}: margins at wirescale = 1 and wirescale = 2", "",
           "| bench | figure | unit | wirescale = 1 | wirescale = 2 | change | change % | limit at "
           f"{c} |", "|---|---|---|---:|---:|---:|---:|---|"]
    for r in data["figures"]:
        cnt = f"{r['bench']}.{r['figure']}" in COUNTS
        ch = "" if r["change"] is None else "0" if r["change"] == 0 else \
            ("+" if r["change"] > 0 else "") + (fmt(r["change"], cnt) if cnt else f"{r['change']:.4g}")
        pc = "" if r["change_pct"] is None else "0 %" if r["change_pct"] == 0 else \
            f"{r['change_pct']:+.2f} %"
        out.append(f"| {r['bench']} | {r['figure']} | {r['unit']} | "
                   f"{cell(r['ws1'], r['failed1'], cnt)} | {cell(r['ws2'], r['failed2'], cnt)} | "
                   f"{ch} | {pc} | {'; '.join(r['limits'])} |")
    out += ["", "Change: wirescale = 2 less wirescale = 1; percent of |wirescale = 1| (not for "
            "counts). Timing budget's margin: tbud_margin_ps, the linear sum.", "",
            f"Runs read (corner {c}):"]
    for b, r in data["runs"].items():
        for s, v in r["variants"].items():
            out.append(f"- {b}, wirescale = {s}: {v['folder']} (command.log of {v['date']}; "
                       f"netlist commit: {v['commit']}; cells.spice sha256 {v['netlist_sha256']})")
    if data["failed"]:
        out += ["", "Failed:"] + [f"- {x}" for x in data["failed"]]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss", choices=["tt", "ss", "ff"])
    ap.add_argument("--runs", nargs="+", default=None,
                    help="spec folders of signoff sim (default build/signoff/catrak.sim.BENCH/spec)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "wireload"))
    ap.add_argument("--allow-failed", action="store_true",
                    help="a failed bench is shown as failed and does not set the exit status")
    a = ap.parse_args(argv)
    try:
        data = collect(a.corner, a.runs or default_runs())
    except (WireloadError, OSError) as e:
        print("wireload: " + str(e).replace("\n", "\nwireload: "), file=sys.stderr)
        return 2
    text = table(data)
    print(text, end="")
    os.makedirs(a.out, exist_ok=True)
    with open(os.path.join(a.out, f"{a.corner}.md"), "w") as f:
        f.write(text)
    with open(os.path.join(a.out, f"{a.corner}.json"), "w") as f:
        json.dump(data, f, indent=1)
    if data["failed"]:
        print(f"wireload: {len(data['failed'])} failed run(s)"
              + (" (--allow-failed)" if a.allow_failed else ""), file=sys.stderr)
        return 0 if a.allow_failed else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
