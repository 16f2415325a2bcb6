"""model/lock.py: the lock point at held codes and its duty sensitivity, on the synthetic ss fit
(tests/cases/fit_synthetic_ss.json) with the serialiser's duty figures added here."""
import copy
import json
import os

import pytest

from model import lock
from model.slice import Slice

HERE = os.path.dirname(os.path.abspath(__file__))
FIT = os.path.join(HERE, "cases", "fit_synthetic_ss.json")
CODE, CAL = 65, 6     # the model's own trained codes for bit 0 of this fit (tracking.train_codes)


def _fit(high=86.0, t6_shift=0.0):
    with open(FIT) as f:
        g = json.load(f)
    g["tx"]["clk_high_ps"] = high
    g["tx"]["clk_to_dout_fall_ps"] = g["tx"]["clk_to_dout_ps"] + 0.5
    e = g["timing"]["eye_minus_cki_ps"]["value"]
    g["timing"]["eye_minus_cki_t6_ps"] = e + t6_shift
    g["timing"]["eye_minus_ckib_ps"] = e - 1.0
    return g


def test_lock_point_is_where_the_votes_balance():
    sl = Slice(_fit())
    r = lock.lock_point(sl, 0, CODE, CAL)
    assert sl.pd_p_plus(0, CODE, CAL, shift_ps=r["shift_ps"]) == pytest.approx(0.5, abs=1e-4)
    # the lock point is the samplers' midpoint: the even sampler's phase plus half the odd offset
    assert r["lock_point_ps"] == pytest.approx(r["even_phase_ps"] + sl.odd_ps / 2, abs=1e-9)
    assert abs(r["lock_point_ps"]) < sl.ui / 2
    assert sl.odd_ps == pytest.approx(1.0)
    # a strobe shifted later votes "early" more often (p_plus falls), and earlier the other way
    assert sl.pd_p_plus(0, CODE, CAL, shift_ps=r["shift_ps"] + 2) < 0.5
    assert sl.pd_p_plus(0, CODE, CAL, shift_ps=r["shift_ps"] - 2) > 0.5


def test_a_cal_step_moves_the_lock_point_by_its_size():
    sl = Slice(_fit())
    a = lock.lock_point(sl, 0, CODE, CAL)["lock_point_ps"]
    b = lock.lock_point(sl, 0, CODE, CAL + 1)["lock_point_ps"]
    # a later null (cal_ps rises with the code) balances with an earlier strobe, by the step
    step = sl.cal_ps[CAL + 1] - sl.cal_ps[CAL]
    assert step != 0
    assert b - a == pytest.approx(-step, abs=0.02)


def test_duty_sensitivity_known_answer_and_sign():
    # the even sampler takes a bit launched on clk6g's rising edge: the edge it sees ends it,
    # so a longer high time moves that edge late by half the change: +0.5 ps per ps
    r = lock.duty_sensitivity(_fit(), CODE, CAL)
    assert r["lock_ps_per_duty_data_ps"] == pytest.approx(0.5, abs=1e-3)
    assert r["lock_ps_per_duty_strobe_ps"] == pytest.approx(0.0, abs=1e-3)
    assert r["lock_ps_per_duty_ps"] == pytest.approx(0.5, abs=1e-3)
    # the other kind of bit (the 6 GHz eye centre one UI on): the sign turns
    r2 = lock.duty_sensitivity(_fit(t6_shift=83.3333), CODE, CAL)
    assert r2["lock_ps_per_duty_ps"] == pytest.approx(-0.5, abs=1e-3)


def test_the_sensitivity_is_the_lock_points_own_difference():
    # (L(high + 2) - L(high - 2)) / 4 by hand against the function with a 2 ps step
    def lp(high):
        return lock.lock_point(Slice(_fit(high=high)), 0, CODE, CAL)["lock_point_ps"]
    hand = (lp(88.0) - lp(84.0)) / 4.0
    r = lock.duty_sensitivity(_fit(), CODE, CAL, step_ps=2.0)
    assert r["lock_ps_per_duty_data_ps"] == pytest.approx(hand, abs=1e-6)
    assert hand == pytest.approx(0.5, abs=1e-3)
    # and a 2 ps longer high time moves the lock point 1 ps later (not 2, not 0.5)
    assert lp(88.0) - lp(86.0) == pytest.approx(1.0, abs=2e-3)


def test_a_lock_point_a_ui_off_reads_the_nearest_eye():
    # the same fit with eye_minus_cki one UI less: the phase at a code is a UI later, the
    # balance the same, the lock point (against the nearest eye centre) the same
    g = _fit()
    h = copy.deepcopy(g)
    h["timing"]["eye_minus_cki_ps"]["value"] -= g["ui_ps"]
    h["timing"]["eye_minus_ckib_ps"] -= g["ui_ps"]
    a = lock.lock_point(Slice(g), 0, CODE, CAL)
    b = lock.lock_point(Slice(h), 0, CODE, CAL)
    assert b["even_phase_ps"] - a["even_phase_ps"] == pytest.approx(g["ui_ps"], abs=1e-6)
    assert b["lock_point_ps"] == pytest.approx(a["lock_point_ps"], abs=1e-6)


def test_no_balance_in_reach_fails():
    sl = Slice(_fit())
    with pytest.raises(lock.LockError, match="no vote balance"):
        lock.lock_point(sl, 0, 127, CAL)
    with pytest.raises(lock.LockError):
        lock.lock_point(sl, 0, CODE, CAL, search_ps=0.01)


def test_a_fit_without_the_duty_figures_fails():
    g = _fit()
    del g["tx"]["clk_high_ps"]
    with pytest.raises(lock.DutyError, match="serialiser duty"):
        lock.duty_sensitivity(g, CODE, CAL)
    g = _fit()
    del g["timing"]["eye_minus_ckib_ps"]
    with pytest.raises(lock.DutyError, match="strobe duty"):
        lock.duty_sensitivity(g, CODE, CAL)
    with pytest.raises(lock.DutyError, match="positive"):
        lock.duty_sensitivity(_fit(), CODE, CAL, step_ps=0.0)


def test_the_codes_are_this_fits_trained_ones():
    from model import tracking
    code, cal = tracking.train_codes(Slice(_fit()))
    assert (code, cal[0]) == (CODE, CAL)


def test_the_model_bench_prints_the_sensitivity():
    from catrak.model_bench import evaluate
    out, _ = evaluate(_fit(), codes=(CODE, [CAL] * 16))
    assert out["duty_sensitivity_measured"] == 1
    assert out["lock_ps_per_duty_ps"] == pytest.approx(0.5, abs=1e-3)
    # at the read deskew's trained codes (the bench trains them first and holds them)
    sl = Slice(_fit())
    sl.set_dskw_codes([out[f"bit{k}_dskw_code"] for k in range(16)])
    assert out["model_lock_point_ps"] == pytest.approx(
        lock.lock_point(sl, 0, CODE, CAL)["lock_point_ps"], abs=1e-9)
    dk = [out[f"bit{k}_dskw_code"] for k in range(16)]
    assert out["lock_ps_per_duty_ps"] == pytest.approx(
        lock.duty_sensitivity(_fit(), CODE, CAL, dskw=dk)["lock_ps_per_duty_ps"], abs=1e-9)
    # a fit without the serialiser's duty figures: not measured, the other figures stand
    with open(FIT) as f:
        bare = json.load(f)
    out, _ = evaluate(bare, codes=(CODE, [CAL] * 16))
    assert out["duty_sensitivity_measured"] == 0 and "lock_ps_per_duty_ps" not in out
    assert "track_error_ui" in out
