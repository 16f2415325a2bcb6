"""Tests of the block characterisation's measurements (catrak.characterise) on synthetic waveforms
with known answers; no simulation."""
import os
import re

import numpy as np
import pytest

from catrak import characterise as C
from model.prbs import prbs7

UI = C.UI_PS
T6 = C.T6_PS
VDD = 0.7
CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(t, period, t_rise, high, vdd=VDD, edge=4.0):
    """A clock of `period` (ps) whose rising edges cross vdd/2 at t_rise + k*period and whose
    falling edges cross `high` ps later; linear edges of `edge` ps."""
    ph = np.mod(t - t_rise + edge / 2, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - high) / edge, 0, 1)
    return vdd * (up - down)


def rc_pulse(tp, t0, width, tau):
    """Response of a first-order lag (tau) to a unit bit from t0 to t0 + width."""
    def step(x):
        return np.where(x > 0, 1 - np.exp(-np.clip(x, 0, None) / tau), 0.0)
    return step(tp - t0) - step(tp - t0 - width)


# ---- crossings, wrapping, delays

def test_crossings_rising_and_falling_not_swapped():
    t = np.arange(0, 1000, 0.5)
    v = square(t, 200, 50, 90)
    assert C.crossings(t, v, VDD / 2, True)[:3] == pytest.approx([50, 250, 450], abs=0.01)
    assert C.crossings(t, v, VDD / 2, False)[:3] == pytest.approx([140, 340, 540], abs=0.01)


def test_crossings_garbled_input_fails():
    with pytest.raises(C.CharError):
        C.crossings(np.arange(5.0), np.array([0, 1, np.nan, 1, 0]), 0.5)
    with pytest.raises(C.CharError):
        C.crossings(np.arange(5.0), np.arange(4.0), 0.5)


def test_wrap_and_circular_mean():
    assert C.wrap(100.0, UI) == pytest.approx(100.0 - UI)
    assert C.wrap(-50.0, UI) == pytest.approx(-50.0 + UI)
    assert C.wrap(10.0, UI) == pytest.approx(10.0)
    m, dev = C.circ_mean(np.array([T6 - 1.0, 1.0, 3.0]), T6)     # straddles the wrap
    assert m == pytest.approx(1.0, abs=1e-6)
    assert dev == pytest.approx(2.0, abs=1e-6)
    # the largest deviation is picked whatever the order
    m2, dev2 = C.circ_mean(np.array([3.0, 1.0, T6 - 1.0]), T6)
    assert (m2, dev2) == pytest.approx((m, dev))


def test_launched_delays_take_the_latest_edge_before():
    a = np.array([0.0, 100.0, 200.0, 300.0])
    b = np.array([40.0, 140.0, 245.0, 520.0])     # 520: no edge of a within 100 ps before it
    d = C.launched_delays(a, b, 100.0)
    assert d == pytest.approx([40.0, 40.0, 45.0])


def test_per_mv_from_two_known_runs_both_orders():
    # the delay is 3.5 ps longer at 35 mV less supply: -0.1 ps per mV
    assert C.per_mv(100.0, 103.5, 35.0) == pytest.approx(-0.1)
    assert C.per_mv(103.5, 100.0, 35.0) == pytest.approx(+0.1)
    # across the period's wrap: 1.0 at vdd, T6 - 2.5 at vdd - 35 mV -> 3.5 ps apart
    assert C.per_mv(1.0, T6 - 2.5, 35.0, T6) == pytest.approx(0.1)
    with pytest.raises(C.CharError):
        C.per_mv(1.0, float("nan"), 35.0)


# ---- pulses

def test_window_difference_removes_a_periodic_baseline():
    t = np.arange(0, 3000, 1.0)
    base = 20 * np.sin(2 * np.pi * t / T6) - 200
    pulse = 300 * np.exp(-((t - 1000 - 140) / 30) ** 2)       # peak 300 mV, 140 ps after 1000
    v = base + pulse
    p = C.window_difference(t, v, 1000.0, 6 * T6, 900, 1.0)
    assert p.max() == pytest.approx(300, abs=0.5)
    assert int(np.argmax(p)) == 140
    with pytest.raises(C.CharError):
        C.window_difference(t, v, 500.0, 6 * T6, 900, 1.0)    # baseline before the data


def test_width_correction_gives_the_one_ui_pulse():
    tp = np.arange(0, 900, 1.0)
    tau = 30.0
    wide = rc_pulse(tp, 0, UI + 2.0, tau)
    exact = rc_pulse(tp, 0, UI, tau)
    step = rc_pulse(tp, 0, 1e9, tau)
    got = C.width_corrected(wide, step, UI + 2.0, UI, 1.0)
    assert np.max(np.abs(got - exact)) < 2e-3
    assert np.max(np.abs(wide - exact)) > 0.02          # the correction did something


def test_driver_sensitivity_from_the_pad_pulses_known_answer_and_sign():
    # the characterisation's timing.drv_ps_per_mv: the pad pulse's middle at vdd and at
    # vdd - 35 mV; a pulse 2.1 ps later at the lower supply is -0.06 ps per mV (not -0.12, +0.06)
    t = np.arange(800) * 1.0
    pulse = lambda t0: np.interp(t, [t0, t0 + 20, t0 + 83.3, t0 + 103.3], [0, 200, 200, 0])
    nom, low = C.pulse_mid(pulse(60.0), 1.0), C.pulse_mid(pulse(62.1), 1.0)
    assert C.per_mv(nom, low, C.DV_MV) == pytest.approx(-0.06, abs=0.002)
    assert C.per_mv(low, nom, C.DV_MV) == pytest.approx(+0.06, abs=0.002)


def test_pulse_mid_known_answer():
    tp = np.arange(0, 600, 1.0)
    p = 400 * np.exp(-((tp - 170.0) / 40) ** 2)
    assert C.pulse_mid(p, 1.0) == pytest.approx(170.0, abs=0.3)
    with pytest.raises(C.CharError):
        C.pulse_mid(-p, 1.0)


def test_bit_grid_rise_and_fall():
    t = np.arange(0, 4000, 0.5)
    sent = prbs7(40, 0x7F)
    t0 = 300.0
    # rising edges 1 ps late, falling edges on time
    v = np.zeros_like(t)
    for k, b in enumerate(sent):
        if b:
            v[(t >= t0 + k * UI + 1.0) & (t < t0 + (k + 1) * UI)] = VDD
    # join neighbouring ones (no false falling edge between them)
    for k in range(1, len(sent)):
        if sent[k] and sent[k - 1]:
            v[(t >= t0 + k * UI) & (t < t0 + k * UI + 1.0)] = VDD
    g_r, g_f = C.bit_grid(t, v, VDD / 2, sent, t0, UI)
    assert g_r == pytest.approx(t0 + 1.0, abs=0.3)
    assert g_f == pytest.approx(t0, abs=0.3)
    with pytest.raises(C.CharError):
        C.bit_grid(t, v, VDD / 2, 1 - sent, t0, UI)      # edges that do not match the pattern


# ---- DC transfer

def test_dc_gain_and_offset():
    vin = np.linspace(-0.03, 0.03, 601)
    vout = 2.5 * (vin - 0.004)
    g, z = C.dc_gain_offset(vin, vout)
    assert g == pytest.approx(2.5, rel=1e-6)
    assert z == pytest.approx(0.004, abs=1e-6)
    g2, z2 = C.dc_gain_offset(vin, 0.3 * np.tanh(2.5 * (vin + 0.002) / 0.3))
    assert g2 == pytest.approx(2.5, rel=0.01)
    assert z2 == pytest.approx(-0.002, abs=1e-6)
    with pytest.raises(C.CharError):
        C.dc_gain_offset(vin, (vin - 0.01) * vin * (vin + 0.01))   # three crossings


# ---- deck read-outs on synthetic waveforms

def tx_case(rise_ps, fall_late_ps, pad_ps):
    """clk6g rising at 100 ps, high 85 ps; douts rising rise_ps after clk rising and falling
    rise_ps + fall_late_ps after clk falling; the pad (half swing) rising pad_ps after clk rising."""
    t = np.arange(0, 2100, 0.25)
    clk = square(t, T6, 100.0, 85.0)
    douts = square(t, T6, 100.0 + rise_ps, 85.0 + fall_late_ps)
    pad = 0.5 * square(t, T6, 100.0 + pad_ps, 85.0, vdd=1.0)
    return {"t": t, "v(clk6g)": clk, "v(douts)": douts, "v(pads_tx)": pad}


def test_analyse_tx_known_delays():
    r = C.analyse_tx(tx_case(40.0, 1.0, 60.0), VDD)   # rising 40 ps after clk rising, falling 41
    assert r["clk_to_dout_ps"] == pytest.approx(40.0, abs=0.05)
    assert r["clk_to_dout_fall_ps"] == pytest.approx(41.0, abs=0.05)
    assert r["clk_high_ps"] == pytest.approx(85.0, abs=0.05)
    assert r["clk_to_pad_ps"] == pytest.approx(60.0, abs=0.05)
    # the DQ grid: bits start at 40 and 85 + 41 = 126 ps -> uniform grid at (40 + 126 - UI)/2
    assert r["dq_grid_ps"] == pytest.approx((40 + 126 - UI) / 2, abs=0.05)


def test_analyse_tx_a_delay_longer_than_one_ui():
    r = C.analyse_tx(tx_case(88.0, 2.0, 110.0), VDD)  # rising 88 ps after clk rising, falling 90
    assert r["clk_to_dout_ps"] == pytest.approx(88.0, abs=0.05)
    assert r["clk_to_dout_fall_ps"] == pytest.approx(90.0, abs=0.05)
    assert r["clk_to_pad_ps"] == pytest.approx(110.0, abs=0.05)


def test_analyse_strobe_known_delays():
    t = np.arange(0, 2100, 0.25)
    douts = square(t, T6, C.S_T0, T6 / 2)
    d = {"t": t, "v(douts)": douts}
    delays = {"dqs_clk": 130.0, "dqs_i": 130.0 + 190.0, "dqs_q": 130 + 232.0,
              "cki": 130 + 190 + 21.0, "ckib": 130 + 190 + 21 + UI - 0.5, "ckq": 130 + 232 + 21.0}
    for n, dl in delays.items():
        d[f"v({n})"] = square(t, T6, C.S_T0 + dl, T6 / 2 + (1.0 if n == "cki" else 0.0))
    r = C.analyse_strobe(d, VDD)
    assert r["cki_ps"] == pytest.approx(np.mod(341.0, T6), abs=0.05)
    assert r["dqs_i_minus_dqs_clk_ps"] == pytest.approx(190.0 - T6, abs=0.05)
    assert r["cki_minus_dqs_i_ps"] == pytest.approx(21.0, abs=0.05)
    assert r["ckib_minus_cki_ps"] == pytest.approx(UI - 0.5, abs=0.05)
    assert r["cki_duty_err_ps"] == pytest.approx(1.0, abs=0.05)


def test_strobe_window_holds_three_edges_at_any_phase():
    # the deck stops at S_STOP: every node, whatever its delay, has three rising edges after
    # S_FROM; a ckib edge just before S_FROM (as at ss with doubled wires) leaves three more
    assert C.S_STOP - C.S_FROM >= 3.5 * T6
    t = np.arange(0, C.S_STOP, 0.25)
    douts = square(t, T6, C.S_T0, T6 / 2)
    for lag in np.arange(0.0, T6, 7.3):
        d = {"t": t, "v(douts)": douts}
        for n in ("dqs_clk", "dqs_i", "dqs_q", "cki", "ckib", "ckq"):
            d[f"v({n})"] = square(t, T6, C.S_FROM - 0.5 - T6 + lag, T6 / 2)
        C.analyse_strobe(d, VDD)                            # raises if a node has fewer than 3
    end = t <= C.S_FROM + 3 * T6 - 1.0      # a window of three periods ending before the fourth edge
    short = {"t": t[end], "v(douts)": douts[end]}
    for n in ("dqs_clk", "dqs_i", "dqs_q", "cki", "ckib", "ckq"):
        short[f"v({n})"] = square(short["t"], T6, C.S_FROM - 0.5 - T6, T6 / 2)
    with pytest.raises(C.CharError):                        # the old 500 ps window: two edges
        C.analyse_strobe(short, VDD)


# ---- files and headers

def test_read_table_good_missing_and_garbled():
    d = C.read_table(os.path.join(CASES, "char_table_ok.txt"), ["v(a)", "v(b)"])
    assert d["scale"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert d["v(b)"] == pytest.approx([0.7, 0.6, 0.5])
    with pytest.raises(C.CharError):
        C.read_table(os.path.join(CASES, "char_table_ok.txt"), ["v(c)"])
    with pytest.raises(Exception):
        C.read_table(os.path.join(CASES, "char_table_garbled.txt"), ["v(a)"])
    with pytest.raises(C.CharError):
        C.read_table(os.path.join(CASES, "char_no_such_file.txt"), ["v(a)"])


def test_header_facts_and_variant():
    text = "* tt\n.include x.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param sigvt1=0.03\n"
    f = C.header_facts(text)
    assert (f["vdd"], f["temp"], f["sigvt1"], f["rscale"]) == (0.7, 25.0, 0.03, 1.0)
    low = C.header_variant(text, vdd=0.665, temp=100)
    f2 = C.header_facts(low)
    assert (f2["vdd"], f2["temp"]) == (0.665, 100.0)
    with pytest.raises(C.CharError):
        C.header_facts(text.replace(".param vdd=0.7\n", ""))
    with pytest.raises(C.CharError):
        C.header_variant(text.replace(".param vdd=0.7\n", ""), vdd=0.6)


def test_missing_part_fails_before_any_simulation(tmp_path, monkeypatch):
    monkeypatch.setitem(C.PARTS, "pcpd", ("nokit_pcpd", "characterise"))
    assert "catrak.nokit_pcpd.characterise" in C.missing_parts()
    with pytest.raises(C.CharError, match="nokit_pcpd"):
        C.characterise(str(tmp_path), str(tmp_path / "h.spice"), str(tmp_path / "n.spice"), "tt")
    assert not (tmp_path / "fit.json").exists()


def test_kickback_read_at_the_sampling_instants_not_the_regeneration():
    t = np.arange(0, T6, 0.5)
    edges = np.array([40.0, 40.0 + UI])
    v = -200.0 + np.zeros_like(t)
    for e in edges:
        # a regeneration swing 12 ps after each edge, of zero area (+40 then -40 mV)
        v += 40.0 * (np.exp(-((t - e - 10.0) / 2.0) ** 2) - np.exp(-((t - e - 16.0) / 2.0) ** 2))
    v += np.where(np.abs(t - edges[0]) <= 3.0, 1.5, 0.0)     # 1.5 mV at the first decision
    v += np.where(np.abs(t - edges[1]) <= 3.0, -2.5, 0.0)    # -2.5 mV at the second
    mean = v.mean()
    k = C.kick_at_sampling(t, v, edges, 3.0)
    assert k == pytest.approx(abs(-200.0 - 2.5 - mean), abs=0.05)
    assert np.ptp(v) > 60.0
    # the larger of the two instants is picked, whatever their order
    assert C.kick_at_sampling(t, v, edges[::-1], 3.0) == pytest.approx(k)
    assert C.kick_at_sampling(t, v, edges[:1], 3.0) == pytest.approx(abs(-198.5 - mean), abs=0.05)
    with pytest.raises(C.CharError):
        C.kick_at_sampling(t, v, np.array([T6 + 50.0]), 3.0)


def test_a_failing_part_is_named(monkeypatch):
    import types
    bad = types.ModuleType("catrak.nokit_bad")

    def boom(*a, **k):
        raise RuntimeError("no null found")
    bad.characterise = boom
    monkeypatch.setitem(__import__("sys").modules, "catrak.nokit_bad", bad)
    monkeypatch.setitem(C.PARTS, "pcpd", ("nokit_bad", "characterise"))
    with pytest.raises(C.CharError, match="catrak.nokit_bad.characterise failed.*no null found"):
        C._call("pcpd", "dir", "h", "n", "tt", jobs=1)


def test_cost_by_part_sums_each_first_folder(tmp_path):
    import json as _json
    recs = {"front_v0": [{"deck": "front.cir", "analysis_s": 30.0, "iterations": 100,
                          "tran_iterations": 90, "tran_points": 50}],
            os.path.join("pcpd", "main"): [
                {"deck": "pilot.cir", "analysis_s": 1.5, "iterations": 10, "tran_iterations": 10,
                 "tran_points": 5, "dev_iterations": 500},
                {"deck": "main.cir", "analysis_s": 20.0, "iterations": 200,
                 "tran_iterations": 200, "tran_points": 70, "dev_iterations": 12000}],
            os.path.join("pcpd", "mc"): [{"deck": "mc.cir", "analysis_s": 8.0, "iterations": 30,
                                          "tran_iterations": 30, "tran_points": 9,
                                          "dev_iterations": 27000}]}
    for d, rows in recs.items():
        os.makedirs(tmp_path / d)
        (tmp_path / d / "spice_runs.jsonl").write_text(
            "".join(_json.dumps(r) + "\n" for r in rows))
    c = C.cost_by_part(str(tmp_path))
    assert sorted(c) == ["front_v0", "pcpd"]
    assert c["pcpd"] == {"runs": 3, "cpu_s": None, "analysis_s": 29.5, "iterations": 240,
                         "tran_iterations": 240, "tran_points": 84, "dev_iterations": 39500}
    assert c["front_v0"]["tran_points"] == 50
    assert c["front_v0"]["dev_iterations"] is None      # a record without its devices


def test_deck_keys_leave_out_the_supply_strobe_deck_only_when_asked():
    full = C.deck_keys(C.ALL)
    assert full == ["front_v0", "strobe_v0", "strobe_v1", "front_v1", "tx_v0",
                    "tx_v1", "amp", "bits16", "dskw_table"]
    # the sixteen bits on one strobe: the sixteen-bit deck and the deskew's table deck
    assert C.deck_keys(["bits16"]) == ["bits16", "dskw_table"]
    # the strobe's crosstalk between its shields: the quiet strobe deck alone, once with timing
    assert C.deck_keys(["xstrobe"]) == ["strobe_v0"]
    assert C.deck_keys(["timing", "xstrobe"]).count("strobe_v0") == 1
    assert C.deck_keys(["timing", "xstrobe"]) == C.deck_keys(["timing"])
    red = C.deck_keys(C.ALL, supply_strobe=False)
    assert red == [k for k in full if k != "strobe_v1"]
    assert C.deck_keys(["tx"]) == ["tx_v0"] and C.deck_keys(["dline", "pcpd"]) == []
    assert C.deck_keys(["tx"], ser=True) == ["tx_v0", "ser_v0"]
    both = C.deck_keys(C.ALL, eye=True, temp_alt=True)
    assert both[:3] == ["strobe_t1", "front_t1", "tx_t1"] and "eye_v0" in both


# ---- the strobe between its shields (the quiet strobe deck)

def test_edge_slopes_known_ramp_both_senses():
    t = np.arange(0.0, 100.0, 0.5)
    up = 5.0 * (t - 40.0)                       # 5 mV/ps through 0 at 40 ps
    assert C.edge_slopes(t, up, [40.0]) == pytest.approx([5.0])
    assert C.edge_slopes(t, -2 * up, [40.0]) == pytest.approx([10.0])    # a factor 2, a falling edge
    with pytest.raises(C.CharError):
        C.edge_slopes(t[::10], up[::10], [40.0])                       # 5 ps apart: too few samples


def _shield_deck(slope=5.0, slope_fall=None, shield_mv=(6.0, 4.0)):
    """A synthetic quiet strobe deck: the pad a 6 GHz strobe about vref with linear edges of
    `slope` mV/ps (rising; falling `slope_fall`), sout twice the pad 2 ps later, the two shields at
    their RX pads sines of the given peak to peak (mV) at 6 GHz."""
    t = np.arange(0.0, 1900.0, 0.5)
    r0 = np.arange(37.0, 1900.0, T6)
    f0 = r0 + T6 / 2
    sf = slope if slope_fall is None else slope_fall

    def clock(shift, lo, hi, s_r, s_f):
        v = np.full(t.size, lo)
        for r, f in zip(r0 + shift, f0 + shift):
            up = np.clip(lo + s_r * (t - r) + (hi - lo) / 2, lo, hi)
            dn = np.clip(hi - s_f * (t - f) - (hi - lo) / 2, lo, hi)
            v = np.where((t >= r - (hi - lo) / (2 * s_r)) & (t < f - (hi - lo) / (2 * s_f)), up, v)
            v = np.where(t >= f - (hi - lo) / (2 * s_f), dn, v)
        return v
    vref = 0.1155
    pad = clock(0.0, -100.0, 100.0, slope, sf)
    sout = clock(2.0, -200.0, 200.0, 2 * slope, 2 * sf)
    d = {"t": t, "v(pads_rx)": vref + pad / 1e3, "v(vref)": np.full(t.size, vref),
         "v(soutp)": 0.35 + sout / 2e3, "v(soutn)": 0.35 - sout / 2e3}
    for node, pp in zip(C.SHIELD_NODES, shield_mv):
        d[node] = pp / 2e3 * np.sin(2 * np.pi * t / T6)
    return d


def test_strobe_shields_known_answers():
    r = C.analyse_strobe_shields(_shield_deck(), 0.7)
    assert r["neighbours"] == "shields" and r["driven_neighbours"] == 0
    assert r["pad_slope_rise_mv_per_ps"] == pytest.approx(5.0, rel=0.01)
    assert r["pad_slope_fall_mv_per_ps"] == pytest.approx(5.0, rel=0.01)
    assert r["sout_slope_rise_mv_per_ps"] == pytest.approx(10.0, rel=0.01)
    assert r["shield_pp_mv"] == pytest.approx(6.0, rel=0.01)      # the larger of the two shields
    # unequal slopes: each sense its own; the larger shield in both orders
    r = C.analyse_strobe_shields(_shield_deck(slope=4.0, slope_fall=8.0, shield_mv=(3.0, 9.0)), 0.7)
    assert r["pad_slope_rise_mv_per_ps"] == pytest.approx(4.0, rel=0.01)
    assert r["pad_slope_fall_mv_per_ps"] == pytest.approx(8.0, rel=0.01)
    assert r["sout_slope_fall_mv_per_ps"] == pytest.approx(16.0, rel=0.01)
    assert r["shield_pp_mv"] == pytest.approx(9.0, rel=0.01)


def test_strobe_shields_fail_on_missing_or_garbled_input():
    for node in ("v(pads_rx)", "v(soutn)", C.SHIELD_NODES[1]):
        d = _shield_deck()
        del d[node]
        with pytest.raises(C.CharError):
            C.analyse_strobe_shields(d, 0.7)
    d = _shield_deck()
    d[C.SHIELD_NODES[0]] = d[C.SHIELD_NODES[0]].copy()
    d[C.SHIELD_NODES[0]][3000] = np.nan
    with pytest.raises(C.CharError):
        C.analyse_strobe_shields(d, 0.7)
    d = _shield_deck()
    d["v(soutp)"] = d["v(soutp)"][:-5]                     # a vector of another length
    with pytest.raises(C.CharError):
        C.analyse_strobe_shields(d, 0.7)
    d = _shield_deck()
    d["v(pads_rx)"] = np.full(d["t"].size, 0.3)            # a pad that never crosses vref
    with pytest.raises(C.CharError):
        C.analyse_strobe_shields(d, 0.7)


def ser_wave(bits, delays, t_high=89.0, jitter=None, vdd=0.7):
    """A clk6g and a dout for `bits` (bit n launched by clk6g rising for even n, falling for
    odd n): the dout edge into bit n at its clock edge + delays[(n % 2, polarity)] (+ jitter[n]),
    5 ps linear edges on a 0.25 ps grid."""
    T6 = C.T6_PS
    t = np.arange(0.0, 100.0 + (len(bits) // 2 + 3) * T6, 0.25)
    ck_r = 100.0 + T6 * np.arange(len(bits) // 2 + 3)
    clk = np.zeros_like(t)
    for r in ck_r:
        clk = np.where((t >= r) & (t < r + t_high), vdd, clk)
    v = np.zeros_like(t)
    lvl, times = 0, []
    for n, b in enumerate(bits):
        if b == lvl:
            continue
        base = ck_r[n // 2] + (0.0 if n % 2 == 0 else t_high)
        x = base + delays[(n % 2, 0 if b else 1)] + (0.0 if jitter is None else jitter[n])
        times.append((x, b))
        lvl = b
    for x, b in times:
        ramp = np.clip((t - x) / 5.0 + 0.5, 0, 1)
        v = np.where(t >= x - 2.5, (ramp if b else 1 - ramp) * vdd, v)
    return t, clk, v, ck_r


def test_ser_edges_by_kind_and_polarity_known_answer():
    bits = list(C.prbs7(200, 0x7F))
    delays = {(0, 0): 58.5, (0, 1): 59.5, (1, 0): 60.3, (1, 1): 59.2}
    t, clk, v, ck_r = ser_wave(bits, delays)
    r = C.ser_edges(t, v, ck_r, 0.7, 58.56, 89.0, 59.18, 300.0, t[-1] - 100)
    assert r["rise_on_rise_ps"] == pytest.approx(58.5, abs=0.05)
    assert r["fall_on_rise_ps"] == pytest.approx(59.5, abs=0.05)
    assert r["rise_on_fall_ps"] == pytest.approx(60.3, abs=0.05)
    assert r["fall_on_fall_ps"] == pytest.approx(59.2, abs=0.05)
    assert r["spread_ps"] < 0.05
    # 0.6 ps of history on some kind-1 rising edges: the group's middle moves by half of it and
    # its peak to peak is the spread
    jit = [0.6 if (n % 2 and n % 3 == 0) else 0.0 for n in range(len(bits))]
    t, clk, v, ck_r = ser_wave(bits, delays, jitter=jit)
    r = C.ser_edges(t, v, ck_r, 0.7, 58.56, 89.0, 59.18, 300.0, t[-1] - 100)
    assert r["rise_on_fall_ps"] == pytest.approx(60.6, abs=0.05)
    assert r["spread_ps"] == pytest.approx(0.6, abs=0.05)


def test_ser_edges_delay_past_a_ui_and_missing_groups_fail():
    # delays near a UI (ss with doubled wires): the kind comes from the 1010 delays, not from
    # the latest clock edge
    bits = list(C.prbs7(200, 0x7F))
    delays = {(0, 0): 82.3, (0, 1): 83.0, (1, 0): 83.7, (1, 1): 82.8}
    t, clk, v, ck_r = ser_wave(bits, delays)
    r = C.ser_edges(t, v, ck_r, 0.7, 81.3, 89.0, 82.6, 300.0, t[-1] - 100)
    assert r["rise_on_fall_ps"] == pytest.approx(83.7, abs=0.05)
    assert r["fall_on_rise_ps"] == pytest.approx(83.0, abs=0.05)
    # 1010: rising edges only on clk6g rising: the other groups are missing, which fails
    t, clk, v, ck_r = ser_wave([1, 0] * 100, delays)
    with pytest.raises(C.CharError, match="dout edges of"):
        C.ser_edges(t, v, ck_r, 0.7, 81.3, 89.0, 82.6, 300.0, t[-1] - 100)
    with pytest.raises(C.CharError):
        C.ser_edges(t, v[:-5], ck_r, 0.7, 81.3, 89.0, 82.6, 300.0, t[-1] - 100)


def test_analyse_ser_checks_the_bits():
    words = C.ser_words()
    bits = [b for w in words for b in w]
    delays = {(0, 0): 58.5, (0, 1): 59.5, (1, 0): 60.3, (1, 1): 59.2}
    # the stream starts at the first clock edge (the deck's latency is the alignment's to find);
    # the read window ends early enough that the words cover it
    t, clk, v, ck_r = ser_wave(bits, delays)
    tx0 = {"clk_to_dout_ps": 58.56, "clk_high_ps": 89.0, "clk_to_dout_fall_ps": 59.18}
    tx0["dq_grid_ps"] = 0.5 * (58.56 + 89.0 + 59.18 - C.UI_PS)
    job = {"vdd": 0.7, "words": words, "tstop": float(t[-1]) - 600.0}
    r = C.analyse_ser({"t": t, "v(clk6g)": clk, "v(dout)": v}, job, tx0)
    assert r["rise_on_fall_ps"] == pytest.approx(60.3, abs=0.05) and r["bits_checked"] > 100
    bad = dict(job, words=[[1 - b for b in w] for w in words])
    with pytest.raises(C.CharError, match="dout"):
        C.analyse_ser({"t": t, "v(clk6g)": clk, "v(dout)": v}, bad, tx0)


# ---- the strobe deck's clock-pin loads (clock_load_cell)

TOY = """* a toy cell: a clock inverter, a stage it drives, a latch behind it
.subckt toy d ck q VDD VSS
Na_p ckb ck VDD VDD pmos_lvt nfin=4 l=21n
Na_n ckb ck VSS VSS nmos_lvt nfin=2 l=21n
Nb_p x ckb VDD VDD pmos_lvt nfin=1 l=21n
Nb_n x ckb VSS VSS nmos_lvt
+ nfin=1 l=21n
Nl_p q x VDD VDD pmos_lvt nfin=1 l=21n
Nl_n q d VSS VSS nmos_lvt nfin=1 l=21n
Cw_ckb ckb VSS {0.15f*cscale}
Cw_x x VSS {0.15f*cscale}
Cw_q q VSS {0.15f*cscale}
.ends toy
"""


def test_clock_load_cell_keeps_the_named_stages_and_their_wires():
    out = C.clock_load_cell(TOY, "toy", ["Na_p", "Na_n", "Nb_p", "Nb_n"], ["ck", "ckb"])
    lines = [ln for ln in out.splitlines() if ln and not ln.startswith("*")]
    assert lines[0].split() == [".subckt", "toy_ckload", "d", "ck", "q", "VDD", "VSS"]
    assert lines[-1] == ".ends toy_ckload"
    names = [ln.split()[0] for ln in lines[1:-1]]
    assert names == ["Na_p", "Na_n", "Nb_p", "Nb_n", "Cw_ckb", "Cw_x"]   # no latch, no Cw_q
    assert "nfin=1 l=21n" in lines[4]                                   # continuation joined


def test_clock_load_cell_refuses_a_cut_through_an_interior_node():
    # x is interior, but the latch device on it is left out: the cut would drop its load
    with pytest.raises(C.CharError, match="interior"):
        C.clock_load_cell(TOY, "toy", ["Na_p", "Na_n", "Nb_p", "Nb_n"], ["ck", "ckb", "x"])
    with pytest.raises(C.CharError, match="not in the cell"):
        C.clock_load_cell(TOY, "toy", ["Na_p", "Na_n", "Nz"], ["ck"])
    with pytest.raises(C.CharError, match="not in the cell"):
        C.clock_load_cell(TOY, "toy", ["Na_p", "Na_n"], ["ck", "nowhere"])
    with pytest.raises(C.CharError):
        C.clock_load_cell(TOY, "other", ["Na_p"], ["ck"])
    inst = TOY.replace("Cw_q q VSS", "Xi ckb q inv\nCw_q q VSS")
    with pytest.raises(C.CharError, match="Xi on an interior"):
        C.clock_load_cell(inst, "toy", ["Na_p", "Na_n", "Nb_p", "Nb_n"], ["ck", "ckb"])


def test_clock_load_cells_of_the_project_cells(tmp_path):
    from catrak import spice
    text = "".join(open(os.path.join(spice.ROOT, "cells", f"{c}.sp")).read()
                   for c in ("rx_sa", "rx_pcpd"))
    for name, n_dev in (("rx_sa", 13), ("rx_pcpd", 12)):
        keep, interior = C.CKLOAD[name]
        out = C.clock_load_cell(text, name, keep, interior)
        lines = [ln for ln in out.splitlines() if ln and not ln.startswith("*")]
        assert sum(1 for ln in lines if ln[0] in "Nn") == n_dev
        full = C._subckt(text, name).splitlines()[0].split()[2:]
        assert lines[0].split()[2:] == full                    # the same pins, in order


def test_ser_1010_cell_keeps_stage_3_and_holds_the_word(tmp_path):
    from catrak import spice
    out = C.ser_1010_cell(os.path.join(spice.ROOT, "cells", "tx_ser8.sp"),
                          str(tmp_path / "s.spice"))
    text = open(out).read()
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert lines[0].split()[:2] == [".subckt", "tx_ser8_1010"]
    names = {ln.split()[0] for ln in lines[1:-1]}
    assert {"Xdiv2", "Xs3lb", "Xs3lx", "Xs3la", "Xs3m", "Noj_p", "Noj_n"} <= names
    assert not names & {"Xdiv4", "Xs2me", "Xs1m0", "Ncf_p", "Nch_n"}
    # the word 1010: stage 2's even output at VDD, odd at VSS
    assert "Vpe pe VDD 0" in lines and "Vpo po VSS 0" in lines
    assert sum(1 for n in names if n.startswith("N")) == 14


def test_dline_code_cell_merges_each_nodes_units_that_are_on_and_those_that_are_off():
    from catrak import spice
    text = open(os.path.join(spice.ROOT, "cells", "rx_dline.sp")).read()
    sub = C._subckt(text, "rx_dline")
    full = sum(1 for ln in sub.splitlines() if ln[:1] == "N")
    caps = sum(1 for ln in sub.splitlines() if ln.startswith(("Cuu", "Cw_u")))
    # 95 units on 32 nodes; code 69 = bits 6, 2 and 0: every node has a unit on (bit 6) and one
    # off (bit 5), so 64 units stay; at codes 0 and 127 one a node (3 devices each)
    for code, units in ((69, 64), (127, 32), (0, 32)):
        out = C.dline_code_cell(text, code)
        lines = [ln for ln in out.splitlines() if ln and not ln.startswith("*")]
        assert lines[0].split()[:2] == [".subckt", f"rx_dline_c{code}"]
        assert lines[-1] == f".ends rx_dline_c{code}"
        assert sum(1 for ln in lines if ln[0] == "N") == full - 3 * (95 - units)
        # every capacitor stays; the shadow inverters stay, every one
        assert sum(1 for ln in lines if ln.startswith(("Cuu", "Cw_u"))) == caps
        assert sum(1 for ln in lines if ln.startswith("Nsh")) == 64
    out = C.dline_code_cell(text, 69)
    # d1: bit 6 on (2 fins); bits 5 and 4 off (1 + 1 fins), on bit 5's lines
    assert "Nsu1_6 d1 en6 u1_6 VSS nmos_slvt nfin=2 l=21n" in out
    assert "Nsu1_5 d1 en5 u1_5 VSS nmos_slvt nfin=2 l=21n" in out
    assert "Ntu1_5 d1 eb5 u1_5 VDD pmos_slvt nfin=2 l=21n" in out
    assert "Npu1_5 s1 eb5 u1_5 VSS nmos_slvt nfin=2 l=21n" in out
    assert "Nsu1_4" not in out and "Cuu1_4 u1_5 VSS {0.14f*cscale}" in out
    assert "Cw_u1_4 u1_5 VSS" in out
    # d17: bits 6 and 0 on (2 + 1 fins); bit 5 off
    assert "Nsu17_6 d17 en6 u17_6 VSS nmos_slvt nfin=3 l=21n" in out
    assert "Npu17_0" not in out and "Cuu17_0 u17_6 VSS" in out
    assert "Nsu17_5 d17 en5 u17_5 VSS nmos_slvt nfin=1 l=21n" in out
    with pytest.raises(C.CharError):
        C.dline_code_cell(text, 128)


def test_dline_code_cell_takes_a_units_bit_from_its_lines():
    from catrak import spice
    text = open(os.path.join(spice.ROOT, "cells", "rx_dline.sp")).read()
    # unit u2_3 wired to bit 2's lines: at code 4 it is d2's one unit that is on (bits 6 and 5,
    # 2 + 1 fins, off); at code 8 it is off with them (4 fins), where the cell has it on
    crossed = (text.replace("Nsu2_3 d2 en3", "Nsu2_3 d2 en2").replace("Ntu2_3 d2 eb3", "Ntu2_3 d2 eb2")
               .replace("Npu2_3 s2 eb3", "Npu2_3 s2 eb2"))
    assert crossed != text
    out = C.dline_code_cell(crossed, 4)
    assert "Nsu2_3 d2 en2 u2_3 VSS nmos_slvt nfin=1" in out
    assert "Nsu2_6 d2 en6 u2_6 VSS nmos_slvt nfin=3" in out
    out = C.dline_code_cell(crossed, 8)
    assert "Nsu2_3" not in out and "Nsu2_6 d2 en6 u2_6 VSS nmos_slvt nfin=4" in out
    out = C.dline_code_cell(text, 8)
    assert "Nsu2_3 d2 en3 u2_3 VSS nmos_slvt nfin=1" in out


@pytest.mark.parametrize("old, new", [
    ("Npu1_5 s1 eb5 u1_5", "Npu1_5 s2 eb5 u1_5"),       # precharged from another node's shadow
    ("Nsu1_5 d1 en5 u1_5", "Nsu1_5 d1 en5 u9_5"),       # the gate not at its unit's node
    ("Nsu1_5 d1 en5", "Nsu1_5 d1 eb5"),                 # the NMOS on eb
    ("Ntu1_5 d1 eb5", "Ntu1_5 d1 eb4"),                 # two bits' lines
    ("Npu1_5 s1 eb5 u1_5 VSS nmos_slvt nfin=1 l=21n\n", ""),   # no precharge device
    ("Cuu1_5 u1_5 VSS", "Cuu1_5 u2_5 VSS"),             # a capacitor on another unit's node
    ("Nsu1_4 d1 en4 u1_4 VSS nmos_slvt nfin=1 l=21n",   # units of one group that differ
     "Nsu1_4 d1 en4 u1_4 VSS nmos_slvt nfin=1 l=24n"),
])
def test_dline_code_cell_fails_on_a_unit_that_does_not_match(old, new):
    from catrak import spice
    text = open(os.path.join(spice.ROOT, "cells", "rx_dline.sp")).read()
    assert old in text
    with pytest.raises(C.CharError):
        C.dline_code_cell(text.replace(old, new), 69)


def test_strobe_path_deck_swaps_the_delay_line_and_the_dummies(tmp_path, monkeypatch):
    out = open(C.strobe_path_deck(str(tmp_path / "p.sp"), 69)).read()
    xdl = [ln for ln in out.splitlines() if ln.startswith("Xdl")]
    xds = [ln for ln in out.splitlines() if ln.startswith(("Xdse", "Xdso"))]
    assert len(xdl) == 1 and xdl[0].split()[-1] == "rx_dline_c69"
    assert len(xds) == 2 and all(ln.split()[-1] == "rx_sa" for ln in xds)
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "rx_dqs_path.sp").write_text(out.replace("Xdso", "Xdsx"))   # one dummy missing
    monkeypatch.setattr(C, "BENCH", str(bench))
    with pytest.raises(C.CharError, match="dummy"):
        C.strobe_path_deck(str(tmp_path / "q.sp"), 69)


def test_tx_deck_starts_from_the_divider_and_rails_states(tmp_path):
    from catrak import spice
    j = C.tx_job(str(tmp_path), "tx_v0", "header.spice",
                 os.path.join(spice.ROOT, "cells", "tx_ser8.sp"), VDD)
    text = open(j["deck"]).read()
    assert "fallback" not in j and j["start"] == "uic"
    tran = [ln for ln in text.splitlines() if ln.startswith("tran ")]
    assert len(tran) == 1 and tran[0].endswith(" uic")
    ic = [ln for ln in text.splitlines() if ln.startswith(".ic ")]
    assert len(ic) == 1 and "v(xsers.div2_q)=0" in ic[0] and "div4" not in ic[0]
    assert "v(vtx)=0.7" in ic[0] and "v(vref)=0.1155" in ic[0]
    assert any(ln.endswith("ser1010.spice") for ln in text.splitlines() if ln.startswith(".include"))


# ---- the delay line's part: catrak.dline.table, its figures into fit.json

def test_dline_part_is_the_table_from_fewer_codes(tmp_path, monkeypatch):
    from catrak import dline
    assert C.PARTS["dline"] == ("dline", "table") and C.missing_parts(["dline"]) == []
    seen = {}

    def fake_table(run_dir, header_path, netlist_path, corner, **kw):
        seen.update(kw, corner=corner)
        d = [140.0 + 1.5 * c for c in range(128)]
        d[90] += 0.7                                      # one step of 2.2 ps, the next 0.8
        return {"delay_ps": d, "q_minus_i_ps": 42.0, "step_max_ps": 2.2}
    monkeypatch.setattr(dline, "table", fake_table)
    h = tmp_path / "h.spice"
    h.write_text("* tt\n.include x.pm\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n"
                 ".param sigvt1=0.03\n")
    (tmp_path / "n.spice").write_text("* no cells: the part is a stand-in\n")
    fit = C.characterise(str(tmp_path / "run"), str(h), str(tmp_path / "n.spice"), "tt", jobs=1,
                         parts=["dline"], out_name="fit_partial.json")
    assert seen == {"jobs": 1, "corner": "tt"}
    assert fit["dline"]["delay_ps"][90] == pytest.approx(275.7)
    assert fit["dline"]["step_max_ps"] == pytest.approx(2.2)
    assert fit["dline"]["q_minus_i_ps"] == pytest.approx(42.0)

    def short_table(*a, **kw):
        return {"delay_ps": [1.0] * 127, "q_minus_i_ps": 42.0, "step_max_ps": 2.2}
    monkeypatch.setattr(dline, "table", short_table)
    with pytest.raises(C.CharError, match="dline.delay_ps"):
        C.characterise(str(tmp_path / "run2"), str(h), str(tmp_path / "n.spice"), "tt", jobs=1,
                       parts=["dline"], out_name="fit_partial.json")
