"""The strobe's jitter in the lane, its part shared with the data, and the timing margin it leaves.

Definitions (times in s inside, figures printed in ps):
  - An edge is a crossing of a level by linear interpolation: vdd/2 for the clocks cki and ckib,
    0 for the data at the samplers' input (outp - outn). Only edges inside the analysis window
    [t_from, t_to] count.
  - The ideal clock of a set of edges: t_k = t0 + k * P, with k each edge's count of periods from
    the first one and t0, P fitted by least squares (not assumed: a clock of a slightly other
    rate, or one that drifts, gets its own P). For a clock every edge must follow the previous one
    by one period (an edge missing or extra fails); for the data, by a whole number of UIs.
  - TIE (time-interval error) of an edge: its time less the ideal clock's t_k. Its peak to peak is
    max - min, its rms the standard deviation (the ideal clock's fit leaves it mean-free).
  - The strobe's TIE is taken on each of cki's and ckib's edge sets (rising, falling), each against
    its own ideal clock, so that static offsets between them (the duty error, which the timing
    budget holds as a term of its own) do not count as jitter. The samplers' sampling edges are cki
    rising (even sampler) and ckib rising (odd sampler): their TIEs together are the strobe's TIE
    that the budget takes (dqs_lane_tie_pp_ps, dqs_lane_tie_rms_ps). cki's high time (cki falling
    less the cki rising before it) is printed too, as its spread (cki_lane_high_pp_ps).
  - The data's TIE: each DQ edge at the samplers' input against an ideal clock of period UI
    taken as half the strobe's fitted period (the mean of its two sampling edge sets': the strobe
    is forwarded from the same TX clock, and a slow wander that the strobe's fit takes out is
    taken out of the data alike), its t0 fitted. Each edge has a group: rising or falling, at an
    even or an odd UI of that clock.
  - Pairs at the same instants: each DQ edge with the sampling edge just before it and the one
    just after it, each within one UI; s is the sampling edge's TIE, d the DQ edge's.
  - The correlation: beta = cov(s, d) / var(d), the least-squares slope of s on d, taken after
    s and d are each made free of their group's mean (the group is the DQ edge's, in its run):
    the groups' offsets are the serialiser's alternating bit lengths and the edges' asymmetry,
    which the model's eye and duty term hold. rho is the correlation coefficient.
  - The correlated part is the one common to both paths (the shared supply network, the TX
    clock): it cancels at the sampler, which sees s - d, so far as it moves the strobe the same
    way as the data. Its credit c is beta held to [0, 1]: a negative beta moves them apart and
    cancels nothing; beyond 1 the strobe moves more than the data and only the data's share
    cancels. The correlated part is c * d, its rms c * std(d).
  - The uncorrelated part is u = s - c * d (s and d as measured, each less its mean):
    what the sampler sees of the strobe against the data; the rest of s - d is the data's own
    TIE, which the model's eye holds. Its rms and peak to peak are printed; the budget takes the
    peak to peak. The data's TIE holds its own ISI and crosstalk, which are not the strobe's:
    they lower beta, so the split gives the correlated part no more than its share (the
    uncorrelated part errs large, the safe side for a budget).
  - Runs (the lane's split runs) are measured apart, each with its own ideal clocks, and pooled.

The timing margin at 1e-12 with the lane's strobe jitter (timing_margin_ui) is model.ber's bathtub
on the same fit with the strobe TIE term (a dual Dirac of the given peak to peak) taken as the
uncorrelated part's peak to peak measured here, in place of the model's (the characterisation's
strobe deck, the strobe between its quiet shields, fit jitter.dqs_tie_pp_ps, plus the strobe's
crosstalk, model.strobe: model_dqs_tie_pp_ps); model_timing_margin_ui is the bathtub with the model's own
terms, as the model bench prints it. The placement term is the model's own lock error at its
trained codes (model.lock.lock_error, model_lock_error_ps) in both, unless the lane's measured
lock error is given (lock_error_ps; timing_margin_lock_from_lane says which). Every other term of
the estimate stays the fit's, the serialiser's edges included (model.ber: a fit without
tx.clk_high_ps and tx.clk_to_dout_fall_ps fails).

Run on a lane folder that has run0/, run1/ ... with lane.txt and char/fit.json:
    python3 -m catrak.strobe_jitter build/lane/tt [--settle-ns 2.5]
prints the figures as `name = number` lines. A missing or garbled waveform, a clock with an edge
missing, too few edges or pairs raise JitterError (exit 2).
"""
import argparse
import glob
import json
import os
import sys

import numpy as np

UI = 1.0 / 12e9
MIN_CLOCK_EDGES = 16      # edges of one set in one run's window
MIN_PAIRS = 16            # DQ edges paired with sampling edges, all runs together
STROBE_NODES = ("cki", "ckib")
READ = ["v(outp)", "v(outn)", "v(cki)", "v(ckib)"]


class JitterError(ValueError):
    pass


def check_waveform(t, v, what):
    """t, v as float arrays of equal length, finite, t strictly increasing."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.size < 3 or t.shape != v.shape:
        raise JitterError(f"{what}: waveform empty or its time and values differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise JitterError(f"{what}: waveform has non-finite values")
    if np.any(np.diff(t) <= 0):
        raise JitterError(f"{what}: time does not increase")
    return t, v


def crossings(t, v, level, rising, window, what="waveform"):
    """Times inside window where v crosses level upward (rising) or downward, interpolated."""
    t, v = check_waveform(t, v, what)
    a = v - level
    if rising:
        i = np.where((a[:-1] < 0) & (a[1:] >= 0))[0]
    else:
        i = np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    tc = t[i] - a[i] * (t[i + 1] - t[i]) / (a[i + 1] - a[i])
    return tc[(tc >= window[0]) & (tc <= window[1])]


def ideal_clock(e, period_guess, clock=True, what="edges", fixed=False):
    """The least-squares ideal clock of edge times e: dict(t0, period, k, tie). With clock=True
    every edge must follow the previous one by one period; otherwise by a whole number >= 1.
    fixed=True keeps period_guess as the period (one fitted elsewhere) and fits t0 alone."""
    e = np.asarray(e, float)
    if e.size < 3:
        raise JitterError(f"{what}: {e.size} edges, too few for an ideal clock")
    if not period_guess > 0:
        raise JitterError(f"{what}: period guess {period_guess} is not positive")
    p = float(period_guess)
    for _ in range(3):            # counts from the guess, then from the fitted period
        k = np.round((e - e[0]) / p)
        steps = np.diff(k)
        if clock and np.any(steps != 1):
            raise JitterError(f"{what}: an edge is missing or extra (steps of "
                              f"{sorted(set(steps.astype(int).tolist()))} periods)")
        if not clock and np.any(steps < 1):
            raise JitterError(f"{what}: two edges within one period")
        if fixed:
            t0, p = float(np.mean(e - k * p)), p
            break
        a = np.vstack([np.ones_like(k), k]).T
        (t0, p_fit), *_ = np.linalg.lstsq(a, e, rcond=None)
        if not p_fit > 0:
            raise JitterError(f"{what}: the fitted period {p_fit} is not positive")
        if abs(p_fit - p) <= 1e-9 * p:
            p = p_fit
            break
        p = p_fit
    tie = e - (t0 + k * p)
    if np.max(np.abs(tie)) > (0.25 if clock else 0.4) * p:
        raise JitterError(f"{what}: TIE of {np.max(np.abs(tie)) * 1e12:.1f} ps against a period of "
                          f"{p * 1e12:.2f} ps: not a clock of that period")
    return {"t0": float(t0), "period": float(p), "k": k.astype(int), "tie": tie}


def clock_tie(t, v, vdd, window, period_guess=2 * UI, what="clock"):
    """One clock's edge sets: dict rise, fall -> (edges, ideal_clock result); and the high times."""
    out = {}
    for rising, key in ((True, "rise"), (False, "fall")):
        e = crossings(t, v, vdd / 2, rising, window, what)
        if e.size < MIN_CLOCK_EDGES:
            raise JitterError(f"{what}: {e.size} {key} edges in the window, fewer than "
                              f"{MIN_CLOCK_EDGES}")
        med = float(np.median(np.diff(e)))
        if not 0.5 * period_guess < med < 2.0 * period_guess:
            raise JitterError(f"{what}: its edges come {med * 1e12:.1f} ps apart, not about "
                              f"{period_guess * 1e12:.1f} ps")
        out[key] = (e, ideal_clock(e, med, True, f"{what} {key}"))
    r, f = out["rise"][0], out["fall"][0]
    j = np.searchsorted(f, r)               # the first falling edge after each rising one
    ok = j < f.size
    high = f[j[ok]] - r[ok]
    if high.size < 2:
        raise JitterError(f"{what}: no high times")
    out["high"] = high
    return out


def data_tie(t, dq, window, ui_guess, what="data", fixed=False):
    """DQ edges (both polarities) and their TIE against the ideal data clock, its period fitted
    from ui_guess, or ui_guess itself with fixed=True (then t0 alone is fitted). Returns
    dict(edges, tie, period, rising, group): group 0..3 = 2 * rising + (odd UI)."""
    er = crossings(t, dq, 0.0, True, window, what)
    ef = crossings(t, dq, 0.0, False, window, what)
    e = np.concatenate([er, ef])
    rising = np.concatenate([np.ones(er.size, bool), np.zeros(ef.size, bool)])
    o = np.argsort(e)
    e, rising = e[o], rising[o]
    if er.size < 4 or ef.size < 4:
        raise JitterError(f"{what}: {er.size} rising and {ef.size} falling edges in the window")
    ic = ideal_clock(e, ui_guess, False, what, fixed)
    group = 2 * rising.astype(int) + (ic["k"] % 2)
    return {"edges": e, "tie": ic["tie"], "period": ic["period"], "rising": rising,
            "group": group}


def pair_same_instants(s_t, s_tie, d_t, d_tie, d_group, ui):
    """Each data edge with the sampling edge just before and the one just after it, each within
    one UI: arrays (s, d, group) of the pairs' TIEs and the data edge's group."""
    o = np.argsort(s_t)
    s_t, s_tie = np.asarray(s_t)[o], np.asarray(s_tie)[o]
    ss, dd, gg = [], [], []
    j = np.searchsorted(s_t, d_t)
    for n, (tj, dj, g) in enumerate(zip(d_t, d_tie, d_group)):
        for k in (j[n] - 1, j[n]):
            if 0 <= k < s_t.size and abs(s_t[k] - tj) <= ui:
                ss.append(s_tie[k])
                dd.append(dj)
                gg.append(g)
    return np.array(ss), np.array(dd), np.array(gg, dtype=int)


def split(s, d, group=None):
    """The strobe's TIE s over the pairs into its part correlated with the data's TIE d and the
    rest. For beta, s and d are first each made free of their group's mean (group: labels of
    the pairs, None: one group); the uncorrelated part is s less credit times d, both as given
    (less their means). Returns dict(rho, beta, credit, corr_rms, uncorr_rms, uncorr_pp, n): credit is beta
    held to [0, 1], the share that the sampler sees cancel (see the module's docstring)."""
    s = np.asarray(s, float)
    d = np.asarray(d, float)
    if s.size != d.size or s.size < MIN_PAIRS:
        raise JitterError(f"{s.size} pairs of strobe and data edges, fewer than {MIN_PAIRS}")
    g = np.zeros(s.size, int) if group is None else np.asarray(group)
    if g.shape != s.shape:
        raise JitterError("the pairs' groups do not match the pairs")
    cols = []
    for lab in np.unique(g):
        m = (g == lab).astype(float)
        cols.append(m)
    z = np.vstack(cols).T
    if z.shape[1] >= s.size:
        raise JitterError(f"{s.size} pairs for {z.shape[1]} group offsets")
    s_raw, d_raw = s - s.mean(), d - d.mean()
    s = s - z @ np.linalg.lstsq(z, s, rcond=None)[0]
    d = d - z @ np.linalg.lstsq(z, d, rcond=None)[0]
    vd, vs = float(np.mean(d * d)), float(np.mean(s * s))
    if vd <= 0:
        raise JitterError("the data's TIE is exactly zero: no split is defined")
    beta = float(np.mean(s * d)) / vd
    credit = min(max(beta, 0.0), 1.0)
    u = s_raw - credit * d_raw      # the strobe's TIE less the part that cancels
    rho = float(np.mean(s * d) / np.sqrt(vs * vd)) if vs > 0 else 0.0
    return {"rho": rho, "beta": beta, "credit": credit, "corr_rms": credit * np.sqrt(vd),
            "uncorr_rms": float(np.std(u)), "uncorr_pp": float(np.ptp(u)), "n": int(s.size)}


def measure_run(t, cki, ckib, dq, vdd, window, ui=UI):
    """One run's strobe and data TIE. Returns dict with each clock's edge sets, the sampling
    edges' TIE (times, values), the data's TIE and the pairs (s, d)."""
    ck = {"cki": clock_tie(t, cki, vdd, window, 2 * ui, "cki"),
          "ckib": clock_tie(t, ckib, vdd, window, 2 * ui, "ckib")}
    s_t = np.concatenate([ck["cki"]["rise"][0], ck["ckib"]["rise"][0]])
    s_tie = np.concatenate([ck["cki"]["rise"][1]["tie"], ck["ckib"]["rise"][1]["tie"]])
    period = 0.5 * (ck["cki"]["rise"][1]["period"] + ck["ckib"]["rise"][1]["period"])
    dt = data_tie(t, dq, window, period / 2, "data (outp - outn)", fixed=True)
    pairs = pair_same_instants(s_t, s_tie, dt["edges"], dt["tie"], dt["group"], ui)
    return {"clocks": ck, "s_t": s_t, "s_tie": s_tie, "period": period, "data": dt,
            "pairs": pairs}


def figures(runs):
    """Pooled figures of measured runs (measure_run results): list of (name, value, fmt)."""
    if not runs:
        raise JitterError("no runs to measure")
    ps = 1e12
    out = []
    for node in STROBE_NODES:
        for key in ("rise", "fall"):
            x = np.concatenate([r["clocks"][node][key][1]["tie"] for r in runs])
            out.append((f"{node}_lane_{key}_tie_pp_ps", np.ptp(x) * ps, "{:.2f}"))
    high = np.concatenate([r["clocks"]["cki"]["high"] for r in runs])
    out.append(("cki_lane_high_pp_ps", np.ptp(high) * ps, "{:.2f}"))
    out.append(("dqs_lane_period_ps", float(np.mean([r["period"] for r in runs])) * ps, "{:.4f}"))
    st = np.concatenate([r["s_tie"] for r in runs])
    out.append(("dqs_lane_tie_pp_ps", np.ptp(st) * ps, "{:.2f}"))
    out.append(("dqs_lane_tie_rms_ps", np.std(st) * ps, "{:.3f}"))
    dt = np.concatenate([r["data"]["tie"] for r in runs])
    out.append(("dq_lane_tie_pp_ps", np.ptp(dt) * ps, "{:.2f}"))
    out.append(("dq_lane_tie_rms_ps", np.std(dt) * ps, "{:.3f}"))
    # the pairs of all runs, grouped by run and data edge group
    s = np.concatenate([r["pairs"][0] for r in runs])
    d = np.concatenate([r["pairs"][1] for r in runs])
    g = np.concatenate([4 * i + r["pairs"][2] for i, r in enumerate(runs)])
    sp = split(s, d, g)
    out.append(("dqs_lane_pairs", sp["n"], "{:d}"))
    out.append(("dqs_lane_tie_dq_rho", sp["rho"], "{:.3f}"))
    out.append(("dqs_lane_tie_dq_beta", sp["beta"], "{:.3f}"))
    out.append(("dqs_lane_tie_dq_credit", sp["credit"], "{:.3f}"))
    out.append(("dqs_lane_tie_corr_rms_ps", sp["corr_rms"] * ps, "{:.3f}"))
    out.append(("dqs_lane_tie_uncorr_rms_ps", sp["uncorr_rms"] * ps, "{:.3f}"))
    out.append(("dqs_lane_tie_uncorr_pp_ps", sp["uncorr_pp"] * ps, "{:.2f}"))
    return out


def read_run(run_dir):
    """A lane run's waveforms (lane.txt in run_dir) as dict time, outp, outn, cki, ckib."""
    from . import spice
    path = os.path.join(run_dir, "lane.txt")
    try:
        raw = spice.read_wrdata(path, READ)
    except spice.SpiceError as e:
        raise JitterError(str(e)) from e
    return {"time": raw["time"], **{n[2:-1]: raw[n] for n in READ}}


def measure_dirs(run_dirs, vdd, t_from, ui=UI):
    """measure_run on each run folder's lane.txt, window [t_from, end - 0.1 ns] (as the lane's)."""
    runs = []
    for rd in run_dirs:
        w = read_run(rd)
        t = w["time"]
        window = (t_from, t[-1] - 0.1e-9)
        if window[1] - window[0] < 20 * ui:
            raise JitterError(f"{rd}: the run is shorter than its settling time")
        runs.append(measure_run(t, w["cki"], w["ckib"], w["outp"] - w["outn"], vdd, window, ui))
    return runs


def margins(fit, uncorr_pp_ps, lock_error_ps=None):
    """The 1e-12 timing margin (UI) of model.ber's bathtub: the fit's own (model_timing_margin_ui,
    with the model's strobe TIE, quiet deck and crosstalk, model_dqs_tie_pp_ps, and the model's
    own lock error at its trained codes) and with the strobe TIE term taken as the lane's
    uncorrelated peak to peak (timing_margin_ui), and that estimate's whole dual-Dirac peak to
    peak (timing_margin_dj_pp_ps). lock_error_ps: the lane's measured lock error, which
    timing_margin_ui then takes in place of the model's (timing_margin_lock_from_lane = 1)."""
    from model import ber
    from model.fit import ensure
    from model.lock import lock_error
    f = ensure(fit)
    src = ("lane: the sampling edges' TIE less its part correlated with the data's "
           "(catrak.strobe_jitter)")
    le = lock_error(f)
    own = (le["lock_error_ps"], le["source"])
    m0 = ber.bathtub(f, lock_error=own)
    lane_lock = own if lock_error_ps is None else (float(lock_error_ps), "lane: lock_error_ps")
    m1 = ber.bathtub(f, strobe_tie=(float(uncorr_pp_ps), src), lock_error=lane_lock)
    t0 = m0["terms"]
    return [("model_dqs_tie_pp_ps", t0["dj_strobe_tie_ps"][0] + t0["dj_strobe_xt_ps"][0],
             "{:.2f}"),
            ("model_lock_error_ps", le["lock_error_ps"], "{:.2f}"),
            ("model_timing_margin_ui", m0["timing_margin_ui"], "{:.4f}"),
            ("timing_margin_ui", m1["timing_margin_ui"], "{:.4f}"),
            ("timing_margin_dj_pp_ps", m1["dj_pp_ps"], "{:.2f}"),
            ("timing_margin_lock_from_lane", 0 if lock_error_ps is None else 1, "{:d}")]


def lane_figures(run_dirs, vdd, t_from, fit=None, ui=UI, lock_error_ps=None):
    """Every figure of this module for a lane's run folders (and the margins with a fit;
    lock_error_ps: see margins)."""
    out = figures(measure_dirs(run_dirs, vdd, t_from, ui))
    if fit is not None:
        out += margins(fit, dict((n, v) for n, v, _ in out)["dqs_lane_tie_uncorr_pp_ps"],
                       lock_error_ps)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lane_dir", help="a lane folder with run0/, run1/ ... and char/fit.json")
    ap.add_argument("--settle-ns", type=float, default=2.5, help="the lane's --settle-ns")
    ap.add_argument("--fit", default=None, help="fit.json (default LANE_DIR/char/fit.json)")
    args = ap.parse_args(argv)
    runs = sorted(glob.glob(os.path.join(args.lane_dir, "run[0-9]*")))
    if not runs:
        raise JitterError(f"{args.lane_dir}: no run folders")
    fit_path = args.fit or os.path.join(args.lane_dir, "char", "fit.json")
    try:
        with open(fit_path) as f:
            fit = json.load(f)
    except (OSError, ValueError) as e:
        raise JitterError(f"{fit_path}: {e}") from e
    for name, val, fmt in lane_figures(runs, float(fit["vdd"]), args.settle_ns * 1e-9, fit):
        print(f"{name} = {fmt.format(val)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except JitterError as err:
        print(f"strobe_jitter: {err}", file=sys.stderr)
        sys.exit(2)
