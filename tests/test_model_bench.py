"""catrak.model_bench's printing of the detector's vote figures from a fit."""
import math

from catrak import model_bench as mb


def _fit(**pd):
    return {"pcpd": dict(pd)}


def test_vote_figures_known_values_and_names():
    raw = _fit(vote_misses=2, vote_cal_err_ps=1.25, d0_missed=0, d0_took=3, d0_checked=90,
               vote_minus_dv_null_rise_ps=-0.5, vote_minus_dv_null_fall_ps=1.5)
    out, missing = mb.vote_figures(raw)
    assert missing == []
    assert out == {"pd_vote_misses": 2, "pd_vote_cal_err_ps": 1.25, "pd_d0_missed": 0,
                   "pd_d0_took": 3, "pd_d0_checked": 90, "pd_vote_minus_dv_null_rise_ps": -0.5,
                   "pd_vote_minus_dv_null_fall_ps": 1.5}


def test_vote_figures_missing_none_nan_or_garbled_are_named_not_printed():
    raw = _fit(vote_misses=0, vote_cal_err_ps=None, d0_missed=math.nan, d0_took="3",
               d0_checked=True)
    out, missing = mb.vote_figures(raw)
    assert out == {"pd_vote_misses": 0}
    assert set(missing) == {"pd_vote_cal_err_ps", "pd_d0_missed", "pd_d0_took", "pd_d0_checked",
                            "pd_vote_minus_dv_null_rise_ps", "pd_vote_minus_dv_null_fall_ps"}


def test_vote_figures_without_a_detector_section():
    for raw in ({}, {"pcpd": None}, None, []):
        out, missing = mb.vote_figures(raw)
        assert out == {} and len(missing) == len(mb.VOTE_FIGURES)
