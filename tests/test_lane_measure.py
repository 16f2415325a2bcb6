"""Tests of the lane bench's own measurements (catrak.lane): edge times, the demux read-out, the
even/odd merge with its error count, the detector's early share, its decisions and both readings of
its lock point. Synthetic signals with known answers; no simulation."""
import numpy as np
import pytest

from catrak import lane
from catrak.bits import AlignmentError
from model.prbs import prbs7

UI = lane.UI
VDD = 0.7


def square(t, period, t_rise, vdd=VDD, edge=4e-12):
    """A clock of `period` whose first rising edge crosses vdd/2 at t_rise, linear edges."""
    ph = np.mod(t - t_rise + edge / 2, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - period / 2) / edge, 0, 1)
    return vdd * (up - down)


def test_edges_rising_and_falling_times():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = square(t, 200e-12, 50e-12)
    r = lane.edges(t, v, VDD / 2, rising=True)
    f = lane.edges(t, v, VDD / 2, rising=False)
    assert r[:3] == pytest.approx([50e-12, 250e-12, 450e-12], abs=0.1e-12)
    assert f[:3] == pytest.approx([150e-12, 350e-12, 550e-12], abs=0.1e-12)


def levels(t, times, bits, vdd=VDD):
    """A waveform holding bits[i] from times[i] on (ideal steps)."""
    idx = np.searchsorted(times, t, side="right") - 1
    out = np.where(idx >= 0, np.asarray(bits)[np.clip(idx, 0, None)], 0)
    return vdd * out.astype(float)


def test_demux_stream_reads_q0_first_at_half_word():
    t = np.arange(0, 3e-9, 1e-12)
    clk = square(t, lane.T15, 100e-12)
    # word k is on q0..q3 from clk edge k + 50 ps; q_m = bit 4k+m
    bits = prbs7(40, 0x5A)
    te = 100e-12 + lane.T15 * np.arange(0, 5)
    d = {"time": t, "clk": clk}
    for m in range(4):
        d[f"q{m}"] = levels(t, te + 50e-12, [bits[4 * k + m] for k in range(5)])
    out, times = lane.demux_stream(d, "clk", [f"q{m}" for m in range(4)], VDD, 0, 3e-9)
    n = len(out)
    assert n >= 16
    assert list(out) == list(bits[:n])
    assert times[0] == pytest.approx(100e-12 + lane.T15 / 2, abs=1e-12)


def test_merge_and_count_planted_error_counts_one():
    sent = prbs7(400, 0x7F)
    rx = sent[37:37 + 300].copy()
    ev, od = rx[0::2].copy(), rx[1::2].copy()
    r0 = lane.merge_and_count(ev, od, sent)
    assert r0["errors"] == 0 and r0["bits"] >= 254
    od[60] ^= 1
    r1 = lane.merge_and_count(ev, od, sent)
    assert r1["errors"] == 1


def test_merge_and_count_finds_odd_lead_and_shift():
    sent = prbs7(400, 0x7F)
    rx = sent[10:310]
    ev, od = rx[1::2].copy(), rx[0::2].copy()      # the odd stream carries the first bit
    od = od[2:]                                     # and its demux word starts later
    r = lane.merge_and_count(od, ev, sent)
    assert r["errors"] == 0


def _words(bits, t0, nwords):
    """A demux stream of nwords words from t0, four bits a word, its read time repeated."""
    b = np.asarray(bits[:4 * nwords], dtype=np.uint8)
    t = np.repeat(t0 + lane.T15 * np.arange(nwords), 4)
    return b, t


def test_pair_streams_drops_the_earlier_streams_extra_word_either_way():
    """The window's start cuts the odd demux one word earlier than the even one (as at tt, ss and ff
    in the whole .ci/run of fcb6526: first reads 585 ps apart); pairing by read time drops that
    word and the interleave then has no error. The same with the even stream ahead."""
    sent = prbs7(600, 0x7F)
    rx = sent[20:20 + 8 * 30]
    ev_all, od_all = rx[0::2], rx[1::2]
    # odd ahead: its extra first word read 585 ps before the even stream's first
    ev, te = _words(ev_all[4:], 3.106e-9, 20)
    od, to = _words(od_all, 3.106e-9 - 585e-12, 21)
    pe, po = lane.pair_streams(ev, te, od, to)
    assert len(pe) == len(ev) and len(po) == len(od) - 4
    assert lane.merge_and_count(ev, od, sent)["errors"] > 20        # unpaired: a word off
    assert lane.merge_and_count(pe, po, sent)["errors"] == 0
    # even ahead by a word: the even stream loses its first word
    ev2, te2 = _words(ev_all, 2.5e-9, 21)
    od2, to2 = _words(od_all[4:], 2.5e-9 + lane.T15 + 76e-12, 20)
    pe2, po2 = lane.pair_streams(ev2, te2, od2, to2)
    assert len(pe2) == len(ev2) - 4 and len(po2) == len(od2)
    assert lane.merge_and_count(pe2, po2, sent)["errors"] == 0


def test_pair_streams_keeps_streams_within_half_a_word():
    ev, te = _words(prbs7(80, 3), 2.600e-9, 10)
    od, to = _words(prbs7(80, 5), 2.676e-9, 10)
    pe, po = lane.pair_streams(ev, te, od, to)
    assert list(pe) == list(ev) and list(po) == list(od)
    # half a word apart less a ps: a pair, nothing dropped; one ps more than half a word: the
    # earlier stream's first word goes
    od3, to3 = _words(prbs7(80, 5), 2.600e-9 + lane.T15 / 2 - 1e-12, 10)
    pe3, po3 = lane.pair_streams(ev, te, od3, to3)
    assert len(pe3) == len(ev) and len(po3) == len(od3)
    od4, to4 = _words(prbs7(80, 5), 2.600e-9 + lane.T15 / 2 + 1e-12, 10)
    pe4, po4 = lane.pair_streams(ev, te, od4, to4)
    assert len(pe4) == len(ev) - 4 and len(po4) == len(od4)


def test_pair_streams_refuses_garbled_or_disjoint_streams():
    ev, te = _words(prbs7(80, 3), 2.6e-9, 4)
    with pytest.raises(lane.LaneError):
        lane.pair_streams(ev, te[:-1], ev, te)                  # times do not match the bits
    with pytest.raises(lane.LaneError):
        lane.pair_streams(ev[:-2], te[:-2], ev, te)             # not whole words
    with pytest.raises(lane.LaneError):
        lane.pair_streams(ev[:0], te[:0], ev, te)               # no words
    far, tf = _words(prbs7(80, 5), 2.6e-9 + 10 * lane.T15, 4)
    with pytest.raises(lane.LaneError):
        lane.pair_streams(ev, te, far, tf)                      # never within half a word


def test_merge_and_count_too_short_fails():
    with pytest.raises(AlignmentError):
        lane.merge_and_count(np.zeros(4, np.uint8), np.zeros(4, np.uint8), prbs7(200, 1))


def pd_case(even_odd_up, t0=200e-12):
    """Signals for pd_ratio: one DQS cycle per (even, odd, up) triple; cki rises at t0 + 2k UI;
    qe/qo/up hold their values where pd_ratio reads them."""
    n = len(even_odd_up)
    t = np.arange(0, t0 + (2 * n + 4) * UI, 1e-12)
    tn = t0 + 2 * UI * np.arange(n)
    cki = square(t, 2 * UI, t0)
    qe = levels(t, tn + 0.5 * UI, [x[0] for x in even_odd_up])
    qo = levels(t, tn + 1.5 * UI, [x[1] for x in even_odd_up])
    up = levels(t, tn + 2.0 * UI, [x[2] for x in even_odd_up])
    return {"time": t, "cki": cki, "qe": qe, "qo": qo, "up": up}, tn[-1] + 3.5 * UI


def test_pd_ratio_rising_edges_early_when_up_low():
    # three rising edges called early (up = 0), one late (up = 1), two cycles without an edge
    cyc = [(0, 1, 0), (0, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 1, 0)]
    d, t_to = pd_case(cyc)
    r, n = lane.pd_ratio(d, VDD, 0, t_to)
    assert n == 4
    assert r == pytest.approx(0.75)


def test_pd_ratio_falling_edges_inverted():
    cyc = [(1, 0, 1), (1, 0, 1), (1, 0, 0), (1, 0, 1)]   # falling edges: up = 1 is early
    d, t_to = pd_case(cyc)
    r, n = lane.pd_ratio(d, VDD, 0, t_to)
    assert n == 4
    assert r == pytest.approx(0.75)


def test_pd_ratio_no_edge_gives_none():
    d, t_to = pd_case([(1, 1, 0), (0, 0, 1)])
    r, n = lane.pd_ratio(d, VDD, 0, t_to)
    assert n == 0 and np.isnan(r)


def test_drawn_current_sign_of_sources_and_meters():
    i = np.array([-2e-3, -1e-3])
    assert list(lane.drawn_current("vser", i)) == [2e-3, 1e-3]      # a supply source feeding
    assert list(lane.drawn_current("vm_drv", -i)) == [2e-3, 1e-3]   # a meter into the block
    assert list(lane.drawn_current("vm_drv", i)) == [-2e-3, -1e-3]


# ---- split runs, codes, fit, lock error, agreement, TX timing


def test_phase_seed_starts_the_stream_that_many_bits_on():
    for p in (0, 1, 63, 64, 126):
        s = lane.phase_seed(p)
        assert list(prbs7(300, s)) == list(prbs7(300 + p, 0x7F)[p:])
    assert lane.phase_seed(0) == 0x7F


def split_run(phase, n=300, flip=None):
    """One run's even and odd demux streams of the PRBS7 sent from phase `phase` on."""
    sent = prbs7(n + 80, lane.phase_seed(phase))
    rx = sent[21:21 + n].copy()
    if flip is not None:
        rx[flip] ^= 1
    return rx[0::2].copy(), rx[1::2].copy(), sent


def test_sum_runs_one_planted_error_counts_exactly_one():
    a = lane.merge_and_count(*split_run(0))
    b = lane.merge_and_count(*split_run(63, flip=101))
    tot = lane.sum_runs([a, b])
    assert tot["errors"] == 1
    assert tot["bits"] == a["bits"] + b["bits"] and tot["bits"] >= 254
    tot2 = lane.sum_runs([b, a])
    assert tot2 == tot


def test_sum_runs_refuses_a_run_shorter_than_a_period():
    a = lane.merge_and_count(*split_run(0))
    short = {"errors": 0, "bits": 126}
    with pytest.raises(lane.LaneError):
        lane.sum_runs([a, short])
    with pytest.raises(lane.LaneError):
        lane.sum_runs([])


def dec(rising, diff, up=None):
    # the redesigned detector: both slopes positive; up follows the vote convention, so a late
    # edge (diff > 0) gives up = 1 on a rising edge and up = 0 on a falling one
    return {"rising": rising, "diff_mv": diff,
            "up": ((diff > 0) == rising) if up is None else up}


def test_lock_error_known_answer():
    g = 8.4
    # rising and falling edges 5 ps late (+42 mV each, both slopes positive): strobe 5 ps early
    d = [dec(True, 5 * g), dec(False, 5 * g), dec(True, 5 * g), dec(False, 5 * g)]
    r = lane.lock_error(d, g, g, -3.0)
    assert r["delta_ps"] == pytest.approx(5.0)
    assert r["lock_point_ps"] == pytest.approx(2.0)
    assert r["lock_error_ps"] == pytest.approx(2.0)
    assert r["n"] == 4 and r["sign_agree"] == 1.0
    # slopes twice as large halve the offset
    assert lane.lock_error(d, 2 * g, 2 * g, 0.0)["delta_ps"] == pytest.approx(2.5)


def test_lock_error_per_polarity_slopes():
    gr, gf = 8.0, 4.0
    # the same 40 mV is 5 ps on a rising edge and 10 ps on a falling one
    r = lane.lock_error([dec(True, 40.0), dec(False, 40.0)], gr, gf, 0.0)
    assert r["delta_ps"] == pytest.approx(0.5 * (5.0 + 10.0))
    # swapped slopes give another answer
    r2 = lane.lock_error([dec(True, 40.0), dec(False, 40.0)], gf, gr, 0.0)
    assert r2["delta_ps"] == pytest.approx(0.5 * (10.0 + 5.0))
    r3 = lane.lock_error([dec(True, 40.0), dec(False, -40.0)], gr, gf, 1.0)
    assert r3["delta_ps"] == pytest.approx(0.5 * (5.0 - 10.0))
    assert r3["lock_point_ps"] == pytest.approx(1.0 - 2.5)
    # unequal offsets in both orders give the same mean; the polarities weigh equally
    g = 8.4
    d = [dec(True, 2 * g), dec(True, 6 * g), dec(False, 10 * g)]
    assert lane.lock_error(d, g, g, 0)["delta_ps"] == lane.lock_error(d[::-1], g, g, 0)["delta_ps"] \
        == pytest.approx(0.5 * (4.0 + 10.0))
    # the detector sampler's own offset is taken off before the slope
    r4 = lane.lock_error([dec(True, 7 * g), dec(False, 7 * g)], g, g, 0.0, vs_mv=2 * g)
    assert r4["delta_ps"] == pytest.approx(5.0)
    # a reversed slope turns every offset round
    assert lane.lock_error(d, -g, -g, 0)["delta_ps"] == pytest.approx(-7.0)


def test_lock_error_sign_agreement_and_bad_inputs():
    g = 8.4
    # agreeing: rising late with up = 1; falling late with up = 0; disagreeing: the other two
    r = lane.lock_error([dec(True, 20.0, up=False), dec(True, 20.0), dec(True, 1.0, up=False),
                         dec(False, 20.0, up=True), dec(False, 20.0), dec(False, 1.5, up=True)],
                        g, g, 0)
    assert r["sign_agree"] == pytest.approx(0.5)       # the 1 mV and 1.5 mV decisions are left out
    with pytest.raises(lane.LaneError):                # one polarity only
        lane.lock_error([dec(True, 20.0), dec(True, 10.0)], g, g, 0.0)
    with pytest.raises(lane.LaneError):
        lane.lock_error([], g, g, 0.0)
    for bad in (0.0, float("nan")):
        with pytest.raises(lane.LaneError):
            lane.lock_error([dec(True, 1.0), dec(False, 1.0)], bad, g, 0.0)
        with pytest.raises(lane.LaneError):
            lane.lock_error([dec(True, 1.0), dec(False, 1.0)], g, bad, 0.0)
    with pytest.raises(lane.LaneError):
        lane.lock_error([dec(True, float("nan")), dec(False, 1.0)], g, g, 0.0)


def test_sampler_instant_mean_and_missing():
    p = {"even_rise_ps": 10.0, "even_fall_ps": 14.0, "odd_rise_ps": 12.0, "odd_fall_ps": 16.0}
    assert lane.sampler_instant_ps(p) == pytest.approx(13.0)
    q = dict(p)
    del q["odd_fall_ps"]
    with pytest.raises(lane.LaneError):
        lane.sampler_instant_ps(q)
    with pytest.raises(lane.LaneError):
        lane.sampler_instant_ps(dict(p, even_rise_ps="soon"))


def test_agreement_pct_arithmetic():
    assert lane.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    # the transistors' figure is the reference: swapped arguments give another answer
    assert lane.agreement_pct(100.0, 110.0) == pytest.approx(100 * 10 / 110)
    assert lane.agreement_pct(0.5, 0.8) == pytest.approx(37.5)
    for m, t in ((1.0, 0.0), (1.0, -5.0), (float("nan"), 1.0), (1.0, float("inf"))):
        with pytest.raises(lane.LaneError):
            lane.agreement_pct(m, t)


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


CODES = {"dline": 70, "trim": [[16, 17]] * 16, "cal": [8] * 16,
         "bit0": {"trim_e": 15, "trim_o": 18, "cal": 9, "dskw": 29},
         "steps": {"trim": "pass", "scan": "pass", "cal": "pass", "track": "pass"},
         "training_time_us": 12.5, "cycles": 9375, "source": "test"}


def test_read_codes_takes_bit0_and_dline(tmp_path):
    import json
    c = lane.read_codes(write(tmp_path, "codes.json", json.dumps(CODES)))
    assert (c["trim_e"], c["trim_o"], c["cal"], c["dline"], c["dskw"]) == (15, 18, 9, 70, 29)
    assert c["training_time_us"] == 12.5


@pytest.mark.parametrize("mutate", [
    lambda c: c.pop("dline"), lambda c: c["bit0"].pop("cal"), lambda c: c.pop("training_time_us"),
    lambda c: c.__setitem__("dline", 128), lambda c: c["bit0"].__setitem__("trim_e", -1),
    lambda c: c["bit0"].__setitem__("cal", 16), lambda c: c["bit0"].__setitem__("trim_o", 3.5),
    lambda c: c.__setitem__("training_time_us", "soon"), lambda c: c["bit0"].pop("dskw"),
    lambda c: c["bit0"].__setitem__("dskw", 64), lambda c: c["bit0"].__setitem__("dskw", -1)])
def test_read_codes_missing_or_out_of_range_fails(tmp_path, mutate):
    import copy
    import json
    c = copy.deepcopy(CODES)
    mutate(c)
    with pytest.raises(lane.LaneError):
        lane.read_codes(write(tmp_path, "codes.json", json.dumps(c)))


def test_read_codes_and_fit_garbled_or_missing_fail(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.read_codes(write(tmp_path, "codes.json", "{\"dline\": 70,"))
    with pytest.raises(lane.LaneError):
        lane.read_codes(str(tmp_path / "none.json"))
    with pytest.raises(lane.LaneError):
        lane.read_fit(write(tmp_path, "fit.json", "not json"))
    with pytest.raises(lane.LaneError):
        lane.read_fit(write(tmp_path, "fit2.json", "{\"pcpd\": {}}"))
    with pytest.raises(lane.LaneError):
        lane.read_fit(write(tmp_path, "fit3.json", "{\"pcpd\": {\"gain_mv_per_ps\": 0}}"))
    with pytest.raises(lane.LaneError):
        lane.read_fit(write(tmp_path, "fit5.json",
                            "{\"pcpd\": {\"gain_mv_per_ps\": 8.4, \"sampler_offset_mv\": \"x\"}}"))
    assert lane.read_fit(write(tmp_path, "fit6.json", "{\"pcpd\": {\"gain_mv_per_ps\": 8.4, "
                               "\"sampler_offset_mv\": null}}"))["pcpd"]["sampler_offset_mv"] is None
    assert lane.read_fit(write(tmp_path, "fit4.json",
                               "{\"pcpd\": {\"gain_mv_per_ps\": 8.4}}"))["pcpd"]["gain_mv_per_ps"] == 8.4


def test_pd_decisions_reads_the_difference_at_the_sampler_clock():
    # cycles (even, odd, up) with a capacitor difference that ramps to a known value at cks
    cyc = [(0, 1, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0)]
    diffs = [0.030, -0.012, 0.05, -0.004]             # V, held from tn + 1.2 UI to tn + 1.8 UI
    d, t_to = pd_case(cyc)
    t = d["time"]
    tn = 200e-12 + 2 * UI * np.arange(len(cyc))
    d["cks"] = square(t, 2 * UI, 200e-12 + 0.5 * UI)     # falls at tn + 1.5 UI
    cm = np.zeros_like(t)
    for k, x in enumerate(diffs):
        m = (t >= tn[k] + 1.2 * UI) & (t < tn[k] + 1.8 * UI)
        cm[m] = x
    d["cm"], d["cp"] = cm + 0.2, np.full_like(t, 0.2)
    r = lane.pd_decisions(d, VDD, 0, t_to)
    assert [x["rising"] for x in r] == [True, False, True]
    assert [x["diff_mv"] for x in r] == pytest.approx([30.0, -12.0, -4.0], abs=0.01)
    assert [x["up"] for x in r] == [True, False, False]


def dq_wave(t, events, v0=-0.2, swing=0.2, half=2e-12):
    """outp - outn starting at v0 and switching to +swing or -swing at each of events
    ((time, rising) pairs, sorted), linear edges crossing 0 at the event times."""
    xs, ys, v = [t[0]], [v0], v0
    for tc, rising in events:
        nv = swing if rising else -swing
        xs += [tc - half, tc + half]
        ys += [v, nv]
        v = nv
    xs.append(t[-1])
    ys.append(v)
    return np.interp(t, xs, ys)


def edge_case(edge_ps, inst=12.0, skew=3e-12, decoy=False):
    """pd_decisions' signals with cks, cm and cp as in the test above and a DQ edge at the samplers'
    midpoint + edge_ps[k] in each qualified window (rising, falling, none, rising); ckib rises at
    tn + 1 UI + skew, so the midpoint is tn + 0.5 UI + skew / 2 + inst."""
    cyc = [(0, 1, 1), (1, 0, 0), (1, 1, 0), (0, 1, 0)]
    d, t_to = pd_case(cyc)
    t = d["time"]
    tn = 200e-12 + 2 * UI * np.arange(len(cyc))
    d["cks"] = square(t, 2 * UI, 200e-12 + 0.5 * UI)
    d["cm"] = d["cp"] = np.full_like(t, 0.2)
    d["ckib"] = square(t, 2 * UI, 200e-12 + UI + skew)
    mid = tn + 0.5 * UI + skew / 2 + inst * 1e-12
    ev = []
    for k, rising in ((0, True), (1, False), (3, True)):
        if decoy and k == 0:       # a falling crossing nearer to the midpoint than the rising one
            ev += [(mid[k] - 30e-12, True), (mid[k] + 1e-12, False)]
        ev.append((mid[k] + edge_ps[k] * 1e-12, rising))
    d["outp"] = dq_wave(t, ev) / 2 + 0.3
    d["outn"] = 0.6 - d["outp"]
    return d, t_to


def test_pd_decisions_edge_against_the_samplers_midpoint():
    e = {0: 4.3, 1: -2.7, 3: 0.6}
    d, t_to = edge_case(e)
    r = lane.pd_decisions(d, VDD, 0, t_to, inst_ps=12.0)
    assert [x["rising"] for x in r] == [True, False, True]
    assert [x["edge_ps"] for x in r] == pytest.approx([4.3, -2.7, 0.6], abs=0.1)
    # without the instant no edge is read; another instant moves every edge by it, the other way
    assert all("edge_ps" not in x for x in lane.pd_decisions(d, VDD, 0, t_to))
    r2 = lane.pd_decisions(d, VDD, 0, t_to, inst_ps=10.0)
    assert [x["edge_ps"] for x in r2] == pytest.approx([6.3, -0.7, 2.6], abs=0.1)
    # ckib later by 4 ps moves the midpoint by 2 ps
    d3, t3 = edge_case(e, skew=7e-12)
    d3["outp"], d3["outn"] = d["outp"], d["outn"]
    r3 = lane.pd_decisions(d3, VDD, 0, t3, inst_ps=12.0)
    assert [x["edge_ps"] for x in r3] == pytest.approx([2.3, -4.7, -1.4], abs=0.1)


def test_pd_decisions_edge_takes_the_windows_polarity():
    d, t_to = edge_case({0: 5.2, 1: -3.1, 3: -6.4}, decoy=True)
    r = lane.pd_decisions(d, VDD, 0, t_to, inst_ps=12.0)
    assert [x["edge_ps"] for x in r] == pytest.approx([5.2, -3.1, -6.4], abs=0.1)


def test_pd_decisions_edge_missing_fails():
    d, t_to = edge_case({0: 4.3, 1: -2.7, 3: 0.6 + 0.55 * UI * 1e12})   # beyond 0.5 UI
    with pytest.raises(lane.LaneError, match="DQ crossing"):
        lane.pd_decisions(d, VDD, 0, t_to, inst_ps=12.0)
    d, t_to = edge_case({0: 4.3, 1: -2.7, 3: 0.6})
    d["ckib"] = np.zeros_like(d["time"])
    with pytest.raises(lane.LaneError, match="ckib"):
        lane.pd_decisions(d, VDD, 0, t_to, inst_ps=12.0)
    d, t_to = edge_case({0: 4.3, 1: -2.7, 3: 0.6})
    with pytest.raises(lane.LaneError):
        lane.pd_decisions(d, VDD, 0, t_to, inst_ps=float("nan"))


def vdec(rising, e, late):
    # a decision of vote_lock: late iff up == rising
    return {"rising": rising, "edge_ps": e, "up": late == rising}


# the worked example: rising nulls at 0.5 ps, falling at -3.5 ps, balance shift 1.5 ps
RISE = [(-10, 0), (-6, 0), (-3, 0), (-1, 0), (2, 1), (4, 1), (8, 1)]
FALL = [(-9, 0), (-5, 0), (-2, 1), (1, 1), (3, 1), (6, 1)]


def worked(sign=1, rise=RISE, fall=FALL):
    """The worked example's decisions, mirrored in time for sign = -1 (every edge's sign and every
    vote's sense turned round)."""
    return ([vdec(True, sign * e, bool(v) == (sign > 0)) for e, v in rise]
            + [vdec(False, sign * e, bool(v) == (sign > 0)) for e, v in fall])


def test_vote_lock_known_answer():
    r = lane.vote_lock(worked(), 1.0)
    assert r["null_rise_ps"] == pytest.approx(0.5)
    assert r["null_fall_ps"] == pytest.approx(-3.5)
    assert r["misses"] == 0
    assert (r["n"], r["n_rising"]) == (13, 7)
    assert r["shift_ps"] == pytest.approx(1.5)
    assert r["edge_median_ps"] == pytest.approx(-1.0)
    assert r["lock_point_ps"] == pytest.approx(2.5)
    assert r["lock_error_ps"] == pytest.approx(2.5)


def test_vote_lock_mirrored_gives_the_mirrored_answer():
    r = lane.vote_lock(worked(-1), -1.0)
    assert r["null_rise_ps"] == pytest.approx(-0.5)
    assert r["null_fall_ps"] == pytest.approx(3.5)
    assert r["misses"] == 0
    assert r["shift_ps"] == pytest.approx(-1.5)
    assert r["edge_median_ps"] == pytest.approx(1.0)
    assert r["lock_point_ps"] == pytest.approx(-2.5)
    assert r["lock_error_ps"] == pytest.approx(2.5)


def test_vote_lock_polarities_swapped_and_order_shuffled():
    # the rising and falling decisions swapped: the nulls swap with them
    r = lane.vote_lock(worked(rise=FALL, fall=RISE), 1.0)
    assert r["null_rise_ps"] == pytest.approx(-3.5)
    assert r["null_fall_ps"] == pytest.approx(0.5)
    assert r["n_rising"] == 6
    assert r["shift_ps"] == pytest.approx(1.5)
    # each polarity's null is taken off its own edges: the rising edges and their null 4 ps later
    # leave the shift, and move the edges' median
    moved = worked(rise=[(e + 4, v) for e, v in RISE])
    r2 = lane.vote_lock(moved, 1.0)
    assert r2["null_rise_ps"] == pytest.approx(4.5)
    assert r2["null_fall_ps"] == pytest.approx(-3.5)
    assert r2["shift_ps"] == pytest.approx(1.5)
    assert r2["edge_median_ps"] == pytest.approx(1.0)
    # the order of the decisions does not matter
    d = worked()
    base = lane.vote_lock(d, 1.0)
    for seed in (1, 2, 3):
        sh = list(d)
        np.random.default_rng(seed).shuffle(sh)
        assert lane.vote_lock(sh, 1.0) == base
    assert lane.vote_lock(d[::-1], 1.0) == base


def test_vote_lock_shift_is_the_balance_of_both_polarities():
    # the falling votes turn late only above 1 ps: their null moves to 2 ps, the falling edges sit
    # 5.5 ps earlier against it and the balance of all 13 votes moves from 1.5 ps to -1.5 ps
    late_f = worked(fall=[(-9, 0), (-5, 0), (-2, 0), (1, 0), (3, 1), (6, 1)])
    r = lane.vote_lock(late_f, 1.0)
    assert r["null_fall_ps"] == pytest.approx(2.0)
    # e - null: rising -10.5 -6.5 -3.5 -1.5 1.5 3.5 7.5, falling -11 -7 -4 -1 1 4
    assert r["shift_ps"] == pytest.approx(-1.5)
    assert r["lock_point_ps"] == pytest.approx(-0.5)
    assert r["lock_error_ps"] == pytest.approx(0.5)


def test_vote_lock_a_wrong_vote_is_one_miss():
    for planted in ((True, -6), (True, 8), (False, -9)):
        d = worked()
        for x in d:
            if (x["rising"], x["edge_ps"]) == planted:
                x["up"] = not x["up"]
        r = lane.vote_lock(d, 1.0)
        assert r["misses"] == 1
        assert -1 < r["null_rise_ps"] < 2
        assert -5 < r["null_fall_ps"] < -2
        assert r["shift_ps"] == pytest.approx(1.5)


def test_vote_lock_tied_thresholds_apart_take_a_best_one():
    # rising votes early, late, early, late at -3, -1, 2, 4: the thresholds -2 and 3 miss one each;
    # their median 0.5 would miss two, so the nearer (the lower of two equally near) stands
    d = worked(rise=[(-3, 0), (-1, 1), (2, 0), (4, 1)])
    r = lane.vote_lock(d, 0.0)
    assert r["null_rise_ps"] == pytest.approx(-2.0)
    assert r["misses"] == 1


def test_vote_lock_votes_of_one_sense_fail():
    for rise in ([(e, 1) for e, _ in RISE], [(e, 0) for e, _ in RISE],
                 [(-10, 1), (-6, 1), (-3, 1), (-1, 1), (2, 1), (4, 1), (8, 0)]):
        with pytest.raises(lane.LaneError, match="one sense"):
            lane.vote_lock(worked(rise=rise), 0.0)
    with pytest.raises(lane.LaneError, match="one sense"):
        lane.vote_lock(worked(fall=[(e, 0) for e, _ in FALL]), 0.0)


def test_vote_lock_too_few_or_garbled_fails():
    with pytest.raises(lane.LaneError):
        lane.vote_lock(worked(fall=FALL[1:4]), 0.0)             # three falling decisions
    with pytest.raises(lane.LaneError):
        lane.vote_lock(worked(fall=[]), 0.0)
    with pytest.raises(lane.LaneError):
        lane.vote_lock([], 0.0)
    assert lane.vote_lock(worked(fall=FALL[1:5]), 0.0)["n"] == 11   # four are enough
    d = worked()
    d[3]["edge_ps"] = float("nan")
    with pytest.raises(lane.LaneError):
        lane.vote_lock(d, 0.0)
    d = worked()
    del d[5]["edge_ps"]
    with pytest.raises(lane.LaneError):
        lane.vote_lock(d, 0.0)
    d = worked()
    del d[8]["up"]
    with pytest.raises(lane.LaneError):
        lane.vote_lock(d, 0.0)
    d = worked()
    d[2]["edge_ps"] = "soon"
    with pytest.raises(lane.LaneError):
        lane.vote_lock(d, 0.0)
    with pytest.raises(lane.LaneError):
        lane.vote_lock(worked(), float("nan"))


def test_tx_offsets_known_delays():
    t = np.arange(0, 1.6e-9, 0.25e-12)
    clk = square(t, 2 * UI, lane.T_CLK0 + 14e-12)              # clock buffer 14 ps
    dout = square(t, 2 * UI, lane.T_CLK0 + 14e-12 + 37e-12)    # then 37 ps to dout (both edges)
    nb_edges = lane.T_CLK0 + UI * np.arange(1, 19)
    nbd = square(t, 2 * UI, lane.T_CLK0 + UI + 11e-12)         # kit buffer 11 ps after its PWL edge
    r = lane.tx_offsets(t, clk, dout, nbd, VDD, 0.6e-9, nb_edges)
    assert r["clk_buf"] == pytest.approx(14e-12, abs=0.1e-12)
    assert r["clk_to_dout"] == pytest.approx(37e-12, abs=0.1e-12)
    assert r["src_to_dout"] == pytest.approx(51e-12, abs=0.1e-12)
    assert r["nb_buf"] == pytest.approx(11e-12, abs=0.1e-12)
    assert r["nb_offset"] == pytest.approx(40e-12, abs=0.1e-12)
    with pytest.raises(lane.LaneError):
        lane.tx_offsets(t, clk, np.zeros_like(t), nbd, VDD, 0.6e-9, nb_edges)


def test_stimulus_codes_and_quiet_neighbours():
    codes = {"trim_e": 0b10110, "trim_o": 1, "cal": 0b1001, "dline": 69, "dskw": 0b100110}
    s = lane.stimulus(VDD, 60, 150e-12, codes, "lane_rtl.vvp", [2.5e-9, 3.85e-9])
    assert "Rc_te1 te1 vdd_code 1k" in s and "Rc_te0 te0 0 1k" in s and "Rc_te4 te4 vdd_code 1k" in s
    assert "Rc_to0 to0 vdd_code 1k" in s and "Rc_to1 to1 0 1k" in s
    assert "Rc_ca0 ca0 vdd_code 1k" in s and "Rc_ca3 ca3 vdd_code 1k" in s and "Rc_ca1 ca1 0 1k" in s
    # the delay line's code pins from their own PWL sources (catrak/lane.py dither_sources)
    assert all(f"Rc_dl{i} dl{i} code_dl{i} 1k" in s for i in range(7))
    assert "Rc_dl0 dl0 vdd_code" not in s and "Rc_dl0 dl0 0 1k" not in s
    assert "Rc_dk0 dk0 0 1k" in s and "Rc_dk1 dk1 vdd_code 1k" in s and "Rc_dk5 dk5 vdd_code 1k" in s
    assert "Rc_dk3 dk3 0 1k" in s
    # the RTL's vectors map MSB first: in = {o, e, rst_rx, clke, rst_tx, clk1g5} with rst_rx from
    # rx_rstsync's rstl; out = {d7..d0, clk750, word15..word0} of the one rx_last2to1
    assert "artl_a2d [o3 o2 o1 o0 e3 e2 e1 e0 rstl clke rst_src clk1g5]" in s
    d2a = [ln for ln in s.splitlines() if ln.startswith("artl_d2a ")][0]
    assert "[dsrc7 dsrc6 dsrc5 dsrc4 dsrc3 dsrc2 dsrc1 dsrc0 c750_0 w0_15 " in d2a
    assert d2a.endswith(" w0_1 w0_0] rtl_d2a") and "w1_" not in s
    art = [ln for ln in s.splitlines() if ln.startswith("artl ")][0]
    assert "rtl_o24 " in art and "rtl_o25" not in art
    # the demuxes' asynchronous reset: high from t = 0, falling at T_ARST, through a kit buffer
    va = [ln for ln in s.splitlines() if ln.startswith("Varst ")][0]
    assert va.startswith(f"Varst arst_src 0 PWL(0 {VDD} ")
    assert f"{(lane.T_ARST + 10e-12) * 1e12:.1f}p 0)" in va
    assert "Xarst arst_src vdd_stim 0 arst BUFx2_ASAP7_75t_R" in s
    assert 'sim_args=["lane_rtl.vvp"]' in s
    nb = [ln for ln in s.splitlines() if ln.startswith("Vnb1 ")][0]
    assert nb.count("p ") > 10
    q = lane.stimulus(VDD, 60, 150e-12, codes, "lane_rtl.vvp", [2.5e-9], quiet=True)
    nbq = [ln for ln in q.splitlines() if ln.startswith("Vnb1 ")][0]
    assert nbq.count("p ") == 1


def test_pipeline_parts_missing_fail_clearly(tmp_path, monkeypatch):
    import sys as _sys
    import catrak
    monkeypatch.setitem(_sys.modules, "catrak.characterise", None)    # import fails
    monkeypatch.delattr(catrak, "characterise", raising=False)
    with pytest.raises(lane.LaneError, match="characterise"):
        lane.characterise_fit(str(tmp_path / "char"), "h", "n", "tt", 1)
    monkeypatch.setattr(lane.spice, "ROOT", str(tmp_path))            # no catrak/train.py there
    with pytest.raises(lane.LaneError, match="train"):
        lane.train_codes(str(tmp_path / "train"), "fit.json", "tt")
    monkeypatch.setitem(_sys.modules, "model.eye", None)
    monkeypatch.setitem(_sys.modules, "model", None)
    with pytest.raises(lane.LaneError, match="model"):
        lane.model_eye({})


def test_rtl_words_read_word0_first_half_a_cycle_after_clk750():
    t = np.arange(0, 8e-9, 1e-12)
    bits = prbs7(16 * 5, 0x33)
    te = 300e-12 + 2 * lane.T15 * np.arange(5)          # clk750 rising edges
    d = {"time": t, "c750_0": square(t, 2 * lane.T15, 300e-12)}
    for i in range(16):
        d[f"w0_{i}"] = levels(t, te + 5e-12, [bits[16 * k + i] for k in range(5)])
    w = lane.rtl_words(d, VDD, 0, 6.5e-9)
    assert w.shape == (5, 16)
    assert list(w.reshape(-1)) == list(bits)
    assert lane.rtl_words(d, VDD, 1.0e-9, 6.5e-9).shape == (4, 16)


def test_strobe_match_known_shift_both_signs():
    t = np.arange(0, 1.6e-9, 0.25e-12)
    dout = square(t, 2 * UI, 150e-12)
    pad = 0.1 + 0.2 * square(t, 2 * UI, 170e-12) / VDD       # a low-swing pad, mid level 0.2 V
    for shift in (0.6e-12, -0.9e-12):
        douts = square(t, 2 * UI, 150e-12 + shift)
        pads = 0.1 + 0.2 * square(t, 2 * UI, 170e-12 + 2 * shift) / VDD
        r = lane.strobe_match(t, dout, douts, pad, pads, VDD, 0.6e-9)
        assert r["dout_rise"] == pytest.approx(shift, abs=0.05e-12)
        assert r["dout_fall"] == pytest.approx(shift, abs=0.05e-12)
        assert r["pad_rise"] == pytest.approx(2 * shift, abs=0.05e-12)
        assert r["worst"] == pytest.approx(2 * shift, abs=0.05e-12)


def test_strobe_match_a_quiet_output_fails():
    t = np.arange(0, 1.6e-9, 0.25e-12)
    dout = square(t, 2 * UI, 150e-12)
    with pytest.raises(lane.LaneError):
        lane.strobe_match(t, dout, np.zeros_like(t), dout, dout, VDD, 0.6e-9)


def _dec(e, late, rising):
    return [{"rising": rising, "up": (lt == rising), "edge_ps": x} for x, lt in zip(e, late)]


def test_vote_lock_pools_the_polarities_where_one_has_votes_of_one_sense():
    # rising edges all vote early (their null lies after them); falling edges split at -1.0
    dec = _dec([-6.0, -5.0, -4.0, -3.0, -2.0], [False] * 5, True) + \
        _dec([-4.0, -2.0, 0.0, 2.0, 4.0], [False, False, True, True, True], False)
    with pytest.raises(lane.LaneError):
        lane.vote_lock(dec, 0.0)
    # the characterised rising null lies 3 ps after the falling one: the falling edges moved by 3
    # split at 2.0, the rising null; the falling one is then -1.0
    r = lane.vote_lock(dec, 1.0, 3.0)
    assert r["pooled"] is True
    assert r["null_rise_ps"] == pytest.approx(2.0) and r["null_fall_ps"] == pytest.approx(-1.0)
    assert r["misses"] == 0
    # e less its null: rising -8..-4, falling -3, -1, 1, 3, 5 -> median of ten = -3.5
    assert r["shift_ps"] == pytest.approx(-3.5) and r["lock_point_ps"] == pytest.approx(-2.5)
    # the other sign of the difference gives another answer: moved by -3 the falling late vote at
    # -3 sits among early ones; the best splits are -3.0 and -1.5 (one miss each), whose median
    # would miss more: the lower of the two, equally near it, stands
    r2 = lane.vote_lock(dec, 1.0, -3.0)
    assert r2["pooled"] is True and r2["null_rise_ps"] == pytest.approx(-3.0)
    assert r2["null_fall_ps"] == pytest.approx(0.0) and r2["misses"] == 1
    # both polarities of one sense even pooled: not measured
    bad = _dec([-6.0, -5.0, -4.0, -3.0], [False] * 4, True) + \
        _dec([-6.0, -5.0, -4.0, -3.0], [False] * 4, False)
    with pytest.raises(lane.LaneError):
        lane.vote_lock(bad, 0.0, 3.0)
    # a non-number difference does not pool
    with pytest.raises(lane.LaneError):
        lane.vote_lock(dec, 0.0, float("nan"))


def test_vote_lock_does_not_pool_when_both_polarities_split():
    dec = _dec([-4.0, -2.0, 0.0, 2.0], [False, False, True, True], True) + \
        _dec([-4.0, -2.0, 0.0, 2.0], [False, True, True, True], False)
    r = lane.vote_lock(dec, 0.0, 3.0)
    assert r["pooled"] is False
    assert r["null_rise_ps"] == pytest.approx(-1.0) and r["null_fall_ps"] == pytest.approx(-3.0)


def test_vote_lock_one_sense_median_of_the_difference_offsets():
    # every vote early (late is False) and every difference below the sampler's offset (-0.3 mV)
    dec = [{"rising": True, "up": False, "diff_mv": d} for d in (-20.0, -16.0, -14.0)] + \
        [{"rising": False, "up": True, "diff_mv": d} for d in (-22.0, -18.0)]
    r = lane.vote_lock_one_sense(dec, 14.0, 10.0, -0.5, vs_mv=-0.3)
    # offsets: rising -1.407, -1.121, -0.979; falling -2.17, -1.77 -> median -1.407
    assert r["shift_ps"] == pytest.approx((-20.0 + 0.3) / 14.0)
    assert r["lock_point_ps"] == pytest.approx(-0.5 + (-20.0 + 0.3) / 14.0)
    assert r["lock_error_ps"] == pytest.approx(abs(r["lock_point_ps"]))
    # the slopes swapped between the polarities give another answer
    r2 = lane.vote_lock_one_sense(dec, 10.0, 14.0, -0.5, vs_mv=-0.3)
    assert r2["shift_ps"] == pytest.approx((-22.0 + 0.3) / 14.0)   # -1.97 -1.57 -1.55 -1.37 -1.26
    # votes of both senses, or a vote against its difference, or garbled input: refused
    mixed = dec + [{"rising": True, "up": True, "diff_mv": 30.0}]
    with pytest.raises(lane.LaneError):
        lane.vote_lock_one_sense(mixed, 14.0, 10.0, 0.0)
    against = [dict(x) for x in dec]
    against[0]["diff_mv"] = 25.0
    with pytest.raises(lane.LaneError):
        lane.vote_lock_one_sense(against, 14.0, 10.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.vote_lock_one_sense([{"rising": True, "up": False}], 14.0, 10.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.vote_lock_one_sense(dec, 0.0, 10.0, 0.0)


def test_difference_offsets_by_polarity_and_bad_slopes():
    rising = np.array([True, False, True])
    off = lane.difference_offsets(rising, [20.0, -10.0, 0.5], 10.0, 5.0, vs_mv=0.5)
    assert off == pytest.approx([1.95, -2.1, 0.0])
    # the slopes swapped between the polarities give another answer
    assert lane.difference_offsets(rising, [20.0, -10.0, 0.5], 5.0, 10.0, 0.5) == \
        pytest.approx([3.9, -1.05, 0.0])
    for g in (0.0, float("nan")):
        with pytest.raises(lane.LaneError):
            lane.difference_offsets(rising, [1.0, 1.0, 1.0], g, 5.0)


def test_decision_fields_read_and_refuse():
    r, u, v = lane.decision_fields([{"rising": True, "up": False, "edge_ps": 1.5},
                                    {"rising": False, "up": True, "edge_ps": -2.0}],
                                   "edge_ps", "x")
    assert list(r) == [True, False] and list(u) == [False, True] and list(v) == [1.5, -2.0]
    for bad in ([{"rising": True, "up": True}], [{"rising": True, "up": True, "edge_ps": "a"}],
                [{"rising": True, "up": True, "edge_ps": float("nan")}]):
        with pytest.raises(lane.LaneError):
            lane.decision_fields(bad, "edge_ps", "x")


def test_default_runs_two_at_own_wire_loads_one_where_they_are_scaled():
    from catrak import lane as L
    assert L.default_runs("* tt\n.param vdd=0.7\n.param wirescale=1.0\n") == L.RUNS == 2
    assert L.default_runs(".param rscale=1 wirescale=2 cscale=1\n") == L.RUNS_WIRESCALE == 1
    assert L.default_runs(".PARAM WIRESCALE = 2.0\n") == 1
    assert L.default_runs("* no wirescale given\n.param vdd=0.7\n") == 2
    # a comment line naming it is not a parameter
    assert L.default_runs("* .param wirescale=2\n") == 2
    with pytest.raises(L.LaneError):
        L.default_runs(".param wirescale={2*x}\n")
