"""Loading and checking a fit: the block figures that catrak.characterise measures at a corner.

Every key the model reads is checked here, so that a missing or garbled fit fails with a clear
error (FitError) before any figure is computed. Keys that the schema allows to be null are
returned as None; the model then uses a stated assumption and names it as the term's source.
Units: ps and mV (at outp - outn unless stated), VDD in V, temperature in C.
"""
import json
import math
import os


class FitError(ValueError):
    pass


def _num(x, where, allow_none=False):
    if x is None and allow_none:
        return None
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise FitError(f"fit: {where} must be a finite number, got {x!r}")
    return float(x)


def _list(x, where, n=None, min_len=1):
    if not isinstance(x, list):
        raise FitError(f"fit: {where} must be a list, got {type(x).__name__}")
    if n is not None and len(x) != n:
        raise FitError(f"fit: {where} must have {n} entries, has {len(x)}")
    if len(x) < min_len:
        raise FitError(f"fit: {where} must have at least {min_len} entries, has {len(x)}")
    return [_num(v, f"{where}[{i}]") for i, v in enumerate(x)]


def _sect(fit, key):
    s = fit.get(key)
    if not isinstance(s, dict):
        raise FitError(f"fit: section '{key}' is missing or not an object")
    return s


def _get(sect, name, key):
    if key not in sect:
        raise FitError(f"fit: {name}.{key} is missing")
    return sect[key]


def check(fit):
    """Check a fit dict against the schema; return a normalised copy (floats, None for null).

    Raises FitError naming the first missing or garbled key."""
    if not isinstance(fit, dict):
        raise FitError("fit: not a JSON object")
    out = {}
    for k in ("corner", "source"):
        if not isinstance(fit.get(k), str) or not fit[k]:
            raise FitError(f"fit: '{k}' is missing or not a string")
        out[k] = fit[k]
    for k in ("vdd", "temp", "wirescale", "ui_ps"):
        if k not in fit:
            raise FitError(f"fit: '{k}' is missing")
        out[k] = _num(fit[k], k)
    if not 0.3 < out["vdd"] < 1.2:
        raise FitError(f"fit: vdd {out['vdd']} V is not a supply voltage")
    if not 50 < out["ui_ps"] < 200:
        raise FitError(f"fit: ui_ps {out['ui_ps']} is not a Catrak UI")

    p = _sect(fit, "pulse")
    dt = _num(_get(p, "pulse", "dt_ps"), "pulse.dt_ps")
    if not 0 < dt <= 5:
        raise FitError(f"fit: pulse.dt_ps {dt} must lie in (0, 5] ps")
    n_min = int(4 * out["ui_ps"] / dt)
    victim = _list(_get(p, "pulse", "victim_mv"), "pulse.victim_mv", min_len=n_min)
    xt = _get(p, "pulse", "xtalk_mv")
    if not isinstance(xt, list):
        raise FitError("fit: pulse.xtalk_mv must be a list of pulses")
    xtalk = [_list(x, f"pulse.xtalk_mv[{i}]", min_len=n_min) for i, x in enumerate(xt)]
    low = _num(_get(p, "pulse", "low_mv"), "pulse.low_mv")
    high = _num(_get(p, "pulse", "high_mv"), "pulse.high_mv")
    if not high > low:
        raise FitError(f"fit: pulse.high_mv {high} must exceed pulse.low_mv {low}")
    if max(victim) <= 0:
        raise FitError("fit: pulse.victim_mv has no positive peak (sign or baseline wrong)")
    out["pulse"] = {"dt_ps": dt, "victim_mv": victim, "xtalk_mv": xtalk, "low_mv": low,
                    "high_mv": high,
                    "t_launch_ps": _num(_get(p, "pulse", "t_launch_ps"), "pulse.t_launch_ps"),
                    "pad_mv": None}
    # optional (beyond the schema): the pulse at the receiver's pad and its settled levels, with
    # rx_amp's DC transfer below; together they let model.receiver apply the amplifier's
    # compression. Either all present and well formed, or the pulse form is linear.
    if p.get("pad_mv") is not None:
        out["pulse"]["pad_mv"] = _list(p["pad_mv"], "pulse.pad_mv", min_len=n_min)
        for k in ("pad_low_mv", "pad_high_mv"):
            out["pulse"][k] = _num(_get(p, "pulse", k), f"pulse.{k}")

    tx = _sect(fit, "tx")
    out["tx"] = {k: _num(_get(tx, "tx", k), f"tx.{k}") for k in ("clk_to_dout_ps", "clk_to_pad_ps")}
    # optional (beyond the schema): clk6g's high time and the falling-edge delay, for the
    # serialiser's alternating bit lengths (duty-cycle distortion)
    for k in ("clk_high_ps", "clk_to_dout_fall_ps"):
        out["tx"][k] = _num(tx.get(k), f"tx.{k}", allow_none=True)
    # optional (beyond the schema): the ser deck's dout edges (PRBS7 words): each edge's delay
    # from the clk6g edge that launched it by that edge's kind and the dout edge's polarity, and
    # the largest spread within one of the four (model.receiver.serialiser_edges_ps)
    ed = tx.get("dout_edge_ps")
    out["tx"]["dout_edge_ps"] = None
    if ed is not None:
        if not isinstance(ed, dict):
            raise FitError("fit: tx.dout_edge_ps must be an object")
        if out["tx"]["clk_high_ps"] is None or out["tx"]["clk_to_dout_fall_ps"] is None:
            raise FitError("fit: tx.dout_edge_ps needs tx.clk_high_ps and tx.clk_to_dout_fall_ps")
        e = {k: _num(_get(ed, "tx.dout_edge_ps", k), f"tx.dout_edge_ps.{k}")
             for k in ("rise_on_rise_ps", "fall_on_rise_ps", "rise_on_fall_ps", "fall_on_fall_ps",
                       "spread_ps")}
        for k, v in e.items():
            if not (0 <= v < 0.5 * out["ui_ps"] if k == "spread_ps" else 0 < v < 2 * out["ui_ps"]):
                raise FitError(f"fit: tx.dout_edge_ps.{k} {v} ps is out of range")
        out["tx"]["dout_edge_ps"] = e

    tm = _sect(fit, "timing")
    e = _get(tm, "timing", "eye_minus_cki_ps")
    if not isinstance(e, dict):
        raise FitError("fit: timing.eye_minus_cki_ps must be {code, value}")
    code0 = _get(e, "timing.eye_minus_cki_ps", "code")
    if isinstance(code0, bool) or not isinstance(code0, int) or not 0 <= code0 <= 127:
        raise FitError(f"fit: timing.eye_minus_cki_ps.code must be an integer 0..127, got {code0!r}")
    out["timing"] = {"eye_minus_cki_ps": {"code": code0, "value": _num(
        _get(e, "timing.eye_minus_cki_ps", "value"), "timing.eye_minus_cki_ps.value")}}
    out["timing"]["dq_ps_per_mv"] = _num(_get(tm, "timing", "dq_ps_per_mv"), "timing.dq_ps_per_mv")
    # the strobe path's change with the supply may be null: a fit made without the strobe deck at
    # vdd - 35 mV (catrak.characterise supply_strobe=False, the lane's), on which no supply ramp
    # can run (model.slice.Slice.set_ramp refuses it)
    out["timing"]["dqs_ps_per_mv"] = _num(_get(tm, "timing", "dqs_ps_per_mv"),
                                          "timing.dqs_ps_per_mv", allow_none=True)
    for k in ("dq_ps_per_c", "dqs_ps_per_c"):
        out["timing"][k] = _num(tm.get(k), f"timing.{k}", allow_none=True)
    # optional (beyond the schema): tx_drv's delay per mV of its own supply (the pad pulse's
    # middle at vdd and vdd - 35 mV), with which the shared supply's droop moves the DQ edges
    # (model.eye.droop_jitter_ps)
    out["timing"]["drv_ps_per_mv"] = _num(tm.get("drv_ps_per_mv"), "timing.drv_ps_per_mv",
                                          allow_none=True)
    if out["timing"]["drv_ps_per_mv"] is not None and abs(out["timing"]["drv_ps_per_mv"]) > 2.0:
        raise FitError(f"fit: timing.drv_ps_per_mv {out['timing']['drv_ps_per_mv']} ps/mV is not "
                       "a driver's supply sensitivity")
    # optional (beyond the schema): the eye centre of the serialiser's high-half bits against cki
    # rising, over the 6 GHz period (which of the two bit lengths the even sampler takes)
    out["timing"]["eye_minus_cki_t6_ps"] = _num(tm.get("eye_minus_cki_t6_ps"),
                                                "timing.eye_minus_cki_t6_ps", allow_none=True)
    # optional (beyond the schema): the eye centre against ckib's rising edge, the odd sampler's
    # clock (ckib is not cki's exact inverse: dqs_dist makes both)
    out["timing"]["eye_minus_ckib_ps"] = _num(tm.get("eye_minus_ckib_ps"),
                                              "timing.eye_minus_ckib_ps", allow_none=True)
    # optional (beyond the schema): the eye centre that eye_minus_cki is measured against, as a
    # delay from the pulse's t = 0
    out["timing"]["eye_centre_after_dout_ps"] = _num(tm.get("eye_centre_after_dout_ps"),
                                                     "timing.eye_centre_after_dout_ps",
                                                     allow_none=True)

    dl = _sect(fit, "dline")
    delay = _list(_get(dl, "dline", "delay_ps"), "dline.delay_ps", n=128)
    out["dline"] = {"delay_ps": delay,
                    "q_minus_i_ps": _num(_get(dl, "dline", "q_minus_i_ps"), "dline.q_minus_i_ps"),
                    "step_max_ps": _num(_get(dl, "dline", "step_max_ps"), "dline.step_max_ps")}

    sa = _sect(fit, "sampler")
    trip = _list(_get(sa, "sampler", "trip_mv"), "sampler.trip_mv", n=32)
    if not trip[0] > trip[-1]:
        raise FitError("fit: sampler.trip_mv must fall from code 0 to code 31 (higher code, lower trip)")
    out["sampler"] = {"trip_mv": trip,
                      "clk_to_q_ps": _num(_get(sa, "sampler", "clk_to_q_ps"), "sampler.clk_to_q_ps")}
    for k in ("aperture_ps", "noise_mv_rms", "offset_sigma_mv"):
        out["sampler"][k] = _num(sa.get(k), f"sampler.{k}", allow_none=True)

    am = _sect(fit, "amp")
    out["amp"] = {k: _num(_get(am, "amp", k), f"amp.{k}")
                  for k in ("gain", "offset_sigma_in_mv", "offset_sigma_out_mv")}
    out["amp"]["transfer"] = None
    if out["pulse"]["pad_mv"] is not None:
        tr = _get(am, "amp", "transfer")
        if not isinstance(tr, dict):
            raise FitError("fit: amp.transfer must be {in_minus_vref_mv, out_mv}")
        xi = _list(_get(tr, "amp.transfer", "in_minus_vref_mv"), "amp.transfer.in_minus_vref_mv",
                   min_len=8)
        yo = _list(_get(tr, "amp.transfer", "out_mv"), "amp.transfer.out_mv", n=len(xi))
        if any(b <= a for a, b in zip(xi, xi[1:])):
            raise FitError("fit: amp.transfer.in_minus_vref_mv must increase")
        if any(b < a for a, b in zip(yo, yo[1:])):
            raise FitError("fit: amp.transfer.out_mv must not fall (a monotonic amplifier)")
        out["amp"]["transfer"] = {"in_minus_vref_mv": xi, "out_mv": yo}
        out["amp"]["vref_mv"] = _num(_get(am, "amp", "vref_mv"), "amp.vref_mv")

    pd = _sect(fit, "pcpd")
    gain = _num(_get(pd, "pcpd", "gain_mv_per_ps"), "pcpd.gain_mv_per_ps")
    # signed, as the detector's characterisation measures it from the cell: positive when a rising
    # DQ edge after the null gives v(cm) > v(cp) and up = 1 (vote +1); a reversed detector gives a
    # negative gain and votes the wrong way (the model follows it; a zero gain is no detector)
    if gain == 0:
        raise FitError(f"fit: pcpd.gain_mv_per_ps {gain} is no gain")
    cap = _list(_get(pd, "pcpd", "capture_ps"), "pcpd.capture_ps", n=2)
    if not cap[0] <= cap[1]:
        raise FitError(f"fit: pcpd.capture_ps {cap} must be [lo, hi] with lo <= hi")
    out["pcpd"] = {"gain_mv_per_ps": gain,
                   "null_ps": _num(_get(pd, "pcpd", "null_ps"), "pcpd.null_ps"),
                   "cal_ps": _list(_get(pd, "pcpd", "cal_ps"), "pcpd.cal_ps", n=16),
                   "offset_sigma_ps": _num(pd.get("offset_sigma_ps"), "pcpd.offset_sigma_ps",
                                           allow_none=True),
                   "capture_ps": cap}
    # optional (beyond the schema): the null of falling edges (catrak.pcpd measures both
    # polarities; the detector's two nulls differ by several ps at ss). Absent, the rising
    # edges' null stands for both.
    nf = pd.get("null_fall_ps")
    out["pcpd"]["null_fall_ps"] = None if nf is None else _num(nf, "pcpd.null_fall_ps")
    # optional (beyond the schema): the data samplers' sampling instants after their clock's
    # crossing (catrak.pcpd measures them; the detector's null is placed there). Their mean is
    # where the model takes the sampling point; absent, the clock's crossing is taken.
    inst = [pd.get(k) for k in ("even_rise_ps", "even_fall_ps", "odd_rise_ps", "odd_fall_ps")]
    if all(v is None for v in inst):
        out["pcpd"]["sampler_instant_ps"] = None
    else:
        vals = [_num(v, f"pcpd.{k}") for v, k in
                zip(inst, ("even_rise_ps", "even_fall_ps", "odd_rise_ps", "odd_fall_ps"))]
        out["pcpd"]["sampler_instant_ps"] = sum(vals) / len(vals)

    # optional (beyond the schema): the front deck's neighbour pulses at the victim's pad
    # (pulse.xtalk_pad_mv, no model term reads them) and the strobe between its quiet shields
    # (catrak.characterise part xstrobe: fit.strobe_xt, read by model.strobe). Each is absent
    # or well formed.
    xp, sx = p.get("xtalk_pad_mv"), fit.get("strobe_xt")
    out["pulse"]["xtalk_pad_mv"] = None
    out["strobe_xt"] = None
    if xp is not None:
        if not isinstance(xp, list) or not xp:
            raise FitError("fit: pulse.xtalk_pad_mv must be a list of the neighbours' pulses")
        out["pulse"]["xtalk_pad_mv"] = [_list(x, f"pulse.xtalk_pad_mv[{i}]", min_len=n_min)
                                        for i, x in enumerate(xp)]
    if sx is not None:
        if not isinstance(sx, dict):
            raise FitError("fit: section 'strobe_xt' is not an object")
        if _get(sx, "strobe_xt", "neighbours") != "shields":
            raise FitError(f"fit: strobe_xt.neighbours {sx['neighbours']!r}: the strobe's "
                           "neighbours are its shields ('shields')")
        n = _get(sx, "strobe_xt", "driven_neighbours")
        if isinstance(n, bool) or not isinstance(n, int) or n != 0:
            raise FitError(f"fit: strobe_xt.driven_neighbours {n!r}: no line beside the "
                           "shielded strobe carries bits (0)")
        out["strobe_xt"] = {"neighbours": "shields", "driven_neighbours": 0}
        for k in ("pad_slope_rise_mv_per_ps", "pad_slope_fall_mv_per_ps"):
            v = _num(_get(sx, "strobe_xt", k), f"strobe_xt.{k}")
            if not v > 0:
                raise FitError(f"fit: strobe_xt.{k} {v} must be positive")
            out["strobe_xt"][k] = v
        v = _num(_get(sx, "strobe_xt", "shield_pp_mv"), "strobe_xt.shield_pp_mv")
        if v < 0:
            raise FitError(f"fit: strobe_xt.shield_pp_mv {v} must not be negative")
        out["strobe_xt"]["shield_pp_mv"] = v

    out["bits"] = bits_section(fit, out["ui_ps"])

    jt = fit.get("jitter", {})
    if not isinstance(jt, dict):
        raise FitError("fit: section 'jitter' is not an object")
    out["jitter"] = {k: _num(jt.get(k), f"jitter.{k}", allow_none=True)
                     for k in ("dq_rj_ps", "dqs_tie_pp_ps", "duty_err_ps", "xtalk_dj_ps",
                               "kickback_mv")}
    out["_checked"] = True
    return out


BITS_KEYS = ("bit_arrival_ps", "dskw_delay_ps", "dq_skew_ps")
N_BITS = 16
N_DSKW = 64
DQ_SKEW_MAX_PS = 1.5


def bits_section(fit, ui_ps):
    """The sixteen bits' per-bit parts (beyond the schema; catrak.characterise part bits16):
    bit_arrival_ps (16: each bit's cki rising arrival at code 32 less the lane's bit's, from the
    sixteen-bit deck), dskw_delay_ps (64: the read deskew's delay by code) and dq_skew_ps (16: the
    bits' stated DQ skew, model.assumed), each by tap (bit k's tap: cells/rx_dqs_spine.sp), with
    lane_bit (optional, 0 when absent: the tap of the lane's transistor bit, whose arrival and DQ
    skew are 0 by definition). Either all three present and well formed,
    or none (the Slice then takes its drawn skew and a stated deskew table; model.slice). Returns
    dict(arrival_ps, dskw_delay_ps, dq_skew_ps, lane_bit) or None; FitError names what is missing
    or garbled."""
    have = [k for k in BITS_KEYS if fit.get(k) is not None]
    if not have:
        if fit.get("lane_bit") is not None:
            raise FitError("fit: lane_bit without bit_arrival_ps, dskw_delay_ps and dq_skew_ps")
        return None
    if len(have) != len(BITS_KEYS):
        miss = [k for k in BITS_KEYS if k not in have]
        raise FitError(f"fit: {', '.join(BITS_KEYS)} come together ({', '.join(miss)} missing)")
    lane = fit.get("lane_bit", 0)
    if isinstance(lane, bool) or not isinstance(lane, int) or not 0 <= lane < N_BITS:
        raise FitError(f"fit: lane_bit must be an integer 0..{N_BITS - 1}, got {lane!r}")
    arr = _list(fit["bit_arrival_ps"], "bit_arrival_ps", n=N_BITS)
    dsk = _list(fit["dskw_delay_ps"], "dskw_delay_ps", n=N_DSKW)
    skw = _list(fit["dq_skew_ps"], "dq_skew_ps", n=N_BITS)
    if abs(arr[lane]) > 1e-6:
        raise FitError(f"fit: bit_arrival_ps[{lane}] (the lane's bit) must be 0, is {arr[lane]}")
    if max(abs(x) for x in arr) >= ui_ps / 2:
        raise FitError("fit: bit_arrival_ps holds an arrival half a UI or more from the lane's bit")
    if skw[lane] != 0.0:
        raise FitError(f"fit: dq_skew_ps[{lane}] (the lane's bit, whose channel is simulated) "
                       f"must be 0, is {skw[lane]}")
    if max(abs(x) for x in skw) > DQ_SKEW_MAX_PS:
        raise FitError(f"fit: dq_skew_ps must lie within +-{DQ_SKEW_MAX_PS} ps (the design's "
                       "stated bit-to-bit skew)")
    if not dsk[-1] > dsk[0]:
        raise FitError("fit: dskw_delay_ps must rise from code 0 to code 63 (code 0 the shortest)")
    return {"arrival_ps": arr, "dskw_delay_ps": dsk, "dq_skew_ps": skw, "lane_bit": lane}


def load(path):
    """Read and check fit.json at `path` (FitError if missing, unreadable or garbled)."""
    if not os.path.isfile(path):
        raise FitError(f"fit: file not found: {path}")
    try:
        with open(path) as f:
            raw = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise FitError(f"fit: {path} is not readable JSON: {e}") from e
    return check(raw)


def ensure(fit):
    """A checked fit from a dict (checked now) or a path."""
    if isinstance(fit, (str, os.PathLike)):
        return load(fit)
    if isinstance(fit, dict) and fit.get("_checked"):
        return fit
    return check(fit)
