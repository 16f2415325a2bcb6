"""The flow bench: the kit's stock OpenROAD-flow-scripts (the asap7 platform at $FLOW_HOME) on the
logic of rtl/ (top catrak_top, flow/config.mk and flow/catrak_top.sdc), then the routed design's
timing at ss and at ff, one corner's Liberty loaded at a time, with a 5 % derate early and late.

    python3 -m catrak.flow [--out DIR] [--jobs N] [--top NAME]

Stages, each a `make` target of the stock flow in the run folder's WORK_HOME: synth (Yosys with
read_slang, CORNER = WC), floorplan, place, cts, route (global and detailed), finish (OpenRCX
extraction, 6_final.odb, .spef and .gds). Then flow/sta_corner.tcl in openroad at ss (the platform's
WC_NLDM_LIB_FILES) and at ff (BC_NLDM_LIB_FILES). Prints each stage's wall time as a comment and

    route_violations = N      violations left after detailed routing
    derate_pct = D            the derate applied, early and late
    setup_slack_ss_ns = S     worst setup slack at ss (all clocks), ns
    hold_slack_ss_ns = H      worst hold slack at ss
    setup_slack_ff_ns = S     the same at ff
    hold_slack_ff_ns = H

A stage that fails, a report or section missing, a line that does not parse, or a check_setup
finding (a register without a clock, an unconstrained endpoint) exits non-zero with no figure.
--top catrak_crossing runs the crossing alone (the flow's small run while designing).
Under signoff the run folder is $SIGNOFF_DIR; by default build/flow.
"""
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
RTL_DIR = os.path.join(ROOT, "rtl")
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
DERATE_PCT = 5.0
# the logic's sources in dependency order (catrak_crossing's first); *_cosim.sv are ngspice wrappers
SOURCES = {
    "catrak_crossing": ["rst_sync", "rx_last2to1", "word_fifo", "catrak_crossing"],
}
SOURCES["catrak_top"] = SOURCES["catrak_crossing"] + [
    "prbs7_chk16", "pd_vote8", "trim_sar", "track_acc", "eye_scan", "dskw_search", "catrak_cal",
    "lock_chk", "train_seq",
    "catrak_regs", "catrak_logic", "catrak_top"]


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- report parsing

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_route_log(text):
    """Violations left by the detailed router, from its log (5_2_route.log): the last
    'Number of violations = N' before 'Complete detail routing'. Missing or garbled fails."""
    end = text.rfind("Complete detail routing")
    if end < 0:
        raise FlowError("route log: no 'Complete detail routing' (detailed routing did not finish)")
    found = None
    for line in text[:end].splitlines():
        if "Number of violations" in line:
            m = re.search(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$", line)
            if not m:
                raise FlowError(f"route log: garbled line {line.strip()!r}")
            found = int(m.group(1))
    if found is None:
        raise FlowError("route log: no 'Number of violations' line")
    return found


UNIT_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def _sections(text):
    """{section name: [lines]} of a flow/sta_corner.tcl log (lines after a 'catrak-sta NAME ...'
    line up to the next). The first word after catrak-sta names the section."""
    out, cur = {}, None
    for line in text.splitlines():
        if line.startswith("catrak-sta "):
            words = line.split()
            if len(words) < 2:
                raise FlowError(f"timing report: garbled line {line!r}")
            cur = words[1]
            if cur in out:
                raise FlowError(f"timing report: section {cur} twice")
            out[cur] = [line]
        elif cur is not None:
            out[cur].append(line)
    return out


# STA-1010: no common period between two clocks, as between rck and clk (unrelated
# clocks; their paths carry set_max_delay). Any other message inside a section fails.
EXPECTED = ("[WARNING STA-1010] No common period was found between clocks ",)


def _expected(line):
    return line.strip().startswith(EXPECTED)


def parse_sta(text, corner):
    """Figures of one corner's timing log: dict(setup_ns, hold_ns, derate_pct, clocks).
    Fails on a missing section, a garbled line, a corner other than `corner`, or any finding
    of check_setup."""
    s = _sections(text)
    for name in ("corner", "units", "clocks", "check_setup", "end", "derate", "setup", "hold",
                 "done"):
        if name not in s:
            raise FlowError(f"timing report ({corner}): section {name} missing")
    got = s["corner"][0].split()
    if len(got) != 3 or got[2] != corner:
        raise FlowError(f"timing report: corner line {s['corner'][0]!r}, expected {corner}")
    # time unit: report_units prints ' time 1ps'
    unit = None
    for line in s["units"][1:]:
        m = re.match(r"^\s*time\s+(\S+)\s*$", line)
        if m:
            mm = re.match(r"^(" + NUM + r")?(fs|ps|ns|us)$", m.group(1))
            if not mm:
                raise FlowError(f"timing report ({corner}): garbled time unit {line.strip()!r}")
            unit = float(mm.group(1) or 1) * UNIT_SCALE_NS[mm.group(2)]
    if unit is None:
        raise FlowError(f"timing report ({corner}): no time unit")
    findings = [ln.strip() for ln in s["check_setup"][1:] if ln.strip() and not _expected(ln)]
    if findings:
        raise FlowError(f"timing report ({corner}): check_setup: " + "; ".join(findings[:5]))
    clocks = []
    for line in s["clocks"][1:]:
        m = re.match(r"^(\S+)\s+(" + NUM + r")\s+(" + NUM + r")\s+(" + NUM + r")", line)
        if m:
            clocks.append((m.group(1), float(m.group(2)) * unit))
    if not clocks:
        raise FlowError(f"timing report ({corner}): no clock defined")
    m = re.match(r"^catrak-sta derate early (" + NUM + r") late (" + NUM + r")\s*$",
                 s["derate"][0])
    if not m:
        raise FlowError(f"timing report ({corner}): garbled derate line {s['derate'][0]!r}")
    early, late = float(m.group(1)), float(m.group(2))
    d_early, d_late = (1.0 - early) * 100.0, (late - 1.0) * 100.0
    if abs(d_early - d_late) > 1e-6:
        raise FlowError(f"timing report ({corner}): derate early {early} and late {late} differ")

    def slack(name, kind):
        vals = []
        for line in s[name][1:]:
            if not line.strip() or _expected(line):
                continue
            m = re.match(r"^worst slack " + kind + r"\s+(" + NUM + r")\s*$", line.strip())
            if not m:
                raise FlowError(f"timing report ({corner}): garbled line in {name}: {line!r}")
            vals.append(float(m.group(1)) * unit)
        if len(vals) != 1:
            raise FlowError(f"timing report ({corner}): {len(vals)} worst-slack lines in {name}")
        return vals[0]

    return {"setup_ns": slack("setup", "max"), "hold_ns": slack("hold", "min"),
            "derate_pct": d_late, "clocks": clocks}


def figures(route_text, sta_ss_text, sta_ff_text):
    """The bench's figures from the route log and the two corners' timing logs."""
    ss = parse_sta(sta_ss_text, "ss")
    ff = parse_sta(sta_ff_text, "ff")
    if abs(ss["derate_pct"] - ff["derate_pct"]) > 1e-6:
        raise FlowError("the two corners were timed with different derates")
    return {"route_violations": parse_route_log(route_text),
            "derate_pct": ss["derate_pct"],
            "setup_slack_ss_ns": ss["setup_ns"], "hold_slack_ss_ns": ss["hold_ns"],
            "setup_slack_ff_ns": ff["setup_ns"], "hold_slack_ff_ns": ff["hold_ns"]}


# ---------------------------------------------------------------- running the flow

def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({home!r}) holds no OpenROAD-flow-scripts Makefile")
    if not os.path.isdir(os.path.join(home, "platforms", "asap7")):
        raise FlowError(f"no asap7 platform under {home}/platforms")
    for tool in ("yosys", "openroad", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    return home


# OpenROAD's threads (OpenMP, libgomp) wait passively: with OMP_WAIT_POLICY unset, a libgomp
# thread that runs out of work spins before it sleeps, and under sign-off the flow runs at full
# priority beside the niced simulations, so a spinning thread takes a core from an ngspice run. The
# wait policy changes no result (the routed design and the six figures stay the same); the tests
# of both: notes/ci-cost.md, "The whole run of fcb6526".
OMP_WAIT_POLICY = "PASSIVE"


def make_env(top, work):
    srcs = []
    for n in SOURCES[top]:
        p = os.path.join(RTL_DIR, n + ".sv")
        if not os.path.isfile(p):
            raise FlowError(f"missing source {p}")
        srcs.append(p)
    env = dict(os.environ)
    env.update({"CATRAK_TOP": top, "CATRAK_RTL": " ".join(srcs), "CATRAK_FLOW_DIR": FLOW_DIR,
                "TMPDIR": "/tmp", "TERM": env.get("TERM") or "dumb",
                "OMP_WAIT_POLICY": OMP_WAIT_POLICY})
    return env


def make(home, work, jobs, env, target, log):
    cmd = ["make", "-C", home, f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
           f"WORK_HOME={work}", f"NUM_CORES={jobs}", target]
    with open(log, "w") as f:
        f.write("# " + " ".join(shlex.quote(c) for c in cmd) + "\n")
        f.flush()
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    return r.returncode


def platform_var(home, work, jobs, env, name):
    """A variable of the platform's make files (print-NAME)."""
    r = subprocess.run(["make", "-s", "-C", home,
                        f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
                        f"WORK_HOME={work}", f"NUM_CORES={jobs}", f"print-{name}"],
                       capture_output=True, text=True, env=env)
    for line in r.stdout.splitlines():
        if line.startswith(name + ":"):
            val = line.split(":", 1)[1].split()
            if val and all(os.path.isfile(v) for v in val):
                return val
    raise FlowError(f"the platform's {name} is empty or names missing files: {r.stdout[-300:]}")


def run(out, jobs, top):
    home = flow_home()
    work = os.path.abspath(out)
    os.makedirs(work, exist_ok=True)
    env = make_env(top, work)
    base = f"asap7/catrak/base"
    res, logs = (os.path.join(work, "results", base), os.path.join(work, "logs", base))
    times = []
    for st in STAGES:
        t = time.time()
        rc = make(home, work, jobs, env, st, os.path.join(work, f"make_{st}.log"))
        dt = time.time() - t
        times.append((st, dt))
        print(f"# stage {st}: {dt:.0f} s (make {st}, rc {rc})", flush=True)
        if rc != 0:
            raise FlowError(f"stage {st} failed (rc {rc}); see {work}/make_{st}.log")
    route_log = os.path.join(logs, "5_2_route.log")
    for p in (route_log, os.path.join(res, "6_final.odb"), os.path.join(res, "6_final.spef"),
              os.path.join(res, "6_final.sdc")):
        if not os.path.isfile(p):
            raise FlowError(f"the flow left no {p}")
    sta = {}
    for corner, var in (("ss", "WC_NLDM_LIB_FILES"), ("ff", "BC_NLDM_LIB_FILES")):
        libs = platform_var(home, work, jobs, env, var)
        e = dict(env, CATRAK_CORNER=corner, CATRAK_LIBS=" ".join(libs),
                 CATRAK_ODB=os.path.join(res, "6_final.odb"),
                 CATRAK_SPEF=os.path.join(res, "6_final.spef"),
                 CATRAK_SDC=os.path.join(res, "6_final.sdc"), CATRAK_DERATE=str(DERATE_PCT))
        log = os.path.join(work, f"sta_{corner}.log")
        t = time.time()
        with open(log, "w") as f:
            r = subprocess.run(["openroad", "-exit", "-no_splash", "-threads", str(jobs),
                                os.path.join(FLOW_DIR, "sta_corner.tcl")],
                               stdout=f, stderr=subprocess.STDOUT, env=e)
        dt = time.time() - t
        times.append((f"sta_{corner}", dt))
        print(f"# stage sta_{corner}: {dt:.0f} s (rc {r.returncode})", flush=True)
        if r.returncode != 0:
            raise FlowError(f"timing at {corner} failed (rc {r.returncode}); see {log}")
        with open(log) as f:
            sta[corner] = f.read()
    with open(route_log) as f:
        route_text = f.read()
    return figures(route_text, sta["ss"], sta["ff"]), times


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=None, help="run folder (default build/flow, or $SIGNOFF_DIR)")
    ap.add_argument("--jobs", type=int, default=2, help="threads for Yosys and OpenROAD")
    ap.add_argument("--top", default="catrak_top", choices=sorted(SOURCES))
    args = ap.parse_args(argv)
    out = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    t0 = time.time()
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " (with uncommitted changes)"
    command = "python3 -m catrak.flow " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))
    try:
        fig, times = run(out, args.jobs, args.top)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 2
    lines = [f"# top {args.top}, commit {commit}, run folder {os.path.abspath(out)}, "
             f"{args.jobs} threads, {time.time() - t0:.0f} s wall"]
    lines += [f"# stage {st}: {dt:.0f} s" for st, dt in times]
    for k in ("route_violations", "derate_pct", "setup_slack_ss_ns", "hold_slack_ss_ns",
              "setup_slack_ff_ns", "hold_slack_ff_ns"):
        v = fig[k]
        lines.append(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")
    print(lines[0])
    print("\n".join(lines[len(times) + 1:]))
    # the run's record beside its layout (scripts/plot_layout.py names the run from it)
    with open(os.path.join(out, "run.txt"), "w") as f:
        f.write(f"# command: {command}\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
