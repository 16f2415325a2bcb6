"""The Slice API (model/slice.py) on the synthetic fit (tests/cases/fit_synthetic_tt.json)."""
import copy
import json
import os

import numpy as np
import pytest

from model.fit import FitError
from model.slice import Slice, SliceError, noisy_cdf

HERE = os.path.dirname(os.path.abspath(__file__))
FIT = os.path.join(HERE, "cases", "fit_synthetic_tt.json")


@pytest.fixture(scope="module")
def fit():
    with open(FIT) as f:
        return json.load(f)


@pytest.fixture(scope="module")
def sl(fit):
    return Slice(fit, seed=1)


def test_bit0_has_no_mismatch_and_others_do(sl):
    assert sl.n_bits == 16
    assert sl.amp_off_mv[0] == 0 and sl.skew_ps[0] == 0 and sl.pd_off_ps[0] == 0
    assert np.all(sl.sa_off_mv[0] == 0)
    assert np.all(sl.skew_ps[1:] != 0) and np.all(sl.sa_off_mv[1:] != 0)
    # spread of the draws follows the stated sigmas (15 draws: loose bounds, catch a factor 3)
    assert 0.3 * 10.4 < np.std(sl.sa_off_mv[1:]) < 2.0 * 10.4


def test_seed_fixes_the_draws(fit, sl):
    again = Slice(fit, seed=1)
    other = Slice(fit, seed=2)
    assert np.array_equal(again.sa_off_mv, sl.sa_off_mv)
    assert not np.array_equal(other.sa_off_mv, sl.sa_off_mv)


def test_sampler_p1_follows_the_trip_table(sl):
    trip = np.asarray(sl.fit["sampler"]["trip_mv"])
    p = [sl.sampler_p1(0, 0, c) for c in range(32)]
    assert all(b >= a for a, b in zip(p, p[1:]))       # higher code, lower trip, more ones
    # bit 0: no offset, so p1 = Phi(-trip / noise): 0.5 where the trip is 0
    c = int(np.argmin(np.abs(trip)))
    assert p[c] == pytest.approx(0.5 - trip[c] / (1.0 * np.sqrt(2 * np.pi)), abs=0.03)
    assert p[0] < 1e-6 and p[31] > 1 - 1e-6
    # a bit with a sampler offset of +x needs a code of about x / step more
    b = 6
    off = sl.sa_off_mv[b, 0] - sl.amp_off_mv[b]
    cb = min(range(32), key=lambda k: abs(sl.sampler_p1(b, 0, k) - 0.5))
    assert trip[cb] == pytest.approx(-off, abs=3.0)


def test_phase_moves_with_the_code_and_the_ramp(sl):
    d = sl.delay
    assert sl.phase_ps(0, 70) - sl.phase_ps(0, 60) == pytest.approx(d[70] - d[60])
    assert sl.phase_ps(0, sl.code0) == pytest.approx(-sl.eye_minus_cki + sl.centre_shift_ps)
    assert abs(sl.centre_shift_ps) < 3.0
    sl.set_ramp(-5.0)
    try:
        dv = -0.05 * sl.vdd * 1e3
        assert sl.supply(1.0) == pytest.approx(0.95 * sl.vdd)
        assert sl.supply(0.5) == pytest.approx(0.975 * sl.vdd)
        drift = (sl.fit["timing"]["dqs_ps_per_mv"] - sl.fit["timing"]["dq_ps_per_mv"]) * dv
        assert sl.phase_ps(0, 64, 1.0) - sl.phase_ps(0, 64, 0.0) == pytest.approx(drift)
        assert drift > 0          # VDD falls: the strobe path slows more, cki moves late
    finally:
        sl.clear_ramp()
    assert sl.supply(1.0) == sl.vdd


def code_at(sl, bit, phase):
    return min(range(128), key=lambda c: abs(sl.phase_ps(bit, c) - phase))


def test_data_error_low_at_centre_high_at_edge_and_periodic(sl):
    c = code_at(sl, 0, 0.0)
    assert sl.data_error_p(0, 0, c, 16) < 1e-12
    edge = code_at(sl, 0, sl.ui * 0.47)
    assert sl.data_error_p(0, 0, edge, 16) > 1e-3
    # a threshold above every level: every 1 is wrong (64 of the 127 bits of PRBS7)
    assert sl._error_at(0.0, 1000.0) == pytest.approx(64 / 127, abs=1e-6)
    assert sl._error_at(0.0, -1000.0) == pytest.approx(63 / 127, abs=1e-6)
    # the trim table's ends move the threshold by about 45 mV: still open, errors rise
    assert sl.data_error_p(0, 0, edge, 0) > sl.data_error_p(0, 0, edge, 16)
    # periodic in UI: a phase one UI later reads the next bit's eye
    c1 = code_at(sl, 0, sl.ui * 0.3)
    c2 = code_at(sl, 0, sl.ui * 0.3 - sl.ui)
    p1, p2 = sl._error_at(sl.ui * 0.3, 0.0), sl._error_at(sl.ui * 0.3 - sl.ui, 0.0)
    assert p1 == pytest.approx(p2, rel=1e-6)


def test_detector_votes_toward_the_null(sl):
    c = code_at(sl, 0, 0.0)
    early = code_at(sl, 0, -12.0)        # strobe early: raise the code
    late = code_at(sl, 0, +12.0)
    assert sl.pd_p_plus(0, early, 8) > 0.95
    assert sl.pd_p_plus(0, late, 8) < 0.05
    ps = [sl.pd_p_plus(0, k, 8) for k in range(c - 8, c + 9)]
    assert all(b <= a + 1e-12 for a, b in zip(ps, ps[1:]))
    # a cal code that moves the null later moves the 0.5 point to an earlier phase
    # (near the centre: a UI away the next null, and outside the capture range p = 0.5 too)
    near = range(c - 15, c + 16)
    lo = min(near, key=lambda k: abs(sl.pd_p_plus(0, k, 0) - 0.5))
    mid = min(near, key=lambda k: abs(sl.pd_p_plus(0, k, 8) - 0.5))
    hi = min(near, key=lambda k: abs(sl.pd_p_plus(0, k, 15) - 0.5))
    shift0 = sl.phase_ps(0, mid) - sl.phase_ps(0, lo)
    assert shift0 == pytest.approx(sl.cal_ps[0] - sl.cal_ps[8], abs=2.5)
    assert lo < mid < hi


def test_falling_edges_vote_against_their_own_null(fit, sl):
    # the falling edges' null 6 ps earlier (or later) than the rising edges': at the code where
    # the rising-null detector balances, half the edges now vote +1 (or -1) more, in both orders
    c = code_at(sl, 0, 0.0)
    near = range(c - 15, c + 16)
    mid = min(near, key=lambda k: abs(sl.pd_p_plus(0, k, 8) - 0.5))
    p0 = sl.pd_p_plus(0, mid, 8)
    same = copy.deepcopy(fit)
    same["pcpd"]["null_fall_ps"] = fit["pcpd"]["null_ps"]
    assert Slice(same, seed=1).pd_p_plus(0, mid, 8) == pytest.approx(p0, abs=1e-12)
    early, late = copy.deepcopy(fit), copy.deepcopy(fit)
    early["pcpd"]["null_fall_ps"] = fit["pcpd"]["null_ps"] - 6.0
    late["pcpd"]["null_fall_ps"] = fit["pcpd"]["null_ps"] + 6.0
    pe, pl = Slice(early, seed=1).pd_p_plus(0, mid, 8), Slice(late, seed=1).pd_p_plus(0, mid, 8)
    assert pe > p0 + 0.08 and pl < p0 - 0.08
    bad = copy.deepcopy(fit)
    bad["pcpd"]["null_fall_ps"] = "early"
    with pytest.raises(FitError, match="null_fall_ps"):
        Slice(bad, seed=1)


def test_duty_cycle_distortion_moves_the_detected_edge_by_bit_kind(fit, sl):
    # high-half bits 6 ps long over a UI (dcd 3 ps): where the even sampler takes such a bit the
    # edge in the detector's window (its end) comes 3 ps late, so more +1 votes; a UI of phase
    # away the even sampler takes the other kind and the edge comes 3 ps early
    f = copy.deepcopy(fit)
    f["tx"].update(clk_high_ps=f["ui_ps"] + 6.0 - 1.0, clk_to_dout_fall_ps=41.0)
    f["timing"]["eye_minus_cki_t6_ps"] = f["timing"]["eye_minus_cki_ps"]["value"]
    dc = Slice(f, seed=1)
    assert dc.dcd_ps == pytest.approx(3.0, abs=1e-9)
    c = code_at(sl, 0, 0.0)
    assert dc.edge_in_window_ps(0, c) == pytest.approx(3.0)
    c2 = code_at(sl, 0, -sl.ui)
    assert dc.edge_in_window_ps(0, c2) == pytest.approx(-3.0)
    near = range(c - 15, c + 16)
    mid = min(near, key=lambda k: abs(sl.pd_p_plus(0, k, 8) - 0.5))
    assert dc.pd_p_plus(0, mid, 8) > sl.pd_p_plus(0, mid, 8) + 0.05
    # the other kind of bit at the even sampler (the high-half bits' centre a UI away)
    g = copy.deepcopy(f)
    g["timing"]["eye_minus_cki_t6_ps"] = f["timing"]["eye_minus_cki_ps"]["value"] + f["ui_ps"]
    dg = Slice(g, seed=1)
    assert dg.edge_in_window_ps(0, c) == pytest.approx(-3.0)
    assert dg.pd_p_plus(0, mid, 8) < sl.pd_p_plus(0, mid, 8) - 0.05
    # without the figures the grid is uniform
    assert sl.dcd_ps == 0.0 and sl.edge_in_window_ps(0, c) == 0.0


def test_a_reversed_detector_votes_the_other_way(fit, sl):
    # a negative measured gain (the detector's steering reversed) turns every vote round
    f = copy.deepcopy(fit)
    f["pcpd"]["gain_mv_per_ps"] = -abs(f["pcpd"]["gain_mv_per_ps"])
    rv = Slice(f, seed=1)
    c = code_at(sl, 0, 0.0)
    for k in (c - 6, c - 2, c + 2, c + 6):
        assert rv.pd_p_plus(0, k, 8) == pytest.approx(1.0 - sl.pd_p_plus(0, k, 8), abs=1e-9)
    assert rv.pd_p_plus(0, code_at(sl, 0, -12.0), 8) < 0.05


def test_sampler_instant_moves_the_sampling_point_not_the_detector(fit, sl):
    # the data samplers sample 12 ps (mean of the four instants) after their clock's crossing:
    # the sampling point moves 12 ps later at every code; the detector (measured at the
    # crossing) votes as before
    f = copy.deepcopy(fit)
    f["pcpd"].update(even_rise_ps=10.0, even_fall_ps=12.0, odd_rise_ps=13.0, odd_fall_ps=13.0)
    si = Slice(f, seed=1)
    c = code_at(sl, 0, 0.0)
    assert si.phase_ps(0, c) - sl.phase_ps(0, c) == pytest.approx(12.0, abs=1e-9)
    for k in (c - 4, c, c + 4):
        assert si.pd_p_plus(0, k, 8) == pytest.approx(sl.pd_p_plus(0, k, 8), abs=1e-12)
    g = copy.deepcopy(fit)
    g["pcpd"].update(even_rise_ps=10.0, even_fall_ps="late", odd_rise_ps=13.0, odd_fall_ps=13.0)
    with pytest.raises(FitError, match="even_fall_ps"):
        Slice(g, seed=1)


def test_bad_arguments_fail(sl):
    for args in [(16, 0, 16), (0, 2, 16), (0, 0, 32), (-1, 0, 0)]:
        with pytest.raises(SliceError):
            sl.sampler_p1(*args)
    with pytest.raises(SliceError):
        sl.data_error_p(0, 0, 128, 16)
    with pytest.raises(SliceError):
        sl.pd_p_plus(0, 64, 16)


def test_missing_or_garbled_fit_fails(fit):
    f = copy.deepcopy(fit)
    del f["pcpd"]["null_ps"]
    with pytest.raises(FitError, match="pcpd.null_ps"):
        Slice(f)
    f = copy.deepcopy(fit)
    f["dline"]["delay_ps"] = f["dline"]["delay_ps"][:100]
    with pytest.raises(FitError, match="128"):
        Slice(f)
    f = copy.deepcopy(fit)
    f["sampler"]["trip_mv"][3] = "x"
    with pytest.raises(FitError, match="trip_mv"):
        Slice(f)
    with pytest.raises(FitError, match="not found"):
        Slice("/nonexistent/fit.json")


def test_noisy_cdf_is_the_gaussian_for_a_point_mass():
    u, F = noisy_cdf(np.array([0.0, 0.1]), np.array([1.0, 0.0]), 2.0)
    i = int(np.argmin(np.abs(u - 2.0)))
    assert F[i] == pytest.approx(0.8413, abs=2e-3)


@pytest.mark.parametrize("section,key", [("timing", "eye_minus_ckib_ps"),
                                         ("timing", "eye_minus_cki_t6_ps"),
                                         ("tx", "clk_high_ps"), ("tx", "clk_to_dout_fall_ps")])
def test_a_garbled_optional_timing_figure_fails(fit, section, key):
    bad = copy.deepcopy(fit)
    bad[section][key] = "late"
    with pytest.raises(FitError, match=key):
        Slice(bad, seed=1)


def test_the_odd_sampler_sits_at_ckib_where_the_fit_has_it(fit, sl):
    # eye - cki = 3 ps and eye - ckib = 3 + 2 ps (mod UI): ckib rises 2 ps early against cki + UI,
    # so the odd sampler's phase is 2 ps earlier; the other sign for 2 ps late
    for d in (-2.0, 2.0):
        f = copy.deepcopy(fit)
        e = f["timing"]["eye_minus_cki_ps"]["value"]
        f["timing"]["eye_minus_ckib_ps"] = e - d - f["ui_ps"]
        assert Slice(f, seed=1).odd_ps == pytest.approx(d, abs=1e-9)


def test_a_fit_without_the_strobe_supply_figure_refuses_a_ramp_only(fit, sl):
    # timing.dqs_ps_per_mv null (a characterisation with --no-supply-strobe): every figure
    # without a ramp is the same, and a ramp fails
    f = json.loads(json.dumps(fit))
    f["timing"]["dqs_ps_per_mv"] = None
    s2 = Slice(f, seed=1)
    for b, c in ((0, 64), (5, 40), (15, 90)):
        assert s2.phase_ps(b, c) == sl.phase_ps(b, c)
        assert s2.pd_p_plus(b, c, 8) == sl.pd_p_plus(b, c, 8)
    with pytest.raises(SliceError, match="dqs_ps_per_mv"):
        s2.set_ramp(-5.0)


def test_bit_offset_defaults_leave_code_32_as_before(fit, sl):
    # without the fit's per-bit figures: 0 at code 32 for every bit, 0.5 ps a code, later with
    # a larger code; phase_ps at code 32 is exactly the phase without a code
    assert all(sl.bit_offset_ps(b, 32) == 0.0 for b in range(16))
    assert sl.bit_offset_ps(3, 33) == pytest.approx(0.5)
    assert sl.bit_offset_ps(3, 63) == pytest.approx(15.5) and sl.bit_offset_ps(3, 0) == pytest.approx(-16.0)
    for b in (0, 7):
        assert sl.phase_ps(b, 64, dskw=32) == sl.phase_ps(b, 64)
        assert sl.phase_ps(b, 64, dskw=40) - sl.phase_ps(b, 64) == pytest.approx(4.0)
        assert sl.data_error_p(b, 0, 64, 16, dskw=32) == sl.data_error_p(b, 0, 64, 16)
        assert sl.pd_p_plus(b, 64, 8, dskw=32) == sl.pd_p_plus(b, 64, 8)
    # a later strobe of the bit (larger code) is the same as a later delay-line instant
    step = sl.delay[65] - sl.delay[64]
    assert sl.phase_ps(5, 64, dskw=32) + step == pytest.approx(sl.phase_ps(5, 65, dskw=32))
    for bad in (-1, 64):
        with pytest.raises(SliceError):
            sl.bit_offset_ps(0, bad)


def test_bit_offset_reads_the_fits_tables(fit):
    f = copy.deepcopy(fit)
    f["bit_arrival_ps"] = [float(b) for b in range(16)]         # against the lane's bit (bit 0)
    f["dskw_delay_ps"] = [20.0 + 0.6 * k for k in range(64)]
    f["dq_skew_ps"] = [0.0] * 15 + [1.5]
    s = Slice(f, seed=1)
    assert s.bit_offset_ps(0, 32) == 0.0                         # the lane's bit: its own arrival
    assert s.bit_offset_ps(4, 32) == pytest.approx(4.0)           # arrival 4 against bit 0's 0
    assert s.bit_offset_ps(4, 34) == pytest.approx(4.0 + 1.2)     # 0.6 ps a code
    assert s.bit_offset_ps(15, 32) == pytest.approx(15.0 - 1.5)   # DQ early by 1.5: strobe earlier
    # the codes in force where a call names none
    s.dskw_codes = [32] * 15 + [42]
    assert s.phase_ps(15, 64) - s.phase_ps(15, 64, dskw=32) == pytest.approx(6.0)
    for key, v in (("bit_arrival_ps", [1.0] * 15), ("dskw_delay_ps", [1.0] * 63),
                   ("dq_skew_ps", [0.0] * 15 + [float("nan")])):
        g = copy.deepcopy(fit)
        g[key] = v
        with pytest.raises(ValueError):         # model.fit's FitError, before the Slice is made
            Slice(g, seed=1)
