"""The eye at the sampler input (outp - outn), from the fit's pulses.

Peak distortion: at a read instant tau after a bit's launch (ps) the worst 1 and the worst 0 are

    worst1(tau) = W1(tau) + sum_j sum_k min(0, x_jk) - droop
    worst0(tau) = W0(tau) + sum_j sum_k max(0, x_jk)

(W1, W0: the victim's worst patterns from model.receiver, the lower worst 1 and the higher worst 0
of a victim of either kind where the serialiser's edges are taken (the lane's edges, below); in
the linear form
low + p(tau) + sum_{k!=0} min(0, p_k) and low + sum_{k!=0} max(0, p_k) with p_k = p(tau + k UI);
x_jk: neighbour j's cursors at the amplifier's output, every neighbour bit
free, i.e. the crosstalk at its worst pattern against the victim's worst pattern, and at the
worst delay delta of the neighbours' launch grid against the victim's; droop: the
shared supply's worst droop as a share of the swing, see model.supply). The opening is
h(tau) = worst1 - worst0. As in the lane's measurement (catrak.eye): height = the largest h over
tau; width = the contiguous run of tau around it with h > 0, in UI; centre = the middle of that
run (a delay from the bit's launch at dout, ps).

The lane's edges (pd_eye; eye_details with lane_edges=True), two terms the fit's pulses leave out:
  - the serialiser's edges: the pulses are of bits exactly one UI long (the front deck launches
    them from a bench source), but the lane's tx_ser8 launches on both edges of clk6g, so its
    bits alternate between UI + 2 dcd and UI - 2 dcd at dout,

        dcd = (t_high + d_f - d_r - UI) / 2        (model.receiver.serialiser_dcd_ps; fit tx)

    and the lane reads both kinds on one uniform grid: against it a kind-0 bit's edges sit dcd
    outside, a kind-1 bit's dcd inside. Where the fit has the ser deck's figures
    (tx.dout_edge_ps: PRBS7 words into tx_ser8), each dout edge sits at e[kind][polarity]
    against the grid (model.receiver.serialiser_edges_ps) within a spread S_ser (the largest
    peak to peak of one kind and polarity, from the data's history); else e = -dcd / +dcd and
    S_ser = 0. The eye takes the victim of both kinds (model.receiver): the width closes by about
    the spread of e (more where ISI makes the short bit's pulse lower) and the short bit's
    worst 1 is lower;
  - the shared supply's droop moving the DQ edges: the drivers of every bit sit on pdn_tx, whose
    droop at an edge lies between none and its worst, so each edge comes up to

        J_droop = |s_drv| x droop_worst            (s_drv: fit timing.drv_ps_per_mv)

    late (s_drv: tx_drv's delay per mV of its supply, from the pad pulse's middle at vdd and at
    vdd - 35 mV; droop_worst: model.supply).
Both spreads move the edges within a window J = S_ser + J_droop wide: the opening takes each
curve's worst over it, worst1_J(tau) = min of worst1 over [tau - J/2, tau + J/2], worst0_J(tau)
the max (window_worst), so the width closes by J.
Either term is 0 where the fit lacks its figures (the source says so).

The PRBS7 pattern eye is the same reading of a waveform made by superposition of the pulses for
given bit streams (victim PRBS7 and the neighbours' own PRBS7 seeds, aligned on the UI grid), the
way the lane's transistor run makes its eye over a finite number of bits.
"""
import numpy as np

from model.prbs import prbs7

from . import supply
from .fit import ensure
from .pulse import Pulses
from .receiver import serialiser_edges_ps

STEP_PS = 0.25


def read_eye(tau, h):
    """Height (max h), width (UI units of tau's spacing) and centre of the run h > 0 around it.

    tau: increasing, uniformly spaced (ps); h: opening (mV). Returns dict(height_mv, lo_ps,
    hi_ps, centre_ps, best_ps); lo/hi are the run's ends (None when closed)."""
    tau = np.asarray(tau, float)
    h = np.asarray(h, float)
    best = int(np.argmax(h))
    if h[best] <= 0:
        return {"height_mv": float(h[best]), "lo_ps": None, "hi_ps": None,
                "centre_ps": float(tau[best]), "best_ps": float(tau[best]), "width_ps": 0.0}
    lo = best
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    hi = best
    while hi < tau.size - 1 and h[hi + 1] > 0:
        hi += 1
    # ends to sub-grid precision by linear interpolation of h to zero
    lo_t = tau[lo] if lo == 0 else tau[lo] - h[lo] / (h[lo] - h[lo - 1]) * (tau[lo] - tau[lo - 1])
    hi_t = tau[hi] if hi == tau.size - 1 else \
        tau[hi] + h[hi] / (h[hi] - h[hi + 1]) * (tau[hi + 1] - tau[hi])
    return {"height_mv": float(h[best]), "lo_ps": float(lo_t), "hi_ps": float(hi_t),
            "centre_ps": float(0.5 * (lo_t + hi_t)), "best_ps": float(tau[best]),
            "width_ps": float(hi_t - lo_t)}


def window_worst(w1, w0, width_ps, step_ps):
    """worst1 and worst0 on a uniform grid of step_ps, each at its worst over a window width_ps
    wide around every instant (min of w1, max of w0): the curves of an eye whose edges move
    anywhere within width_ps. width_ps 0 returns them as they are."""
    if width_ps < 0 or not np.isfinite(width_ps):
        raise ValueError(f"edge jitter {width_ps} ps must be finite and not negative")
    n = int(round(0.5 * width_ps / step_ps))
    if n == 0:
        return w1, w0
    from scipy.ndimage import maximum_filter1d, minimum_filter1d
    return (minimum_filter1d(w1, 2 * n + 1, mode="nearest"),
            maximum_filter1d(w0, 2 * n + 1, mode="nearest"))


def peak_distortion(pulses, droop_mv=0.0, xtalk=True, step_ps=STEP_PS, victim=None,
                    jitter_ps=0.0):
    """Peak-distortion opening over every read instant in the pulse's span.

    droop_mv: the deterministic cut of a 1's level (mV); jitter_ps: the edges' spread (J, see
    window_worst). Returns dict(tau, h, worst1, worst0,
    main_mv, isi_mv, xtalk_mv): main the settled swing (long 1 - long 0) of the receiver model,
    isi what the victim's worst patterns take off it, xtalk the summed |neighbour cursors|."""
    tau = np.arange(0.0, pulses.t_end, step_ps)
    if victim is None:
        w1, w0 = pulses.rx.worst(tau)
        swing = pulses.rx.swing()
    else:                                   # the victim's part of an earlier call (same tau)
        w1, w0, swing = victim
    v1, v0 = w1.copy(), w0.copy()
    main = np.full(tau.size, swing)
    isi = swing - (w1 - w0)
    xt = np.zeros_like(tau)
    if xtalk:
        for cx, _ in pulses.xtalk_cursors(tau):
            w1 = w1 + np.minimum(cx, 0).sum(1)
            w0 = w0 + np.maximum(cx, 0).sum(1)
            xt = xt + np.abs(cx).sum(1)
    w1 = w1 - droop_mv
    w1, w0 = window_worst(w1, w0, jitter_ps, step_ps)
    return {"tau": tau, "h": w1 - w0, "worst1": w1, "worst0": w0, "isi_mv": isi, "xtalk_mv": xt,
            "main_mv": main, "victim_w1": v1, "victim_w0": v0}


def droop_cut_mv(fit):
    """The worst supply droop's cut of a 1 at the sampler input, mV, and its source."""
    f = ensure(fit)
    d = supply.droop_worst_mv(f["corner"])
    cut = d / (f["vdd"] * 1e3) * (f["pulse"]["high_mv"] - f["pulse"]["low_mv"])
    return cut, f"worst droop {d} mV of VDD {f['vdd']} V on high - low: {supply.SOURCE}"


def droop_jitter_ps(fit):
    """J = |s_drv| x droop_worst (ps): how far the shared supply's droop moves a DQ edge, and
    its source; (0.0, reason) where the fit has no timing.drv_ps_per_mv."""
    f = ensure(fit)
    s = f["timing"].get("drv_ps_per_mv")
    if s is None:
        return 0.0, "not in the fit (timing.drv_ps_per_mv): the droop's edge movement left out"
    d = supply.droop_worst_mv(f["corner"])
    return abs(s) * d, (f"fit: timing.drv_ps_per_mv ({s:.4f} ps/mV) times the worst droop {d} mV: "
                        f"{supply.SOURCE}")


XT_STEP_PS = 2.0


def eye_details(fit, xtalk=True, droop=True, xt_shift_ps=None, lane_edges=False,
                droop_edges=True):
    """Peak-distortion eye of bit 0 (no mismatch, neighbours switching) with its terms.

    The neighbours' bits sit on their own launch grid, shifted by an unknown delta against the
    victim's (0 <= delta < UI; a whole UI is the same because their bits are free). Unless
    xt_shift_ps fixes it, every delta on a XT_STEP_PS grid is tried: the height is the smallest
    over delta, the width the smallest over delta (each at its own worst alignment), and the
    centre and every other term are those at the height's worst delta (xt_shift_ps in the
    result). lane_edges: the lane's edges (the module's docstring: the serialiser's even/odd
    distortion and the droop's edge movement; dcd_ps, jitter_ps and their sources in the result);
    droop_edges=False leaves the droop's edge movement out of them (the serialiser's edges and
    their spread alone: model.ber and model.budget, whose dj_supply term, the whole DQ path's
    fit timing.dq_ps_per_mv times the worst droop, already holds tx_drv's part of it).
    The default is the uniform grid of the fit's pulses: the eye that model.slice reads its
    centre and crosstalk alignment from (each sampler takes one kind of bit, whose own eye centre
    the even/odd distortion leaves where the uniform one is; the detector's edge takes the
    distortion in model.slice), and model.budget's voltage rows and its isi_xtalk_ps row.
    pd_eye, the bound on the lane's eye, takes the lane's edges (lane_edges=True), and so do
    model.ber's bathtub and model.budget's ser_edges_ps row (lane_edges=True, droop_edges=False)."""
    f = ensure(fit)
    key = (_fit_key(f), xtalk, droop, xt_shift_ps, lane_edges, droop_edges)
    if key not in _EYE_CACHE:
        if len(_EYE_CACHE) > 16:
            _EYE_CACHE.clear()
        _EYE_CACHE[key] = _eye_details(f, xtalk, droop, xt_shift_ps, lane_edges, droop_edges)
    return dict(_EYE_CACHE[key])


_EYE_CACHE = {}


def _fit_key(f):
    """A key of everything in the fit that the eye depends on."""
    p, a = f["pulse"], f["amp"]
    parts = [f["corner"], f["vdd"], f["ui_ps"], p["dt_ps"], p["low_mv"], p["high_mv"],
             tuple(p["victim_mv"]), tuple(tuple(x) for x in p["xtalk_mv"]),
             tuple(p["pad_mv"] or ()), p.get("pad_low_mv"),
             tuple(a["transfer"]["out_mv"]) if a.get("transfer") else None, a.get("vref_mv"),
             tuple(sorted((k, tuple(sorted(v.items())) if isinstance(v, dict) else v)
                          for k, v in f["tx"].items() if v is not None)),
             f["timing"].get("drv_ps_per_mv")]
    return hash(tuple(parts))


def _eye_details(f, xtalk, droop, xt_shift_ps, lane_edges, droop_edges=True):
    cut = droop_cut_mv(f)[0] if droop else 0.0
    if lane_edges:
        edge, s_ser, edge_src = serialiser_edges_ps(f)
    else:
        edge, s_ser, edge_src = ((0.0, 0.0), (0.0, 0.0)), 0.0, "not taken (uniform grid)"
    dcd_ps = 0.25 * (sum(edge[1]) - sum(edge[0]))
    if lane_edges and droop and not droop_edges:
        jit, jit_src = 0.0, "not taken here (held by the DQ path's supply term, dj_supply)"
    else:
        jit, jit_src = droop_jitter_ps(f) if (lane_edges and droop) else (0.0, "not taken")
    jit_all = jit + s_ser
    shifts = [0.0] if not xtalk else (
        np.arange(0.0, f["ui_ps"], XT_STEP_PS) if xt_shift_ps is None else [float(xt_shift_ps)])
    best = None
    w_min = None
    vict = None
    for d in shifts:
        pd = peak_distortion(Pulses(f, xt_shift_ps=d, edge_ps=edge), cut, xtalk=xtalk,
                             victim=vict, jitter_ps=jit_all)
        vict = (pd["victim_w1"], pd["victim_w0"], pd["main_mv"][0])
        e = read_eye(pd["tau"], pd["h"])
        if best is None or e["height_mv"] < best[1]["height_mv"]:
            best = (d, e, pd)
        if w_min is None or e["width_ps"] < w_min[1]:
            w_min = (d, e["width_ps"])
    d, e, pd = best
    i = int(np.argmin(np.abs(pd["tau"] - e["centre_ps"])))
    e.update(width_at_height_worst_ui=e["width_ps"] / f["ui_ps"])
    e.update(width_ps=w_min[1], width_ui=w_min[1] / f["ui_ps"], xt_shift_ps=float(d),
             mode=Pulses(f).mode,
             xt_shift_width_ps=float(w_min[0]), droop_mv=cut, dcd_ps=float(dcd_ps),
             edge_ps=[[float(x) for x in r] for r in edge], edge_source=edge_src,
             ser_spread_ps=float(s_ser), droop_jitter_ps=float(jit), jitter_ps=float(jit_all),
             jitter_source=jit_src,
             main_at_centre_mv=float(pd["main_mv"][i]), isi_at_centre_mv=float(pd["isi_mv"][i]),
             xtalk_at_centre_mv=float(pd["xtalk_mv"][i]), height_at_centre_mv=float(pd["h"][i]),
             worst1_at_centre_mv=float(pd["worst1"][i]), worst0_at_centre_mv=float(pd["worst0"][i]),
             curve=pd)
    return e


def pd_eye(fit):
    """The model's eye for the lane's agreement rows: the peak-distortion eye at the sampler
    input of bit 0 (no mismatch) with both coupled neighbours switching, the shared supply's
    worst droop, and the lane's edges (the serialiser's even/odd distortion, both kinds of bit
    read on one uniform grid as the lane's eye reads them, and the droop's edge movement; see the
    module's docstring). Returns dict(height_mv, width_ui, centre_ps); centre_ps is the delay from the
    bit's launch at dout (fit.pulse's t = 0) to the eye centre."""
    e = eye_details(fit, lane_edges=True)
    return {"height_mv": e["height_mv"], "width_ui": e["width_ui"], "centre_ps": e["centre_ps"]}


def victim_eye(fit, step_ps=STEP_PS):
    """The eye of the victim alone over one period of PRBS7 (periodic: every bit with its true
    neighbours), no crosstalk, no droop: the eye whose centre fit.timing.eye_minus_cki_ps is
    measured against (catrak.characterise superposes the same victim pulse with PRBS7).
    Returns dict(height_mv, width_ui, centre_ps)."""
    f = ensure(fit)
    p = Pulses(f)
    tau = np.arange(0.0, p.t_end, step_ps)
    lv, b = p.prbs_levels(tau)
    s = b.astype(bool)
    e = read_eye(tau, lv[:, s].min(1) - lv[:, ~s].max(1))
    return {"height_mv": e["height_mv"], "width_ui": e["width_ps"] / f["ui_ps"],
            "centre_ps": e["centre_ps"]}


LANE_DQ_SEED = 0x7F
LANE_NB_SEEDS = (0x11, 0x22)   # the lane's two coupled neighbours (bench drivers 1 and 2)


def pattern_eye(fit, n_bits=284, dq_seed=LANE_DQ_SEED, nb_seeds=LANE_NB_SEEDS, nb_shift=0,
                xt_shift_ps=0.0, step_ps=STEP_PS, dcd=True):
    """The eye of a finite PRBS7 run built by superposition: the victim from dq_seed and each
    coupled neighbour from its own seed, every neighbour bit launched on the victim's UI grid
    (shifted by nb_shift bits and by xt_shift_ps). Read like the lane's eye over n_bits bits. No supply droop (the
    run's own droop is not modelled bit by bit). dcd: the victim's bits take the serialiser's
    edges (serialiser_edges_ps, the first bit of kind 0, no spread; False: uniform). Returns
    dict(height_mv, width_ui, centre_ps)."""
    f = ensure(fit)
    p = Pulses(f, xt_shift_ps=xt_shift_ps, edge_ps=serialiser_edges_ps(f)[0] if dcd else None)
    k = p.k_max
    nb = n_bits + 2 * k
    b = prbs7(nb, dq_seed).astype(float)
    tau = np.arange(0.0, p.t_end, step_ps)
    ks = np.arange(-k, k + 1)
    n = np.arange(k, k + n_bits)
    idx = n[None, :] - ks[:, None]                      # [m, n] -> bit launched k_m before n
    v = p.rx.levels(b.astype(np.uint8), tau, periodic=False)[:, k:k + n_bits]
    for j, seed in enumerate(nb_seeds[: len(p.xtalk)]):
        cb = np.roll(prbs7(nb, seed).astype(float), nb_shift)
        cx, _ = p.cursors(tau, j)
        v = v + cx @ cb[idx]
    s = b[n].astype(bool)
    h = v[:, s].min(1) - v[:, ~s].max(1)
    e = read_eye(tau, h)
    return {"height_mv": e["height_mv"], "width_ui": e["width_ps"] / f["ui_ps"],
            "centre_ps": e["centre_ps"]}
