"""The sixteen bits' per-bit offsets in the model: the fit's per-bit section (model/fit.py
bits_section), Slice.bit_offset_ps, and the read deskew's twin and figures (model/deskew.py), on
the synthetic fit (tests/cases/fit_synthetic_tt.json) with per-bit parts typed in here."""
import copy
import json
import os

import numpy as np
import pytest

from model import assumed, deskew
from model.fit import FitError, check
from model.slice import Slice

HERE = os.path.dirname(os.path.abspath(__file__))


def _fit(arrival=None, table=None, skew=None, lane=None):
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        fit = json.load(f)
    fit["bit_arrival_ps"] = [0.0] * 16 if arrival is None else list(arrival)
    fit["dskw_delay_ps"] = [20.0 + 0.5 * c for c in range(64)] if table is None else list(table)
    fit["dq_skew_ps"] = [0.0] * 16 if skew is None else list(skew)
    if lane is not None:
        fit["lane_bit"] = lane
    return fit


def test_stated_skew_set():
    s = assumed.dq_skew_ps()
    assert len(s) == 16 and s[0] == 0.0
    assert max(abs(x) for x in s) <= 1.5 and max(s) > 1.0 and min(s) < -1.0
    s3 = assumed.dq_skew_ps(3)
    assert s3[3] == 0.0 and s3[0] == s[3] and s3[5:] == s[5:]


def test_bits_section_missing_or_garbled_fails():
    base = _fit()
    assert check(base)["bits"]["lane_bit"] == 0
    for k in ("bit_arrival_ps", "dskw_delay_ps", "dq_skew_ps"):
        f = copy.deepcopy(base)
        del f[k]
        with pytest.raises(FitError, match="come together"):
            check(f)
    bad = [("bit_arrival_ps", [0.0] * 15), ("dskw_delay_ps", [1.0] * 63),
           ("dq_skew_ps", [0.0] * 15 + [float("nan")]), ("dq_skew_ps", [0.0] * 15 + [2.0]),
           ("bit_arrival_ps", [1.0] + [0.0] * 15),               # the lane bit's must be 0
           ("bit_arrival_ps", [0.0] * 15 + [50.0]),              # beyond half a UI
           ("dskw_delay_ps", [20.0 - 0.5 * c for c in range(64)]),   # falls
           ("dq_skew_ps", [0.5] + [0.0] * 15),                   # the lane bit's must be 0
           ("bit_arrival_ps", "x"), ("lane_bit", 16), ("lane_bit", True)]
    for k, v in bad:
        f = copy.deepcopy(base)
        f[k] = v
        with pytest.raises(FitError):
            check(f)
    f = copy.deepcopy(base)
    for k in ("bit_arrival_ps", "dskw_delay_ps", "dq_skew_ps"):
        del f[k]
    f["lane_bit"] = 0
    with pytest.raises(FitError):
        check(f)


def test_without_the_section_the_offsets_are_the_drawn_skew():
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        fit = json.load(f)
    s = Slice(fit, seed=1)
    assert check(fit)["bits"] is None
    for b in (0, 3, 15):
        assert s.bit_offset_ps(b) == 0.0
        assert s.bit_instant_ps(b) == s.skew_ps[b]
        assert s.bit_instant_ps(b, 34) == pytest.approx(s.skew_ps[b] + 1.0)


def test_bit_offset_known_answer():
    arr = [0.0] * 16
    arr[4] = -6.0
    skew = [0.0] * 16
    skew[4] = 1.0
    table = [20.0 + 0.5 * c + (0.3 if c == 40 else 0.0) for c in range(64)]
    s = Slice(_fit(arr, table, skew), seed=1)
    assert s.bit_offset_ps(4) == pytest.approx(-7.0)
    assert s.bit_offset_ps(4, 40) == pytest.approx(-7.0 + 4.3)
    assert s.bit_offset_ps(4, 20) == pytest.approx(-7.0 - 6.0)
    s.set_dskw_codes([32] * 4 + [46] + [32] * 11)
    assert s.bit_offset_ps(4) == pytest.approx(0.0)
    # the phase moves with it, one to one
    p46 = s.phase_ps(4, 64)
    s.set_dskw_codes([32] * 16)
    assert p46 - s.phase_ps(4, 64) == pytest.approx(7.0)
    with pytest.raises(ValueError):
        s.set_dskw_codes([64] + [32] * 15)


def test_residuals_and_worst_bit_both_orders():
    arr = [0.0] * 16
    arr[2], arr[11] = 1.5, -2.5
    s = Slice(_fit(arr), seed=1)
    r = deskew.residuals(s)
    assert (r["worst_bit"], r["worst_ps"]) == (11, pytest.approx(2.5))
    assert r["residual_ps"][2] == pytest.approx(1.5)
    arr[2], arr[11] = 2.5 + 1.0, -2.5
    s = Slice(_fit(arr), seed=1)
    r = deskew.residuals(s)
    assert (r["worst_bit"], r["worst_ps"]) == (2, pytest.approx(3.5))
    assert deskew.arrival_spread_ps(s) == pytest.approx(6.0)


def test_worst_margin_known_answer():
    b = {"opening_ps": (-30.0, 30.0, 60.0), "placement_ps": 2.0}
    assert deskew.worst_margin_ui(b, 0.0, 80.0) == pytest.approx(56.0 / 80.0)
    assert deskew.worst_margin_ui(b, -3.0, 80.0) == pytest.approx(50.0 / 80.0)
    assert deskew.worst_margin_ui(b, 40.0, 80.0) == 0.0


def test_the_step_undoes_the_arrivals():
    # arrivals of several ps both ways (against the 0.5 ps a code table): the step's codes put
    # every bit back within about one code of the lane's bit
    arr = [0.0, 3.0, -4.0, 1.0, -2.0, 5.0, 0.5, -1.5, 2.5, -3.5, 4.0, -0.5, 1.5, -5.0, 2.0, -1.0]
    s = Slice(_fit(arr, skew=assumed.dq_skew_ps()), seed=1)
    before = deskew.residuals(s)["worst_ps"]
    r = deskew.train_dskw(s, deskew.ref_trims(s))
    assert r["out_of_range"] == []
    res = deskew.residuals(s)
    assert before > 5.0
    assert res["worst_ps"] < 1.5
    # the later bit gets the smaller code (a larger code delays the bit's clock)
    assert r["codes"][5] < r["codes"][13]


def test_out_of_range_is_reported():
    arr = [0.0] * 16
    arr[6] = 30.0          # 60 codes of 0.5 ps: beyond the range
    s = Slice(_fit(arr), seed=1)
    r = deskew.train_dskw(s, deskew.ref_trims(s))
    assert 6 in r["out_of_range"]


def test_lane_bit_on_another_tap():
    # the lane's bit on tap 3: the Slice's bit 0 takes tap 3's figures, its bit 3 tap 0's
    arr = [0.0] * 16
    arr[0], arr[5] = -2.0, 1.0
    skew = [0.0] * 16
    skew[0], skew[5] = 0.7, -0.3
    s = Slice(_fit(arr, skew=skew, lane=3), seed=1)
    assert s.tap_of_bit[:6] == [3, 1, 2, 0, 4, 5]
    assert s.bit_offset_ps(0) == 0.0
    assert s.bit_offset_ps(3) == pytest.approx(-2.7)
    assert s.bit_offset_ps(5) == pytest.approx(1.3)


def test_the_model_bench_prints_the_deskew_figures():
    from catrak.model_bench import evaluate
    arr = [0.0, 3.0, -4.0, 1.0, -2.0, 5.0, 0.5, -1.5, 2.5, -3.5, 4.0, -0.5, 1.5, -5.0, 2.0, -1.0]
    out, _ = evaluate(_fit(arr, skew=assumed.dq_skew_ps()))
    assert out["bits_from_fit"] == 1
    assert out["arrival_spread_ps"] == pytest.approx(10.0)
    assert 0.0 <= out["dskw_residual_ps"] < 1.5 and out["dskw_out_of_range"] == 0
    assert 0.0 < out["timing_margin_worst_ui"] <= out["timing_margin_ui"]
    assert out["timing_margin_ui"] - out["timing_margin_worst_ui"] == pytest.approx(
        2 * out["dskw_residual_ps"] / 83.333, abs=1e-3)


def test_clock_skew_known_answer_both_orders():
    table = [20.0 + 0.5 * c for c in range(64)]
    arr = [0.0] * 16
    arr[3], arr[9] = 2.0, -1.5
    codes = [32] * 16
    codes[3], codes[9], codes[12] = 30, 40, 28         # -1, +4, -2 ps against code 32
    r = deskew.clock_skew(arr, table, codes)
    assert r["clock_ps"][3] == pytest.approx(1.0) and r["clock_ps"][9] == pytest.approx(2.5)
    assert (r["late_bit"], r["early_bit"], r["skew_ps"]) == (9, 12, pytest.approx(4.5))
    codes[9], codes[12] = 24, 36                       # the other way: -4, +2 ps
    r = deskew.clock_skew(arr, table, codes)
    assert (r["late_bit"], r["early_bit"], r["skew_ps"]) == (12, 9, pytest.approx(7.5))
    # every code at 32: the arrival spread alone
    assert deskew.clock_skew(arr, table, [32] * 16)["skew_ps"] == pytest.approx(3.5)


def test_clock_skew_bound_is_the_range_ends():
    table = [20.0 + 0.5 * c + 0.01 * c * c for c in range(64)]     # range 31.5 + 39.69 ps
    arr = [0.0] * 16
    arr[5], arr[14] = 1.25, -2.0
    bound = deskew.clock_skew_bound_ps(arr, table)
    assert bound == pytest.approx(3.25 + 71.19)
    # reached with the latest bit at code 63 and the earliest at code 0, never passed
    codes = [32] * 16
    codes[5], codes[14] = 63, 0
    assert deskew.clock_skew(arr, table, codes)["skew_ps"] == pytest.approx(bound)
    codes[5], codes[14] = 0, 63
    assert deskew.clock_skew(arr, table, codes)["skew_ps"] == pytest.approx(71.19 - 3.25)
    rng = np.random.default_rng(3)
    for _ in range(20):
        c = [int(x) for x in rng.integers(0, 64, 16)]
        assert deskew.clock_skew(arr, table, c)["skew_ps"] <= bound + 1e-9


def test_clock_skew_missing_or_garbled_fails():
    table = [20.0 + 0.5 * c for c in range(64)]
    arr = [0.0] * 16
    for a, t, c in ((None, table, [32] * 16), ([0.0], table, [32]), (arr[:15] + [float("nan")],
                     table, [32] * 16), (arr, table[:63], [32] * 16), (arr, None, [32] * 16),
                    (arr, table, [32] * 15), (arr, table, [32] * 15 + [64]), (arr, table, None),
                    (arr, table, [32] * 15 + [None]), (arr, table, [32] * 15 + [True]),
                    (arr, table, [32] * 15 + [31.5]), ("x", table, [32] * 16)):
        with pytest.raises(deskew.DeskewError):
            deskew.clock_skew(a, t, c)
    for a, t in ((None, table), ([0.0], table), (arr, table[:63]), (arr, [float("inf")] * 64),
                 (arr, None)):
        with pytest.raises(deskew.DeskewError):
            deskew.clock_skew_bound_ps(a, t)


def test_the_model_bench_runs_its_figures_at_the_trained_codes():
    # every bit but the lane's 6 ps late: the step moves them back and the lane's bit off 32, so
    # the delay and cal codes trained after it, and the lock point at them, are those of the
    # trained codes and not of every code at 32
    from catrak.model_bench import evaluate
    from model.lock import lock_error
    from model.tracking import train_codes
    fit = _fit([0.0] + [6.0] * 15)
    out, _ = evaluate(fit)
    codes = [out[f"bit{k}_dskw_code"] for k in range(16)]
    assert codes[0] != 32 and out["dskw_out_of_range"] == 0
    s = Slice(fit, seed=1)
    at32 = train_codes(s)
    s.set_dskw_codes(codes)
    code, cal = train_codes(s)
    assert out["start_code"] == code != at32[0]
    le = lock_error(fit, codes=(code, cal), plant=s)
    assert out["model_lock_point_ps"] == pytest.approx(le["lock_point_ps"])
    # the crossing's figures: the skew at these codes and its bound (arrival spread 6 ps plus the
    # 31.5 ps table)
    cs = deskew.clock_skew(s.arrival_ps, s.dskw_table_ps, codes)
    assert out["crossing_clk_skew_ps"] == pytest.approx(cs["skew_ps"]) and cs["skew_ps"] < 2.0
    assert out["crossing_clk_skew_bound_ps"] == pytest.approx(6.0 + 31.5)
    assert out["crossing_dskw_range_ps"] == pytest.approx(31.5)


def test_the_model_bench_leaves_out_the_crossing_figures_without_the_bits(capsys):
    from catrak.model_bench import evaluate
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        fit = json.load(f)
    out, _ = evaluate(fit)
    assert out["bits_from_fit"] == 0
    assert not [k for k in out if k.startswith("crossing_")]
    assert "crossing's clock skew not measured" in capsys.readouterr().err


def test_common_eye_prefers_a_whole_run():
    class Fake:
        n_bits = 1

        def __init__(self, ok):
            self.ok = ok

        def data_error_p(self, b, sd, c, trim):
            return 0.0 if self.ok(c) else 1.0
    # a longer run cut by code 0, a shorter whole one: the whole one
    assert deskew.common_eye(Fake(lambda c: c <= 30 or 60 <= c <= 80), [0, 0]) == (60, 80)
    # only cut runs: the longest
    assert deskew.common_eye(Fake(lambda c: c <= 30 or c >= 120), [0, 0]) == (0, 30)
    assert deskew.common_eye(Fake(lambda c: False), [0, 0]) is None
