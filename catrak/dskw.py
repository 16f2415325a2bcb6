"""The read deskew cell's block bench: rx_dskw (cells/rx_dskw.sp) at all 64 codes between a
spine-tap-like driver and a dqs_dist with its lane loads (bench/tb_rx_dskw.sp: driver, cell and
dqs_dist, both phases, one copy a deck), and the measurements of it.

    python3 -m catrak.dskw --corner C [--wirescale 2] [--out DIR]

Four transistor decks, two at a time, all fed by ideal 6 GHz phases (dqs_q a quarter period after
dqs_i), each starting from zero (uic: the pass gates of the unit loads make the operating point
hard, as in rx_dline):
  step0, step1: one copy of tb_dskw_copy whose static code lines are stepped through codes
    0..31 (step0) and 32..63 (step1) in order while the strobe runs. Each code owns
    EDGES_PER_CODE = 3 clock edges: on the first its nodes settle, the second is read (all four
    delays, skews and edges), and the rising oi and oq delays of the third must agree with the
    second's within SETTLE_TOL_PS (the settle check), or the bench fails. The code levels change
    (CODE_EDGE ramps) CHANGE_AT = 1.05 periods after the check edge's dqs_i source edge, after
    its oq rising (about 0.98 T at ss with doubled wires at code 63); the cell's s pins must sit
    at the code's levels through every read window (from GUARD before a measured input crossing
    to its output crossing), or the bench fails. With two edges a code (the first edge after a
    change read) the first rising oi delay after 31 -> 32 was 0.116 ps short at tt, which the
    settle check caught.
  supply0, supply1: two copies with static codes 0 and 63 whose rx_dskw alone runs at vdd - 20 mV
    (supply0) or vdd + 20 mV (supply1); clock edge EDGE is measured and edge EDGE + 1 (rising)
    must agree with it within SETTLE_TOL_PS, or the bench fails.
Each code's figures come from its own read edge and nothing is interpolated.

Per code (delays from the cell's input pin, vdd/2, to its output pin, vdd/2, the first output
crossing of the same direction after the input crossing):
  delay_ps (the table `dskw_delay_ps`): dqs_i rising -> oi rising;
  the same for dqs_i falling -> oi falling and for dqs_q -> oq, rising and falling;
  iq skew: (oq - oi) - (dqs_q - dqs_i) at the pins, rising and falling edges;
  the 20-80 % edges of oi and of the dqs_i pin (the driver's edge into the cell).
Figures (`name = number`): dskw_step_max_ps / dskw_step_min_ps (largest and smallest step of
adjacent codes over the four tables: oi and oq, rising and falling), dskw_reversals (steps that do
not increase, summed over the four tables), dskw_range_ps (code 63 - code 0 of the oi rising
table), dskw_delay0_ps, dskw_delay63_ps, dskw_iq_skew_max_ps (largest |iq skew| over codes and
edges), dskw_supply_code0_ps_per_mv and dskw_supply_code63_ps_per_mv (the oi rising delay at
vdd - 20 mV less that at vdd + 20 mV, over 40 mV: positive when a higher supply is faster), the
settle check, the oi and dqs_i pin edges (20-80 %) at codes 0 and 63, and the ngspice cost lines
(catrak.spice.cost_lines). The run folder gets dskw.json with every table. Exits 2 on an ngspice
error or a measurement that cannot be made (a missing or garbled vector, a missing or misplaced
edge, an unsettled code or copy, a code line off its code's level in a read window).
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys

import numpy as np

from . import spice

N_CODES = 64
T6 = 1.0 / 6e9
T_FIRST = 30e-12          # the first rising transition of dqs_i's source starts here
SRC_EDGE = 20e-12         # the ideal sources' transition time
EDGE = 2                  # a supply deck's measured clock edge (1 = the first)
SETTLE_TOL_PS = 0.05      # the check edge's rising delays against the read edge's, every code/copy
TSTOP = 560e-12           # a supply deck's end: past edge EDGE + 1's oq rising at ss with doubled
                          # wires (about 526 ps)
DVDD = 0.020              # the cell's supply step for the sensitivity figures
BENCH = os.path.join(spice.ROOT, "bench", "tb_rx_dskw.sp")
# the stepping decks: one copy each, its static code lines stepped through these codes in order
PARTS = (list(range(0, 32)), list(range(32, 64)))
EDGES_PER_CODE = 3        # a code's clock edges in a stepping deck: settle, read, check
CHANGE_AT = 1.05          # a code change starts this many periods after the check edge's source
                          # edge (after the check edge's oq rising, about 0.98 T at ss with
                          # doubled wires at code 63; 0.05 T into the next, unread, edge)
CODE_EDGE = SRC_EDGE      # the code levels' transition time
GUARD = 20e-12            # a read window opens this long before its input crossing (the code
                          # lines' own inverters behind the s pins)
TAIL = TSTOP - (T_FIRST + 2 * T6)   # a deck runs this long past its last check edge's source edge
# the supply decks: static copies at these codes, the cell's supply at vdd + dv
SUPPLY_CODES = (0, N_CODES - 1)
SUPPLY_PARTS = (-DVDD, +DVDD)
TABLES = ("ir", "if", "qr", "qf")


class MeasureError(RuntimeError):
    pass


def copies(codes, dvdd):
    """The copies of a static deck: (code, cell supply offset in V) for each code at nominal
    supply, then SUPPLY_CODES at dvdd (a supply deck has no code at nominal supply)."""
    return [(int(c), 0.0) for c in codes] + [(c, float(dvdd)) for c in SUPPLY_CODES]


def square_pwl(t0, tstop, vhi="{vdd}"):
    """An ideal square wave of period T6 starting low, its first rising transition at t0, SRC_EDGE
    transitions, up to tstop: the PWL point list."""
    pts = ["0 0"]
    t, lvl = t0, 0
    while t < tstop:
        pts.append(f"{t * 1e12:.3f}p {vhi if lvl else 0}")
        lvl ^= 1
        pts.append(f"{(t + SRC_EDGE) * 1e12:.3f}p {vhi if lvl else 0}")
        t += T6 / 2
    return " ".join(pts)


def saves(n):
    out = []
    for j in range(n):
        out += [f"v(di_{j})", f"v(dq_{j})", f"v(oi_{j})", f"v(oq_{j})"]
    return out


def deck_text(cps, header_path, netlist_path, data="dskw.txt"):
    """The static deck of copies cps ((code, dvdd) pairs) as text, and the vectors it writes."""
    lines = ["* catrak.dskw: rx_dskw at static codes, one tb_dskw_copy a code",
             f".include {header_path}", f".include {netlist_path}", f".include {BENCH}",
             "Vdrv vdrv 0 {vdd}", "Vhi hi 0 {vdd}",
             f"Vpi pi 0 PWL({square_pwl(T_FIRST, TSTOP)})",
             f"Vpq pq 0 PWL({square_pwl(T_FIRST + T6 / 4, TSTOP)})"]
    for j, (code, dv) in enumerate(cps):
        if not 0 <= code < N_CODES:
            raise MeasureError(f"code {code} outside 0..{N_CODES - 1}")
        bits = " ".join("hi" if (code >> b) & 1 else "0" for b in range(6))
        cell = "vdrv"
        if dv != 0.0:
            cell = f"vcell_{j}"
            lines.append(f"Vcell_{j} {cell} 0 {{vdd+({dv:.4f})}}")
        lines.append(f"* copy {j}: code {code}" + (f", cell supply vdd{dv * 1e3:+.0f} mV"
                                                   if dv else ""))
        lines.append(f"Xcp_{j} pi pq {bits} di_{j} dq_{j} oi_{j} oq_{j} vdrv {cell} 0 "
                     f"tb_dskw_copy")
    sv = saves(len(cps))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran 1p {TSTOP * 1e12:.0f}p 0 1p uic",
              f"wrdata {data} " + " ".join(sv), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sv


def t_src(n):
    """The start of dqs_i's source transition for rising clock edge n (1 = the first)."""
    return T_FIRST + (n - 1) * T6


def schedule(codes):
    """A stepping deck's timing for its code sequence: per code (in order) its read and check
    edges' source times (t_read, t_check) and the start of the change into it (t_change, None for
    the first code, set from the start), and the deck's stop time. Code j (0 = the first) owns
    edges EDGES_PER_CODE * j + 1 .. EDGES_PER_CODE * (j + 1): the last but one is read, the last
    checks it (with EDGES_PER_CODE = 3: its nodes settle on the first)."""
    if not codes:
        raise MeasureError("schedule: no code")
    rows = []
    for j, c in enumerate(codes):
        if not 0 <= int(c) < N_CODES:
            raise MeasureError(f"code {c} outside 0..{N_CODES - 1}")
        n0 = EDGES_PER_CODE * j
        rows.append({"code": int(c), "t_read": t_src(n0 + EDGES_PER_CODE - 1),
                     "t_check": t_src(n0 + EDGES_PER_CODE),
                     "t_change": None if j == 0 else t_src(n0) + CHANGE_AT * T6})
    return rows, t_src(EDGES_PER_CODE * len(codes)) + TAIL


def code_pwl(rows, b, vhi="{vdd}"):
    """The PWL point list of code bit b's level through a schedule's codes (CODE_EDGE ramps)."""
    lvl = (rows[0]["code"] >> b) & 1
    pts = [f"0 {vhi if lvl else 0}"]
    for r in rows[1:]:
        new = (r["code"] >> b) & 1
        if new != lvl:
            t = r["t_change"]
            pts.append(f"{t * 1e12:.3f}p {vhi if lvl else 0}")
            pts.append(f"{(t + CODE_EDGE) * 1e12:.3f}p {vhi if new else 0}")
            lvl = new
    return " ".join(pts)


STEP_SAVES = ["v(di)", "v(dq)", "v(oi)", "v(oq)"] + [f"v(xcp.s{b})" for b in range(6)]


def step_deck_text(codes, header_path, netlist_path, data="dskw.txt"):
    """A stepping deck as text: one tb_dskw_copy whose code levels c0..c5 step through `codes`
    (schedule()), and the vectors it writes (STEP_SAVES: the pins and the cell's s pins)."""
    rows, tstop = schedule(codes)
    lines = ["* catrak.dskw: rx_dskw, one tb_dskw_copy, its static code lines stepped through codes "
             + " ".join(str(r["code"]) for r in rows),
             f".include {header_path}", f".include {netlist_path}", f".include {BENCH}",
             "Vdrv vdrv 0 {vdd}",
             f"Vpi pi 0 PWL({square_pwl(T_FIRST, tstop)})",
             f"Vpq pq 0 PWL({square_pwl(T_FIRST + T6 / 4, tstop)})"]
    for b in range(6):
        lines.append(f"Vc{b} c{b} 0 PWL({code_pwl(rows, b)})")
    lines.append("Xcp pi pq c0 c1 c2 c3 c4 c5 di dq oi oq vdrv vdrv 0 tb_dskw_copy")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran 1p {tstop * 1e12:.0f}p 0 1p uic",
              f"wrdata {data} " + " ".join(STEP_SAVES), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(STEP_SAVES)


def crossings(t, v, level, rising):
    """The times (linear interpolation) at which v crosses level going up (rising) or down."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != s.shape or t.size < 2 or not np.all(np.isfinite(s)):
        raise MeasureError("crossings: time and value must be equal-length finite vectors")
    if rising:
        k = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        k = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def edge_delay(t, vin, vout, level, rising, edge, what="edge", t_from=None):
    """(input crossing time, delay to the first output crossing of the same direction after it)
    for the input's edge-th crossing (1 = the first; of those after t_from when given). Raises
    MeasureError if either is missing."""
    ti = crossings(t, vin, level, rising)
    if t_from is not None:
        ti = ti[ti > t_from]
    if ti.size < edge:
        raise MeasureError(f"{what}: input has {ti.size} {'rising' if rising else 'falling'} "
                           f"crossings, edge {edge} wanted")
    t_in = ti[edge - 1]
    to = crossings(t, vout, level, rising)
    after = to[to > t_in]
    if after.size == 0:
        raise MeasureError(f"{what}: no output crossing after input edge {edge}")
    return float(t_in), float(after[0] - t_in)


def slew(t, v, vdd, rising, t_after):
    """20-80 % transition time of v's first edge of that direction after t_after."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    a = crossings(t, v, lo if rising else hi, rising)
    a = a[a > t_after]
    if a.size == 0:
        raise MeasureError("slew: no edge")
    b = crossings(t, v, hi if rising else lo, rising)
    b = b[b > a[0]]
    if b.size == 0:
        raise MeasureError("slew: edge does not complete")
    return float(b[0] - a[0])


def measure_copy(t, w, vdd, edge=EDGE, what="copy"):
    """One copy's figures from its four waveforms w = (dqs_i pin, dqs_q pin, oi, oq): the four
    delays at clock edge `edge` (ps), the iq skews (ps), the settle deviation (rising delay at
    edge + 1 minus at edge, worst of oi and oq) and oi's 20-80 % edges (ps)."""
    di, dq, oi, oq = (np.asarray(x, dtype=float) for x in w)
    h = vdd / 2
    r = {}
    dev = 0.0
    for rising, tag in ((True, "r"), (False, "f")):
        ti, d_i = edge_delay(t, di, oi, h, rising, edge, f"{what} oi")
        tq, d_q = edge_delay(t, dq, oq, h, rising, edge, f"{what} oq")
        r["i" + tag] = d_i * 1e12
        r["q" + tag] = d_q * 1e12
        r["skew_" + tag] = ((tq + d_q) - (ti + d_i) - (tq - ti)) * 1e12
        r["in_q_minus_i_" + tag] = (tq - ti) * 1e12
        if rising:
            _, d_i2 = edge_delay(t, di, oi, h, True, edge + 1, f"{what} oi")
            _, d_q2 = edge_delay(t, dq, oq, h, True, edge + 1, f"{what} oq")
            dev = max(abs(d_i2 - d_i), abs(d_q2 - d_q)) * 1e12
        r["slew_" + tag] = slew(t, oi, vdd, rising, ti) * 1e12
        r["slew_in_" + tag] = slew(t, di, vdd, rising, ti - T6 / 4) * 1e12
    r["settle_dev_ps"] = dev
    return r


def measure_at(t, w, vdd, t_edge, what="code"):
    """measure_copy's figures for the clock edge whose dqs_i source transition starts at t_edge
    (the read edge; the check edge is the next one, T6 later), found by time, not by count: the
    first dqs_i and dqs_q rising pin crossings after t_edge, the falling ones after those. Also
    'windows': the read windows (from GUARD before each measured input crossing to its output
    crossing: the read edge's four, the check edge's two rising). Each input crossing must lie
    where the sources put it (within a quarter period after its source edge), or MeasureError."""
    di, dq, oi, oq = (np.asarray(x, dtype=float) for x in w)
    h = vdd / 2
    r, win = {}, []

    def one(vin, vout, rising, t_from, t_exp, name):
        ti, d = edge_delay(t, vin, vout, h, rising, 1, f"{what} {name}", t_from=t_from)
        if not t_exp < ti < t_exp + T6 / 4:
            raise MeasureError(f"{what} {name}: input crossing at {ti * 1e12:.1f} ps, expected "
                               f"within a quarter period after {t_exp * 1e12:.1f} ps")
        win.append((ti - GUARD, ti + d))
        return ti, d

    ti_r, d_ir = one(di, oi, True, t_edge, t_edge, "oi rising")
    tq_r, d_qr = one(dq, oq, True, t_edge, t_edge + T6 / 4, "oq rising")
    ti_f, d_if = one(di, oi, False, ti_r, t_edge + T6 / 2, "oi falling")
    tq_f, d_qf = one(dq, oq, False, tq_r, t_edge + 3 * T6 / 4, "oq falling")
    _, d_ir2 = one(di, oi, True, t_edge + T6, t_edge + T6, "oi rising (check edge)")
    _, d_qr2 = one(dq, oq, True, t_edge + T6, t_edge + 5 * T6 / 4, "oq rising (check edge)")
    for tag, (ti, d_i), (tq, d_q) in (("r", (ti_r, d_ir), (tq_r, d_qr)),
                                      ("f", (ti_f, d_if), (tq_f, d_qf))):
        r["i" + tag] = d_i * 1e12
        r["q" + tag] = d_q * 1e12
        r["skew_" + tag] = ((tq + d_q) - (ti + d_i) - (tq - ti)) * 1e12
        r["in_q_minus_i_" + tag] = (tq - ti) * 1e12
        r["slew_" + tag] = slew(t, oi, vdd, tag == "r", ti) * 1e12
        r["slew_in_" + tag] = slew(t, di, vdd, tag == "r", ti - T6 / 4) * 1e12
    r["settle_dev_ps"] = max(abs(d_ir2 - d_ir), abs(d_qr2 - d_qr)) * 1e12
    r["windows"] = win
    return r


def check_code_lines(t, s, code, windows, vdd, what="code"):
    """Every code line s[b] (the cell's s pins) must sit at code's level, within 5 % of vdd of
    its rail, through every read window (a, b): a code line that moves inside a read window, or
    the wrong code, raises MeasureError."""
    t = np.asarray(t, dtype=float)
    if len(s) != 6:
        raise MeasureError(f"{what}: {len(s)} code lines, 6 wanted")
    for b, v in enumerate(s):
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"{what}: code line s{b} garbled")
        hi = (code >> b) & 1
        for a, e in windows:
            k = (t > a) & (t < e)
            vals = np.concatenate([np.interp([a, e], t, v), v[k]])
            bad = vals.min() < 0.95 * vdd if hi else vals.max() > 0.05 * vdd
            if bad:
                raise MeasureError(f"{what}: code line s{b} leaves its level (code {code}) in "
                                   f"the read window {a * 1e12:.1f}..{e * 1e12:.1f} ps")


def analyse_steps(path, codes, vdd):
    """Every code's measure_at figures (in the order of codes) from a stepping deck's data file,
    each with its code lines checked through its read windows (check_code_lines)."""
    rows, _ = schedule(codes)
    try:
        d = spice.read_wrdata(path, STEP_SAVES)
    except spice.SpiceError as e:
        raise MeasureError(str(e)) from e
    t = d["time"]
    w = [d[n] for n in STEP_SAVES[:4]]
    s = [d[n] for n in STEP_SAVES[4:]]
    out = []
    for r in rows:
        what = f"code {r['code']}"
        m = measure_at(t, w, vdd, r["t_read"], what)
        check_code_lines(t, s, r["code"], m.pop("windows"), vdd, what)
        out.append(m)
    return out


def figures(tables):
    """Step, range and reversal figures of delay tables (dict name -> 64 delays by code, ps).

    step_max_ps / step_min_ps: the largest / smallest delay[c+1] - delay[c] over every table;
    reversals: such steps that are <= 0, summed over the tables; range_ps from tables['ir']
    (code 63 - code 0) when present, else from the first table."""
    if not tables:
        raise MeasureError("figures: no table")
    steps, worst_at = [], {}
    rev = 0
    for name, d in tables.items():
        d = np.asarray(d, dtype=float)
        if d.ndim != 1 or d.size != N_CODES or not np.all(np.isfinite(d)):
            raise MeasureError(f"figures: table {name} must hold {N_CODES} finite delays")
        s = np.diff(d)
        steps.append(s)
        rev += int(np.sum(s <= 0))
        worst_at[name] = int(np.argmax(s))
    allst = np.concatenate(steps)
    first = tables["ir"] if "ir" in tables else next(iter(tables.values()))
    return {"step_max_ps": float(allst.max()), "step_min_ps": float(allst.min()),
            "reversals": rev, "range_ps": float(first[-1] - first[0]),
            "step_max_at": worst_at}


def iq_skew_max(skews):
    """The largest |skew| of a list of iq skews (ps); raises on an empty or non-finite list."""
    a = np.asarray(skews, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise MeasureError("iq skew: no finite values")
    return float(np.max(np.abs(a)))


def analyse(path, cps, vdd):
    """Every copy's measure_copy figures from a deck's data file, in the order of cps."""
    sv = saves(len(cps))
    try:
        d = spice.read_wrdata(path, sv)
    except spice.SpiceError as e:
        raise MeasureError(str(e)) from e
    t = d["time"]
    out = []
    for j, (code, dv) in enumerate(cps):
        w = [d[f"v(di_{j})"], d[f"v(dq_{j})"], d[f"v(oi_{j})"], d[f"v(oq_{j})"]]
        out.append(measure_copy(t, w, vdd, what=f"code {code} copy {j}"))
    return out


def _deck_dir(run_dir, name):
    d = os.path.join(run_dir, name)
    os.makedirs(d, exist_ok=True)
    return d


def run_steps(run_dir, header_path, netlist_path, vdd, k, codes, reuse=False):
    """Stepping deck k (one copy through `codes`): (copies, measurements) for assemble()."""
    d = _deck_dir(run_dir, f"step{k}")
    data = _run_deck(d, step_deck_text(codes, header_path, netlist_path)[0], reuse)
    return [(int(c), 0.0) for c in codes], analyse_steps(data, codes, vdd)


def run_supply(run_dir, header_path, netlist_path, vdd, k, dvdd, reuse=False):
    """Supply deck k: static copies at SUPPLY_CODES, the cell at vdd + dvdd."""
    d = _deck_dir(run_dir, f"supply{k}")
    cps = copies([], dvdd)
    return cps, analyse(_run_deck(d, deck_text(cps, header_path, netlist_path)[0], reuse), cps, vdd)


def _run_deck(d, text, reuse=False):
    """Write deck text as d/dskw.cir and run it (unless reuse and its data is there: --reanalyse,
    by hand); returns the path of the data file it writes, d/dskw.txt."""
    deck = os.path.join(d, "dskw.cir")
    with open(deck, "w") as f:
        f.write(text)
    data = os.path.join(d, "dskw.txt")
    if not (reuse and os.path.isfile(data)):
        spice.run(deck, d, timeout_s=3000)
    return data


def assemble(results, vdd):
    """The bench's tables and figures from run_part's (copies, measurements) pairs."""
    by_code, supply = {}, {}
    for cps, meas in results:
        for (code, dv), m in zip(cps, meas):
            if dv == 0.0:
                if code in by_code:
                    raise MeasureError(f"code {code} measured twice")
                by_code[code] = m
            else:
                supply[(code, round(dv * 1e3))] = m
    missing = [c for c in range(N_CODES) if c not in by_code]
    if missing:
        raise MeasureError(f"no figures for codes {missing[:5]}")
    tables = {n: [by_code[c][n] for c in range(N_CODES)] for n in TABLES}
    f = figures(tables)
    skews = [by_code[c][s] for c in range(N_CODES) for s in ("skew_r", "skew_f")]
    dev = max(by_code[c]["settle_dev_ps"] for c in range(N_CODES))
    dev = max([dev] + [m["settle_dev_ps"] for m in supply.values()])
    if dev > SETTLE_TOL_PS:
        raise MeasureError(f"not settled: edge {EDGE + 1} differs from edge {EDGE} by "
                           f"{dev:.3f} ps (limit {SETTLE_TOL_PS})")
    sens = {}
    mv = round(DVDD * 1e3)
    for c in SUPPLY_CODES:
        lo, hi = supply.get((c, -mv)), supply.get((c, mv))
        if lo is None or hi is None:
            raise MeasureError(f"supply copies of code {c} missing")
        sens[c] = (lo["ir"] - hi["ir"]) / (2 * mv)
    out = {"delay_ps": tables["ir"], "tables_ps": tables,
           "iq_skew_ps": {s: [by_code[c][s] for c in range(N_CODES)] for s in ("skew_r", "skew_f")},
           "iq_skew_max_ps": iq_skew_max(skews), "settle_dev_max_ps": dev,
           "supply_ps_per_mv": {str(c): v for c, v in sens.items()},
           "supply_delays_ps": {f"{c}@{m:+d}mV": supply[(c, m)]["ir"] for c, m in supply},
           "slew_ps": {str(c): [by_code[c]["slew_r"], by_code[c]["slew_f"]]
                       for c in (0, N_CODES - 1)},
           "slew_in_ps": {str(c): [by_code[c]["slew_in_r"], by_code[c]["slew_in_f"]]
                          for c in (0, N_CODES - 1)},
           "input_q_minus_i_ps": [by_code[c]["in_q_minus_i_r"] for c in range(N_CODES)]}
    out.update(f)
    return out


def sweep(run_dir, header_path, netlist_path, corner, vdd, reuse=False):
    """The four decks at one corner (two ngspice at most at once); returns assemble()'s dict,
    also written to run_dir/dskw.json."""
    run_dir, header_path, netlist_path = (os.path.abspath(x) for x in
                                          (run_dir, header_path, netlist_path))
    jobs = [(run_steps, k, codes) for k, codes in enumerate(PARTS)] + \
        [(run_supply, k, dv) for k, dv in enumerate(SUPPLY_PARTS)]
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda a: a[0](run_dir, header_path, netlist_path, vdd, a[1], a[2],
                                         reuse), jobs))
    out = assemble(res, vdd)
    out["corner"] = corner
    out["measured"] = ("cell pin to cell pin, vdd/2 crossings; codes stepped in two one-copy "
                       f"decks, read on a code's edge 2 of {EDGES_PER_CODE}, checked on edge 3; "
                       f"supply copies static, clock edge {EDGE}; "
                       "dskw_delay_ps: dqs_i rising -> oi rising")
    with open(os.path.join(run_dir, "dskw.json"), "w") as f:
        json.dump(out, f, indent=1)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=None, help="run folder (default build/dskw/CORNER)")
    ap.add_argument("--wirescale", type=float, default=None, help="by hand only")
    ap.add_argument("--reanalyse", action="store_true",
                    help="read the run folder's data files again instead of simulating")
    args = ap.parse_args(argv)
    spice.behind_flow()
    spice.limit_jobs(min(2, spice.default_jobs()))
    tag = args.corner + ("" if args.wirescale is None else f"_wl{args.wirescale:g}")
    run_dir, header_path, netlist_path, vdd = spice.bench_inputs(
        args.corner, os.path.join(spice.ROOT, "build", "dskw", tag),
        out=None if os.environ.get("SIGNOFF_HEADER") else args.out, wirescale=args.wirescale,
        cells=("rx_dskw", "dqs_dist"))
    r = sweep(run_dir, header_path, netlist_path, args.corner, vdd, args.reanalyse)
    d = r["delay_ps"]
    print(f"dskw_step_max_ps = {r['step_max_ps']:.4f}")
    print(f"dskw_step_min_ps = {r['step_min_ps']:.4f}")
    print(f"dskw_range_ps = {r['range_ps']:.4f}")
    print(f"dskw_reversals = {r['reversals']}")
    print(f"dskw_delay0_ps = {d[0]:.4f}")
    print(f"dskw_delay63_ps = {d[-1]:.4f}")
    print(f"dskw_iq_skew_max_ps = {r['iq_skew_max_ps']:.4f}")
    for c in SUPPLY_CODES:
        print(f"dskw_supply_code{c}_ps_per_mv = {r['supply_ps_per_mv'][str(c)]:.4f}")
    print(f"dskw_settle_dev_max_ps = {r['settle_dev_max_ps']:.4f}")
    for c in (0, N_CODES - 1):
        print(f"dskw_oi_rise_code{c}_ps = {r['slew_ps'][str(c)][0]:.2f}")
        print(f"dskw_oi_fall_code{c}_ps = {r['slew_ps'][str(c)][1]:.2f}")
        print(f"dskw_in_rise_code{c}_ps = {r['slew_in_ps'][str(c)][0]:.2f}")
        print(f"dskw_in_fall_code{c}_ps = {r['slew_in_ps'][str(c)][1]:.2f}")
    print("dskw_delay_ps: " + " ".join(f"{x:.3f}" for x in d))
    for ln in spice.cost_lines(run_dir):
        print(ln)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasureError) as err:
        print(f"dskw: {err}", file=sys.stderr)
        sys.exit(2)
