"""The pulse-to-charge detector's figures at a corner, from transistor runs (rx_pcpd, its inputs).

    python3 -m catrak.pcpd --corner ss [--out DIR] [--jobs N]

(the bench pcpd of signoff/catrak.toml: the characterisation with its vote deck, `name = number`
lines of every figure, figure_lines) or, importable, `characterise(run_dir, header_path, netlist_path, corner, jobs=1) -> dict` (the
"pcpd" entry of the model's fit). Under signoff the module takes SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR; run by hand it writes the corner header and takes the cells from cells/.

Frame of every time below: the DQ edge where outp - outn of rx_amp (the samplers' input) crosses
zero, minus the dqs_q pin's rising crossing of VDD/2 (dqs_q is 0.5 UI after dqs_i, so 0 is the
designed lock point, 0.5 UI from the data samplers' clock edges). Voltages: v(cm) - v(cp) of the
detector at its sampler clock's falling edge (the start of the decision), mV.

What one characterisation runs (all decks written here; bench/pcpd_parts.sp has the drivers):
  0. pilot deck: the main deck's g1 chain alone, two edges of each polarity: the pad source's path
     to the outp - outn crossing (the main deck's edges are placed with it) and the detector's
     sampler clock fall after dqs_i (the mismatch deck ends after it). It ends after those reads.
  1. main deck: a pad source behind 50 ohm into the 50 ohm termination with 1.4 pF, rx_amp, dqs_buf
     as the slicer, rx_pcpd (groups g1, c1, c2), and rx_sa (groups se, so). Every deck of the
     main deck's kind (the pilot, vote and band decks too) ends after the last read of its
     longest group (main_tstop); without the vote deck the main deck ends with the cal groups'
     last rising points (lean_groups: c1's last cycles are code 8's falling points, c2's code
     15's, and only the vote figures read falling cal steps of codes 0 and 15), its sources the
     same, so that every cycle it reads is the same to the last digit:
       g1     cal 8, each edge offset from -20 to +20 ps with a rising and a falling edge: the gain
              and null of each polarity, the vote sign from up, the window width, the timing
              margins (sampler decision, compare time before the reset, reset length, up's change)
              and the detector's energy per dqs cycle from its own supply.
       c1, c2 the 16 cal codes (c1 0..8, c2 8..15: code 8 in each as its reference), two rising
              points at each and two falling points at codes 0, 4, 8, 12 and 15: each code's null
              shift from code 8, in the dq pin's frame, through g1's gain.
       se, so the even (odd) sampler alone, isolated edges swept across its clock edge in 1.5 ps
              steps: where it samples (its decision flips), for the capture range.
  2. timing mismatch deck: 14 copies of rx_pcpd with DELVTRAND on every device (sigma
     sigvt1/sqrt(nfin), fixed seed) and one nominal copy, full-swing dq pins, one point of each
     polarity near the null: each copy's null shift from everything but its sampler's decision.
     It ends MC_CKS_AFTER_PS after the pilot's sampler clock fall in its last cycle (where a copy's
     fall comes later, it runs again to the end of the search for it, mc_all.cir). Without the
     vote deck (whose bench alone reads the falling edges' offsets) it ends after the rising
     point, and the nominal copy alone runs through its falling point (mc0.cir) for the common
     mode that the sampler searches take (the falling point's, as before).
  3. sampler mismatch decks: the detector's own sampler (its StrongARM and output latch, devices
     NA*, NU*, NQ* of the cell, with the same draws as in 2) alone, its inputs set by bench sources
     at the decision's common mode, two successive staircase searches (21 levels each, the second
     one step wider than the first's bracket), each simulating levels 5 to 15 of its 21 about
     its prediction (SA_WINDOWS; again over all 21 where a copy's decision changes outside
     them): the offset (v(cm) - v(cp) where up flips) of each.
  4. vote deck (characterise(votes=True): the model bench and a run by hand; the lane's
     characterisation leaves it out): the main deck's front end and rx_pcpd at cal codes 0, 8 and
     15 (groups v0, v8, v15), each window's DQ edge one UI after another edge (0101 walking up
     with rising windows, then 1010 walking down with falling ones), walked over the samplers' UI
     in 8 ps steps and in 2 ps steps about the code's expected null. From up: each code's vote
     null of each polarity (vote_null: the split with the fewest votes against it), the votes on
     the wrong side (vote_misses), the cal steps from up against those of c1, c2 (vote_cal_err_ps),
     and d0 in mid-window against dq's level before the window's edge, over the edges between the
     even sampler's instant and the odd one's: d0_missed (later half: d0 missed the edge one UI
     before) and d0_took (earlier half: d0 took the window's own edge).
  5. band deck (with the vote deck, after it): the same front end and one rx_pcpd at code 8
     (group vd), 0101 walking up and 1010 walking down through edges 1 ps apart from 3 ps before
     to 18 ps after the even sampler's instant (placed by D0_EVEN_PLAN_PS). d0's band per
     pattern over the vote groups and vd (d0_band): d0_wrong_rise/_fall (0101 / 1010: windows
     whose d0 is wrong), d0_wrong_first/_last_rise/_fall_ps (their first and last edge, ps after
     the even sampler's instant), d0_right_after_rise/_fall_ps (the first read edge after them
     whose d0 is right), d0_read_step_rise/_fall_ps (the largest step between read edges over
     the UI's first 16 ps) and d0_wrong_vote_misses_rise/_fall (wrong-d0 windows whose vote is
     against their code's vote null).
  The detector's offset of copy k (ps) = its null shift from 2 + (sampler offset - nominal)/slope.
  offset_sigma_ps is the RMS over the copies of the rising-edge null shift (a fixed-seed mismatch
  run, not the sensitivity method). Cost at tt without the vote deck: 32.8 M device-iterations
  (BSIM-CMG devices x Newton iterations; 41.3 M before the decks ended after their last reads and
  the searches kept to their windows), about 6 CPU minutes (one ngspice at a time; with jobs >= 2
  the main deck runs beside the mismatch decks and the vote deck).

Returned dict (all ps unless stated):
  gain_mv_per_ps   the mean magnitude of the slopes of v(cm) - v(cp) against the edge's offset
                   (rising and falling edges), signed by what the cell's up pin does: positive when
                   up follows the vote convention (a rising edge after the null gives up = 1, a
                   falling edge up = 0), negative when the votes would drive the strobe away. The
                   sign is read from up, never assumed. gain_rise/gain_fall_mv_per_ps are the two
                   slopes of v(cm) - v(cp) themselves (signed: what edge_offsets() divides by).
  null_ps          rising edges, cal 8, where up flips (v(cm) - v(cp) = the sampler's own offset).
  cal_ps           16 floats: rising-edge null at code c minus at code 8.
  offset_sigma_ps  see above.
  capture_ps       [lo, hi]: the range of a common DQ offset over which the logic's votes (qualified
                   by the data samplers' bits, vote +1 iff up == o) keep one sense on each side of
                   the lock point: they restore when gain_mv_per_ps > 0, push away when it is < 0.
  and more: null_fall_ps, cal_fall_ps (without votes codes 8 and 12 alone: lean_groups),
  gain_rise/gain_fall, window_ps, sampler instants,
  sampler offsets, cpu_s; with votes offset_sigma_fall_ps, offset_sigma_cm_ps and
  offset_sigma_diff_ps (None without), and the vote deck's
  vote_null_ps, vote_misses(_by_code), vote_cal_ps, vote_cal_err_ps, d0_missed, d0_took,
  d0_checked and vote_minus_dv_null_rise_ps/_fall_ps (code 8's vote null less null_ps/_fall_ps),
  and the band deck's d0_wrong_*, d0_right_after_*, d0_read_step_* (see 5).
"""
import argparse
import json
import os
import re
import sys

import numpy as np

from . import spice
from model.prbs import prbs7

UI_PS = 1e12 / 12e9
TP_PS = 2 * UI_PS
T0_PS = 150.0          # first dqs_i (cki) rise at the pins, design value of the stimulus
TR_PS = 15.0           # bench clock sources' ramps
TDC_PS = -1.47         # clock sources' high-time trim (dqs_i high 83.3 ps at the pin at tt)
PAD_HIGH = 0.23 / 0.7  # pad high level per volt of VDD
VREF_RATIO = 0.165
N_MC = 14              # mismatch copies (plus one nominal)
MC_SEED = 20261219
# Stimulus placement only (where a source puts an edge so that it lands near the wanted offset):
# clock-source start to the pin crossing. The pad source's path to the outp - outn crossing is
# measured at the start of each characterisation (pilot deck). The figures are measured from the
# realised crossings, never from these.
T_CK_PS = {"tt": 12.0, "ss": 16.0, "ff": 10.0}
DELTA_CENTRE_PS = 11.0  # where the sweeps are centred (about the data samplers' own instant)
NULL_PIN_PS = {"tt": 35.0, "ss": 50.0, "ff": 28.0}   # dq pin minus dqs_q pin at the null
CAL_LSB_PS = {"tt": 2.0, "ss": 3.2, "ff": 1.1}   # expected null shift a code (placement only)
G1_DELTAS = [-20, -10, -5, -2, 0, 2, 5, 10, 20]
SAMP_X = [4.5, 6, 7.5, 9, 10.5, 12, 13.5, 15, 16.5, 18]
CAL_FALL_CODES = (0, 4, 8, 12, 15)
# vote groups: the codes whose nulls are read from up with a DQ edge one UI before each window's
VOTE_CODES = (0, 8, 15)
VOTE_SPAN_PS = 36.0     # the walk covers the samplers' UI about DELTA_CENTRE_PS, this far each way
VOTE_LSB_PS = {"tt": 2.3, "ss": 3.7, "ff": 1.35}   # a code's null shift (placement only)
VOTE_COARSE_PS = 8.0    # its step away from the expected null (an odd bit is then 75 to 91 ps long)
VOTE_FINE_PS = 2.0      # its step within VOTE_FINE_SPAN_PS of the expected null
VOTE_FINE_SPAN_PS = 9.0
# d0's band deck (rx_pcpd's d0 latch closes at about the even sampler's instant, and an edge just
# after it may be taken as the window's own): one detector at code D0_BAND_CODE, its 0101 walk up
# and 1010 walk down (as a vote group) through edges D0_BAND_STEP_PS apart from D0_BAND_PS[0] to
# D0_BAND_PS[1] after where the even sampler's instant lies in the planned frame (D0_EVEN_PLAN_PS,
# placement only: the vote walks' edges come about 2.3 / 4 to 7 / 0.4 ps before their planned
# offsets at tt / ss / ff). A deck of its own, so that the vote deck stays as it was.
D0_BAND_PS = (-3.0, 18.0)
D0_BAND_STEP_PS = 1.0
D0_BAND_CODE = 8
D0_EVEN_PLAN_PS = {"tt": -26.5, "ss": -20.0, "ff": -31.5}
D0_READ_PS = 16.0       # the band's figures give the largest step between read edges this far in
FIT_SPAN_PS = 14.0     # points within this of the null make the linear fit
MAX_RECENTRE_PS = 4.0  # the most a second pass moves the sweeps (see characterise)
# up is read this long after its window's dqs_i rise: it changes 1.65 to 2.4 UI after it at
# wirescale 1 and up to 2.73 UI at ss with doubled wire loads, and holds until the next decision,
# 2 UI later
UP_READ_UI = 3.1
SA_DEVICE = re.compile(r"^N(A[tipnr]\w*|U[ab][np]|Q\d)$", re.I)


class PcpdError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements (pure functions)

def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, float)
    a = np.asarray(v, float) - level
    if rising:
        idx = np.where((a[:-1] < 0) & (a[1:] >= 0))[0]
    else:
        idx = np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def value_at(t, v, when):
    when = np.atleast_1d(np.asarray(when, float))
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise PcpdError("a read time lies outside the simulated time")
    return np.interp(when, t, v)


def cycle_energy_fj(t, i, vdd, starts, edges):
    """Mean energy (fJ) drawn from a supply at vdd (V) over the cycles that begin at `starts` (ps),
    each running to the first of `edges` (ps, the clock's rising edges) after its start: the
    charge -integral of i (A, ngspice's current into the source's + node) times vdd. Fails when a
    cycle has no end edge or no samples, or when there is no cycle."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if len(starts) == 0:
        raise PcpdError("energy: no cycle")
    e = []
    for ta in starts:
        tb = first_after(edges, ta + 1.0)
        sel = (t >= ta) & (t <= tb)
        if np.count_nonzero(sel) < 2:
            raise PcpdError(f"energy: no samples between {ta:.1f} and {tb:.1f} ps")
        e.append(-np.trapezoid(i[sel], t[sel] * 1e-12) * vdd * 1e15)
    return float(np.mean(e))


def first_after(times, t_from, t_to=np.inf):
    times = np.asarray(times)
    sel = times[(times > t_from) & (times <= t_to)]
    if sel.size == 0:
        raise PcpdError(f"no crossing between {t_from:.1f} and {t_to:.1f} ps")
    return float(sel[0])


def fit_gain_null(delta, dv, span=FIT_SPAN_PS, min_points=4):
    """Linear fit dv = g (delta - null) over the points within `span` of the null.

    Returns (g in mV/ps, null in ps, number of points used). The sign of g is measured, never
    assumed. Fails on too few points, a zero or non-finite slope, or a null outside the points."""
    d = np.asarray(delta, float)
    y = np.asarray(dv, float)
    if d.shape != y.shape or d.size < min_points or not np.all(np.isfinite(d)) \
            or not np.all(np.isfinite(y)):
        raise PcpdError("gain fit: too few or non-finite points")
    # start at the points' own zero crossing (0 where dv keeps one sign)
    null = rough_null([{"delta_real": a, "dv": b} for a, b in zip(d, y)]) or 0.0
    sel = np.ones(d.size, bool)
    for _ in range(4):
        sel = np.abs(d - null) <= span
        if sel.sum() < min_points:
            raise PcpdError(f"gain fit: {sel.sum()} points within {span} ps of the null")
        g, c = np.polyfit(d[sel], y[sel], 1)
        if not np.isfinite(g) or abs(g) < 1e-6:
            raise PcpdError("gain fit: no slope")
        new = -c / g
        if abs(new - null) < 1e-3:
            null = new
            break
        null = new
    if not (d[sel].min() - 2.0 <= null <= d[sel].max() + 2.0):
        raise PcpdError(f"gain fit: null {null:.1f} ps lies outside the points")
    return float(g), float(null), int(sel.sum())


def two_point_null(d1, v1, d2, v2):
    """Null and slope from two points (d in ps, v in mV)."""
    if not all(np.isfinite([d1, v1, d2, v2])) or abs(d2 - d1) < 1.0:
        raise PcpdError("two-point null: points missing or too close")
    g = (v2 - v1) / (d2 - d1)
    if abs(g) < 1e-6:
        raise PcpdError("two-point null: no slope")
    return float(d1 - v1 / g), float(g)


def vote_sign(rows, null, rising, guard=3.0):
    """+1 when the cell's up follows the vote convention for this polarity (a rising edge after the
    null gives up = 1, before it up = 0; a falling edge the inverse), -1 when it does the opposite.
    rows: dicts with delta_real and up. Points within `guard` ps of the null are left out. Fails
    when the points away from the null disagree, or when none lie on one side."""
    late = [r["up"] for r in rows if r["delta_real"] >= null + guard]
    early = [r["up"] for r in rows if r["delta_real"] <= null - guard]
    if not late or not early:
        raise PcpdError("vote sign: no points on one side of the null")
    want_late = 1 if rising else 0
    fwd = all(u == want_late for u in late) and all(u != want_late for u in early)
    rev = all(u != want_late for u in late) and all(u == want_late for u in early)
    if fwd == rev:
        raise PcpdError("vote sign: up does not follow the edge's side of the null")
    return 1 if fwd else -1


def combine_gain(g_rise, g_fall, s_rise, s_fall):
    """The detector's gain for the model: the mean magnitude of the two polarities' slopes of
    v(cm) - v(cp), signed by what the cell's up does (vote_sign): positive when up follows the
    vote convention, negative when the votes would push the strobe away from the null. Fails when
    the two polarities disagree."""
    if not (np.isfinite(g_rise) and np.isfinite(g_fall)) or g_rise == 0 or g_fall == 0:
        raise PcpdError("gain: a slope is missing")
    if s_rise != s_fall:
        raise PcpdError("gain: rising and falling edges vote in opposite senses")
    return s_rise * 0.5 * (abs(g_rise) + abs(g_fall))


def flip_null(null_dv, slope, vs_mv):
    """Where up flips: v(cm) - v(cp) = the sampler's own offset vs_mv, on a line of `slope`."""
    return null_dv + vs_mv / slope


def sampler_instant(x, new_seen):
    """Where a sampler samples: the edge offset x (ps from its clock edge) at which its decision
    changes from the bit after the edge (edge early enough) to the bit before it.
    new_seen[i] is True when the decision at x[i] was the bit after the edge. Fails when the
    decisions are not monotonic or do not change inside the sweep."""
    x = np.asarray(x, float)
    s = np.asarray(new_seen, bool)
    if x.size < 2 or x.shape != s.shape:
        raise PcpdError("sampler instant: too few points")
    o = np.argsort(x)
    x, s = x[o], s[o]
    if s.all() or (~s).all():
        raise PcpdError("sampler instant: the decision does not change inside the sweep")
    last_new = x[s].max()
    first_old = x[~s].min()
    if last_new > first_old:
        raise PcpdError("sampler instant: decisions are not monotonic in the edge offset")
    return 0.5 * (last_new + first_old)


def edge_offset_ps(dv_mv, slope_mv_per_ps, vs_mv=0.0):
    """How far a DQ edge lay after the detector's null (ps), from its capacitor difference.

    dv_mv = v(cm) - v(cp) at the sampler clock's falling edge of the window that held the edge;
    slope_mv_per_ps the measured slope of dv against the edge's offset for that edge's polarity
    (characterise()'s gain_rise_mv_per_ps or gain_fall_mv_per_ps, signed); vs_mv the sampler's own
    offset (sampler_offset_mv: up flips at dv = vs). offset = (dv - vs) / slope."""
    dv = np.asarray(dv_mv, float)
    if not np.isfinite(slope_mv_per_ps) or abs(slope_mv_per_ps) < 1e-6:
        raise PcpdError("edge offset: no slope")
    return (dv - vs_mv) / slope_mv_per_ps


def edge_offsets(pcpd, dv_mv, rising):
    """edge_offset_ps for a list of reads, the slope picked by each edge's polarity from a
    characterise() dict (gain_rise_mv_per_ps, gain_fall_mv_per_ps, sampler_offset_mv)."""
    r = np.asarray(rising, bool)
    dv = np.asarray(dv_mv, float)
    if dv.shape != r.shape:
        raise PcpdError("edge offsets: reads and polarities differ in length")
    vs = pcpd.get("sampler_offset_mv", 0.0)
    out = np.empty(dv.shape)
    out[r] = edge_offset_ps(dv[r], pcpd["gain_rise_mv_per_ps"], vs)
    out[~r] = edge_offset_ps(dv[~r], pcpd["gain_fall_mv_per_ps"], vs)
    return out


def lock_point_ps(sampling_point_ps, pcpd, dv_mv, rising):
    """The detector's lock point: the sampling point moved by the mean edge offset (a loop moves the
    strobe until the edges sit on the null on average). Both polarities count equally."""
    off = edge_offsets(pcpd, dv_mv, rising)
    r = np.asarray(rising, bool)
    if off.size == 0 or r.all() or (~r).all():
        raise PcpdError("lock point: need edges of both polarities")
    return sampling_point_ps + 0.5 * (off[r].mean() + off[~r].mean())


def lane_edge_reads(t, cki, cks, cm, cp, qe, qo, vdd, t_from, t_to, ui=UI_PS * 1e-12):
    """From a lane run's waveforms (seconds, volts): for each cki rising edge tn whose even bit
    (qe at tn + 1.5 UI) and odd bit (qo at tn + 2.5 UI) differ, v(cm) - v(cp) (mV) at the first
    falling crossing of the detector's sampler clock cks (VDD/2) after tn + 1 UI (before tn + 3 UI;
    it comes about 1.7 UI after tn at tt and later at ss),
    and the polarity (rising = odd bit 1). Returns (dv_mv array, rising bool array)."""
    t = np.asarray(t, float)
    dvs, rising = [], []
    fall = crossings(t, cks, vdd / 2, rising=False)
    for tn in crossings(t, cki, vdd / 2, rising=True):
        if not (t_from <= tn <= t_to - 3 * ui):
            continue
        e = np.interp(tn + 1.5 * ui, t, qe) > vdd / 2
        o = np.interp(tn + 2.5 * ui, t, qo) > vdd / 2
        if e == o:
            continue
        sel = fall[(fall > tn + ui) & (fall < tn + 3 * ui)]
        if sel.size == 0:
            raise PcpdError("lane read: no sampler clock edge after a window")
        tc = sel[0]
        dvs.append((np.interp(tc, t, cm) - np.interp(tc, t, cp)) * 1e3)
        rising.append(bool(o))
    return np.array(dvs), np.array(rising, bool)


def mean_vote(d_ps, pcpd, bits):
    """Mean vote per cycle (votes +1/-1 of qualified cycles, 0 for unqualified ones, divided by all
    cycles) of one detector with its two data samplers, when every DQ edge sits d_ps after its
    designed place (0: the e/o edge on dqs_q's rise). Ideal edges (no ISI, no noise).

    pcpd: null_ps, null_fall_ps (where up flips, this frame), window_ps, gain_mv_per_ps (its sign),
    even_rise_ps/even_fall_ps (the even sampler's sampling instant after cki rising, for rising and
    falling edges), odd_rise_ps/odd_fall_ps (the odd sampler's, after ckib rising = 1 UI)."""
    b = np.asarray(bits, np.uint8)
    ncyc = len(b) // 2 - 2
    if ncyc < 8:
        raise PcpdError("mean vote: too few bits")
    sgn = np.sign(pcpd["gain_mv_per_ps"])
    w2 = 0.5 * pcpd["window_ps"]
    # edge k sits between bit k-1 and bit k, at k UI - UI/2 + d (bit k centred on k UI)
    k = np.arange(1, len(b))
    tau = k * UI_PS - 0.5 * UI_PS + d_ps
    pol = np.where(b[1:] > b[:-1], 1, np.where(b[1:] < b[:-1], -1, 0))
    votes = 0.0
    for n in range(1, ncyc + 1):
        ts = n * TP_PS

        def sampled(t_s, inst_r, inst_f):
            # the last edge that passed the sampling instant t_s + inst (inst: after the clock edge)
            j = np.where((pol != 0) & (tau < t_s + np.where(pol > 0, inst_r, inst_f)))[0]
            return int(b[k[j[-1]]]) if j.size else int(b[0])
        e = sampled(ts, pcpd["even_rise_ps"], pcpd["even_fall_ps"])
        o = sampled(ts + UI_PS, pcpd["odd_rise_ps"], pcpd["odd_fall_ps"])
        if e == o:
            continue
        # detector: edges mapped into its frame (an edge of polarity p counts shifted by its null)
        c = ts + 0.5 * UI_PS
        u = tau - np.where(pol > 0, pcpd["null_ps"], pcpd["null_fall_ps"]) - c
        j0 = np.where((pol != 0) & (u < -w2))[0]
        level = int(b[k[j0[-1]]]) if j0.size else int(b[0])
        inside = np.where((pol != 0) & (u >= -w2) & (u < w2))[0]
        inside = inside[np.argsort(u[inside])]
        t_prev, low, high = -w2, 0.0, 0.0
        for j in inside:
            if level:
                high += u[j] - t_prev
            else:
                low += u[j] - t_prev
            t_prev = u[j]
            level = int(b[k[j]])
        if level:
            high += w2 - t_prev
        else:
            low += w2 - t_prev
        up = sgn * (low - high) > 0
        votes += 1.0 if up == bool(o) else -1.0
    return votes / ncyc


def capture_range(pcpd, bits=None, step=0.25, span=UI_PS):
    """[lo, hi]: the common DQ offsets around the lock point over which the mean vote keeps one
    sense on each side of it: for a working detector (gain_mv_per_ps > 0) negative below the lock
    point and positive above it, so that the loop restores; for one whose votes point away
    (gain_mv_per_ps < 0) the mirror image, the range over which the loop is pushed away. The dead
    zone between the rising and the falling null may hold zero votes. If the votes have no such
    sense next to the lock point: [c, c], c the mean of the two nulls."""
    if bits is None:
        bits = prbs7(2 * 127 + 8, 0x7F)
    sgn = 1.0 if pcpd["gain_mv_per_ps"] > 0 else -1.0

    def vote(d):
        return sgn * mean_vote(d, pcpd, bits)
    c = 0.5 * (pcpd["null_ps"] + pcpd["null_fall_ps"])
    h = 0.5 * abs(pcpd["null_ps"] - pcpd["null_fall_ps"]) + step
    nsteps = int(span / step)
    lo = hi = None
    d = c - h
    if vote(d) < 0:
        lo = d
        for _ in range(nsteps):
            if vote(d - step) >= 0:
                break
            d -= step
            lo = d
    d = c + h
    if vote(d) > 0:
        hi = d
        for _ in range(nsteps):
            if vote(d + step) <= 0:
                break
            d += step
            hi = d
    if lo is None or hi is None:
        return [float(c), float(c)]
    return [float(lo), float(hi)]


def rms(x):
    x = np.asarray(x, float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise PcpdError("rms: too few or non-finite samples")
    return float(np.sqrt(np.mean(x ** 2)))


# ---------------------------------------------------------------- decks

def header_params(header_path):
    """vdd and the corner's .param values from a corner header."""
    if not os.path.isfile(header_path):
        raise PcpdError(f"header missing: {header_path}")
    p = {}
    for ln in open(header_path):
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            p[m.group(1).lower()] = float(m.group(2))
    for key in ("vdd", "cscale", "sigvt1"):
        if key not in p:
            raise PcpdError(f"header {header_path} has no .param {key}")
    return p


def subckt_text(netlist_path, name):
    """The lines of subcircuit `name` in a netlist file (continuation lines joined)."""
    if not os.path.isfile(netlist_path):
        raise PcpdError(f"netlist missing: {netlist_path}")
    lines, inside = [], False
    for raw in open(netlist_path):
        ln = raw.rstrip("\n")
        if ln.startswith("+") and inside and lines:
            lines[-1] += " " + ln[1:]
            continue
        w = ln.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name:
            inside = True
            lines = [ln]
            continue
        if inside:
            lines.append(ln)
            if w and w[0].lower() == ".ends":
                return lines
    raise PcpdError(f"subckt {name} not found in {netlist_path}")


def mismatch_copy(lines, new_name, rng, sigvt1):
    """A copy of a subckt with DELVTRAND on every device (N...), sigma sigvt1/sqrt(nfin), drawn in
    the order of the devices from rng. Returns (text, {device: delvtrand})."""
    out, draws = [], {}
    for ln in lines:
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            w[1] = new_name
            out.append(" ".join(w))
            continue
        if w and w[0][0] in "Nn":
            m = re.search(r"nfin\s*=\s*(\d+)", ln, re.I)
            if not m:
                raise PcpdError(f"device without nfin: {ln}")
            nfin = int(m.group(1))
            val = rng.normal(0.0, sigvt1 / np.sqrt(nfin))
            draws[w[0]] = float(val)
            out.append(f"{ln} delvtrand={val:.6g}")
            continue
        out.append(ln)
    if not draws:
        raise PcpdError("mismatch copy: no device found")
    return "\n".join(out) + "\n", draws


def sampler_subckt(lines, new_name, draws=None):
    """The detector's own sampler (devices NA*, NU*, NQ* and the wire loads of their nodes) as a
    subckt with ports cm cp cks up VDD VSS, up being its latch output (node upi in the cell, or
    up where the latch drives the pin). Every other node of those devices must be internal to
    them, except the latch's complement qb, which the output stage may also read, and nodes that
    the rest of the cell only reads at a gate (such a node is an output of the sampler; the copy
    leaves out that gate's load)."""
    dev, others = [], []
    body = [ln for ln in lines[1:] if ln.split() and ln.split()[0].lower() != ".ends"
            and not ln.lstrip().startswith("*")]
    for ln in body:
        w = ln.split()
        if w[0][0] in "Nn":
            (dev if SA_DEVICE.match(w[0]) else others).append(w)
    if len(dev) < 8:
        raise PcpdError("sampler copy: the cell's sampler devices (NA*, NU*, NQ*) are missing")
    nodes = {n for w in dev for n in w[1:5]}
    out = "upi" if "upi" in nodes else "up"
    if out not in nodes:
        raise PcpdError("sampler copy: no latch output (upi or up) among the sampler's nodes")
    ports = {"cm", "cp", "cks", out, "VDD", "VSS"}
    outside = {n for w in others for n in (w[1], w[3], w[4])}
    leak = (nodes & outside) - ports - {"qb"}
    if leak:
        raise PcpdError(f"sampler copy: nodes {sorted(leak)} are shared with the rest of the cell")
    text = [f".subckt {new_name} cm cp cks {out} VDD VSS"]
    for w in dev:
        ln = " ".join(w)
        if draws is not None:
            ln += f" delvtrand={draws[w[0]]:.6g}"
        text.append(ln)
    for ln in body:
        w = ln.split()
        if w[0][0] in "Cc" and w[1] in nodes - ports:
            text.append(ln)
    text.append(f".ends {new_name}")
    return "\n".join(text) + "\n"


class Pwl:
    """A piecewise-linear source's points (ps, V), edges of `edge` ps centred on the given times."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]
        self.v = v0

    def step(self, t, v, edge):
        if v == self.v:
            return
        t1, t2 = t - edge / 2, t + edge / 2
        if t1 <= self.pts[-1][0]:
            raise PcpdError("PWL edges overlap")
        self.pts += [(t1, self.v), (t2, v)]
        self.v = v

    def text(self, name, node):
        body = " ".join(f"{t:.3f}p {v:.5g}" for t, v in self.pts)
        return f"{name} {node} 0 PWL({body})\n"


def bits_stimulus(bits, shifts, vhigh, t_path, edge=20.0):
    """Pad source: bit k centred on T0 + k UI (bit 0 = e_0 at the first cki rise), the edge into bit
    k at T0 + k UI - UI/2 + shifts[k] at the samplers' input (t_path = (rising, falling) earlier
    at the source)."""
    p = Pwl(vhigh * bits[0])
    for k in range(1, len(bits)):
        tp = t_path[0] if bits[k] > bits[k - 1] else t_path[1]
        p.step(T0_PS + k * UI_PS - UI_PS / 2 + shifts[k] - tp, vhigh * bits[k], edge)
    return p


def _pd_group(cycles):
    """A detector group from (rising, delta, code) cycles: each cycle's bits are (0, 1) for a rising
    edge in its window or (1, 0) for a falling one; the edge between two cycles (where the odd bit
    differs from the next even bit) sits in the dqs_i-low half, near its designed place."""
    bits, shifts, cyc = [], [], []
    prev = 0.0
    for i, cy in enumerate(cycles):
        r, d, c = cy[:3]
        warm = bool(cy[3]) if len(cy) > 3 else i < 2
        bits += [0, 1] if r else [1, 0]
        # an edge between cycles follows the one before it (no runt bit after a large offset),
        # kept within 15 ps of its designed place so that it stays before the d0 sample
        shifts += [float(np.clip(prev, -15.0, 15.0)), float(d)]
        prev = float(d)
        cyc.append({"n": i, "rising": r, "delta": float(d), "code": c, "warm": warm})
    return {"kind": "pd", "bits": bits + [bits[-1]] * 4, "shifts": shifts + [0.0] * 4,
            "cycles": cyc, "codes": [cy[2] for cy in cycles]}


def vote_deltas(expected, centre=DELTA_CENTRE_PS):
    """The edge offsets of a vote sweep, ascending: VOTE_FINE_PS apart within VOTE_FINE_SPAN_PS of
    `expected` (the null the code should have; placement only), then VOTE_COARSE_PS apart outward
    from that span's ends until they pass centre - VOTE_SPAN_PS and centre + VOTE_SPAN_PS, and at
    least one coarse step beyond the fine span on each side."""
    e = float(expected)
    lo = min(centre - VOTE_SPAN_PS, e - VOTE_FINE_SPAN_PS - VOTE_COARSE_PS)
    hi = max(centre + VOTE_SPAN_PS, e + VOTE_FINE_SPAN_PS + VOTE_COARSE_PS)
    n = int(round(2 * VOTE_FINE_SPAN_PS / VOTE_FINE_PS))
    pts = [e - VOTE_FINE_SPAN_PS + i * VOTE_FINE_PS for i in range(n + 1)]
    x = pts[0]
    while x > lo + 1e-9:
        x -= VOTE_COARSE_PS
        pts.insert(0, x)
    x = pts[-1]
    while x < hi - 1e-9:
        x += VOTE_COARSE_PS
        pts.append(x)
    return [float(v) for v in pts]


def d0_band_deltas(corner):
    """The band deck's edge offsets (planned), ascending: D0_BAND_STEP_PS apart from D0_BAND_PS[0]
    to D0_BAND_PS[1] after D0_EVEN_PLAN_PS[corner] (tt's for a corner without its own)."""
    e = D0_EVEN_PLAN_PS.get(corner, D0_EVEN_PLAN_PS["tt"])
    m = int(round((D0_BAND_PS[1] - D0_BAND_PS[0]) / D0_BAND_STEP_PS))
    return [float(e + D0_BAND_PS[0] + i * D0_BAND_STEP_PS) for i in range(m + 1)]


def _vote_group(code, deltas):
    """A vote group at one cal code: windows whose DQ edge follows another edge one UI earlier, as
    in 0101 and 1010. Rising windows (bits 0, 1, after an odd bit 1) walk up through `deltas`,
    then falling windows (1, 0, after an odd bit 0) walk back down. Both edges about a window's
    even bit take that window's offset, so the edge before the window's edge is exactly one UI
    earlier; the odd bit is one UI plus the next offset less this one. The first cycle of each
    walk has no edge before its window's (warm-up: measured, not used)."""
    d = list(deltas)
    cyc = [(True, d[0], code, True), (True, d[0], code, True)]
    cyc += [(True, x, code, False) for x in d]
    cyc += [(False, d[-1], code, True)]
    cyc += [(False, x, code, False) for x in reversed(d)]
    bits, shifts, out = [], [], []
    for i, (r, x, c, warm) in enumerate(cyc):
        bits += [0, 1] if r else [1, 0]
        shifts += [float(x), float(x)]
        out.append({"n": i, "rising": r, "delta": float(x), "code": c, "warm": warm})
    return {"kind": "pd", "vote": True, "bits": bits + [bits[-1]] * 4,
            "shifts": shifts + [0.0] * 4, "cycles": out, "codes": [c for _, _, c, _ in cyc]}


def vote_null(delta, late):
    """Where a sweep's votes change sense: the threshold tau that leaves the fewest points against
    the rule "late iff delta > tau" (candidates: the midpoints between successive offsets; of
    equal candidates, their median where it splits as well, else the one nearest it). Returns
    (tau, misses). Fails with fewer than 4 points. Where
    a threshold beyond all the points leaves fewer against the rule (the votes have one sense, or
    point the wrong way), tau is None and the misses are those of that end."""
    d = np.asarray(delta, float)
    v = np.asarray(late, bool)
    if d.size < 4 or d.shape != v.shape or not np.all(np.isfinite(d)):
        raise PcpdError("vote null: fewer than 4 points or non-finite offsets")
    o = np.argsort(d, kind="stable")
    d, v = d[o], v[o]
    cand = 0.5 * (d[:-1] + d[1:])
    miss = np.array([int(np.sum(v[: i + 1]) + np.sum(~v[i + 1:])) for i in range(cand.size)])
    edge_miss = min(int(np.sum(~v)), int(np.sum(v)))   # tau beyond the last / before the first
    best = int(miss.min())
    if edge_miss < best:
        return None, edge_miss
    ties = cand[miss == best]
    tau = float(np.median(ties))
    if int(np.sum(v & (d <= tau)) + np.sum(~v & (d > tau))) != best:
        # the ties are apart and their median splits worse: the tie nearest to it
        tau = float(ties[np.argmin(np.abs(ties - tau))])
    return tau, best


def reduce_votes(m, codes=VOTE_CODES):
    """The vote groups' figures: for each code and polarity the vote null (up's, delta_real frame)
    and its misses; the cal steps from up (null at a code less at code 8) against those from
    v(cm) - v(cp) (cal_rise, cal_fall of reduce_main, passed in m["cal_dv"] as {code: (rise,
    fall)}). Returns dict(null {code: [rise, fall]}, misses {code: [rise, fall]}, misses_total,
    cal_up {code: [rise, fall]}, cal_err_ps: the largest |cal_up - cal_dv|; misses count the
    votes against the null's side among the edges inside m["capture_samplers_ps"] (all of a
    sweep's points where it has no null); and d0 over the
    cycles whose edge lies inside m["capture_samplers_ps"] (lo, hi): d0_checked of them, d0_missed
    those in the later half whose d0 in mid-window is not the level before the window's edge (d0
    missed the edge one UI before it), d0_took those in the earlier half (d0 took the window's own
    edge, which then counts as an edge at the window's start); d0_band: d0_band over the vote
    groups and the band deck's group vd where m has it (the counts above are the vote groups'
    alone). A sweep whose votes have one sense (or point the wrong way) has no null: its entries
    and cal_err_ps are None."""
    null, misses = {}, {}
    lo, hi = m["capture_samplers_ps"]
    mid = 0.5 * (lo + hi)
    d0_missed = d0_took = d0_checked = 0
    for c in codes:
        rows = [r for r in m["groups"][f"v{c}"] if not r["warm"]]
        inside = [r for r in rows if lo <= r["delta_real"] <= hi]
        d0_checked += len(inside)
        d0_missed += sum(1 for r in inside if not r["d0_ok"] and r["delta_real"] > mid)
        d0_took += sum(1 for r in inside if not r["d0_ok"] and r["delta_real"] <= mid)
        pair, mpair = [], []
        for pol in (True, False):
            pts = [r for r in rows if r["rising"] == pol]
            tau, k = vote_null([r["delta_real"] for r in pts],
                               [r["up"] == pol for r in pts])
            if tau is not None:
                # the misses that a loop would see: edges the data samplers qualify
                k = sum(1 for r in pts if lo <= r["delta_real"] <= hi
                        and (r["up"] == pol) != (r["delta_real"] > tau))
            pair.append(tau)
            mpair.append(k)
        null[c], misses[c] = pair, mpair
    if 8 not in null:
        raise PcpdError("vote groups: no code 8")
    cal_up = {c: [None if a is None or b is None else a - b for a, b in zip(null[c], null[8])]
              for c in null}
    err = 0.0
    for c in null:
        if c == 8:
            continue
        for up_step, dv_step in zip(cal_up[c], m["cal_dv"][c]):
            if up_step is None or err is None:
                err = None
                break
            err = max(err, abs(up_step - dv_step))
    # d0's band over the vote groups and the band deck's group (vd), where it is in m
    band = d0_band(m, null, [f"v{c}" for c in codes] + [g for g in ("vd",) if g in m["groups"]])
    return {"null": null, "misses": misses, "d0_band": band,
            "misses_total": int(sum(sum(x) for x in misses.values())),
            "cal_up": cal_up, "cal_err_ps": None if err is None else float(err),
            "d0_missed": int(d0_missed), "d0_took": int(d0_took), "d0_checked": int(d0_checked)}


def d0_band(m, nulls, groups):
    """Where d0 is wrong, per pattern, over the cycles of m["groups"][g] for g in groups (the vote
    groups and the band deck's) whose edge lies inside
    m["capture_samplers_ps"] (lo, hi), in ps after lo (the even sampler's instant): for rising
    windows (0101) and falling ones (1010), all codes together, the count of windows whose d0 in
    mid-window is not the level before the window's edge ("n"), the first and last such edge
    ("first", "last"; None when there is none), the first edge after the last one whose d0 is
    right ("right_after"; None when there is none), "read": the windows read, and "step": the
    largest step between successive read edges from lo itself to the first read edge at or past
    D0_READ_PS after lo (hi where there is none), which says how finely the band is read.
    "vote_misses": of the windows whose d0 is wrong, those whose vote lies
    against the vote null of their code (a row's "code"; nulls: {code: [rise, fall]} of
    reduce_votes; a sweep without a null counts none). Fails on a row without a finite
    delta_real or a bool d0_ok, a code without nulls, or a capture range that is not finite and
    ascending."""
    lo, hi = (float(x) for x in m["capture_samplers_ps"])
    if not (np.isfinite(lo) and np.isfinite(hi) and lo < hi):
        raise PcpdError("d0 band: the samplers' capture range is not finite and ascending")
    out = {}
    for pol, key in ((True, "rise"), (False, "fall")):
        read, wrong, vm = [], [], 0
        for g in groups:
            for r in m["groups"][g]:
                if r["warm"] or r["rising"] != pol:
                    continue
                x = r.get("delta_real")
                ok = r.get("d0_ok")
                if not isinstance(ok, bool) or x is None or not np.isfinite(x):
                    raise PcpdError(f"d0 band: {g} cycle {r.get('n')}: no delta_real or d0_ok")
                if r.get("code") not in nulls:
                    raise PcpdError(f"d0 band: {g} cycle {r.get('n')}: no vote null of its code")
                if not lo <= x <= hi:
                    continue
                read.append(x - lo)
                if not ok:
                    wrong.append(x - lo)
                    tau = nulls[r["code"]][0 if pol else 1]
                    if tau is not None and (r["up"] == pol) != (x > tau):
                        vm += 1
        if not read:
            raise PcpdError(f"d0 band: no {key} window inside the samplers' capture range")
        read.sort()
        wrong.sort()
        beyond = [x for x in read if x > D0_READ_PS]
        near = [0.0] + [x for x in read if x <= D0_READ_PS] + [beyond[0] if beyond else hi - lo]
        step = float(np.max(np.diff(near)))
        after = [x for x in read if wrong and x > wrong[-1]]
        out[key] = {"n": len(wrong), "first": wrong[0] if wrong else None,
                    "last": wrong[-1] if wrong else None,
                    "right_after": after[0] if after else None, "step": step,
                    "vote_misses": vm, "read": len(read)}
    return out


def rough_null(rows):
    """Where v(cm) - v(cp) crosses zero over a sweep of edges of one polarity: rows are dicts with
    delta_real and dv; linear interpolation between the two points about the crossing nearest the
    sweep's middle. None when dv keeps one sign."""
    pts = sorted((r["delta_real"], r["dv"]) for r in rows)
    if len(pts) < 2:
        return None
    mid = 0.5 * (pts[0][0] + pts[-1][0])
    best = None
    for (d1, v1), (d2, v2) in zip(pts, pts[1:]):
        if v1 == 0.0:
            x = d1
        elif (v1 < 0) != (v2 < 0) and v2 != v1:
            x = d1 - v1 * (d2 - d1) / (v2 - v1)
        else:
            continue
        if best is None or abs(x - mid) < abs(best - mid):
            best = x
    return None if best is None else float(best)


CAL_SPREAD_PS = 8.0     # a cal code's two points: this far either side of its expected null
CAL_EARLIEST_PS = -27.0  # ... or both after it, where the first would come earlier than
                         # centre + this (placement only): at ss the edge after the warm-up cycle
                         # lands about 6 ps before its place, and an edge in the first few ps of
                         # the samplers' UI meets the window's start, where rx_pcpd's d0 latch
                         # may take the window's own edge

CAL_GUARD_PS = 3.0      # a cal point this near its null may read either sense of up


def cal_point_up(late, rising, sign):
    """The up that a point late (True) or early of its null should give, for the edge's polarity
    and the cell's vote sign (vote_sign): a rising edge after the null gives up = 1 when sign is
    +1, a falling edge the inverse, and sign -1 turns both round."""
    return (late == bool(rising)) == (sign > 0)


def cal_null(rows, slope, sign):
    """A cal code's null (ps, in the dq pin's frame) from its two points of one polarity: each
    point's delta + the slicer's delay - v(cm) - v(cp) over the gain `slope`, the mean of the points
    kept. A point whose up contradicts its v(cm) - v(cp) (farther than CAL_GUARD_PS of gain from
    the null) lies in d0's band at the start of the samplers' UI, where v(cm) - v(cp) is the mirror
    of the edge's while the vote keeps its sense: it does not read the code's null and is left
    out. Fails when a point is missing or none is left."""
    if len(rows) != 2:
        raise PcpdError("cal: points missing")
    ok = [r for r in rows if abs(r["dv"]) < CAL_GUARD_PS * abs(slope)
          or bool(r["up"]) == cal_point_up(r["dv"] / slope > 0, r["rising"], sign)]
    if not ok:
        raise PcpdError("cal: no point of the code outside d0's band")
    return float(np.mean([r["delta_real"] + r["slicer_ps"] - r["dv"] / slope for r in ok]))


def cal_points(expected, centre=DELTA_CENTRE_PS):
    """The two edge offsets (planned) that read a cal code's null: expected -+ CAL_SPREAD_PS, or,
    where the first would lie before centre + CAL_EARLIEST_PS, expected and expected +
    2 CAL_SPREAD_PS (the null is read from the line through them either way)."""
    e = float(expected)
    if e - CAL_SPREAD_PS < centre + CAL_EARLIEST_PS:
        return e, e + 2 * CAL_SPREAD_PS
    return e - CAL_SPREAD_PS, e + CAL_SPREAD_PS


def plan_main(corner="tt", centre=DELTA_CENTRE_PS):
    """Cycle plans of the main deck's groups: for each group the bits, the edge shifts and what
    each cycle measures."""
    groups = {}
    dc = float(centre)
    lsb = CAL_LSB_PS.get(corner, CAL_LSB_PS["tt"])
    # g1: cal 8, each delta with a rising and a falling edge
    cyc = [(True, dc, 8), (False, dc, 8)] + [(r, d + dc, 8) for d in G1_DELTAS
                                              for r in (True, False)]
    groups["g1"] = _pd_group(cyc)
    # c1 (codes 0..8), c2 (codes 8..15): two rising points at each code and two falling points at
    # CAL_FALL_CODES; each group has code 8, its own reference. The code pins change at a cycle's
    # start, while the previous code's plates may still be up: the first cycle at each new code
    # is a warm-up (measured, not used), so a transition's own kick is never read as the code's.
    for gi, codes in ((1, range(0, 9)), (2, range(8, 16))):
        pts = []
        for c in codes:
            e = dc + lsb * (8 - c)
            lo, hi = cal_points(e, dc)
            pts += [(True, e, c, True), (True, lo, c), (True, hi, c)]
            if c in CAL_FALL_CODES:
                pts += [(False, lo, c), (False, hi, c)]
        warm = [(pts[0][0], pts[0][1], pts[0][2], True)] * 2
        groups[f"c{gi}"] = _pd_group(warm + pts)
    # se: even sampler, bits (0,0),(1,1),...: the edge into e_n at cki rise + x
    xs = [-20, -20] + [x for x in SAMP_X for _ in (0, 1)]
    bits, shifts, cyc = [0, 0], [0.0, 0.0], [{"n": 0, "warm": True}]
    for i, x in enumerate(xs, start=1):
        v = i % 2
        bits += [v, v]
        shifts += [UI_PS / 2 + x, 0.0]
        cyc.append({"n": i, "rising": v == 1, "x": float(x), "warm": i < 3, "new": v})
    groups["se"] = {"kind": "sa_even", "bits": bits + [bits[-1]] * 4, "shifts": shifts + [0.0] * 4,
                    "cycles": cyc}
    # so: odd sampler, 0110: the edge into o_n at ckib rise + x
    xs = [-20, -20] + [x for x in SAMP_X for _ in (0, 1)]
    bits, shifts, cyc = [], [], []
    for i, x in enumerate(xs):
        r = i % 2 == 0
        bits += [0, 1] if r else [1, 0]
        shifts += [0.0, UI_PS / 2 + x]
        cyc.append({"n": i, "rising": r, "x": float(x), "warm": i < 2, "new": 1 if r else 0})
    groups["so"] = {"kind": "sa_odd", "bits": bits + [bits[-1]] * 4, "shifts": shifts + [0.0] * 4,
                    "cycles": cyc}
    return groups


def lean_groups(groups):
    """The main deck's groups for a characterisation without the vote deck (which alone reads the
    falling cal steps of codes 0 and 15): a copy whose cal groups end with their last rising
    point (c1 ends with code 8's falling points, c2 with code 15's; reduce_main(falls=False)
    then gives the falling steps of codes 8 and 12 alone). The copy keeps every group's
    sources (bits, shifts, codes): the deck is the same but for its stop time (main_tstop), so the
    cycles it reads are the same to the last digit. Leaving the other falling points out of the
    sources too would move the time steps of every group from the first of them on (and the data
    samplers' instants with them: notes/ci-cost.md)."""
    out = {}
    for g, grp in groups.items():
        grp = dict(grp)
        if g in ("c1", "c2"):
            cyc = grp["cycles"]
            last = max(i for i, c in enumerate(cyc) if c["rising"] and not c["warm"])
            grp["cycles"] = cyc[:last + 1]
        out[g] = grp
    return out


def plan_votes(corner="tt", centre=DELTA_CENTRE_PS):
    """The vote deck's groups v0, v8, v15: votes from up with a DQ edge one UI before each
    window's, the null and the cal steps as the loop sees them."""
    vlsb = VOTE_LSB_PS.get(corner, VOTE_LSB_PS["tt"])
    return {f"v{c}": _vote_group(c, vote_deltas(centre + vlsb * (8 - c), centre))
            for c in VOTE_CODES}


def plan_band(corner="tt"):
    """The band deck's group vd: a vote group at D0_BAND_CODE through d0_band_deltas(corner)."""
    return {"vd": _vote_group(D0_BAND_CODE, d0_band_deltas(corner))}


def clock_sources(vdd, t_ck, ncyc):
    pw = UI_PS - TR_PS + TDC_PS
    s = []
    for name, t in (("Vci", T0_PS), ("Vcq", T0_PS + UI_PS / 2), ("Vcb", T0_PS + UI_PS)):
        start = t - t_ck - TR_PS / 2
        s.append(f"{name} {name.lower()}_src 0 PULSE(0 {vdd} {start:.3f}p {TR_PS}p {TR_PS}p "
                 f"{pw:.3f}p {TP_PS:.4f}p)\n")
    return "".join(s)


def code_pwl(codes, bit, vdd):
    p = Pwl(vdd * ((codes[0] >> bit) & 1))
    for i, c in enumerate(codes[1:], start=1):
        p.step(T0_PS + i * TP_PS, vdd * ((c >> bit) & 1), 6.0)
    return p


# where a main-deck group's reads of its last cycle end, after that cycle's dqs_i rise (ps): a
# detector's up at UP_READ_UI; g1's timing margins the window after its next reset (up to 242 ps at
# ss with doubled wire loads) and its energy the next dqs_i rise; a data sampler's bit one UI after
# its clock edge (the odd one's a UI later), its edge up to 20 + 25 ps after its planned place
READ_END_PS = {"pd": UP_READ_UI * UI_PS, "g1": 2 * TP_PS, "sa_even": 2 * UI_PS + 45.0,
               "sa_odd": 3 * UI_PS + 45.0}
# a deck ends this long after its last read: cki's rise lies within 20 ps of its place, and a
# transient's prefix does not depend on its stop time (the 1 ps largest step, the same
# breakpoints; ngspice's stop time is itself a breakpoint, so the last few samples may differ)
STOP_AFTER_PS = 25.0


def main_tstop(groups):
    """The main deck's (or the vote and band decks') stop time: STOP_AFTER_PS after the latest of
    its groups' last reads (READ_END_PS after the last cycle's planned dqs_i rise). The decks ran
    2.2 periods past their last cycle's start before; their reads are the same."""
    ends = []
    for g, grp in groups.items():
        kind = "g1" if g == "g1" else grp["kind"]
        ends.append(T0_PS + (len(grp["cycles"]) - 1) * TP_PS + READ_END_PS[kind])
    return max(ends) + STOP_AFTER_PS


def main_deck(header_path, netlist_path, corner, prm, groups, t_path, name="main", tstop=None):
    vdd = prm["vdd"]
    t_ck = T_CK_PS.get(corner, T_CK_PS["tt"])
    ncyc = max(len(g["cycles"]) for g in groups.values())
    if tstop is None:
        tstop = main_tstop(groups)
    parts = os.path.join(spice.ROOT, "bench", "pcpd_parts.sp")
    d = [f"* rx_pcpd characterisation, main deck, corner {corner}",
         f".include {header_path}", f".include {netlist_path}", f".include {parts}",
         f"Vdut vdut 0 {vdd}", f"Vstim vstim 0 {vdd}", f"Vcode vcode 0 {vdd}",
         f"Vrs vref_src 0 {vdd}",
         f"Rref1 vref_src vref {{2k*{(1 - VREF_RATIO) / VREF_RATIO:.5f}*rscale}}",
         "Rref2 vref 0 {2k*rscale}", "Cref vref 0 {1p*cscale}",
         f".ic v(vref)={VREF_RATIO * vdd:.5f}",
         clock_sources(vdd, t_ck, ncyc).rstrip("\n")]
    saves = []
    for g, grp in groups.items():
        d.append(bits_stimulus(grp["bits"], grp["shifts"], 2 * PAD_HIGH * vdd, t_path)
                 .text(f"Vpad_{g}", f"pad_{g}").rstrip("\n"))
        d.append(f"Xfe_{g} pad_{g} vref op_{g} on_{g} vdut pcpd_front")
        saves += [f"v(op_{g})", f"v(on_{g})"]
        if grp["kind"] == "pd":
            d += [f"Cso_{g} op_{g} 0 {{2.8f*cscale}}", f"Csn_{g} on_{g} 0 {{2.8f*cscale}}",
                  f"Xsl_{g} op_{g} on_{g} dq_{g} vdut 0 dqs_buf",
                  f"Xdi_{g} vci_src ci_{g} vstim pcpd_ckdrv",
                  f"Xdq_{g} vcq_src cq_{g} vstim pcpd_ckdrv"]
            for b in range(4):
                d.append(code_pwl(grp["codes"], b, vdd).text(f"Vca{b}_{g}", f"cas{b}_{g}")
                         .rstrip("\n"))
                d.append(f"Xca{b}_{g} cas{b}_{g} ca{b}_{g} pcpd_csrc")
            d += [f"Vpd_{g} vpd_{g} 0 {vdd}",
                  f"Xpd_{g} dq_{g} ci_{g} cq_{g} ca0_{g} ca1_{g} ca2_{g} ca3_{g} up_{g} vpd_{g} 0 "
                  "rx_pcpd", f"Clu_{g} up_{g} 0 {{0.6f*cscale}}"]
            saves += [f"v(dq_{g})", f"v(ci_{g})", f"v(cq_{g})", f"v(up_{g})",
                      f"v(xpd_{g}.cm)", f"v(xpd_{g}.cp)", f"v(xpd_{g}.cks)", f"v(xpd_{g}.ia6)"]
            if g == "g1":
                saves += [f"v(xpd_{g}.rst)", f"v(xpd_{g}.oa)", f"v(xpd_{g}.ob)", f"i(vpd_{g})"]
            if grp.get("vote"):
                saves.append(f"v(xpd_{g}.d0)")
        else:
            src = "vci_src" if grp["kind"] == "sa_even" else "vcb_src"
            d += [f"Cso_{g} op_{g} 0 {{1.4f*cscale}}", f"Csn_{g} on_{g} 0 {{1.4f*cscale}}",
                  f"Cdl_{g} on_{g} 0 {{0.8f*cscale}}", f"Cdp_{g} op_{g} 0 {{0.8f*cscale}}",
                  f"Xck_{g} {src} ck_{g} vstim pcpd_ckdrv"]
            for b in range(5):
                d.append(f"Xtr{b}_{g} {'vcode' if (16 >> b) & 1 else '0'} tr{b}_{g} pcpd_csrc")
            d += [f"Xsa_{g} op_{g} on_{g} ck_{g} tr0_{g} tr1_{g} tr2_{g} tr3_{g} tr4_{g} q_{g} "
                  f"qb_{g} vdut 0 rx_sa", f"Clq_{g} q_{g} 0 {{0.6f*cscale}}"]
            saves += [f"v(ck_{g})", f"v(q_{g})"]
    d += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 0.5p {tstop:.1f}p 0 1p uic", "linearize",
          f"wrdata {name}.txt " + " ".join(saves), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(d) + "\n", saves, tstop


PILOT_PATH_PS = (38.0, 38.0)
PILOT_CYCLES = ((True, 0.0, 8), (False, 0.0, 8), (True, 0.0, 8), (False, 0.0, 8))


def pilot_groups():
    """The pilot deck's one group: two edges of each polarity at cal 8, the first two cycles
    warm-ups."""
    return {"g1": _pd_group(list(PILOT_CYCLES))}


def pilot_tstop():
    """The pilot's stop time: its reads (pilot_path) end with the last cycle's outp - outn
    crossing (within 25 ps after its place, half a UI after dqs_i) and the sampler clock's fall
    of the cycle before it (up to 3 UI after its dqs_i rise); STOP_AFTER_PS later. The pilot ran
    2.2 periods past its last cycle's start before (its prefix, and so its figures, the same)."""
    n = len(PILOT_CYCLES) - 1
    return max(T0_PS + n * TP_PS + UI_PS / 2 + 25.0, T0_PS + (n - 1) * TP_PS + 3 * UI_PS) \
        + STOP_AFTER_PS


def pilot_path(data, groups, vdd):
    """From the pilot deck: the pad source's path to the outp - outn crossing (rising, falling),
    the realised crossing minus the intended one plus the path the pilot assumed, over the group's
    cycles after its warm-ups, and the detector's sampler clock fall after its dqs_i rise (ps, the
    mean over those cycles whose fall lies inside the run; the mismatch deck ends after it).
    Returns ((rising, falling), cks_ps)."""
    t = data["time"] * 1e12
    vx = data["v(op_g1)"] - data["v(on_g1)"]
    xr, xf = crossings(t, vx, 0.0, True), crossings(t, vx, 0.0, False)
    ci = crossings(t, data["v(ci_g1)"], vdd / 2, True)
    cq = crossings(t, data["v(cq_g1)"], vdd / 2, True)
    cks_f = crossings(t, data["v(xpd_g1.cks)"], vdd / 2, False)
    off = {True: [], False: []}
    cks = []
    for c in groups["g1"]["cycles"]:
        if c["warm"]:
            continue
        n = c["n"]
        tn = first_after(ci, T0_PS + n * TP_PS - 20, T0_PS + n * TP_PS + 20)
        tq = first_after(cq, tn, tn + UI_PS)
        want = tq + c["delta"]
        tx = first_after(xr if c["rising"] else xf, want - 25, want + 25)
        off[c["rising"]].append(tx - tq - c["delta"])
        sel = cks_f[(cks_f > tn + UI_PS) & (cks_f < tn + 3 * UI_PS)]
        if sel.size:
            cks.append(float(sel[0] - tn))
    out = []
    for pol, t0 in ((True, PILOT_PATH_PS[0]), (False, PILOT_PATH_PS[1])):
        if not off[pol]:
            raise PcpdError("pilot: no edge of one polarity")
        out.append(t0 + float(np.mean(off[pol])))
    if not cks:
        raise PcpdError("pilot: no sampler clock fall after a read cycle")
    return tuple(out), float(np.mean(cks))


def measure_path(hp, npath, corner, prm, run_dir):
    """The pilot deck: two edges of each polarity through the front end, to place the main deck's
    edges (the pad source's path to the samplers' input depends on rx_amp and the corner), and the
    detector's sampler clock fall after dqs_i (to end the mismatch deck). Returns pilot_path's
    ((rising, falling), cks_ps)."""
    pg = pilot_groups()
    deck, saves, _ = main_deck(hp, npath, corner, prm, pg, PILOT_PATH_PS, "pilot",
                               tstop=pilot_tstop())
    _run(deck, "pilot.cir", run_dir)
    return pilot_path(spice.read_wrdata(os.path.join(run_dir, "pilot.txt"), saves), pg,
                      prm["vdd"])


def analyse_main(data, groups, vdd):
    t = data["time"] * 1e12
    out = {"groups": {}}
    for g, grp in groups.items():
        vx = data[f"v(op_{g})"] - data[f"v(on_{g})"]
        xr = crossings(t, vx, 0.0, True)
        xf = crossings(t, vx, 0.0, False)
        res = []
        if grp["kind"] == "pd":
            ci = crossings(t, data[f"v(ci_{g})"], vdd / 2, True)
            cif = crossings(t, data[f"v(ci_{g})"], vdd / 2, False)
            cq = crossings(t, data[f"v(cq_{g})"], vdd / 2, True)
            cks_f = crossings(t, data[f"v(xpd_{g}.cks)"], vdd / 2, False)
            ia_r = crossings(t, data[f"v(xpd_{g}.ia6)"], vdd / 2, True)
            ia_f = crossings(t, data[f"v(xpd_{g}.ia6)"], vdd / 2, False)
            dq_r = crossings(t, data[f"v(dq_{g})"], vdd / 2, True)
            dq_f = crossings(t, data[f"v(dq_{g})"], vdd / 2, False)
            for c in grp["cycles"]:
                try:
                    n = c["n"]
                    tn = first_after(ci, T0_PS + n * TP_PS - 20, T0_PS + n * TP_PS + 20)
                    tq = first_after(cq, tn, tn + UI_PS)
                    want = tq + c["delta"]
                    xs = xr if c["rising"] else xf
                    tx = first_after(xs, want - 25, want + 25)
                    tdq = first_after(dq_r if c["rising"] else dq_f, tx, tx + 80)
                    tc = first_after(cks_f, tn + UI_PS, tn + 3 * UI_PS)
                    dv = (value_at(t, data[f"v(xpd_{g}.cm)"], tc)[0] -
                          value_at(t, data[f"v(xpd_{g}.cp)"], tc)[0]) * 1e3
                    vc = 0.5 * (value_at(t, data[f"v(xpd_{g}.cm)"], tc)[0] +
                                value_at(t, data[f"v(xpd_{g}.cp)"], tc)[0])
                    up = value_at(t, data[f"v(up_{g})"], tn + UP_READ_UI * UI_PS)[0] > vdd / 2
                    w0 = first_after(ia_r, tn, tn + UI_PS)
                    w1 = first_after(ia_f, w0, w0 + 1.5 * UI_PS)
                    hi = first_after(cif, tn, tn + TP_PS) - tn
                    row = dict(c, delta_real=tx - tq, dv=dv, vcm=vc, up=bool(up),
                               slicer_ps=tdq - tx, window_ps=w1 - w0, dqs_i_high_ps=hi,
                               cks_ps=tc - tn)
                    if grp.get("vote"):
                        # d0 in mid-window against the level before the window's edge (the
                        # even bit: 0 before a rising edge)
                        d0 = value_at(t, data[f"v(xpd_{g}.d0)"], 0.5 * (w0 + w1))[0] > vdd / 2
                        row["d0_ok"] = bool(d0) == (not c["rising"])
                    if g == "g1":
                        # timing margins: the sampler's decision, the compare time before the reset,
                        # the reset's length and its end before the next window, up's change
                        # a reset that never reaches vdd/2 before the next window opens (a slow
                        # decision near the null took the time) is a runt: counted, its peak kept,
                        # and it gives no reset length
                        rst = data[f"v(xpd_{g}.rst)"]
                        rr = crossings(t, rst, vdd / 2, True)
                        rf = crossings(t, rst, vdd / 2, False)
                        w_open = first_after(ia_r, tc, tc + TP_PS)
                        ta = crossings(t, data[f"v(xpd_{g}.oa)"], vdd / 2, True)
                        tb = crossings(t, data[f"v(xpd_{g}.ob)"], vdd / 2, True)
                        t_dec = first_after(np.concatenate([ta, tb]), tc, w_open)
                        ups = np.concatenate([crossings(t, data[f"v(up_{g})"], vdd / 2, True),
                                              crossings(t, data[f"v(up_{g})"], vdd / 2, False)])
                        ups = np.sort(ups[(ups > tc) & (ups < tc + UI_PS)])
                        span = (t >= tc) & (t <= w_open)
                        row.update(decide_ps=t_dec - tc,
                                   reset_peak_v=float(rst[span].max()) if span.any() else None,
                                   up_change_ui=float((ups[-1] - tn) / UI_PS) if ups.size else None)
                        rise = rr[(rr >= tc) & (rr < w_open)]
                        if rise.size:
                            t_rr = float(rise[0])
                            t_rf = first_after(rf, t_rr, t_rr + TP_PS)
                            w_next = first_after(ia_r, t_rf, t_rf + TP_PS)
                            row.update(compare_ps=t_rr - tc, reset_ps=t_rf - t_rr,
                                       reset_to_window_ps=w_next - t_rf, reset_runt=False)
                        else:
                            row["reset_runt"] = True
                    res.append(row)
                except PcpdError:
                    # a warm-up cycle (its figures are not used) may fall where the front end
                    # is still settling; any other cycle must be read
                    if not c["warm"]:
                        raise
                    res.append(dict(c))
        else:
            ck = crossings(t, data[f"v(ck_{g})"], vdd / 2, True)
            for c in grp["cycles"]:
                if c["n"] == 0:
                    continue
                n = c["n"]
                base = T0_PS + n * TP_PS + (0 if grp["kind"] == "sa_even" else UI_PS)
                tk = first_after(ck, base - 20, base + 20)
                xs = xr if c["rising"] else xf
                tx = first_after(xs, tk + c["x"] - 25, tk + c["x"] + 25)
                q = value_at(t, data[f"v(q_{g})"], tk + UI_PS)[0] > vdd / 2
                res.append(dict(c, x_real=tx - tk, new_seen=(int(q) == c["new"])))
        out["groups"][g] = res
        if g == "g1":
            # the detector's energy per dqs cycle with a DQ edge in its window (the group's planned
            # cycles after their warm-up; the deck runs on after them with no edge), from its own
            # supply, each cycle from its dqs_i rising edge to the next
            ci1 = crossings(t, data["v(ci_g1)"], vdd / 2, True)
            starts = [first_after(ci1, T0_PS + c["n"] * TP_PS - 20, T0_PS + c["n"] * TP_PS + 20)
                      for c in grp["cycles"] if not c.get("warm")]
            out["energy_fj_per_cycle"] = cycle_energy_fj(t, data["i(vpd_g1)"], vdd, starts, ci1)
    return out


def reduce_main(m, falls=True):
    """The figures of the main deck from its per-cycle results. falls: the falling cal steps too
    (cal_fall, every code of CAL_FALL_CODES); without them a cal group whose falling points were
    not simulated (lean_groups) gives none, and cal_fall holds the codes of the others."""
    g1 = [r for r in m["groups"]["g1"] if not r["warm"]]
    fig = {}
    for pol, key in ((True, "rise"), (False, "fall")):
        pts = [r for r in g1 if r["rising"] == pol]
        g, nl, _ = fit_gain_null([r["delta_real"] for r in pts], [r["dv"] for r in pts])
        fig[f"gain_{key}"] = g
        fig[f"null_dv_{key}"] = nl
        near = [r for r in pts if abs(r["delta_real"] - nl) <= 6]
        fig[f"slicer_{key}_ps"] = float(np.mean([r["slicer_ps"] for r in pts]))
        fig[f"vcm_{key}"] = float(np.mean([r["vcm"] for r in near])) if near else float("nan")
        # the sign of the votes, from the cell's own up
        fig[f"sign_{key}"] = vote_sign(pts, nl, pol)
    fig["gain"] = combine_gain(fig["gain_rise"], fig["gain_fall"], fig["sign_rise"],
                               fig["sign_fall"])
    fig["window_ps"] = float(np.mean([r["window_ps"] for r in g1]))
    fig["dqs_i_high_ps"] = float(np.mean([r["dqs_i_high_ps"] for r in g1]))
    fig["cks_after_dqs_i_ps"] = float(np.mean([r["cks_ps"] for r in g1]))
    fig["energy_fj_per_cycle"] = m.get("energy_fj_per_cycle")
    for key in ("decide_ps", "compare_ps", "reset_ps", "reset_to_window_ps", "reset_peak_v"):
        v = [r[key] for r in g1 if r.get(key) is not None]
        fig[key] = [float(np.min(v)), float(np.max(v))] if v else None
    fig["reset_runts"] = int(sum(1 for r in g1 if r.get("reset_runt")))
    fig["g1_decisions"] = len(g1)
    ch = [r["up_change_ui"] for r in g1 if r.get("up_change_ui") is not None]
    fig["up_change_ui"] = [float(np.min(ch)), float(np.max(ch))] if ch else None
    fig["vcm_v"] = 0.5 * (fig["vcm_rise"] + fig["vcm_fall"])
    # cal codes: each code's null from its points through the gain of its polarity (g1's slope),
    # in the dq pin's frame (delta + the slicer's delay of that edge: the slicer's delay moves with
    # the pattern before each edge, and the shift a code makes is the detector's alone), against
    # code 8 of the same group
    per, fall8 = {}, {}
    for g in ("c1", "c2"):
        cal = {}
        for r in m["groups"][g]:
            if not r["warm"]:
                cal.setdefault(r["code"], {True: [], False: []})[r["rising"]].append(r)
        if 8 not in cal:
            raise PcpdError(f"cal group {g}: no code 8")
        ref_r = cal_null(cal[8][True], fig["gain_rise"], fig["sign_rise"])
        ref_f = None
        if falls or cal[8][False]:
            ref_f = cal_null(cal[8][False], fig["gain_fall"], fig["sign_fall"])
            fall8[g] = True
        for c, v in cal.items():
            if c == 8:
                continue
            per[c] = (cal_null(v[True], fig["gain_rise"], fig["sign_rise"]) - ref_r,
                      cal_null(v[False], fig["gain_fall"], fig["sign_fall"]) - ref_f
                      if v[False] and ref_f is not None else None)
    if sorted(per) != [c for c in range(16) if c != 8]:
        raise PcpdError("cal: codes missing")
    fig["cal_rise"] = [0.0 if c == 8 else per[c][0] for c in range(16)]
    fig["cal_fall"] = {c: (0.0 if c == 8 else per[c][1]) for c in CAL_FALL_CODES}
    if falls and any(v is None for v in fig["cal_fall"].values()):
        raise PcpdError("cal: falling points missing")
    if not fall8:
        raise PcpdError("cal: no falling points at code 8")
    fig["cal_fall"] = {c: v for c, v in fig["cal_fall"].items() if v is not None}
    # sampler instants
    for g, key in (("se", "even"), ("so", "odd")):
        rows = [r for r in m["groups"][g] if not r["warm"]]
        for pol, pk in ((True, "rise"), (False, "fall")):
            pts = [r for r in rows if r["rising"] == pol]
            fig[f"{key}_{pk}_ps"] = sampler_instant([r["x_real"] for r in pts],
                                                    [r["new_seen"] for r in pts])
    return fig


def vote_figures(fig, vm):
    """The vote deck's figures (reduce_votes) against the main deck's figures fig: the cal steps
    from v(cm) - v(cp) and the capture range between the even sampler's instant and the odd one's
    (this frame). vm: analyse_main of the vote deck."""
    vm = dict(vm)
    vm["cal_dv"] = {c: (fig["cal_rise"][c], fig["cal_fall"][c]) for c in VOTE_CODES}
    vm["capture_samplers_ps"] = (0.5 * (fig["even_rise_ps"] + fig["even_fall_ps"]) - UI_PS / 2,
                                 0.5 * (fig["odd_rise_ps"] + fig["odd_fall_ps"]) + UI_PS / 2)
    return reduce_votes(vm)


MC_STOP_AFTER_PS = 30.0   # the mismatch deck's end after its last read window (cki's +-20 ps)
# ... or after the nominal detector's sampler clock fall (the pilot's) in its last cycle: the
# mismatched copies' falls came up to 5.5 ps after the nominal copy's (ss with doubled wire loads)
MC_CKS_AFTER_PS = 30.0


def timing_mc_deck(header_path, corner, prm, lines, cks_ps=None, copies=None, reads=None,
                   name="mc"):
    """Copies of rx_pcpd (nominal k = 0, mismatched k = 1..N_MC), full-swing dq pins. Two cycles:
    a rising edge, then a falling edge, each placed near the nominal null (dq pin minus dqs_q pin;
    NULL_PIN_PS, placement only). The first cycle after the start is a valid one: the capacitors
    start reset, and the main deck's first cycles agree with its later ones within 0.1 ps.
    cks_ps: the detector's sampler clock fall after its dqs_i rise (the pilot's); the deck then
    ends MC_CKS_AFTER_PS after that fall in its last cycle read, else where analyse_timing_mc's
    search for it ends. copies: the copies in the deck (all where None; the draws are those of
    every copy either way); reads: the cycles read (both where None; the sources are the same
    either way, so that the first cycle of a deck that reads it alone is the same to the last
    digit). name: the deck's data file (name.txt). Returns (deck, saves, the points read,
    every copy's draws)."""
    vdd = prm["vdd"]
    t_ck = T_CK_PS.get(corner, T_CK_PS["tt"])
    rng = np.random.default_rng(MC_SEED)
    cells, draws = [], []
    for k in range(N_MC + 1):
        txt, dr = mismatch_copy(lines, f"rx_pcpd_m{k}", rng, prm["sigvt1"] if k else 0.0)
        cells.append(txt)
        draws.append(dr)
    copies = list(range(N_MC + 1)) if copies is None else list(copies)
    npin = NULL_PIN_PS.get(corner, NULL_PIN_PS["tt"])
    pts = [(True, npin), (False, npin)]
    reads = len(pts) if reads is None else int(reads)
    if not copies or not 1 <= reads <= len(pts) or not set(copies) <= set(range(N_MC + 1)):
        raise PcpdError("mismatch deck: no copy, or reads outside its two cycles")
    bits, shifts = [], []
    for r, dlt in pts:
        bits += [0, 1] if r else [1, 0]
        shifts += [0.0, dlt]
    bits += [bits[-1]] * 4
    shifts += [0.0] * 4
    # dq pin edges: the driver's delay is taken out with the t_ck estimate (placement only)
    p = Pwl(vdd * bits[0])
    for k in range(1, len(bits)):
        p.step(T0_PS + k * UI_PS - UI_PS / 2 + shifts[k] - t_ck, vdd * bits[k], 15.0)
    # the run ends where analyse_timing_mc's last window ends: the last cycle's sampler clock
    # falling edge is searched up to 3 UI after its cki rise (which lies within 20 ps of its
    # place); the deck ran a whole period longer before, 8 % of its time, and the prefix of a
    # transient does not depend on its stop time (a 1 ps largest step)
    tstop = T0_PS + (reads - 1) * TP_PS + 3 * UI_PS + MC_STOP_AFTER_PS
    if cks_ps is not None:
        # the last read is that fall (the copies' capacitor difference and common mode)
        tstop = min(tstop, T0_PS + (reads - 1) * TP_PS + cks_ps + MC_CKS_AFTER_PS)
    parts = os.path.join(spice.ROOT, "bench", "pcpd_parts.sp")
    d = [f"* rx_pcpd mismatch copies (timing), corner {corner}", f".include {header_path}",
         f".include {parts}", "".join(cells[k] for k in copies), f"Vdut vdut 0 {vdd}",
         f"Vstim vstim 0 {vdd}", f"Vcode vcode 0 {vdd}",
         clock_sources(vdd, t_ck, len(pts)).rstrip("\n"), p.text("Vdq", "dq_src").rstrip("\n")]
    saves = []
    for k in copies:
        d += [f"Xdi{k} vci_src ci{k} vstim pcpd_ckdrv", f"Xdq{k} vcq_src cq{k} vstim pcpd_ckdrv",
              f"Xdd{k} dq_src dq{k} vstim pcpd_dqdrv"]
        for b in range(4):
            d.append(f"Xca{b}_{k} {'vcode' if (8 >> b) & 1 else '0'} ca{b}_{k} pcpd_csrc")
        d += [f"Xpd{k} dq{k} ci{k} cq{k} ca0_{k} ca1_{k} ca2_{k} ca3_{k} up{k} vdut 0 rx_pcpd_m{k}",
              f"Clu{k} up{k} 0 {{0.6f*cscale}}"]
        saves += [f"v(ci{k})", f"v(cq{k})", f"v(dq{k})", f"v(xpd{k}.cm)", f"v(xpd{k}.cp)",
                  f"v(xpd{k}.cks)"]
    d += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 0.5p {tstop:.1f}p 0 1p uic", "linearize",
          f"wrdata {name}.txt " + " ".join(saves), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(d) + "\n", saves, pts[:reads], draws


def analyse_timing_mc(data, pts, vdd, copies=None):
    """Each copy's edge offset (dq pin frame) and capacitor difference at the points pts ("r" and
    "f" for the rising and the falling one), and "vcm": the common mode at the last of them; the
    copies of the deck (all where None), in their order."""
    t = data["time"] * 1e12
    out = []
    for k in (range(N_MC + 1) if copies is None else copies):
        ci = crossings(t, data[f"v(ci{k})"], vdd / 2, True)
        cq = crossings(t, data[f"v(cq{k})"], vdd / 2, True)
        cks = crossings(t, data[f"v(xpd{k}.cks)"], vdd / 2, False)
        dr = crossings(t, data[f"v(dq{k})"], vdd / 2, True)
        df = crossings(t, data[f"v(dq{k})"], vdd / 2, False)
        row = {}
        for n, (r, dlt) in enumerate(pts):
            tn = first_after(ci, T0_PS + n * TP_PS - 20, T0_PS + n * TP_PS + 20)
            tq = first_after(cq, tn, tn + UI_PS)
            te = first_after(dr if r else df, tq + dlt - 25, tq + dlt + 25)
            tc = first_after(cks, tn + UI_PS, tn + 3 * UI_PS)
            dv = (value_at(t, data[f"v(xpd{k}.cm)"], tc)[0] -
                  value_at(t, data[f"v(xpd{k}.cp)"], tc)[0]) * 1e3
            vc = 0.5 * (value_at(t, data[f"v(xpd{k}.cm)"], tc)[0] +
                        value_at(t, data[f"v(xpd{k}.cp)"], tc)[0])
            row["r" if r else "f"] = (te - tq, dv)
            row["vcm"] = vc
        out.append(row)
    return out


def mc_nulls(rows, g_rise, g_fall):
    """Each copy's rising and falling null (dq pin frame): delta - dv / slope, with the nominal
    slopes (the points lie within a few ps of the null, so a slope error of a few % moves the null
    by a few hundredths of a ps)."""
    return [{"null_r": r["r"][0] - r["r"][1] / g_rise,
             "null_f": r["f"][0] - r["f"][1] / g_fall if "f" in r else None} for r in rows]


SA_CLK_PS = 83.333     # the sampler search's clock period (12 GHz: evaluate 41.7 ps, reset 41.7 ps)
SA_LEVELS = 21
# The levels (indices of the SA_LEVELS) each search simulates: a search about its prediction. The
# first one's levels lie 12 mV apart from -120 mV: 5 to 15 are -60 to +60 mV about the copy
# without mismatch (-0.3 mV at tt, ss, ff and ss with doubled wires), 3.6 times the copies' sigma
# at ss (16.6 mV; 12.4 at tt, 11.1 at ff) and twice the largest of their offsets (31 mV).
# The second one's (the first's bracket one step wider on each side) lie 1.8 mV apart: the
# first's bracket is levels 6.7 to 13.3, and 5 to 15 reach 3 mV beyond it on each side (the
# second search's decisions follow a level 1.8 mV lower, the first's one 12 mV lower: their
# inputs differ by about 3 % of that, 0.3 mV, after the input's settling). Each search starts on
# the level below its first one, so every decision read follows the same level as in the whole
# staircase; where a copy's decision changes at its window's first level or not inside it, that
# search runs again over all SA_LEVELS (as before).
SA_WINDOWS = ((5, 15), (5, 15))


def sampler_levels(lo, hi, window=None):
    """A staircase's levels: the warm-up level (not read) and the levels read, indices j0..j1 of
    the SA_LEVELS from lo to hi (all of them where window is None), the warm-up one the level
    below j0 (lo itself for j0 = 0)."""
    j0, j1 = (0, SA_LEVELS - 1) if window is None else window
    if not 0 <= j0 < j1 <= SA_LEVELS - 1:
        raise PcpdError(f"sampler search: window {window} outside the {SA_LEVELS} levels")
    lv = [lo + j * (hi - lo) / (SA_LEVELS - 1) for j in range(SA_LEVELS)]
    return [lv[max(j0 - 1, 0)]] + lv[j0:j1 + 1]


def sampler_deck(header_path, corner, prm, lines, draws, brackets, vcm, window=None):
    vdd = prm["vdd"]
    t_ck = T_CK_PS.get(corner, T_CK_PS["tt"])
    t0 = 100.0
    parts = os.path.join(spice.ROOT, "bench", "pcpd_parts.sp")
    ncyc = len(sampler_levels(-1.0, 1.0, window))
    # cks high = reset, low = evaluate; the input level steps in the middle of each reset phase
    pw = SA_CLK_PS / 2 - TR_PS / 2
    d = [f"* rx_pcpd sampler offset search, corner {corner}", f".include {header_path}",
         f".include {parts}", f"Vdut vdut 0 {vdd}", f"Vstim vstim 0 {vdd}",
         f"Vck ck_src 0 PULSE({vdd} 0 {t0 - t_ck - TR_PS / 4:.3f}p {TR_PS / 2}p {TR_PS / 2}p "
         f"{pw:.3f}p {SA_CLK_PS}p)"]
    saves = []
    for k, (lo, hi) in enumerate(brackets):
        d.append(sampler_subckt(lines, f"pcpd_sa{k}", draws[k]).rstrip("\n"))
        levels = sampler_levels(lo, hi, window)
        pm, pp = Pwl(vcm + levels[0] / 2e3), Pwl(vcm - levels[0] / 2e3)
        for j, lv in enumerate(levels[1:], start=1):
            ts = t0 + j * SA_CLK_PS - SA_CLK_PS / 4
            pm.step(ts, vcm + lv / 2e3, 4.0)
            pp.step(ts, vcm - lv / 2e3, 4.0)
        d += [pm.text(f"Vm{k}", f"sm{k}").rstrip("\n"), pp.text(f"Vp{k}", f"sp{k}").rstrip("\n"),
              f"Rm{k} sm{k} cm{k} 1k", f"Rp{k} sp{k} cp{k} 1k",
              f"Ccm{k} cm{k} 0 {{6f*cscale}}", f"Ccp{k} cp{k} 0 {{6f*cscale}}",
              f"Xck{k} ck_src cks{k} vstim pcpd_ckdrv",
              f"Xsa{k} cm{k} cp{k} cks{k} up{k} vdut 0 pcpd_sa{k}",
              f"Clu{k} up{k} 0 {{0.6f*cscale}}"]
        saves += [f"v(cks{k})", f"v(up{k})"]
    tstop = t0 + (ncyc + 0.9) * SA_CLK_PS
    d += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"tran 0.5p {tstop:.1f}p 0 1p uic", "linearize", "wrdata sa.txt " + " ".join(saves),
          "rusage all", "quit", ".endc", ".end"]
    return "\n".join(d) + "\n", saves, t0


def analyse_sampler(data, brackets, vdd, t0, window=None):
    """New brackets from one staircase (sampler_levels' levels): the first level whose decision is
    up = 1 and the level before it. With a window, returns None where a copy's decision is
    already 1 at the window's first level (unless that is the first of all levels) or never 1
    inside it: that search must run over all the levels."""
    t = data["time"] * 1e12
    j0, j1 = (0, SA_LEVELS - 1) if window is None else window
    new = []
    for k, (lo, hi) in enumerate(brackets):
        fall = crossings(t, data[f"v(cks{k})"], vdd / 2, False)
        lv = [lo + j * (hi - lo) / (SA_LEVELS - 1) for j in range(SA_LEVELS)]
        dec = []
        for i in range(1, j1 - j0 + 2):
            tf = first_after(fall, t0 + i * SA_CLK_PS - 20, t0 + i * SA_CLK_PS + 20)
            dec.append(value_at(t, data[f"v(up{k})"], tf + SA_CLK_PS - 3)[0] > vdd / 2)
        dec = np.array(dec)
        if not dec.any():
            if j1 < SA_LEVELS - 1:
                return None
            raise PcpdError(f"sampler copy {k}: offset above {hi:.1f} mV")
        j = j0 + int(np.argmax(dec))
        if j == j0:
            if j0 > 0:
                return None
            raise PcpdError(f"sampler copy {k}: offset below {lo:.1f} mV")
        new.append((lv[j - 1], lv[j]))
    return new


def widen(brackets):
    """The next search's brackets: one step of the last search wider on each side (a decision may
    depend on the one before it by a fraction of a step)."""
    return [(lo - (hi - lo), hi + (hi - lo)) for lo, hi in brackets]


# ---------------------------------------------------------------- the characterisation

def _run(deck_text, name, run_dir, timeout_s=1800):
    path = os.path.join(run_dir, name)
    with open(path, "w") as f:
        f.write(deck_text)
    _, cpu = spice.run(path, run_dir, timeout_s=timeout_s)
    return cpu


def characterise(run_dir, header_path, netlist_path, corner, jobs=1, votes=False):
    """The detector's figures at `corner` from transistor runs in run_dir (see the module's doc).
    jobs >= 2 runs the main deck, the mismatch decks and (with votes) the vote deck side by side,
    as many at a time as catrak.spice.run's slots allow. votes: the vote deck too, and its figures
    (vote_*, d0_*)."""
    os.makedirs(run_dir, exist_ok=True)
    import resource
    import time
    ru0, wall0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
    prm = header_params(header_path)
    vdd = prm["vdd"]
    hp, npath = os.path.abspath(header_path), os.path.abspath(netlist_path)
    lines = subckt_text(netlist_path, "rx_pcpd")
    main_dir = os.path.join(run_dir, "main")
    mc_dir = os.path.join(run_dir, "mc")
    os.makedirs(main_dir, exist_ok=True)
    os.makedirs(mc_dir, exist_ok=True)
    t_path, cks_ps = measure_path(hp, npath, corner, prm, main_dir)

    def run_main():
        # the sweeps are placed about DELTA_CENTRE_PS; where the null lies so far off that the
        # gain fit finds too few points about it (with doubled wire loads at ss the null moves
        # about 15 ps later), the main deck runs once more with every sweep moved towards the
        # null found by the first pass (its dv zero crossings), by at most MAX_RECENTRE_PS (an
        # edge much later than the sweep's end makes a runt bit at the slicer)
        centre = DELTA_CENTRE_PS
        for attempt in (0, 1):
            groups = plan_main(corner, centre)
            if not votes:
                groups = lean_groups(groups)
            deck, saves, _ = main_deck(hp, npath, corner, prm, groups, t_path)
            cpu = _run(deck, "main.cir", main_dir)
            m = analyse_main(spice.read_wrdata(os.path.join(main_dir, "main.txt"), saves),
                             groups, vdd)
            m["sweep_centre_ps"] = centre
            with open(os.path.join(main_dir, "main_cycles.json"), "w") as f:
                json.dump(m, f, indent=1)
            try:
                return reduce_main(m, falls=votes), cpu
            except PcpdError:
                g1 = [r for r in m["groups"]["g1"] if not r["warm"]]
                nr = rough_null([r for r in g1 if r["rising"]])
                nf = rough_null([r for r in g1 if not r["rising"]])
                if attempt or nr is None or nf is None:
                    raise
                shift = float(np.clip(0.5 * (nr + nf) - centre, -MAX_RECENTRE_PS,
                                      MAX_RECENTRE_PS))
                centre += shift

    def mc_rows(copies, reads, name):
        # the deck ends after the pilot's sampler clock fall; where a copy's fall comes later than
        # that allows, it runs again to the end of analyse_timing_mc's search (name_all.cir)
        for ck in (cks_ps, None):
            deck, saves, pts, draws = timing_mc_deck(hp, corner, prm, lines, ck, copies, reads,
                                                     name)
            _run(deck, f"{name}.cir" if ck is not None else f"{name}_all.cir", mc_dir)
            try:
                return analyse_timing_mc(spice.read_wrdata(os.path.join(mc_dir, f"{name}.txt"),
                                                           saves), pts, vdd, copies), draws
            except PcpdError:
                if ck is None:
                    raise

    def run_mc():
        cpu = 0.0
        if votes:
            rows, draws = mc_rows(None, None, "mc")
        else:
            # without the vote deck (the falling edges' offsets, offset_sigma_fall/_cm/_diff_ps,
            # are the bench's alone): every copy's rising edge, then the nominal copy alone
            # through its falling edge for the sampler searches' common mode (the falling point's)
            rows, draws = mc_rows(None, 1, "mc")
            rows[0]["vcm"] = mc_rows([0], None, "mc0")[0][0]["vcm"]
        brackets = [(-120.0, 120.0)] * (N_MC + 1)
        searches = []
        for it in range(2):
            if it:
                brackets = widen(brackets)
            new = None
            for window, name in ((SA_WINDOWS[it], f"sa{it}.cir"), (None, f"sa{it}_all.cir")):
                deck, saves, t0 = sampler_deck(hp, corner, prm, lines, draws, brackets,
                                               rows[0]["vcm"], window)
                cpu += _run(deck, name, mc_dir)
                new = analyse_sampler(spice.read_wrdata(os.path.join(mc_dir, "sa.txt"), saves),
                                      brackets, vdd, t0, window)
                if new is not None:
                    break
            searches.append({"window": window, "brackets": new})
            brackets = new
        with open(os.path.join(mc_dir, "sa_brackets.json"), "w") as f:
            json.dump(searches, f, indent=1)
        return rows, brackets, cpu

    def run_votes():
        vdir = os.path.join(run_dir, "votes")
        os.makedirs(vdir, exist_ok=True)
        groups = plan_votes(corner)
        deck, saves, _ = main_deck(hp, npath, corner, prm, groups, t_path, "votes")
        _run(deck, "votes.cir", vdir)
        vm = analyse_main(spice.read_wrdata(os.path.join(vdir, "votes.txt"), saves), groups, vdd)
        with open(os.path.join(vdir, "votes_cycles.json"), "w") as f:
            json.dump(vm, f, indent=1)
        # the band deck: d0's band 1 ps apart, in a deck of its own (the vote deck unchanged)
        bgroups = plan_band(corner)
        deck, saves, _ = main_deck(hp, npath, corner, prm, bgroups, t_path, "band")
        _run(deck, "band.cir", vdir)
        bm = analyse_main(spice.read_wrdata(os.path.join(vdir, "band.txt"), saves), bgroups, vdd)
        with open(os.path.join(vdir, "band_cycles.json"), "w") as f:
            json.dump(bm, f, indent=1)
        vm["groups"].update(bm["groups"])
        return vm

    if jobs >= 2:
        # the main deck, the mismatch decks and the vote deck side by side (catrak.spice.run
        # holds the process to its ngspice slots)
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=3) as ex:
            fv = ex.submit(run_votes) if votes else None
            fm, fc = ex.submit(run_main), ex.submit(run_mc)
            fig, cpu1 = fm.result()
            rows, brackets, cpu2 = fc.result()
            vm = fv.result() if fv is not None else None
    else:
        fig, cpu1 = run_main()
        rows, brackets, cpu2 = run_mc()
        vm = run_votes() if votes else None
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    del cpu1, cpu2
    tmc = mc_nulls(rows, fig["gain_rise"], fig["gain_fall"])
    vos = np.array([0.5 * (a + b) for a, b in brackets])
    vs = float(vos[0])

    null_r = flip_null(fig["null_dv_rise"], fig["gain_rise"], vs)
    null_f = flip_null(fig["null_dv_fall"], fig["gain_fall"], vs)
    dr, df = [], []
    for k in range(1, N_MC + 1):
        x, x0 = tmc[k], tmc[0]
        dr.append(x["null_r"] - x0["null_r"] + (vos[k] - vs) / fig["gain_rise"])
        if votes:
            df.append(x["null_f"] - x0["null_f"] + (vos[k] - vs) / fig["gain_fall"])
    dr, df = np.array(dr), np.array(df)
    res = {
        "gain_mv_per_ps": fig["gain"],
        "null_ps": null_r,
        "cal_ps": fig["cal_rise"],
        "offset_sigma_ps": rms(dr),
        "null_fall_ps": null_f,
        "cal_fall_ps": {str(c): v for c, v in fig["cal_fall"].items()},
        "gain_rise_mv_per_ps": fig["gain_rise"],
        "gain_fall_mv_per_ps": fig["gain_fall"],
        "window_ps": fig["window_ps"],
        "dqs_i_high_ps": fig["dqs_i_high_ps"],
        "even_rise_ps": fig["even_rise_ps"], "even_fall_ps": fig["even_fall_ps"],
        "odd_rise_ps": fig["odd_rise_ps"], "odd_fall_ps": fig["odd_fall_ps"],
        "slicer_rise_ps": fig["slicer_rise_ps"], "slicer_fall_ps": fig["slicer_fall_ps"],
        "sampler_offset_mv": vs,
        "sampler_offset_sigma_mv": rms(vos[1:] - vs),
        "offset_sigma_fall_ps": rms(df) if votes else None,
        "offset_sigma_cm_ps": rms(0.5 * (dr + df)) if votes else None,
        "offset_sigma_diff_ps": rms(0.5 * (dr - df)) if votes else None,
        "mismatch_samples": N_MC,
        "cks_after_dqs_i_ps": fig["cks_after_dqs_i_ps"],
        "decide_ps": fig["decide_ps"], "compare_ps": fig["compare_ps"],
        "reset_ps": fig["reset_ps"], "reset_to_window_ps": fig["reset_to_window_ps"],
        "reset_peak_v": fig["reset_peak_v"], "reset_runts": fig["reset_runts"],
        "g1_decisions": fig["g1_decisions"],
        "up_change_ui": fig["up_change_ui"],
        "energy_fj_per_cycle": fig["energy_fj_per_cycle"],
        "decision_cm_v": fig["vcm_v"],
    }
    if vm is not None:
        # from up, windows whose edge follows another one UI earlier (groups v0, v8, v15)
        fv = vote_figures(fig, vm)
        res.update({
            "vote_null_ps": {str(c): v for c, v in fv["null"].items()},
            "vote_misses_by_code": {str(c): v for c, v in fv["misses"].items()},
            "vote_misses": fv["misses_total"],
            "vote_cal_ps": {str(c): v for c, v in fv["cal_up"].items()},
            "vote_cal_err_ps": fv["cal_err_ps"],
            "d0_missed": fv["d0_missed"], "d0_took": fv["d0_took"],
            "d0_checked": fv["d0_checked"]})
        # d0's band per pattern (0101: rising windows, 1010: falling), ps after the even
        # sampler's instant
        for key, b in fv["d0_band"].items():
            res.update({f"d0_wrong_{key}": b["n"], f"d0_wrong_first_{key}_ps": b["first"],
                        f"d0_wrong_last_{key}_ps": b["last"],
                        f"d0_right_after_{key}_ps": b["right_after"],
                        f"d0_read_step_{key}_ps": b["step"],
                        f"d0_wrong_vote_misses_{key}": b["vote_misses"]})
        n8 = fv["null"][8]
        # code 8's vote nulls against the capacitor-difference nulls (null_ps, null_fall_ps)
        res["vote_minus_dv_null_rise_ps"] = None if n8[0] is None else n8[0] - null_r
        res["vote_minus_dv_null_fall_ps"] = None if n8[1] is None else n8[1] - null_f
    res["capture_ps"] = capture_range(res)
    res["cpu_s"] = cpu
    res["wall_s"] = time.time() - wall0
    res["source"] = f"transistors: catrak.pcpd, corner {corner}"
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=None)
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice runs at once (default: catrak.spice.default_jobs(), the cores)")
    args = ap.parse_args(argv)
    spice.behind_flow()
    args.jobs = spice.limit_jobs(args.jobs)
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.path.join(os.environ["SIGNOFF_DIR"], "pcpd")
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    else:
        htext, _, _ = spice.header_text(args.corner)     # a bad corner leaves no folder
        run_dir = os.path.abspath(args.out or os.path.join(spice.ROOT, "build", "pcpd",
                                                           args.corner))
        os.makedirs(run_dir, exist_ok=True)
        header_path = os.path.join(run_dir, "header.spice")
        with open(header_path, "w") as f:
            f.write(htext)
        netlist_path = os.path.join(run_dir, "cells.spice")
        with open(netlist_path, "w") as f:
            f.write(spice.cells_text())
    res = characterise(run_dir, header_path, netlist_path, args.corner, args.jobs, votes=True)
    with open(os.path.join(run_dir, "pcpd.json"), "w") as f:
        json.dump(res, f, indent=1)
    for line in figure_lines(res):
        print(line)
    for line in spice.cost_lines(run_dir):
        print(line)
    missing = [k for k in ("vote_cal_err_ps", "vote_minus_dv_null_rise_ps",
                           "vote_minus_dv_null_fall_ps") if res.get(k) is None]
    if missing:
        print(f"pcpd: {missing} not measured: a vote sweep had votes of one sense",
              file=sys.stderr)
    return 0


def figure_lines(res):
    """The characterisation's figures as `name = number` lines: every number of res (None is left
    out), lists and per-code pairs under indexed names (cal_ps_c3, vote_null_rise_c0_ps, ...),
    [lo, hi] pairs as _lo and _hi."""
    out = []
    for k, v in res.items():
        if isinstance(v, bool) or v is None:
            continue
        if isinstance(v, int):
            out.append(f"{k} = {v:d}")
        elif isinstance(v, float):
            out.append(f"{k} = {v:.4f}")
        elif k in ("capture_ps", "decide_ps", "compare_ps", "reset_ps", "reset_to_window_ps",
                   "reset_peak_v", "up_change_ui") and isinstance(v, (list, tuple)) and len(v) == 2:
            base = k[:-3] if k.endswith("_ps") else k
            unit = "_ps" if k.endswith("_ps") else ""
            out += [f"{base}_lo{unit} = {float(v[0]):.4f}", f"{base}_hi{unit} = {float(v[1]):.4f}"]
        elif k == "cal_ps":
            out += [f"cal_c{c}_ps = {float(x):.4f}" for c, x in enumerate(v)]
        elif k in ("cal_fall_ps", "vote_cal_ps", "vote_null_ps", "vote_misses_by_code") and \
                isinstance(v, dict):
            for c, x in v.items():
                if k == "cal_fall_ps":
                    out.append(f"cal_fall_c{c}_ps = {float(x):.4f}")
                    continue
                name = k.replace("_ps", "")
                for pol, y in zip(("rise", "fall"), x):
                    if y is not None:
                        unit = "" if k == "vote_misses_by_code" else "_ps"
                        out.append(f"{name}_{pol}_c{c}{unit} = "
                                   + (f"{y:d}" if isinstance(y, int) else f"{float(y):.4f}"))
    return out


# ---------------------------------------------------------------- the strobe buffer's added jitter

BUF_T0_PS = 300.0
BUF_CYCLES = 30
BUF_BLOCK = 4


def buffer_stimulus(vdd, rscale, m=0.1, dt_ps=2.0, edge=20.0):
    """The three pad sources of bench/tb_dqs_buf.sp (6 GHz 1010): amplitude steps of +-m of the
    nominal half swing about the mid level (Vpa), edge steps of +-dt_ps (Vpt), plain (Vpn), each
    toggling every BUF_BLOCK cycles. The source is scaled so the pad's levels are exact behind
    50 ohm into 50 ohm x rscale. Returns (text, blocks) with blocks[i] = +1 or -1 per cycle."""
    k = (50.0 + 50.0 * rscale) / (50.0 * rscale)
    mid = 0.5 * PAD_HIGH * vdd
    half = 0.5 * PAD_HIGH * vdd
    blocks = [1 if (c // BUF_BLOCK) % 2 == 0 else -1 for c in range(BUF_CYCLES)]
    srcs = {}
    for name, kind in (("Vpa sa", "a"), ("Vpt st", "t"), ("Vpn sn", "n")):
        p = Pwl(k * (mid - half))
        for c in range(BUF_CYCLES):
            b = blocks[c]
            amp = half * (1 + m * b) if kind == "a" else half
            sh = dt_ps * b if kind == "t" else 0.0
            t_r = BUF_T0_PS + c * TP_PS + sh
            p.step(t_r, k * (mid + amp), edge)
            p.step(t_r + UI_PS, k * (mid - amp), edge)
        nm, node = name.split()
        srcs[kind] = p.text(nm, node)
    return "".join(srcs[x] for x in "atn"), blocks


def pair_delays(t_in, t_out, max_ps=80.0):
    """For each input crossing, the first output crossing after it within max_ps: (t_in, delay)."""
    t_out = np.asarray(t_out)
    res = []
    for x in t_in:
        sel = t_out[(t_out > x) & (t_out < x + max_ps)]
        if sel.size:
            res.append((float(x), float(sel[0] - x)))
    if not res:
        raise PcpdError("buffer delays: no output crossing follows an input crossing")
    return np.array(res)


def block_of(times, blocks):
    """The stimulus block (+1/-1) of each edge time (the cycle it falls in)."""
    c = np.floor((np.asarray(times) - BUF_T0_PS + UI_PS / 2) / TP_PS).astype(int)
    ok = (c >= 1) & (c < len(blocks))
    return c, np.where(ok, np.array(blocks)[np.clip(c, 0, len(blocks) - 1)], 0)


def step_response(times, values, blocks):
    """Mean of values in the +1 blocks minus the -1 blocks (the first cycle of each block is left
    out: it carries the step's transient)."""
    c, b = block_of(times, blocks)
    first = (c % BUF_BLOCK) == 0
    plus = np.asarray(values)[(b > 0) & ~first]
    minus = np.asarray(values)[(b < 0) & ~first]
    if plus.size < 2 or minus.size < 2:
        raise PcpdError("step response: too few edges in a block")
    return float(plus.mean() - minus.mean())


def buffer_jitter(run_dir, header_path, netlist_path, corner, m=0.1, dt_ps=2.0):
    """dqs_buf's jitter gains at a corner: ps of output per ps of input edge (timing steps) and ps
    of output delay per mV of rx_amp output amplitude (amplitude steps), both polarities, plus the
    delay, duty and supply current of the plain strobe. Input edges are read at outp - outn = 0."""
    os.makedirs(run_dir, exist_ok=True)
    prm = header_params(header_path)
    vdd = prm["vdd"]
    stim, blocks = buffer_stimulus(vdd, prm.get("rscale", 1.0), m, dt_ps)
    with open(os.path.join(run_dir, "stim.sp"), "w") as f:
        f.write(stim)
    for src, dst in ((header_path, "header.spice"), (netlist_path, "cells.spice")):
        if os.path.abspath(src) != os.path.abspath(os.path.join(run_dir, dst)):
            with open(src) as fi, open(os.path.join(run_dir, dst), "w") as fo:
                fo.write(fi.read())
    deck = os.path.join(spice.ROOT, "bench", "tb_dqs_buf.sp")
    with open(deck) as f:
        text = f.read()
    with open(os.path.join(run_dir, "tb_dqs_buf.sp"), "w") as f:
        f.write(text)
    _, cpu = spice.run(os.path.join(run_dir, "tb_dqs_buf.sp"), run_dir, timeout_s=1800)
    names = ["v(pada)", "v(padt)", "v(padn)", "v(vref)", "v(opa)", "v(ona)", "v(opt)", "v(ont)",
             "v(opn)", "v(onn)", "v(cka)", "v(ckt)", "v(ckn)", "i(vbuf)"]
    d = spice.read_wrdata(os.path.join(run_dir, "buf.txt"), names)
    return buffer_figures(d, blocks, vdd, cpu)


def buffer_figures(d, blocks, vdd, cpu=float("nan")):
    t = d["time"] * 1e12
    out = {"cpu_s": cpu}
    t_from = BUF_T0_PS + TP_PS * 0.5
    for key in "atn":
        vin = d[f"v(op{key})"] - d[f"v(on{key})"]
        vpad = d[f"v(pad{key})"] - d["v(vref)"]
        ck = d[f"v(ck{key})"]
        for rising, pk in ((True, "rise"), (False, "fall")):
            xi = crossings(t, vin, 0.0, rising)
            xi = xi[xi > t_from]
            xo = crossings(t, ck, vdd / 2, rising)
            xp = crossings(t, vpad, 0.0, rising)
            xp = xp[xp > t_from - 60]
            dl = pair_delays(xi, xo)
            out[f"{key}_{pk}_delay_ps"] = dl[:, 1]
            out[f"{key}_{pk}_tin_ps"] = dl[:, 0]
            out[f"{key}_{pk}_tout_ps"] = dl[:, 0] + dl[:, 1]
            ap = pair_delays(xp, xi)
            out[f"{key}_{pk}_amp_delay_ps"] = ap[:, 1]
            out[f"{key}_{pk}_pad_ps"] = ap[:, 0]
        # amplitude at the buffer's input in each half cycle: the extreme of outp - outn
        amps = []
        for c in range(1, BUF_CYCLES):
            t1 = BUF_T0_PS + c * TP_PS
            sel_h = (t > t1 + 20) & (t < t1 + UI_PS + 10)
            sel_l = (t > t1 + UI_PS + 20) & (t < t1 + TP_PS + 10)
            amps.append((t1, float(vin[sel_h].max()), float(-vin[sel_l].min())))
        out[f"{key}_amps"] = np.array(amps)
    a = out["a_amps"]
    amp_step_mv = 1e3 * step_response(a[:, 0] + 1.0, 0.5 * (a[:, 1] + a[:, 2]), blocks)
    res = {"amp_step_mv": amp_step_mv}
    for pk in ("rise", "fall"):
        res[f"ps_per_mv_{pk}"] = step_response(out[f"a_{pk}_tin_ps"], out[f"a_{pk}_delay_ps"],
                                               blocks) / amp_step_mv
        res[f"rx_amp_ps_per_mv_{pk}"] = step_response(out[f"a_{pk}_pad_ps"],
                                                      out[f"a_{pk}_amp_delay_ps"],
                                                      blocks) / amp_step_mv
        # timing steps: the output's step over the input's step (edge times mod the period)
        ti = (out[f"t_{pk}_tin_ps"] - BUF_T0_PS) % TP_PS
        to = (out[f"t_{pk}_tout_ps"] - BUF_T0_PS) % TP_PS
        din = step_response(out[f"t_{pk}_tin_ps"], ti, blocks)
        dout = step_response(out[f"t_{pk}_tin_ps"], to, blocks)
        res[f"ps_per_ps_{pk}"] = dout / din
        res[f"tin_step_ps_{pk}"] = din
        dn = out[f"n_{pk}_delay_ps"]
        res[f"delay_{pk}_ps"] = float(np.mean(dn[2:]))
        res[f"delay_pp_{pk}_ps"] = float(np.ptp(dn[2:]))
    r = out["n_rise_tout_ps"]
    f = out["n_fall_tout_ps"]
    hi = [float(f[f > x][0] - x) for x in r[1:-1] if np.any(f > x)]
    res["duty_pct"] = 100.0 * float(np.mean(hi)) / TP_PS
    sel = t > t_from
    res["supply_ua"] = float(-np.mean(d["i(vbuf)"][sel]) * 1e6 / 3.0)
    res["cpu_s"] = cpu
    return res


def buffer_main(argv=None):
    ap = argparse.ArgumentParser(description="dqs_buf's jitter gains at a corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=None)
    ap.add_argument("--cells", default=None, help="a netlist with rx_amp and dqs_buf")
    args = ap.parse_args(argv)
    htext, _, _ = spice.header_text(args.corner)     # a bad corner leaves no folder
    run_dir = os.path.abspath(args.out or os.path.join(spice.ROOT, "build", "dqs_buf", args.corner))
    os.makedirs(run_dir, exist_ok=True)
    hp = os.path.join(run_dir, "header.spice")
    with open(hp, "w") as f:
        f.write(htext)
    npath = args.cells
    if npath is None:
        npath = os.path.join(run_dir, "cells.spice")
        with open(npath, "w") as f:
            for b in ("rx_amp", "dqs_buf"):
                f.write(open(os.path.join(spice.ROOT, "cells", b + ".sp")).read() + "\n")
    res = buffer_jitter(run_dir, hp, npath, args.corner)
    for k, v in res.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["buffer"]:
            sys.exit(buffer_main(sys.argv[2:]))
        sys.exit(main())
    except (spice.SpiceError, PcpdError) as err:
        print(f"pcpd: {err}", file=sys.stderr)
        sys.exit(2)
