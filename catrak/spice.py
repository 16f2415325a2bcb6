"""Running ngspice for the project's benches, and reading what it wrote.

Each run happens in its own folder with its own .spiceinit (one thread, the kit's OSDI model). A run
fails -- raises SpiceError -- when ngspice exits non-zero, when its log shows an error, an abort or a
time-step failure, or when the data file it should write is missing, short or garbled.
"""
import os
import re
import resource
import subprocess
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
    raise SpiceError(f"corner {name} is not in {LIMITS}")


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
    run_dir = os.path.abspath(out or default_dir)
    os.makedirs(run_dir, exist_ok=True)
    over = {} if wirescale is None else {"wirescale": wirescale}
    htext, c, _ = header_text(corner, **over)
    header = os.path.join(run_dir, "header.spice")
    with open(header, "w") as f:
        f.write(htext)
    netlist = os.path.join(run_dir, "cells.spice")
    with open(netlist, "w") as f:
        f.write(cells_text(cells))
    return run_dir, header, netlist, float(c["vdd"])


def write_spiceinit(run_dir):
    osdi = os.path.join(pdk_root(), "asap7", "models", "osdi", "bsimcmg.osdi")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")


# The lane bench is CI's longest path (characterisation, training, then its split transistor runs),
# and sign-off runs every bench at every corner side by side on the same cores. The other benches
# (model, sampler_mc, dline, logic, channel) call behind_lane() first: their process and its
# ngspice and Icarus children run at this lower priority, so the lanes keep their cores and the
# short benches fill what is left. Nothing is skipped or shortened by it.
BENCH_NICE = 10


def behind_lane():
    """Lower this process's CPU priority (inherited by its simulator runs) by BENCH_NICE."""
    os.nice(BENCH_NICE)


def run(deck, run_dir, timeout_s=3600):
    """Run ngspice in batch on `deck` (a file in run_dir, or a deck elsewhere whose relative
    includes ngspice resolves from the deck's own folder) with run_dir as the working folder.
    Returns (log text, child CPU seconds). A failed `meas` prints an error line, so it fails
    the run."""
    write_spiceinit(run_dir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        here = os.path.dirname(os.path.abspath(deck)) == os.path.abspath(run_dir)
        p = subprocess.run(["ngspice", "-b", os.path.basename(deck) if here else os.path.abspath(deck)],
                           cwd=run_dir,
                           capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as e:
        raise SpiceError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        # keep what ngspice printed before it was stopped, for the reason
        part = [x.decode(errors="replace") if isinstance(x, bytes) else (x or "")
                for x in (e.stdout, e.stderr)]
        with open(os.path.join(run_dir, "ngspice.log"), "w") as f:
            f.write(f"ngspice timed out after {timeout_s} s\n" + "\n".join(part))
        raise SpiceError(f"ngspice timed out after {timeout_s} s on {deck}") from e
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = p.stdout + "\n" + p.stderr
    with open(os.path.join(run_dir, "ngspice.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise SpiceError(f"ngspice exited {p.returncode} on {deck}; see {run_dir}/ngspice.log")
    bad = [ln for ln in log.splitlines() if BAD_LOG.search(ln) and "warning" not in ln.lower()]
    if bad:
        raise SpiceError(f"ngspice reported trouble on {deck}: {bad[:3]}")
    return log, cpu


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
