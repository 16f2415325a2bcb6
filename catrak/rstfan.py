"""The sixteen DQ bits' reset release: rx_rstfan's request into sixteen rx_rstsync and 32 rx_dmx4
dividers on the strobe's distribution (bench/tb_rx_rstfan.sp), and the measurements of it.

    python3 -m catrak.rstfan --corner ss [--wirescale 2] [--out DIR]
    python3 -m catrak.rstfan --window --corner ss [--wirescale 2]   (the dividers' own limits)

One transistor deck (the set-up is in the deck's header): the strobe's distribution (rx_dqs_spine)
with sixteen dqs_dist on its taps, rx_rstfan on bit 7's tap, each bit's rx_rstsync and its two rx_dmx4,
every block the real cell. From its waveforms, for each bit k (its own ckib, ckb<k>, and its
dividers' clock inverters' outputs ckn):
  rq_hold_ps / rq_setup_ps: the request rq<k>'s fall (vdd/2) less the last falling edge of ckb<k>
    before it, and the next falling edge after it less the fall (the window at the arst pin of bit
    k's rx_rstsync, whose first flip-flop takes rq on ckib falling edges);
  removal_ps / recovery_ps of each divider (catrak.framing.reset_margins: rst<k>'s release against
    the divider's ckn rising edges: release less the last edge before it, first edge after it less
    the release); the even divider's recovery and the odd one's removal are the two that close;
  release_edge: how many ckb<k> falling edges come before rst<k>'s release (the same number at
    every bit is what "released on one strobe edge" means here);
  first toggle: the divider's c3 first falls after the release between its first ckn rising edge
    after the release and the next one (it took the first edge: no missed recovery);
  clkout: clke<k> and clko<k>'s first rising edges after the release (clko after clke by about
    half a DQS_I period in every bit, and the sixteen clke within less than half a period).
Prints `name = number` lines: the worst over the 32 dividers and over the 16 request pins, each
endpoint's figures, the spreads and the run's CPU seconds; rstfan_fail counts the failures (each
named on stderr; a failed check is a figure, exit 0). Exits 2 on an ngspice error (catrak.spice.run: exit code, log, data file) or a
measurement that cannot be made (a missing or garbled vector, an edge that is not there).
"""
import argparse
import os
import shutil
import sys

import numpy as np

from . import framing
from . import kit
from . import spice

NB = 16
T6 = 1.0 / 6e9
DECK = os.path.join(spice.ROOT, "bench", "tb_rx_rstfan.sp")
KIT = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
CPU_LIMIT_S = 3000
# bit k's tap, um from the root (cells/rx_rstfan.sp's geometry)
TAP_UM = [5 + 10 * (7 - k) if k < 8 else 5 + 10 * (k - 8) for k in range(NB)]
DIVIDERS = ("even", "odd")
# rx_dqs_spine's (xsp) inverted nets: each half's root inverter output, trunk end and the two
# branches' ends (cells/rx_dqs_spine.sp), high while its input is low
SPINE_INVERTED = [f"xsp.{ph}{side}{n}" for ph in "iq" for side in "lr" for n in ("t0", "tm", "ta", "tb")]


class RstfanError(RuntimeError):
    pass


def saves():
    """The nets the deck writes, in its wrdata order."""
    out = ["dqs_i", "arst", "xfan.ckr", "xfan.rqa"]
    for k in range(NB):
        out += [f"ck{k}", f"ckb{k}", f"rq{k}", f"rst{k}", f"xe{k}.ckn", f"xo{k}.ckn",
                f"xe{k}.c3", f"xo{k}.c3", f"clke{k}", f"clko{k}"]
    return out


def ic_text(vdd):
    """The start state (.ic lines): every rx_rstsync in reset, the request spines high, every
    divider held (divide-by-2 q = 1, divide-by-4 q = 0) with dqs_i low at t = 0 (cki low, ckib
    high, ckr high; rx_dqs_spine's inverted nets high, its taps low)."""
    v = f"{vdd:.4g}"
    items = framing.sync_ic("xfan.xgen", 1, True, vdd, top_rst="xfan.rqa", top_rstl="xfan.rstlg")
    items += [f"v(xfan.ckr)={v}", "v(xfan.bir)=0", "v(xfan.rqb)=0", f"v(xfan.sl0)={v}",
              f"v(xfan.sr0)={v}"]
    items += [f"v({n})={v}" for n in SPINE_INVERTED]
    for k in range(NB):
        items += [f"v(rq{k})={v}"]
        items += framing.sync_ic(f"xs{k}", 1, True, vdd, top_rst=f"rst{k}", top_rstl=f"rstl{k}")
        items += framing.demux_ic(f"xe{k}", 1, 0, False, vdd)
        items += framing.demux_ic(f"xo{k}", 1, 0, True, vdd)
    lines = ["* start state of bench/tb_rx_rstfan.sp (catrak.rstfan.ic_text)"]
    for i in range(0, len(items), 8):
        lines.append(".ic " + " ".join(items[i:i + 8]))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- measurements
def _edges(t, v, vdd, rising):
    return framing.crossings(t, v, vdd / 2, rising)


def request_margins(t, rq, ckib, vdd):
    """The request's fall against the falling edges of the clock at its flip-flop (ckib): hold_ps =
    rq's last fall through vdd/2 less the last ckib falling edge before it, setup_ps = the first
    ckib falling edge after it less the fall, edge = the index of that next edge among ckib's
    falling edges (0 the first). RstfanError where rq never falls, ends high, or no ckib falling
    edge lies on one side of its fall."""
    f = _edges(t, rq, vdd, False)
    if f.size == 0:
        raise RstfanError("the request never falls")
    if np.asarray(rq)[-1] > vdd / 2:
        raise RstfanError("the request is high at the end of the run")
    tf = float(f[-1])
    e = _edges(t, ckib, vdd, False)
    before, after = e[e <= tf], e[e > tf]
    if before.size == 0 or after.size == 0:
        raise RstfanError("no ckib falling edge on both sides of the request's fall")
    return {"fall_s": tf, "hold_ps": float(tf - before[-1]) * 1e12,
            "setup_ps": float(after[0] - tf) * 1e12, "edge": int(before.size)}


def release_edge(t, rst, ckib, vdd):
    """How many falling edges of ckib come before rst's release (its last fall through vdd/2)."""
    tr = framing.reset_release(t, rst, vdd)
    e = _edges(t, ckib, vdd, False)
    return int(np.count_nonzero(e <= tr))


def first_toggle(t, c3, ckn, t_rel, vdd):
    """Which of the divider's ckn rising edges after the release t_rel moved its divide-by-2 first:
    1 when c3's first fall after t_rel lies between the first and the second ckn rising edge after
    it, 2 between the second and the third, and so on. RstfanError where c3 does not fall after
    the release or ckn has no rising edge before that fall."""
    f = _edges(t, c3, vdd, False)
    f = f[f > t_rel]
    if f.size == 0:
        raise RstfanError("the divider's c3 never falls after the release")
    e = _edges(t, ckn, vdd, True)
    e = e[e > t_rel]
    n = int(np.count_nonzero(e < f[0]))
    if n == 0:
        raise RstfanError("c3 falls after the release before any ckn rising edge")
    return n


def first_rise(t, v, t_from, vdd):
    r = _edges(t, v, vdd, True)
    r = r[r > t_from]
    if r.size == 0:
        raise RstfanError("no rising edge after the release")
    return float(r[0])


def worst(values):
    """(smallest value, its key) of a dict key -> number; RstfanError when empty."""
    if not values:
        raise RstfanError("nothing to take the worst of")
    k = min(values, key=lambda x: (values[x], str(x)))
    return float(values[k]), k


def analyse_waves(w, vdd):
    """Figures of one run from its waveforms (w: dict net -> array, with 'time'): see the module's
    docstring. Returns dict(bits: list of each bit's figures, and the worst and spreads)."""
    missing = [n for n in ["time"] + saves() if n not in w]
    if missing:
        raise RstfanError(f"waveforms missing: {missing[:4]}")
    t = np.asarray(w["time"], float)
    for n in saves():
        a = np.asarray(w[n], float)
        if a.shape != t.shape or not np.all(np.isfinite(a)):
            raise RstfanError(f"waveform {n} is garbled (length or non-finite values)")
    bits = []
    for k in range(NB):
        ckb = w[f"ckb{k}"]
        rq = request_margins(t, w[f"rq{k}"], ckb, vdd)
        rm = framing.reset_margins(t, w[f"rst{k}"], {"even": w[f"xe{k}.ckn"],
                                                     "odd": w[f"xo{k}.ckn"]}, vdd)
        tr = rm["release_s"]
        b = {"bit": k, "tap_um": TAP_UM[k], "rq": rq, "release_s": tr,
             "release_edge": release_edge(t, w[f"rst{k}"], ckb, vdd)}
        for d, x in (("even", "xe"), ("odd", "xo")):
            b[d] = {"removal_ps": rm[d]["removal_ps"], "recovery_ps": rm[d]["recovery_ps"],
                    "first_toggle": first_toggle(t, w[f"{x}{k}.c3"], w[f"{x}{k}.ckn"], tr, vdd)}
        b["clke_s"] = first_rise(t, w[f"clke{k}"], tr, vdd)
        b["clko_s"] = first_rise(t, w[f"clko{k}"], tr, vdd)
        b["clko_after_clke_ps"] = (b["clko_s"] - b["clke_s"]) * 1e12
        bits.append(b)
    out = {"bits": bits}
    out["removal_min_ps"], out["removal_min_at"] = worst(
        {(b["bit"], d): b[d]["removal_ps"] for b in bits for d in DIVIDERS})
    out["recovery_min_ps"], out["recovery_min_at"] = worst(
        {(b["bit"], d): b[d]["recovery_ps"] for b in bits for d in DIVIDERS})
    out["rq_hold_min_ps"], out["rq_hold_min_at"] = worst({b["bit"]: b["rq"]["hold_ps"] for b in bits})
    out["rq_setup_min_ps"], out["rq_setup_min_at"] = worst(
        {b["bit"]: b["rq"]["setup_ps"] for b in bits})
    rel = [b["release_s"] for b in bits]
    out["release_spread_ps"] = (max(rel) - min(rel)) * 1e12
    ce = [b["clke_s"] for b in bits]
    out["clke_spread_ps"] = (max(ce) - min(ce)) * 1e12
    co = [b["clko_after_clke_ps"] for b in bits]
    out["clko_after_clke_min_ps"], out["clko_after_clke_max_ps"] = min(co), max(co)
    # the strobe spine's skew at the release edge: each bit's ckib falling edge just before release
    sk = []
    for b in bits:
        e = _edges(t, w[f"ckb{b['bit']}"], vdd, False)
        sk.append(e[b["release_edge"] - 1])
    out["ckib_skew_ps"] = (max(sk) - min(sk)) * 1e12
    out["release_edges"] = sorted({b["release_edge"] for b in bits})
    return out


def verdict(res):
    """Failures (a list of messages; empty when the release holds): bits released on different
    strobe edges, a divider that did not take its first edge after the release, a removal,
    recovery or request margin not above 0, an odd clkout not 40 to 130 ps after its even one, or
    the sixteen even clkouts spread over half a DQS_I period or more."""
    bad = []
    if len(res["release_edges"]) != 1:
        bad.append(f"the bits leave reset on different strobe edges: {res['release_edges']}")
    for b in res["bits"]:
        for d in DIVIDERS:
            if b[d]["first_toggle"] != 1:
                bad.append(f"bit {b['bit']} {d} divider first moved on edge {b[d]['first_toggle']} "
                           f"after the release, not the first")
        if not 40.0 < b["clko_after_clke_ps"] < 130.0:
            bad.append(f"bit {b['bit']}: clko {b['clko_after_clke_ps']:.1f} ps after clke")
    for key in ("removal_min_ps", "recovery_min_ps", "rq_hold_min_ps", "rq_setup_min_ps"):
        if not res[key] > 0.0:
            bad.append(f"{key} = {res[key]:.2f}")
    if not res["clke_spread_ps"] < T6 / 2 * 1e12:
        bad.append(f"the sixteen clke spread over {res['clke_spread_ps']:.1f} ps")
    return bad


def figure_lines(res):
    """The `name = number` lines of a result."""
    out = []
    f = lambda n, x: out.append(f"{n} = {x:.2f}")
    f("removal_min_ps", res["removal_min_ps"])
    f("recovery_min_ps", res["recovery_min_ps"])
    f("rq_hold_min_ps", res["rq_hold_min_ps"])
    f("rq_setup_min_ps", res["rq_setup_min_ps"])
    out.append(f"removal_min_bit = {res['removal_min_at'][0]}")
    out.append(f"recovery_min_bit = {res['recovery_min_at'][0]}")
    out.append(f"release_edge = {res['release_edges'][0]}")
    out.append(f"release_edges = {len(res['release_edges'])}")
    f("release_spread_ps", res["release_spread_ps"])
    f("ckib_skew_ps", res["ckib_skew_ps"])
    f("clke_spread_ps", res["clke_spread_ps"])
    f("clko_after_clke_min_ps", res["clko_after_clke_min_ps"])
    f("clko_after_clke_max_ps", res["clko_after_clke_max_ps"])
    for b in res["bits"]:
        k = b["bit"]
        for d in DIVIDERS:
            f(f"bit{k}_{d}_removal_ps", b[d]["removal_ps"])
            f(f"bit{k}_{d}_recovery_ps", b[d]["recovery_ps"])
        f(f"bit{k}_rq_hold_ps", b["rq"]["hold_ps"])
        f(f"bit{k}_rq_setup_ps", b["rq"]["setup_ps"])
    return out


# ---------------------------------------------------------------- the dividers' own window
# What the 32 margins are measured against: how close to its edges a release may come at one bit's
# two rx_dmx4 before a divider takes the wrong edge. One small deck a point: cki and ckib as the
# start-state bench makes them (bench sources behind 50 ohm into a kit BUFx4 each, 3 fF and 1.5 fF
# more), both rx_dmx4 on one rst driven by a 3-fin lvt inverter (rx_rstsync's rst driver) from a PWL
# with 10 ps edges falling x after a ckib falling edge of the sources, the dividers held from t = 0.
# The odd divider must not move on the ckib edge just before the release (removal), the even one
# must move on the first cki falling edge after it (recovery); a bisection on x finds each limit,
# reported as the pin-level removal and recovery (framing.reset_margins) at the limit.
W_EDGE0 = 100e-12          # first cki rising edge of the sources
W_N = 3                    # the odd edge in question: the (W_N+1)-th ckib falling edge of the sources


def window_deck(x, vdd):
    """Deck text for one point: rst's source falls x after the sources' ckib falling edge W_N."""
    tf = W_EDGE0 + W_N * T6 + x          # ckib's sources fall at cki's rising edges
    t_stop = tf + 450e-12
    ic = framing.demux_ic("xe", 1, 0, False, vdd) + framing.demux_ic("xo", 1, 0, True, vdd)
    lines = ["* the dividers' release window: one point",
             ".include header.spice", ".include cells.spice", ".include kit.spice",
             f"Vdd vdd 0 {vdd}", f"Vstim vdd_stim 0 {vdd}", "Vz dz 0 0",
             f"Vck ck_src 0 PULSE(0 {vdd} {(W_EDGE0 - 7.5e-12) * 1e12:.3f}p 15p 15p "
             f"{(T6 / 2 - 15e-12) * 1e12:.3f}p {T6 * 1e12:.3f}p)",
             f"Vckb ckb_src 0 PULSE({vdd} 0 {(W_EDGE0 - 7.5e-12) * 1e12:.3f}p 15p 15p "
             f"{(T6 / 2 - 15e-12) * 1e12:.3f}p {T6 * 1e12:.3f}p)",
             "Rck ck_src ck_in 50", "Rckb ckb_src ckb_in 50",
             "Xckb1 ck_in vdd_stim 0 cki BUFx4_ASAP7_75t_R",
             "Xckb2 ckb_in vdd_stim 0 ckib BUFx4_ASAP7_75t_R",
             "Ccki cki 0 {3f*cscale}", "Cckib ckib 0 {1.5f*cscale}",
             f"Vr rs_src 0 PWL(0 0 {(tf - 5e-12) * 1e12:.3f}p 0 {(tf + 5e-12) * 1e12:.3f}p {vdd})",
             "Nrs_p rst rs_src vdd vdd pmos_lvt nfin=3 l=21n",
             "Nrs_n rst rs_src 0 0 nmos_lvt nfin=3 l=21n",
             "Cw_rst rst 0 {0.15f*cscale*wirescale}",
             "Xe dz cki rst e0 e1 e2 e3 clke vdd 0 rx_dmx4",
             "Xo dz ckib rst o0 o1 o2 o3 clko vdd 0 rx_dmx4",
             "Cl_clke clke 0 {4f*cscale}", "Cl_clko clko 0 {4f*cscale}",
             ".ic " + " ".join(ic + [f"v(rst)={vdd:.4g}"]),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", "option klu", f"tran 1p {t_stop:.4e} 0 1p uic", "linearize",
             "wrdata window.txt v(rst) v(xe.ckn) v(xo.ckn) v(xe.c3) v(xo.c3)",
             "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_point(t, w, vdd):
    """One point's verdict from its waveforms (w: rst, xe.ckn, xo.ckn, xe.c3, xo.c3): the release's
    pin-level margins, and whether the odd divider stayed in reset on the ckib edge W_N (odd_ok:
    its c3 first falls after the next odd ckn edge) and the even divider moved on the first cki
    edge after the release (even_ok)."""
    rm = framing.reset_margins(t, w["rst"], {"even": w["xe.ckn"], "odd": w["xo.ckn"]}, vdd)
    tr = rm["release_s"]
    eo = _edges(t, w["xo.ckn"], vdd, True)
    eo = eo[eo > W_EDGE0 + W_N * T6]        # (the clocks' start leaves a glitch at t = 0)
    if eo.size == 0:
        raise RstfanError("the odd divider's clock has no edge after the sources' edge W_N")
    e_odd = eo[0]
    f = _edges(t, w["xo.c3"], vdd, False)
    f = f[f > e_odd - 30e-12]
    if f.size == 0:
        raise RstfanError("the odd divider's c3 never falls")
    odd_ok = bool(f[0] > e_odd + T6 / 2)
    even_first = first_toggle(t, w["xe.c3"], w["xe.ckn"], tr, vdd)
    return {"removal_ps": rm["odd"]["removal_ps"] if tr >= e_odd else (tr - e_odd) * 1e12,
            "recovery_ps": rm["even"]["recovery_ps"], "odd_ok": odd_ok,
            "even_ok": even_first == 1}


def divider_window(corner, out, wirescale=None, steps=7):
    """Bisect x for the removal limit (the smallest release after the odd edge W_N that leaves the
    odd divider in reset there) and the recovery limit (the latest release that the even divider
    still takes on its first edge after it). Returns dict(removal_need_ps, recovery_need_ps,
    points)."""
    run_dir, header, netlist, vdd = spice.bench_inputs(corner, out, out, wirescale)
    for src, name in ((header, "header.spice"), (netlist, "cells.spice")):
        dst = os.path.join(run_dir, name)
        if os.path.abspath(src) != os.path.abspath(dst):
            shutil.copyfile(src, dst)
    with open(os.path.join(run_dir, "kit.spice"), "w") as f:
        f.write(kit.extract(["BUFx4_ASAP7_75t_R"]))
    names = ["v(rst)", "v(xe.ckn)", "v(xo.ckn)", "v(xe.c3)", "v(xo.c3)"]
    pts = []

    def point(x):
        d = os.path.join(run_dir, f"x{x * 1e12:+.2f}")
        os.makedirs(d, exist_ok=True)
        for n in ("header.spice", "cells.spice", "kit.spice"):
            shutil.copyfile(os.path.join(run_dir, n), os.path.join(d, n))
        with open(os.path.join(d, "window.cir"), "w") as f:
            f.write(window_deck(x, vdd))
        spice.run(os.path.join(d, "window.cir"), d, 600)
        r = spice.read_wrdata(os.path.join(d, "window.txt"), names)
        w = {n[2:-1]: r[n] for n in names}
        p = window_point(r["time"], w, vdd)
        p["x_ps"] = x * 1e12
        pts.append(p)
        return p

    def limit(lo, hi, key, ok_at_lo, what):
        """Bisect x in [lo, hi] where point(x)[key] changes, ok at lo iff ok_at_lo; returns the
        last ok x."""
        if point(lo)[key] != ok_at_lo or point(hi)[key] == ok_at_lo:
            raise RstfanError(f"the {what} search's ends do not bracket the limit")
        for _ in range(steps):
            mid = (lo + hi) / 2
            if point(mid)[key] == ok_at_lo:
                lo = mid
            else:
                hi = mid
        return lo if ok_at_lo else hi

    def at(x, key):
        return [p for p in pts if p[key] and abs(p["x_ps"] - x * 1e12) < 1e-6][0]

    # removal: the odd divider fails at -40 ps (rst released well before its edge), passes at 20 ps
    x_rem = limit(-40e-12, 20e-12, "odd_ok", False, "removal")
    rem = at(x_rem, "odd_ok")["removal_ps"]
    # recovery: the even divider passes at 20 ps, fails at 90 ps
    x_rec = limit(20e-12, 90e-12, "even_ok", True, "recovery")
    rec = at(x_rec, "even_ok")["recovery_ps"]
    return {"removal_need_ps": rem, "recovery_need_ps": rec, "points": pts}


# ---------------------------------------------------------------- the run
def run(corner, out=None, wirescale=None):
    """Write and run the deck at `corner` (wirescale overrides the corner's); returns (result,
    CPU seconds)."""
    default = os.path.join(spice.ROOT, "build", "rstfan",
                           corner + ("" if wirescale is None else f"_wirescale_{wirescale:g}"))
    run_dir, header, netlist, vdd = spice.bench_inputs(corner, default, out, wirescale)
    for src, name in ((header, "header.spice"), (netlist, "cells.spice")):
        dst = os.path.join(run_dir, name)
        if os.path.abspath(src) != os.path.abspath(dst):
            shutil.copyfile(src, dst)
    with open(os.path.join(run_dir, "kit.spice"), "w") as f:
        f.write(kit.extract(KIT))
    with open(os.path.join(run_dir, "ic.spice"), "w") as f:
        f.write(ic_text(vdd))
    deck = os.path.join(run_dir, "tb_rx_rstfan.sp")
    shutil.copyfile(DECK, deck)
    data = os.path.join(run_dir, "rstfan.txt")
    if os.path.exists(data):
        os.remove(data)
    _, cpu = spice.run(deck, run_dir, CPU_LIMIT_S)
    w = spice.read_wrdata(data, [f"v({n})" for n in saves()])
    waves = {"time": w["time"]}
    waves.update({n: w[f"v({n})"] for n in saves()})
    res = analyse_waves(waves, vdd)
    res["run_dir"] = run_dir
    return res, cpu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    ap.add_argument("--wirescale", type=float, default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--window", action="store_true",
                    help="only the dividers' own release window (divider_window), not the bench")
    args = ap.parse_args(argv)
    spice.behind_flow()
    if args.window:
        out = args.out or os.path.join(spice.ROOT, "build", "rstfan", f"window_{args.corner}" + (
            "" if args.wirescale is None else f"_wirescale_{args.wirescale:g}"))
        try:
            r = divider_window(args.corner, out, args.wirescale)
        except (spice.SpiceError, kit.KitError, framing.FramingError, RstfanError) as e:
            print(f"rstfan: {e}", file=sys.stderr)
            return 2
        for p in sorted(r["points"], key=lambda p: p["x_ps"]):
            print(f"# x {p['x_ps']:+.2f} ps: removal {p['removal_ps']:.2f} recovery "
                  f"{p['recovery_ps']:.2f} odd_ok {p['odd_ok']} even_ok {p['even_ok']}")
        print(f"removal_need_ps = {r['removal_need_ps']:.2f}")
        print(f"recovery_need_ps = {r['recovery_need_ps']:.2f}")
        return 0
    try:
        res, cpu = run(args.corner, args.out, args.wirescale)
    except (spice.SpiceError, kit.KitError, framing.FramingError, RstfanError) as e:
        print(f"rstfan: {e}", file=sys.stderr)
        return 2
    for ln in figure_lines(res):
        print(ln)
    print(f"cpu_s = {cpu:.1f}")
    try:
        for ln in spice.cost_lines(res["run_dir"]):
            print(ln)
    except spice.SpiceError as e:
        print(f"rstfan: {e}", file=sys.stderr)
        return 2
    bad = verdict(res)
    for b in bad:
        print(f"rstfan: {b}", file=sys.stderr)
    print(f"rstfan_fail = {len(bad)}")
    # a failed check is a figure (rstfan_fail, judged by its row), not a crash: exit 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
