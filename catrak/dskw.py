"""The read deskew cell's block bench: rx_dskw (cells/rx_dskw.sp) at all 64 codes between a
spine-tap-like driver and a dqs_dist with its lane loads (bench/tb_rx_dskw.sp, one copy a code),
and the measurements of it.

    python3 -m catrak.dskw --corner C [--wirescale 2] [--out DIR]

Two transistor decks, run side by side: codes 0..31 in one and 32..63 in the other, one copy of
tb_dskw_copy a code with static codes, plus in each two copies at codes 0 and 63 whose rx_dskw
alone runs at vdd - 20 mV (first deck) or vdd + 20 mV (second deck). Every copy has its own
driver, cell and dqs_dist, all fed by the same ideal 6 GHz phases (dqs_q a quarter period after
dqs_i), so each code's figures come from its own copy and nothing is interpolated. The transient
starts from zero (uic: the pass gates of the unit loads make the operating point hard, as in
rx_dline); clock edge EDGE is measured, and edge EDGE + 1 (rising) must agree with it within
SETTLE_TOL_PS at every copy, or the bench fails.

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
error or a measurement that cannot be made (a missing or garbled vector, a missing edge, an
unsettled copy).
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
EDGE = 2                  # the measured clock edge (1 = the first)
SETTLE_TOL_PS = 0.05      # rising edge EDGE + 1 against edge EDGE, every copy
TSTOP = 560e-12           # past edge EDGE + 1's oq rising at ss with doubled wires (about 515 ps)
DVDD = 0.020              # the cell's supply step for the sensitivity figures
BENCH = os.path.join(spice.ROOT, "bench", "tb_rx_dskw.sp")
PARTS = ((list(range(0, 32)), -DVDD), (list(range(32, 64)), +DVDD))
SUPPLY_CODES = (0, N_CODES - 1)
TABLES = ("ir", "if", "qr", "qf")


class MeasureError(RuntimeError):
    pass


def copies(codes, dvdd):
    """The copies of one deck: (code, cell supply offset in V) for each code at nominal supply,
    then SUPPLY_CODES at dvdd."""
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
    """The deck of copies cps ((code, dvdd) pairs) as text, and the vectors it writes."""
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


def edge_delay(t, vin, vout, level, rising, edge, what="edge"):
    """(input crossing time, delay to the first output crossing of the same direction after it)
    for the input's edge-th crossing (1 = the first). Raises MeasureError if either is missing."""
    ti = crossings(t, vin, level, rising)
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


def run_part(run_dir, header_path, netlist_path, vdd, k, codes, dvdd, reuse=False):
    d = os.path.join(run_dir, f"part{k}")
    os.makedirs(d, exist_ok=True)
    cps = copies(codes, dvdd)
    text, _ = deck_text(cps, header_path, netlist_path)
    deck = os.path.join(d, "dskw.cir")
    with open(deck, "w") as f:
        f.write(text)
    if not (reuse and os.path.isfile(os.path.join(d, "dskw.txt"))):
        spice.run(deck, d, timeout_s=3000)
    return cps, analyse(os.path.join(d, "dskw.txt"), cps, vdd)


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
    """Both decks at one corner (two ngspice at most at once); returns assemble()'s dict, also
    written to run_dir/dskw.json."""
    run_dir, header_path, netlist_path = (os.path.abspath(x) for x in
                                          (run_dir, header_path, netlist_path))
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda a: run_part(run_dir, header_path, netlist_path, vdd, a[0],
                                             a[1][0], a[1][1], reuse), enumerate(PARTS)))
    out = assemble(res, vdd)
    out["corner"] = corner
    out["measured"] = ("cell pin to cell pin, vdd/2 crossings, clock edge "
                       f"{EDGE}; dskw_delay_ps: dqs_i rising -> oi rising")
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
