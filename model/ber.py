"""BER estimate of bit 0's samplers, its bathtub and the timing margin at 1e-12.

An estimate, with the noise and jitter it assumes (each returned with its source):
  - ISI: exact over the 127 bits of PRBS7, from the victim pulse read through the sampler's
    aperture (model.pulse);
  - crosstalk: the exact distribution of the two coupled neighbours' cursors, their bits
    independent (model.pulse.xtalk_pdf);
  - random voltage noise: Gaussian, the sampler's input-referred noise;
  - deterministic voltage: the shared supply's worst droop scales the swing, and the threshold
    sits at +-(half a trim step + the kickback left at the sampling instant) from the trimmed
    zero (the worse of the two is kept);
  - the serialiser's edges (the lane's edges of model.eye, without the droop's): tx_ser8
    launches on both edges of clk6g, so its bits alternate between two kinds, UI + 2 dcd and
    UI - 2 dcd long at dout (dcd = (t_high + d_f - d_r - UI) / 2, fit tx), each edge at its
    kind's offset against the uniform grid, or at e[kind][polarity] where the fit has the ser
    deck's tx.dout_edge_ps (model.receiver.serialiser_edges_ps). The levels are read over two
    periods of PRBS7 (254 bits: every bit once of each kind, since 127 is odd), so the short
    bits' narrower eye is in the bathtub (for the 1010 figures it closes by 2 |dcd|; as the
    samplers decide against a fixed threshold, by the whole range of the four edges where they
    differ by polarity, more than the peak-distortion width of model.budget's row
    ser_edges_ps); the spread S_ser within each kind and polarity (ser deck only, else 0) is a
    dual Dirac of its own. A fit without the serialiser's figures
    (tx.clk_high_ps, tx.clk_to_dout_fall_ps) fails (FitError): the margin cannot leave them out;
  - crosstalk alignment: the neighbours' launch grid at the delay of the peak-distortion eye's
    smallest width (the eye with the serialiser's edges);
  - random jitter: Gaussian, the DQ path's RJ;
  - deterministic jitter: a dual Dirac of peak-to-peak |duty error| (cki's: ckib's rise against
    cki's rise + 1 UI, the strobe path's, which places the two samplers against their eye
    centres; not the serialiser's distortion of the data's bit lengths, above) + strobe TIE (the
    quiet strobe deck's, fit jitter.dqs_tie_pp_ps, plus the strobe's crosstalk between its two
    quiet shields, model.strobe) + supply droop through dq_ps_per_mv (the whole DQ path's
    delay per mV, tx_drv's part included: so the droop's edge movement of model.eye's lane
    edges, tx_drv's alone, is not taken again) + S_ser.
BER(phi) = mean over the PRBS7 bits of P(decision wrong | bit, phi), computed in the log domain
(log_ndtr), so that tails far below 1e-12 stay finite. Past half a UI a sampling instant reads
the next bit's level against this bit (no wrap). The 1e-12 opening is the run of phase around the
best point with BER <= 1e-12 (Q = 7.034 for one Gaussian edge). The timing margin is that opening
less twice the placement error of the locked sampling point, in UI: the model's own lock point
against its eye centre (model.lock.lock_error: the detector's vote balance at the model's trained
codes, its null through the calibration, as the lane reads its lock point) plus half the delay
line's largest step (the loop's dither about its lock point, one code each way).
"""
import numpy as np
from scipy.special import log_ndtr, logsumexp

from model.prbs import PERIOD, prbs7

from . import assumed
from . import strobe
from . import supply
from .eye import eye_details
from .fit import FitError, ensure
from .pulse import Pulses
from .receiver import serialiser_edges_ps

LOG10 = np.log(10.0)
TARGET = 1e-12
FLOOR_LOG10 = -40.0       # BER below 1e-40 is printed as 1e-40 (a Gaussian tail's extrapolation)


def log_error_rows(levels, ones, x_rows, p_rows, thr, sigma_v):
    """ln P(error) for each phase row: levels [rows, n] (mV), ones [n] bool, crosstalk law of
    each row (x grid, probabilities), threshold thr (mV), voltage noise sigma_v (mV rms)."""
    out = np.empty(levels.shape[0])
    sgn = np.where(ones, -1.0, 1.0)          # a 1 is wrong below thr, a 0 above
    for i in range(levels.shape[0]):
        x, p = x_rows[i], p_rows[i]
        keep = p > 0
        x, lp = x[keep], np.log(p[keep])
        z = sgn[:, None] * (levels[i][:, None] + x[None, :] - thr) / sigma_v
        out[i] = logsumexp(logsumexp(log_ndtr(z) + lp[None, :], axis=1)) - np.log(len(ones))
    return out


def jitter_log(phi, logb, rj_ps, dj_pp_ps, phi_out):
    """ln BER at phi_out after Gaussian RJ (rms) and a dual-Dirac DJ (peak to peak), from ln
    BER0 on the uniform grid phi (linear interpolation of ln BER0)."""
    def at(q):
        return np.interp(q, phi, logb)
    if rj_ps > 0:
        n = 801                       # 0.02 sigma apart: the 1e-12 point to 0.02 sigma
        j = np.linspace(-8 * rj_ps, 8 * rj_ps, n)
        lw = -0.5 * (j / rj_ps) ** 2
        lw -= logsumexp(lw)

        def conv(q):
            return logsumexp(at(q[:, None] + j[None, :]) + lw[None, :], axis=1)
    else:
        conv = at
    d = dj_pp_ps / 2.0
    return np.logaddexp(conv(phi_out + d), conv(phi_out - d)) - np.log(2.0)


def opening(phi, log10ber, target_log10=-12.0):
    """The run of phi around the lowest BER where log10 BER <= target: (lo, hi, width) in phi's
    units, the ends interpolated; (None, None, 0) when no point reaches it."""
    phi = np.asarray(phi, float)
    y = np.asarray(log10ber, float) - target_log10
    best = int(np.argmin(y))
    if y[best] > 0:
        return None, None, 0.0
    lo = best
    while lo > 0 and y[lo - 1] <= 0:
        lo -= 1
    hi = best
    while hi < phi.size - 1 and y[hi + 1] <= 0:
        hi += 1
    lo_t = phi[lo] if lo == 0 else phi[lo] - y[lo] / (y[lo] - y[lo - 1]) * (phi[lo] - phi[lo - 1])
    hi_t = phi[hi] if hi == phi.size - 1 else \
        phi[hi] + y[hi] / (y[hi] - y[hi + 1]) * (phi[hi + 1] - phi[hi])
    return float(lo_t), float(hi_t), float(hi_t - lo_t)


def _given(x, what):
    v, s = float(x[0]), str(x[1])
    if not (np.isfinite(v) and v >= 0):
        raise ValueError(f"{what} {v} ps is not a magnitude")
    return v, s


def serialiser_terms(fit):
    """The serialiser's edges the margin takes: (edges ((kind 0 rise, fall), (kind 1 rise,
    fall)) ps against the uniform grid, spread S_ser ps peak to peak, dcd ps, source)
    (model.receiver.serialiser_edges_ps). FitError where the fit lacks tx.clk_high_ps or
    tx.clk_to_dout_fall_ps (the uniform grid would leave the distortion out unsaid);
    ValueError where the edges are not a fraction of a UI (a garbled figure)."""
    f = ensure(fit)
    miss = [k for k in ("clk_high_ps", "clk_to_dout_fall_ps") if f["tx"].get(k) is None]
    if miss:
        raise FitError("fit: " + ", ".join("tx." + k for k in miss) + " missing: the timing "
                       "margin cannot take the serialiser's even/odd distortion")
    edge, spread, src = serialiser_edges_ps(f)
    dcd = 0.25 * (sum(edge[1]) - sum(edge[0]))
    return edge, float(spread), float(dcd), src


def terms(fit, strobe_tie=None, lock_error=None, lane_edges=True):
    """The noise and jitter the estimate assumes: dict name -> (value, unit, source). strobe_tie
    (peak to peak in ps, source), when given, stands for the fit's whole strobe TIE (the quiet
    deck's and the crosstalk's: a strobe jitter measured elsewhere, e.g. in the lane by
    catrak.strobe_jitter). lock_error (|lock point| in ps, source), when given, stands for the
    model's own lock point (model.lock.lock_error, trained on the fit: a few seconds).
    lane_edges: the serialiser's edges (ser_dcd_ps, dj_ser_spread_ps; the fit
    must have them, serialiser_terms); False: the uniform grid (those terms 0, not taken)."""
    f = ensure(fit)
    sa, j, tm = f["sampler"], f["jitter"], f["timing"]
    t = {}
    if lane_edges:
        edge, spread, dcd, src = serialiser_terms(f)
        t["ser_dcd_ps"] = (dcd, "ps", src + " (in the levels: bits of UI +- 2 dcd)")
        t["dj_ser_spread_ps"] = (spread, "ps pp", src + " (the spread within a kind and "
                                 "polarity)" if spread else src + " (no spread: 1010 figures)")
    else:
        t["ser_dcd_ps"] = (0.0, "ps", "not taken (uniform grid)")
        t["dj_ser_spread_ps"] = (0.0, "ps pp", "not taken (uniform grid)")
    v, s = assumed.pick(sa["noise_mv_rms"], "sampler.noise_mv_rms", "sampler_noise_mv")
    t["voltage_noise_mv_rms"] = (v, "mV rms", s)
    trip = np.asarray(sa["trip_mv"])
    step = float(np.mean(np.abs(np.diff(trip))))
    t["trim_residual_mv"] = (step / 2, "mV", "fit: sampler.trip_mv (half the mean trim step)")
    v, s = assumed.pick(j["kickback_mv"], "jitter.kickback_mv", "kickback_mv")
    t["kickback_mv"] = (v, "mV", s + " (the input's departure near a sampling instant)")
    d = supply.droop_worst_mv(f["corner"])
    t["supply_droop_mv"] = (d, "mV", supply.SOURCE)
    v, s = assumed.pick(j["dq_rj_ps"], "jitter.dq_rj_ps", "dq_rj_ps")
    t["rj_ps_rms"] = (v, "ps rms", s)
    v, s = assumed.pick(j["duty_err_ps"], "jitter.duty_err_ps", "duty_err_ps")
    t["dj_duty_ps"] = (abs(v), "ps pp", s)
    v, s = assumed.pick(j["dqs_tie_pp_ps"], "jitter.dqs_tie_pp_ps", "dqs_tie_pp_ps")
    if strobe_tie is not None:
        v, s = _given(strobe_tie, "strobe TIE")
        t["dj_strobe_tie_ps"] = (v, "ps pp", s)
        t["dj_strobe_xt_ps"] = (0.0, "ps pp", "held in the strobe TIE given")
    else:
        t["dj_strobe_tie_ps"] = (v, "ps pp", s + " (neighbours quiet)")
        x = strobe.xtalk_tie(f)
        t["dj_strobe_xt_ps"] = (x["pp_ps"], "ps pp", x["source"])
    t["dj_supply_ps"] = (abs(tm["dq_ps_per_mv"]) * d, "ps pp",
                         "fit: timing.dq_ps_per_mv times the worst droop (" + supply.SOURCE + ")")
    ap, s = assumed.pick(sa["aperture_ps"], "sampler.aperture_ps", "aperture_ps")
    t["aperture_ps"] = (ap, "ps", s)
    t["dline_step_ps"] = (f["dline"]["step_max_ps"], "ps",
                          "fit: dline.step_max_ps (half of it: the loop's dither about its lock)")
    if lock_error is None:
        from .lock import lock_error as model_lock_error
        le = model_lock_error(f)
        lock_error = (le["lock_error_ps"], le["source"])
    v, s = _given(lock_error, "lock error")
    t["lock_error_ps"] = (v, "ps", s)
    return t


def bathtub(fit, step_ps=0.5, strobe_tie=None, lock_error=None, tr=None, lane_edges=True):
    """Bit 0's bathtub and its figures. Returns dict(phi_ps, log10_ber, opening_ps (lo, hi,
    width), timing_margin_ui, log10_at_centre, terms, centre_ps). strobe_tie, lock_error: see
    terms; tr: terms already made for this fit (then strobe_tie and lock_error are not read).
    lane_edges: the serialiser's edges (the module's docstring); False: the fit's uniform bit
    grid (the estimate as it was before they were taken, for comparison)."""
    f = ensure(fit)
    tr = terms(f, strobe_tie, lock_error, lane_edges=lane_edges) if tr is None else tr
    ui = f["ui_ps"]
    if lane_edges:
        edge = serialiser_terms(f)[0]
        e = eye_details(f, lane_edges=True, droop_edges=False)
    else:
        edge = None
        e = eye_details(f)
    centre = e["centre_ps"]
    p = Pulses(f, aperture_ps=tr["aperture_ps"][0], xt_shift_ps=e["xt_shift_width_ps"],
               edge_ps=edge)
    phi = np.arange(-ui, ui + step_ps / 2, step_ps)
    # with the serialiser's edges, two periods: every PRBS7 bit once of each kind
    bits = None if p.rx.uniform else np.tile(prbs7(PERIOD), 2)
    lv, bits = p.prbs_levels(centre + phi, bits)
    ones = bits.astype(bool)
    scale = 1.0 - tr["supply_droop_mv"][0] / (f["vdd"] * 1e3)
    lv = p.low + (lv - p.low) * scale
    xs, ps = [], []
    for q in phi:
        x, pr = p.xtalk_pdf(centre + q)
        xs.append(x)
        ps.append(pr)
    dthr = tr["trim_residual_mv"][0] + tr["kickback_mv"][0]
    sig = tr["voltage_noise_mv_rms"][0]
    lb = np.maximum(log_error_rows(lv, ones, xs, ps, +dthr, sig),
                    log_error_rows(lv, ones, xs, ps, -dthr, sig))
    dj = tr["dj_duty_ps"][0] + tr["dj_strobe_tie_ps"][0] + tr["dj_strobe_xt_ps"][0] + \
        tr["dj_supply_ps"][0] + (tr["dj_ser_spread_ps"][0] if lane_edges else 0.0)
    phi_out = np.arange(-0.75 * ui, 0.75 * ui + step_ps / 2, step_ps / 2)
    l10 = jitter_log(phi, lb, tr["rj_ps_rms"][0], dj, phi_out) / LOG10
    lo, hi, w = opening(phi_out, l10, np.log10(TARGET))
    place = tr["dline_step_ps"][0] / 2 + tr["lock_error_ps"][0]
    c = float(np.interp(0.0, phi_out, l10))
    return {"phi_ps": phi_out, "log10_ber": l10, "opening_ps": (lo, hi, w),
            "opening_ui": w / ui, "placement_ps": place,
            "timing_margin_ui": max(0.0, w - 2 * place) / ui,
            "log10_at_centre": max(c, FLOOR_LOG10), "terms": tr, "centre_ps": centre,
            "dj_pp_ps": dj, "lane_edges": bool(lane_edges), "n_bits": int(len(ones)),
            "ser_edges_ps": [[float(x) for x in r] for r in (edge or ((0.0, 0.0), (0.0, 0.0)))]}
