"""Tests of the lane bench's own measurements (catrak.lane): edge times, the demux read-out, the
even/odd merge with its error count, and the detector's early share. Synthetic signals with known
answers; no simulation."""
import numpy as np
import pytest

from catrak import lane
from catrak.bits import AlignmentError
from catrak.prbs import prbs7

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
