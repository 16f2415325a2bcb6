"""The planted slips against the logic's benches: each patch here (a deliberate test bug, never part
of the design) applied alone to a copy of rtl/ in a temporary folder, and the benches that matter
for it (SELECT) run on that copy with catrak.logicbench's own runner (the benches and their
environment as catrak.logicbench.benches() gives them, the sources from the copy). Prints a
matrix slip x case: `caught` (the case failed), `-` (it passed: the slip was missed) or blank
(not run), then how many slips each case caught.

    python3 tests/slips/run_slips.py [--only SLIP,...] [--out DIR] [--json FILE] [--jobs N]

A patch that does not apply, a patch that reaches outside rtl/, a build that fails or a bench that
gives no results stops the run with a non-zero exit (a slip that cannot be run is never a miss or
a catch). One simulation at a time, or with --jobs N up to N slips at once (each in a child run
of this script with --only, one simulation each; a child that fails stops the run). The benches without the slip are the logic bench's own run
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

# the benches each slip is run against: bench -> cases (None: every case of the bench). The
# threshold benches (lock, votesum: a few seconds each) run for every slip; the system benches
# (logic, the control bench's three parts ctrl, ctrl_b, ctrl_c, latency: 20 to 60 s a case) only
# with the cases that reach the slipped block. The control bench's cases, by part:
#   (the groups: catrak/logicbench.py's ctrl_groups; CTRL() below files each case under its group)
# The control and system benches have catrak_logic on top, without the crossing (its rx_err is
# an input there), so the FIFO's slips run against the FIFO benches (fifo: word_fifo's general
# kind; xfifo: the crossing's ELASTIC kind; cross: catrak_crossing) and the crossing's and
# catrak_top's against those and the top bench (top: catrak_top, the re-centre through the bus).
# Every FIFO case has a cycle limit (BENCH_LIMIT_NS), so tb_fifo's stream cases run too.
def CTRL(*cases):
    """{control bench group: [cases]} for cases of tests/cocotb/tb_ctrl.py, each filed under the
    group of catrak/logicbench.py that runs it."""
    groups = {k: v["cases"] for k, v in lb.benches().items() if v["module"] == "tb_ctrl"}
    out = {}
    for c in cases:
        g = [k for k, v in groups.items() if c in v]
        if len(g) != 1:
            raise RuntimeError(f"control case {c} is in {len(g)} groups")
        out.setdefault(g[0], []).append(c)
    return out


NEW = {"lock": None, "votesum": None}
LOCK_SYS = dict(CTRL("track_pinned_is_no_lock", "track_band_is_checked", "track_en_rules"),
                logic=["train_normal"])
VERIFY_SYS = dict(CTRL("verify_sees_errors", "verify_timeout", "verify_counts_own_words",
                       "recentre_once_before_verify"), logic=["train_normal"])
CAL_SYS = {"cal": None, "cal_hold": None, "logic": ["train_normal", "cal_cannot_succeed"]}
FIFO = {"fifo": None, "xfifo": None, "cross": None}
REGS = CTRL("control_errors", "codes_read_back_and_override", "codes_are_the_registers",
            "crossing_error_sticky", "code_writes_every_state")
SELECT = {
    "lock_band_2x": LOCK_SYS,
    "lock_window_long": LOCK_SYS,
    "lock_balance_win4": LOCK_SYS,
    "vote_bit1_subtracted": {"vote": None, "logic": ["train_normal", "tracking_follows_drift"],
                             "latency": ["settle_holds_at_fifo_latency"]},
    "verify_always_pass": VERIFY_SYS,
    "verify_timeout_never": VERIFY_SYS,
    "cal_keep_inverted": CAL_SYS,
    "cal_search_short": CAL_SYS,
    "fifo_gray_bit0": FIFO,
    "fifo_full_compare": FIFO,
    "fifo_sync_stage_removed": FIFO,
    "regs_err_cleared_by_read": REGS,
    "regs_cal_readback_wrong": REGS,
    "trim_sar_keep_inverted": {"sar": None, "logic": ["train_normal", "trim_out_of_range"]},
    "regs_recentre_writes_track_en": CTRL("recentre_write_every_state", "track_en_rules",
                                          "recentre_once_before_verify"),
    "top_recentre_tied_off": {"top": None, "reset_catrak_top": None},
    "cross_write_early": dict(FIFO, top=None),
    "centre_rounded_up": dict({"scan": None, "logic": ["train_normal"],
                               "latency": ["settle_holds_at_fifo_latency"]},
                              **CTRL("retrain_keeps_trims")),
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


def run_case_set(rtl_dir, bench, cases, build_root, out_dir, messages=False):
    """Run `bench` (catrak.logicbench.benches()[bench]) on the sources in rtl_dir, only `cases`
    (None: all). Returns {case: passed}, or with messages {case: (passed, its failure message)};
    a bench without results raises lb.BenchError."""
    d = lb.benches()[bench]
    srcs = []
    for n in d["src"]:
        p = os.path.join(rtl_dir, n + ".sv")
        if not os.path.isfile(p):
            raise SlipError(f"missing source {p}")
        srcs.append(p)
    env = dict(d["env"], LOGIC_OUT=out_dir)
    # (None: the bench's own case list, which for the control bench's parts is its share)
    r = lb.run_bench(bench, d["top"], srcs, d["module"], build_root, parameters=d.get("params"),
                     extra_env=env, testcase=cases if cases is not None else d.get("testcase"))
    got = {c["name"]: c["passed"] for c in r}
    want = d["cases"] if cases is None else cases
    if sorted(got) != sorted(want):
        raise SlipError(f"bench {bench}: cases {sorted(got)}, expected {sorted(want)}")
    if messages:
        return {c["name"]: (c["passed"], c["message"]) for c in r}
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


def run_children(names, work, jobs):
    """Each slip in a child run of this script (--only NAME --json), at most `jobs` at once.
    Returns {slip: results} in the order of names; a child that fails raises SlipError."""
    todo, running, got = list(names), {}, {}
    while todo or running:
        while todo and len(running) < jobs:
            n = todo.pop(0)
            d = os.path.join(work, n)
            os.makedirs(d, exist_ok=True)
            js = os.path.join(d, "result.json")
            log = open(os.path.join(d, "run.log"), "w")
            pr = subprocess.Popen([sys.executable, os.path.abspath(__file__), "--only", n,
                                   "--out", d, "--json", js], stdout=log,
                                  stderr=subprocess.STDOUT)
            running[n] = (pr, js, log, time.time())
        time.sleep(1.0)
        for n, (pr, js, log, t) in list(running.items()):
            if pr.poll() is None:
                continue
            log.close()
            del running[n]
            if pr.returncode != 0 or not os.path.isfile(js):
                for q, _, lg, _ in running.values():
                    q.terminate()
                    q.wait()
                    lg.close()
                raise SlipError(f"{n}: child run failed (exit {pr.returncode}); see {log.name}")
            with open(js) as f:
                r = json.load(f)
            if sorted(r) != [n] or not r[n]:
                raise SlipError(f"{n}: child run gave {sorted(r)}")
            got[n] = r[n]
            k = sum(1 for ok in got[n].values() if not ok)
            print(f"# slip {n}: {k} of {len(got[n])} cases caught it, {time.time() - t:.0f} s",
                  flush=True)
    return {n: got[n] for n in names}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default="", help="comma list of slips")
    ap.add_argument("--out", default=None, help="work folder (default a temporary one)")
    ap.add_argument("--json", default=None, help="write the results here")
    ap.add_argument("--jobs", type=int, default=1, help="slips run at once (child runs)")
    args = ap.parse_args(argv)
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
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
        if args.jobs == 1:
            for n in names:
                t = time.time()
                results[n] = run_slip(n, work)
                k = sum(1 for ok in results[n].values() if not ok)
                print(f"# slip {n}: {k} of {len(results[n])} cases caught it,"
                      f" {time.time() - t:.0f} s", flush=True)
        else:
            results = run_children(names, work, args.jobs)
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
