"""Running ngspice for the project's benches, and reading what it wrote.

Each run happens in its own folder with its own .spiceinit (one thread, the kit's OSDI model). A
bench process runs at most jobs() ngspice at once, whatever its thread pools ask (run() takes one
of that many slots for each simulation): the cores this process may use, or $CATRAK_JOBS, or what
the bench set with limit_jobs(). A run fails -- raises SpiceError -- when ngspice exits non-zero,
when its log shows an error, an abort or a time-step failure, or when the data file it should
write is missing, short or garbled.
"""
import contextlib
import json
import math
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "catrak.limits.toml")
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
BAD_LOG = re.compile(r"(^|\s)(error|aborted|timestep too small|simulation interrupted|"
                     r"no matching instances or models|"
                     r"doanalyses|no such vector|singular matrix)", re.I)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(root):
        raise SpiceError("PDK_ROOT is not set or is not a folder")
    return root


def corner(name):
    """The locked corner `name` as a dict: process, vdd, temp and the params table."""
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    for c in lim.get("corner", []):
        if c["name"] == name:
            return c
    names = ", ".join(c["name"] for c in lim.get("corner", []))
    raise SpiceError(f"there is no corner {name!r}; the corners are {names} "
                     f"(signoff/catrak.limits.toml)")


def header_text(name, **override):
    """A corner header like the one signoff writes: models, temperature, vdd and the params."""
    c = corner(name)
    params = dict(c.get("params", {}))
    params.update(override)
    model = os.path.join(pdk_root(), "asap7", "models", "ngspice", MODEL_FILE[c["process"]])
    lines = [f"* {name}", f".include {model}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n", c, params


def cells_text(cells=None):
    """The cells' netlists from cells/, one after the other: the named ones, or every file there."""
    d = os.path.join(ROOT, "cells")
    names = sorted(fn[:-3] for fn in os.listdir(d) if fn.endswith(".sp")) if cells is None \
        else list(cells)
    parts = []
    for n in names:
        path = os.path.join(d, n + ".sp")
        if not os.path.isfile(path):
            raise SpiceError(f"cell {n}: {path} missing")
        with open(path) as f:
            parts.append(f.read())
    if not parts:
        raise SpiceError("no cells in cells/")
    return "\n".join(parts) + "\n"


def netlist_text(blocks, behavioural=()):
    """The blocks' netlists, from cells/ or, for blocks named in `behavioural`, from
    bench/behavioural/ (with its primitives first), then every other leaf cell in cells/ that the
    blocks use. A missing block file raises SpiceError."""
    parts = []
    if behavioural:
        parts.append(open(os.path.join(ROOT, "bench", "behavioural", "bh_prims.sp")).read())
    seen = set()
    for b in blocks:
        path = (os.path.join(ROOT, "bench", "behavioural", f"{b}.sp") if b in behavioural
                else os.path.join(ROOT, "cells", f"{b}.sp"))
        if not os.path.isfile(path):
            raise SpiceError(f"block {b}: {path} missing")
        with open(path) as f:
            parts.append(f.read())
        seen.add(path)
    for fn in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        p = os.path.join(ROOT, "cells", fn)
        if fn.endswith(".sp") and fn[:-3] not in blocks and p not in seen:
            with open(p) as f:
                parts.append(f.read())
    return "\n".join(parts)


def bench_inputs(corner, default_dir, out=None, wirescale=None, cells=None):
    """Where a command bench runs and what it simulates: under signoff (SIGNOFF_HEADER set) the
    run folder $SIGNOFF_DIR (or `out`), the header $SIGNOFF_HEADER and the cells $SIGNOFF_NETLIST;
    by hand the folder `out` or `default_dir`, a header written from the locked corner (with
    wirescale if given) and the cells from cells/ (those named, or all). Returns
    (run_dir, header_path, netlist_path, vdd)."""
    if os.environ.get("SIGNOFF_HEADER"):
        try:
            run_dir = os.path.abspath(out or os.environ["SIGNOFF_DIR"])
            header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
            netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as e:
            raise SpiceError(f"signoff's environment is incomplete: {e}") from e
        for p in (header, netlist):
            if not os.path.isfile(p):
                raise SpiceError(f"{p} missing")
        os.makedirs(run_dir, exist_ok=True)
        return run_dir, header, netlist, vdd
    over = {} if wirescale is None else {"wirescale": wirescale}
    # the corner first: a bad corner leaves no run folder behind
    htext, c, _ = header_text(corner, **over)
    run_dir = os.path.abspath(out or default_dir)
    os.makedirs(run_dir, exist_ok=True)
    header = os.path.join(run_dir, "header.spice")
    with open(header, "w") as f:
        f.write(htext)
    netlist = os.path.join(run_dir, "cells.spice")
    with open(netlist, "w") as f:
        f.write(cells_text(cells))
    return run_dir, header, netlist, float(c["vdd"])


class Progress:
    """Progress lines for a person watching a long bench: `WHAT CORNER: stage (elapsed s)`, on
    stderr and appended to RUN_DIR/progress.txt (signoff keeps a bench's output until it ends;
    `make lane` shows this file as it grows). ticking() prints a stage again with its elapsed
    time while a long step runs. Nothing here is a figure."""

    def __init__(self, run_dir, what, corner, t0=None):
        self._time = time.time
        self.t0 = self._time() if t0 is None else t0
        self.what, self.corner = what, corner
        self.path = os.path.join(run_dir, "progress.txt")
        os.makedirs(run_dir, exist_ok=True)

    def __call__(self, stage):
        line = f"{self.what} {self.corner}: {stage} ({self._time() - self.t0:.0f} s)"
        print(line, file=sys.stderr, flush=True)
        with open(self.path, "a") as f:
            f.write(line + "\n")
        return line

    @contextlib.contextmanager
    def ticking(self, stage, every_s=60.0):
        """Print `stage` now and again every every_s seconds until the with-block ends (a
        thread prints; the step itself runs in the caller)."""
        stop = threading.Event()
        self(stage)

        def loop():
            while not stop.wait(every_s):
                self(stage + ", running")
        th = threading.Thread(target=loop, daemon=True)
        th.start()
        try:
            yield self
        finally:
            stop.set()
            th.join()


# ---- how many ngspice a bench runs at once

_SLOTS = {"n": None, "sem": None}
_SLOTS_LOCK = threading.Lock()


def default_jobs():
    """ngspice runs a bench may have at once: $CATRAK_JOBS (a positive integer) if set, else the
    number of cores this process may run on. A garbled $CATRAK_JOBS raises SpiceError."""
    env = os.environ.get("CATRAK_JOBS", "").strip()
    if env:
        try:
            n = int(env)
        except ValueError:
            n = 0
        if n < 1:
            raise SpiceError(f"CATRAK_JOBS={env!r} is not a positive integer")
        return n
    return max(1, len(os.sched_getaffinity(0)))


def limit_jobs(n=None):
    """Set how many ngspice this process runs at once (default: default_jobs()); returns it.
    Call it before the first run; a later call with another number raises SpiceError."""
    n = default_jobs() if n is None else int(n)
    if n < 1:
        raise SpiceError(f"jobs must be 1 or more, not {n}")
    with _SLOTS_LOCK:
        if _SLOTS["n"] is not None and _SLOTS["n"] != n:
            raise SpiceError(f"ngspice slots already set to {_SLOTS['n']}, not {n}")
        if _SLOTS["n"] is None:
            _SLOTS["n"], _SLOTS["sem"] = n, threading.BoundedSemaphore(n)
    return n


def jobs():
    """How many ngspice this process runs at once (limit_jobs(), set on first use)."""
    return _SLOTS["n"] if _SLOTS["n"] is not None else limit_jobs()


def write_spiceinit(run_dir):
    osdi = os.path.join(pdk_root(), "asap7", "models", "osdi", "bsimcmg.osdi")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")


# Sign-off starts its benches in the order of the rows, one bench a core: the locked file puts the
# flow's rows first, then the logic's, the lanes' (tt, ss, ff, then ss with doubled wires), the
# block benches, the channel and the model, and the project's own rows (pcpd, rstfan) come last.
# So the flow, the longest chain (synthesis to detailed routing, about 2,100 s alone on eight
# threads, much of its first 600 s on one or two), starts at once, and every simulation bench shares
# the cores it leaves. The flow (eight threads: signoff/catrak.toml) and the logic bench (a few
# hundred CPU seconds of Icarus, whose slot the next benches wait for) run at full priority; every
# simulation bench (lane, model, pcpd, sampler_mc, dline, rstfan, channel) calls behind_flow()
# first, so that it and its ngspice children run BENCH_NICE lower, all at one priority among
# themselves: the flow then gets its threads when it has work for them (detailed routing), and the
# simulations fill the cores that the flow's single-threaded stages leave, none starved behind
# another, so that the slots free in order. Nothing is skipped or shortened by it.
# Earlier orders (the lanes first, the flow after the logic bench; notes/ci-cost.md): the lanes and
# the first rows' benches at full priority and the model and pcpd benches niced 10; every bench at
# one priority was tried and undone (the slot-freeing benches starved and the flow started late).
BENCH_NICE = 5


def behind_flow():
    """Lower this process's CPU priority (inherited by its simulator runs) by BENCH_NICE: every
    simulation bench calls it first (see above)."""
    os.nice(BENCH_NICE)


# A run's limit is CPU seconds, not wall seconds: sign-off runs many benches side by side, some of
# them at a lower priority (BENCH_NICE), and there a deck of about a minute of CPU has taken over 1000 s
# of wall time while it waited for a core. The kernel stops ngspice when its CPU time reaches the
# limit (RLIMIT_CPU, set on the child by prlimit). WALL_GUARD times the limit in wall seconds only
# catches a run that hangs without using the CPU.
WALL_GUARD = 20


def run(deck, run_dir, timeout_s=3600):
    """Run ngspice in batch on `deck` (a file in run_dir, or a deck elsewhere whose relative
    includes ngspice resolves from the deck's own folder) with run_dir as the working folder.
    timeout_s is the run's limit in CPU seconds (and WALL_GUARD times it in wall seconds); a run
    that reaches it fails. Returns (log text, child CPU seconds). A failed `meas` prints an error
    line, so it fails the run."""
    write_spiceinit(run_dir)
    jobs()
    cpu_limit = max(1, int(math.ceil(timeout_s)))
    why = None
    try:
        here = os.path.dirname(os.path.abspath(deck)) == os.path.abspath(run_dir)
        # one of the process's ngspice slots for the run (the limits count from the start)
        with _SLOTS["sem"]:
            t_wall = time.time()
            p = subprocess.Popen(["ngspice", "-b",
                                  os.path.basename(deck) if here else os.path.abspath(deck)],
                                 cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                 text=True)
            try:
                resource.prlimit(p.pid, resource.RLIMIT_CPU, (cpu_limit, cpu_limit + 5))
            except ProcessLookupError:
                pass            # it has ended already
            out, err, cpu, hung = _wait(p, WALL_GUARD * cpu_limit)
            if hung:
                why = f"{WALL_GUARD * cpu_limit} s of wall time"
    except FileNotFoundError as e:
        raise SpiceError("ngspice is not installed") from e
    if why is None and p.returncode == -signal.SIGXCPU:
        why = f"{cpu_limit} CPU s"
    elif why is None and p.returncode == -signal.SIGKILL:
        # the hard limit (5 s above the soft one) kills a run that ignored SIGXCPU
        why = f"{cpu_limit} CPU s, or it was killed from outside (SIGKILL)"
    if why is not None:
        # keep what ngspice printed before it was stopped, for the reason
        with open(os.path.join(run_dir, "ngspice.log"), "w") as f:
            f.write(f"ngspice timed out after {why}\n" + (out or "") + "\n" + (err or ""))
        raise SpiceError(f"ngspice timed out after {why} on {deck}")
    log = out + "\n" + err
    with open(os.path.join(run_dir, "ngspice.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise SpiceError(f"ngspice exited {p.returncode} on {deck}; see {run_dir}/ngspice.log")
    bad = [ln for ln in log.splitlines() if BAD_LOG.search(ln) and "warning" not in ln.lower()]
    if bad:
        raise SpiceError(f"ngspice reported trouble on {deck}: {bad[:3]}")
    record_run(run_dir, deck, log, time.time() - t_wall, cpu)
    return log, cpu


def _wait(p, wall_s):
    """Read p's stdout and stderr to their ends and reap it with os.wait4, killing it after
    wall_s seconds of wall time. Returns (out, err, CPU seconds of p itself, killed for the wall
    time). The CPU is that of this one child, whatever else this process runs beside it."""
    got = {}

    def read(name, stream):
        got[name] = stream.read()
    readers = [threading.Thread(target=read, args=(n, st), daemon=True)
               for n, st in (("out", p.stdout), ("err", p.stderr))]
    for th in readers:
        th.start()
    hung = threading.Event()

    def guard():
        hung.set()
        try:
            p.kill()
        except ProcessLookupError:
            pass
    timer = threading.Timer(wall_s, guard)
    timer.daemon = True
    timer.start()
    try:
        _, status, ru = os.wait4(p.pid, 0)
    finally:
        timer.cancel()
    p.returncode = os.waitstatus_to_exitcode(status)
    for th in readers:
        th.join()
    p.stdout.close()
    p.stderr.close()
    return got.get("out", ""), got.get("err", ""), ru.ru_utime + ru.ru_stime, hung.is_set()


RUSAGE_KEYS = {"analysis_s": "Total analysis time (seconds)", "iterations": "Total iterations",
               "tran_iterations": "Transient iterations", "tran_points": "Transient timepoints",
               "rejected_points": "Rejected timepoints"}


def rusage_counts(log):
    """What `rusage all` printed at a run's end: analysis_s (ngspice's CPU seconds of its
    analyses), iterations (Newton iterations, the operating point's included),
    tran_iterations, tran_points and rejected_points, each the last value in the log; a count
    that is not there is None (a deck without `rusage all`)."""
    out = {}
    for key, label in RUSAGE_KEYS.items():
        m = re.findall(r"^\s*" + re.escape(label) + r"\s*=\s*([0-9.eE+-]+)", log, re.M)
        out[key] = None if not m else (float(m[-1]) if key == "analysis_s" else int(float(m[-1])))
    return out


def run_costs(root):
    """Every run record (record_run) under root, each with its folder relative to root as
    "where", sorted by folder and deck. A garbled record line raises SpiceError."""
    out = []
    for d, _, files in os.walk(root):
        if "spice_runs.jsonl" not in files:
            continue
        path = os.path.join(d, "spice_runs.jsonl")
        with open(path) as f:
            for n, ln in enumerate(f, start=1):
                if not ln.strip():
                    continue
                try:
                    rec = json.loads(ln)
                except ValueError as e:
                    raise SpiceError(f"{path}:{n}: garbled run record") from e
                rec["where"] = os.path.relpath(d, root)
                out.append(rec)
    return sorted(out, key=lambda r: (r["where"], r["deck"]))


def sum_costs(records):
    """Sums of cpu_s, analysis_s, iterations, tran_iterations and tran_points over records, with
    the count of runs; a sum over records where a count is missing is None."""
    out = {"runs": len(records)}
    for k in ("cpu_s", "analysis_s", "iterations", "tran_iterations", "tran_points",
              "dev_iterations"):
        vals = [r.get(k) for r in records]
        out[k] = None if any(v is None for v in vals) else \
            (round(sum(vals), 1) if k in ("cpu_s", "analysis_s") else int(sum(vals)))
    return out


def _logical_lines(text):
    """A netlist's lines as ngspice reads them: '+' continuations joined, comment lines ('*' first)
    and inline comments (' $ ', ' ; ') dropped, lower case (ngspice is case-insensitive), and
    the .control blocks left out."""
    out, in_ctl = [], False
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        for mark in (" $ ", " ;", "\t$ "):
            i = ln.find(mark)
            if i >= 0:
                ln = ln[:i].rstrip()
        low = ln.lower()
        if low.startswith(".control"):
            in_ctl = True
            continue
        if low.startswith(".endc"):
            in_ctl = False
            continue
        if in_ctl or not low:
            continue
        if low.startswith("+"):
            if not out:
                raise SpiceError("a netlist starts with a continuation line")
            out[-1] += " " + low[1:].strip()
        else:
            out.append(low)
    return out


def _netlist_lines(path, seen=None):
    """The logical lines of the file at path and of every file it .include's (or .inc's), in
    place; a relative include is found beside the including file. A missing file or an include
    loop raises SpiceError."""
    path = os.path.abspath(path)
    seen = set() if seen is None else seen
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise SpiceError(f"netlist file missing: {path}")
    with open(path, errors="replace") as f:
        text = f.read()
    out = []
    for ln in _logical_lines(text):
        if ln.startswith(".include ") or ln.startswith(".inc "):
            inc = ln.split(None, 1)[1].strip().strip("'\"")
            # the path as written (the lines are lower case; paths are case-sensitive)
            raw = _raw_include(text, inc)
            p = raw if os.path.isabs(raw) else os.path.join(os.path.dirname(path), raw)
            out += _netlist_lines(p, seen | {path})
        elif ln.startswith(".lib"):
            raise SpiceError(f"{path}: .lib is not counted (no deck of the project uses it)")
        else:
            out.append(ln)
    return out


def _raw_include(text, lowered):
    """The include path of the .include line whose lower-cased path is `lowered`, as written."""
    for m in re.finditer(r"(?im)^\s*\.inc(?:lude)?\s+['\"]?([^\s'\"]+)", text):
        if m.group(1).lower() == lowered:
            return m.group(1)
    raise SpiceError(f"include {lowered!r} not found as written")


def deck_devices(deck):
    """The deck's BSIM-CMG devices flattened through its subcircuits: every instance whose name
    begins with N (ngspice reaches the OSDI BSIM-CMG only through those; the project's decks have
    no other OSDI model), counted once for each time its subcircuit is instantiated, through the
    .include'd files. An X instance of a subcircuit that is not defined, or a .subckt without its
    .ends, raises SpiceError."""
    subckts, stack, top = {}, [], []
    for ln in _netlist_lines(deck):
        tok = ln.split()
        if tok[0] == ".subckt":
            if len(tok) < 2:
                raise SpiceError(f"{deck}: .subckt without a name")
            stack.append((tok[1], []))
            continue
        if tok[0] == ".ends":
            if not stack:
                raise SpiceError(f"{deck}: .ends without .subckt")
            name, body = stack.pop()
            subckts[name] = body
            continue
        if tok[0][0] in "nx":
            (stack[-1][1] if stack else top).append(tok)
    if stack:
        raise SpiceError(f"{deck}: .subckt {stack[-1][0]} has no .ends")
    memo = {}

    def count(body, path):
        n = 0
        for tok in body:
            if tok[0][0] == "n":
                n += 1
                continue
            names = [t for t in tok[1:] if "=" not in t and t != "params:"]
            if not names:
                raise SpiceError(f"{deck}: instance {tok[0]} names no subcircuit")
            sub = names[-1]
            if sub not in subckts:
                raise SpiceError(f"{deck}: instance {tok[0]} of undefined subcircuit {sub}")
            if sub in path:
                raise SpiceError(f"{deck}: subcircuit {sub} instantiates itself")
            if sub not in memo:
                memo[sub] = count(subckts[sub], path | {sub})
            n += memo[sub]
        return n
    return count(top, frozenset())


def cost_figures(root, prefix="ngspice"):
    """A bench's ngspice work, as `name = number` pairs from every run record under root (its
    run folder): PREFIX_runs, PREFIX_dev_iterations_m (the sum over the runs of the deck's
    BSIM-CMG devices times ngspice's Newton iterations, in millions: it does not follow the
    machine's speed or load), PREFIX_iterations and PREFIX_cpu_s (the runs' own CPU seconds).
    No record, or a record without its counts (a deck without `rusage all`, one that could not be
    counted), raises SpiceError: a bench whose work is not counted is a bench with a fault."""
    recs = run_costs(root)
    if not recs:
        raise SpiceError(f"no ngspice run record under {root}")
    bad = [r for r in recs if r.get("dev_iterations") is None or r.get("cpu_s") is None]
    if bad:
        r = bad[0]
        raise SpiceError(f"{len(bad)} run(s) under {root} not counted, e.g. {r['where']}/"
                         f"{r['deck']}: {r.get('count_error', 'no CPU seconds')}")
    tot = sum_costs(recs)
    return [(f"{prefix}_runs", tot["runs"]),
            (f"{prefix}_dev_iterations_m", round(tot["dev_iterations"] / 1e6, 3)),
            (f"{prefix}_iterations", tot["iterations"]),
            (f"{prefix}_cpu_s", tot["cpu_s"])]


def cost_lines(root, prefix="ngspice"):
    """cost_figures(root, prefix) as `name = number` lines."""
    return [f"{k} = {v}" for k, v in cost_figures(root, prefix)]


def record_run(run_dir, deck, log, wall_s, cpu_s=None):
    """Append one line (JSON) for a finished run to run_dir/spice_runs.jsonl: the deck's name,
    its wall seconds, its CPU seconds (the process's own, os.wait4), rusage_counts(log) (whose
    analysis_s is ngspice's own clock of its analyses: wall time where the cores are shared), the
    deck's BSIM-CMG devices (deck_devices) and dev_iterations, devices times Newton iterations
    (None where the log has no `rusage all` counts or the deck could not be counted; the reason
    in count_error). A record of the cost, never a figure of the design."""
    rec = {"deck": os.path.basename(deck), "wall_s": round(wall_s, 2),
           "cpu_s": None if cpu_s is None else round(cpu_s, 2)}
    rec.update(rusage_counts(log))
    try:
        rec["devices"] = deck_devices(deck if os.path.isabs(deck) else
                                      os.path.join(run_dir, deck))
    except SpiceError as e:
        rec["devices"], rec["count_error"] = None, str(e)
    if rec["iterations"] is None:
        rec["count_error"] = "ngspice printed no 'Total iterations' (no 'rusage all' before quit)"
    rec["dev_iterations"] = None if rec["devices"] is None or rec["iterations"] is None \
        else rec["devices"] * rec["iterations"]
    with open(os.path.join(run_dir, "spice_runs.jsonl"), "a") as f:
        f.write(json.dumps(rec) + "\n")


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns dict name -> numpy array, plus 'time'. Every requested name must be present and every
    row must parse to the same number of finite floats."""
    if not os.path.isfile(path):
        raise SpiceError(f"data file missing: {path}")
    with open(path) as f:
        head = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(head):
                raise SpiceError(f"{path}:{n}: {len(parts)} columns, header has {len(head)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError as e:
                raise SpiceError(f"{path}:{n}: unparsed line") from e
    if not head or head[0].lower() != "time" or len(rows) < 2:
        raise SpiceError(f"{path}: no header or no data")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise SpiceError(f"{path}: non-finite values")
    cols = {h.lower(): a[:, i] for i, h in enumerate(head)}
    out = {"time": cols["time"]}
    for nm in names:
        key = nm.lower()
        if key not in cols:
            raise SpiceError(f"{path}: vector {nm} missing")
        out[nm] = cols[key]
    return out


def read_columns(path, ncol):
    """Read a wrdata table of ncol numbers a line after one header line (complex vectors give two
    columns, so the header's names need not match the count). Raises SpiceError on a missing
    file, an unparsed line, no data or a non-finite value."""
    if not os.path.isfile(path):
        raise SpiceError(f"data file missing: {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if not parts:
            continue
        if len(parts) != ncol:
            raise SpiceError(f"{path}:{n}: unparsed line {ln!r}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as e:
            raise SpiceError(f"{path}:{n}: unparsed line {ln!r}") from e
    a = np.array(rows)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise SpiceError(f"{path}: empty or non-finite data")
    return a
