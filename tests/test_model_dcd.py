"""The lane's edges in the model's eye (model/receiver.py, model/eye.py): the serialiser's
alternating bit lengths and the shared supply's droop moving the edges."""
import copy
import itertools

import numpy as np
import pytest

from model.eye import (droop_jitter_ps, eye_details, pattern_eye, pd_eye, peak_distortion,
                       read_eye, window_worst)
from model.fit import FitError
from model.fit import check
from model.pulse import Pulses
from model.receiver import Receiver, serialiser_dcd_ps

from test_model_receiver import pad_fit
from test_model_eye import base_fit, with_pulses

UI = 83.333


def ramp_fit(tr=20.0, a=200.0, t1=50.0):
    t = np.arange(1000) * 1.0
    p = np.interp(t, [t1, t1 + tr, t1 + UI, t1 + UI + tr], [0, a, a, 0], left=0, right=0)
    return with_pulses(list(p), [])


def without_1010(f):
    """The fit without the serialiser's 1010 figures (the synthetic fits have them, dcd = 0)."""
    g = copy.deepcopy(f)
    g.pop("_checked", None)
    g["tx"] = {k: v for k, v in g["tx"].items() if k not in ("clk_high_ps", "clk_to_dout_fall_ps")}
    return g


def with_tx(f, high, d_r, d_f):
    g = copy.deepcopy(f)
    g.pop("_checked", None)
    g["tx"] = dict(g["tx"], clk_high_ps=high, clk_to_dout_ps=d_r, clk_to_dout_fall_ps=d_f)
    return check(g)


def test_dcd_from_the_tx_figures_known_answer_and_sign():
    f = base_fit()
    # the ss figures' shape: clk6g high 89.39 ps, falling edge 0.62 ps slower than the rising
    g = with_tx(check(f), 89.39, 40.0, 40.62)
    d, src = serialiser_dcd_ps(g)
    assert d == pytest.approx((89.39 + 0.62 - UI) / 2, abs=1e-9)       # 3.34, not 6.68
    assert "clk_high_ps" in src
    # the edges' delays the other way round: the long bit is shorter by twice their difference
    h = with_tx(check(f), 89.39, 40.62, 40.0)
    assert serialiser_dcd_ps(h)[0] == pytest.approx((89.39 - 0.62 - UI) / 2, abs=1e-9)
    # a clk6g high less than half its period: the bit it launches is the short one (negative)
    k = with_tx(check(f), 80.0, 40.0, 40.0)
    assert serialiser_dcd_ps(k)[0] == pytest.approx(-UI / 2 + 40.0, abs=1e-9)


def test_dcd_missing_is_a_uniform_grid_and_garbled_fails():
    f = check(without_1010(base_fit()))  # no clk_high_ps: the grid stays uniform, named as such
    d, src = serialiser_dcd_ps(f)
    assert d == 0.0 and "uniform" in src
    assert eye_details(f, lane_edges=True)["dcd_ps"] == 0.0
    with pytest.raises(ValueError, match="fraction of a UI"):
        serialiser_dcd_ps(with_tx(f, 130.0, 40.0, 40.0))       # a clock of the wrong period
    for bad in (float("nan"), 0.3 * UI, -0.3 * UI):
        with pytest.raises(ValueError, match="dcd_ps"):
            Receiver(f, dcd_ps=bad)
    with pytest.raises(ValueError, match="edge_ps"):
        Receiver(f, edge_ps=((1.0, 2.0),))
    g = copy.deepcopy(base_fit())
    g["tx"]["clk_high_ps"] = "89.4"
    with pytest.raises(Exception, match="clk_high_ps"):
        check(g)


def test_width_closes_by_twice_the_dcd_either_sign_height_of_a_flat_top_stays():
    f = ramp_fit()
    ref = read_eye(*(lambda pd: (pd["tau"], pd["h"]))(peak_distortion(Pulses(f), 0.0,
                                                                     xtalk=False)))
    for d in (3.0, -3.0, 6.0):
        pd = peak_distortion(Pulses(f, dcd_ps=d), 0.0, xtalk=False)
        e = read_eye(pd["tau"], pd["h"])
        assert e["width_ps"] == pytest.approx(ref["width_ps"] - 2 * abs(d), abs=0.3)
        assert e["height_mv"] == pytest.approx(ref["height_mv"], abs=0.5)
        assert e["centre_ps"] == pytest.approx(ref["centre_ps"], abs=0.3)


def test_zero_dcd_is_the_uniform_receiver_exactly():
    f = check(base_fit())
    tau = np.arange(0.0, 300.0, 0.5)
    a = Receiver(f).worst(tau)
    b = Receiver(f, dcd_ps=0.0).worst(tau)
    assert np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])
    p = pad_fit(lambda x: np.where(x > 0, 2.0 * x, 1.2 * x), spikes=False)
    a = Receiver(p).worst(tau)
    b = Receiver(p, dcd_ps=0.0).worst(tau)
    assert np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])


def brute(rx, tau, k=4):
    """Worst 1 and worst 0 at tau over every pattern of 2k+1 bits, the read bit of either
    kind (its stream index k, the stream's first bit long or short)."""
    b1 = np.full(tau.size, np.inf)
    b0 = np.full(tau.size, -np.inf)
    for first in (0, 1):
        for bits in itertools.product((0, 1), repeat=2 * k + 1):
            b = np.array(bits, np.uint8)
            t, v = rx.waveform(b, n_before=4, first_kind=first)
            lv = np.interp(k * rx.ui + tau, t, v)
            if b[k]:
                b1 = np.minimum(b1, lv)
            else:
                b0 = np.maximum(b0, lv)
    return b1, b0


@pytest.mark.parametrize("table", [((-3.28, -2.5), (4.52, 3.32)), ((-2.65, -0.71), (4.85, 3.69))])
def test_worst_with_polarity_dependent_edges_is_near_every_pattern(table):
    # the ss and ss-with-doubled-wires shapes of the ser deck's table: the patterns are chosen
    # by the kinds' mean edges, so this is a check, not an identity
    f = pad_fit(lambda x: np.where(x > 0, 2.0 * x, 1.2 * x), spikes=False)
    rx = Receiver(f, edge_ps=table)
    tau = np.array([40.0, 50.0, 60.0, 90.0, 110.0, 125.0, 150.0, 160.0])
    w1, w0 = rx.worst(tau)
    b1, b0 = brute(rx, tau)
    assert np.all(w1 <= b1 + 0.3) and np.all(w0 >= b0 - 0.3)
    assert np.allclose(w1, b1, atol=0.3) and np.allclose(w0, b0, atol=0.3)


@pytest.mark.parametrize("form", ["linear", "pad"])
def test_worst_matches_every_pattern_of_both_kinds(form):
    if form == "linear":
        # a pulse of a bit exactly one UI long (q(t) = s(t) - s(t - UI) of a smooth step), as
        # the fit's pulses are corrected to
        g = base_fit()
        t = np.arange(1000) * 1.0
        st = 400.0 * (1 - np.exp(-np.clip(t - 46.0, 0, None) / 18.0)) ** 2
        g["pulse"]["victim_mv"] = list(st - np.interp(t - UI, t, st, left=0.0))
        f = check(g)
    else:
        f = pad_fit(lambda x: np.where(x > 0, 2.0 * x, 1.2 * x), spikes=False)
    rx = Receiver(f, dcd_ps=4.0)
    tau = np.array([60.0, 90.0, 110.0, 125.0, 150.0])
    w1, w0 = rx.worst(tau)
    b1, b0 = brute(rx, tau)
    assert np.allclose(w1, b1, atol=0.3) and np.allclose(w0, b0, atol=0.3)
    # and the uniform receiver's worst is not (the term is there)
    u1, u0 = Receiver(f).worst(tau)
    assert np.max(np.abs(u1 - w1)) > 1.0 or np.max(np.abs(u0 - w0)) > 1.0


def test_kind_pulses_are_the_shifted_bits():
    # a linear pulse of a step-shaped bit: the long kind is 2 dcd longer, the short 2 dcd shorter
    f = ramp_fit(tr=2.0)
    rx = Receiver(f, dcd_ps=5.0)
    for kind, width in ((0, UI + 10.0), (1, UI - 10.0)):
        t, q = rx._pulse_of(kind)
        above = t[q > 100.0]
        assert above[-1] - above[0] == pytest.approx(width, abs=1.5)
        # centred where the uniform bit is (each edge moved by dcd, in opposite senses)
        assert 0.5 * (above[0] + above[-1]) == pytest.approx(51.0 + UI / 2, abs=1.0)


def test_eye_details_takes_the_fit_dcd_and_pattern_eye_too():
    f = check(base_fit())
    g = with_tx(f, UI + 6.0, 40.0, 40.0)            # dcd 3 ps
    e0 = eye_details(f, lane_edges=True)
    e1 = eye_details(g, lane_edges=True)
    assert e1["dcd_ps"] == pytest.approx(3.0)
    assert e1["width_ps"] < e0["width_ps"] - 4.0
    # the default (the Slice's, the BER's and the budget's reference) is the uniform grid
    assert eye_details(g)["width_ps"] == pytest.approx(eye_details(f)["width_ps"], abs=1e-9)
    assert pd_eye(g)["width_ui"] == pytest.approx(e1["width_ui"], abs=1e-12)
    assert pattern_eye(g)["width_ui"] < pattern_eye(f)["width_ui"]
    assert pattern_eye(g, dcd=False)["width_ui"] == pytest.approx(pattern_eye(f)["width_ui"])


def with_drv(f, s):
    g = copy.deepcopy(f)
    g.pop("_checked", None)
    g["timing"]["drv_ps_per_mv"] = s
    return check(g)


def test_window_worst_known_answer_and_bad_width():
    tau = np.arange(0.0, 100.0, 0.25)
    w1 = np.where(np.abs(tau - 50) < 20, 100.0, -100.0)     # a 1 above 0 over 40 ps
    w0 = -w1
    a1, a0 = window_worst(w1, w0, 6.0, 0.25)
    # each curve at its worst within +-3 ps: the open run shrinks by 6 ps, not 3 or 12
    assert np.sum(a1 - a0 > 0) * 0.25 == pytest.approx(40.0 - 6.0, abs=0.5)
    assert np.array_equal(window_worst(w1, w0, 0.0, 0.25)[0], w1)
    for bad in (-1.0, float("nan")):
        with pytest.raises(ValueError, match="edge jitter"):
            window_worst(w1, w0, bad, 0.25)


def test_droop_jitter_from_the_fit_known_answer_sign_and_width():
    f = ramp_fit()
    assert droop_jitter_ps(f)[0] == 0.0 and "not in the fit" in droop_jitter_ps(f)[1]
    g = with_drv(f, -0.05)
    h = with_drv(f, +0.05)
    # tt's worst droop (model.supply) 11.6 mV: 0.58 ps either sign (a delay moved either way)
    assert droop_jitter_ps(g)[0] == pytest.approx(0.05 * 11.6, abs=1e-9)
    assert droop_jitter_ps(h)[0] == pytest.approx(0.05 * 11.6, abs=1e-9)
    w0 = eye_details(f, lane_edges=True, xtalk=False)["width_ps"]
    w1 = eye_details(with_drv(f, -0.5), lane_edges=True, xtalk=False)["width_ps"]
    assert w0 - w1 == pytest.approx(0.5 * 11.6, abs=0.3)          # the width closes by J
    # without the droop (droop=False) no jitter either; the default eye never takes it
    assert eye_details(with_drv(f, -0.5), lane_edges=True, droop=False, xtalk=False)[
        "width_ps"] == pytest.approx(eye_details(f, droop=False, xtalk=False)["width_ps"])
    assert eye_details(with_drv(f, -0.5))["width_ps"] == pytest.approx(eye_details(f)["width_ps"])


def test_drv_sensitivity_garbled_fails():
    f = base_fit()
    for bad in ("0.05", float("inf"), 5.0):
        g = copy.deepcopy(f)
        g["timing"]["drv_ps_per_mv"] = bad
        with pytest.raises(FitError, match="drv_ps_per_mv"):
            check(g)


def with_edges(f, table, spread):
    g = copy.deepcopy(f)
    g.pop("_checked", None)
    g["tx"] = dict(g["tx"], dout_edge_ps=dict(table, spread_ps=spread))
    return check(g)


SS_TX = (89.39, 58.56, 59.18)          # clk6g high, d_r, d_f of the 1010 deck (ss-like)
SS_TABLE = {"rise_on_rise_ps": 58.5, "fall_on_rise_ps": 59.5, "rise_on_fall_ps": 60.3,
            "fall_on_fall_ps": 59.25}


def test_serialiser_edge_table_known_answer_and_sign():
    from model.receiver import serialiser_edges_ps
    f = with_tx(check(base_fit()), *SS_TX)
    g = with_edges(f, SS_TABLE, 0.4)
    e, spread, src = serialiser_edges_ps(g)
    grid = 0.5 * (58.56 + 89.39 + 59.18 - UI)
    assert e[0][0] == pytest.approx(58.5 - grid) and e[0][1] == pytest.approx(59.5 - grid)
    assert e[1][0] == pytest.approx(89.39 + 60.3 - UI - grid)
    assert e[1][1] == pytest.approx(89.39 + 59.25 - UI - grid)
    assert spread == 0.4 and "ser deck" in src
    # the 1010 deck's own edges in the table give back +-dcd (kind 0 rising, kind 1 falling)
    d = serialiser_dcd_ps(f)[0]
    h = with_edges(f, dict(SS_TABLE, rise_on_rise_ps=58.56, fall_on_fall_ps=59.18), 0.0)
    e2 = serialiser_edges_ps(h)[0]
    assert e2[0][0] == pytest.approx(-d) and e2[1][1] == pytest.approx(+d)
    # without the table: -dcd / +dcd, no spread
    assert serialiser_edges_ps(f)[:2] == (((-d, -d), (d, d)), 0.0)


def test_edge_spread_closes_the_width_by_itself():
    f = with_tx(ramp_fit(), UI, 40.0, 40.0)          # no dcd: only the table's spread
    flat = {k: 40.0 for k in SS_TABLE}
    w0 = eye_details(with_edges(f, flat, 0.0), lane_edges=True, xtalk=False)["width_ps"]
    w1 = eye_details(with_edges(f, flat, 3.0), lane_edges=True, xtalk=False)["width_ps"]
    assert w0 == pytest.approx(eye_details(f, xtalk=False)["width_ps"], abs=0.3)
    assert w0 - w1 == pytest.approx(3.0, abs=0.3)
    # a rising edge 2 ps late on kind 1 alone: the worst 1 rises 2 ps later there, the worst 0
    # falls as before, and on the ramp's equal slopes the opening min 1 - max 0 reaches zero
    # halfway: the eye narrows by 1 ps (the lane's eye reads the same min 1 - max 0)
    late = dict(flat, rise_on_fall_ps=42.0)
    w2 = eye_details(with_edges(f, late, 0.0), lane_edges=True, xtalk=False)["width_ps"]
    assert w0 - w2 == pytest.approx(1.0, abs=0.3)


def test_edge_table_garbled_fails():
    f = with_tx(check(base_fit()), *SS_TX)
    for bad in ({k: v for k, v in SS_TABLE.items() if k != "fall_on_fall_ps"},
                dict(SS_TABLE, rise_on_fall_ps="60"), dict(SS_TABLE, rise_on_rise_ps=-3.0)):
        g = copy.deepcopy(f)
        g.pop("_checked", None)
        g["tx"]["dout_edge_ps"] = dict(bad, spread_ps=0.3)
        with pytest.raises(FitError, match="dout_edge_ps"):
            check(g)
    g = copy.deepcopy(f)
    g.pop("_checked", None)
    g["tx"]["dout_edge_ps"] = dict(SS_TABLE, spread_ps=-0.1)
    with pytest.raises(FitError, match="spread_ps"):
        check(g)
    g = without_1010(base_fit())             # a table without the 1010 figures beside it
    g["tx"]["dout_edge_ps"] = dict(SS_TABLE, spread_ps=0.1)
    with pytest.raises(FitError, match="needs tx.clk_high_ps"):
        check(g)
