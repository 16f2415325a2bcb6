"""The logic bench: every cocotb bench of the SystemVerilog logic (tests/cocotb/tb_*.py, on Icarus
through cocotb_tools.runner) and the Icarus reset test, with their figures.

    python3 -m catrak.logicbench [--out DIR] [--jobs N]

Benches: the system bench of catrak_logic closed around the model (model.slice.Slice at the
synthetic typical fit tests/cases/fit_synthetic_tt.json, fixed seeds): normal training, a
calibration that can't succeed, a trim out of range, time-outs in three steps, tracking under a
supply ramp; the control bench on the same plant (a pinned loop and a sweeping one are no lock,
VERIFY sees errors and times out, retrain keeps the trims, a start, a write and an abort while busy and the
sticky errors, the codes' read-back and override, a delay-line write that meets a tracking step,
the pinned flag, a RECENTRE write in every state); the per-bit read deskew on a plant of known
eyes (dskw, dskw_b: sixteen known skews, each end of the range at and one code past, each DSKW
write in every state, reset values, its time-out, an abort in it); the same plant with the word FIFO's worst 3
read cycles in the loop and stale words spoilt (latency: SETTLE's reset value holds, one less is
seen; tracking with the FIFO's fourth cycle of a drifted read point); catrak_logic's vote sum bit
by bit (votesum); catrak_top with the crossing's re-centre asked for through the register bus
(top); the word FIFO and the crossing under drift (fifo, xfifo, cross: the words in order, a
loss flagged, a re-centre, each write's word stood one rck period); the unit benches against their Python twins (trim search, tracking accumulator,
lock check with each of its limits at and one past, calibration by search, the eye scan's run
selection, PRBS7 checker, votes, TX stream generator, RX last 2:1); the framing bench (a behavioural pair of rx_dmx4 with their divider reset in
front of rx_last2to1, every start state); the reset test of catrak_logic, tx_prbs8, rx_last2to1
and catrak_top. Prints

    failures = N          failing cases, not counting listed misses
    unknown_outputs = N   outputs with an X or Z bit in the reset test
    cases = N             cases run
    listed_misses = N     failing cases kept in as listed misses (each printed with its reason)

A bench that crashes (no results, a case missing, an unread file) or a missing simulator exits
non-zero: a check that can't run is never a pass. Under signoff the run folder is $SIGNOFF_DIR.
The benches simulate no process corner (digital logic); their fit is the synthetic one, so the
figures say nothing about a corner's analog margins.
"""
import argparse
import json
import os
import shutil
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
TB = os.path.join(ROOT, "tests", "cocotb")
FIT = os.path.join(ROOT, "tests", "cases", "fit_synthetic_tt.json")

LOGIC_SRC = ["tx_prbs8", "rx_last2to1", "rst_sync", "word_fifo", "catrak_crossing", "catrak_top",
             "prbs7_chk16", "pd_vote8", "trim_sar", "track_acc", "eye_scan", "dskw_search", "catrak_cal",
             "lock_chk", "train_seq", "catrak_regs", "catrak_logic"]
RESET_TOPS = ["catrak_logic", "tx_prbs8", "rx_last2to1", "catrak_top"]

# Cases that fail and stay in, with the reason: (bench, case) -> reason. Counted as
# listed_misses, not failures, and printed every run.
LISTED_MISSES = {}


class BenchError(RuntimeError):
    pass


def rtl(*names):
    """Paths of rtl/<name>.sv, each of which must exist."""
    out = []
    for n in names:
        p = os.path.join(RTL, n + ".sv")
        if not os.path.isfile(p):
            raise BenchError(f"missing source {p}")
        out.append(p)
    return out


def benches():
    """The benches: name -> dict(top, sources, module, env, cases (names expected))."""
    b = {
        "logic": dict(top="catrak_logic", src=LOGIC_SRC, module="tb_logic",
                      env={"LOGIC_FIT": FIT, "LOGIC_SLICE_SEED": "1", "LOGIC_PLANT_SEED": "1"},
                      cases=["train_normal", "cal_cannot_succeed", "trim_out_of_range",
                             "timeout_fires", "tracking_follows_drift", "trim_timeout",
                             "cal_timeout"]),
        # the control bench (tests/cocotb/tb_ctrl.py) in four runs side by side, its nineteen cases
        # grouped by their times (one run of all eighteen took 629 s, longer than the rest of the
        # logic bench; the groups took about 240 s each in a run of 61 cases at a load of 17)
    }
    ctrl_groups = {
        "ctrl": ["abort_in_track_and_verify", "codes_read_back_and_override", "verify_sees_errors"],
        "ctrl_b": ["verify_counts_own_words", "track_pinned_is_no_lock", "refused_start_each_step",
                   "dline_write_wins", "recentre_write_every_state"],
        "ctrl_c": ["recentre_once_before_verify", "code_writes_every_state", "track_band_is_checked",
                   "track_en_rules"],
        "ctrl_d": ["retrain_keeps_trims", "crossing_error_sticky", "verify_timeout",
                   "codes_are_the_registers", "writes_between_start_and_busy", "control_errors",
                   "abort_right_after_start"],
    }
    for name, part in ctrl_groups.items():
        b[name] = dict(top="catrak_logic", src=LOGIC_SRC, module="tb_ctrl",
                       env={"LOGIC_FIT": FIT, "LOGIC_SLICE_SEED": "1", "LOGIC_PLANT_SEED": "1"},
                       cases=part, testcase=part)
    # the per-bit read deskew (tests/cocotb/tb_dskw.py) in two runs side by side
    dskw_groups = {
        "dskw": ["dskw_known_skews", "dskw_threshold_up", "dskw_reset_values", "dskw_timeout"],
        "dskw_b": ["dskw_threshold_down", "dskw_writes_every_state", "dskw_abort"],
    }
    for name, part in dskw_groups.items():
        b[name] = dict(top="catrak_logic", src=LOGIC_SRC, module="tb_dskw", env={},
                       cases=part, testcase=part)
    b.update({
        # the system bench's plant with the word FIFO's worst 3 read cycles of a read point just
        # re-centred: SETTLE at reset holds; and tracking with the fourth cycle of a drifted one
        "latency": dict(top="catrak_logic", src=LOGIC_SRC, module="tb_latency",
                        env={"LOGIC_FIT": FIT, "LOGIC_SLICE_SEED": "1", "LOGIC_PLANT_SEED": "1"},
                        cases=["settle_holds_at_fifo_latency", "settle_holds_at_need",
                               "settle_one_short_is_seen", "tracking_at_drifted_read_point"]),
        "sar": dict(top="trim_sar", src=["trim_sar"], module="tb_sar", env={},
                    cases=["sar_equals_python_twin"]),
        "track": dict(top="track_acc", src=["track_acc"], module="tb_track", env={},
                      cases=["accumulator_equals_twin"]),
        "lock": dict(top="lock_chk", src=["lock_chk"], module="tb_lock", env={},
                     cases=["lock_equals_twin", "lock_band_threshold", "lock_balance_threshold",
                            "lock_window_length"]),
        # catrak_logic's sum of the sixteen bits' votes (the accumulator's and the lock check's)
        "votesum": dict(top="catrak_logic", src=LOGIC_SRC, module="tb_votesum", env={},
                        cases=["vote_sum_each_bit"]),
        "cal": dict(top="catrak_cal", src=["catrak_cal"], module="tb_cal", env={},
                    cases=["cal_equals_twin"]),
        # the calibration's outputs over time: what the CAL register and CAL_FAIL read
        "cal_hold": dict(top="catrak_cal", src=["catrak_cal"], module="tb_cal_hold", env={},
                         cases=["results_hold"]),
        "scan": dict(top="eye_scan", src=["eye_scan"], module="tb_scan", env={},
                     cases=["scan_equals_reference"]),
        "chk": dict(top="prbs7_chk16", src=["prbs7_chk16"], module="tb_chk", env={},
                    cases=["checker_counts"]),
        "vote": dict(top="pd_vote8", src=["pd_vote8"], module="tb_vote", env={},
                     cases=["votes_equal_reference"]),
        # (the FIFO benches' BENCH_LIMIT_NS: each case's limit in simulated ns, cocotb's
        # timeout_time, so that a broken FIFO fails its case instead of hanging the bench)
        "fifo": dict(top="word_fifo", src=["word_fifo"], module="tb_fifo",
                     env={"BENCH_LIMIT_NS": "60000"},
                     cases=["words_in_order_slow_reader", "words_in_order_fast_reader",
                            "full_and_empty"]),
        # word_fifo as catrak_crossing has it: four words, ELASTIC (re-centred read point, rerr)
        "xfifo": dict(top="word_fifo", src=["word_fifo"], module="tb_xfifo",
                      env={"BENCH_LIMIT_NS": "100000"},
                      params={"AW": 2, "ELASTIC": 1},
                      cases=["equal_rates_every_phase", "drift_within_stated_range",
                             "drift_to_loss_each_phase", "recentre_on_request", "recentre_each_pointer",
                             "slower_reader_flags_loss"]),
        # catrak_crossing: the sixteen bits' last 2:1 and the FIFO into clk
        "cross": dict(top="catrak_crossing", src=["rst_sync", "rx_last2to1", "word_fifo",
                                                  "catrak_crossing"],
                      module="tb_cross", env={"BENCH_LIMIT_NS": "60000"},
                      cases=["words_in_order_every_phase", "drift_and_recentre",
                             "write_after_word_settles", "read_latency_under_drift"]),
    })
    # catrak_top (the flow's block): the crossing's re-centre asked for through the register bus
    b["top"] = dict(top="catrak_top", src=LOGIC_SRC, module="tb_top",
                    env={"BENCH_LIMIT_NS": "60000"}, cases=["recentre_by_register_write"])
    for seed in (127, 1, 0x55):
        b[f"tx_{seed}"] = dict(top="tx_prbs8_cosim", src=["tx_prbs8", "tx_prbs8_cosim"],
                               module="tb_tx", env={"PRBS_SEED": str(seed)},
                               params={"SEED": seed}, cases=["words_match_prbs_model"])
    b["rx2"] = dict(top="rx_last2to1_cosim", src=["rx_last2to1", "rx_last2to1_cosim"],
                    module="tb_rx2", env={}, cases=["words_in_line_order"])
    b["framing"] = dict(top="rx_last2to1_cosim", src=["rx_last2to1", "rx_last2to1_cosim"],
                        module="tb_framing", env={},
                        cases=["each_start_state", "random_framing_per_bit", "no_reset_misframes"])
    for top in RESET_TOPS:
        b[f"reset_{top}"] = dict(top=top, src=LOGIC_SRC, module="tb_reset",
                                 env={"RESET_TOP": top}, cases=["no_unknown_after_reset"],
                                 reset=True)
    return b


def read_results(path):
    """Test cases of a cocotb results XML (JUnit form): list of {name, passed, message}."""
    if not os.path.isfile(path):
        raise BenchError(f"results file missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise BenchError(f"results file garbled: {path}: {e}") from e
    cases = []
    for tc in root.iter("testcase"):
        if not tc.get("name"):
            raise BenchError(f"results file has a case without a name: {path}")
        bad = [c for c in tc if c.tag in ("failure", "error")]
        skipped = [c for c in tc if c.tag == "skipped"]
        msg = "; ".join((c.get("message") or c.text or c.tag).strip()[:300] for c in bad + skipped)
        cases.append({"name": tc.get("name"), "passed": not bad and not skipped, "message": msg})
    if not cases:
        raise BenchError(f"results file holds no test case: {path}")
    return cases


def read_reset(path):
    """The reset test's record: (outputs checked, unknown outputs). Missing or garbled fails."""
    if not os.path.isfile(path):
        raise BenchError(f"reset record missing: {path}")
    try:
        with open(path) as f:
            r = json.load(f)
        n, k = int(r["checks"]), int(r["unknown_outputs"])
    except (ValueError, KeyError, TypeError) as e:
        raise BenchError(f"reset record garbled: {path}: {e}") from e
    if n <= 0 or k < 0 or k > n:
        raise BenchError(f"reset record out of range: {path}: checks {n}, unknown {k}")
    return n, k


def tools_present():
    """Raise BenchError when Icarus or cocotb is missing."""
    for t in ("iverilog", "vvp"):
        if shutil.which(t) is None:
            raise BenchError(f"Icarus ({t}) is not installed")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as e:
        raise BenchError("cocotb is not installed (python3 -m pip install cocotb)") from e


def run_bench(name, top, sources, test_module, build_root, parameters=None, extra_env=None,
              testcase=None):
    """Build `top` from `sources` with Icarus and run the cocotb module `test_module` (in
    tests/cocotb) in build_root/name. Returns read_results() of its results XML."""
    tools_present()
    from cocotb_tools.runner import get_runner
    build_dir = os.path.abspath(os.path.join(build_root, name))
    os.makedirs(build_dir, exist_ok=True)
    results = os.path.join(build_dir, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    runner = get_runner("icarus")
    log = os.path.join(build_dir, "build.log")
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build_dir, always=True,
                     parameters=parameters or {}, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], log_file=log)
    except (Exception, SystemExit) as e:
        raise BenchError(f"build of {top} failed: {e}; see {log}") from e
    # the runner passes sys.path on as the simulation's PYTHONPATH
    for p in (ROOT, TB):
        if p not in sys.path:
            sys.path.insert(0, p)
    env = dict(extra_env or {})
    try:
        runner.test(test_module=test_module, hdl_toplevel=top, build_dir=build_dir,
                    test_dir=build_dir, results_xml=results, extra_env=env, testcase=testcase,
                    log_file=os.path.join(build_dir, "sim.log"))
    except (Exception, SystemExit) as e:
        # the runner exits when a case fails; the results file then says which. Without the
        # file the bench crashed.
        if not os.path.isfile(results):
            raise BenchError(f"bench {name} crashed: {e}; see {build_dir}/sim.log") from e
    return read_results(results)


def tally(results, expected, listed=None):
    """Count the figures from results {bench: [cases]} and expected {bench: [case names]}.
    A bench whose cases are not exactly those expected raises BenchError (a crash).
    Returns dict(failures, cases, listed_misses, misses [(bench, case, reason, message)],
    fails [(bench, case, message)], listed_passing [(bench, case)])."""
    listed = LISTED_MISSES if listed is None else listed
    out = {"failures": 0, "cases": 0, "listed_misses": 0, "misses": [], "fails": [],
           "listed_passing": []}
    for bench, names in expected.items():
        if bench not in results:
            raise BenchError(f"bench {bench} gave no results")
        got = [c["name"] for c in results[bench]]
        if sorted(got) != sorted(names):
            raise BenchError(f"bench {bench}: cases {got}, expected {names}")
        for c in results[bench]:
            out["cases"] += 1
            key = (bench, c["name"])
            if c["passed"]:
                if key in listed:
                    out["listed_passing"].append(key)
            elif key in listed:
                out["listed_misses"] += 1
                out["misses"].append((bench, c["name"], listed[key], c["message"]))
            else:
                out["failures"] += 1
                out["fails"].append((bench, c["name"], c["message"]))
    extra = set(results) - set(expected)
    if extra:
        raise BenchError(f"results of unknown benches {sorted(extra)}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=None, help="run folder (default build/logic, or $SIGNOFF_DIR)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="simulations at once (default: catrak.spice.default_jobs(), the cores)")
    ap.add_argument("--only", default="", help="comma list of benches (development)")
    args = ap.parse_args(argv)
    # full priority (not behind_flow()): under sign-off this bench holds a slot that the lanes and
    # the block benches wait for, and its Icarus runs are a few hundred CPU seconds in all
    if args.jobs is None:
        args.jobs = spice.default_jobs()
    t0 = time.time()
    run_dir = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or
                              os.path.join(ROOT, "build", "logic"))
    os.makedirs(run_dir, exist_ok=True)
    out_dir = os.path.join(run_dir, "figures")
    try:
        tools_present()
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 2
    b = benches()
    if args.only:
        keep = set(args.only.split(","))
        b = {k: v for k, v in b.items() if k in keep}
        if not b:
            ap.error(f"no such bench in {args.only}")

    def one(name):
        d = b[name]
        env = dict(d["env"], LOGIC_OUT=out_dir)
        t = time.time()
        r = run_bench(name, d["top"], rtl(*d["src"]), d["module"], os.path.join(run_dir, "sim"),
                      parameters=d.get("params"), extra_env=env, testcase=d.get("testcase"))
        return name, r, time.time() - t

    results, errors = {}, []
    # the long bench first, so that the short ones fill the other job
    order = sorted(b, key=lambda k: k not in ("logic", "ctrl", "ctrl_b", "ctrl_c", "ctrl_d",
                                             "latency", "dskw", "dskw_b"))
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        futs = [ex.submit(one, n) for n in order]
        for f in futs:
            try:
                name, r, dt = f.result()
                results[name] = r
                print(f"# bench {name}: {sum(c['passed'] for c in r)}/{len(r)} passed, {dt:.0f} s",
                      flush=True)
            except BenchError as e:
                errors.append(str(e))
    if errors:
        for e in errors:
            print(f"logic bench: {e}", file=sys.stderr)
        return 3
    try:
        t = tally(results, {k: v["cases"] for k, v in b.items()})
        unknown = 0
        for name, d in b.items():
            if d.get("reset"):
                _, k = read_reset(os.path.join(out_dir, f"reset_{d['env']['RESET_TOP']}.json"))
                unknown += k
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 3
    def one_line(m, n):
        return " | ".join(m.split("\n"))[:n]

    for bench, case, msg in t["fails"]:
        print(f"# FAIL {bench}.{case}: {one_line(msg, 400)}")
    for bench, case, reason, msg in t["misses"]:
        print(f"# listed miss {bench}.{case}: {reason} ({one_line(msg, 200)})")
    for bench, case in t["listed_passing"]:
        print(f"# listed miss {bench}.{case} passed this run (still listed)")
    print(f"# run folder {run_dir}; {time.time() - t0:.0f} s; fit {os.path.relpath(FIT, ROOT)} "
          f"(synthetic); no process corner is simulated")
    print(f"failures = {t['failures']}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {t['cases']}")
    print(f"listed_misses = {t['listed_misses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
