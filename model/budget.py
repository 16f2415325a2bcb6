"""Voltage and timing budgets of bit 0 at its eye centre, every term with where it came from.

Voltage (mV, at outp - outn, at the peak-distortion eye's centre):
    settled swing (long 1 - long 0) - ISI (what the victim's worst patterns take off it)
    - crosstalk (sum of |neighbour cursors|)
    - supply droop's cut of a 1            = peak-distortion opening at the centre
    - 2 x (half a trim step + kickback)    (the threshold's placement, both sides; kickback:
                                             the input's departure near a sampling instant)
    - 2 x Q x noise (Q = 7.034 at 1e-12)   = voltage margin at 1e-12 (an estimate)
Timing (ps):
    UI - ISI and crosstalk closure (UI - peak-distortion width, the fit's uniform bit grid)
    - the serialiser's edges (ser_edges_ps: the peak-distortion width with the lane's edges of
      model.eye less the uniform one's: tx_ser8's bits of UI + 2 dcd and UI - 2 dcd, or its
      dout edges by kind and polarity with their spread where the fit has the ser deck's
      tx.dout_edge_ps; not the droop's edge movement, which dj_supply holds)
    - DJ (cki's duty error, strobe TIE with its neighbours quiet, the strobe's crosstalk between
      its two quiet shields (model.strobe), supply droop through dq_ps_per_mv)
    - 2 x Q x RJ
    - 2 x placement (half the largest delay-line step, the loop's dither, + the model's own lock
      error: its lock point against its eye centre, model.lock.lock_error)
                                           = timing margin at 1e-12 by linear sum
No term holds another's part: dj_duty_ps is cki's duty error (the strobe path's, placing the
two samplers against their eye centres), not the serialiser's distortion of the data's bit
lengths; dj_supply_ps is the whole DQ path's delay per mV (fit timing.dq_ps_per_mv, tx_drv's
timing.drv_ps_per_mv inside it), so ser_edges_ps leaves the droop's edge movement out; the lock
error is the model's lock point against the uniform eye's centre, where the kinds' eyes of the
1010 figures stay (ser_edges_ps is a width).
The BER estimate (model.ber) makes the timing margin from the same terms by convolution; the
linear sum here is the budget's cross-check (on the four stored fits of the current design it
reads 0.00 to 0.08 UI above the convolution's margin, before the serialiser's edges and after). The skew between the sixteen bits is listed apart: it is not in bit 0's budget.
"""
from . import assumed
from .ber import serialiser_terms, terms as ber_terms
from .eye import droop_cut_mv, eye_details
from .fit import ensure

Q12 = 7.034


def budgets(fit, ber_result=None, strobe_tie=None, lock_error=None, lane_edges=True):
    """Returns dict(voltage=[rows], timing=[rows], sums); a row is (name, value, unit, source).
    The terms are ber_result's where given (its fit's, and its lane_edges), else made here
    (strobe_tie, lock_error: see model.ber.terms). lane_edges: the serialiser's edges
    (ser_edges_ps; the fit must have them, model.ber.serialiser_terms); False: that row 0."""
    f = ensure(fit)
    if ber_result is not None:
        lane_edges = ber_result["lane_edges"]
    e = eye_details(f)
    if lane_edges:
        ser_src = serialiser_terms(f)[3]
        el = eye_details(f, lane_edges=True, droop_edges=False)
    else:
        ser_src, el = "not taken (uniform grid)", e
    t = ber_result["terms"] if ber_result is not None else \
        ber_terms(f, strobe_tie, lock_error, lane_edges=lane_edges)
    ui = f["ui_ps"]
    cut, cut_src = droop_cut_mv(f)
    v = []
    src = ("fit: pulse.pad_mv through amp.transfer and the output poles (model.receiver)"
           if e.get("mode") == "pad" else "fit: pulse.victim_mv (linear superposition)")
    v.append(("swing_mv", e["main_at_centre_mv"], "mV", "settled long 1 - long 0, " + src))
    v.append(("isi_mv", -e["isi_at_centre_mv"], "mV", "victim's worst patterns at the centre, " + src))
    v.append(("xtalk_mv", -e["xtalk_at_centre_mv"], "mV", "fit: pulse.xtalk_mv (both neighbours)"))
    v.append(("droop_mv", -cut, "mV", cut_src))
    pd_open = sum(r[1] for r in v)
    v.append(("pd_opening_mv", pd_open, "mV", "sum of the rows above (peak distortion)"))
    thr = t["trim_residual_mv"][0] + t["kickback_mv"][0]
    v.append(("trim_mv", -2 * t["trim_residual_mv"][0], "mV", t["trim_residual_mv"][2]))
    v.append(("kickback_mv", -2 * t["kickback_mv"][0], "mV", t["kickback_mv"][2]))
    v.append(("noise_mv", -2 * Q12 * t["voltage_noise_mv_rms"][0], "mV",
              "2 x 7.034 x " + t["voltage_noise_mv_rms"][2]))
    vmargin = pd_open - 2 * thr - 2 * Q12 * t["voltage_noise_mv_rms"][0]
    v.append(("margin_mv", vmargin, "mV", "sum: voltage margin at 1e-12 (estimate)"))
    # the one-sided margins against the zero threshold (the eye is not centred on zero)
    v.append(("one_side_mv", min(e["worst1_at_centre_mv"], -e["worst0_at_centre_mv"]) - thr
              - Q12 * t["voltage_noise_mv_rms"][0], "mV",
              "smaller of worst 1 and -worst 0 at the centre, less threshold and Q x noise"))

    tm = []
    tm.append(("ui_ps", ui, "ps", "fit: ui_ps"))
    tm.append(("isi_xtalk_ps", -(ui - e["width_ps"]), "ps",
               "UI - peak-distortion width (droop included), " + src + " and pulse.xtalk_mv"))
    tm.append(("ser_edges_ps", -(e["width_ps"] - el["width_ps"]), "ps",
               "peak-distortion width with the serialiser's edges (both kinds of bit on one "
               f"grid, spread {el['ser_spread_ps']:.2f} ps in the window) less the uniform "
               "one's: " + ser_src))
    tm.append(("dj_duty_ps", -t["dj_duty_ps"][0], "ps", t["dj_duty_ps"][2]))
    tm.append(("dj_tie_ps", -t["dj_strobe_tie_ps"][0], "ps", t["dj_strobe_tie_ps"][2]))
    tm.append(("dj_tie_xt_ps", -t["dj_strobe_xt_ps"][0], "ps", t["dj_strobe_xt_ps"][2]))
    tm.append(("dj_supply_ps", -t["dj_supply_ps"][0], "ps", t["dj_supply_ps"][2]))
    tm.append(("rj_ps", -2 * Q12 * t["rj_ps_rms"][0], "ps", "2 x 7.034 x " + t["rj_ps_rms"][2]))
    tm.append(("dline_step_ps", -t["dline_step_ps"][0], "ps",
               "2 x half of " + t["dline_step_ps"][2]))
    tm.append(("lock_error_ps", -2 * t["lock_error_ps"][0], "ps", "2 x " + t["lock_error_ps"][2]))
    tsum = sum(r[1] for r in tm)
    tm.append(("margin_ps", tsum, "ps", "sum: timing margin at 1e-12 by linear sum"))
    tm.append(("margin_ui", tsum / ui, "UI", "the same in UI"))
    sk = assumed.value("skew_sigma_ps")
    tm.append(("skew_3sigma_ps", 3 * sk, "ps",
               "not in bit 0's sum: 3 sigma of the bits' skew, " + assumed.reason("skew_sigma_ps")))
    out = {"voltage": v, "timing": tm, "eye": e, "eye_lane": el}
    if ber_result is not None:
        out["timing"].append(("ber_margin_ui", ber_result["timing_margin_ui"], "UI",
                              "model.ber: bathtub opening at 1e-12 less 2 x placement"))
    return out


def table(rows, title):
    """A markdown table of budget rows (no '=' in it, so it never reads as a figure)."""
    lines = [f"# {title}", "# | term | value | unit | source |", "# |---|---:|---|---|"]
    for name, val, unit, src in rows:
        lines.append(f"# | {name} | {val:.2f} | {unit} | {src} |")
    return "\n".join(lines)
