"""Training: the SystemVerilog sequencer (rtl/catrak_logic.sv, on Icarus with cocotb) run against
the model (model.slice.Slice) of a fit, and the codes it found.

    python3 -m catrak.train --fit FIT.json --out DIR [--seed 1] [--corner X] [--track-us 0]

Runs tests/cocotb/tb_train.py (the logic bench's plant and driver, tests/cocotb/logic_env.py):
reset, then training with its steps (trim search, read eye scan, per-bit read deskew and the
scan again, detector calibration by search at the eye's centre, tracking on until a lock, a PRBS
check with tracking on). Nothing of the fit is written to the logic: the model is only
the plant the logic trains against.
Writes DIR/codes.json:

    {"dline": int, "trim": [[even, odd] x16], "cal": [16 ints], "dskw": [16 ints],
     "bit0": {"trim_e": int, "trim_o": int, "cal": int, "dskw": int},
     "steps": {"trim": "pass"|"fail"|"timeout"|"not run", "scan": ..., "dskw": ..., "cal": ...,
               "track": ..., "verify": ...},
     "training_time_us": float, "cycles": int, "eye": {...} | null, "trim_fail_samplers": [...],
     "cal_fail_bits": [...], "dskw_fail_bits": [...], "errors": [...], "source": "..."}

and prints `name = number` lines: dline_code, trim_e, trim_o, cal (bit 0, the lane's own bit),
dskw_0 .. dskw_15 (each bit's read deskew code, DSKW[i]), training_time_us, cycles, one fail flag
a step (trim_fail, scan_fail, dskw_fail, cal_fail, track_fail, verify_fail: 1 when the step did
not pass), trim_fail_samplers, cal_fail_bits and dskw_fail_bits. The codes are
those in the logic's registers when training ended
(dline: the trained eye centre, the EYE register's, which the sequencer wrote to the delay
line: the second scan's, after the deskew; without a passed scan, the DLINE register). "eye"
holds the common eye's first and last
code and whether it is whole (not cut by the code range; null without a passed scan);
"trim_fail_samplers" (s = 2 bit + side), "cal_fail_bits" and "dskw_fail_bits" (a bit's deskew out
of range) list what the logic flagged, "errors"
the ERR register's sticky flags by name (start_while_busy, tracking_pinned, aborted,
write_while_busy, crossing_error), and
the lines trim_fail_samplers and cal_fail_bits count them. The training time
is the CYCLES register (start to finish) at 750 MHz.

A failed training step is a result, not a crash: codes.json is written and the exit status is 0.
A missing or garbled fit, a corner that is not the fit's, a missing simulator or a crashed
simulation exits non-zero and writes no codes.json.
"""
import argparse
import json
import os
import sys

from catrak import logicbench

CLOCK_MHZ = 750.0
STEPS = ("trim", "scan", "dskw", "cal", "track", "verify")
RESULTS = ("pass", "fail", "timeout", "not run")
# the ERR register's bits (rtl/catrak_regs.sv), bit 0 first
ERRORS = ("start_while_busy", "tracking_pinned", "aborted", "write_while_busy", "crossing_error")


class TrainError(RuntimeError):
    pass


def training_time_us(cycles):
    """Training time in us from the CYCLES register at 750 MHz."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise TrainError(f"cycles {cycles!r} is not a count")
    return cycles / CLOCK_MHZ


def _code(v, top, what):
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= top:
        raise TrainError(f"{what} = {v!r} is not an integer 0..{top}")
    return v


def codes_from_results(raw, source):
    """codes.json's dict from the bench's raw results (raw.json's "results"). Raises TrainError
    on a missing key or a value out of range."""
    try:
        trim = [_code(raw["trim"][s], 31, f"trim[{s}]") for s in range(32)]
        cal = [_code(raw["cal"][b], 15, f"cal[{b}]") for b in range(16)]
        dskw = [_code(raw["dskw"][b], 63, f"dskw[{b}]") for b in range(16)]
        steps = {k: raw["steps"][k] for k in STEPS}
        # the trained code is the eye's centre; tracking, once on, moves the register from it
        dline = _code(raw["centre"] if steps["scan"] == "pass" else raw["dline"], 127, "dline")
        eye = {"start": _code(raw["eye_start"], 127, "eye_start"),
               "end": _code(raw["eye_end"], 127, "eye_end"),
               "whole": bool(_code(raw["eye_whole"], 1, "eye_whole"))}
        trim_fail = _code(raw["trim_fail"], (1 << 32) - 1, "trim_fail")
        cal_fail = _code(raw["cal_fail"], (1 << 16) - 1, "cal_fail")
        dskw_fail = _code(raw["dskw_fail"], (1 << 16) - 1, "dskw_fail")
        err = _code(raw["err"], 31, "err")
        cycles = raw["cycles"]
        if len(raw["trim"]) != 32 or len(raw["cal"]) != 16 or len(raw["dskw"]) != 16:
            raise TrainError("trim needs 32 codes, cal and dskw 16 each")
    except (KeyError, TypeError, IndexError) as e:
        raise TrainError(f"raw results: missing or garbled entry ({e!r})") from e
    for k, v in steps.items():
        if v not in RESULTS:
            raise TrainError(f"step {k}: result {v!r} is not one of {RESULTS}")
    if raw.get("done") != 1 or raw.get("busy") != 0:
        raise TrainError("the sequencer had not finished when the registers were read")
    return {"dline": dline, "trim": [[trim[2 * b], trim[2 * b + 1]] for b in range(16)],
            "cal": cal, "dskw": dskw,
            "bit0": {"trim_e": trim[0], "trim_o": trim[1], "cal": cal[0], "dskw": dskw[0]},
            "steps": steps, "training_time_us": training_time_us(cycles), "cycles": cycles,
            "eye": eye if steps["scan"] == "pass" else None,
            "trim_fail_samplers": [s for s in range(32) if trim_fail >> s & 1],
            "cal_fail_bits": [b for b in range(16) if cal_fail >> b & 1],
            "dskw_fail_bits": [b for b in range(16) if dskw_fail >> b & 1],
            "errors": [n for k, n in enumerate(ERRORS) if err >> k & 1], "source": source}


def lines(codes):
    """The printed `name = number` lines of a codes dict."""
    out = [f"dline_code = {codes['dline']}", f"trim_e = {codes['bit0']['trim_e']}",
           f"trim_o = {codes['bit0']['trim_o']}", f"cal = {codes['bit0']['cal']}"]
    out += [f"dskw_{b} = {v}" for b, v in enumerate(codes["dskw"])]
    out += [f"training_time_us = {codes['training_time_us']:.4f}", f"cycles = {codes['cycles']}"]
    out += [f"{k}_fail = {0 if codes['steps'][k] == 'pass' else 1}" for k in STEPS]
    out += [f"trim_fail_samplers = {len(codes['trim_fail_samplers'])}",
            f"cal_fail_bits = {len(codes['cal_fail_bits'])}",
            f"dskw_fail_bits = {len(codes['dskw_fail_bits'])}"]
    return out


def check_fit(path, corner):
    """Read the fit and check its corner; returns the fit dict."""
    try:
        with open(path) as f:
            fit = json.load(f)
    except (OSError, ValueError) as e:
        raise TrainError(f"fit {path}: {e}") from e
    if not isinstance(fit, dict) or "corner" not in fit:
        raise TrainError(f"fit {path}: no corner")
    if corner and fit["corner"] != corner:
        raise TrainError(f"fit {path} is for corner {fit['corner']!r}, not {corner!r}")
    try:
        from model.fit import check
        check(fit)
    except ImportError as e:
        raise TrainError("the model (model.fit) is missing") from e
    except ValueError as e:
        raise TrainError(f"fit {path}: {e}") from e
    return fit


def train(fit_path, out_dir, seed=1, corner=None, track_us=0.0, log_every=4):
    """Run the training; write out_dir/raw.json (the bench's) and out_dir/codes.json; return
    the codes dict."""
    fit_path = os.path.abspath(fit_path)
    out_dir = os.path.abspath(out_dir)
    fit = check_fit(fit_path, corner)
    os.makedirs(out_dir, exist_ok=True)
    raw_path = os.path.join(out_dir, "raw.json")
    if os.path.exists(raw_path):
        os.remove(raw_path)
    env = {"TRAIN_FIT": fit_path, "TRAIN_SEED": str(int(seed)), "TRAIN_OUT": out_dir,
           "TRAIN_TRACK_US": str(float(track_us)), "TRAIN_LOG_EVERY": str(int(log_every))}
    try:
        r = logicbench.run_bench("sim", "catrak_logic", logicbench.rtl(*logicbench.LOGIC_SRC),
                                 "tb_train", out_dir, extra_env=env)
    except logicbench.BenchError as e:
        raise TrainError(str(e)) from e
    if [c["passed"] for c in r] != [True]:
        raise TrainError(f"the training bench failed: {r}")
    try:
        with open(raw_path) as f:
            raw = json.load(f)
    except (OSError, ValueError) as e:
        raise TrainError(f"{raw_path}: {e}") from e
    src = (f"catrak.train: rtl/catrak_logic.sv on Icarus (cocotb) against model.slice.Slice "
           f"(seed {int(seed)}) at {os.path.basename(fit_path)}, corner {fit['corner']}; fit: "
           f"{fit.get('source', 'no source given')}")
    codes = codes_from_results(raw.get("results"), src)
    with open(os.path.join(out_dir, "codes.json"), "w") as f:
        json.dump(codes, f, indent=1)
    return codes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fit", required=True, help="fit.json of the corner (catrak.characterise)")
    ap.add_argument("--out", required=True, help="folder for codes.json")
    ap.add_argument("--seed", type=int, default=1, help="the model's mismatch draw and the plant's RNG")
    ap.add_argument("--corner", default=None, help="the fit's corner (checked)")
    ap.add_argument("--track-us", type=float, default=0.0,
                    help="tracking time after training, for the trace (codes.json holds the "
                         "codes at the end of training)")
    args = ap.parse_args(argv)
    try:
        codes = train(args.fit, args.out, args.seed, args.corner, args.track_us)
    except TrainError as e:
        print(f"train: {e}", file=sys.stderr)
        return 1
    print(f"# {codes['source']}")
    print("# steps: " + ", ".join(f"{k} {v}" for k, v in codes["steps"].items()))
    for ln in lines(codes):
        print(ln)
    return 0


if __name__ == "__main__":
    sys.exit(main())
