"""catrak.framing's measurements (the lane's and the start-state bench's): the PRBS count on the RTL's
16-bit words (known answer, a shifted stream, a garbled input), the RTL's word model, the reset's
margins against the dividers' clocks and the words' capture margins (known answers in both orders),
the start-state verdict and the start states' .ic items."""
import numpy as np
import pytest

from catrak import bits as bitsmod
from catrak import framing
from model.prbs import prbs7

VDD = 0.7


def wave(t, times, levels, vdd=VDD, edge=4e-12):
    """Levels[i] from times[i] on (levels[0] before times[0]), linear edges centred on the times."""
    v = np.full_like(t, float(levels[0]))
    for tk, a, b in zip(times, levels[:-1], levels[1:]):
        v = np.where(t >= tk + edge / 2, float(b), np.where(t > tk - edge / 2,
                     a + (b - a) * (t - tk + edge / 2) / edge, v))
    return v * vdd


def clock(t, period, t_rise, vdd=VDD):
    ph = np.mod(t - t_rise + 2e-12, period)
    return vdd * (np.clip(ph / 4e-12, 0, 1) - np.clip((ph - period / 2) / 4e-12, 0, 1))


# ---------------------------------------------------------------- count_words
def test_count_words_known_answer_and_latency():
    sent = prbs7(400, 0x2B)
    words = np.array(sent[37:37 + 16 * 8]).reshape(8, 16)
    r = framing.count_words(words, sent)
    assert r == {"errors": 0, "bits": 128, "latency": 37, "words": 8}


def test_count_words_shifted_stream_finds_the_boundary_only():
    sent = prbs7(400, 0x2B)
    for lat in (0, 1, 5, 15, 16, 100):
        w = np.array(sent[lat:lat + 16 * 6]).reshape(6, 16)
        r = framing.count_words(w, sent)
        assert (r["errors"], r["latency"]) == (0, lat)


def test_count_words_counts_planted_errors_and_no_interleave_search():
    sent = prbs7(400, 0x11)
    w = np.array(sent[20:20 + 128]).reshape(8, 16).copy()
    w[3, 7] ^= 1
    w[6, 0] ^= 1
    assert framing.count_words(w, sent)["errors"] == 2
    # even and odd bits swapped in every pair (the other pairing): many errors, nothing searched away
    sw = w.copy()
    sw[:, 0::2], sw[:, 1::2] = w[:, 1::2], w[:, 0::2]
    assert framing.count_words(sw, sent)["errors"] > 30
    # the odd bits one DQS cycle late against the even ones (a demux framed one cycle apart)
    full = np.array(sent[20:20 + 160])
    late = full.copy()
    late[1::2] = np.roll(full[1::2], 1)
    assert framing.count_words(late[16:144].reshape(8, 16), sent)["errors"] > 30


def test_count_words_garbled_input_fails():
    sent = prbs7(400, 0x11)
    with pytest.raises(framing.FramingError):
        framing.count_words(np.array(sent[:120]), sent)            # not whole words
    with pytest.raises(framing.FramingError):
        framing.count_words(np.array(sent[:120]).reshape(8, 15), sent)
    with pytest.raises(framing.FramingError):
        framing.count_words(np.zeros((0, 16), np.uint8), sent)
    w = np.array(sent[:32]).reshape(2, 16).copy()
    w[0, 3] = 2
    with pytest.raises(bitsmod.AlignmentError):
        framing.count_words(w, sent)
    with pytest.raises(bitsmod.AlignmentError):
        framing.count_words(np.array(sent[:32]).reshape(2, 16), sent[:20])


# ---------------------------------------------------------------- the RTL's words
def test_rtl_words_first_word_with_zero_older_half_then_pairs():
    hs = np.arange(5 * 8).reshape(5, 8) % 2
    hs[:, 0] = [1, 0, 1, 1, 0]
    w = framing.rtl_words(hs)
    assert w.shape == (3, 16)
    assert list(w[0, :8]) == [0] * 8 and list(w[0, 8:]) == list(hs[0])
    assert list(w[1]) == list(hs[1]) + list(hs[2])
    assert list(w[2]) == list(hs[3]) + list(hs[4])
    assert framing.rtl_words(hs[:4]).shape == (2, 16)        # an odd half left over is not a word
    with pytest.raises(framing.FramingError):
        framing.rtl_words(np.zeros((3, 7)))


def test_halves_interleave_even_first_q0_oldest():
    t = np.arange(0, 3e-9, 1e-12)
    clk = clock(t, 666.7e-12, 200e-12)
    e = [wave(t, [100e-12], [0, (m + 1) % 2]) for m in range(4)]        # 1 0 1 0
    o = [wave(t, [150e-12], [0, int(m == 2)]) for m in range(4)]        # 0 0 1 0
    hs = framing.halves(t, clk, e, o, VDD, 0, 3e-9)
    assert hs.shape[1] == 8 and hs.shape[0] >= 3
    assert list(hs[0]) == [1, 0, 0, 0, 1, 1, 0, 0]
    with pytest.raises(framing.FramingError):
        framing.halves(t, clk, e[:3], o, VDD, 0, 3e-9)


# ---------------------------------------------------------------- reset and capture margins
def test_reset_margins_known_answer_both_orders():
    t = np.arange(0, 2e-9, 0.5e-12)
    rst = wave(t, [1.0e-9], [1, 0])
    ev = clock(t, 166.7e-12, 1.0e-9 - 30e-12)        # an edge 30 ps before, the next 136.7 after
    od = clock(t, 166.7e-12, 1.0e-9 + 50e-12)        # 116.7 ps before, 50 ps after
    r = framing.reset_margins(t, rst, {"even": ev, "odd": od}, VDD)
    assert r["release_s"] == pytest.approx(1.0e-9, abs=0.2e-12)
    assert r["even"]["removal_ps"] == pytest.approx(30.0, abs=0.5)
    assert r["even"]["recovery_ps"] == pytest.approx(136.7, abs=0.5)
    assert r["odd"]["removal_ps"] == pytest.approx(116.7, abs=0.5)
    assert r["odd"]["recovery_ps"] == pytest.approx(50.0, abs=0.5)
    assert r["min_ps"] == pytest.approx(30.0, abs=0.5)
    r2 = framing.reset_margins(t, rst, {"odd": od, "even": ev}, VDD)
    assert r2["min_ps"] == pytest.approx(30.0, abs=0.5)
    assert r2["odd"]["first_edge_s"] == pytest.approx(1.05e-9, abs=0.5e-12)


def test_reset_margins_missing_release_or_clock_fails():
    t = np.arange(0, 2e-9, 0.5e-12)
    ck = clock(t, 166.7e-12, 100e-12)
    with pytest.raises(framing.FramingError):
        framing.reset_margins(t, np.full_like(t, VDD), {"e": ck}, VDD)          # never falls
    with pytest.raises(framing.FramingError):
        framing.reset_margins(t, wave(t, [0.5e-9, 1.5e-9], [1, 0, 1]), {"e": ck}, VDD)  # high at end
    with pytest.raises(framing.FramingError):
        framing.reset_margins(t, wave(t, [1.0e-9], [1, 0]), {"e": np.zeros_like(t)}, VDD)


def test_capture_margins_known_answer_falling_and_rising():
    t = np.arange(0, 4e-9, 0.5e-12)
    clk = clock(t, 666.7e-12, 100e-12)         # falls at 433.3 ps + k 666.7 ps
    fall = 433.35e-12 + 666.7e-12 * np.arange(5)
    # q0 changes 200 ps before each falling edge, q1 300 ps after it
    q0 = wave(t, fall - 200e-12, [0, 1, 0, 1, 0, 1])
    q1 = wave(t, fall + 300e-12, [0, 1, 0, 1, 0, 1])
    r = framing.capture_margins(t, clk, [q0, q1], VDD, 0.5e-9, 3.5e-9)
    assert r["setup_ps"] == pytest.approx(200.0, abs=1.0)
    assert r["hold_ps"] == pytest.approx(300.0, abs=1.0)
    assert r["edges"] == 4
    # swapped: q0 300 ps before, q1 200 ps after -> 300 / 200 (not the same figures either way)
    q0b = wave(t, fall - 300e-12, [0, 1, 0, 1, 0, 1])
    q1b = wave(t, fall + 200e-12, [0, 1, 0, 1, 0, 1])
    r2 = framing.capture_margins(t, clk, [q1b, q0b], VDD, 0.5e-9, 3.5e-9)
    assert (round(r2["setup_ps"]), round(r2["hold_ps"])) == (300, 200)
    # at the rising edges (333.35 ps before the falling ones) the same words give 33.35 / 133.35
    r3 = framing.capture_margins(t, clk, [q0, q1], VDD, 0.5e-9, 3.5e-9, rising=True)
    assert r3["setup_ps"] == pytest.approx(666.7 - 300.0 - 333.35, abs=1.0)
    assert r3["hold_ps"] == pytest.approx(333.35 - 200.0, abs=1.0)


def test_capture_margins_no_edge_or_static_words_fail():
    t = np.arange(0, 2e-9, 0.5e-12)
    clk = clock(t, 666.7e-12, 100e-12)
    q = wave(t, [1.0e-9], [0, 1])
    with pytest.raises(framing.FramingError):
        framing.capture_margins(t, np.zeros_like(t), [q], VDD, 0, 2e-9)
    with pytest.raises(framing.FramingError):
        framing.capture_margins(t, clk, [np.zeros_like(t)], VDD, 0, 2e-9)


# ---------------------------------------------------------------- verdict and start states
def good(i, lat=22, phase=None):
    return {"errors": 0, "bits": 32, "words": 2, "latency": lat,
            "pre_phase_ps": 79.0 + 166.7 * i if phase is None else phase}


def test_verdict_passes_four_distinct_states_and_catches_each_failure():
    res = [good(i) for i in range(4)]
    assert framing.verdict(res) == []
    bad = [dict(r) for r in res]
    bad[2]["errors"] = 3
    assert any("state 2" in m for m in framing.verdict(bad))
    bad = [dict(r) for r in res]
    bad[1]["latency"] = 24
    assert any("latency differs" in m for m in framing.verdict(bad))
    bad = [good(i, phase=79.0) for i in range(4)]           # the start states did not take
    assert any("four phases" in m for m in framing.verdict(bad))
    bad = [dict(r) for r in res]
    bad[0]["words"] = 1
    assert any("fewer than" in m for m in framing.verdict(bad))
    assert framing.verdict([]) != []


def test_start_state_ic_consistent_per_clock_level():
    ic = framing.demux_ic("x", 1, 0, False, 0.7)
    d = dict(item[2:].split(")=") for item in ic)
    # divide-by-2 in state 1 with its clock ckn high (clk low): slave passes mq = q
    assert d["x.div2_q"] == "0.7" and d["x.div2_qb"] == "0" and d["x.xdiv2.mq"] == "0.7"
    assert d["x.c3"] == "0.7" and d["x.c3b"] == "0" and d["x.ckn"] == "0.7"
    # divide-by-4 in state 0, clocked by c3b (low): the master follows d = qb = 1
    assert d["x.div4_q"] == "0" and d["x.xdiv4.mq"] == "0.7" and d["x.c1"] == "0"
    ic2 = dict(item[2:].split(")=") for item in framing.demux_ic("x", 1, 0, True, 0.7))
    assert ic2["x.ckn"] == "0" and ic2["x.xdiv2.mq"] == "0"
    s = dict(item[2:].split(")=") for item in framing.sync_ic("y", 1, False, 0.7, "r", "rl"))
    assert s["r"] == "0.7" and s["rl"] == "0.7" and s["y.s1q"] == "0.7" and s["y.s2sx"] == "0"


def test_deck_has_each_state_and_the_reset_source():
    text, saves = framing.deck("h.spice", "n.spice", "k.spice", (1, 1), 0.7)
    assert "v(xdmxo.div2_q)=0.7" in text and "v(xdmxo.div4_q)=0.7" in text
    assert "v(xdmxe.div2_q)=0 " in text
    assert "Xrs arst ckib_rs rst rstl vdd_dmxe 0 rx_rstsync" in text and "Vm_rs ckib ckib_rs 0" in text
    assert "Xdmxe de cki rst e0 e1 e2 e3 clke" in text and "Xdmxo do ckib rst o0" in text
    assert "Xab arst_src vdd_stim 0 arst BUFx2_ASAP7_75t_R" in text
    assert "uic" in text and "xdmxo.ckn" in saves


def test_clock_charge_known_capacitance_and_no_edge():
    t = np.arange(0, 2e-9, 0.25e-12)
    clk = clock(t, 166.7e-12, 100e-12)
    c = 0.3e-15
    i = c * np.gradient(clk, t)                    # a 0.3 fF pin: charge C * vdd each rising edge
    assert framing.clock_charge_ff(t, clk, i, VDD, 0.2e-9, 1.8e-9) == pytest.approx(0.3, rel=0.02)
    assert framing.clock_charge_ff(t, clk, 2 * i, VDD, 0.2e-9, 1.8e-9) == pytest.approx(0.6, rel=0.02)
    with pytest.raises(framing.FramingError):
        framing.clock_charge_ff(t, np.zeros_like(t), i, VDD, 0.2e-9, 1.8e-9)
