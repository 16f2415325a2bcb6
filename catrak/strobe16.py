"""The sixteen bits on one strobe with their read deskew: the strobe's distribution, sixteen rx_dskw
and sixteen dqs_dist in transistors, the logic's training on a fit holding their arrivals, and each
bit's residual against the lane's bit after it.

    python3 -m catrak.strobe16 --corner C [--wirescale 2] [--out DIR]

Decks (bench/tb_strobe16.sp and bench/tb_strobe16_dskw.sp; the set-ups are in their headers):
  arrivals  the sixteen-bit deck: rx_dqs_spine from rx_dline-shaped edges, each tap into its rx_dskw
            at the bit's code and its dqs_dist with the lane's clock-pin loads. Each bit's cki
            rising arrival (its settled rising edges' circular mean against dqs_i's at the spine's
            input, modulo the strobe period) less the lane's bit's: arrival_ps[k].
  dskw      the deskew table deck: one rx_dskw + dqs_dist stepped through its 64 codes, two strobe
            periods a code: dskw_delay_ps[c], cki's rising edge less the dqs_i edge at rx_dskw's
            input that caused it.
Both decks time the i phase: rx_dskw and dqs_dist are simulated as their i phase's part
(phase_cell; each is two copies of one circuit sharing only supplies and static code lines).
A cell the simulated netlist does not define (rx_dqs_spine, rx_dskw) fails the bench (the bench
stand-ins of the design's first runs are gone); standin_spine / standin_dskw print 0.
Bits are numbered by tap (bit k on the spine's tap k). The lane's bit is the tap that
bench/rx_dqs_path.sp (the lane's and the characterisation's strobe receiver) puts its own bit on
(lane_tap: tap 3, a latest tap of rx_dqs_spine); every arrival and residual is against it. The
logic's bit 0 (the Slice's, model.slice) is the lane's bit: the Slice's tap_of_bit maps the logic's
bits onto the taps (its bit 0 and bit lane_bit swapped), and the trained codes go to their taps.

The bench (main):
  (a) the sixteen-bit deck at code 32 everywhere and the deskew table deck (at most 2 ngspice at a
      time: catrak.spice's slots);
  (b) the training's fit: the committed synthetic fit of the corner (tests/cases/fit_synthetic_C.json;
      ss's for ss with doubled wires) with this bench's own per-bit parts put in: bit_arrival_ps
      (the deck of (a)), dskw_delay_ps (the table of (a)) and dq_skew_ps (model.assumed's stated
      set). The per-bit deskew step depends only on the bits' offsets against one another and the
      deskew table, which this bench measures; the common parts of the fit (pulse, delay line,
      sampler, detector) then come from a typed-in test input instead of a characterisation of
      about 85 M device-iterations, and their figures are not read here;
  (c) catrak.train on that fit (the RTL on Icarus/cocotb against model.slice.Slice) -> the codes;
      the sixteen deskew codes from codes.json's "dskw" (the logic's DSKW registers); where the
      logic gives none, model.deskew.train_dskw (the model's twin of the step, on the same Slice
      and the trained trims) stands in and strobe16.dskw_from_logic = 0 says so;
  (d) the sixteen-bit deck again at those codes (each on its tap) -> each bit's arrival;
      residual_k = (arrival_k - dq_skew_k) - (the same for the lane's bit), the bit's sampling
      instant against its own eye centre less the lane's bit's.
Prints `NAME = number` lines (signoff reads them as strobe16.NAME): dskw_residual_ps (the
worst |residual_k|), dskw_residual_bit, arrival_spread_ps (before deskew: max - min of the sixteen
at code 32), arrival_spread_after_ps, dskw_codes (the sixteen by tap, as one line), dskw_out_of_range
(codes at 0 or 63), dskw_step_max_ps, dskw_step_min_ps, dskw_range_ps, dskw_reversals, per-bit
lines by tap (bit<k>_*), lane_bit, standin_*, dskw_from_logic, and the cost lines
(catrak.spice.cost_lines over the run folder).
Exits 2 on an ngspice error, a training that fails to run, or a measurement that cannot be made.
"""
import argparse
import json
import os
import re
import shutil
import sys

import numpy as np

from . import spice

NB = 16
MID = 32                     # every bit's deskew code at reset and during the common scan
NCODES = 64
PATH_DECK = os.path.join(spice.ROOT, "bench", "rx_dqs_path.sp")
T6_PS = 1e12 / 6e9           # the strobe period
UI_PS = T6_PS / 2
BENCH = os.path.join(spice.ROOT, "bench")
DECK16 = os.path.join(BENCH, "tb_strobe16.sp")
DECKT = os.path.join(BENCH, "tb_strobe16_dskw.sp")
REQUIRED = ("rx_dqs_spine", "rx_dskw")     # the cells the decks take from the netlist
# sixteen-bit deck: the sources' first dqs_i rising mid-swing crossing and the settled window
S16_T0 = 100.0
S16_FROM = S16_T0 + 2 * T6_PS   # (read from 3 periods to 1.1 ns instead: within 0.0002 ps at tt)
# deskew table deck: dqs_i's rising crossings at T_T0 + n T6; code c is read on edge 2c + 1, its
# code lines change 0.95 of a period after edge 2c - 1 (after that edge's cki, whose delay must
# stay below 0.95 of a period)
T_T0 = 100.0
T_CHANGE = 0.95
T_EDGE_PS = 10.0
CPU_LIMIT_S = 3000
SETTLE_MAX_PS = 0.5          # a bit's rising edges in the window may scatter by no more than this


class Strobe16Error(RuntimeError):
    pass


def lane_tap(path=PATH_DECK):
    """The tap of the lane's own bit: the one instance of bench/rx_dqs_path.sp whose first two
    nodes are a tap pair ti<k> tq<k> (its bit's deskew or dqs_dist on the spine); 0 where the deck
    has no spine (the lane's bit was bit 0's before the spine). Two such instances, or a pair of
    two taps, raise Strobe16Error."""
    with open(path) as f:
        text = f.read()
    hits = re.findall(r"^X\w*\s+ti(\d+)\s+tq(\d+)\s", text, re.M | re.I)
    if not hits:
        if re.search(r"\brx_dqs_spine\b", text):
            raise Strobe16Error(f"{path}: the spine is there but no instance takes a tap pair")
        return 0
    if len(hits) != 1 or hits[0][0] != hits[0][1]:
        raise Strobe16Error(f"{path}: the lane's tap is not one pair ti<k> tq<k>: {hits}")
    return int(hits[0][0])


LANE_BIT = lane_tap()        # the lane's transistor bit's tap (3 since the spine: a latest tap)


# ------------------------------------------------------------------------------------------------
# measurements (pure functions of waveforms; tests/test_strobe16.py)

def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, float)
    a = np.asarray(v, float) - level
    if t.size < 2 or t.size != a.size or not np.all(np.isfinite(a)):
        raise Strobe16Error("waveform empty, garbled or of unequal length")
    idx = np.where((a[:-1] < 0) & (a[1:] >= 0))[0] if rising else \
        np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def wrap(x, period=T6_PS):
    """x folded into (-period/2, period/2]."""
    y = np.mod(np.asarray(x, float) + period / 2, period) - period / 2
    y = np.where(y <= -period / 2, y + period, y)
    return float(y) if np.ndim(y) == 0 else y


def edge_phase(t, v, ref, vdd, t_from, period=T6_PS):
    """The phase of v's rising vdd/2 crossings after t_from against the rising crossings of ref
    (the same period): (the circular mean of the differences, in [0, period), their largest
    deviation from it). Fewer than two edges of either raises Strobe16Error."""
    e = crossings(t, v, vdd / 2, True)
    r = crossings(t, ref, vdd / 2, True)
    e, r = e[e >= t_from], r[r >= t_from - period]
    if e.size < 2 or r.size < 2:
        raise Strobe16Error(f"{e.size} rising edges after {t_from:.0f} ps (two needed)")
    # each edge against the latest reference edge before it
    d = np.array([x - r[r < x][-1] for x in e if np.any(r < x)])
    if d.size < 2:
        raise Strobe16Error("edges without a reference edge before them")
    ph = np.exp(2j * np.pi * d / period)
    m = float(np.mod(np.angle(np.mean(ph)) / (2 * np.pi) * period, period))
    return m, float(np.max(np.abs(wrap(d - m, period))))


def arrivals(t, w, vdd, lane=LANE_BIT, t_from=S16_FROM):
    """The sixteen bits' cki arrivals from the sixteen-bit deck's waveforms (w: dict name -> array
    with v(dqs_i) and v(cki<k>)): abs_ps[k], bit k's cki rising phase after dqs_i's at the
    spine's input, modulo the period; arrival_ps[k] = abs_ps[k] - abs_ps[lane] wrapped into half
    a period either side; spread_ps (max - min of arrival_ps), latest and earliest bit, settle_ps
    (the largest scatter of a bit's edges about its mean)."""
    need = ["v(dqs_i)"] + [f"v(cki{k})" for k in range(NB)]
    miss = [n for n in need if n not in w]
    if miss:
        raise Strobe16Error(f"vectors missing: {miss[:4]}")
    if not 0 <= int(lane) < NB:
        raise Strobe16Error(f"lane bit {lane} outside 0..{NB - 1}")
    ab, settle = [], 0.0
    for k in range(NB):
        a, da = edge_phase(t, w[f"v(cki{k})"], w["v(dqs_i)"], vdd, t_from)
        ab.append(a)
        settle = max(settle, da)
    ab = np.array(ab)
    rel = wrap(ab - ab[int(lane)])
    return {"abs_ps": ab.tolist(), "arrival_ps": [float(x) for x in rel],
            "spread_ps": float(np.ptp(rel)),
            "latest_bit": int(np.argmax(rel)), "earliest_bit": int(np.argmin(rel)),
            "settle_ps": float(settle), "lane_bit": int(lane)}


def table_code_sources(vdd, ncodes=NCODES, bits=6):
    """codes.spice of the deskew table deck: PWL sources Vs<b> on s<b> (b = 0 LSB) stepping through
    codes 0 .. ncodes-1, code c from T_CHANGE of a period after dqs_i's edge 2c - 1 (10 ps changes)."""
    out = ["* the deskew table deck's code lines (catrak.strobe16.table_code_sources)"]
    for b in range(bits):
        pts = [(0.0, 0.0)]
        lvl = 0.0
        for c in range(1, ncodes):
            new = vdd if (c >> b) & 1 else 0.0
            if new != lvl:
                t0 = T_T0 + (2 * c - 1 + T_CHANGE) * T6_PS
                pts += [(t0, lvl), (t0 + T_EDGE_PS, new)]
                lvl = new
        body = " ".join(f"{t:.3f}p {v:.5g}" for t, v in pts)
        out.append(f"Vs{b} s{b} 0 PWL({body})")
    return "\n".join(out) + "\n"


def dskw_table(t, w, vdd, ncodes=NCODES):
    """The deskew table from the table deck's waveforms (w: v(ti), v(cki)): for code c, cki's
    first rising crossing after dqs_i's rising edge 2c + 1 (at rx_dskw's input) less that edge.
    Returns delay_ps (ncodes), step_max_ps, step_min_ps (adjacent codes), range_ps (last - first)
    and reversals (adjacent steps below zero)."""
    for n in ("v(ti)", "v(cki)"):
        if n not in w:
            raise Strobe16Error(f"vector {n} missing")
    ei = crossings(t, w["v(ti)"], vdd / 2, True)
    ci = crossings(t, w["v(cki)"], vdd / 2, True)
    d = []
    for c in range(ncodes):
        x = T_T0 + (2 * c + 1) * T6_PS
        s = ei[np.abs(ei - x) < T6_PS / 4]
        if s.size != 1:
            raise Strobe16Error(f"code {c}: {s.size} input edges near {x:.0f} ps")
        o = ci[(ci > s[0]) & (ci < s[0] + T6_PS)]
        if o.size == 0:
            raise Strobe16Error(f"code {c}: no cki rising edge within a period of its input's")
        d.append(float(o[0] - s[0]))
    d = np.array(d)
    st = np.diff(d)
    return {"delay_ps": d.tolist(), "step_max_ps": float(st.max()), "step_min_ps": float(st.min()),
            "range_ps": float(d[-1] - d[0]), "reversals": int(np.sum(st < 0))}


def residuals(arrival_ps, dq_skew_ps, lane=LANE_BIT):
    """Each bit's residual after the deskew: (arrival_ps[k] - dq_skew_ps[k]) - (arrival_ps[lane] -
    dq_skew_ps[lane]), the bit's sampling instant against its own eye centre less the lane's bit's
    (a DQ arriving dq_skew_ps late moves its eye centre that much later). Returns dict residual_ps
    (16), worst_ps (the largest |residual|) and worst_bit (the first bit with it)."""
    a = np.asarray(arrival_ps, float)
    s = np.asarray(dq_skew_ps, float)
    if a.shape != (NB,) or s.shape != (NB,) or not (np.all(np.isfinite(a)) and
                                                   np.all(np.isfinite(s))):
        raise Strobe16Error(f"residuals need {NB} finite arrivals and {NB} finite skews")
    if not 0 <= int(lane) < NB:
        raise Strobe16Error(f"lane bit {lane} outside 0..{NB - 1}")
    r = (a - s) - (a[int(lane)] - s[int(lane)])
    k = int(np.argmax(np.abs(r)))
    return {"residual_ps": [float(x) for x in r], "worst_ps": float(abs(r[k])), "worst_bit": k}


def out_of_range(codes, top=NCODES - 1):
    """How many of the codes sit at 0 or at the top (a search that hit the range's end)."""
    c = [int(x) for x in codes]
    if any(x < 0 or x > top for x in c):
        raise Strobe16Error(f"a deskew code outside 0..{top}: {c}")
    return sum(1 for x in c if x in (0, top))


# ------------------------------------------------------------------------------------------------
# decks and runs

# The decks time the strobe's i phase only (cki, the arrival the model reads): rx_dskw and dqs_dist
# are each two copies of one circuit, one a phase, that share nothing but the supplies and (in
# rx_dskw) the static code lines s<b> and their inverters sn<b>; so each is simulated as its i
# phase's part (phase_cell: every element whose nodes do not reach dqs_q through the cell, the
# shared code inverters kept), subcircuits rx_dskw_i1 (dqs_i oi s0..s5 VDD VSS) and dqs_dist_i1
# (dqs_i cki ckib VDD VSS). The spine stays whole (its q taps then carry its own stubs only).
PHASE_SUFFIX = "_i1"
PHASE_CELLS = {"rx_dskw": ("dqs_i", tuple(f"s{b}" for b in range(6)) +
                           tuple(f"sn{b}" for b in range(6))),
               "dqs_dist": ("dqs_i", ())}
SUPPLY = {"vdd", "vss", "0"}


def _subckt_lines(text, name):
    m = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*", text, re.M | re.I | re.S)
    if not m:
        raise Strobe16Error(f"cell {name} not in the netlist")
    lines = []
    for ln in m.group(0).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.lstrip().startswith("*"):
            lines.append(ln.strip())
    return lines


def _nodes(tok):
    k = tok[0][0].lower()
    if k == "n":
        return [t.lower() for t in tok[1:5]]
    if k in "cr":
        return [t.lower() for t in tok[1:3]]
    if k == "x":
        return [t.lower() for t in tok[1:-1] if "=" not in t]
    raise Strobe16Error(f"element {tok[0]}: kind not handled")


def phase_cell(text, name, keep_pin="dqs_i", drop_pin="dqs_q", shared=(), suffix=PHASE_SUFFIX):
    """The part of subcircuit `name` that its keep_pin's phase is: every element none of whose
    nodes lies in drop_pin's part of the cell (the nodes reached from drop_pin through elements,
    the supplies and the `shared` nodes not crossed), as subcircuit name + suffix whose pins are
    the cell's pins outside that part. Returns (text, pins). Raises Strobe16Error where keep_pin
    is reached from drop_pin (the phases are one circuit) or an element is not understood."""
    lines = _subckt_lines(text, name)
    head, body = lines[0].split(), lines[1:-1]
    pins = [p for p in head[2:] if "=" not in p]
    stop = SUPPLY | {x.lower() for x in shared}
    elems = [(ln, _nodes(ln.split())) for ln in body]
    part, todo = set(), [drop_pin.lower()]
    while todo:
        n = todo.pop()
        if n in part or n in stop:
            continue
        part.add(n)
        for _, nodes in elems:
            if n in nodes:
                todo += [x for x in nodes if x not in part and x not in stop]
    if keep_pin.lower() in part:
        raise Strobe16Error(f"{name}: {keep_pin} and {drop_pin} are one circuit")
    kept = [ln for ln, nodes in elems if not set(nodes) & part]
    new_pins = [p for p in pins if p.lower() not in part]
    n_dev = sum(1 for ln in kept if ln[0] in "Nn")
    out = [f"* {name}{suffix}: the {keep_pin} phase of {name} (catrak.strobe16.phase_cell; "
           f"{n_dev} of its devices)", f".subckt {name}{suffix} " + " ".join(new_pins)]
    out += kept + [f".ends {name}{suffix}"]
    return "\n".join(out) + "\n", new_pins

def standin_text(netlist_path):
    """phases.spice's text: the i-phase cells of rx_dskw and dqs_dist (phase_cell, from the
    netlist's text), and which bench stand-ins were taken (none: a cell of REQUIRED that the netlist
    does not define raises Strobe16Error; the cells are the design's, never a stand-in)."""
    with open(netlist_path) as f:
        net = f.read()
    out, used = ["* the i-phase cells (catrak.strobe16.standin_text)"], {}
    for cell in REQUIRED:
        if re.search(rf"^\s*\.subckt\s+{cell}\b", net, re.M | re.I) is None:
            raise Strobe16Error(f"{netlist_path}: no subcircuit {cell} (the bench simulates the "
                                f"design's cells only)")
        used[cell] = False
    for cell, (pin, shared) in PHASE_CELLS.items():
        out.append(phase_cell(net, cell, pin, "dqs_q", shared)[0])
    return "\n".join(out) + "\n", used


def code_sources(codes, vdd):
    """codes.spice of the sixteen-bit deck: bit k's code lines s<k>_0 .. s<k>_5 at 0 or vdd."""
    c = [int(x) for x in codes]
    if len(c) != NB or any(not 0 <= x < NCODES for x in c):
        raise Strobe16Error(f"need {NB} codes 0..{NCODES - 1}, got {codes!r}")
    out = ["* the sixteen bits' deskew codes (catrak.strobe16.code_sources): " +
           " ".join(str(x) for x in c)]
    for k, x in enumerate(c):
        for b in range(6):
            out.append(f"Vs{k}_{b} s{k}_{b} 0 {vdd if (x >> b) & 1 else 0:.5g}")
    return "\n".join(out) + "\n"


def saves16():
    return ["v(dqs_i)"] + [f"v(cki{k})" for k in range(NB)]


SAVES_T = ["v(ti)", "v(s0)", "v(s1)", "v(s2)", "v(s3)", "v(s4)", "v(s5)", "v(cki)"]


def prepare(run_dir, header_path, netlist_path, which, vdd, codes=None):
    """Write one deck's folder: header.spice, cells.spice, standins.spice, codes.spice and the deck
    (which: "bits16" with codes, or "dskw"). Returns (deck path, data file, saves, stand-ins used)."""
    os.makedirs(run_dir, exist_ok=True)
    for src, name in ((header_path, "header.spice"), (netlist_path, "cells.spice")):
        dst = os.path.join(run_dir, name)
        if os.path.abspath(src) != os.path.abspath(dst):
            shutil.copyfile(src, dst)
    text, used = standin_text(netlist_path)
    with open(os.path.join(run_dir, "standins.spice"), "w") as f:
        f.write(text)
    with open(os.path.join(run_dir, "codes.spice"), "w") as f:
        f.write(code_sources(codes, vdd) if which == "bits16" else table_code_sources(vdd))
    src = DECK16 if which == "bits16" else DECKT
    deck = os.path.join(run_dir, os.path.basename(src))
    shutil.copyfile(src, deck)
    data = os.path.join(run_dir, "strobe16.txt" if which == "bits16" else "dskw.txt")
    if os.path.exists(data):
        os.remove(data)
    return deck, data, saves16() if which == "bits16" else SAVES_T, used


def run_deck(run_dir, header_path, netlist_path, which, vdd, codes=None):
    """Run one deck and measure it: arrivals (bits16) or the deskew table (dskw). Returns (result,
    stand-ins used)."""
    deck, data, names, used = prepare(run_dir, header_path, netlist_path, which, vdd, codes)
    spice.run(deck, run_dir, CPU_LIMIT_S)
    w = spice.read_wrdata(data, names)
    t = w["time"] * 1e12
    if which == "bits16":
        r = arrivals(t, w, vdd, LANE_BIT)
        if r["settle_ps"] > SETTLE_MAX_PS:
            raise Strobe16Error(f"the sixteen-bit deck's edges scatter by {r['settle_ps']:.2f} ps "
                                f"(more than {SETTLE_MAX_PS}): not settled")
        r["codes"] = [int(x) for x in codes]
    else:
        r = dskw_table(t, w, vdd)
    return r, used


# ------------------------------------------------------------------------------------------------
# the bench

def synthetic_fit_path(corner):
    return os.path.join(spice.ROOT, "tests", "cases", f"fit_synthetic_{corner}.json")


def training_fit(corner, arrival_ps, dskw_delay_ps, lane=LANE_BIT):
    """The fit the training runs on: the synthetic fit of the corner with this bench's per-bit
    parts (bit_arrival_ps, dskw_delay_ps) and model.assumed's dq_skew_ps put in (see the module's
    docstring); checked by model.fit.check."""
    from model import assumed
    from model.fit import check
    path = synthetic_fit_path(corner)
    if not os.path.isfile(path):
        raise Strobe16Error(f"no synthetic fit for corner {corner}: {path}")
    with open(path) as f:
        fit = json.load(f)
    fit["bit_arrival_ps"] = [float(x) for x in arrival_ps]
    fit["dskw_delay_ps"] = [float(x) for x in dskw_delay_ps]
    fit["dq_skew_ps"] = [float(x) for x in assumed.dq_skew_ps(lane)]
    fit["lane_bit"] = int(lane)
    fit["source"] = (fit["source"] + "; with bit_arrival_ps and dskw_delay_ps from catrak.strobe16's "
                     "transistor decks and model.assumed's dq_skew_ps")
    check(fit)
    return fit


def run(corner, out=None, wirescale=None, seed=1):
    """The whole bench at a corner. Returns the result dict (figures and the per-bit lines)."""
    import concurrent.futures as cf
    from catrak import train as trainmod
    default = os.path.join(spice.ROOT, "build", "strobe16",
                           corner + ("" if wirescale is None else f"_wirescale_{wirescale:g}"))
    run_dir, header, netlist, vdd = spice.bench_inputs(corner, default, out, wirescale)
    for d, _, files in os.walk(run_dir):
        if "spice_runs.jsonl" in files:
            os.remove(os.path.join(d, "spice_runs.jsonl"))
    sig_corner = os.environ.get("SIGNOFF_CORNER", corner) if os.environ.get("SIGNOFF_HEADER") \
        else corner
    fit_corner = sig_corner if sig_corner in ("tt", "ss", "ff") else corner
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        f16 = ex.submit(run_deck, os.path.join(run_dir, "bits16_c32"), header, netlist, "bits16",
                        vdd, [MID] * NB)
        ftb = ex.submit(run_deck, os.path.join(run_dir, "dskw"), header, netlist, "dskw", vdd)
        a0, used = f16.result()
        tb, _ = ftb.result()
    fit = training_fit(fit_corner, a0["arrival_ps"], tb["delay_ps"])
    fit["corner"] = fit_corner
    fit_path = os.path.join(run_dir, "fit_train.json")
    with open(fit_path, "w") as f:
        json.dump(fit, f, indent=1)
    try:
        codes = trainmod.train(fit_path, os.path.join(run_dir, "train"), seed=seed,
                               corner=fit_corner)
    except trainmod.TrainError as e:
        raise Strobe16Error(f"training failed: {e}") from e
    from model.slice import Slice
    plant = Slice(fit, seed=seed)
    if isinstance(codes.get("dskw"), list):
        by_bit = [int(x) for x in codes["dskw"]]
        from_logic = 1
    else:
        from model.deskew import train_dskw
        trims = [t for pair in codes["trim"] for t in pair]
        by_bit = train_dskw(plant, trims)["codes"]
        from_logic = 0
    # the logic's bit b (the Slice's) sits on tap plant.tap_of_bit[b]: the codes by tap
    dskw = [0] * NB
    for b, c in enumerate(by_bit):
        dskw[plant.tap_of_bit[b]] = c
    a1, _ = run_deck(os.path.join(run_dir, "bits16_trained"), header, netlist, "bits16", vdd, dskw)
    res = residuals(a1["arrival_ps"], fit["dq_skew_ps"], LANE_BIT)
    return {"run_dir": run_dir, "before": a0, "after": a1, "table": tb, "codes": dskw,
            "train": codes, "residual": res, "dq_skew_ps": fit["dq_skew_ps"], "standins": used,
            "from_logic": from_logic, "out_of_range": out_of_range(dskw),
            "fit_corner": fit_corner}


def figure_lines(r):
    """The bench's `NAME = number` lines from run()'s result (signoff reads them as strobe16.NAME)."""
    out = []
    f = lambda n, x: out.append(f"{n} = {x:.3f}")
    f("dskw_residual_ps", r["residual"]["worst_ps"])
    out.append(f"dskw_residual_bit = {r['residual']['worst_bit']}")
    f("arrival_spread_ps", r["before"]["spread_ps"])
    f("arrival_spread_after_ps", r["after"]["spread_ps"])
    out.append(f"arrival_latest_bit = {r['before']['latest_bit']}")
    out.append("dskw_codes = " + " ".join(str(c) for c in r["codes"]))
    out.append(f"dskw_out_of_range = {r['out_of_range']}")
    out.append(f"dskw_from_logic = {r['from_logic']}")
    tb = r["table"]
    f("dskw_step_max_ps", tb["step_max_ps"])
    f("dskw_step_min_ps", tb["step_min_ps"])
    f("dskw_range_ps", tb["range_ps"])
    out.append(f"dskw_reversals = {tb['reversals']}")
    out.append(f"lane_bit = {r['before']['lane_bit']}")
    out.append(f"standin_spine = {int(r['standins']['rx_dqs_spine'])}")
    out.append(f"standin_dskw = {int(r['standins']['rx_dskw'])}")
    out.append(f"train_dline_code = {r['train']['dline']}")
    for k in range(NB):
        f(f"bit{k}_arrival_ps", r["before"]["arrival_ps"][k])
        f(f"bit{k}_arrival_after_ps", r["after"]["arrival_ps"][k])
        f(f"bit{k}_dq_skew_ps", r["dq_skew_ps"][k])
        out.append(f"bit{k}_dskw_code = {r['codes'][k]}")
        f(f"bit{k}_residual_ps", r["residual"]["residual_ps"][k])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--wirescale", type=float, default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--jobs", type=int, default=2, help="ngspice at a time (2 decks at most)")
    ap.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    args = ap.parse_args(argv)
    spice.behind_flow()
    spice.limit_jobs(min(2, args.jobs))
    try:
        r = run(args.corner, args.out, args.wirescale, args.seed)
        lines = figure_lines(r)
        lines += spice.cost_lines(r["run_dir"])
    except (spice.SpiceError, Strobe16Error, ValueError, OSError) as e:
        print(f"strobe16: {e}", file=sys.stderr)
        return 2
    for ln in lines:
        print(ln)
    return 0


if __name__ == "__main__":
    sys.exit(main())
