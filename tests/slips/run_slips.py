"""The planted slips against the logic's benches: each patch here (a deliberate test bug, never part
of the design) applied alone to a copy of rtl/ in a temporary folder, and the benches that matter
for it (SELECT) run on that copy with catrak.logicbench's own runner (the benches and their
environment as catrak.logicbench.benches() gives them, the sources from the copy). Prints a
matrix slip x case: `caught` (the case failed), `-` (it passed: the slip was missed) or blank
(not run), then how many slips each case caught.

    python3 tests/slips/run_slips.py [--only SLIP,...] [--out DIR] [--json FILE]

A patch that does not apply, a patch that reaches outside rtl/, a build that fails or a bench that
gives no results stops the run with a non-zero exit (a slip that cannot be run is never a miss or
a catch). One simulation at a time. The benches without the slip are the logic bench's own run
(python3 -m catrak.logicbench), which this does not repeat.
"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from catrak import logicbench as lb  # noqa: E402

# the benches each slip is run against: bench -> cases (None: every case of the bench). The new
# threshold benches (lock, votesum: a few seconds each) run for every slip; the system benches
# only with the cases that reach the slipped block (each costs 20 to 60 s).
NEW = {"lock": None, "votesum": None}
SELECT = {
    "lock_band_2x": {"ctrl": ["track_pinned_is_no_lock", "track_band_is_checked"],
                     "logic": ["train_normal"]},
    "lock_window_long": {"ctrl": ["track_pinned_is_no_lock", "track_band_is_checked"],
                         "logic": ["train_normal"]},
    "lock_balance_win4": {"ctrl": ["track_pinned_is_no_lock", "track_band_is_checked"],
                          "logic": ["train_normal"]},
    "vote_bit1_subtracted": {"vote": None, "logic": ["train_normal", "tracking_follows_drift"],
                             "latency": ["settle_holds_at_fifo_latency"]},
    "verify_always_pass": {"ctrl": ["verify_sees_errors", "verify_timeout"],
                           "logic": ["train_normal"]},
    "verify_timeout_never": {"ctrl": ["verify_sees_errors", "verify_timeout"],
                             "logic": ["train_normal"]},
    "cal_keep_inverted": {"cal": None, "cal_hold": None,
                          "logic": ["train_normal", "cal_cannot_succeed"]},
    "cal_search_short": {"cal": None, "cal_hold": None,
                         "logic": ["train_normal", "cal_cannot_succeed"]},
    # tb_fifo's two stream cases are left out: their writer waits on wfull with no cycle limit,
    # so a slip that holds wfull high hangs them (seen with fifo_gray_bit0)
    "fifo_gray_bit0": {"fifo": ["full_and_empty"], "xfifo": None, "cross": None},
    "fifo_full_compare": {"fifo": ["full_and_empty"], "xfifo": None, "cross": None},
    "fifo_sync_stage_removed": {"fifo": ["full_and_empty"], "xfifo": None, "cross": None},
    "regs_err_cleared_by_read": {"ctrl": ["control_errors", "codes_read_back_and_override",
                                          "codes_are_the_registers"]},
    "regs_cal_readback_wrong": {"ctrl": ["control_errors", "codes_read_back_and_override",
                                         "codes_are_the_registers"]},
    "trim_sar_keep_inverted": {"sar": None, "logic": ["train_normal", "trim_out_of_range"]},
    "centre_rounded_up": {"scan": None, "logic": ["train_normal"],
                          "latency": ["settle_holds_at_fifo_latency"],
                          "ctrl": ["retrain_keeps_trims"]},
}


class SlipError(RuntimeError):
    pass


def patch_path(name):
    p = os.path.join(HERE, name + ".patch")
    if not os.path.isfile(p):
        raise SlipError(f"no patch {p}")
    return p


def check_header(path):
    """A slip's patch must say in its first line that it is a deliberate test bug and touch only
    files under rtl/."""
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or "deliberate test bug" not in lines[0]:
        raise SlipError(f"{path}: the first line does not say it is a deliberate test bug")
    files = [ln.split()[1] for ln in lines if ln.startswith(("--- ", "+++ "))]
    if not files or any(not f.startswith(("a/rtl/", "b/rtl/")) for f in files):
        raise SlipError(f"{path}: touches {files}, not only rtl/")


def slipped_copy(name, dest):
    """rtl/ copied into dest/rtl with the slip applied; returns dest/rtl."""
    p = patch_path(name)
    check_header(p)
    shutil.copytree(os.path.join(ROOT, "rtl"), os.path.join(dest, "rtl"))
    r = subprocess.run(["patch", "-p1", "-s", "--no-backup-if-mismatch", "-d", dest, "-i", p],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise SlipError(f"{name}: patch does not apply: {r.stdout}{r.stderr}")
    return os.path.join(dest, "rtl")


def run_case_set(rtl_dir, bench, cases, build_root, out_dir):
    """Run `bench` (catrak.logicbench.benches()[bench]) on the sources in rtl_dir, only `cases`
    (None: all). Returns {case: passed}; a bench without results raises lb.BenchError."""
    d = lb.benches()[bench]
    srcs = []
    for n in d["src"]:
        p = os.path.join(rtl_dir, n + ".sv")
        if not os.path.isfile(p):
            raise SlipError(f"missing source {p}")
        srcs.append(p)
    env = dict(d["env"], LOGIC_OUT=out_dir)
    r = lb.run_bench(bench, d["top"], srcs, d["module"], build_root, parameters=d.get("params"),
                     extra_env=env, testcase=cases)
    got = {c["name"]: c["passed"] for c in r}
    want = d["cases"] if cases is None else cases
    if sorted(got) != sorted(want):
        raise SlipError(f"bench {bench}: cases {sorted(got)}, expected {sorted(want)}")
    return got


def run_slip(name, work):
    sel = dict(NEW, **SELECT[name])
    res = {}
    with tempfile.TemporaryDirectory(dir=work) as tmp:
        rtl_dir = slipped_copy(name, tmp)
        for bench, cases in sel.items():
            got = run_case_set(rtl_dir, bench, cases, os.path.join(tmp, "sim"),
                               os.path.join(tmp, "figures"))
            for c, ok in got.items():
                res[f"{bench}.{c}"] = ok
    return res


def matrix(results):
    """The matrix's lines and the catches a case: (lines, {case: caught count})."""
    cols = []
    for r in results.values():
        for c in r:
            if c not in cols:
                cols.append(c)
    caught = {c: sum(1 for r in results.values() if c in r and not r[c]) for c in cols}
    w = max(len(s) for s in results) + 2
    lines = ["cases:"] + [f"  [{i:2d}] {c}" for i, c in enumerate(cols)]
    lines.append(" " * w + "".join(f"{i:>4d}" for i in range(len(cols))) + "   caught by")
    for s, r in results.items():
        cells = "".join(f"{('' if c not in r else ('X' if not r[c] else '-')):>4s}" for c in cols)
        n = sum(1 for ok in r.values() if not ok)
        lines.append(f"{s:<{w}s}{cells}   {n}")
    lines.append(" " * w + "".join(f"{caught[c]:>4d}" for c in cols) + "   (slips caught a case)")
    return lines, caught


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default="", help="comma list of slips")
    ap.add_argument("--out", default=None, help="work folder (default a temporary one)")
    ap.add_argument("--json", default=None, help="write the results here")
    args = ap.parse_args(argv)
    names = list(SELECT) if not args.only else args.only.split(",")
    for n in names:
        if n not in SELECT:
            ap.error(f"no slip {n}")
    lb.tools_present()
    work = os.path.abspath(args.out) if args.out else tempfile.mkdtemp(prefix="slips_")
    os.makedirs(work, exist_ok=True)
    results = {}
    t0 = time.time()
    try:
        for n in names:
            t = time.time()
            results[n] = run_slip(n, work)
            k = sum(1 for ok in results[n].values() if not ok)
            print(f"# slip {n}: {k} of {len(results[n])} cases caught it, {time.time() - t:.0f} s",
                  flush=True)
    except (SlipError, lb.BenchError) as e:
        print(f"slips: {e}", file=sys.stderr)
        return 3
    lines, _ = matrix(results)
    print("\n".join(lines))
    print(f"# {len(results)} slips, {time.time() - t0:.0f} s; X caught (the case failed), - missed,"
          f" blank not run")
    if args.json:
        with open(args.json, "w") as f:
            json.dump(results, f, indent=1)
    missed = [n for n, r in results.items() if all(r.values())]
    print(f"slips_missed = {len(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
