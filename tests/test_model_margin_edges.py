"""The timing margin with the serialiser's edges (model/ber.py bathtub, model/budget.py row
ser_edges_ps): known answers on a typed-in fit whose pulse has straight edges and no ISI.

SYNTHETIC: the fits here are typed-in shapes (a 300 mV pulse with 20 ps linear edges on an 80 ps
UI, so every corner of it lies on the 1 ps grid), not a measurement and never a result.

With no ISI the peak-distortion eye of such a pulse is exactly one UI wide on the uniform grid.
With the serialiser's edges e[kind][polarity] against that grid (both kinds of bit read on one
grid) its width is UI - (|r1 - r0| + |f1 - f0|) / 2 - S_ser: the 1s' and the 0s' curves cross
half way between a rising and a falling edge, the latest pair of either kind on the left and
the earliest on the right. For the 1010 figures (e = -dcd for kind 0, +dcd for kind 1) that is
UI - 2 |dcd|, whichever kind is the short one. The bathtub's samplers decide against a fixed
threshold, so there the opening closes by max e - min e + S_ser (the same 2 |dcd| for the 1010
figures; more than the peak-distortion width where the edges differ by polarity).
"""
import copy
import json
import os

import numpy as np
import pytest

from model import ber
from model.budget import budgets
from model.eye import eye_details, pd_eye
from model.fit import FitError, check

HERE = os.path.dirname(os.path.abspath(__file__))
UI = 80.0
GIVEN = {"strobe_tie": (2.0, "given"), "lock_error": (1.0, "given")}


def ramp_raw(clk_high=UI, fall=40.0, dout_edge=None):
    """The synthetic tt fit with the ramp pulse, no crosstalk and an 80 ps UI; clk_high: clk6g's
    high time (dcd = (clk_high + fall - 40 - UI) / 2)."""
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        g = json.load(f)
    t = np.arange(0.0, 1000.0, 1.0)
    a, td, r = 300.0, 50.0, 20.0

    def step(x):
        return a * np.clip((x - td) / r, 0.0, 1.0)
    g["ui_ps"] = UI
    g["pulse"]["victim_mv"] = [float(v) for v in step(t) - step(t - UI)]
    g["pulse"]["xtalk_mv"] = [[0.0] * t.size, [0.0] * t.size]
    g["pulse"]["low_mv"], g["pulse"]["high_mv"] = -150.0, 150.0
    g["sampler"]["aperture_ps"] = 0.0
    g["tx"].update(clk_to_dout_ps=40.0, clk_high_ps=clk_high, clk_to_dout_fall_ps=fall)
    if dout_edge is not None:
        g["tx"]["dout_edge_ps"] = dout_edge
    return g


def rows(f, **kw):
    b = ber.bathtub(f, **GIVEN, **kw)
    return b, {r[0]: r[1] for r in budgets(f, b)["timing"]}


@pytest.fixture(scope="module")
def base():
    return rows(check(ramp_raw()))


def test_no_distortion_gives_the_uniform_grid_margin_exactly(base):
    b, t = base
    assert b["n_bits"] == 127 and t["ser_edges_ps"] == 0.0
    f = check(ramp_raw())
    b0 = ber.bathtub(f, **GIVEN, lane_edges=False)
    assert b["timing_margin_ui"] == b0["timing_margin_ui"]
    assert np.array_equal(b["log10_ber"], b0["log10_ber"])
    # no ISI: a whole UI wide but for the supply droop's cut of a 1 (11.6 mV of 700 on 300 mV),
    # over the opening's slope of 2 x 15 mV/ps at each end
    assert t["isi_xtalk_ps"] == pytest.approx(-11.6 / 700 * 300 / 15, abs=0.01)
    # the committed synthetic fit (dcd = 0) keeps the margin it had on the uniform grid, to the
    # last digit (figures of the tree before the serialiser's edges were taken, less the strobe's
    # crosstalk term of 6.302 ps that its two switching neighbours gave before the strobe's shields:
    # margin_ps 51.932 then, 58.234 now, opening 53.374 then)
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as fh:
        s = check(json.load(fh))
    bs = ber.bathtub(s, lock_error=(1.0, "given"))
    ts = {r[0]: r[1] for r in budgets(s, bs)["timing"]}
    assert bs["timing_margin_ui"] == 0.6694420484705713
    assert bs["opening_ps"][2] == 59.67661422519812
    assert ts["margin_ps"] == 58.233865571700825 and ts["ser_edges_ps"] == 0.0
    assert ts["dj_tie_xt_ps"] == 0.0             # no driven neighbour beside the shields


@pytest.mark.parametrize("dcd", [1.5, -1.5, 3.0])
def test_a_dcd_closes_the_margin_by_twice_its_size(base, dcd):
    b0, t0 = base
    f = check(ramp_raw(clk_high=UI + 2 * dcd))
    b, t = rows(f)
    assert b["terms"]["ser_dcd_ps"][0] == pytest.approx(dcd)
    assert b["n_bits"] == 254                  # every PRBS7 bit once of each kind
    # budget: the width closes by 2 |dcd| exactly (either kind the short one), the margin with it
    assert t["ser_edges_ps"] == pytest.approx(-2 * abs(dcd), abs=0.02)
    assert t["margin_ps"] - t0["margin_ps"] == pytest.approx(-2 * abs(dcd), abs=0.02)
    for k in ("isi_xtalk_ps", "dj_duty_ps", "dj_supply_ps", "lock_error_ps"):
        assert t[k] == t0[k]                   # no other row moves: nothing taken twice
    # BER: the opening closes by the same, less a little where only half the bits (the short
    # kind) reach the tail (a factor 2 in BER: under 0.1 sigma of RJ each side)
    d = b["opening_ps"][2] - b0["opening_ps"][2]
    assert d == pytest.approx(-2 * abs(dcd), abs=0.15)
    assert b["timing_margin_ui"] - b0["timing_margin_ui"] == pytest.approx(d / UI, abs=1e-9)


def test_edges_by_kind_and_polarity_with_their_spread(base):
    b0, t0 = base
    # against the grid g = (40 + UI + 40 - UI) / 2 = 40: kind 0 rise -2, fall +1; kind 1 rise +3,
    # fall -1; spread 1 ps. Width closes by (|3 + 2| + |-1 - 1|) / 2 + 1 = 4.5 ps (a polarity
    # swapped within a kind would give (1 + 2) / 2 + 1 = 2.5 ps)
    tab = {"rise_on_rise_ps": 38.0, "fall_on_rise_ps": 41.0, "rise_on_fall_ps": 43.0,
           "fall_on_fall_ps": 39.0, "spread_ps": 1.0}
    f = check(ramp_raw(dout_edge=tab))
    b, t = rows(f)
    assert b["ser_edges_ps"] == [[-2.0, 1.0], [3.0, -1.0]]
    assert t["ser_edges_ps"] == pytest.approx(-4.5, abs=0.02)
    assert b["terms"]["dj_ser_spread_ps"][0] == 1.0
    assert b["dj_pp_ps"] - b0["dj_pp_ps"] == pytest.approx(1.0)
    # the BER's samplers decide against a fixed threshold (the peak-distortion eye has none):
    # a 1 is read wrong before its rising edge, a 0 before its falling one, so the bathtub
    # closes by the whole range of the four edges, max e - min e = 5 ps, and the spread: 6 ps,
    # less up to 0.7 ps where a quarter of the transitions (one kind, one polarity) make each
    # side's tail and the threshold's offset no longer costs both polarities
    d = b["opening_ps"][2] - b0["opening_ps"][2]
    assert -6.0 - 0.1 < d < -6.0 + 0.7
    swapped = dict(tab, rise_on_fall_ps=39.0, fall_on_fall_ps=43.0)
    _, ts = rows(check(ramp_raw(dout_edge=swapped)))
    assert ts["ser_edges_ps"] == pytest.approx(-2.5, abs=0.02)


def test_the_droop_edge_movement_is_not_taken_twice():
    # tx_drv's supply sensitivity moves pd_eye (the bound on the lane's eye) but not the margin:
    # dj_supply (the whole DQ path's dq_ps_per_mv) holds it
    g = ramp_raw(clk_high=UI + 3.0)
    f1 = check(g)
    g2 = copy.deepcopy(g)
    g2["timing"]["drv_ps_per_mv"] = -0.2
    f2 = check(g2)
    assert pd_eye(f2)["width_ui"] < pd_eye(f1)["width_ui"] - 1.0 / UI
    b1, t1 = rows(f1)
    b2, t2 = rows(f2)
    assert t1["ser_edges_ps"] == t2["ser_edges_ps"]
    assert b1["timing_margin_ui"] == b2["timing_margin_ui"]
    assert eye_details(f2, lane_edges=True, droop_edges=False)["droop_jitter_ps"] == 0.0
    assert t2["dj_supply_ps"] == pytest.approx(-0.15 * 11.6)      # synthetic dq_ps_per_mv


def test_missing_or_garbled_serialiser_figures_fail():
    for k in ("clk_high_ps", "clk_to_dout_fall_ps"):
        g = ramp_raw()
        del g["tx"][k]
        f = check(g)                            # optional in the fit (the eye takes 0) ...
        with pytest.raises(FitError, match=k):  # ... but not in the margin
            ber.bathtub(f, **GIVEN)
        with pytest.raises(FitError, match=k):
            budgets(f, **GIVEN)
        with pytest.raises(FitError, match=k):
            ber.terms(f, **GIVEN)
    for bad in ("80", float("nan"), True):
        g = ramp_raw()
        g["tx"]["clk_high_ps"] = bad
        with pytest.raises(FitError):
            check(g)
    g = ramp_raw(clk_high=UI * 1000)            # in fs, not ps: no fraction of a UI
    with pytest.raises(ValueError, match="not a fraction of a UI"):
        ber.bathtub(check(g), **GIVEN)
    g = ramp_raw(dout_edge={"rise_on_rise_ps": 38.0, "fall_on_rise_ps": 41.0,
                            "rise_on_fall_ps": 43.0, "spread_ps": 1.0})
    with pytest.raises(FitError, match="fall_on_fall_ps"):
        check(g)


def test_the_model_bench_fails_without_them(tmp_path):
    from catrak.model_bench import main
    g = ramp_raw()
    del g["tx"]["clk_high_ps"]
    p = tmp_path / "fit.json"
    p.write_text(json.dumps(g))
    assert main(["--fit", str(p)]) == 2
