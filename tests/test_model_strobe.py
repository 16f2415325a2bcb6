"""The strobe's crosstalk TIE (model/strobe.py) and the margin's lane terms in the BER estimate and
the budget (model/ber.py, model/budget.py, model/lock.py lock_error): known answers on typed-in
pulses and the synthetic fit (tests/cases/fit_synthetic_tt.json, not a measurement)."""
import copy
import json
import os

import numpy as np
import pytest

from model import ber
from model.budget import budgets
from model.fit import FitError, check
from model.lock import lock_error, lock_point
from model.slice import Slice
from model.strobe import xt_amplitude, xtalk_tie
from model.tracking import train_codes

HERE = os.path.dirname(os.path.abspath(__file__))
UI = 83.333


def raw():
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        return json.load(f)


def box_pulse(n=800):
    """+10 mV from 0 to 19 ps after the launch, -6 mV one UI later (84 to 103 ps)."""
    p = np.zeros(n)
    p[0:20] = 10.0
    p[84:104] = -6.0
    return p


def test_amplitude_is_the_summed_cursors_at_the_worst_delay():
    a, tau = xt_amplitude([box_pulse(), box_pulse()], 1.0, UI)
    assert a == pytest.approx(32.0)           # (10 + 6) for each neighbour
    # one UI of delay searched: a pulse whose cursors fall 1 UI apart meets them at some tau
    a1, _ = xt_amplitude([box_pulse()], 1.0, UI)
    assert a1 == pytest.approx(16.0)
    with pytest.raises(FitError):
        xt_amplitude([], 1.0, UI)


def typed_fit(rise=5.0, fall=4.0, gain=1.2, ratio=1.1):
    f = raw()
    f["pulse"]["xtalk_pad_mv"] = [box_pulse().tolist(), box_pulse().tolist()]
    f["strobe_xt"] = {"pad_slope_rise_mv_per_ps": rise, "pad_slope_fall_mv_per_ps": fall,
                      "gain": 1.0, "gain_pp": gain, "pad_pred_ratio": ratio}
    return f


def test_tie_known_answer_and_the_smaller_slope_in_both_orders():
    want = 1.1 * 1.2 * 32.0 / 4.0              # ratio x gain x amplitude / smaller slope
    assert xtalk_tie(typed_fit())["pp_ps"] == pytest.approx(want)
    assert xtalk_tie(typed_fit(rise=4.0, fall=5.0))["pp_ps"] == pytest.approx(want)
    # the gain and the ratio each scale it; a doubled slope halves it
    assert xtalk_tie(typed_fit(gain=2.4))["pp_ps"] == pytest.approx(2 * want)
    assert xtalk_tie(typed_fit(ratio=2.2))["pp_ps"] == pytest.approx(2 * want)
    assert xtalk_tie(typed_fit(rise=8.0, fall=8.0))["pp_ps"] == pytest.approx(want / 2)


def test_missing_or_garbled_strobe_figures_fail():
    f = raw()
    del f["strobe_xt"]
    with pytest.raises(FitError):             # one without the other
        check(f)
    del f["pulse"]["xtalk_pad_mv"]
    with pytest.raises(FitError):             # neither: the model cannot make the term
        xtalk_tie(f)
    with pytest.raises(FitError):
        ber.bathtub(f)
    for key, bad in (("gain_pp", 0.0), ("gain_pp", 9.0), ("gain", 0.1),
                     ("pad_slope_rise_mv_per_ps", -5.0), ("pad_pred_ratio", float("nan")),
                     ("gain_pp", "1.2")):
        g = typed_fit()
        g["strobe_xt"][key] = bad
        with pytest.raises(FitError):
            check(g)
    g = typed_fit()
    del g["strobe_xt"]["pad_slope_fall_mv_per_ps"]
    with pytest.raises(FitError):
        check(g)
    for bad in ([], [[1.0, 2.0]], "pulses", [[1.0] * 400 + [None]]):   # none, short, garbled
        g = typed_fit()
        g["pulse"]["xtalk_pad_mv"] = bad
        with pytest.raises(FitError):
            check(g)


@pytest.fixture(scope="module")
def synth():
    f = check(raw())
    le = lock_error(f)
    return f, le


def test_terms_hold_the_crosstalk_and_the_lock_error(synth):
    f, le = synth
    t = ber.terms(f, lock_error=(le["lock_error_ps"], le["source"]))
    assert t["dj_strobe_xt_ps"][0] == pytest.approx(xtalk_tie(f)["pp_ps"])
    assert t["dj_strobe_tie_ps"][0] == pytest.approx(2.0)            # the quiet deck's
    assert t["lock_error_ps"][0] == pytest.approx(le["lock_error_ps"])
    # a whole strobe TIE given (the lane's) holds the crosstalk: no second term
    g = ber.terms(f, strobe_tie=(9.0, "given"), lock_error=(1.0, "given"))
    assert g["dj_strobe_tie_ps"][0] == 9.0 and g["dj_strobe_xt_ps"][0] == 0.0
    assert g["lock_error_ps"][0] == 1.0
    with pytest.raises(ValueError):
        ber.terms(f, lock_error=(-1.0, "a signed figure is not an error"))


def test_lock_error_is_the_lock_point_at_the_trained_codes(synth):
    f, le = synth
    sl = Slice(f, seed=1)
    code, cal = train_codes(sl)
    lp = lock_point(sl, 0, code, cal[0])["lock_point_ps"]
    assert le["lock_point_ps"] == pytest.approx(lp)
    assert le["lock_error_ps"] == pytest.approx(abs(lp))
    assert (le["code"], le["cal"]) == (code, cal)
    # at given codes: another cal code moves the lock point by that code's null step
    other = lock_error(f, codes=(code, [c + 1 for c in cal]), plant=sl)
    step = f["pcpd"]["cal_ps"][cal[0] + 1] - f["pcpd"]["cal_ps"][cal[0]]
    assert abs(other["lock_point_ps"] - lp) == pytest.approx(abs(step), rel=0.2)


def test_margin_takes_twice_the_placement(synth):
    f, le = synth
    b0 = ber.bathtub(f, lock_error=(0.0, "none"))
    b3 = ber.bathtub(f, lock_error=(3.0, "3 ps"))
    assert b3["placement_ps"] == pytest.approx(f["dline"]["step_max_ps"] / 2 + 3.0)
    assert b0["timing_margin_ui"] - b3["timing_margin_ui"] == pytest.approx(6.0 / UI, abs=1e-9)
    # the crosstalk term widens the dual Dirac by its peak to peak
    g = copy.deepcopy(f)
    g["strobe_xt"] = dict(f["strobe_xt"], gain_pp=2 * f["strobe_xt"]["gain_pp"])
    b2 = ber.bathtub(g, lock_error=(0.0, "none"))
    assert b2["dj_pp_ps"] - b0["dj_pp_ps"] == pytest.approx(xtalk_tie(f)["pp_ps"])
    assert b2["opening_ui"] < b0["opening_ui"]


def test_budget_rows_name_the_new_terms(synth):
    f, le = synth
    b = ber.bathtub(f, lock_error=(le["lock_error_ps"], le["source"]))
    rows = {r[0]: r for r in budgets(f, b)["timing"]}
    assert rows["dj_tie_xt_ps"][1] == pytest.approx(-xtalk_tie(f)["pp_ps"])
    assert rows["lock_error_ps"][1] == pytest.approx(-2 * le["lock_error_ps"])
    assert rows["dline_step_ps"][1] == pytest.approx(-f["dline"]["step_max_ps"])
    assert "cal_step_ps" not in rows
    assert "model.lock" in rows["lock_error_ps"][3] and "model.strobe" in rows["dj_tie_xt_ps"][3]
