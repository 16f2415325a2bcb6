"""The sixteen-bit bench's measurements (catrak/strobe16.py) on waveforms with known answers."""
import numpy as np
import pytest

from catrak import strobe16 as S

VDD = 0.7
T = S.T6_PS


def square(t, t0, period=T, edge=10.0, high=None):
    """0 -> VDD square wave: rising mid-swing crossings at t0 + n period, high for `high` ps
    (half a period by default), linear edges `edge` long."""
    high = period / 2 if high is None else high
    x = np.mod(t - t0 + edge / 2, period)
    v = np.clip(x / edge, 0, 1) - np.clip((x - high) / edge, 0, 1)
    return VDD * v


def waves16(delays, t_end=950.0):
    t = np.arange(0.0, t_end, 1.0)
    w = {"v(dqs_i)": square(t, S.S16_T0)}
    for k, d in enumerate(delays):
        w[f"v(cki{k})"] = square(t, S.S16_T0 + d)
    return t, w


DELAYS = [60.0 + 0.7 * abs(k - 7.5) for k in range(16)]      # far bits late, 0.35 .. 5.25 ps


def test_arrivals_known_answer():
    t, w = waves16(DELAYS)
    r = S.arrivals(t, w, VDD, lane=0)
    want = np.array(DELAYS) - DELAYS[0]
    assert np.allclose(r["arrival_ps"], want, atol=0.02)
    assert r["abs_ps"][3] == pytest.approx(DELAYS[3], abs=0.02)
    assert r["spread_ps"] == pytest.approx(max(DELAYS) - min(DELAYS), abs=0.02)
    assert r["settle_ps"] < 0.01


def test_arrivals_worst_bit_both_orders():
    d = [60.0 + k for k in range(16)]
    t, w = waves16(d)
    r = S.arrivals(t, w, VDD, lane=0)
    assert (r["latest_bit"], r["earliest_bit"]) == (15, 0)
    t, w = waves16(d[::-1])
    r = S.arrivals(t, w, VDD, lane=0)
    assert (r["latest_bit"], r["earliest_bit"]) == (0, 15)
    assert r["arrival_ps"][15] == pytest.approx(-15.0, abs=0.02)


def test_arrivals_other_lane_bit():
    t, w = waves16(DELAYS)
    r = S.arrivals(t, w, VDD, lane=7)
    assert r["arrival_ps"][7] == 0.0
    assert r["arrival_ps"][0] == pytest.approx(DELAYS[0] - DELAYS[7], abs=0.02)


def test_arrivals_take_rising_edges_only():
    # an inverted cki (its rising edges half a period later) reads half a period off
    t, w = waves16(DELAYS)
    w["v(cki5)"] = VDD - w["v(cki5)"]
    r = S.arrivals(t, w, VDD, lane=0)
    assert abs(r["arrival_ps"][5] - (DELAYS[5] - DELAYS[0])) == pytest.approx(T / 2, abs=0.05)


def test_arrivals_missing_or_garbled_fail():
    t, w = waves16(DELAYS)
    del w["v(cki9)"]
    with pytest.raises(S.Strobe16Error):
        S.arrivals(t, w, VDD, lane=0)
    t, w = waves16(DELAYS)
    w["v(cki2)"] = w["v(cki2)"][:-5]
    with pytest.raises(S.Strobe16Error):
        S.arrivals(t, w, VDD, lane=0)
    t, w = waves16(DELAYS)
    w["v(cki2)"] = np.zeros_like(t)          # no edge
    with pytest.raises(S.Strobe16Error):
        S.arrivals(t, w, VDD, lane=0)


def table_waves(delay_of):
    """The table deck's nodes for a cell whose delay at code c is delay_of(c) (cki after ti)."""
    t_end = S.T_T0 + (2 * S.NCODES + 1) * T
    t = np.arange(0.0, t_end, 0.5)
    ti = square(t, S.T_T0)
    # each period's delay: the code in force at that edge (edge n reads code (n - 1) // 2)
    n = np.floor((t - S.T_T0 + T / 4) / T).astype(int)
    code = np.clip((n - 1) // 2, 0, S.NCODES - 1)
    d = np.array([delay_of(c) for c in range(S.NCODES)])[code]
    cki = square(t - d, S.T_T0)
    return t, {"v(ti)": ti, "v(cki)": cki}


def test_dskw_table_known_answer():
    t, w = table_waves(lambda c: 20.0 + 0.5 * c)
    r = S.dskw_table(t, w, VDD)
    assert np.allclose(r["delay_ps"], 20.0 + 0.5 * np.arange(64), atol=0.02)
    assert r["step_max_ps"] == pytest.approx(0.5, abs=0.02)
    assert r["range_ps"] == pytest.approx(31.5, abs=0.05)
    assert r["reversals"] == 0


def test_dskw_table_finds_a_reversal_and_a_doubled_step():
    def d(c):
        x = 20.0 + 0.5 * c
        return x - 0.8 if c == 40 else (x + 0.5 * (c - 50) if c > 50 else x)
    t, w = table_waves(d)
    r = S.dskw_table(t, w, VDD)
    assert r["reversals"] == 1
    assert r["step_max_ps"] == pytest.approx(1.3, abs=0.03)    # 39 -> 40 -> 41
    assert r["delay_ps"][60] - r["delay_ps"][59] == pytest.approx(1.0, abs=0.03)


def test_dskw_table_missing_fails():
    t, w = table_waves(lambda c: 20.0 + 0.5 * c)
    del w["v(ti)"]
    with pytest.raises(S.Strobe16Error):
        S.dskw_table(t, w, VDD)
    t, w = table_waves(lambda c: 20.0 + 0.5 * c)
    w["v(cki)"] = w["v(cki)"] * 0.0
    with pytest.raises(S.Strobe16Error):
        S.dskw_table(t, w, VDD)


def test_table_code_sources_hold_each_code_at_its_edge():
    text = S.table_code_sources(VDD)
    lv = {}
    for ln in text.splitlines()[1:]:
        name, node, _, body = ln.split(None, 3)
        pts = [x for x in body[4:-1].split()]
        tv = np.array([[float(pts[i][:-1]), float(pts[i + 1])] for i in range(0, len(pts), 2)])
        lv[node] = tv
    for c in (0, 1, 5, 32, 33, 62, 63):
        x = S.T_T0 + (2 * c + 1) * T
        got = sum((1 << b) for b in range(6)
                  if np.interp(x, lv[f"s{b}"][:, 0], lv[f"s{b}"][:, 1]) > VDD / 2)
        assert got == c
        # and already half a period after the settling edge before it
        got = sum((1 << b) for b in range(6)
                  if np.interp(x - T / 2, lv[f"s{b}"][:, 0], lv[f"s{b}"][:, 1]) > VDD / 2)
        assert got == c


def test_residuals_known_answer_and_worst_both_orders():
    a = [0.0] * 16
    s = [0.0] * 16
    a[3], s[3] = 1.0, -0.5          # +1.5
    a[9], s[9] = -2.0, 0.0          # -2.0: the worst
    r = S.residuals(a, s, lane=0)
    assert r["residual_ps"][3] == pytest.approx(1.5)
    assert (r["worst_bit"], r["worst_ps"]) == (9, pytest.approx(2.0))
    a[3] = 3.0                      # +3.5 now the worst
    r = S.residuals(a, s, lane=0)
    assert (r["worst_bit"], r["worst_ps"]) == (3, pytest.approx(3.5))
    # against another lane bit: its own skew and arrival taken off
    r = S.residuals(a, s, lane=3)
    assert r["residual_ps"][3] == 0.0 and r["residual_ps"][0] == pytest.approx(-3.5)


def test_residuals_garbled_fail():
    with pytest.raises(S.Strobe16Error):
        S.residuals([0.0] * 15, [0.0] * 16)
    with pytest.raises(S.Strobe16Error):
        S.residuals([0.0] * 15 + [float("nan")], [0.0] * 16)


def test_out_of_range_and_code_sources():
    assert S.out_of_range([32] * 14 + [0, 63]) == 2
    assert S.out_of_range([1, 62] + [32] * 14) == 0
    with pytest.raises(S.Strobe16Error):
        S.out_of_range([64] + [32] * 15)
    text = S.code_sources([5] + [32] * 15, VDD)
    assert "Vs0_0 s0_0 0 0.7" in text and "Vs0_1 s0_1 0 0\n" in text and "Vs0_2 s0_2 0 0.7" in text
    assert "Vs1_5 s1_5 0 0.7" in text and "Vs1_0 s1_0 0 0\n" in text
    with pytest.raises(S.Strobe16Error):
        S.code_sources([32] * 15, VDD)


def test_lane_tap_from_the_strobe_path(tmp_path):
    p = tmp_path / "path.sp"
    p.write_text("Xsp dqs_i dqs_q ti0 ti1 tq0 tq1 vdd_sp VSS rx_dqs_spine\n"
                 "Xdist ti3 tq3 cki ckib ckq vdd_dist VSS dqs_dist\n")
    assert S.lane_tap(str(p)) == 3
    p.write_text("Xk ti12 tq12 oi oq s0 s1 s2 s3 s4 s5 vdd VSS rx_dskw\nXsp x rx_dqs_spine\n")
    assert S.lane_tap(str(p)) == 12
    p.write_text("C15i dqs_i VSS 30f\nXdist dqs_i dqs_q cki ckib ckq vdd VSS dqs_dist\n")
    assert S.lane_tap(str(p)) == 0
    p.write_text("Xa ti3 tq3 a b c v 0 dqs_dist\nXb ti4 tq4 a b c v 0 dqs_dist\nrx_dqs_spine\n")
    with pytest.raises(S.Strobe16Error):
        S.lane_tap(str(p))
    p.write_text("Xa ti3 tq4 a b c v 0 dqs_dist\n")
    with pytest.raises(S.Strobe16Error):
        S.lane_tap(str(p))
    p.write_text("Xsp dqs_i dqs_q ti0 tq0 v 0 rx_dqs_spine\nXdist dqs_i dqs_q a b c v 0 dqs_dist\n")
    with pytest.raises(S.Strobe16Error):
        S.lane_tap(str(p))
    # the project's own deck names one tap
    assert 0 <= S.lane_tap() < 16


CELL = """* a two-phase cell
.subckt two a_i a_q o_i o_q s0 VDD VSS
Nsn sn s0 VDD VDD pmos_lvt nfin=1 l=21n
Ni1 m_i a_i VSS VSS nmos_lvt nfin=1 l=21n
Ni2 m_i sn u_i VSS nmos_lvt nfin=1 l=21n
Ci u_i VSS 1f
Ni3 o_i m_i VSS VSS nmos_lvt nfin=1 l=21n
Nq1 m_q a_q VSS VSS nmos_lvt nfin=1 l=21n
Nq2 m_q sn u_q VSS nmos_lvt nfin=1 l=21n
Cq u_q VSS 1f
Nq3 o_q m_q VSS VSS nmos_lvt nfin=1 l=21n
.ends two
"""


def test_phase_cell_keeps_one_phase_and_the_shared_lines():
    text, pins = S.phase_cell(CELL, "two", "a_i", "a_q", shared=("s0", "sn"))
    assert pins == ["a_i", "o_i", "s0", "VDD", "VSS"]
    names = [ln.split()[0] for ln in text.splitlines() if ln[:1] in "NC"]
    assert names == ["Nsn", "Ni1", "Ni2", "Ci", "Ni3"]
    assert ".subckt two_i1 a_i o_i s0 VDD VSS" in text
    # without the shared code line the phases are one circuit: refused
    with pytest.raises(S.Strobe16Error):
        S.phase_cell(CELL, "two", "a_i", "a_q")
    with pytest.raises(S.Strobe16Error):
        S.phase_cell(CELL, "three", "a_i", "a_q")


def test_phase_cells_of_the_project():
    from catrak import spice
    net = spice.cells_text()
    t, pins = S.phase_cell(net, "dqs_dist", "dqs_i", "dqs_q")
    assert pins == ["dqs_i", "cki", "ckib", "VDD", "VSS"]
    assert sum(1 for ln in t.splitlines() if ln[:1] == "N") == 17


def test_a_netlist_without_the_distribution_or_the_deskew_fails(tmp_path):
    from catrak import spice
    full = spice.cells_text(["rx_dqs_spine", "rx_dskw", "dqs_dist"])
    p = tmp_path / "cells.spice"
    p.write_text(full)
    text, used = S.standin_text(str(p))
    assert used == {"rx_dqs_spine": False, "rx_dskw": False}
    assert ".subckt rx_dskw_i1" in text.lower() or "rx_dskw" in text
    for cell in ("rx_dqs_spine", "rx_dskw"):
        cut = full.replace(f".subckt {cell} ", f".subckt {cell}_gone ")
        p.write_text(cut)
        with pytest.raises(S.Strobe16Error, match=cell):
            S.standin_text(str(p))
