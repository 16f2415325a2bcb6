"""Results shared by the benches of one sign-off run: the block characterisation a corner, and
the delay line's code sweep a corner.

The lane bench and the model bench each fit the model from catrak.characterise at the same corner,
from the same header and cells, and so each ran the same transistor decks: about 1,200 to 2,400
CPU seconds a corner, three corners, in every whole run (notes/ci-cost.md). And the dline bench
runs the same 128-code sweep (catrak.dline.sweep) as the characterisation's delay-line part, from
the same header and the same rx_dline and dqs_dist. Here the first bench of a run to ask for one
of these runs it, and every later bench of the same run that asks for the same one waits for it
and takes its result.

    characterise(run_dir, header_path, netlist_path, corner, jobs, progress=None, **options)
    shared_result(kind, inputs, compute, where) -> (dict, note)     (catrak.dline.sweep's)

"The same one" is a key over everything the run reads. For a characterisation (key()): the
header's text, the cells' text without its comment lines (signoff's cells file of each bench
starts with a comment naming the bench), the corner, every option of
catrak.characterise.characterise (its defaults filled in), and the text of the code and bench
files it runs (catrak/, model/, bench/). For a sweep: the header's text, the definitions of the
subcircuits its decks instantiate and of all they instantiate in turn (cells_closure: the dline
bench's cells file holds two cells, the lane's fifteen), the codes, the jobs, vdd, the corner and
the same code text. A bench's own run folder still holds the result: a characterisation's taker's
char/shared.json, and a sweep taker's dline.json (shared_from), say where it was made.

The store is RUN/char_share, RUN being the folder above the nearest "spec" folder of
$SIGNOFF_DIR (build/signoff/NAME for the spec check, build/signoff/NAME/faults/F/run for a
fault's rerun): signoff empties it with the run, so nothing is kept from one run to the next, and
a fault's rerun (its patched cells) shares only with the benches of that rerun. By hand (no
$SIGNOFF_HEADER) nothing is shared.

The wait is a lock (fcntl.flock) on RUN/char_share/KEY.lock, held by the bench that runs it; the
kernel drops it when that process ends, whatever the cause. A run that fails stores nothing, so
the next bench runs it again itself (and fails the same way). An entry that is there but garbled
fails the bench that reads it (ShareError).
"""
import contextlib
import fcntl
import hashlib
import inspect
import json
import os
import shutil
import time

from . import spice

STORE = "char_share"
FILES = ("fit.json", "char_details.json")
CODE_DIRS = ("catrak", "model", "bench")
# characterise()'s arguments that are not options of the result: where it runs, what it reads,
# how many ngspice at once and whom it tells
NOT_OPTIONS = ("run_dir", "header_path", "netlist_path", "corner", "jobs", "progress")


class ShareError(spice.SpiceError):
    pass


def store_dir(sig_dir=None, environ=None):
    """RUN/char_share for the bench whose run folder is sig_dir (default $SIGNOFF_DIR), RUN being
    the folder above its nearest "spec" folder; None by hand (no $SIGNOFF_HEADER), or when no
    folder above is named "spec"."""
    env = os.environ if environ is None else environ
    run = sig_dir or env.get("SIGNOFF_DIR")
    if not env.get("SIGNOFF_HEADER") or not run:
        return None
    d = os.path.abspath(run)
    while os.path.dirname(d) != d:
        if os.path.basename(d) == "spec":
            return os.path.join(os.path.dirname(d), STORE)
        d = os.path.dirname(d)
    return None


def cells_key_text(text):
    """The cells' text without its comment lines (a first non-blank character '*'): what ngspice
    reads of it."""
    return "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*"))


def code_digest(root=None, dirs=CODE_DIRS):
    """sha256 over the relative path and bytes of every file under root/dirs (sorted), caches
    aside: the code and bench files a characterisation runs."""
    root = root or os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    h = hashlib.sha256()
    for top in dirs:
        for d, subs, files in os.walk(os.path.join(root, top)):
            subs[:] = sorted(s for s in subs if s != "__pycache__")
            for fn in sorted(files):
                if fn.endswith(".pyc"):
                    continue
                p = os.path.join(d, fn)
                h.update(os.path.relpath(p, root).encode() + b"\0")
                with open(p, "rb") as f:
                    h.update(f.read())
                h.update(b"\0")
    return h.hexdigest()


def options_of(options):
    """characterise()'s options with its defaults filled in (parts as a tuple; None is ALL);
    an option it does not take raises TypeError."""
    from . import characterise as C
    sig = inspect.signature(C.characterise)
    unknown = set(options) - set(sig.parameters)
    if unknown or set(options) & set(NOT_OPTIONS):
        raise TypeError(f"characterise() takes no option {sorted(unknown or options)}")
    out = {}
    for name, p in sig.parameters.items():
        if name in NOT_OPTIONS:
            continue
        out[name] = options.get(name, p.default)
    out["parts"] = list(out["parts"] or C.ALL)
    return out


def key(header_path, netlist_path, corner, options, digest=None):
    """The characterisation's key (hex sha256): header text, cells text without comments, corner,
    options (options_of) and the code digest."""
    with open(header_path) as f:
        header = f.read()
    with open(netlist_path) as f:
        cells = cells_key_text(f.read())
    blob = json.dumps({"header": header, "cells": cells, "corner": corner,
                       "options": options_of(options),
                       "code": digest if digest is not None else code_digest()},
                      sort_keys=True)
    return hashlib.sha256(blob.encode()).hexdigest()


@contextlib.contextmanager
def _held(store, k, progress, what):
    """The entry folder store/k, with its lock held (waiting for another bench that holds it,
    after a progress line saying so)."""
    os.makedirs(store, exist_ok=True)
    with open(os.path.join(store, k + ".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            if progress:
                progress(f"{what}: the same one runs in another bench of this run; waiting for it")
            fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield os.path.join(store, k)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _put(entry, files, source):
    """Store files (name -> path of the maker's copy) and source.json in entry, all at once (a
    folder written beside it, then renamed)."""
    tmp = entry + ".tmp"
    shutil.rmtree(tmp, ignore_errors=True)
    os.makedirs(tmp)
    for fn, path in files.items():
        shutil.copyfile(path, os.path.join(tmp, fn))
    with open(os.path.join(tmp, "source.json"), "w") as f:
        json.dump(source, f, indent=1)
    os.rename(tmp, entry)


def _read_entry(entry, names):
    out = {}
    for fn in tuple(names) + ("source.json",):
        p = os.path.join(entry, fn)
        try:
            with open(p) as f:
                out[fn] = json.load(f)
        except (OSError, ValueError) as e:
            raise ShareError(f"shared result {entry}: {fn} missing or garbled: {e}") from e
    for fn in names:
        if not isinstance(out[fn], dict):
            raise ShareError(f"shared result {entry}: {fn} is not an object")
    return out


def characterise(run_dir, header_path, netlist_path, corner, jobs=None, progress=None,
                 store=None, compute=None, digest=None, **options):
    """catrak.characterise.characterise(run_dir, ...), run once a key in a sign-off run: the
    first call runs it and stores FILES; a call with the same key waits for that one and copies
    them into its run_dir (with shared.json). store: the store folder (default store_dir(); None
    by hand: no sharing). compute: the characterisation (default catrak.characterise's). Returns
    the fit dict."""
    from . import characterise as C
    compute = compute or C.characterise
    store = store_dir() if store is None else store
    run_dir = os.path.abspath(run_dir)
    if store is None or options_of(options)["out_name"] != "fit.json":
        return compute(run_dir, header_path, netlist_path, corner, jobs, progress=progress,
                       **options)
    k = key(header_path, netlist_path, corner, options, digest)
    t0 = time.time()
    with _held(store, k, progress, "characterisation") as entry:
        if os.path.isdir(entry):
            got = _read_entry(entry, FILES)
            os.makedirs(run_dir, exist_ok=True)
            for fn in FILES:
                shutil.copyfile(os.path.join(entry, fn), os.path.join(run_dir, fn))
            note = dict(got["source.json"], key=k, waited_s=round(time.time() - t0, 1))
            with open(os.path.join(run_dir, "shared.json"), "w") as f:
                json.dump(note, f, indent=1)
            if progress:
                progress(f"characterisation: taken from {note['run_dir']} (the same header, "
                         f"cells and options; waited {note['waited_s']:.0f} s)")
            return got["fit.json"]
        fit = compute(run_dir, header_path, netlist_path, corner, jobs, progress=progress,
                      **options)
        _put(entry, {fn: os.path.join(run_dir, fn) for fn in FILES},
             {"run_dir": run_dir, "corner": corner, "wall_s": round(time.time() - t0, 1)})
        return fit


def shared_result(kind, blob, compute, where, store=None, progress=None, digest=None):
    """compute() (a JSON-able dict) once for each key in a sign-off run: the key is kind, blob
    (JSON-able: every input of compute but the code) and the code digest. The first call runs it
    and stores the dict; a call with the same key waits for that one and returns its dict.
    where: the maker's run folder, recorded with the dict. store: default store_dir(); None by
    hand (compute() each time). Returns (dict, note): note is None for the call that ran it, else
    {run_dir, key, waited_s}."""
    store = store_dir() if store is None else store
    if store is None:
        return compute(), None
    k = hashlib.sha256(json.dumps({"kind": kind, "inputs": blob,
                                   "code": digest if digest is not None else code_digest()},
                                  sort_keys=True).encode()).hexdigest()
    t0 = time.time()
    with _held(store, k, progress, kind) as entry:
        if os.path.isdir(entry):
            got = _read_entry(entry, ("result.json",))
            return got["result.json"], dict(got["source.json"], key=k,
                                            waited_s=round(time.time() - t0, 1))
        res = compute()
        tmp_file = os.path.join(store, k + ".result.json")
        with open(tmp_file, "w") as f:
            json.dump(res, f)
        _put(entry, {"result.json": tmp_file},
             {"run_dir": os.path.abspath(where), "kind": kind,
              "wall_s": round(time.time() - t0, 1)})
        os.remove(tmp_file)
        return res, None


def _logical_lines(text):
    """A netlist's lines, comment lines dropped and '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        st = ln.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+") and out:
            out[-1] += " " + st[1:].strip()
        else:
            out.append(st)
    return out


def subckt_refs(block):
    """The subcircuits a block's X instances name (lower case): each X line's last token before
    its parameters."""
    out = set()
    for ln in block.splitlines():
        if ln[:1] not in "xX":
            continue
        names = []
        for tok in ln.split()[1:]:
            if "=" in tok or tok.lower() == "params:":
                break
            names.append(tok)
        if names:
            out.add(names[-1].lower())
    return out


def cells_closure(text, tops):
    """What a deck that instantiates the subcircuits `tops` reads of a cells file: every
    definition (in file order; a name defined twice gives both) of the tops and of what they
    instantiate, down to the leaves, and every line outside a .subckt. Returns (names, text);
    a name with no definition in the file is listed with none."""
    defs, outside, cur, depth, name = {}, [], None, 0, None
    for ln in _logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            depth += 1
            if depth == 1:
                cur, name = [ln], ln.split()[1].lower()
                continue
        if cur is not None:
            cur.append(ln)
            if low.startswith(".ends"):
                depth -= 1
                if depth == 0:
                    defs.setdefault(name, []).append("\n".join(cur))
                    cur = None
            continue
        outside.append(ln)
    if cur is not None:
        raise ShareError(f"cells: .subckt {name} has no .ends")
    seen, todo, order = set(), [t.lower() for t in tops], []
    while todo:
        n = todo.pop(0)
        if n in seen:
            continue
        seen.add(n)
        order.append(n)
        for b in defs.get(n, []):
            todo += sorted(subckt_refs(b))
    parts = ["\n".join(outside)] + ["\n".join(defs.get(n, [])) for n in sorted(seen)]
    return sorted(seen), "\n.\n".join(parts)
