"""Voltage and timing budgets of bit 0 at its eye centre, every term with where it came from.

Voltage (mV, at outp - outn, at the peak-distortion eye's centre):
    settled swing (long 1 - long 0) - ISI (what the victim's worst patterns take off it)
    - crosstalk (sum of |neighbour cursors|)
    - supply droop's cut of a 1            = peak-distortion opening at the centre
    - 2 x (half a trim step + kickback)    (the threshold's placement, both sides; kickback:
                                             the input's departure near a sampling instant)
    - 2 x Q x noise (Q = 7.034 at 1e-12)   = voltage margin at 1e-12 (an estimate)
Timing (ps):
    UI - ISI and crosstalk closure (UI - peak-distortion width)
    - DJ (duty error, strobe TIE with its neighbours quiet, the strobe's crosstalk from its two
      coupled neighbours (model.strobe), supply droop through dq_ps_per_mv)
    - 2 x Q x RJ
    - 2 x placement (half the largest delay-line step, the loop's dither, + the model's own lock
      error: its lock point against its eye centre, model.lock.lock_error)
                                           = timing margin at 1e-12 by linear sum
The BER estimate (model.ber) makes the timing margin from the same terms by convolution; the
linear sum here is the budget's cross-check and is slightly smaller (it adds the edges' worst
cases). The skew between the sixteen bits is listed apart: it is not in bit 0's budget.
"""
from . import assumed
from .ber import terms as ber_terms
from .eye import droop_cut_mv, eye_details
from .fit import ensure

Q12 = 7.034


def budgets(fit, ber_result=None, strobe_tie=None, lock_error=None):
    """Returns dict(voltage=[rows], timing=[rows], sums); a row is (name, value, unit, source).
    The terms are ber_result's where given (its fit's), else made here (strobe_tie, lock_error:
    see model.ber.terms)."""
    f = ensure(fit)
    e = eye_details(f)
    t = ber_result["terms"] if ber_result is not None else ber_terms(f, strobe_tie, lock_error)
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
    out = {"voltage": v, "timing": tm, "eye": e}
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
