"""The sixteen bits' reset release bench's measurements (catrak.rstfan) on synthetic waveforms whose
margins are known; no ngspice."""
import os

import numpy as np
import pytest

from catrak import rstfan, spice

VDD = 0.7
T6 = rstfan.T6
DT = 0.25e-12
TSTOP = 1.6e-9
T = np.arange(0.0, TSTOP, DT)
EDGE = 10e-12


def wave(rises, falls, start_high):
    """A piecewise-linear 0/vdd wave with 10 ps edges centred on the given times."""
    ev = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    pts_t, pts_v = [0.0], [VDD if start_high else 0.0]
    level = start_high
    for x, to in ev:
        if bool(to) == bool(level):
            continue
        pts_t += [x - EDGE / 2, x + EDGE / 2]
        pts_v += [VDD if level else 0.0, VDD if to else 0.0]
        level = to
    pts_t.append(TSTOP)
    pts_v.append(pts_v[-1])
    return np.interp(T, pts_t, pts_v)


def clock(first_fall, period=T6, high_after_fall=None):
    """A clock starting high, falling at first_fall + n period, rising high_after_fall later."""
    hf = period / 2 if high_after_fall is None else high_after_fall
    falls = [first_fall + n * period for n in range(12)]
    rises = [f + hf for f in falls]
    return wave([r for r in rises if r < TSTOP], [f for f in falls if f < TSTOP], True)


T0 = 100e-12       # first ckib falling edge of bit 0


def synthetic(skew=None, release=None, c3_delay=40e-12, clk_delay=120e-12, rq_at=None,
              odd_first=None):
    """Waveforms of the sixteen bits as the deck writes them. Bit k's ckib falls at T0 + skew[k] +
    n T6; its dividers' ckn rise 3 ps after the clock that drives them falls (odd: ckib, even: cki =
    not ckib); rst falls at release[k]; each divider's c3 falls c3_delay after its first ckn edge
    after the release (odd_first[k] = 2: after its second one), clkout rises clk_delay after it."""
    skew = skew or [0.0] * 16
    w = {"time": T, "dqs_i": clock(T0 - 30e-12), "arst": wave([], [200e-12], True),
         "xfan.ckr": clock(T0), "xfan.rqa": wave([], [480e-12], True)}
    odd_first = odd_first or [1] * 16
    for k in range(16):
        f0 = T0 + skew[k]
        ckb = clock(f0)
        falls = np.array([f0 + n * T6 for n in range(12)])
        rises = falls + T6 / 2
        w[f"ckb{k}"] = ckb
        w[f"ck{k}"] = VDD - ckb
        xo = falls + 3e-12
        xe = rises + 3e-12
        w[f"xo{k}.ckn"] = wave(list(xo[xo < TSTOP]), list(xo[xo < TSTOP] + T6 / 2), False)
        w[f"xe{k}.ckn"] = wave(list(xe[xe < TSTOP]), list(xe[xe < TSTOP] + T6 / 2), False)
        tr = release[k] if release else f0 + 4 * T6 + 20e-12
        w[f"rst{k}"] = wave([], [tr], True)
        tq = rq_at[k] if rq_at else f0 + 2 * T6 + 30e-12
        w[f"rq{k}"] = wave([], [tq], True)
        for name, edges, first in (("xe", xe, 1), ("xo", xo, odd_first[k])):
            after = edges[edges > tr]
            tc = after[first - 1] + c3_delay
            w[f"{name}{k}.c3"] = wave([], [tc], True)
            w[f"clk{name[1]}{k}"] = wave([tc + clk_delay], [], False)
    return w


def test_known_margins_at_every_divider_and_request():
    res = rstfan.analyse_waves(synthetic(), VDD)
    for b in res["bits"]:
        # release at ckib fall + 20 ps: odd ckn rose 3 ps after it -> removal 17 ps, and the even
        # divider's ckn rises T6/2 + 3 ps after the ckib fall -> recovery T6/2 - 17 ps
        assert b["odd"]["removal_ps"] == pytest.approx(17.0, abs=0.3)
        assert b["even"]["recovery_ps"] == pytest.approx(T6 / 2 * 1e12 - 17.0, abs=0.3)
        assert b["odd"]["recovery_ps"] == pytest.approx(T6 * 1e12 - 17.0, abs=0.3)
        assert b["rq"]["hold_ps"] == pytest.approx(30.0, abs=0.3)
        assert b["rq"]["setup_ps"] == pytest.approx(T6 * 1e12 - 30.0, abs=0.3)
        assert b["even"]["first_toggle"] == 1 and b["odd"]["first_toggle"] == 1
    assert res["removal_min_ps"] == pytest.approx(17.0, abs=0.3)
    assert res["release_edges"] == [5]
    assert res["clko_after_clke_min_ps"] == pytest.approx(T6 / 2 * 1e12, abs=0.5)
    assert rstfan.verdict(res) == []
    assert any(ln.startswith("removal_min_ps = 17.") for ln in rstfan.figure_lines(res))


@pytest.mark.parametrize("order", [(3, 12), (12, 3)])
def test_worst_is_the_smallest_in_either_order(order):
    """Two bits with less removal than the rest (9 and 4 ps): the worst is the 4 ps one, whichever
    bit holds it."""
    a, b = order
    rel = [T0 + 4 * T6 + 20e-12] * 16
    rel[a] = T0 + 4 * T6 + 12e-12
    rel[b] = T0 + 4 * T6 + 7e-12
    res = rstfan.analyse_waves(synthetic(release=rel), VDD)
    assert res["removal_min_ps"] == pytest.approx(4.0, abs=0.3)
    assert res["removal_min_at"] == (b, "odd")
    # and the even dividers' recovery grows by as much
    assert res["bits"][b]["even"]["recovery_ps"] == pytest.approx(T6 / 2 * 1e12 - 4.0, abs=0.3)


def test_request_uses_falling_ckib_edges_not_rising():
    """ckib's high time 60 ps (not half a period): taken on rising edges the hold would differ."""
    ckb = clock(T0, high_after_fall=60e-12)
    rq = wave([], [T0 + T6 + 90e-12], True)
    m = rstfan.request_margins(T, rq, ckb, VDD)
    assert m["hold_ps"] == pytest.approx(90.0, abs=0.3)
    assert m["setup_ps"] == pytest.approx(T6 * 1e12 - 90.0, abs=0.3)
    assert m["edge"] == 2


def test_a_rising_request_or_one_left_high_fails():
    ckb = clock(T0)
    with pytest.raises(rstfan.RstfanError):
        rstfan.request_margins(T, wave([400e-12], [], False), ckb, VDD)
    with pytest.raises(rstfan.RstfanError):
        rstfan.request_margins(T, wave([400e-12], [300e-12], True), ckb, VDD)


def test_a_bit_released_one_strobe_edge_late_is_caught():
    rel = [T0 + 4 * T6 + 20e-12] * 16
    rel[9] += T6
    res = rstfan.analyse_waves(synthetic(release=rel), VDD)
    bad = rstfan.verdict(res)
    assert any("different strobe edges" in x for x in bad)
    assert any("clke spread" in x or "spread over" in x for x in bad)


def test_a_missed_first_edge_is_caught():
    first = [1] * 16
    first[5] = 2
    res = rstfan.analyse_waves(synthetic(odd_first=first), VDD)
    assert res["bits"][5]["odd"]["first_toggle"] == 2
    bad = rstfan.verdict(res)
    assert any("bit 5 odd divider first moved on edge 2" in x for x in bad)


def test_release_before_the_odd_edge_shows_as_negative_removal_side():
    """rst falling 10 ps before the odd divider's ckn edge: that edge counts as its first after the
    release (recovery 10 ps there), and its removal is from the edge a period earlier."""
    rel = [T0 + 4 * T6 - 7e-12] * 16
    res = rstfan.analyse_waves(synthetic(release=rel), VDD)
    b = res["bits"][0]
    assert b["odd"]["recovery_ps"] == pytest.approx(10.0, abs=0.3)
    assert b["odd"]["removal_ps"] == pytest.approx(T6 * 1e12 - 10.0, abs=0.3)
    assert res["recovery_min_ps"] == pytest.approx(10.0, abs=0.3)


def test_missing_or_garbled_waveforms_fail():
    w = synthetic()
    del w["rq7"]
    with pytest.raises(rstfan.RstfanError):
        rstfan.analyse_waves(w, VDD)
    w = synthetic()
    w["rst3"] = w["rst3"].copy()
    w["rst3"][100] = np.nan
    with pytest.raises(rstfan.RstfanError):
        rstfan.analyse_waves(w, VDD)
    w = synthetic()
    w["ckb2"] = w["ckb2"][:-5]
    with pytest.raises(rstfan.RstfanError):
        rstfan.analyse_waves(w, VDD)


def test_data_file_missing_a_vector_or_garbled_fails(tmp_path):
    p = tmp_path / "rstfan.txt"
    p.write_text("time v(rst0)\n0 0.7\n1e-12 0.7\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(str(p), [f"v({n})" for n in rstfan.saves()])
    p.write_text("time v(rst0)\n0 0.7\n1e-12 x\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(str(p), ["v(rst0)"])


def test_deck_writes_every_net_the_analysis_reads_and_takes_the_start_state():
    text = open(rstfan.DECK).read()
    wr = [ln for ln in text.splitlines() if ln.startswith("wrdata")]
    assert len(wr) == 1
    assert wr[0].split()[2:] == [f"v({n})" for n in rstfan.saves()]
    assert ".include ic.spice" in text and ".include header.spice" in text
    ic = rstfan.ic_text(VDD)
    for k in range(16):
        assert f"v(rq{k})=0.7" in ic and f"v(rst{k})=0.7" in ic
    assert "v(xfan.rqa)=0.7" in ic
    # the strobe's distribution: rx_dqs_spine at xsp, dqs_q tied low, its inverted nets start high
    assert "Xsp dqs_i dz " in text and "rx_dqs_spine" in text
    assert "Xfan di7 arst rq0 " in text         # rx_rstfan on bit 7's tap, not on the root
    for n in rstfan.SPINE_INVERTED:
        assert f"v({n})=0.7" in ic
    assert "v(xsp.ti0)" not in ic


def test_spine_inverted_nets_are_the_cells_root_and_branch_nets():
    """Every net the start state sets high is a net of cells/rx_dqs_spine.sp driven by a root
    inverter or reached from one through wire only (no driver between), sixteen of them."""
    import os
    import re
    text = open(os.path.join(os.path.dirname(rstfan.DECK), "..", "cells", "rx_dqs_spine.sp")).read()
    body = text[text.index(".subckt rx_dqs_spine"):]
    roots = set(re.findall(r"^N\w+_p (\w+) dqs_[iq] ", body, flags=re.M))
    assert len(roots) == 4
    wired = set(roots)
    for _ in range(3):
        for a, b in re.findall(r"^R\w+ (\w+) (\w+) ", body, flags=re.M):
            if a in wired:
                wired.add(b)
    # the drivers' inputs end the wire from the root: no tap is in it
    assert not any(re.fullmatch(r"t[iq]\d+", n) for n in wired)
    assert sorted("xsp." + n for n in wired) == sorted(rstfan.SPINE_INVERTED)


def test_start_state_deck_with_the_tree_feeds_the_bit_from_the_far_tap():
    from catrak import framing
    plain, _ = framing.deck("h", "n", "k", (0, 0), VDD)
    tree, saves = framing.deck("h", "n", "k", (0, 0), VDD, tree=True)
    assert "Xrs arst ckib_rs" in plain and "rx_rstfan" not in plain
    assert "Xrs rq0 ckib_rs" in tree and "Xfan ck_in arst rq0 " in tree
    # the other fifteen taps each carry a 1-fin inverter's gate (an rx_rstsync's arst pin)
    assert sum(1 for ln in tree.splitlines() if ln.startswith("Nrqd") and "_n " in ln) == 15
    assert "v(xfan.xgen.s1q)=0" in tree and "v(xfan.rqb)=0.7" in tree


def _window_waves(t_rel, odd_moves_at, even_moves_at):
    """The window deck's nets: odd ckn rising 3 ps after the sources' ckib falls (W_EDGE0 + n T6),
    even ckn half a period later; rst falls at t_rel; each c3 falls 40 ps after the ckn edge given."""
    e0 = rstfan.W_EDGE0
    xo = np.array([e0 + n * T6 + 3e-12 for n in range(9)])
    xe = xo + T6 / 2
    return {"rst": wave([], [t_rel], True),
            "xo.ckn": wave(list(xo), list(xo + T6 / 2), False),
            "xe.ckn": wave(list(xe), list(xe + T6 / 2), False),
            "xo.c3": wave([], [odd_moves_at + 40e-12], True),
            "xe.c3": wave([], [even_moves_at + 40e-12], True)}


def test_window_point_reads_which_edge_each_divider_took():
    e_odd = rstfan.W_EDGE0 + rstfan.W_N * T6 + 3e-12
    # released 10 ps after the odd edge: odd moves a period later, even on its first edge
    p = rstfan.window_point(T, _window_waves(e_odd + 10e-12, e_odd + T6, e_odd + T6 / 2), VDD)
    assert p["odd_ok"] and p["even_ok"]
    assert p["removal_ps"] == pytest.approx(10.0, abs=0.3)
    assert p["recovery_ps"] == pytest.approx(T6 / 2 * 1e12 - 10.0, abs=0.3)
    # released 20 ps before it: a negative removal, and the odd divider took that edge
    p = rstfan.window_point(T, _window_waves(e_odd - 20e-12, e_odd, e_odd + T6 / 2), VDD)
    assert p["removal_ps"] == pytest.approx(-20.0, abs=0.3) and not p["odd_ok"]
    # the even divider moving on its second edge after the release is a miss
    p = rstfan.window_point(T, _window_waves(e_odd + 10e-12, e_odd + T6, e_odd + 1.5 * T6), VDD)
    assert p["odd_ok"] and not p["even_ok"]
