"""Tests of the detector's characterisation measurements (catrak.pcpd) on synthetic data with known
answers: the gain and null fit (a swapped polarity flips the gain's sign), the vote sign read from
up, the sampler's sampling instant, the edge offset and lock point, the capture range of the logic's
votes, the vote groups (their sweeps and cycle plans, the vote null read from up, their figures),
the cell-text handling (mismatch copies, the sampler copy) and failures on missing or garbled
input. No simulation."""
import os

import numpy as np
import pytest

from catrak import pcpd, spice
from catrak.pcpd import PcpdError
from model.prbs import prbs7

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)
IDEAL = dict(null_ps=0.0, null_fall_ps=0.0, window_ps=pcpd.UI_PS, gain_mv_per_ps=8.0,
             even_rise_ps=0.0, even_fall_ps=0.0, odd_rise_ps=0.0, odd_fall_ps=0.0)


def test_fit_gain_null_known_line():
    d = np.array([-20, -10, -5, -2, 0, 2, 5, 10, 20], float)
    g, n, k = pcpd.fit_gain_null(d, 8.0 * (d - 2.0))
    assert g == pytest.approx(8.0, rel=1e-6) and n == pytest.approx(2.0, abs=1e-6)
    assert k == 7                       # +-14 ps around the null: -10 .. 10
    g2, n2, _ = pcpd.fit_gain_null(d, -4.0 * (d + 3.0))
    assert g2 == pytest.approx(-4.0, rel=1e-6) and n2 == pytest.approx(-3.0, abs=1e-6)


def test_fit_gain_null_fails_on_bad_input():
    with pytest.raises(PcpdError):
        pcpd.fit_gain_null([0, 1, 2], [0, 1, 2])                 # too few points
    with pytest.raises(PcpdError):
        pcpd.fit_gain_null([0, 1, 2, 3, 4], [1, 2, np.nan, 4, 5])
    with pytest.raises(PcpdError):
        pcpd.fit_gain_null([0, 1, 2, 3, 4], [5, 5, 5, 5, 5])     # no slope


def rows(deltas, up_of):
    return [{"delta_real": float(d), "up": bool(up_of(d))} for d in deltas]


def test_vote_sign_and_gain_sign_follow_up():
    d = [-10, -5, -3, 0, 3, 5, 10]
    # working cell: rising late -> up 1, falling late -> up 0
    sr = pcpd.vote_sign(rows(d, lambda x: x > 0), 0.0, True)
    sf = pcpd.vote_sign(rows(d, lambda x: x < 0), 0.0, False)
    assert (sr, sf) == (1, 1)
    assert pcpd.combine_gain(8.0, 8.2, sr, sf) == pytest.approx(8.1)
    # swapped steering: every up inverted -> negative gain, whatever the slopes' own signs
    sr2 = pcpd.vote_sign(rows(d, lambda x: x < 0), 0.0, True)
    sf2 = pcpd.vote_sign(rows(d, lambda x: x > 0), 0.0, False)
    assert (sr2, sf2) == (-1, -1)
    assert pcpd.combine_gain(-8.0, -8.2, sr2, sf2) == pytest.approx(-8.1)
    assert pcpd.combine_gain(8.0, -8.2, sr2, sf2) == pytest.approx(-8.1)
    with pytest.raises(PcpdError):
        pcpd.combine_gain(8.0, 8.0, 1, -1)
    with pytest.raises(PcpdError):                 # up does not follow the side of the null
        pcpd.vote_sign(rows(d, lambda x: abs(x) > 4), 0.0, True)
    with pytest.raises(PcpdError):                 # nothing on the early side
        pcpd.vote_sign(rows([5, 10], lambda x: True), 0.0, True)


def test_flip_null_and_two_point_null():
    assert pcpd.flip_null(2.0, 8.0, 4.0) == pytest.approx(2.5)
    assert pcpd.flip_null(2.0, -8.0, 4.0) == pytest.approx(1.5)
    n, g = pcpd.two_point_null(-6.0, 8.0 * (-6 - 1.5), 6.0, 8.0 * (6 - 1.5))
    assert (n, g) == (pytest.approx(1.5), pytest.approx(8.0))
    with pytest.raises(PcpdError):
        pcpd.two_point_null(1.0, 2.0, 1.2, 3.0)


def test_sampler_instant():
    x = np.arange(-6, 19, 3.0)
    assert pcpd.sampler_instant(x, x < 11) == pytest.approx(10.5)
    assert pcpd.sampler_instant(x[::-1], (x < 4)[::-1]) == pytest.approx(4.5)
    with pytest.raises(PcpdError):
        pcpd.sampler_instant(x, np.ones(x.size, bool))
    with pytest.raises(PcpdError):
        pcpd.sampler_instant(x, (x < 11) ^ (x == 3))             # not monotonic


def test_edge_offset_and_lock_point():
    assert pcpd.edge_offset_ps(16.0, 8.0) == pytest.approx(2.0)
    assert pcpd.edge_offset_ps(16.0, -8.0) == pytest.approx(-2.0)
    assert pcpd.edge_offset_ps(20.0, 8.0, vs_mv=4.0) == pytest.approx(2.0)
    assert pcpd.edge_offset_ps(16.0, 4.0) == pytest.approx(4.0)    # half the gain, twice the ps
    fit = {"gain_rise_mv_per_ps": 8.0, "gain_fall_mv_per_ps": -6.0, "sampler_offset_mv": 0.0}
    dv = np.array([16.0, 24.0, -12.0, -6.0])
    r = np.array([True, True, False, False])
    assert pcpd.edge_offsets(fit, dv, r) == pytest.approx([2.0, 3.0, 2.0, 1.0])
    # lock point: sampling point + mean of the two polarities' mean offsets
    assert pcpd.lock_point_ps(-3.0, fit, dv, r) == pytest.approx(-3.0 + 0.5 * (2.5 + 1.5))
    with pytest.raises(PcpdError):
        pcpd.lock_point_ps(0.0, fit, dv[:2], r[:2])
    with pytest.raises(PcpdError):
        pcpd.edge_offset_ps(1.0, 0.0)


def test_capture_range_ideal_late_samplers_and_swapped_sign():
    bits = prbs7(262, 0x7F)
    lo, hi = pcpd.capture_range(IDEAL, bits)
    assert lo == pytest.approx(-41.67, abs=0.5) and hi == pytest.approx(41.67, abs=0.5)
    late_e = dict(IDEAL, even_rise_ps=10.0, even_fall_ps=10.0)
    lo2, hi2 = pcpd.capture_range(late_e, bits)
    assert lo2 == pytest.approx(-31.67, abs=0.5) and hi2 == pytest.approx(41.67, abs=0.5)
    late_o = dict(IDEAL, odd_rise_ps=10.0, odd_fall_ps=10.0)
    lo3, hi3 = pcpd.capture_range(late_o, bits)
    assert lo3 == pytest.approx(-31.67, abs=0.5) and hi3 == pytest.approx(41.67, abs=0.5)
    # the samplers, not the window, set it: a null 5 ps off moves the window, not the range
    lo4, hi4 = pcpd.capture_range(dict(IDEAL, null_ps=5.0, null_fall_ps=5.0), bits)
    assert lo4 == pytest.approx(-41.67, abs=0.5) and hi4 == pytest.approx(41.67, abs=0.5)
    # a detector whose votes point away from its null: the same range, over which it pushes away
    lo5, hi5 = pcpd.capture_range(dict(IDEAL, gain_mv_per_ps=-8.0), bits)
    assert lo5 == pytest.approx(-41.67, abs=0.5) and hi5 == pytest.approx(41.67, abs=0.5)
    assert pcpd.mean_vote(10.0, dict(IDEAL, gain_mv_per_ps=-8.0), bits) < 0
    # the mean vote's sign on either side of the null
    assert pcpd.mean_vote(-10.0, IDEAL, bits) < 0 < pcpd.mean_vote(10.0, IDEAL, bits)
    with pytest.raises(PcpdError):
        pcpd.mean_vote(0.0, IDEAL, bits[:10])


def test_rms():
    assert pcpd.rms([3.0, -3.0, 3.0, -3.0]) == pytest.approx(3.0)
    with pytest.raises(PcpdError):
        pcpd.rms([1.0])
    with pytest.raises(PcpdError):
        pcpd.rms([1.0, np.nan])


def test_header_params(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* tt\n.include x.pm\n.temp 25\n.param vdd=0.7\n.param cscale=1.0\n"
                 ".param sigvt1=0.03\n")
    p = pcpd.header_params(str(h))
    assert p["vdd"] == 0.7 and p["sigvt1"] == 0.03
    with pytest.raises(PcpdError):
        pcpd.header_params(os.path.join(CASES, "pcpd_header_garbled.spice"))
    with pytest.raises(PcpdError):
        pcpd.header_params(str(tmp_path / "missing.spice"))


def test_cell_copies_from_the_cell():
    cell = os.path.join(ROOT, "cells", "rx_pcpd.sp")
    lines = pcpd.subckt_text(cell, "rx_pcpd")
    txt, draws = pcpd.mismatch_copy(lines, "rx_pcpd_m1", np.random.default_rng(1), 0.03)
    assert ".subckt rx_pcpd_m1 " in txt and txt.count("delvtrand=") == len(draws) > 50
    sa = pcpd.sampler_subckt(lines, "sa1", draws)
    assert sa.startswith(".subckt sa1 cm cp cks up") and " VDD VSS\n" in sa.splitlines()[0] + "\n"
    names = [ln.split()[0] for ln in sa.splitlines() if ln[:1] == "N"]
    assert all(pcpd.SA_DEVICE.match(n) for n in names) and len(names) >= 8
    for ln in sa.splitlines():
        if ln[:1] == "N":
            assert f"delvtrand={draws[ln.split()[0]]:.6g}" in ln
    with pytest.raises(PcpdError):
        pcpd.subckt_text(cell, "no_such_cell")


def test_mismatch_sigma_per_fin(tmp_path):
    body = [".subckt big a b VDD VSS"]
    body += [f"N{k} a b VSS VSS nmos_lvt nfin=4 l=21n" for k in range(400)]
    body += [f"M{k} a b VSS VSS nmos_lvt nfin=1 l=21n" for k in range(3)]
    body += [".ends big"]
    _, draws = pcpd.mismatch_copy(body, "big1", np.random.default_rng(7), 0.030)
    v = np.array(list(draws.values()))
    assert v.size == 400
    assert np.std(v) == pytest.approx(0.015, rel=0.1)            # 30 mV / sqrt(4)


def test_sampler_copy_refuses_a_shared_node():
    lines = pcpd.subckt_text(os.path.join(CASES, "pcpd_shared_node.sp"), "rx_pcpd")
    with pytest.raises(PcpdError):
        pcpd.sampler_subckt(lines, "sa0")


def test_lane_edge_reads_synthetic():
    ui = pcpd.UI_PS * 1e-12
    vdd = 0.7
    t = np.arange(0, 20 * ui, 0.25e-12)

    def clock(t_rise, period, width):
        ph = np.mod(t - t_rise, period)
        return np.where(ph < width, vdd, 0.0)
    cki = clock(1.0 * ui, 2 * ui, ui)
    cks = clock(1.4 * ui, 2 * ui, ui)       # falls 1.4 UI after each cki rise
    # cycle k: even bit at tn + 1.5 UI in qe, odd bit at tn + 2.5 UI in qo
    e_bits = [0, 1, 0, 0, 1, 0, 1, 1, 0]
    o_bits = [1, 0, 1, 0, 1, 1, 0, 1, 0]
    qe = np.zeros_like(t)
    qo = np.zeros_like(t)
    cm = np.zeros_like(t)
    cp = np.zeros_like(t)
    for k in range(9):
        tn = (1 + 2 * k) * ui
        qe[(t >= tn + 1.0 * ui) & (t < tn + 3.0 * ui)] = vdd * e_bits[k]
        qo[(t >= tn + 2.0 * ui) & (t < tn + 4.0 * ui)] = vdd * o_bits[k]
        sel = (t >= tn + 1.2 * ui) & (t < tn + 1.6 * ui)
        cm[sel] = 0.2 + 0.001 * k
        cp[sel] = 0.2
    dv, r = pcpd.lane_edge_reads(t, cki, cks, cm, cp, qe, qo, vdd, 0.5 * ui, 19.5 * ui)
    want = [k for k in range(9) if e_bits[k] != o_bits[k] and (1 + 2 * k) * ui <= 16.5 * ui]
    assert list(r) == [bool(o_bits[k]) for k in want]
    assert dv == pytest.approx([1.0 * k for k in want], abs=0.05)


def test_pwl_refuses_overlapping_edges():
    p = pcpd.Pwl(0.0)
    p.step(10.0, 1.0, 4.0)
    with pytest.raises(PcpdError):
        p.step(11.0, 0.0, 4.0)


def test_buffer_stimulus_levels_and_blocks():
    text, blocks = pcpd.buffer_stimulus(0.7, 1.0, m=0.1, dt_ps=2.0)
    assert blocks[:9] == [1, 1, 1, 1, -1, -1, -1, -1, 1]
    lines = {ln.split()[0]: ln for ln in text.splitlines()}
    assert set(lines) == {"Vpa", "Vpt", "Vpn"}

    def levels(ln):
        body = ln[ln.index("PWL(") + 4:-1].split()
        return [float(body[i]) for i in range(1, len(body), 2)]
    half = 0.5 * pcpd.PAD_HIGH * 0.7
    k = 2.0                                    # 50 ohm into 50 ohm: the source is twice the pad
    va = levels(lines["Vpa"])
    assert max(va) == pytest.approx(k * (half + 1.1 * half), rel=1e-3)
    assert max(levels(lines["Vpn"])) == pytest.approx(k * 2 * half, rel=1e-3)
    # rscale 1.2: the source is raised so the pad's levels stay
    text2, _ = pcpd.buffer_stimulus(0.7, 1.2)
    l2 = {ln.split()[0]: ln for ln in text2.splitlines()}
    assert max(levels(l2["Vpn"])) == pytest.approx((50 + 60) / 60 * 2 * half, rel=1e-3)


def test_pair_delays_and_step_response():
    t_in = np.array([100.0, 200.0, 300.0])
    t_out = np.array([125.0, 226.0, 500.0])
    d = pcpd.pair_delays(t_in, t_out)
    assert d[:, 1] == pytest.approx([25.0, 26.0])
    with pytest.raises(PcpdError):
        pcpd.pair_delays([100.0], [300.0])
    _, blocks = pcpd.buffer_stimulus(0.7, 1.0)
    times = pcpd.BUF_T0_PS + pcpd.TP_PS * np.arange(pcpd.BUF_CYCLES)
    vals = np.array([3.0 if b > 0 else 1.0 for b in blocks])
    vals[0::4] = 100.0                          # the step's first cycle is left out
    assert pcpd.step_response(times, vals, blocks) == pytest.approx(2.0)
    assert pcpd.step_response(times, -vals, blocks) == pytest.approx(-2.0)
    with pytest.raises(PcpdError):
        pcpd.step_response(times[:3], vals[:3], blocks)


def test_cal_groups_warm_up_each_new_code():
    # the first cycle at each code is measured but not used (the code pins change at its start)
    from catrak import pcpd as P
    g = P.plan_main("tt")
    for name, codes in (("c1", range(0, 9)), ("c2", range(8, 16))):
        cyc = g[name]["cycles"]
        assert [c["code"] for c in cyc] == g[name]["codes"]
        prev = None
        for c in cyc:
            if c["code"] != prev:
                assert c["warm"], (name, c)
            prev = c["code"]
        used = [c for c in cyc if not c["warm"]]
        for code in codes:
            assert sum(1 for c in used if c["code"] == code and c["rising"]) == 2


def test_rough_null_and_a_null_far_from_zero():
    from catrak import pcpd as P
    rows = [{"delta_real": x, "dv": 5.0 * (x - 30.0)} for x in (-8, 2, 7, 12, 17, 22, 26, 32)]
    assert P.rough_null(rows) == pytest.approx(30.0, abs=1e-9)
    assert P.rough_null([{"delta_real": 1.0, "dv": 3.0}, {"delta_real": 2.0, "dv": 4.0}]) is None
    # the fit starts at the crossing, so a null 30 ps from zero is found (not lost at zero)
    g, n, k = P.fit_gain_null([r["delta_real"] for r in rows], [r["dv"] for r in rows])
    assert g == pytest.approx(5.0, abs=1e-9) and n == pytest.approx(30.0, abs=1e-9)
    # falling dv (a reversed detector): the crossing and the sign are kept
    neg = [{"delta_real": r["delta_real"], "dv": -r["dv"]} for r in rows]
    g2, n2, _ = P.fit_gain_null([r["delta_real"] for r in neg], [r["dv"] for r in neg])
    assert g2 == pytest.approx(-5.0, abs=1e-9) and n2 == pytest.approx(30.0, abs=1e-9)


# ---------------------------------------------------------------- vote groups

def _planned_expected():
    """(corner, code, expected null) as plan_votes places the vote sweeps."""
    dc = pcpd.DELTA_CENTRE_PS
    return [(k, c, dc + lsb * (8 - c)) for k, lsb in pcpd.VOTE_LSB_PS.items()
            for c in pcpd.VOTE_CODES]


def _check_vote_spacing(d, e):
    assert list(d) == sorted(d) and len(set(d)) == len(d)
    fine = [x for x in d if abs(x - e) <= pcpd.VOTE_FINE_SPAN_PS + 1e-9]
    want = e + np.arange(-pcpd.VOTE_FINE_SPAN_PS, pcpd.VOTE_FINE_SPAN_PS + 1e-9, pcpd.VOTE_FINE_PS)
    assert fine == pytest.approx(list(want), abs=1e-9)
    assert np.diff(d).max() <= pcpd.VOTE_COARSE_PS + 1e-9


def test_vote_deltas_planned_sweeps():
    dc = pcpd.DELTA_CENTRE_PS
    for corner, code, e in _planned_expected():
        d = pcpd.vote_deltas(e, dc)
        _check_vote_spacing(d, e)
        assert d[0] <= dc - pcpd.VOTE_SPAN_PS + 1e-9
        assert d[0] <= e - pcpd.VOTE_FINE_SPAN_PS - pcpd.VOTE_COARSE_PS + 1e-9
    # the fine points follow `expected`, not the centre
    d = pcpd.vote_deltas(dc + 20.0, dc)
    assert dc + 20.0 - 1.0 in d and dc + 20.0 + 1.0 in d and dc - 1.0 not in d and dc + 1.0 not in d
    # a null far below the centre: the sweep reaches a coarse step below the fine points
    e = dc - 40.0
    d = pcpd.vote_deltas(e, dc)
    _check_vote_spacing(d, e)
    assert d[0] <= e - pcpd.VOTE_FINE_SPAN_PS - pcpd.VOTE_COARSE_PS + 1e-9
    _check_vote_spacing(pcpd.vote_deltas(dc + 40.0, dc), dc + 40.0)


def test_vote_deltas_no_step_longer_than_coarse_for_any_expected():
    dc = pcpd.DELTA_CENTRE_PS
    for e in np.arange(dc - 30.0, dc + 30.0, 0.25):
        assert np.diff(pcpd.vote_deltas(e, dc)).max() <= pcpd.VOTE_COARSE_PS + 1e-9, e


def test_vote_deltas_reach_the_high_end():
    dc = pcpd.DELTA_CENTRE_PS
    for corner, code, e in _planned_expected() + [("-", None, dc + 40.0),
                                                  ("-", None, dc - 40.0)]:
        d = pcpd.vote_deltas(e, dc)
        assert d[-1] >= dc + pcpd.VOTE_SPAN_PS - 1e-9, (corner, code)
        assert d[-1] >= e + pcpd.VOTE_FINE_SPAN_PS + pcpd.VOTE_COARSE_PS - 1e-9, (corner, code)


def test_vote_group_an_edge_one_ui_before_each_window():
    deltas = [-3.0, 1.0, 4.0, 10.0]
    g = pcpd._vote_group(15, deltas)
    cyc, bits, sh = g["cycles"], g["bits"], g["shifts"]
    assert g["vote"] is True and g["kind"] == "pd"
    assert len(bits) == len(sh) == 2 * len(cyc) + 4
    assert bits[-4:] == [bits[-5]] * 4 and sh[-4:] == [0.0] * 4
    assert g["codes"] == [15] * len(cyc) and all(c["code"] == 15 for c in cyc)
    assert [c["n"] for c in cyc] == list(range(len(cyc)))
    rising = [c["rising"] for c in cyc]
    k = rising.index(False)
    assert all(rising[:k]) and not any(rising[k:])
    for c in cyc:
        n = c["n"]
        assert bits[2 * n:2 * n + 2] == ([0, 1] if c["rising"] else [1, 0])
    # the first cycle of each walk is a warm-up; the walks are the deltas up, then back down
    assert cyc[0]["warm"] and cyc[k]["warm"]
    assert [c["delta"] for c in cyc[:k] if not c["warm"]] == deltas
    assert [c["delta"] for c in cyc[k:] if not c["warm"]] == deltas[::-1]
    for c in cyc:
        n = c["n"]
        if c["warm"]:
            continue
        assert bits[2 * n - 1] != bits[2 * n]                  # an edge into the even bit
        assert sh[2 * n] == sh[2 * n + 1] == c["delta"]
    # in the pad source: the window's edge at its offset, the edge before it one UI earlier
    p = pcpd.bits_stimulus(bits, sh, 1.0, (0.0, 0.0), edge=2.0)
    edges = [0.5 * (a[0] + b[0]) for a, b in zip(p.pts[1::2], p.pts[2::2])]
    for c in cyc:
        if c["warm"]:
            continue
        n = c["n"]
        t_win = pcpd.T0_PS + (2 * n + 1) * pcpd.UI_PS - pcpd.UI_PS / 2 + c["delta"]
        assert min(abs(t - t_win) for t in edges) < 1e-6
        assert min(abs(t - (t_win - pcpd.UI_PS)) for t in edges) < 1e-6
    # the change of walk: no edge before the first falling window's
    assert bits[2 * k - 1] == bits[2 * k]


def test_plan_votes_groups():
    dc = pcpd.DELTA_CENTRE_PS
    for corner in pcpd.VOTE_LSB_PS:
        g = pcpd.plan_votes(corner)
        for _, code, e in [x for x in _planned_expected() if x[0] == corner]:
            v = g[f"v{code}"]
            ref = pcpd._vote_group(code, pcpd.vote_deltas(e, dc))
            assert v["vote"] is True and v["codes"] == [code] * len(v["cycles"])
            assert v["bits"] == ref["bits"] and v["shifts"] == pytest.approx(ref["shifts"])
            # the odd bits between windows: one UI plus the next offset less this one
            bits, sh = v["bits"], v["shifts"]
            for j in range(1, len(bits) - 5, 2):
                if bits[j + 1] != bits[j]:
                    length = pcpd.UI_PS + sh[j + 1] - sh[j]
                    assert pcpd.UI_PS - pcpd.VOTE_COARSE_PS - 1e-9 <= length, (corner, code, j)
                    assert length <= pcpd.UI_PS + pcpd.VOTE_COARSE_PS + 1e-9, (corner, code, j)
        # the fine points about each code's expected null: a lower code's null is later
        lsb = pcpd.VOTE_LSB_PS[corner]
        for code, e in ((8, dc), (0, dc + 8 * lsb), (15, dc - 7 * lsb)):
            x = np.array([c["delta"] for c in g[f"v{code}"]["cycles"]])
            for k in (-7, -5, -3, -1, 1, 3, 5, 7):
                assert np.min(np.abs(x - (e + k))) < 1e-9, (corner, code, k)
    assert "vote" not in pcpd.plan_main("tt")["c1"]
    assert not [k for k in pcpd.plan_main("tt") if k.startswith("v")]


def test_vote_null_known_answer_and_one_wrong_vote():
    d = [-6, -4, -2, 0, 2, 4]
    late = [False, False, False, True, True, True]
    assert pcpd.vote_null(d, late) == (pytest.approx(-1.0), 0)
    # a null one step later
    assert pcpd.vote_null(d, [False] * 4 + [True] * 2) == (pytest.approx(1.0), 0)
    # one wrong vote far from the null: counted, the null stays between its neighbours
    x = np.arange(-10, 11, 2.0)
    v = x > 1.0
    v[0] = True
    tau, k = pcpd.vote_null(x, v)
    assert k == 1 and tau == pytest.approx(1.0)
    v2 = x > 1.0
    v2[-1] = False
    assert pcpd.vote_null(x, v2) == (pytest.approx(1.0), 1)
    # the input's order does not matter
    o = np.random.default_rng(3).permutation(x.size)
    assert pcpd.vote_null(x[o], v[o]) == (pytest.approx(1.0), 1)
    o2 = [3, 0, 5, 1, 4, 2]
    assert pcpd.vote_null([d[i] for i in o2], [late[i] for i in o2]) == (pytest.approx(-1.0), 0)
    # a wrong vote next to the null: two thresholds (-3 and 1) leave one against the rule; their
    # median (-1) would leave two, so the nearer of them stands (the lower of two equally near)
    v3 = x > 1.0
    v3[4] = True                                          # at -2
    assert pcpd.vote_null(x, v3) == (pytest.approx(-3.0), 1)
    # a threshold beyond the points must leave fewer against the rule to win
    assert pcpd.vote_null(d, [True, False, True, True, True, True]) == (pytest.approx(-3.0), 1)


def test_vote_null_one_sense_or_reversed_has_no_null():
    d = [-6, -4, -2, 0, 2, 4]
    assert pcpd.vote_null(d, [True] * 6) == (None, 0)
    assert pcpd.vote_null(d, [False] * 6) == (None, 0)
    # votes pointing the wrong way: the misses of the better end
    assert pcpd.vote_null(d, [True, True, False, False, False, False]) == (None, 2)
    assert pcpd.vote_null(d, [True, True, True, True, False, False]) == (None, 2)
    assert pcpd.vote_null(d, [True, True, True, False, False, False]) == (None, 3)


def test_vote_null_fails_on_bad_input():
    with pytest.raises(PcpdError):
        pcpd.vote_null([0, 1, 2], [False, True, True])
    with pytest.raises(PcpdError):
        pcpd.vote_null([0, 1, np.nan, 3], [False, False, True, True])
    with pytest.raises(PcpdError):
        pcpd.vote_null([0, 1, 2, 3, 4], [False, False, True, True])


VOTE_GRID = np.arange(-30.0, 50.0, 2.0)
VOTE_NULLS = {0: (29.0, 25.0), 8: (11.0, 9.0), 15: (-5.0, -3.0)}   # (rise, fall), between points


def _vote_rows(nulls, flip=(), d0_bad=(), reverse=False):
    """Non-warm rows of one code: the rising walk up the grid, the falling one back down, up by the
    vote convention (late <=> up == rising) about the given nulls; `flip` inverts up at the given
    (rising, delta), `d0_bad` clears d0_ok there, `reverse` inverts the rising sweep. Warm rows
    with a wrong up and a wrong d0 start each walk."""
    out = []
    for pol, nl in zip((True, False), nulls):
        out.append({"warm": True, "rising": pol, "delta_real": 0.0, "up": pol == (0.0 <= nl),
                    "d0_ok": False})
        for x in (VOTE_GRID if pol else VOTE_GRID[::-1]):
            late = x > nl
            up = (late == pol) ^ ((pol, x) in flip) ^ (reverse and pol)
            out.append({"warm": False, "rising": pol, "delta_real": float(x), "up": bool(up),
                        "d0_ok": (pol, x) not in d0_bad})
    return out


def _vote_m(cal_dv, per=None):
    """A synthetic m for reduce_votes; per = {code: _vote_rows keywords}."""
    per = per or {}
    groups = {f"v{c}": [dict(r, code=c) for r in _vote_rows(VOTE_NULLS[c], **per.get(c, {}))]
              for c in VOTE_NULLS}
    return {"groups": groups, "cal_dv": cal_dv, "capture_samplers_ps": (-19.0, 41.0)}


# cal_up (code less code 8) of VOTE_NULLS: code 0 (18, 16), code 15 (-16, -12)
@pytest.mark.parametrize("worst", [(0, 0), (0, 1), (15, 0), (15, 1)])
def test_reduce_votes_known_figures(worst):
    errs = {(0, 0): 0.5, (0, 1): -0.25, (15, 0): 0.75, (15, 1): -0.5}
    errs[worst] = -1.25 if worst[1] else 1.25
    cal_dv = {0: (18.0 - errs[(0, 0)], 16.0 - errs[(0, 1)]), 8: (0.0, 0.0),
              15: (-16.0 - errs[(15, 0)], -12.0 - errs[(15, 1)])}
    m = _vote_m(cal_dv, {0: {"d0_bad": {(True, 10.0)}}, 8: {"d0_bad": {(False, 30.0)}},
                         15: {"flip": {(False, 40.0)}, "d0_bad": {(False, 44.0)}}})
    r = pcpd.reduce_votes(m)
    assert r["null"] == {c: [pytest.approx(a), pytest.approx(b)]
                         for c, (a, b) in VOTE_NULLS.items()}
    assert r["cal_up"][0] == [pytest.approx(18.0), pytest.approx(16.0)]
    assert r["cal_up"][15] == [pytest.approx(-16.0), pytest.approx(-12.0)]
    assert r["cal_up"][8] == [pytest.approx(0.0), pytest.approx(0.0)]
    assert r["cal_err_ps"] == pytest.approx(1.25)
    assert r["misses"] == {0: [0, 0], 8: [0, 0], 15: [0, 1]} and r["misses_total"] == 1
    # d0 inside (-19, 41), whose middle is 11 ps: the wrong one at 30 ps (later half) missed the
    # edge before the window's, the one at 10 ps (earlier half) took the window's own edge; the
    # one at 44 ps is outside; warm rows ignored
    assert r["d0_missed"] == 1 and r["d0_took"] == 1
    assert r["d0_checked"] == 3 * 2 * 30                # -18 .. 40 ps, both polarities, 3 codes


@pytest.mark.parametrize("code", [0, 8, 15])
def test_reduce_votes_reversed_sweep_has_no_null(code):
    cal_dv = {0: (18.0, 16.0), 8: (0.0, 0.0), 15: (-16.0, -12.0)}
    r = pcpd.reduce_votes(_vote_m(cal_dv, {code: {"reverse": True}}))
    assert r["null"][code][0] is None
    assert r["null"][code][1] == pytest.approx(VOTE_NULLS[code][1])
    assert r["cal_err_ps"] is None
    # the better end's misses: the fewer of the points before and after the rising null
    nl = VOTE_NULLS[code][0]
    assert r["misses"][code][0] == min(int(np.sum(VOTE_GRID < nl)), int(np.sum(VOTE_GRID > nl)))
    assert r["misses"][code][0] == {0: 10, 8: 19, 15: 13}[code]
    others = [c for c in VOTE_NULLS if c != 8]
    for c in others:
        if code in (8, c):
            assert r["cal_up"][c][0] is None
        assert r["cal_up"][c][1] is not None


def test_reduce_votes_fails_on_missing_input():
    cal_dv = {0: (18.0, 16.0), 8: (0.0, 0.0), 15: (-16.0, -12.0)}
    m = _vote_m(cal_dv)
    del m["groups"]["v8"]
    with pytest.raises(KeyError):
        pcpd.reduce_votes(m)
    with pytest.raises(PcpdError):                     # no code 8 to take the steps against
        pcpd.reduce_votes(_vote_m(cal_dv), codes=(0, 15))
    m = _vote_m(cal_dv)
    m["groups"]["v15"] = [r for r in m["groups"]["v15"] if r["rising"] or r["warm"]]
    with pytest.raises(PcpdError):                     # a polarity without its sweep
        pcpd.reduce_votes(m)
    m = _vote_m(cal_dv)
    del m["capture_samplers_ps"]
    with pytest.raises(KeyError):
        pcpd.reduce_votes(m)


def test_reduce_votes_counts_misses_inside_the_capture_range_only():
    cal_dv = {0: (18.0, 16.0), 8: (0.0, 0.0), 15: (-16.0, -12.0)}
    # wrong votes at -24 and 46 ps lie outside (-19, 41): the loop never sees them; 36 lies inside
    r = pcpd.reduce_votes(_vote_m(cal_dv, {8: {"flip": {(True, -24.0), (False, 46.0)}}}))
    assert r["misses"][8] == [0, 0] and r["misses_total"] == 0
    assert r["null"][8] == [pytest.approx(11.0), pytest.approx(9.0)]
    r = pcpd.reduce_votes(_vote_m(cal_dv, {8: {"flip": {(True, -24.0), (True, 36.0)}}}))
    assert r["misses"][8] == [1, 0] and r["misses_total"] == 1


def test_cal_points_either_side_or_both_after_near_the_window_start():
    dc = pcpd.DELTA_CENTRE_PS
    s = pcpd.CAL_SPREAD_PS
    # a null well inside the samplers' UI: one point each side
    assert pcpd.cal_points(dc + 5.0, dc) == (pytest.approx(dc + 5.0 - s), pytest.approx(dc + 5.0 + s))
    # the first point would come before centre + CAL_EARLIEST_PS: both at or after the null
    e = dc + pcpd.CAL_EARLIEST_PS + s - 0.5
    assert pcpd.cal_points(e, dc) == (pytest.approx(e), pytest.approx(e + 2 * s))
    e = dc + pcpd.CAL_EARLIEST_PS + s + 0.5
    assert pcpd.cal_points(e, dc) == (pytest.approx(e - s), pytest.approx(e + s))
    # the plan: every cal group's planned points lie at or after centre + CAL_EARLIEST_PS
    for corner in ("tt", "ss", "ff"):
        g = pcpd.plan_main(corner)
        for k in ("c1", "c2"):
            for c in g[k]["cycles"]:
                if not c["warm"]:
                    assert c["delta"] >= dc + pcpd.CAL_EARLIEST_PS - 1e-9, (corner, k, c)


def test_figure_lines_every_line_is_name_equals_number():
    res = {"gain_mv_per_ps": 8.6, "reset_runts": 0, "capture_ps": [-28.6, 54.1],
           "reset_peak_v": [0.73, 0.74], "cal_ps": [18.9] + [0.0] * 15,
           "cal_fall_ps": {"0": 18.8, "8": 0.0}, "vote_null_ps": {"0": [30.4, None], "8": [9.9, 8.5]},
           "vote_misses_by_code": {"0": [0, 1]}, "vote_cal_err_ps": None, "d0_missed": 2,
           "source": "transistors: catrak.pcpd", "flag": True}
    lines = pcpd.figure_lines(res)
    for ln in lines:
        name, eq, val = ln.partition(" = ")
        assert eq and name and " " not in name
        float(val)
    d = dict(ln.split(" = ") for ln in lines)
    assert float(d["capture_lo_ps"]) == pytest.approx(-28.6) and float(d["capture_hi_ps"]) == pytest.approx(54.1)
    assert float(d["reset_peak_v_lo"]) == pytest.approx(0.73)
    assert float(d["cal_c0_ps"]) == pytest.approx(18.9) and "cal_c15_ps" in d
    assert float(d["vote_null_rise_c0_ps"]) == pytest.approx(30.4) and "vote_null_fall_c0_ps" not in d
    assert d["vote_misses_by_code_fall_c0"] == "1" and d["d0_missed"] == "2"
    assert "vote_cal_err_ps" not in d and "source" not in d and "flag" not in d


def test_vote_null_ties_apart_take_a_best_split():
    # late: F F T F T T -> splits at 0.5 (after the 2nd) and 2.5 (after the 4th) miss one each; their
    # median 1.5 would miss two, so the tie nearest to it stands, and the misses are its own
    d = [-1.0, 0.0, 1.0, 2.0, 3.0, 4.0]
    tau, k = pcpd.vote_null(d, [False, False, True, False, True, True])
    assert k == 1 and tau in (pytest.approx(0.5), pytest.approx(2.5))
    late = np.array([False, False, True, False, True, True])
    assert int(np.sum(late & (np.array(d) <= tau)) + np.sum(~late & (np.array(d) > tau))) == 1


# ---------------------------------------------------------------- d0's band

def test_d0_band_deltas_and_plan_band():
    for corner, e in pcpd.D0_EVEN_PLAN_PS.items():
        d = pcpd.d0_band_deltas(corner)
        want = e + np.arange(pcpd.D0_BAND_PS[0], pcpd.D0_BAND_PS[1] + 1e-9, pcpd.D0_BAND_STEP_PS)
        assert d == pytest.approx(list(want), abs=1e-9) and len(d) == 22
        g = pcpd.plan_band(corner)
        assert list(g) == ["vd"]
        ref = pcpd._vote_group(pcpd.D0_BAND_CODE, d)
        v = g["vd"]
        assert v["vote"] is True and v["codes"] == [8] * len(v["cycles"])
        assert v["bits"] == ref["bits"] and v["shifts"] == pytest.approx(ref["shifts"])
        for pol in (True, False):
            x = [c["delta"] for c in v["cycles"] if c["rising"] == pol and not c["warm"]]
            assert sorted(x) == pytest.approx(d)
        # the band's group is not in the vote deck, which stays as planned about the nulls
        assert "vd" not in pcpd.plan_votes(corner)
    # a corner without its own placement takes tt's
    assert pcpd.d0_band_deltas("nokit") == pcpd.d0_band_deltas("tt")
    # the 1 ps steps: each odd bit between windows is one UI plus or minus 1 ps
    v = pcpd.plan_band("ss")["vd"]
    bits, sh = v["bits"], v["shifts"]
    for j in range(1, len(bits) - 5, 2):
        if bits[j + 1] != bits[j]:
            assert abs(sh[j + 1] - sh[j]) <= pcpd.D0_BAND_STEP_PS + 1e-9


def _band_m(per, capture=(-19.0, 41.0)):
    cal_dv = {0: (18.0, 16.0), 8: (0.0, 0.0), 15: (-16.0, -12.0)}
    m = _vote_m(cal_dv, per)
    m["capture_samplers_ps"] = capture
    return m


@pytest.mark.parametrize("first_code", [0, 8, 15])
def test_d0_band_known_answer(first_code):
    # rising windows: d0 wrong at -16 (in first_code), -14 and -12 (the others), 3, 5 and 7 ps
    # after the even sampler's instant (-19); falling: at 30 (49 ps after); the window at -14 also
    # votes against its null (late, at 5 ps, where the null is 11)
    others = [c for c in (0, 8, 15) if c != first_code]
    per = {first_code: {"d0_bad": {(True, -16.0)}},
           others[0]: {"d0_bad": {(True, -14.0)}, "flip": {(True, -14.0)}},
           others[1]: {"d0_bad": {(True, -12.0), (False, 30.0)}}}
    m = _band_m(per)
    r = pcpd.reduce_votes(m)
    b = r["d0_band"]
    assert b["rise"]["n"] == 3 and b["fall"]["n"] == 1
    assert b["rise"]["first"] == pytest.approx(3.0) and b["rise"]["last"] == pytest.approx(7.0)
    assert b["rise"]["right_after"] == pytest.approx(9.0)
    assert b["fall"]["first"] == pytest.approx(49.0) and b["fall"]["last"] == pytest.approx(49.0)
    assert b["fall"]["right_after"] == pytest.approx(51.0)
    assert b["rise"]["vote_misses"] == 1 and b["fall"]["vote_misses"] == 0
    # -18 .. 40 ps in 2 ps steps: 1 ps after lo, then 2 apart
    assert b["rise"]["step"] == pytest.approx(2.0) and b["fall"]["step"] == pytest.approx(2.0)
    assert b["rise"]["read"] == b["fall"]["read"] == 3 * 30
    assert b["rise"]["n"] + b["fall"]["n"] == r["d0_missed"] + r["d0_took"]
    # the rows' order does not matter
    rng = np.random.default_rng(5)
    for g in m["groups"]:
        rows = m["groups"][g]
        m["groups"][g] = [rows[i] for i in rng.permutation(len(rows))]
    assert pcpd.reduce_votes(m)["d0_band"] == b


def test_d0_band_both_patterns_and_none_wrong():
    # the same wrong windows in the falling sweeps instead: the figures change sides
    r = pcpd.reduce_votes(_band_m({8: {"d0_bad": {(False, -16.0), (False, -10.0)}}}))["d0_band"]
    assert r["rise"]["n"] == 0 and r["rise"]["first"] is None and r["rise"]["last"] is None
    assert r["rise"]["right_after"] is None
    assert r["fall"]["n"] == 2
    assert r["fall"]["first"] == pytest.approx(3.0) and r["fall"]["last"] == pytest.approx(9.0)
    assert r["fall"]["right_after"] == pytest.approx(11.0)
    # windows outside the capture range are not read, wrong or not; warm rows neither
    r = pcpd.reduce_votes(_band_m({8: {"d0_bad": {(True, -20.0), (True, 42.0)}}}))["d0_band"]
    assert r["rise"]["n"] == 0
    # a gap in the read edges inside D0_READ_PS shows in the step
    m = _band_m({})
    for g in m["groups"]:
        m["groups"][g] = [x for x in m["groups"][g]
                          if x["warm"] or not x["rising"] or not -14.5 < x["delta_real"] < -5.5]
    r = pcpd.reduce_votes(m)["d0_band"]
    assert r["rise"]["step"] == pytest.approx(12.0) and r["fall"]["step"] == pytest.approx(2.0)


def test_d0_band_fails_on_garbled_input():
    m = _band_m({})
    m["groups"]["v8"][3]["d0_ok"] = None
    with pytest.raises(PcpdError):
        pcpd.reduce_votes(m)
    m = _band_m({})
    del m["groups"]["v0"][5]["d0_ok"]
    with pytest.raises(PcpdError):
        pcpd.reduce_votes(m)
    m = _band_m({})
    m["groups"]["v15"][7]["delta_real"] = float("nan")
    with pytest.raises(PcpdError):
        pcpd.reduce_votes(m)
    with pytest.raises(PcpdError):
        pcpd.reduce_votes(_band_m({}, capture=(41.0, -19.0)))
    with pytest.raises(PcpdError):
        pcpd.reduce_votes(_band_m({}, capture=(float("nan"), 41.0)))
    # no window of one pattern inside the capture range
    m = _band_m({})
    for g in m["groups"]:
        m["groups"][g] = [x for x in m["groups"][g] if x["warm"] or x["rising"]]
    with pytest.raises(PcpdError):
        pcpd.d0_band(m, {0: [29.0, None], 8: [11.0, None], 15: [-5.0, None]},
                     ["v0", "v8", "v15"])
    # a row of a code without its vote null, and a group that is not there
    m = _band_m({})
    m["groups"]["v15"][4]["code"] = 7
    with pytest.raises(PcpdError):
        pcpd.reduce_votes(m)
    with pytest.raises(KeyError):
        pcpd.d0_band(_band_m({}), {0: [29.0, 25.0], 8: [11.0, 9.0], 15: [-5.0, -3.0]}, ["vd"])


def _band_rows(bad=(), flip=(), xs=np.arange(-18.5, -1.0, 1.0), null=(11.0, 9.0)):
    """Rows of the band deck's group vd (code 8): both walks over xs, d0 wrong at the (rising, x)
    in bad, up by the vote convention about null except at the (rising, x) in flip."""
    out = []
    for pol in (True, False):
        out.append({"warm": True, "rising": pol, "delta_real": 0.0, "up": False, "d0_ok": False,
                    "code": 8})
        for x in (xs if pol else xs[::-1]):
            up = ((x > null[0 if pol else 1]) == pol) ^ ((pol, float(x)) in flip)
            out.append({"warm": False, "rising": pol, "delta_real": float(x), "up": bool(up),
                        "d0_ok": (pol, float(x)) not in bad, "code": 8})
    return out


def test_d0_band_reads_the_band_group_too():
    # the vote groups' wrong windows at 3 ps (rising, -16) and the band group's at 1.5, 2.5 and
    # 4.5 ps (rising) and 9.5 ps (falling, -9.5; its vote late, against code 8's null)
    m = _band_m({8: {"d0_bad": {(True, -16.0)}}})
    m["groups"]["vd"] = _band_rows(bad={(True, -17.5), (True, -16.5), (True, -14.5),
                                        (False, -9.5)}, flip={(False, -9.5)})
    r = pcpd.reduce_votes(m)
    b = r["d0_band"]
    assert b["rise"]["n"] == 4 and b["fall"]["n"] == 1
    assert b["rise"]["first"] == pytest.approx(1.5) and b["rise"]["last"] == pytest.approx(4.5)
    assert b["rise"]["right_after"] == pytest.approx(5.0)          # v groups' -14
    assert b["fall"]["first"] == b["fall"]["last"] == pytest.approx(9.5)
    assert b["fall"]["right_after"] == pytest.approx(10.5)          # vd's -8.5
    assert b["rise"]["vote_misses"] == 0 and b["fall"]["vote_misses"] == 1
    # the read edges: 0.5 ps apart from 1 to 17.5 ps, 1 ps after lo at first, 2 ps after 17.5
    assert b["rise"]["step"] == pytest.approx(1.0) and b["fall"]["step"] == pytest.approx(1.0)
    assert b["rise"]["read"] == 3 * 30 + 18
    # the vote groups' own counts leave the band group out
    assert r["d0_took"] == 1 and r["d0_checked"] == 3 * 2 * 30
    # without vd the band is the vote groups' alone
    del m["groups"]["vd"]
    b = pcpd.reduce_votes(m)["d0_band"]
    assert b["rise"]["n"] == 1 and b["fall"]["n"] == 0 and b["rise"]["step"] == pytest.approx(2.0)


def _cal_pt(delta, dv, up, rising=True, slicer=0.0):
    return {"delta_real": delta, "dv": dv, "up": up, "rising": rising, "slicer_ps": slicer}


def test_cal_null_known_answer_and_a_point_in_d0_band():
    slope = 8.0                      # mV a ps
    # a rising edge's two points, null at 5 ps: 8 ps early (dv -64 mV, up 0) and 8 ps late (up 1)
    early, late = _cal_pt(-3.0, -64.0, 0), _cal_pt(13.0, 64.0, 1)
    assert pcpd.cal_null([early, late], slope, +1) == pytest.approx(5.0)
    assert pcpd.cal_null([late, early], slope, +1) == pytest.approx(5.0)
    # the early point in d0's band: v(cm) - v(cp) mirrored (+150 mV) while up still says early;
    # it is left out and the null comes from the late point alone (not (-3 - 18.75 + 5) / 2)
    mirrored = _cal_pt(-3.0, 150.0, 0)
    assert pcpd.cal_null([mirrored, late], slope, +1) == pytest.approx(5.0)
    assert pcpd.cal_null([late, mirrored], slope, +1) == pytest.approx(5.0)
    # a point within CAL_GUARD_PS of its null is kept whatever its up says
    near = _cal_pt(6.0, 8.0, 0)
    assert pcpd.cal_null([near, late], slope, +1) == pytest.approx(5.0)


def test_cal_null_falling_edges_and_the_vote_sign():
    slope = 8.0
    # a falling edge votes the inverse: late gives up 0
    early, late = _cal_pt(-3.0, -64.0, 1, False), _cal_pt(13.0, 64.0, 0, False)
    assert pcpd.cal_null([early, late], slope, +1) == pytest.approx(5.0)
    # with the cell's sign -1 (its votes reversed) the same ups contradict: none is kept
    with pytest.raises(pcpd.PcpdError, match="d0's band"):
        pcpd.cal_null([early, late], slope, -1)
    # and the reversed ups are the ones kept
    r_early, r_late = _cal_pt(-3.0, -64.0, 0, False), _cal_pt(13.0, 64.0, 1, False)
    assert pcpd.cal_null([r_early, r_late], slope, -1) == pytest.approx(5.0)


def test_cal_null_fails_on_missing_points():
    with pytest.raises(pcpd.PcpdError, match="missing"):
        pcpd.cal_null([_cal_pt(13.0, 64.0, 1)], 8.0, +1)
    with pytest.raises(pcpd.PcpdError, match="missing"):
        pcpd.cal_null([], 8.0, +1)



def test_mismatch_deck_ends_after_its_last_read_window(tmp_path):
    # the deck stops after the last cycle's sampler-clock search window (3 UI after its cki rise,
    # which lies within 20 ps of its place), and not a period later
    h = tmp_path / "h.spice"
    h.write_text(spice.header_text("tt")[0])
    lines = pcpd.subckt_text(os.path.join(spice.ROOT, "cells", "rx_pcpd.sp"), "rx_pcpd")
    deck, saves, pts, _ = pcpd.timing_mc_deck(str(h), "tt", pcpd.header_params(str(h)), lines)
    tran = [ln for ln in deck.splitlines() if ln.startswith("tran ")]
    assert len(tran) == 1
    tstop = float(tran[0].split()[2].rstrip("p"))
    last = pcpd.T0_PS + (len(pts) - 1) * pcpd.TP_PS + 20.0 + 3 * pcpd.UI_PS
    assert last < tstop <= last + 20.0
    assert len(pts) == 2 and tstop < pcpd.T0_PS + len(pts) * pcpd.TP_PS + 3 * pcpd.UI_PS


def test_cycle_energy_known_answer_each_cycle_to_its_next_edge():
    t = np.arange(0.0, 400.5, 0.5)                        # ps
    i = np.where(t < 200, -10e-6, -30e-6)                # A into the source: it delivers 10 / 30 uA
    edges = [0.0, 100.0, 200.0, 300.0, 400.0]
    # 10 uA x 100 ps x 0.7 V = 0.7 fJ a cycle; 30 uA gives 2.1 fJ
    assert pcpd.cycle_energy_fj(t, i, 0.7, [0.0], edges) == pytest.approx(0.7, rel=1e-3)
    assert pcpd.cycle_energy_fj(t, i, 0.7, [200.0], edges) == pytest.approx(2.1, rel=1e-3)
    assert pcpd.cycle_energy_fj(t, i, 0.7, [0.0, 200.0], edges) == pytest.approx(1.4, rel=1e-3)
    assert pcpd.cycle_energy_fj(t, i, 0.7, [200.0, 0.0], edges) == pytest.approx(1.4, rel=1e-3)


def test_cycle_energy_fails_without_a_cycle_or_its_end():
    t = np.arange(0.0, 300.5, 0.5)
    i = np.full_like(t, -1e-6)
    with pytest.raises(pcpd.PcpdError, match="no cycle"):
        pcpd.cycle_energy_fj(t, i, 0.7, [], [0.0, 100.0])
    with pytest.raises(pcpd.PcpdError):
        pcpd.cycle_energy_fj(t, i, 0.7, [100.0], [0.0, 100.0])


def test_mismatch_deck_ends_after_the_pilots_sampler_clock_fall(tmp_path):
    # given the nominal detector's sampler clock fall (the pilot's), the deck ends MC_CKS_AFTER_PS
    # after it in the last cycle, never later than without it
    h = tmp_path / "h.spice"
    h.write_text(spice.header_text("tt")[0])
    lines = pcpd.subckt_text(os.path.join(spice.ROOT, "cells", "rx_pcpd.sp"), "rx_pcpd")
    prm = pcpd.header_params(str(h))

    def tstop(ck):
        deck, _, pts, _ = pcpd.timing_mc_deck(str(h), "tt", prm, lines, ck)
        tran = [ln for ln in deck.splitlines() if ln.startswith("tran ")]
        return float(tran[0].split()[2].rstrip("p")), pts
    full, pts = tstop(None)
    short, _ = tstop(140.0)
    later, _ = tstop(170.0)
    last = pcpd.T0_PS + (len(pts) - 1) * pcpd.TP_PS
    assert short == pytest.approx(last + 140.0 + pcpd.MC_CKS_AFTER_PS, abs=0.06)
    assert later == pytest.approx(short + 30.0, abs=0.11)
    assert full == pytest.approx(last + 3 * pcpd.UI_PS + pcpd.MC_STOP_AFTER_PS, abs=0.06)
    assert tstop(400.0)[0] == full


def _groups_of(lengths):
    return {g: {"kind": k, "cycles": [{"n": i} for i in range(n)]} for g, (k, n) in lengths.items()}


def test_main_tstop_after_the_last_read_of_the_longest_group():
    ui, tp = pcpd.UI_PS, pcpd.TP_PS
    # a detector group's last read: up at UP_READ_UI after its last cycle's dqs_i rise
    g = _groups_of({"c1": ("pd", 35), "se": ("sa_even", 23)})
    assert pcpd.main_tstop(g) == pytest.approx(pcpd.T0_PS + 34 * tp + pcpd.UP_READ_UI * ui
                                               + pcpd.STOP_AFTER_PS)
    # the longest group sets it, whichever it is; g1 reads its margins up to two periods on
    g = _groups_of({"g1": ("pd", 20), "c1": ("pd", 4)})
    assert pcpd.main_tstop(g) == pytest.approx(pcpd.T0_PS + 21 * tp + pcpd.STOP_AFTER_PS)
    g = _groups_of({"so": ("sa_odd", 30), "c1": ("pd", 4)})
    assert pcpd.main_tstop(g) == pytest.approx(pcpd.T0_PS + 29 * tp + 3 * ui + 45.0
                                               + pcpd.STOP_AFTER_PS)
    # the decks of the characterisation: every read before the end, and earlier than the 2.2
    # periods after the last cycle's start of before
    for grp in (pcpd.plan_main("ss"), pcpd.plan_votes("ss"), pcpd.plan_band("ss")):
        n = max(len(x["cycles"]) for x in grp.values())
        t = pcpd.main_tstop(grp)
        assert pcpd.T0_PS + (n - 1) * tp + pcpd.UP_READ_UI * ui + 20.0 < t
        assert t < pcpd.T0_PS + (n + 2.2) * tp
    with pytest.raises(KeyError):
        pcpd.main_tstop(_groups_of({"x": ("other", 3)}))


def _pilot_data(path_r, path_f, cks_after, vdd=0.7, tstop=None):
    """Synthetic pilot waveforms: dqs_i and dqs_q pins rising at their places, outp - outn crossing
    path - PILOT_PATH_PS after the planned edge (delta 0 after dqs_q), the sampler clock falling
    cks_after after each dqs_i rise (never where it is None)."""
    tstop = pcpd.pilot_tstop() if tstop is None else tstop
    t = np.arange(0.0, tstop + 0.25, 0.5)
    ci = np.zeros_like(t)
    cq = np.zeros_like(t)
    cks = np.full_like(t, vdd)
    vx = np.full_like(t, -0.1)
    for n, (r, d, _) in enumerate(pcpd.PILOT_CYCLES):
        tn = pcpd.T0_PS + n * pcpd.TP_PS + 0.3
        ci = np.where((t >= tn) & (t < tn + pcpd.UI_PS), vdd, ci)
        cq = np.where((t >= tn + pcpd.UI_PS / 2) & (t < tn + 1.5 * pcpd.UI_PS), vdd, cq)
        if cks_after is not None:
            cks = np.where((t >= tn + cks_after) & (t < tn + cks_after + 40), 0.0, cks)
        tx = tn + pcpd.UI_PS / 2 + d + ((path_r if r else path_f) - pcpd.PILOT_PATH_PS[0])
        vx = np.where(t >= tx, 0.1 if r else -0.1, vx)
    # ramps of 1 ps for the crossings (linear interpolation finds the middle)
    def ramp(v):
        return np.convolve(np.pad(v, 1, mode="edge"), np.ones(3) / 3, mode="valid")
    return {"time": t * 1e-12, "v(op_g1)": ramp(vx) / 2, "v(on_g1)": -ramp(vx) / 2,
            "v(ci_g1)": ramp(ci), "v(cq_g1)": ramp(cq), "v(xpd_g1.cks)": ramp(cks)}


def test_pilot_path_and_sampler_clock_known_answer():
    pg = pcpd.pilot_groups()
    (pr, pf), ck = pcpd.pilot_path(_pilot_data(30.0, 22.0, 140.0), pg, 0.7)
    assert pr == pytest.approx(30.0, abs=0.6) and pf == pytest.approx(22.0, abs=0.6)
    assert ck == pytest.approx(140.0, abs=0.6)
    # swapped paths come out swapped
    (pr, pf), _ = pcpd.pilot_path(_pilot_data(22.0, 30.0, 140.0), pg, 0.7)
    assert pr == pytest.approx(22.0, abs=0.6) and pf == pytest.approx(30.0, abs=0.6)
    # the pilot's end: after the last cycle's crossing and the cycle before's sampler clock fall
    n = len(pcpd.PILOT_CYCLES) - 1
    assert pcpd.pilot_tstop() >= pcpd.T0_PS + (n - 1) * pcpd.TP_PS + 3 * pcpd.UI_PS
    assert pcpd.pilot_tstop() < pcpd.T0_PS + (n + 2.2) * pcpd.TP_PS


def test_pilot_path_fails_on_missing_input():
    pg = pcpd.pilot_groups()
    # the last crossing cut off by a short run
    with pytest.raises(PcpdError):
        pcpd.pilot_path(_pilot_data(30.0, 22.0, 140.0, tstop=620.0), pg, 0.7)
    # no sampler clock fall
    with pytest.raises(PcpdError, match="sampler clock"):
        pcpd.pilot_path(_pilot_data(30.0, 22.0, None), pg, 0.7)
    with pytest.raises(KeyError):
        d = _pilot_data(30.0, 22.0, 140.0)
        del d["v(cq_g1)"]
        pcpd.pilot_path(d, pg, 0.7)


def test_sampler_levels_whole_staircase_and_a_window():
    lv = pcpd.sampler_levels(-120.0, 120.0)
    assert len(lv) == pcpd.SA_LEVELS + 1 and lv[0] == lv[1] == -120.0 and lv[-1] == 120.0
    w = pcpd.sampler_levels(-120.0, 120.0, (5, 15))
    # the warm-up on the level below the window's first, then -60 .. +60 mV 12 mV apart
    assert w[0] == pytest.approx(-72.0) and w[1] == pytest.approx(-60.0)
    assert w[-1] == pytest.approx(60.0) and len(w) == 12
    assert pcpd.sampler_levels(-3.0, 33.0, (0, 4))[:2] == [-3.0, -3.0]
    for bad in ((5, 5), (-1, 4), (3, pcpd.SA_LEVELS)):
        with pytest.raises(PcpdError):
            pcpd.sampler_levels(-1.0, 1.0, bad)


def _sa_data(offsets, brackets, window, vdd=0.7, t0=100.0):
    """Synthetic staircase decisions: up = 1 in the cycle after each clock fall whose level lies
    at or above the copy's offset."""
    levels = [pcpd.sampler_levels(lo, hi, window) for lo, hi in brackets]
    n = len(levels[0])
    t = np.arange(0.0, t0 + (n + 0.9) * pcpd.SA_CLK_PS, 0.5)
    d = {"time": t * 1e-12}
    for k, off in enumerate(offsets):
        cks = np.full_like(t, vdd)
        up = np.zeros_like(t)
        for i in range(n):
            tf = t0 + i * pcpd.SA_CLK_PS
            cks = np.where((t >= tf) & (t < tf + pcpd.SA_CLK_PS / 2), 0.0, cks)
            if levels[k][i] >= off:
                up = np.where((t >= tf + 30) & (t < tf + pcpd.SA_CLK_PS + 10), vdd, up)
        d[f"v(cks{k})"] = np.convolve(np.pad(cks, 1, mode="edge"), np.ones(3) / 3, mode="valid")
        d[f"v(up{k})"] = up
    return d


def test_analyse_sampler_window_known_answer_and_the_whole_staircase():
    br = [(-120.0, 120.0)] * 3
    offs = [5.0, -30.0, 41.0]
    want = [(0.0, 12.0), (-36.0, -24.0), (36.0, 48.0)]
    for window in (None, (5, 15)):
        got = pcpd.analyse_sampler(_sa_data(offs, br, window), br, 0.7, 100.0, window)
        assert got == [pytest.approx(w) for w in want]
    # the second search (1.8 mV apart) about the first's bracket, widened
    br2 = pcpd.widen([(0.0, 12.0)])
    got = pcpd.analyse_sampler(_sa_data([5.0], br2, (5, 15)), br2, 0.7, 100.0, (5, 15))
    assert got == [pytest.approx((4.2, 6.0))]


def test_analyse_sampler_window_misses_ask_for_the_whole_staircase():
    br = [(-120.0, 120.0)] * 2
    # a copy whose decision is 1 at the window's first level, or never 1 inside it: None
    for offs in ([5.0, -70.0], [5.0, 65.0], [-61.0, 0.0]):
        assert pcpd.analyse_sampler(_sa_data(offs, br, (5, 15)), br, 0.7, 100.0, (5, 15)) is None
    # an offset at the window's second level is inside it
    got = pcpd.analyse_sampler(_sa_data([-50.0, 0.0], br, (5, 15)), br, 0.7, 100.0, (5, 15))
    assert got[0] == pytest.approx((-60.0, -48.0))
    # the whole staircase still fails on an offset beyond its ends
    for off, msg in ((-130.0, "below"), (130.0, "above")):
        with pytest.raises(PcpdError, match=msg):
            pcpd.analyse_sampler(_sa_data([off], br[:1], None), br[:1], 0.7, 100.0)


def _main_rows(groups, gain=8.0, null=11.0, lsb=2.0, slicer=20.0):
    """Synthetic per-cycle results of the main deck's groups (analyse_main's rows): a detector
    whose v(cm) - v(cp) is gain (delta - null - shift of the code) for rising and falling edges
    alike, up following the vote convention, a code's null lsb (8 - code) later; data samplers
    sampling 12 ps after their clock edge."""
    out = {"groups": {}, "energy_fj_per_cycle": 20.0}
    for g, grp in groups.items():
        rows = []
        for c in grp["cycles"]:
            if grp["kind"] == "pd":
                nl = null + lsb * (8 - c["code"]) - (slicer if g != "g1" else 0.0)
                dv = gain * (c["delta"] - nl)
                late = dv > 0
                rows.append(dict(c, delta_real=c["delta"], dv=dv, vcm=0.3, slicer_ps=slicer,
                                 up=bool(late == c["rising"]), window_ps=80.0,
                                 dqs_i_high_ps=83.0, cks_ps=138.0, decide_ps=10.0,
                                 compare_ps=20.0, reset_ps=15.0, reset_to_window_ps=30.0,
                                 reset_peak_v=0.7, reset_runt=False, up_change_ui=2.1))
            elif c["n"]:
                rows.append(dict(c, x_real=c["x"], new_seen=c["x"] < 12.0))
        out["groups"][g] = rows
    return out


def test_reduce_main_known_figures_and_without_falling_cal_points():
    groups = pcpd.plan_main("tt")
    fig = pcpd.reduce_main(_main_rows(groups))
    assert fig["gain_rise"] == pytest.approx(8.0) and fig["gain_fall"] == pytest.approx(8.0)
    assert fig["null_dv_rise"] == pytest.approx(11.0)
    assert fig["cal_rise"][0] == pytest.approx(16.0) and fig["cal_rise"][15] == pytest.approx(-14.0)
    assert sorted(fig["cal_fall"]) == list(pcpd.CAL_FALL_CODES)
    assert fig["cal_fall"][4] == pytest.approx(8.0) and fig["cal_fall"][15] == pytest.approx(-14.0)
    assert fig["even_rise_ps"] == pytest.approx(12.0, abs=0.8)
    # the lean deck's cycles: c1 without code 8's falling points, so c1 gives no falling step,
    # and c2 without code 15's
    lean = pcpd.lean_groups(groups)
    assert [len(lean[g]["cycles"]) for g in ("c1", "c2")] == [33, 30]
    assert all(lean[g]["bits"] == groups[g]["bits"] and lean[g]["shifts"] == groups[g]["shifts"]
               and lean[g].get("codes") == groups[g].get("codes") for g in groups)
    assert lean["g1"]["cycles"] == groups["g1"]["cycles"]
    assert pcpd.main_tstop(lean) < pcpd.main_tstop(groups)
    m = _main_rows(lean)
    with pytest.raises(PcpdError, match="points missing"):
        pcpd.reduce_main(m)
    lf = pcpd.reduce_main(m, falls=False)
    assert lf["cal_rise"] == pytest.approx(fig["cal_rise"])
    assert sorted(lf["cal_fall"]) == [8, 12]
    assert lf["cal_fall"][12] == pytest.approx(fig["cal_fall"][12])
    assert {k: v for k, v in lf.items() if k != "cal_fall"} == \
        {k: v for k, v in fig.items() if k != "cal_fall"}
    # no falling point at code 8 in either group: refused
    for g in ("c1", "c2"):
        m["groups"][g] = [r for r in m["groups"][g] if r["rising"] or r["code"] != 8]
    with pytest.raises(PcpdError, match="code 8"):
        pcpd.reduce_main(m, falls=False)


def test_mismatch_deck_one_copy_or_the_first_cycle_alone(tmp_path):
    # the first cycle alone: the same deck but for its end (after that cycle's sampler clock
    # fall); the nominal copy alone: its devices, drivers and saves only, both cycles read
    h = tmp_path / "h.spice"
    h.write_text(spice.header_text("tt")[0])
    lines = pcpd.subckt_text(os.path.join(spice.ROOT, "cells", "rx_pcpd.sp"), "rx_pcpd")
    prm = pcpd.header_params(str(h))
    full, fs, fp, fd = pcpd.timing_mc_deck(str(h), "tt", prm, lines, 140.0)
    one, os1, op, od = pcpd.timing_mc_deck(str(h), "tt", prm, lines, 140.0, reads=1)
    diff = [(a, b) for a, b in zip(full.splitlines(), one.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][1].startswith("tran 0.5p ")
    assert float(diff[0][1].split()[2].rstrip("p")) == pytest.approx(
        pcpd.T0_PS + 140.0 + pcpd.MC_CKS_AFTER_PS, abs=0.06)
    assert op == fp[:1] and os1 == fs and od == fd
    nom, ns, np_, nd = pcpd.timing_mc_deck(str(h), "tt", prm, lines, 140.0, copies=[0],
                                           name="mc0")
    assert np_ == fp and nd == fd and ns == fs[:6]
    assert "Xpd0 " in nom and "Xpd1 " not in nom and "rx_pcpd_m1" not in nom
    assert "wrdata mc0.txt " in nom
    deck = tmp_path / "mc0.cir"
    deck.write_text(nom)
    # the detector's devices and its three drivers' (two clock pins, the dq pin: four each)
    n_cell = sum(1 for ln in lines if ln.split() and ln.split()[0][0] in "Nn")
    assert spice.deck_devices(str(deck)) == n_cell + 12
    for bad in (dict(copies=[]), dict(copies=[pcpd.N_MC + 1]), dict(reads=0), dict(reads=3)):
        with pytest.raises(PcpdError):
            pcpd.timing_mc_deck(str(h), "tt", prm, lines, 140.0, **bad)


def _mc_data(copies, nulls, vcm, gain=8.0, vdd=0.7, t_end=500.0):
    """Synthetic mismatch-deck waveforms: each copy's dq edges at its points (dq pin frame, 35 ps
    after dqs_q), v(cm) - v(cp) at its sampler clock's fall gain (35 - null) for the rising edge
    and gain (null + 1 - 35) for the falling one, its common mode vcm[k] + 5 mV at the falling
    point."""
    ui, tp = pcpd.UI_PS, pcpd.TP_PS
    t = np.arange(0.0, t_end, 0.5)
    d = {"time": t * 1e-12}
    for k in copies:
        ci, cq, dq, cks = (np.zeros_like(t) for _ in range(4))
        cm, cp = np.full_like(t, vcm[k]), np.full_like(t, vcm[k])
        for n, r in enumerate((True, False)):
            tn = pcpd.T0_PS + n * tp + 0.2
            ci = np.where((t >= tn) & (t < tn + ui), vdd, ci)
            cq = np.where((t >= tn + ui / 2) & (t < tn + 1.5 * ui), vdd, cq)
            te = tn + ui / 2 + 35.0
            dq = np.where(t >= te, vdd if r else 0.0, dq) if n or r else dq
            cks = np.where((t >= tn + 138.0 - 40) & (t < tn + 138.0), vdd, cks)
            dv = gain * (35.0 - nulls[k]) if r else gain * (nulls[k] + 1.0 - 35.0)
            half = 0.5e-3 * dv
            vc = vcm[k] + (0.005 if not r else 0.0)
            sel = (t >= tn + 100.0) & (t < tn + tp)
            cm, cp = np.where(sel, vc + half, cm), np.where(sel, vc - half, cp)
        def ramp(v):
            return np.convolve(np.pad(v, 1, mode="edge"), np.ones(3) / 3, mode="valid")
        d.update({f"v(ci{k})": ramp(ci), f"v(cq{k})": ramp(cq), f"v(dq{k})": ramp(dq),
                  f"v(xpd{k}.cks)": ramp(cks), f"v(xpd{k}.cm)": cm, f"v(xpd{k}.cp)": cp})
    return d


def test_analyse_timing_mc_known_answer_for_some_copies_and_one_point():
    nulls = {0: 30.0, 3: 33.0}
    vcm = {0: 0.24, 3: 0.25}
    pts = [(True, 35.0), (False, 35.0)]
    rows = pcpd.analyse_timing_mc(_mc_data([0, 3], nulls, vcm), pts, 0.7, [3, 0])
    assert len(rows) == 2
    n = pcpd.mc_nulls(rows, 8.0, -8.0)
    assert n[0]["null_r"] == pytest.approx(33.0, abs=0.3) and n[1]["null_r"] == pytest.approx(
        30.0, abs=0.3)
    assert n[0]["null_f"] == pytest.approx(34.0, abs=0.3)
    # the common mode of the last point read: the falling one's, or the rising one's alone
    assert rows[1]["vcm"] == pytest.approx(0.245, abs=1e-6)
    one = pcpd.analyse_timing_mc(_mc_data([0, 3], nulls, vcm), pts[:1], 0.7, [0, 3])
    assert "f" not in one[0] and one[0]["vcm"] == pytest.approx(0.24, abs=1e-6)
    assert pcpd.mc_nulls(one, 8.0, -8.0)[1]["null_f"] is None
    # a copy whose waveforms are not in the data, or a run that ends before the last read
    with pytest.raises(KeyError):
        pcpd.analyse_timing_mc(_mc_data([0], nulls, vcm), pts, 0.7, [0, 3])
    with pytest.raises(PcpdError):
        pcpd.analyse_timing_mc(_mc_data([0], nulls, vcm, t_end=420.0), pts, 0.7, [0])
