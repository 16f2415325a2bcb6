"""Tests of the dline_live bench (catrak/dline_live.py): the schedule, the delay estimate and each
event's hold (known answers for synthetic pilots, a hold a period short failing the reference
check), the deck's text, and the measurements on synthetic waveforms with known answers (moves,
references, runts, missing and extra edges, the edge kinds), missing or garbled inputs; one short
ngspice run of a tiny schedule at ff."""
import os

import numpy as np
import pytest

from catrak import dline, dline_live as L, spice

VDD = 0.7
T = L.T6
PIN = {"rise": 12e-12, "fall": 13e-12}            # driver delay to the clk pin (synthetic)
BASE = {"cki_rise": 300e-12, "cki_fall": 310e-12, "ckib_rise": 305e-12, "ckib_fall": 296e-12}
STEP = 2.0e-12                                    # delay a code (synthetic)
PAIRS2 = (10, 20)                                 # a small schedule: one deck of two pairs,
S4 = 4                                            # four steps each (the synthetic cases' schedule)


def pilot_synth(code=L.PILOT_CODE):
    return {"delay_s": {k: BASE[k] + STEP * code for k in BASE}, "pin_s": dict(PIN)}


def est_synth(margin=L.MARGIN):
    """The plan's estimate from synthetic pilots at the schedule's lowest and highest codes."""
    return L.estimate({c: pilot_synth(c) for c in L.PILOT_CODES}, margin)


def small_plan(pairs=PAIRS2):
    (evs, s_end, tstop), = L.plan(est_synth(), pairs, ((0, len(pairs)),), S4)
    return [e["hold"] for e in evs], evs, s_end, tstop


def code_at(evs, tt):
    """The code in force at time tt (the code sources' mid-point switches it)."""
    c = evs[0]["frm"]
    for e in evs:
        if tt >= e["t"]:
            c = e["to"]
    return c


def ramp_wave(t, rises, falls, ramp=10e-12, start_high=False):
    """A waveform from rising and falling mid-point times (linear ramps); rises and falls must
    alternate."""
    v = np.full_like(t, VDD if start_high else 0.0)
    for r in rises:
        v += VDD * np.clip((t - (r - ramp / 2)) / ramp, 0, 1)
    for f in falls:
        v -= VDD * np.clip((t - (f - ramp / 2)) / ramp, 0, 1)
    return v


def clk_times(tstop):
    """The clock source's mid-points (rising, falling) up to tstop, as catrak.dline.clock_pwl."""
    r, f = [dline.T_FIRST], [dline.T_REG - T / 2]
    k = 0
    while dline.T_REG + k * T < tstop:
        r.append(dline.T_REG + k * T)
        f.append(dline.T_REG + k * T + T / 2)
        k += 1
    return np.array(r), np.array(f)


def synth(evs, tstop, base=BASE, adjust=None, drop=(), add_pulse=None, runt=None):
    """Waveforms of a line whose delay of each kind is base + STEP * (the code in force when the
    clk edge reaches the pin). adjust(kind, j, c, code) -> extra delay (s) of that edge (j: the
    clk edge's index among its direction's edges); drop: (kind, j) output edges left out (give
    both kinds of one signal's pulse); add_pulse / runt: (signal, t0, width, level) a pulse on
    cki or ckib from its low level (full swing: level 1; a runt: 0.6)."""
    t = np.arange(0.0, tstop, 1e-12)
    rs, fs = clk_times(tstop)
    cr, cf_ = rs + PIN["rise"], fs + PIN["fall"]
    data = {"time": t, "v(ck_0)": ramp_wave(t, cr[cr < tstop], cf_[cf_ < tstop], 20e-12)}
    outs = {}
    for name, sig, out_rise, rise in L.KINDS:
        c = cr if rise else cf_
        o = []
        for j, cc in enumerate(c):
            if (name, j) in drop:
                continue
            code = code_at(evs, cc)
            d = base[name] + STEP * code
            if adjust is not None:
                d += adjust(name, j, cc, code)
            if cc + d < tstop:
                o.append(cc + d)
        outs[name] = o
    data["v(cki_0)"] = ramp_wave(t, outs["cki_rise"], outs["cki_fall"])
    data["v(ckib_0)"] = ramp_wave(t, outs["ckib_rise"], outs["ckib_fall"], start_high=True)
    for p in [x for x in (add_pulse, runt) if x is not None]:
        sig, t0, width, level = p
        bump = VDD * level * (np.clip((t - t0) / 10e-12, 0, 1) -
                              np.clip((t - t0 - width) / 10e-12, 0, 1))
        data[sig] = data[sig] + bump
    return data, cr, cf_


def in_flight(evs, k, kind, cr, cf_, base=BASE, after=0):
    """The index of the after-th clk edge of kind's direction launched before event k's code
    change whose output comes after the event's window start (an edge in the line at the step)."""
    rise = dict((n, r) for n, _, _, r in L.KINDS)[kind]
    c = cr if rise else cf_
    e = evs[k]
    code = e["frm"]
    js = [j for j, cc in enumerate(c) if cc < e["t"] and cc + base[kind] + STEP * code >= e["s"]]
    return js[after]


def step_of(r, evs, k):
    """measure()'s step dict of event k."""
    (s,) = [s for s in r["steps"] if s["t_ps"] == evs[k]["t"] * 1e12]
    return s


def run_measure(data, evs, s_end):
    r = L.measure(data, evs, s_end, VDD, pilot_synth())
    return r, L.figures([r])


# ---- schedule

def _phase_units(ev):
    units = [round(e["phase"] / T * 32) % 32 for e in ev]
    # T/8 from event to event, T/32 more at a pair's first step
    for k in range(1, len(ev)):
        adv = 5 if ev[k]["measured"] and ev[k]["step"] == 0 else 4
        assert (units[k] - units[k - 1]) % 32 == adv
    return units


def test_schedule_counts_and_phases():
    ev = L.events()
    steps = [e for e in ev if e["measured"]]
    assert L.STEPS_PER_PAIR == 2 and len(steps) == 18
    assert len([e for e in ev if not e["measured"]]) == len(L.PAIRS) - 1
    # each pair: a->a+1, a+1->a; the jump leaves from a
    for p, a in enumerate(L.PAIRS):
        mine = [(e["frm"], e["to"]) for e in steps if e["pair"] == p]
        assert mine == [(a, a + 1), (a + 1, a)]
    for e in ev:
        if not e["measured"]:
            assert e["frm"] == L.PAIRS[e["pair"]] and e["to"] == L.PAIRS[e["pair"] + 1]
    _phase_units(ev)
    assert len({round(e["phase"] / T * 32) % 32 for e in steps}) == 18


def test_schedule_four_steps_a_pair():
    """By hand with four steps a pair: a->a+1, a+1->a, a->a+1, a+1->a, 36 steps on 29 phases."""
    ev = L.events(steps_per_pair=4)
    steps = [e for e in ev if e["measured"]]
    assert len(steps) == 36
    for p, a in enumerate(L.PAIRS):
        mine = [(e["frm"], e["to"]) for e in steps if e["pair"] == p]
        assert mine == [(a, a + 1), (a + 1, a), (a, a + 1), (a + 1, a)]
    _phase_units(ev)
    assert len({round(e["phase"] / T * 32) % 32 for e in steps}) == 29


def test_schedule_odd_steps_jump_from_the_upper_code():
    ev = L.events(pairs=(7, 15), steps_per_pair=3)
    assert [(e["frm"], e["to"], e["measured"]) for e in ev] == [
        (7, 8, True), (8, 7, True), (7, 8, True), (8, 15, False),
        (15, 16, True), (16, 15, True), (15, 16, True)]


def test_phase_sweep_puts_each_way_on_every_phase():
    pairs, decks = L.phase_sweep(63)
    assert pairs == (63,) * 32 and decks == ((0, 8), (8, 16), (16, 24), (24, 32))
    ev = L.events(pairs)
    up = [round(e["phase"] / T * 32) % 32 for e in ev if e["measured"] and e["to"] == 64]
    down = [round(e["phase"] / T * 32) % 32 for e in ev if e["measured"] and e["to"] == 63]
    assert sorted(up) == list(range(32)) and sorted(down) == list(range(32))
    assert all(e["frm"] == e["to"] == 63 for e in ev if not e["measured"])    # jumps hold 63
    # every deck's events are its pairs' own, none lost between decks
    n = sum(len([e for e in L.deck_events(ev, lo, hi) if e["measured"]]) for lo, hi in decks)
    assert n == 64
    with pytest.raises(L.MeasureError):
        L.phase_sweep(127)
    with pytest.raises(L.MeasureError):
        L.phase_sweep(-1)


def test_bench_of_own_pairs_needs_decks(tmp_path):
    with pytest.raises(L.MeasureError, match="decks"):
        L.bench(str(tmp_path), "h.sp", "n.sp", "tt", VDD, pairs=(63,) * 32)


def test_phase_sweep_refused_under_signoff(tmp_path, monkeypatch):
    for k, v in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice")):
        (tmp_path / v).write_text("* empty\n")
        monkeypatch.setenv(k, str(tmp_path / v))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(L.spice, "behind_flow", lambda: None)
    with pytest.raises(L.spice.SpiceError, match="by hand"):
        L.main(["--phase-sweep", "63"])


def test_measure_takes_the_pilot_code_given():
    """The same synthetic line measured with the pilot at another code, named as such: the same
    figures (the jump's slope is the line's either way)."""
    holds, evs, s_end, tstop = small_plan()
    data, _, _ = synth(evs, tstop)
    a = L.figures([L.measure(data, evs, s_end, VDD, pilot_synth())])
    b = L.figures([L.measure(data, evs, s_end, VDD, pilot_synth(50), pilot_code=50)])
    assert a["move_max_ps"] == pytest.approx(b["move_max_ps"], abs=1e-6)
    assert a["steps"] == b["steps"] and a["edge_faults"] == b["edge_faults"] == 0


def test_schedule_needs_a_step():
    with pytest.raises(L.MeasureError):
        L.events(steps_per_pair=0)


def test_estimate_is_the_pilots_line_plus_the_margin():
    est = est_synth()
    lo, hi = L.PILOT_CODES
    for k in L.KIND_NAMES:
        for code in (lo, 20, 47, hi):
            assert L.delay_at(est, k, code) == pytest.approx(BASE[k] + STEP * code + L.MARGIN,
                                                             abs=1e-18)
    # two pilots 10 ps apart over 10 codes: 1 ps a code, 3 ps of margin
    p = {c: {"delay_s": {k: d for k in L.KIND_NAMES}, "pin_s": {"rise": r, "fall": 9e-12}}
         for c, d, r in ((10, 100e-12, 8e-12), (20, 110e-12, 7e-12))}
    est = L.estimate(p, 3e-12)
    assert L.delay_at(est, "ckib_fall", 13) == pytest.approx(106e-12, abs=1e-18)
    assert est["pin_s"] == {"rise": (7e-12, 8e-12), "fall": (9e-12, 9e-12)}  # the driver's range
    with pytest.raises(L.MeasureError):
        L.delay_at(est, "cki_rise", 21)
    with pytest.raises(L.MeasureError):
        L.estimate({10: p[10]})


def flat_est(d_lo, d_hi, codes=(5, 41), margin=0.0, settle=L.SETTLE):
    """An estimate with every kind's delay d_lo at codes[0], d_hi at codes[1], 10 ps to the pin."""
    p = {c: {"delay_s": {k: d for k in L.KIND_NAMES}, "pin_s": {"rise": 10e-12, "fall": 10e-12}}
         for c, d in zip(codes, (d_lo, d_hi))}
    return L.estimate(p, margin, settle)


def test_the_plans_settle_allowance_follows_the_low_pilot():
    p = {c: {"delay_s": {"cki_rise": d, "cki_fall": d + 4e-12, "ckib_rise": d, "ckib_fall": d},
             "pin_s": {"rise": 10e-12, "fall": 10e-12}} for c, d in ((7, 296e-12), (96, 500e-12))}
    # SETTLE_PER_DELAY times the low pilot's longest delay (300 ps)
    assert L.estimate(p)["settle_s"] == pytest.approx(L.SETTLE_PER_DELAY * 300e-12, abs=1e-18)
    # never less than SETTLE
    p[7]["delay_s"] = {k: 100e-12 for k in L.KIND_NAMES}
    assert L.estimate(p)["settle_s"] == L.SETTLE
    assert L.estimate(p, settle=90e-12)["settle_s"] == 90e-12


def test_a_clean_edge_is_launched_settle_after_at_the_earlier_driver_delay():
    # the driver's delay ranges over 10..14 ps: a rising clk edge that reaches the pin 2 ps after
    # the window's start + the allowance (SETTLE) at 14 ps, 2 ps before it at 10 ps, is not taken. The next rising
    # edge is, a period later, and its outputs come T/2 after the falling edge's, the last ones
    # with the driver at 14 ps alone
    d = {k: 200e-12 for k in L.KIND_NAMES}
    p = {5: {"delay_s": d, "pin_s": {"rise": 10e-12, "fall": 10e-12}},
         41: {"delay_s": d, "pin_s": {"rise": 14e-12, "fall": 14e-12}}}
    rng = L.estimate(p, 0.0, L.SETTLE)
    one = L.estimate({5: p[41], 41: p[41]}, 0.0, L.SETTLE)
    e = {"frm": 10, "to": 11, "s": L.clk_src(2) + 30 * T + 12e-12 - L.SETTLE}
    end = e["s"] + 4 * T
    assert L.window_short(e, end, rng)[0] - L.window_short(e, end, one)[0] == \
        pytest.approx(T / 2, abs=1e-16)


def test_plan_known_holds():
    # one pair 10 <-> 11 at 222 ps (code 11), 10 ps to the pin, no margin, SETTLE. The first event
    # comes after clk edge 4's outputs (falling: 540 + 2.5 T + 10 + 222 = 1188.7 ps) GAP and
    # half a code edge before it: at 540 + 4 T = 1206.7 ps (sources from 1201.7). Its clean
    # edges start 60 ps later: rising clk at the pin 1383.3 ps, out with GAP at 1615.3 ps,
    # falling 1300.0 -> 1532.0; the window ends 1201.7 + n T + T/8: n = 3 (1722.5 ps). The
    # other three windows are as long.
    (evs, _, _), = L.plan(flat_est(220e-12, 222e-12, (10, 11)), (10,), ((0, 1),), S4)
    assert [e["hold"] for e in evs] == [3, 3, 3, 3]
    assert evs[0]["t"] == pytest.approx(dline.T_REG + 4 * T, abs=1e-16)
    # two pairs at 150 ps + 4 ps a code: 5/6 near 172 ps and 40/41 near 312 ps (the jump's window
    # at code 40); each event its own fewest hold (worked out from explicit clock edges)
    est = flat_est(170e-12, 314e-12)
    for margin in (0.0, 5e-12):
        est["margin_s"] = margin
        (evs, _, _), = L.plan(est, (5, 40), ((0, 2),), S4)
        assert [e["hold"] for e in evs] == [3, 2, 3, 3, 3, 3, 4, 4, 3]
    # the same with the allowance derived from the low pilot (0.4 x 170 ps = 68 ps), and with
    # 120 ps
    (evs, _, _), = L.plan(flat_est(170e-12, 314e-12, settle=None), (5, 40), ((0, 2),), S4)
    assert [e["hold"] for e in evs] == [3, 2, 3, 3, 3, 3, 4, 4, 3]
    (evs, _, _), = L.plan(flat_est(170e-12, 314e-12, settle=120e-12), (5, 40), ((0, 2),), S4)
    assert [e["hold"] for e in evs] == [3, 3, 3, 3, 4, 4, 4, 4, 4]


def test_plan_holds_are_whole_periods_plus_the_advance():
    holds, evs, s_end, tstop = small_plan()
    for a, b in zip(evs[:-1], evs[1:]):
        adv = (5 if b["step"] == 0 else 4) * T / 32
        assert b["t"] - a["t"] == pytest.approx(a["hold"] * T + adv, abs=1e-16)
    assert s_end == pytest.approx(evs[-1]["t"] + evs[-1]["hold"] * T + T / 8 - L.CODE_EDGE / 2,
                                  abs=1e-16)
    assert L.plan_ok(evs, s_end, est_synth())
    assert tstop == pytest.approx(s_end + L.END_TAIL)
    # the phases do not follow the holds
    assert [e["phase"] for e in evs] == [e["phase"] for e in L.events(PAIRS2, S4)]


def test_each_hold_is_the_fewest():
    est = est_synth()
    holds, evs, s_end, tstop = small_plan()
    ends = [e["s"] for e in evs[1:]] + [s_end]
    for e, end in zip(evs, ends):
        assert L.window_short(e, end, est)[0] <= 0
        assert L.window_short(e, end - T, est)[0] > 0
    # the longer code sets a window's hold: the low pair's windows are no longer than the high's
    (evs, _, _), = L.plan(est, (7, 95), ((0, 2),), S4)
    assert max(e["hold"] for e in evs[:4]) <= min(e["hold"] for e in evs[5:])
    assert sum(e["hold"] for e in evs[:4]) < sum(e["hold"] for e in evs[5:])


def test_plan_refuses_a_too_short_hold():
    _, evs, s_end, _ = small_plan()
    s_end2, _ = L.place(evs, 1, evs[0]["t"])
    assert not L.plan_ok(evs, s_end2, est_synth())


def test_a_too_short_hold_fails_the_reference_check():
    # one hold a period shorter than the plan's: the window's last edge of some kind before the
    # next event was launched before the code settled, so the next event has no settled reference
    est = est_synth()
    holds, evs, s_end, tstop = small_plan()
    ends = [e["s"] for e in evs[1:]] + [s_end]
    # a window whose edge launched SETTLE after its start (the check's) misses the shorter
    # hold's end by more than GAP and the margin, so that the line's own edge misses too
    at_check = dict(est, settle_s=L.SETTLE)
    k = next(k for k, (e, end) in enumerate(zip(evs[:-1], ends))
             if L.window_short(e, end - T, at_check)[0] > L.GAP + L.MARGIN + 5e-12)
    short = list(holds)
    short[k] -= 1
    bad = [dict(e) for e in evs]
    s_end2, tstop2 = L.place(bad, short, L.first_event_min(est, bad[0]["frm"]))
    assert bad[0]["t"] == evs[0]["t"]
    data, _, _ = synth(bad, tstop2)
    with pytest.raises(L.MeasureError, match="not settled|no reference"):
        L.measure(data, bad, s_end2, VDD, pilot_synth())
    # the same line with the plan's holds measures
    data, _, _ = synth(evs, tstop)
    L.measure(data, evs, s_end, VDD, pilot_synth())


def test_deck_split_keeps_no_jump_between_decks():
    ev = L.events()
    a, b = (L.deck_events(ev, lo, hi) for lo, hi in L.DECKS)
    assert len([e for e in a + b if e["measured"]]) == len(L.PAIRS) * L.STEPS_PER_PAIR
    assert a[0]["frm"] == L.PAIRS[0] and b[0]["frm"] == L.PAIRS[L.DECKS[1][0]]
    assert [e for e in a if not e["measured"]][-1]["to"] == L.PAIRS[L.DECKS[0][1] - 1]


# ---- the deck's text

def test_step_deck_text():
    holds, evs, s_end, tstop = small_plan()
    text = L.step_deck(evs, tstop, "/h.spice", "/c.spice")
    assert "tran 1p" in text and " 0 1p" in text and "rusage all" in text
    assert "option noopiter gminsteps=0" in text and "set num_threads=1" in text
    assert "Xds_0 ti3_0 tq3_0 cki_0 ckib_0 ckq_0 vdd_src 0 dqs_dist" in text
    assert "rx_dskw" not in text
    assert text.count("{0.42f*cscale}") == 30 and "Ct3i_0" not in text
    assert "Rs_0 ck_src ckr_0 50" in text
    for b in range(7):
        assert f"Rc{b}_0 c{b}_0 cs{b} 1k" in text
    # every bit that changes at an event switches at that event's mid-point +- 5 ps
    for e in evs:
        if (e["frm"] ^ e["to"]) & 1:
            assert f"{(e['t'] - 5e-12) * 1e12:.3f}p" in text
            assert f"{(e['t'] + 5e-12) * 1e12:.3f}p" in text
    assert f"tran 1p {tstop * 1e12:.1f}p" in text


# ---- measurements: moves

def test_clean_steps_move_by_the_code_step():
    holds, evs, s_end, tstop = small_plan()
    data, _, _ = synth(evs, tstop)
    r, f = run_measure(data, evs, s_end)
    assert f["steps"] == 8
    assert f["move_max_ps"] == pytest.approx(STEP * 1e12, abs=0.01)
    assert f["static_step_max_ps"] == pytest.approx(STEP * 1e12, abs=0.01)
    assert f["edge_faults"] == 0
    for s in r["steps"]:
        for k in L.KIND_NAMES:
            sign = 1 if s["to"] > s["frm"] else -1
            assert s["static_step_ps"][k] == pytest.approx(sign * STEP * 1e12, abs=0.01)
    # a step moves one cki period by the code step
    assert f["cki_period_min_ps"] == pytest.approx((T - STEP) * 1e12, abs=0.01)
    assert f["cki_period_max_ps"] == pytest.approx((T + STEP) * 1e12, abs=0.01)


def test_clean_steps_on_the_benchs_own_schedule():
    """The bench's schedule (two steps a pair, the jump from a) on the same synthetic line."""
    (evs, s_end, tstop), = L.plan(est_synth(), PAIRS2, ((0, len(PAIRS2)),))
    assert [(e["frm"], e["to"]) for e in evs] == [(10, 11), (11, 10), (10, 20), (20, 21), (21, 20)]
    data, _, _ = synth(evs, tstop)
    r, f = run_measure(data, evs, s_end)
    assert f["steps"] == 4 and f["edge_faults"] == 0
    assert f["move_max_ps"] == pytest.approx(STEP * 1e12, abs=0.01)
    assert sorted(s["static_step_ps"]["cki_rise"] for s in r["steps"]) == pytest.approx(
        [-STEP * 1e12] * 2 + [STEP * 1e12] * 2, abs=0.01)


def test_a_disturbed_edge_gives_its_move_with_its_sign():
    holds, evs, s_end, tstop = small_plan()
    k = 5                                 # pair 20<->21's first step
    data, cr, cf_ = synth(evs, tstop)
    j = in_flight(evs, k, "cki_rise", cr, cf_)
    data, _, _ = synth(evs, tstop, adjust=lambda n, jj, c, code: 9e-12 if (n, jj) == ("cki_rise", j)
                       else 0.0)
    r, f = run_measure(data, evs, s_end)
    assert f["move_max_ps"] == pytest.approx(9.0, abs=0.01)
    assert f["move_max_signed_ps"] == pytest.approx(9.0, abs=0.01)
    assert (f["move_max_from"], f["move_max_to"]) == (evs[k]["frm"], evs[k]["to"])
    assert f["move_max_kind"] == "cki_rise"
    assert f["edge_faults"] == 0


@pytest.mark.parametrize("first,second", [(8, -12), (-12, 8), (12, -8), (-8, 12)])
def test_worst_move_either_order(first, second):
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    j1 = in_flight(evs, 1, "ckib_fall", cr, cf_)
    j2 = in_flight(evs, 6, "cki_fall", cr, cf_)
    adj = {("ckib_fall", j1): first * 1e-12, ("cki_fall", j2): second * 1e-12}
    data, _, _ = synth(evs, tstop, adjust=lambda n, j, c, code: adj.get((n, j), 0.0))
    r, f = run_measure(data, evs, s_end)
    want = first if abs(first) > abs(second) else second
    assert f["move_max_signed_ps"] == pytest.approx(want, abs=0.01)
    assert f["move_max_ps"] == pytest.approx(12, abs=0.01)
    kind, k = ("ckib_fall", 1) if want == first else ("cki_fall", 6)
    assert f["move_max_kind"] == kind
    assert (f["move_max_from"], f["move_max_to"]) == (evs[k]["frm"], evs[k]["to"])


def test_two_edges_in_one_step_worst_either_way():
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    j1 = in_flight(evs, 2, "cki_rise", cr, cf_, after=0)
    j2 = in_flight(evs, 2, "cki_rise", cr, cf_, after=1)
    for a, b in ((6, -10), (-10, 6)):
        adj = {j1: a * 1e-12, j2: b * 1e-12}
        data, _, _ = synth(evs, tstop, adjust=lambda n, j, c, code: adj.get(j, 0.0)
                           if n == "cki_rise" else 0.0)
        r, f = run_measure(data, evs, s_end)
        assert f["move_max_signed_ps"] == pytest.approx(-10, abs=0.01)
        assert step_of(r, evs, 2)["move_ps"]["cki_rise"] == pytest.approx(-10, abs=0.01)


def test_rising_and_falling_not_swapped():
    holds, evs, s_end, tstop = small_plan()
    data, _, _ = synth(evs, tstop)
    r, f = run_measure(data, evs, s_end)
    s = r["steps"][0]
    for k in L.KIND_NAMES:
        assert s["ref_ps"][k] == pytest.approx((BASE[k] + STEP * s["frm"]) * 1e12, abs=0.01)


def test_a_move_beyond_a_quarter_period_is_paired_to_its_own_clk_edge():
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    j = in_flight(evs, 3, "ckib_rise", cr, cf_)
    data, _, _ = synth(evs, tstop, adjust=lambda n, jj, c, code: 60e-12 if (n, jj) ==
                       ("ckib_rise", j) else 0.0)
    r, f = run_measure(data, evs, s_end)
    assert f["move_max_signed_ps"] == pytest.approx(60, abs=0.01)
    assert f["edge_faults"] == 0


# ---- measurements: runts, missing and extra edges

def low_time(evs, k, cr, cf_, sig="v(cki_0)"):
    """A time in the middle of a low phase of sig within event k's window, past the line's edges
    in flight, and the clk index of the falling edge before it."""
    e = evs[k]
    if sig == "v(cki_0)":
        j = in_flight(evs, k, "cki_fall", cr, cf_, after=1)
        return cf_[j] + BASE["cki_fall"] + STEP * e["frm"] + 25e-12
    j = in_flight(evs, k, "ckib_fall", cr, cf_, after=1)
    return cr[j] + BASE["ckib_fall"] + STEP * e["frm"] + 25e-12


def test_a_runt_counts_one_runt():
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    t0 = low_time(evs, 2, cr, cf_)
    data, _, _ = synth(evs, tstop, runt=("v(cki_0)", t0, 20e-12, 0.6))
    r, f = run_measure(data, evs, s_end)
    assert f["runts"] == 1 and step_of(r, evs, 2)["runts"] == 1
    assert f["missing_edges"] == 0 and f["extra_edges"] == 0
    assert f["edge_faults"] == 1


def test_a_removed_pulse_counts_one_missing_edge_of_each_kind():
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    j = in_flight(evs, 5, "cki_rise", cr, cf_, after=1)
    # cki's pulse of clk edge j: its rising edge and the falling edge half a period later
    data, _, _ = synth(evs, tstop, drop={("cki_rise", j), ("cki_fall", j)})
    r, f = run_measure(data, evs, s_end)
    s = step_of(r, evs, 5)
    assert s["missing"]["cki_rise"] == 1 and s["missing"]["cki_fall"] == 1
    assert s["missing"]["ckib_rise"] == 0 and s["missing"]["ckib_fall"] == 0
    assert f["missing_edges"] == 2 and f["extra_edges"] == 0 and f["runts"] == 0
    assert f["cki_period_max_ps"] == pytest.approx(2 * T * 1e12, abs=STEP * 1e12 + 0.01)


def test_a_removed_edge_is_missing_not_a_crash_in_ckib():
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    j = in_flight(evs, 6, "ckib_fall", cr, cf_)
    data, _, _ = synth(evs, tstop, drop={("ckib_fall", j), ("ckib_rise", j)})
    r, f = run_measure(data, evs, s_end)
    assert step_of(r, evs, 6)["missing"]["ckib_fall"] == 1
    assert step_of(r, evs, 6)["missing"]["ckib_rise"] == 1
    assert f["edge_faults"] == 2


def test_an_extra_full_pulse_counts_one_extra_edge_of_each_kind():
    holds, evs, s_end, tstop = small_plan()
    _, cr, cf_ = synth(evs, tstop)
    t0 = low_time(evs, 7, cr, cf_)
    data, _, _ = synth(evs, tstop, add_pulse=("v(cki_0)", t0, 30e-12, 1.0))
    r, f = run_measure(data, evs, s_end)
    s = step_of(r, evs, 7)
    assert s["extra"]["cki_rise"] == 1 and s["extra"]["cki_fall"] == 1
    assert f["extra_edges"] == 2 and f["missing_edges"] == 0 and f["runts"] == 0
    # the real edges keep their moves: the step's own
    assert f["move_max_ps"] == pytest.approx(STEP * 1e12, abs=0.01)


def test_runts_on_known_waveforms():
    t = np.arange(0, 400e-12, 1e-12)
    v = ramp_wave(t, [50e-12], [150e-12])
    assert L.runts(t, v, VDD).size == 0
    def pulse(t0, t1):
        return np.clip((t - t0) / 10e-12, 0, 1) - np.clip((t - t1) / 10e-12, 0, 1)
    # a high runt from low (to 0.6 vdd): one runt, its first vdd/2 crossing 8.3 ps into its ramp
    assert L.runts(t, v + 0.6 * VDD * pulse(250e-12, 270e-12), VDD) == \
        pytest.approx([250e-12 + 10e-12 / 1.2], abs=1e-13)
    # a low runt from high (to 0.4 vdd)
    assert L.runts(t, VDD - 0.6 * VDD * pulse(100e-12, 120e-12), VDD).size == 1
    with pytest.raises(L.MeasureError):
        L.runts(t, v[:-1], VDD)


# ---- references

def test_a_reference_that_is_not_settled_fails():
    holds, evs, s_end, tstop = small_plan()
    # the edges launched after step 1 (back at the pair's a) 0.3 ps late: the reference before
    # step 2 disagrees with the one before step 0 (both at code a)
    t1, t2 = evs[1]["t"], evs[2]["t"]
    data, _, _ = synth(evs, tstop, adjust=lambda n, j, c, code: 0.3e-12 if t1 <= c < t2 else 0.0)
    with pytest.raises(L.MeasureError, match="not settled"):
        L.measure(data, evs, s_end, VDD, pilot_synth())


def test_a_reference_launched_before_the_code_settled_fails():
    holds, evs, s_end, tstop = small_plan()
    data, _, _ = synth(evs, tstop)
    bad = [dict(e) for e in evs]
    # event 3 read as if its code sources started 100 ps before event 4's: the reference
    # before event 4 was launched before then
    bad[3]["s"] = bad[4]["s"] - 100e-12
    bad[3]["t"] = bad[3]["s"] + L.CODE_EDGE / 2
    with pytest.raises(L.MeasureError, match="not settled|no reference"):
        L.measure(data, bad, s_end, VDD, pilot_synth())


def test_a_short_start_up_fails():
    holds, evs, s_end, tstop = small_plan()
    data, _, _ = synth(evs, tstop)
    bad = [dict(e) for e in evs]
    bad[0]["s"] = dline.T_REG + 0.2 * T
    with pytest.raises(L.MeasureError):
        L.measure(data, bad, s_end, VDD, pilot_synth())


# ---- the pilot

def pilot_data(late=0.0):
    tstop = L.pilot_tstop()
    evs = [{"frm": L.PILOT_CODE, "to": L.PILOT_CODE, "t": 1.0, "s": 1.0}]
    data, _, _ = synth(evs, tstop, base={k: v - STEP * L.PILOT_CODE for k, v in
                                         pilot_synth()["delay_s"].items()},
                       adjust=lambda n, j, c, code: late if j == L.PILOT_EDGES - 1 else 0.0)
    return data


def test_pilot_figures_known():
    p = L.pilot_figures(pilot_data(), VDD)
    for k, v in pilot_synth()["delay_s"].items():
        assert p["delay_s"][k] == pytest.approx(v, abs=1e-14)
    assert p["pin_s"]["rise"] == pytest.approx(PIN["rise"], abs=1e-14)
    assert p["pin_s"]["fall"] == pytest.approx(PIN["fall"], abs=1e-14)


def test_pilot_not_settled_fails():
    with pytest.raises(L.MeasureError, match="not settled"):
        L.pilot_figures(pilot_data(late=0.5e-12), VDD)


# ---- inputs

def test_missing_or_garbled_data_files_fail(tmp_path):
    with pytest.raises(L.MeasureError):
        L.read_data(str(tmp_path / "none.txt"))
    p = tmp_path / "live.txt"
    p.write_text("time v(ck_0) v(cki_0) v(ckib_0)\n0 0 0 0.7\n1e-12 0 0 0.7\n2e-12 0 x 0.7\n")
    with pytest.raises(L.MeasureError):
        L.read_data(str(p))
    p.write_text("time v(ck_0) v(cki_0)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(L.MeasureError, match="missing"):
        L.read_data(str(p))
    p.write_text("time v(ck_0) v(cki_0) v(ckib_0)\n0 0 0 0.7\n1e-12 0 0\n")
    with pytest.raises(L.MeasureError):
        L.read_data(str(p))


def test_garbled_clock_fails():
    holds, evs, s_end, tstop = small_plan()
    data, _, _ = synth(evs, tstop)
    t = data["time"]
    data["v(ck_0)"] = np.where((t > 3e-9) & (t < 3.3e-9), 0.0, data["v(ck_0)"])
    with pytest.raises(L.MeasureError, match="clk pin"):
        L.measure(data, evs, s_end, VDD, pilot_synth())


def test_nothing_measured_fails():
    with pytest.raises(L.MeasureError):
        L.figures([])
    with pytest.raises(L.MeasureError):
        L.figures([{"steps": [], "cki_periods_ps": [], "ref_spread_ps": 0.0}])


def test_pilot_deck_text():
    text = L.pilot_deck("/h.spice", "/c.spice")
    code = L.PILOT_CODE
    line = [ln for ln in text.splitlines() if ln.startswith("Xdl_0 ")][0]
    assert line.split()[2:9] == [f"c{b}_0" for b in range(7)]
    for b in range(7):
        assert f"Rc{b}_0 c{b}_0 {'hi' if (code >> b) & 1 else '0'} 1k" in text
    assert f"tran 1p {L.pilot_tstop() * 1e12:.1f}p 0 1p" in text
    assert "wrdata pilot.txt v(ck_0) v(cki_0) v(ckib_0)" in text
    low = L.PILOT_CODES[0]
    text = L.pilot_deck("/h.spice", "/c.spice", low)
    assert f"tran 1p {L.pilot_tstop(low) * 1e12:.1f}p 0 1p" in text
    assert L.pilot_tstop(low) == pytest.approx(L.pilot_tstop() - L.PILOT_TAIL + L.PILOT_TAIL_LOW)


# ---- one short ngspice run: a one-pair deck at ff (about 6 M device-iterations, 25 to 45 CPU s)

# the ff pilots' delays at codes 7 and 96 (clk pin to cki / ckib, about 170 and 267 ps) and the
# driver's (8.8 and 9.7 ps), a little longer: the plan's holds
PILOT_FF = {"delay_s": {k: 270e-12 for k in L.KIND_NAMES}, "pin_s": {"rise": 9e-12, "fall": 10e-12}}
PILOT_FF_LO = {"delay_s": {k: 175e-12 for k in L.KIND_NAMES}, "pin_s": dict(PILOT_FF["pin_s"])}


@pytest.mark.ngspice
def test_tiny_schedule_runs_in_ngspice(tmp_path):
    spice.limit_jobs(1)
    run_dir, hp, npath, vdd = spice.bench_inputs("ff", str(tmp_path / "ff"), cells=(
        "rx_dline", "rx_dqs_spine", "dqs_dist"))
    (evs, s_end, tstop), = L.plan(L.estimate({7: PILOT_FF_LO, 96: PILOT_FF}), (95,), ((0, 1),))
    dd = os.path.join(run_dir, "live0")
    r = L.measure(L.read_data(L._run(dd, "live", L.step_deck(evs, tstop, hp, npath), False, 300)),
                  evs, s_end, vdd, PILOT_FF)
    f = L.figures([r])
    assert f["steps"] == 2
    assert np.isfinite(f["move_max_ps"]) and f["move_max_ps"] >= f["static_step_max_ps"] > 0
    for s in r["steps"]:
        for k in L.KIND_NAMES:
            assert 200 < s["ref_ps"][k] < 300
    cost = dict(spice.cost_figures(run_dir))
    assert cost["ngspice_runs"] == 1 and 0 < cost["ngspice_dev_iterations_m"] < 8
