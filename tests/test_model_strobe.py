"""The strobe's crosstalk TIE between its shields (model/strobe.py) and the margin's lane terms in
the BER estimate and the budget (model/ber.py, model/budget.py, model/lock.py lock_error): known
answers on the synthetic fit (tests/cases/fit_synthetic_tt.json, not a measurement)."""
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
from model.strobe import xtalk_tie
from model.tracking import train_codes

HERE = os.path.dirname(os.path.abspath(__file__))
UI = 83.333


def raw():
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        return json.load(f)


def test_shielded_strobe_has_no_crosstalk_term_and_says_why():
    f = check(raw())
    x = xtalk_tie(f)
    assert x["pp_ps"] == 0.0 and x["driven_neighbours"] == 0
    assert x["shield_pp_mv"] == pytest.approx(6.0)
    # the smaller of the pad's two slopes, in both orders
    assert x["slope_mv_per_ps"] == pytest.approx(5.0)
    g = raw()
    g["strobe_xt"]["pad_slope_rise_mv_per_ps"], g["strobe_xt"]["pad_slope_fall_mv_per_ps"] = 5.2, 5.0
    assert xtalk_tie(check(g))["slope_mv_per_ps"] == pytest.approx(5.0)
    assert "shields" in x["source"] and "dqs_tie_pp_ps" in x["source"]


def test_missing_or_garbled_strobe_figures_fail():
    f = raw()
    del f["strobe_xt"]
    assert check(f)["strobe_xt"] is None        # absent: the fit holds no strobe section
    with pytest.raises(FitError):               # but the model cannot make the term
        xtalk_tie(f)
    with pytest.raises(FitError):
        ber.bathtub(f)
    for key, bad in (("neighbours", "dq"), ("driven_neighbours", 2), ("driven_neighbours", 0.0),
                     ("driven_neighbours", True), ("pad_slope_rise_mv_per_ps", -5.0),
                     ("pad_slope_fall_mv_per_ps", float("nan")), ("shield_pp_mv", -1.0),
                     ("shield_pp_mv", "6")):
        g = raw()
        g["strobe_xt"][key] = bad
        with pytest.raises(FitError):
            check(g)
    for key in ("neighbours", "driven_neighbours", "pad_slope_fall_mv_per_ps", "shield_pp_mv"):
        g = raw()
        del g["strobe_xt"][key]
        with pytest.raises(FitError):
            check(g)
    # the model refuses a strobe section that is not the shields' even where check is bypassed
    g = check(raw())
    g["strobe_xt"] = dict(g["strobe_xt"], driven_neighbours=2)
    with pytest.raises(FitError):
        xtalk_tie(g)
    for bad in ([], [[1.0, 2.0]], "pulses", [[1.0] * 400 + [None]]):   # none, short, garbled
        g = raw()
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
    # the strobe's TIE term (the quiet, shielded deck's) widens the dual Dirac by its peak to peak
    g = copy.deepcopy(f)
    g["jitter"] = dict(f["jitter"], dqs_tie_pp_ps=f["jitter"]["dqs_tie_pp_ps"] + 4.0)
    b2 = ber.bathtub(g, lock_error=(0.0, "none"))
    assert b2["dj_pp_ps"] - b0["dj_pp_ps"] == pytest.approx(4.0)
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
