"""cocotb benches of catrak_logic closed around the model (model.slice.Slice at the fit in
LOGIC_FIT), through the plant in plant.py. Each case says what it checks; the references are
independent Python: the model's own best codes (logic_env.ref_*), catrak.trimsearch for the
search and model.tracking for the loop.

Environment: LOGIC_FIT (fit json), LOGIC_SLICE_SEED, LOGIC_PLANT_SEED, LOGIC_OUT (folder for the
cases' figures, one json per case)."""
import json
import os

import numpy as np
import cocotb

from model.slice import Slice
from model import tracking
from logic_env import (Env, load_fit, ref_trim, ref_eye, ref_cal, CYCLE_US, DLINE, CTRL)

FIT = os.environ.get("LOGIC_FIT", "")
SLICE_SEED = int(os.environ.get("LOGIC_SLICE_SEED", "1"))
PLANT_SEED = int(os.environ.get("LOGIC_PLANT_SEED", "1"))
OUT = os.environ.get("LOGIC_OUT", ".")
TIMEOUTS = {"trim": 2048, "scan": 16384, "dskw": 1024, "cal": 1024, "track": 4096, "verify": 4096}
MAX_CYCLES = sum(TIMEOUTS.values()) + TIMEOUTS["scan"] + 64   # the scan runs twice


def make_slice():
    if not os.path.isfile(FIT):
        raise AssertionError(f"fit file missing: {FIT!r}")
    fit = load_fit(FIT)
    return fit, Slice(fit, seed=SLICE_SEED)


def save(name, data):
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, f"{name}.json"), "w") as f:
        json.dump(data, f, indent=1, default=float)


def quiet_rx_err(dut):
    """Drive catrak_logic's rx_err input to 0 from the start where the design has that port, so
    that the benches run on the design with and without it."""
    if hasattr(dut, "rx_err"):
        dut.rx_err.value = 0


async def trained(dut, slc, fit, log_every=0):
    quiet_rx_err(dut)
    env = Env(dut, slc, plant_seed=PLANT_SEED, log_every=log_every)
    await env.start()
    await env.configure(timeouts=TIMEOUTS)
    r = await env.train(MAX_CYCLES)
    return env, r


def codes_against_model(slc, r):
    """A training's result r against the model's best: every step passed, each of the 32 trims and
    the 16 cals within 1 code and the eye's centre within 1 code (the tolerances train_normal
    states). Returns (list of what is off, the model's eye)."""
    bad = []
    if r["steps"] != {"trim": "pass", "scan": "pass", "dskw": "pass", "cal": "pass", "track": "pass", "verify": "pass"}:
        bad.append(f"steps {r['steps']}")
    for s in range(32):
        ref = ref_trim(slc, s // 2, s % 2)
        if abs(r["trim"][s] - ref) > 1:
            bad.append(f"trim[{s}] {r['trim'][s]} vs model {ref}")
    eye = ref_eye(slc, r["trim"], dskw=r["dskw"])
    if eye is None or abs(r["centre"] - eye[2]) > 1:
        bad.append(f"centre {r['centre']} vs model eye {eye}")
    for b in range(16):
        ref = ref_cal(slc, b, r["centre"], dskw=r["dskw"][b])
        if abs(r["cal"][b] - ref) > 1:
            bad.append(f"cal[{b}] {r['cal'][b]} vs model {ref}")
    return bad, eye


@cocotb.test()
async def train_normal(dut):
    """At the fit as it is, training ends with all six steps passing within its time-outs; each
    trim within 1 of the model's best, the delay code within 1 of the centre of the model's common
    eye, each cal within 1 of the model's best at the trained code (the cal whose + share is
    nearest 0.5), no bit flagged.

    The centre's and the cal's tolerances are the spread of the steps' own Python twins
    (tests/cocotb/train_twins.py: the logic's rules on the plant's own noise) on this plant at
    the synthetic typical fit, slice seed 1, with the trims, deskew codes and centre the logic
    found (run by hand, not by the bench). Before the deskew step existed (every bit at 32): the
    scan's twin over 1000 seeds put the centre at 66 (212), 67 (783) and 68 (5) against the
    model's 67, so 1 and no less; the calibration's twin at code 67 over 300 seeds was off the
    model's best by 1 in 605 of the 4800 bit results (every bit at least once) and by 2 once (bit
    7, whose + share is 0.447 at 14 and 0.516 at 15), so 1: no bit can be held to 0. With the
    deskew (the second scan's eye, the codes 27 23 27 29 29 38 27 24 25 28 23 25 29 27 27 25 of this
    case's training): the scan's twin over 1000 seeds gave 66 (2), 67 (770) and 68 (228) against
    the model's 67; the calibration's twin at 67 over 300 seeds was off by 1 in 786 of 4800 and
    never by 2. So 1 for both still.

    The deskew: the sixteen bits' sampling points against their own eye centres (the model's
    phase_ps at the trained centre) must spread less than half as much with the trained DSKW
    codes as with every code at 32, no bit flagged out of range."""
    fit, slc = make_slice()
    env, r = await trained(dut, slc, fit)
    save("train_normal", r)
    bad, eye = codes_against_model(slc, r)
    if r["dline"] != r["centre"] and r["steps"]["track"] != "pass":
        bad.append("dline is not the centre")
    if r["cal_fail"]:
        bad.append(f"cal_fail {r['cal_fail']:#06x}")
    # the deskew: the sixteen bits' sampling points against their own eye centres (the model's
    # phase) at the trained centre spread less than half as much with the trained DSKW codes as
    # with every code at 32 (7.23 ps against 1.54 ps at this fit and seed; a
    # deskew of the wrong sign doubles the spread instead)
    ph32 = [slc.phase_ps(b, r["centre"], dskw=32) for b in range(16)]
    phd = [slc.phase_ps(b, r["centre"], dskw=r["dskw"][b]) for b in range(16)]
    sp32, spd = max(ph32) - min(ph32), max(phd) - min(phd)
    if r["dskw_fail"] or not spd < sp32 / 2:
        bad.append(f"deskew: DSKW_FAIL {r['dskw_fail']:#x}, spread {spd:.2f} ps with the codes "
                   f"{r['dskw']}, {sp32:.2f} ps at 32")
    save("train_normal_deskew", {"spread_ps_at_32": sp32, "spread_ps_trained": spd,
                                 "phase_ps_at_32": ph32, "phase_ps_trained": phd})
    dut._log.info("steps %s cycles %d centre %d eye %s model eye %s", r["steps"], r["cycles"],
                  r["centre"], (r["eye_start"], r["eye_end"]), eye)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def cal_cannot_succeed(dut):
    """A detector offset beyond the cal range (bit 5's detector 25 ps off; the cal table spans
    about +-10 ps): trim and scan pass, cal ends in fail with bit 5 flagged alone, tracking is
    not run, bit 5's cal is at the end of the range the model's balance lies beyond (the model's
    best), the other fifteen cal codes are within 1 of the model's best at the trained code, and
    the sequencer finishes within the cal step's time-out."""
    fit, slc = make_slice()
    slc.pd_off_ps[5] += 25.0
    env, r = await trained(dut, slc, fit)
    save("cal_cannot_succeed", r)
    assert r["steps"] == {"trim": "pass", "scan": "pass", "dskw": "pass", "cal": "fail", "track": "not run", "verify": "not run"}, r["steps"]
    assert r["cal_fail"] == 1 << 5, f"cal_fail {r['cal_fail']:#06x}, bit 5 alone expected"
    ref5 = ref_cal(slc, 5, r["centre"])
    assert ref5 in (0, 15) and r["cal"][5] == ref5, f"bit 5 cal {r['cal'][5]}, model's end {ref5}"
    bad = [(b, r["cal"][b], ref_cal(slc, b, r["centre"])) for b in range(16)
           if b != 5 and abs(r["cal"][b] - ref_cal(slc, b, r["centre"])) > 1]
    assert not bad, f"other bits off the model's best cal (bit, cal, model): {bad}"
    assert r["cycles"] < TIMEOUTS["trim"] + TIMEOUTS["scan"] + TIMEOUTS["cal"]
    assert r["busy"] == 0 and r["done"] == 1


@cocotb.test()
async def trim_out_of_range(dut):
    """Sampler 7 (bit 3, odd) with a 150 mV offset, beyond the trim range: the trim step fails
    with exactly sampler 7 flagged (catrak.trimsearch.sar flags the same one on the model's
    expected counts) and the sequencer finishes without a scan."""
    from catrak.trimsearch import sar
    fit, slc = make_slice()
    slc.sa_off_mv[3, 1] += 150.0
    env, r = await trained(dut, slc, fit)
    save("trim_out_of_range", r)
    ref = 0
    for s in range(32):
        _, fail = sar(lambda k: int(round(64 * slc.sampler_p1(s // 2, s % 2, k))))
        ref |= int(fail) << s
    assert r["steps"] == {"trim": "fail", "scan": "not run", "dskw": "not run", "cal": "not run", "track": "not run", "verify": "not run"}, r["steps"]
    assert r["trim_fail"] == ref == (1 << 7), f"trim_fail {r['trim_fail']:#x}, Python {ref:#x}"


@cocotb.test()
async def timeout_fires(dut):
    """Words stop arriving (rx_valid low) once the trim step has passed: the scan step ends in
    its time-out (result 3, its count set to 4000, above the 3400 cycles a scan takes) and the
    sequencer finishes that count of cycles after the trim step."""
    fit, slc = make_slice()
    quiet_rx_err(dut)
    env = Env(dut, slc, plant_seed=PLANT_SEED)
    await env.start()
    to = dict(TIMEOUTS, scan=4000)
    await env.configure(timeouts=to)
    await env.write(CTRL, 1)
    n = 0
    while int(dut.zero_in.value) == 1 or n < 4:
        await env.run_cycles(1)
        n += 1
        assert n < TIMEOUTS["trim"] + 10, "trim step never ended"
    env.plant.valid = False
    m = 0
    while not int(dut.done.value):
        await env.run_cycles(1)
        m += 1
        assert m <= to["scan"] + 8, "scan step did not time out (hang)"
    r = await env.results()
    save("timeout_fires", r)
    assert r["steps"] == {"trim": "pass", "scan": "timeout", "dskw": "not run", "cal": "not run", "track": "not run", "verify": "not run"}, r["steps"]
    assert abs(m - to["scan"]) <= 8, f"finished {m} cycles after trim, time-out {to['scan']}"


async def ramp_run(dut, env, slc, r, latency):
    """After training r: the supply ramps by -5 % in 1 us (0.1 us after now, 0.3 us after it
    ends) with tracking on; bit 0's code and sampling point each cycle, and the model's tracking
    twin (model.tracking.run) on the same plant, codes and threshold with the loop's `latency`
    cycles. Returns dict(code0, codes, times, phase (ps), drift_ps, step_ps, moved (codes),
    err_ui (bit 0's worst from its eye centre after the ramp starts), twin, twin_err (UI))."""
    pre, ramp, tail = 0.1, 1.0, 0.3
    t0 = env.cycle * CYCLE_US
    slc.set_ramp(-5.0, start_us=t0 + pre, duration_us=ramp)
    env.plant.ramp = True
    code0 = int(dut.dline.value)
    n = int(round((pre + ramp + tail) / CYCLE_US))
    codes, phase, times = [], [], []
    for _ in range(n):
        await env.run_cycles(1)
        t = env.cycle * CYCLE_US
        line = env.plant.hist[0][1]
        codes.append(line)
        times.append(t)
        phase.append(slc.phase_ps(0, line, t))
    drift_ps = slc.phase_ps(0, code0, t0 + pre + ramp) - slc.phase_ps(0, code0, t0)
    step_ps = (slc.delay[-1] - slc.delay[0]) / 127
    err_ui = max(abs(p) for p, t in zip(phase, times) if t >= t0 + pre) / slc.ui
    twin = tracking.run(slc, code0, r["cal"], r["thr"], n, latency=latency, seed=PLANT_SEED,
                        t0_us=t0, bits=None)
    m = twin["t_us"] >= t0 + pre
    twin_err = float(np.abs(twin["phase_ps"][m, 0]).max() / slc.ui)
    slc.clear_ramp()
    return {"code0": code0, "codes": codes, "times": times, "phase": phase, "drift_ps": drift_ps,
            "step_ps": step_ps, "moved": code0 - codes[-1], "err_ui": err_ui, "twin": twin,
            "twin_err": twin_err}


@cocotb.test()
async def tracking_follows_drift(dut):
    """After training, the supply ramps by -5 % in 1 us: with tracking on, the delay code follows
    the drift (it moves at least 80 % of the model's drift in codes) and bit 0's sampling point
    stays within 0.15 UI of its eye centre; the model's tracking twin (model.tracking.run) on the
    same plant, codes and threshold stays within 0.05 UI of the same figure and its mean code over
    the last 0.2 us lies within 2.5 codes of the logic's."""
    fit, slc = make_slice()
    env, r = await trained(dut, slc, fit, log_every=8)
    assert r["steps"]["track"] == "pass", r["steps"]
    rr = await ramp_run(dut, env, slc, r, latency=8)
    code0, codes, times, phase = rr["code0"], rr["codes"], rr["times"], rr["phase"]
    drift_ps, step_ps, moved = rr["drift_ps"], rr["step_ps"], rr["moved"]
    err_ui, twin, twin_err = rr["err_ui"], rr["twin"], rr["twin_err"]
    save("tracking_follows_drift", {"code0": code0, "codes": codes[::8], "t_us": times[::8],
                                    "phase_ps": phase[::8], "drift_ps": drift_ps, "err_ui": err_ui,
                                    "twin_err_ui": twin_err, "twin_codes": [int(c) for c in twin["code"][::8]],
                                    "train_log": env.log, "train": r})
    dut._log.info("drift %.1f ps (%.1f codes), moved %d codes, error %.3f UI, twin %.3f UI",
                  drift_ps, drift_ps / step_ps, moved, err_ui, twin_err)
    bad = []
    if abs(moved) < 0.8 * abs(drift_ps / step_ps) or np.sign(moved) != np.sign(drift_ps):
        bad.append(f"code moved {moved}, drift {drift_ps / step_ps:.1f} codes")
    if err_ui > 0.15:
        bad.append(f"bit 0 off by {err_ui:.3f} UI")
    if abs(err_ui - twin_err) > 0.05:
        bad.append(f"twin error {twin_err:.3f} UI vs logic {err_ui:.3f}")
    k = int(round(0.2 / CYCLE_US))
    tail_logic, tail_twin = float(np.mean(codes[-k:])), float(np.mean(twin["code"][-k:]))
    if abs(tail_logic - tail_twin) > 2.5:
        bad.append(f"mean code at the end: twin {tail_twin:.1f}, logic {tail_logic:.1f}")
    assert not bad, "; ".join(bad)


@cocotb.test()
async def trim_timeout(dut):
    """No words arrive at all (rx_valid low from the start): the trim step ends in its time-out
    (result 3) exactly its count of cycles after the start, and nothing after it runs."""
    fit, slc = make_slice()
    quiet_rx_err(dut)
    env = Env(dut, slc, plant_seed=PLANT_SEED)
    env.plant.valid = False
    await env.start()
    await env.configure(timeouts=TIMEOUTS)
    await env.write(CTRL, 1)
    m = 0
    while not int(dut.done.value):
        await env.run_cycles(1)
        m += 1
        assert m <= TIMEOUTS["trim"] + 8, "trim step did not time out (hang)"
    r = await env.results()
    save("trim_timeout", r)
    assert r["steps"] == {"trim": "timeout", "scan": "not run", "dskw": "not run", "cal": "not run", "track": "not run", "verify": "not run"}, r["steps"]
    assert abs(r["cycles"] - TIMEOUTS["trim"]) <= 2, f"cycles {r['cycles']}, time-out {TIMEOUTS['trim']}"


@cocotb.test()
async def cal_timeout(dut):
    """The cal step's time-out set below the about 450 cycles the calibration takes (100): trim
    and scan pass, the cal step ends in its time-out and tracking is not run."""
    fit, slc = make_slice()
    quiet_rx_err(dut)
    env = Env(dut, slc, plant_seed=PLANT_SEED)
    await env.start()
    await env.configure(timeouts=dict(TIMEOUTS, cal=100))
    r = await env.train(MAX_CYCLES)
    save("cal_timeout", r)
    assert r["steps"] == {"trim": "pass", "scan": "pass", "dskw": "pass", "cal": "timeout", "track": "not run", "verify": "not run"}, r["steps"]
