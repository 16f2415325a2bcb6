"""The model bench: measure the blocks at the corner, fit the model, print its figures.

Under signoff (`signoff sim signoff/catrak.toml model --corner tt`, or `signoff run`) the corner
header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the block
characterisation (catrak.characterise) runs in $SIGNOFF_DIR/char: the bench simulates what it
reads and takes no other bench's files. Run by hand
(`python3 -m catrak.model_bench --corner ss`) it writes the header with
catrak.spice.header_text and takes the cells from cells/, in build/model/CORNER/. With
`--fit FILE` it skips the characterisation and runs the model alone on that fit (make model).

Prints `name = number` lines: eye_height_mv, eye_width_ui, eye_centre_ps (peak-distortion eye
at the sampler input, bit 0, neighbours switching), timing_margin_ui and ber_log10_at_centre
(the BER estimate, with the serialiser's edges: model/ber.py), ser_dcd_ps (the serialiser's
even/odd distortion the margin takes), track_error_ui, track_off_error_ui, ramp_pct_per_us (the 5 %-in-1-us supply
ramp, worst of a falling and a rising ramp), the loop's slew limit (track_slew_ps_per_us,
track_bw_mhz_01ui: model/tracking.py slew_limit), the voltage budget vbud_* and the timing budget
tbud_*, the strobe's TIE (model_dqs_tie_pp_ps: the quiet deck's dqs_tie_quiet_pp_ps plus its
crosstalk dqs_tie_xt_pp_ps, model/strobe.py: the strobe between its quiet shields, no coupled line
carrying bits in its deck, strobe_xt_driven_neighbours; strobe_xt_shield_pp_mv the shields' peak
to peak at their RX pads, strobe_xt_slope_mv_per_ps the pad's smaller slope), the lock point of bit 0 at the codes against its eye centre
(model_lock_point_ps, model_lock_error_ps: with half the delay line's largest step, the
placement_ps that the timing margin takes twice) and its sensitivity to the TX
clock's duty error in ps of lock a ps of duty (lock_ps_per_duty_ps, and its data and strobe shares;
model/lock.py; duty_sensitivity_measured says whether they were), the read deskew (model/deskew.py:
dskw_residual_ps, the worst bit's |sampling instant against its own eye centre less the lane bit's|,
its bit, arrival_spread_ps before the step, dskw_out_of_range, timing_margin_worst_ui beside
timing_margin_ui, each bit's code bitK_dskw_code and residual; bits_from_fit 1 when the fit has its
per-bit section, 0 when the Slice's stated fallbacks stand in), the word crossing's clock skew
(model/deskew.py clock_skew: crossing_clk_skew_ps, the worst pair of the sixteen bits' demux clocks,
each bit's strobe arrival plus its deskew delay at its trained code against code 32, with its late
and early bit; crossing_clk_skew_bound_ps, the largest any codes could give, the arrival spread plus
the deskew table's range crossing_dskw_range_ps; left out, said why on stderr, for a fit without the
per-bit section, so that the row on it fails), and diagnostics; then the budgets as tables (lines
starting with #).
Codes: the read deskew's per-bit step runs first (as the logic's training: trim, scan, DESKEW, the
scan again, cal) on the model's Slice, at the model's trims, and leaves its codes in force there, so
that the lane's bit runs at its own trained code as the lane does (catrak.lane sets the logic's).
The figures taken on that Slice take the trained codes: the delay and cal codes (start_code, or
the logic's codes with --codes), model_lock_point_ps and model_lock_error_ps, and through the lock
error placement_ps, timing_margin_ui, timing_margin_worst_ui and the timing budget's
tbud_lock_error_ps, tbud_margin_ps, tbud_margin_ui, tbud_ber_margin_ui; the ramps (track_*), the slew limit (track_step_ps, slew, bw),
the duty sensitivity (lock_ps_per_duty_*), the deskew's residuals and the crossing's figures. The
eyes (eye_*, pulse and rx figures), the bathtub's opening_1e12_ui and ber_log10_at_centre, the
strobe's TIE and crosstalk and the voltage budget are bit 0's received data and the strobe deck's,
which no deskew code moves; skew_max_ps is the drawn skew. With
--lane-tie-pp-ps and --lane-lock-error-ps (a lane run's figures) it also prints
lane_terms_timing_margin_ui, the same estimate with the lane's strobe TIE and lock error in place
of the model's. Exits non-zero when the characterisation or any step fails (a fit without the
strobe's crosstalk figures or the serialiser's (tx.clk_high_ps, tx.clk_to_dout_fall_ps), or no
vote balance of bit 0 at the codes, included).
"""
import argparse
import json
import os
import sys
import time

import numpy as np

from . import spice

MODEL_FAIL = 2


def characterise_fit(args):
    """Run catrak.characterise at the corner; returns (fit dict, folder it was written in)."""
    try:
        from . import characterise as C
    except ImportError as e:
        raise RuntimeError(f"catrak.characterise is not available: {e}") from e
    base, header_path, netlist_path, _ = spice.bench_inputs(
        args.corner, os.path.join(spice.ROOT, "build", "model", args.corner),
        out=None if os.environ.get("SIGNOFF_HEADER") else args.out, wirescale=args.wirescale)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner) if os.environ.get("SIGNOFF_HEADER") \
        else args.corner
    run_dir = os.path.join(base, "char")
    os.makedirs(run_dir, exist_ok=True)
    fit = C.characterise(run_dir, header_path, netlist_path, corner, args.jobs,
                         progress=spice.Progress(base, "model", corner))
    with open(os.path.join(base, "fit.json"), "w") as f:
        json.dump(fit, f, indent=1)
    return fit, base


def load_codes(path):
    """The logic's trained codes (codes.json): delay code and the sixteen cal codes."""
    with open(path) as f:
        c = json.load(f)
    code, cal = c["dline"], c["cal"]
    if not (isinstance(code, int) and 0 <= code <= 127 and isinstance(cal, list) and len(cal) == 16
            and all(isinstance(k, int) and 0 <= k <= 15 for k in cal)):
        raise ValueError(f"{path}: dline must be 0..127 and cal sixteen codes 0..15")
    return code, cal


def evaluate(fit, thr=None, seed=1, codes=None, pct=5.0, ramp_us=1.0, lane=None):
    """Every figure of the model on a fit. Returns an ordered dict of name -> number and the
    budget tables (text). lane: (strobe TIE peak to peak, lock error) in ps measured in a lane
    run, for the margin with the lane's terms (lane_terms_timing_margin_ui)."""
    from model import assumed, ber, budget, eye, tracking
    from model.fit import ensure
    from model.pulse import Pulses
    from model.slice import Slice

    f = ensure(fit)
    out = {}
    pe = eye.pd_eye(f)
    out["eye_height_mv"] = pe["height_mv"]
    out["eye_width_ui"] = pe["width_ui"]
    out["eye_centre_ps"] = pe["centre_ps"]
    pat = eye.pattern_eye(f)
    out["eye_prbs_height_mv"] = pat["height_mv"]
    out["eye_prbs_width_ui"] = pat["width_ui"]
    pu = Pulses(f)
    lin = pu.linearity()
    out["pulse_sum_mv"] = lin["pulse_sum_mv"]
    out["high_minus_low_mv"] = f["pulse"]["high_mv"] - f["pulse"]["low_mv"]
    out["model_swing_mv"] = lin["model_swing_mv"]
    out["rx_pad_form"] = 1 if pu.mode == "pad" else 0
    if pu.mode == "pad":
        d = pu.rx.dyn
        out["rx_delay_ps"] = d["delay_ps"]
        out["rx_tau1_ps"] = d["tau1_ps"]
        out["rx_tau2_ps"] = d["tau2_ps"]
        out["rx_fit_median_abs_mv"] = d["median_abs_mv"]
    pv = eye.victim_eye(f)
    out["eye_victim_height_mv"] = pv["height_mv"]
    out["eye_victim_width_ui"] = pv["width_ui"]

    sl = Slice(f, seed=seed)
    # the read deskew first, as the logic's training does it (train_seq: trim, scan, DESKEW, the
    # scan again, cal): the per-bit step at the model's trims (model/deskew.py) leaves its codes
    # in force on this Slice, so that every figure below on it (the delay and cal codes, the lock
    # error and the margin, the ramps, the slew limit, the duty sensitivity) takes them
    from model import deskew
    spread = deskew.arrival_spread_ps(sl)
    dk = deskew.train_dskw(sl, deskew.ref_trims(sl))
    thr = assumed.value("thr") if thr is None else int(thr)
    if codes is None:
        code, cal = tracking.train_codes(sl)
    else:
        code, cal = codes

    # the placement term: the model's own lock point of bit 0 at these codes against its eye
    # centre (model.lock.lock_error); no vote balance in reach fails the bench (LockError)
    from model.lock import lock_error
    from model.strobe import xtalk_tie
    le = lock_error(f, codes=(code, cal), seed=seed, plant=sl,
                    codes_from="the model's trained codes" if codes is None else
                    "the logic's codes (--codes)")
    out["model_lock_point_ps"] = le["lock_point_ps"]
    out["model_lock_error_ps"] = le["lock_error_ps"]
    b = ber.bathtub(f, lock_error=(le["lock_error_ps"], le["source"]))
    out["timing_margin_ui"] = b["timing_margin_ui"]
    out["opening_1e12_ui"] = b["opening_ui"]
    out["ber_log10_at_centre"] = b["log10_at_centre"]
    out["placement_ps"] = b["placement_ps"]
    out["ser_dcd_ps"] = b["terms"]["ser_dcd_ps"][0]
    # the strobe's TIE: the quiet strobe deck's and its crosstalk (model.strobe: the strobe between
    # its quiet shields), their sum the one the estimate takes
    xt = xtalk_tie(f)
    out["dqs_tie_quiet_pp_ps"] = b["terms"]["dj_strobe_tie_ps"][0]
    out["dqs_tie_xt_pp_ps"] = xt["pp_ps"]
    out["model_dqs_tie_pp_ps"] = out["dqs_tie_quiet_pp_ps"] + xt["pp_ps"]
    out["strobe_xt_driven_neighbours"] = xt["driven_neighbours"]
    out["strobe_xt_shield_pp_mv"] = xt["shield_pp_mv"]
    out["strobe_xt_slope_mv_per_ps"] = xt["slope_mv_per_ps"]
    if lane is not None:
        # the same estimate with the lane's own strobe TIE and lock error in place of the model's
        lt, ll = lane
        bl = ber.bathtub(f, strobe_tie=(lt, "the lane's strobe TIE (given)"),
                         lock_error=(ll, "the lane's lock error (given)"))
        out["lane_dqs_tie_pp_ps"] = float(lt)
        out["lane_lock_error_ps"] = float(ll)
        out["lane_terms_timing_margin_ui"] = bl["timing_margin_ui"]

    bud = budget.budgets(f, b)
    for name, val, _, _ in bud["voltage"]:
        out[f"vbud_{name}"] = val
    for name, val, _, _ in bud["timing"]:
        out[f"tbud_{name}"] = val

    lat = int(assumed.value("loop_latency_cycles"))
    out["thr"] = thr
    out["loop_latency_cycles"] = lat
    out["start_code"] = code
    worst_on, worst_off, worst_b0 = 0.0, 0.0, 0.0
    for sign in (-1.0, +1.0):
        on = tracking.ramp_run(sl, code, cal, thr, pct=sign * pct, ramp_us=ramp_us, seed=seed,
                               latency=lat)
        off = tracking.ramp_run(sl, code, cal, thr, pct=sign * pct, ramp_us=ramp_us,
                                tracking=False, seed=seed, latency=lat)
        tag = "fall" if sign < 0 else "rise"
        out[f"track_error_{tag}_ui"] = on["error_ui"]
        out[f"track_off_error_{tag}_ui"] = off["error_ui"]
        out[f"track_code_span_{tag}"] = int(np.ptp(on["run"]["code"]))
        worst_on = max(worst_on, on["error_ui"])
        worst_off = max(worst_off, off["error_ui"])
        worst_b0 = max(worst_b0, on["error_bit0_ui"])
    out["track_error_ui"] = worst_on
    out["track_error_bit0_ui"] = worst_b0
    out["track_off_error_ui"] = worst_off
    out["ramp_pct_per_us"] = pct / ramp_us
    # the loop's slew-rate limit at the trained code (model/tracking.py slew_limit)
    sw = tracking.slew_limit(f["dline"]["delay_ps"], code, thr, n_bits=sl.n_bits)
    out["track_cycles_per_step"] = sw["cycles_per_step"]
    out["track_step_ps"] = sw["step_ps"]
    out["track_slew_ps_per_us"] = sw["slew_ps_per_us"]
    out["track_bw_mhz_01ui"] = sw["bw_mhz_01ui"]
    # the lock point of bit 0 at these codes and its sensitivity to the TX clock's duty error
    # (model/lock.py)
    # (model/lock.py); a fit without the serialiser's or the strobe's duty figures, or with no
    # vote balance in reach, prints duty_sensitivity_measured = 0 and says why on stderr
    from model.lock import DutyError, LockError, duty_sensitivity
    try:
        ds = duty_sensitivity(f, code, cal[0], seed=seed, dskw=list(sl.dskw_codes))
        for k in ("lock_ps_per_duty_ps", "lock_ps_per_duty_data_ps",
                  "lock_ps_per_duty_strobe_ps"):
            out[k] = ds[k]
        out["duty_sensitivity_measured"] = 1
    except (DutyError, LockError) as err:
        print(f"model_bench: the lock point's duty sensitivity not measured: {err}",
              file=sys.stderr)
        out["duty_sensitivity_measured"] = 0
    # the skew drawn for the sixteen bits (static part of the tracking error)
    out["skew_max_ps"] = float(np.max(np.abs(sl.skew_ps)))
    # the read deskew's result (its step ran first, above): each bit's residual against the
    # lane's bit at the trained codes, the arrival spread before the step and the worst bit's
    # 1e-12 margin
    rs = deskew.residuals(sl)
    out["bits_from_fit"] = 0 if f.get("bits") is None else 1
    out["dskw_residual_ps"] = rs["worst_ps"]
    out["dskw_residual_bit"] = rs["worst_bit"]
    out["arrival_spread_ps"] = spread
    out["dskw_out_of_range"] = len(dk["out_of_range"])
    out["timing_margin_worst_ui"] = deskew.worst_margin_ui(b, rs["worst_ps"], f["ui_ps"])
    for k in range(sl.n_bits):
        out[f"bit{k}_dskw_code"] = int(dk["codes"][k])
        out[f"bit{k}_dskw_residual_ps"] = rs["residual_ps"][k]
    # the demux clocks' skew that the strobe path puts between the sixteen bits (the word
    # crossing's budget, rtl/catrak_crossing.sv): at the trained codes and its bound at the
    # deskew range's ends (model/deskew.py clock_skew); only from the fit's per-bit section (the
    # Slice's stated fallbacks are no figure of the design: the figures are left out, said why)
    if f.get("bits") is None:
        print("model_bench: the crossing's clock skew not measured: the fit has no per-bit "
              "section (bit_arrival_ps, dskw_delay_ps)", file=sys.stderr)
    else:
        cs = deskew.clock_skew(sl.arrival_ps, sl.dskw_table_ps, list(sl.dskw_codes))
        out["crossing_clk_skew_ps"] = cs["skew_ps"]
        out["crossing_clk_skew_late_bit"] = cs["late_bit"]
        out["crossing_clk_skew_early_bit"] = cs["early_bit"]
        out["crossing_clk_skew_bound_ps"] = deskew.clock_skew_bound_ps(sl.arrival_ps,
                                                                       sl.dskw_table_ps)
        out["crossing_dskw_range_ps"] = float(np.ptp(sl.dskw_table_ps))
    tables = "\n".join([
        f"# fit source: {f['source']}",
        budget.table(bud["voltage"], f"voltage budget, corner {f['corner']} (mV at outp - outn)"),
        budget.table(bud["timing"], f"timing budget, corner {f['corner']} (ps)"),
        "# BER estimate assumes (name | value | unit | source):",
    ] + [f"# | {k} | {v[0]:.3f} | {v[1]} | {v[2]} |" for k, v in b["terms"].items()]
      + [f"# slice sources: {k}: {v}" for k, v in sl.sources.items()])
    return out, tables


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--fit", default=None, help="run the model alone on this fit.json")
    ap.add_argument("--out", default=None, help="folder for the by-hand run (build/model/CORNER)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice runs at a time in characterise (default: "
                         "catrak.spice.default_jobs(): $CATRAK_JOBS, else the cores)")
    ap.add_argument("--wirescale", type=float, default=None)
    ap.add_argument("--codes", default=None, help="codes.json of the logic's training")
    ap.add_argument("--thr", type=int, default=None, help="tracking threshold (default: stated)")
    ap.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1),
                    help="seed of the Slice's mismatch draws and the ramp's votes")
    ap.add_argument("--lane-tie-pp-ps", type=float, default=None,
                    help="a lane run's strobe TIE (dqs_lane_tie_uncorr_pp_ps), with "
                         "--lane-lock-error-ps: also print the margin with the lane's terms")
    ap.add_argument("--lane-lock-error-ps", type=float, default=None,
                    help="a lane run's lock_error_ps (with --lane-tie-pp-ps)")
    args = ap.parse_args(argv)
    if (args.lane_tie_pp_ps is None) != (args.lane_lock_error_ps is None):
        ap.error("--lane-tie-pp-ps and --lane-lock-error-ps come together")
    lane = None if args.lane_tie_pp_ps is None else (args.lane_tie_pp_ps, args.lane_lock_error_ps)
    spice.behind_flow()
    if not args.fit:
        args.jobs = spice.limit_jobs(args.jobs)

    from model.fit import FitError, load
    t0 = time.time()
    char_dir = None
    try:
        if args.fit:
            fit = load(args.fit)
        else:
            raw, base = characterise_fit(args)
            char_dir = os.path.join(base, "char")
            from model.fit import check
            fit = check(raw)
    except (FitError, spice.SpiceError, RuntimeError, OSError) as e:
        print(f"model_bench: characterisation failed: {e}", file=sys.stderr)
        return MODEL_FAIL
    except Exception as e:      # a crash in the characterisation is a failed bench
        print(f"model_bench: characterisation failed: {type(e).__name__}: {e}", file=sys.stderr)
        return MODEL_FAIL
    t1 = time.time()
    try:
        codes = load_codes(args.codes) if args.codes else None
        out, tables = evaluate(fit, thr=args.thr, seed=args.seed, codes=codes, lane=lane)
    except Exception as e:
        print(f"model_bench: model failed: {type(e).__name__}: {e}", file=sys.stderr)
        return MODEL_FAIL
    bad = [k for k, v in out.items() if not np.isfinite(v)]
    if bad:
        print(f"model_bench: non-finite figures {bad}", file=sys.stderr)
        return MODEL_FAIL
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"characterise_s = {t1 - t0:.1f}")
    print(f"model_s = {time.time() - t1:.1f}")
    if char_dir is not None:
        try:
            for ln in spice.cost_lines(char_dir):
                print(ln)
        except spice.SpiceError as e:
            print(f"model_bench: {e}", file=sys.stderr)
            return MODEL_FAIL
    print(tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
