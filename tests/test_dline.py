"""Tests of the dline bench's measurements (catrak/dline.py): the figures of a delay table, edge
times on synthetic waveforms with known answers, edge pairing, the sweep's window check, and
missing or garbled inputs."""
import json
import os

import numpy as np
import pytest

from catrak import dline, spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.7
T = 1 / 6e9
SAVES = ["v(ck_0)", "v(i_0)", "v(q_0)", "v(xdl_0.d30)", "v(xdl_0.e1)", "v(c0_0)", "v(xdl_0.eb0)",
         "v(xdl_0.en0)"]
CELL = os.path.join(spice.ROOT, "cells", "rx_dline.sp")


def linear_table(step=1.5, base=140.0):
    return [base + step * c for c in range(128)]


# ---- figures of a delay table

def test_figures_known_table():
    f = dline.figures(linear_table())
    assert f["step_max_ps"] == pytest.approx(1.5)
    assert f["step_min_ps"] == pytest.approx(1.5)
    assert f["range_ps"] == pytest.approx(127 * 1.5)
    assert f["reversals"] == 0


def test_planted_reversal_counts_exactly_one():
    d = linear_table()
    d[70] = d[69] - 0.2            # one step down, then a step of 3.2 ps up
    f = dline.figures(d)
    assert f["reversals"] == 1
    assert f["step_max_ps"] == pytest.approx(3.2)
    assert f["step_max_at"] == 70
    assert f["step_min_ps"] == pytest.approx(-0.2)


def test_flat_step_is_a_reversal():
    d = linear_table()
    d[31] = d[30]
    assert dline.figures(d)["reversals"] == 1


def test_swapped_pair_of_codes():
    d = linear_table()
    d[40], d[41] = d[41], d[40]
    f = dline.figures(d)
    assert f["reversals"] == 1
    assert f["step_max_ps"] == pytest.approx(3.0)   # 39 -> 40 and 41 -> 42 each two steps
    assert f["step_min_ps"] == pytest.approx(-1.5)
    assert f["range_ps"] == pytest.approx(127 * 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_step_max_picks_the_larger_in_either_order(order):
    d = np.array(linear_table(step=1.0))
    big = [(20, 2.5), (90, 3.5)][::order]
    for code, size in big:
        d[code:] += size - 1.0
    f = dline.figures(d)
    assert f["step_max_ps"] == pytest.approx(3.5)
    assert f["step_max_at"] == 89
    assert f["range_ps"] == pytest.approx(127 + 1.5 + 2.5)


def test_range_is_last_minus_first_with_sign():
    d = linear_table()[::-1]
    f = dline.figures(d)
    assert f["range_ps"] == pytest.approx(-127 * 1.5)
    assert f["reversals"] == 127


def test_figures_reject_short_or_non_finite():
    with pytest.raises(dline.MeasureError):
        dline.figures([1.0])
    d = linear_table()
    d[5] = float("nan")
    with pytest.raises(dline.MeasureError):
        dline.figures(d)


# ---- edge times

def ramp_wave(t, rises, falls, ramp=20e-12):
    v = np.zeros_like(t)
    for r, f in zip(rises, falls):
        v += np.clip((t - (r - ramp / 2)) / ramp, 0, 1) - np.clip((t - (f - ramp / 2)) / ramp, 0, 1)
    return v * VDD


def test_edges_known_crossings_on_uneven_grid():
    rng = np.random.default_rng(3)
    t = np.cumsum(np.concatenate([[0], rng.uniform(0.2e-12, 1.3e-12, 3000)]))
    rises = np.array([100e-12, 300e-12, 500e-12])
    falls = rises + 80e-12
    v = ramp_wave(t, rises, falls)
    r = dline.edges(t, v, VDD, rising=True)
    f = dline.edges(t, v, VDD, rising=False)
    assert r == pytest.approx(rises, abs=1e-16)
    assert f == pytest.approx(falls, abs=1e-16)


def test_edges_ignore_a_glitch_that_does_not_swing():
    t = np.linspace(0, 600e-12, 6001)
    v = ramp_wave(t, [100e-12], [300e-12])
    bump = (t > 400e-12) & (t < 420e-12)
    v[bump] = 0.6 * VDD            # crosses vdd/2 but never reaches 0.8 vdd
    assert dline.edges(t, v, VDD, rising=True) == pytest.approx([100e-12], abs=1e-16)
    assert dline.edges(t, v, VDD, rising=False) == pytest.approx([300e-12], abs=1e-16)


def test_edges_reject_bad_input():
    with pytest.raises(dline.MeasureError):
        dline.edges([0, 1e-12], [0, float("nan")], VDD)
    with pytest.raises(dline.MeasureError):
        dline.edges([0, 1e-12, 1e-12], [0, 0.7, 0.7], VDD)


def test_pair_known_delays_and_lost_edge():
    t_in = 40e-12 + T * np.arange(8)
    d = 300e-12 + 1e-12 * np.arange(8)
    out = t_in + d
    got = dline.pair(t_in, out[:6], T)
    assert got == pytest.approx(d[:6], abs=1e-18)
    with pytest.raises(dline.MeasureError):
        dline.pair(t_in, np.delete(out, 3), T)          # an edge lost in the middle
    added = np.sort(np.append(out, out[4] + 0.45 * T))   # an extra edge inside a period
    with pytest.raises(dline.MeasureError):
        dline.pair(t_in, added[:8], T)
    moved = out.copy()
    moved[4] -= 0.3 * T                                  # an edge moved by a code switch: kept
    assert dline.pair(t_in, moved, T)[4] == pytest.approx(d[4] - 0.3 * T, abs=1e-18)
    with pytest.raises(dline.MeasureError):
        dline.pair(t_in[:3], out[:5], T)                # more outputs than inputs
    with pytest.raises(dline.MeasureError):
        dline.pair(t_in, np.array([]), T)


# ---- a whole data file with known answers (tests/cases/dline_wave.txt: clk rising at
# 40 ps + k T, k = 0..5; dqs_i 150 ps + k ps later, dqs_q 40 ps after dqs_i; d30 falling 110 ps and
# e1 rising 130 ps after clk; code0's pin ramps 0 -> vdd from 355 to 365 ps, eb0 vdd -> 0 from
# 355 to 385 ps and en0 0 -> vdd from 360 to 390 ps: a bit-0 switch at 360 ps between clk edges 2
# and 3, on a line whose bit 0 has its units on d31 only; with a switch margin of 2 nodes its
# previous edge must have passed e1)

FIRST = {0: 31, 1: 29, 2: 25, 3: 17, 4: 1, 5: 1, 6: 1}
LAST = {0: 31, 1: 30, 2: 28, 3: 24, 4: 16, 5: 32, 6: 32}


def wave():
    return dline.measure_file(os.path.join(CASES, "dline_wave.txt"), SAVES, VDD, 6)


def test_measure_file_known_answer():
    e = wave()
    k = np.arange(6)
    assert e["ck"] == pytest.approx(40e-12 + k * T, abs=1e-16)
    assert e["i"] == pytest.approx(150e-12 + k * 1e-12, abs=1e-16)
    assert e["q"] == pytest.approx(190e-12 + k * 1e-12, abs=1e-16)
    assert e[30] == pytest.approx(np.full(6, 110e-12), abs=1e-16)
    assert e[dline.E1] == pytest.approx(np.full(6, 130e-12), abs=1e-16)


def test_per_code_known_answer():
    # code 6 measured at clk edge 2, code 7 (bit 0 changed, boundary node d30) at edge 3
    assert dline.boundary(6, 7, FIRST) == (30, [0])
    assert dline.reach(6, 7, LAST, margin=2) == ([dline.E1], 31)
    table, worst, failed = dline.per_code(wave(), [6, 7], [2, 3], [0.0, 360e-12], FIRST, LAST, VDD,
                                          margin=2)
    assert failed == []
    assert table[6] == pytest.approx((151.0, 40.0), abs=1e-6)
    assert table[7] == pytest.approx((152.0, 40.0), abs=1e-6)
    # edge 2 passed e1 at 40 + T + 130 = 336.67 ps, the switch started at 355 ps
    assert worst["after_prev"] == pytest.approx(355e-12 - (40e-12 + T + 130e-12), abs=1e-14)
    # within SET_TOL (10 %) of vdd: eb0 at 382 ps, en0 (the later) at 387 ps; edge 3 reached d30
    # at 40 + 2T + 110 = 483.3 ps
    assert dline.SET_TOL == 0.10
    assert worst["before_edge"] == pytest.approx(40e-12 + 2 * T + 110e-12 - 387e-12, abs=0.7e-12)


def test_per_code_fails_when_an_edge_sees_two_codes():
    e = wave()
    # the switch (starting 5 ps before ts) came 3 ps after edge 2 passed e1: code 7 is left out
    table, _, failed = dline.per_code(e, [6, 7], [2, 3], [0.0, 344.7e-12], FIRST, LAST, VDD,
                                      margin=2)
    assert list(table) == [6] and [c for c, _ in failed] == [7] and "passed e1" in failed[0][1]
    # code 7 measured at edge 2 after a switch at 190 ps: eb0 only falls from 355 ps on, after
    # edge 2 reached d30 (316.7 ps)
    table, _, failed = dline.per_code(e, [6, 7], [1, 2], [0.0, 190e-12], FIRST, LAST, VDD,
                                      margin=2)
    assert list(table) == [6] and [c for c, _ in failed] == [7]
    assert "settled" in failed[0][1] and "passed e1" not in failed[0][1]
    # en0 alone late (its ramp 140 ps later, settled at 527 ps): code 7 is left out
    e2 = wave()
    t = e2["t"]
    e2["data"]["v(xdl_0.en0)"] = VDD * np.clip((t - 500e-12) / 30e-12, 0, 1)
    table, _, failed = dline.per_code(e2, [6, 7], [2, 3], [0.0, 360e-12], FIRST, LAST, VDD,
                                      margin=2)
    assert list(table) == [6] and [c for c, _ in failed] == [7] and "settled" in failed[0][1]
    # bit 4 changed: its first node is d1, the boundary c0 is not in the file
    with pytest.raises(dline.MeasureError):
        dline.per_code(e, [15, 16], [2, 3], [0.0, 360e-12], FIRST, LAST, VDD, margin=2)
    # with the bench's margin (5 nodes after d31: dqs_i and q3) the file lacks q3
    assert dline.reach(6, 7, LAST)[0] == ["i", "q3"]
    with pytest.raises(dline.MeasureError, match="q3"):
        dline.per_code(e, [6, 7], [2, 3], [0.0, 360e-12], FIRST, LAST, VDD)
    # an edge the run does not hold
    with pytest.raises(dline.MeasureError):
        dline.per_code(e, [6, 7], [2, 9], [0.0, 360e-12], FIRST, LAST, VDD, margin=2)


def sweep_wave(codes, ts, delays, t_end=1.25e-9, dt=0.25e-12):
    """A synthetic sweep's data (read_wrdata's dict): clk rising at 40 ps + k T, each saved
    node's edge delays[key] after every clk edge (rising or falling as key_rises says), and
    every bit's pin, eb<b> and en<b>: where switch n (at ts[n]) changes the bit, its pin ramps
    over 10 ps from ts[n] - 5 ps (within 10 % of its rail at ts[n] + 4 ps), eb<b> over 30 ps
    from ts[n] - 5 ps (+ 22 ps) and en<b> over 30 ps from ts[n] (+ 27 ps)."""
    t = np.arange(0.0, t_end, dt)
    ck = 40e-12 + T * np.arange(8)
    data = {"time": t, "v(ck_0)": ramp_wave(t, ck, ck + T / 2)}
    for key, d in delays.items():
        v = ramp_wave(t, ck + d, ck + d + T / 2)
        data[dline.key_vec(key)] = v if dline.key_rises(key) else VDD - v
    for b in range(7):
        pin = np.full(t.size, float((codes[0] >> b) & 1))
        eb, en = 1.0 - pin, pin.copy()
        for prev, c, tn in zip(codes[:-1], codes[1:], ts[1:]):
            dv = float((c >> b) & 1) - float((prev >> b) & 1)
            pin += dv * np.clip((t - tn + 5e-12) / 10e-12, 0, 1)
            eb -= dv * np.clip((t - tn + 5e-12) / 30e-12, 0, 1)
            en += dv * np.clip((t - tn) / 30e-12, 0, 1)
        data[f"v(c{b}_0)"], data[f"v(xdl_0.eb{b})"], data[f"v(xdl_0.en{b})"] = (
            VDD * pin, VDD * eb, VDD * en)
    return data


def cell_first_last():
    nodes, _ = dline.unit_map(CELL)
    return {b: min(nodes[b]) for b in range(7)}, dline.last_nodes(nodes)


# a bit-0 step on the cell (10 -> 11, bit 0 on d17 only): code 10 measured at clk edge 2
# (206.67 ps), code 11 at edge 3 (373.33 ps); the edges fall at d16 80 ps and reach the node
# SWITCH_MARGIN nodes after d17 (d22, falling) 100 ps after their clk edge, e1 rises 160 ps,
# dqs_i 175 ps and dqs_q 215 ps after it
REACH0 = 17 + dline.SWITCH_MARGIN
BIT0_DELAYS = {16: 80e-12, REACH0: 100e-12, dline.E1: 160e-12, "i": 175e-12, "q": 215e-12}


def test_per_code_bit_0_step_known_answer_on_synthetic_arrivals():
    first, last = cell_first_last()
    assert dline.reach(10, 11, last) == ([REACH0], 17) and REACH0 % 2 == 0
    ts = [0.0, 330e-12]                    # the switch starts at 325 ps
    e = dline.analyse(sweep_wave([10, 11], ts, BIT0_DELAYS), VDD, 3)
    table, worst, failed = dline.per_code(e, [10, 11], [2, 3], ts, first, last, VDD)
    assert failed == []
    assert table[10] == pytest.approx((175.0, 40.0), abs=1e-6)
    assert table[11] == pytest.approx((175.0, 40.0), abs=1e-6)
    # code 10's edge passed d22 at 40 + T + 100 = 306.67 ps, 18.33 ps before the switch: the
    # edge is still in the line (at e1 at 366.67 ps)
    assert worst["after_prev"] == pytest.approx(325e-12 - (40e-12 + T + 100e-12), abs=1e-15)
    # en0 within 10 % at 357 ps; code 11's edge at d16 at 40 + 2T + 80 = 453.33 ps
    assert worst["before_edge"] == pytest.approx(40e-12 + 2 * T + 80e-12 - 357e-12, abs=0.3e-12)
    # the same switch under a rule that waits for e1 (16 nodes after d17) fails
    _, _, failed = dline.per_code(e, [10, 11], [2, 3], ts, first, last, VDD,
                                  margin=dline.E1 - 17)
    assert [c for c, _ in failed] == [11] and "passed e1 only -41.7 ps" in failed[0][1]


@pytest.mark.parametrize("start, ok", [(300e-12, False), (310e-12, False), (315e-12, True)])
def test_per_code_fails_a_switch_within_margin_of_the_changed_node(start, ok):
    # code 10's edge passes d16 80 ps and d22 100 ps after clk edge 2 (206.67 ps), so it is
    # within the margin of d17 (the changed node) up to 306.67 ps: a switch starting at 300 ps
    # or 3.3 ps after it passed d22 (under CHECK_GAP) fails, one 8.3 ps after passes
    first, last = cell_first_last()
    ts = [0.0, start + 5e-12]
    e = dline.analyse(sweep_wave([10, 11], ts, BIT0_DELAYS), VDD, 3)
    table, worst, failed = dline.per_code(e, [10, 11], [2, 3], ts, first, last, VDD)
    gap = start - (40e-12 + T + 100e-12)
    if ok:
        assert failed == [] and worst["after_prev"] == pytest.approx(gap, abs=1e-15)
    else:
        assert list(table) == [10] and [c for c, _ in failed] == [11]
        assert (f"code 10's edge passed {dline.NODES[REACH0]} only {gap * 1e12:.1f} ps before "
                "code 11") in failed[0][1]


def test_per_code_reads_the_later_output_path_past_e1():
    # 15 -> 16 changes bits 0..4 (last unit on d32): code 15's edge must have passed dqs_i and
    # the Q path's node SWITCH_MARGIN - 1 after e1; that node (190 ps) comes after dqs_i (180 ps)
    # here, so the margin is read there
    first, last = cell_first_last()
    keys, _ = dline.reach(15, 16, last)
    qn = f"q{dline.SWITCH_MARGIN - 1}"
    assert keys == ["i", qn]
    delays = {0: 10e-12, dline.E1: 160e-12, "i": 180e-12, qn: 190e-12, "q": 220e-12}
    ts = [0.0, 40e-12 + T + 200e-12 + 5e-12]
    e = dline.analyse(sweep_wave([15, 16], ts, delays), VDD, 3)
    # code 16's edge reaches c0 (the boundary) at 40 + 3T + 10 = 550 ps: held two periods
    table, worst, failed = dline.per_code(e, [15, 16], [2, 4], ts, first, last, VDD)
    assert failed == [] and worst["after_prev"] == pytest.approx(10e-12, abs=1e-15)
    d = dict(delays)
    d[qn] = 200e-12 - 0.5 * dline.CHECK_GAP
    e = dline.analyse(sweep_wave([15, 16], ts, d), VDD, 3)
    _, _, failed = dline.per_code(e, [15, 16], [2, 4], ts, first, last, VDD)
    assert [c for c, _ in failed] == [16] and f"passed {qn}" in failed[0][1]
    # without that node in the run the check cannot be made: the run fails
    e = dline.analyse(sweep_wave([15, 16], ts, {k: v for k, v in delays.items() if k != qn}),
                      VDD, 3)
    with pytest.raises(dline.MeasureError, match=qn):
        dline.per_code(e, [15, 16], [2, 4], ts, first, last, VDD)


def test_fixed_and_sweep_decks_save_the_nodes_of_the_rule(tmp_path):
    h, n = str(tmp_path / "h.spice"), str(tmp_path / "n.sp")
    _, saves, _ = dline.fixed_deck(0, h, n)
    for k in dline.TAIL_NODES:
        assert f"v(xdl_0.{k})" in saves
    assert "v(xdl_0.f2)" in saves and "v(xdl_0.q8)" in saves
    nodes, _ = dline.unit_map(CELL)
    first = {b: min(nodes[b]) for b in range(7)}
    arr = stage_arrival(nodes)
    settle = {b: 22e-12 for b in range(7)}
    _, saves, _, _, _ = dline.sweep_deck([14, 15, 16], h, n, arr, 560e-12, first, settle, 2,
                                         margin=3)
    for v in ("v(xdl_0.c0)", "v(xdl_0.d16)", "v(xdl_0.d20)", "v(xdl_0.q2)"):
        assert v in saves
    assert "v(xdl_0.e1)" not in saves and "v(xdl_0.e2)" not in saves
    _, saves, _, _, _ = dline.sweep_deck([14, 15, 16], h, n, arr, 560e-12, first, settle, 2,
                                         all_nodes=True)
    assert "v(xdl_0.e1)" in saves and "v(xdl_0.q4)" in saves and "v(xdl_0.q1)" not in saves
    # table()'s pairing expects an edge at every saved node
    want = dline.expected_delays(arr, [{"delay_ps": 200.0, "q": 240e-12,
                                        "tau": list(arr.lo)}], 16)
    assert want["q4"] == pytest.approx(arr.at(16, "q4"), abs=1e-18)


def test_settle_time_known_and_unsettled():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) / 40e-12, 0, 1) * VDD         # 0 -> vdd from 20 to 60 ps
    ts = dline.settle_time(t, v, 0.0, 100e-12, VDD, 0.02 * VDD)
    assert ts == pytest.approx(59.2e-12, abs=0.11e-12)
    with pytest.raises(dline.MeasureError):                   # window ends before it settles
        dline.settle_time(t, v, 0.0, 50e-12, VDD, 0.02 * VDD)
    with pytest.raises(dline.MeasureError):                   # settles to the other rail: never
        dline.settle_time(t, v, 0.0, 100e-12, 0.0, 0.02 * VDD)


def test_a_repeated_time_row_is_one_and_a_time_going_back_fails():
    data = spice.read_wrdata(os.path.join(CASES, "dline_wave.txt"), SAVES)
    k = 700
    dup = {n: np.insert(v, k + 1, v[k] if n == "time" else v[k + 1]) for n, v in data.items()}
    e = dline.analyse(dup, VDD, 6)
    assert e["i"] == pytest.approx(wave()["i"], abs=1e-18)
    assert e["t"].size == data["time"].size
    back = dict(data)
    back["time"] = data["time"].copy()
    back["time"][k + 1] = back["time"][k - 1]
    with pytest.raises(dline.MeasureError):
        dline.analyse(back, VDD, 6)


def test_missing_or_garbled_data_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        dline.measure_file(str(tmp_path / "none.txt"), SAVES, VDD, 6)
    with pytest.raises(spice.SpiceError):
        dline.measure_file(os.path.join(CASES, "dline_wave_garbled.txt"), SAVES, VDD, 6)
    with pytest.raises(spice.SpiceError):      # a vector missing
        dline.measure_file(os.path.join(CASES, "dline_wave.txt"), SAVES + ["v(nope)"], VDD, 6)
    with pytest.raises(spice.SpiceError):      # fewer clk edges than wanted
        dline.measure_file(os.path.join(CASES, "dline_wave.txt"), SAVES, VDD, 9)


def test_read_table_missing_garbled_short(tmp_path):
    good = tmp_path / "dline.json"
    good.write_text(json.dumps({"delay_ps": linear_table()}))
    assert dline.read_table(str(good))["delay_ps"][3] == pytest.approx(144.5)
    with pytest.raises(dline.MeasureError):
        dline.read_table(str(tmp_path / "missing.json"))
    bad = tmp_path / "bad.json"
    bad.write_text('{"delay_ps": [1, 2, ')
    with pytest.raises(dline.MeasureError):
        dline.read_table(str(bad))
    bad.write_text(json.dumps({"delay_ps": linear_table()[:100]}))
    with pytest.raises(dline.MeasureError):
        dline.read_table(str(bad))
    bad.write_text(json.dumps({"delay_ps": linear_table()[:127] + ["x"]}))
    with pytest.raises(dline.MeasureError):
        dline.read_table(str(bad))


# ---- the sweep's plan

def placement():
    """A stretch placement (the delay line's before its units were interleaved): bit 6 two fins
    on every node, bit 5 one, bits 4..0 on the stretches d1..d16, d17..d24, d25..d28, d29..d30
    and d31 (dict bit -> {node: fins})."""
    nodes = {6: {n: 2 for n in range(1, 33)}, 5: {n: 1 for n in range(1, 33)},
             4: {n: 1 for n in range(1, 17)}, 3: {n: 1 for n in range(17, 25)},
             2: {n: 1 for n in range(25, 29)}, 1: {29: 1, 30: 1}, 0: {31: 1}}
    return nodes


def test_arrival_model_known_values():
    tau_lo = np.arange(34) * 4e-12 + 4e-12                   # 4 ps a stage at code 0
    tau_hi = tau_lo + np.arange(34) * 6e-12                  # 10 ps a stage at code 127
    tau_hi[33] = tau_hi[32] + 4e-12                          # e1 as at code 0
    a = dline.Arrival(tau_lo, tau_hi, placement())
    assert a.tau(0) == pytest.approx(tau_lo, abs=1e-18)
    assert a.tau(127) == pytest.approx(tau_hi, abs=1e-18)
    t64 = a.tau(64)        # 2 of 4 fins on d1..d31, 2 of 3 on d32; c0 the same at 0 and 127
    assert t64[0] == pytest.approx(4e-12)
    k = dline.LOAD_POWER
    assert t64[16] == pytest.approx(tau_lo[16] + 16 * 6e-12 * 0.5 ** k)
    assert t64[32] == pytest.approx(tau_lo[32] + 31 * 6e-12 * 0.5 ** k + 6e-12 * (2 / 3) ** k)
    t1 = a.tau(1)          # bit 0 alone: only d31 (1 of 4 fins) and after it
    assert t1[30] == pytest.approx(tau_lo[30])
    assert t1[31] == pytest.approx(tau_lo[31] + 6e-12 * 0.25 ** k)
    assert a.err(0) == pytest.approx(np.full(34, dline.EPS_ABS))


def tails(tau, step=5e-12):
    """Arrivals at the output paths' nodes (Arrival's tail_lo / tail_hi): `step` a node on each
    path after e1 (tau[E1])."""
    return {k: tau[dline.E1] + step * (path.index(k) + 1)
            for path in dline.OUT_PATHS for k in path}


def stage_arrival(nodes, lo_stage=4e-12, hi_stage=10e-12):
    """An Arrival with lo_stage a stage at code 0 and hi_stage at code 127 on every node of
    NODES, 5 ps (code 0) and 6 ps (code 127) a node on the output paths."""
    tau_lo = np.arange(34) * lo_stage + lo_stage
    tau_hi = np.arange(34) * hi_stage + lo_stage
    return dline.Arrival(tau_lo, tau_hi, nodes, tails(tau_lo), tails(tau_hi, 6e-12))


def test_arrival_at_the_output_paths_known_values():
    a = stage_arrival(placement())
    lo_e1, hi_e1 = 34 * 4e-12, 4e-12 + 33 * 10e-12
    assert a.at(0, "e2") == pytest.approx(lo_e1 + 5e-12, abs=1e-18)
    assert a.at(127, "q2") == pytest.approx(hi_e1 + 12e-12, abs=1e-18)
    assert a.at(127, "i") == pytest.approx(hi_e1 + 12e-12, abs=1e-18)
    # code 64: 2 of 3 fins on d32, so the part after e1 moves by (2/3) ** LOAD_POWER of 1 ps
    k = dline.LOAD_POWER
    assert a.at(64, "q1") == pytest.approx(a.tau(64)[dline.E1] + 5e-12 + 1e-12 * (2 / 3) ** k,
                                           abs=1e-18)
    assert a.at(64, 20) == pytest.approx(a.tau(64)[20], abs=1e-18)
    assert a.err_at(0, "q2") == pytest.approx(dline.EPS_ABS)
    assert a.err_at(127, "i") == pytest.approx(dline.EPS * (a.at(127, "i") - a.at(0, "i")) +
                                               dline.EPS_ABS)
    with pytest.raises(dline.MeasureError):
        dline.Arrival(a.lo, a.hi, placement()).at(0, "e2")      # no fixed-code tail


def test_reach_known_answers_on_the_cell():
    nodes, _ = dline.unit_map(CELL)
    last = dline.last_nodes(nodes)
    assert last == {0: 17, 1: 25, 2: 29, 3: 31, 4: 32, 5: 32, 6: 32}
    assert dline.SWITCH_MARGIN >= dline.CONTEXT + 1
    # the least margin the stage windows need (CONTEXT + 1 = 3 nodes)
    assert dline.reach(10, 11, last, 3) == ([20], 17)           # bit 0 alone, on d17
    assert dline.reach(9, 10, last, 3) == ([28], 25)            # bits 0, 1: d8, d25
    assert dline.reach(11, 12, last, 3) == ([32], 29)           # bits 0..2
    assert dline.reach(7, 8, last, 3) == (["e2", "q1"], 31)     # bits 0..3: past e1
    assert dline.reach(15, 16, last, 3) == (["i", "q2"], 32)    # bits 0..4 and every carry
    assert dline.reach(63, 64, last, 3) == (["i", "q2"], 32)
    assert dline.reach(15, 16, last, margin=1) == ([dline.E1], 32)
    # the bench's margin, 5 nodes
    assert dline.SWITCH_MARGIN == 5
    assert dline.reach(10, 11, last) == ([22], 17)
    assert dline.reach(9, 10, last) == ([30], 25)
    assert dline.reach(11, 12, last) == (["e2", "q1"], 29)
    assert dline.reach(7, 8, last) == (["i", "q3"], 31)
    assert dline.reach(63, 64, last) == (["i", "q4"], 32)
    assert dline.past_e1(12) == ["i", "q"]
    with pytest.raises(dline.MeasureError):
        dline.reach(10, 11, last, margin=0)
    with pytest.raises(dline.MeasureError):
        dline.reach(10, 10, last)
    # the sweep saves each step's boundary and reach nodes
    first = {b: min(nodes[b]) for b in range(7)}
    assert dline.sweep_nodes([10, 11, 12], first, last, 3) == [3, 16, 20, 32]
    assert dline.sweep_nodes([14, 15, 16], first, last, 3) == [0, 16, 20, "q2", "i"]
    assert dline.sweep_nodes([10, 11, 12], first, last) == [3, 16, 22, "e2", "q1"]
    assert dline.sweep_nodes([14, 15, 16], first, last) == [0, 16, 22, "q4", "i"]
    assert dline.last_nodes({0: {}, 1: {5: 1, 9: 2}}) == {0: 32, 1: 9, 2: 32, 3: 32, 4: 32,
                                                          5: 32, 6: 32}


def test_plan_switches_between_the_edges():
    codes = list(range(128))
    arr = stage_arrival(placement())
    settle = {b: 10e-12 * (b + 1) for b in range(7)}
    js, ts, tstop = dline.plan(codes, arr, 560e-12, FIRST, settle)
    assert js[0] == dline.FIRST_EDGE and ts[0] == 0.0
    holds = np.diff(js)
    for n in range(1, len(codes)):
        f, ch = dline.boundary(codes[n - 1], codes[n], FIRST)
        keys, _ = dline.reach(codes[n - 1], codes[n], LAST)
        lo = (dline.clk_edge_time(js[n - 1]) +
              max(arr.at(codes[n - 1], x) + arr.err_at(codes[n - 1], x) for x in keys) +
              dline.GAP + dline.CODE_EDGE / 2)
        def hi(p):
            return (dline.clk_edge_time(js[n - 1] + p) + arr.tau(codes[n])[f] -
                    arr.err(codes[n])[f] - dline.GAP - max(settle[b] for b in ch) -
                    dline.CODE_EDGE / 2)
        # the switch lies inside its window, and a hold one period shorter would not fit
        assert lo <= ts[n] <= hi(holds[n - 1])
        if holds[n - 1] > 1:
            assert hi(holds[n - 1] - 1) < lo
    # a bit-0 step at low codes is held one period, the carry into bit 6 at least three
    assert holds[0] == 1 and holds[63] >= 3
    assert tstop > dline.clk_edge_time(js[-1]) + 560e-12


def test_plan_switches_a_bit_0_step_while_the_previous_edge_is_in_the_line():
    # the cell's placement, 6 ps a stage at code 0 (16 at code 127): code 10 -> 11 changes bit 0
    # (d17) only, so the switch waits for code 10's edge to pass d17 + SWITCH_MARGIN (d22), not
    # e1, and the code is held one period where waiting for e1 would hold it two
    nodes, _ = dline.unit_map(CELL)
    first = {b: min(nodes[b]) for b in range(7)}
    arr = stage_arrival(nodes, 6e-12, 16e-12)
    settle = {b: 22e-12 for b in range(7)}
    js, ts, _ = dline.plan([10, 11], arr, 900e-12, first, settle)
    t_prev = dline.clk_edge_time(js[0])
    start = ts[1] - dline.CODE_EDGE / 2
    n = 17 + dline.SWITCH_MARGIN
    assert js == [dline.FIRST_EDGE, dline.FIRST_EDGE + 1]
    assert start >= t_prev + arr.at(10, n) + arr.err_at(10, n) + dline.GAP - 1e-18
    assert start < t_prev + arr.tau(10)[dline.E1]                # the edge still in the line
    assert start > t_prev + arr.tau(10)[17]                      # past the changed node
    # settled before code 11's edge reaches d16
    assert (ts[1] + dline.CODE_EDGE / 2 + settle[0] + dline.GAP <=
            dline.clk_edge_time(js[1]) + arr.tau(11)[16] - arr.err(11)[16] + 1e-18)
    # the previous edge past e1 (a margin of 16 nodes after d17) needs a hold of two
    js_e1, ts_e1, _ = dline.plan([10, 11], arr, 900e-12, first, settle, margin=dline.E1 - 17)
    assert np.diff(js_e1).tolist() == [2] and ts_e1[1] > t_prev + arr.tau(10)[dline.E1]


def test_code_sources_switch_only_changed_bits():
    codes = [62, 63, 64]
    ts = [0.0, 1e-9, 2e-9]
    s = dline.code_sources(codes, ts)
    # bit 0: 0 -> 1 -> 0; bit 6: 0, 0, 1; bits 1..5: 1, 1, 0
    assert "Vcd0 cs0 0 PWL(" in s and "Vcd6 cs6 0 PWL(" in s
    b6 = s.split("Vcd6")[1]
    assert "1995.000p 0" in b6 and "2005.000p {vdd}" in b6
    assert "995.000p" not in b6.split("1995")[0]


UNITS_NET = """.subckt other a b
Nsu5_3 d5 en3 u5_3 VSS nmos_slvt nfin=1 l=21n
.ends other
.subckt rx_dline clk code0 code1 code2 code3 code4 code5 code6 dqs_i dqs_q VDD VSS
* a comment: Nsu9_1 d9 en1 u9_1 VSS nmos_slvt nfin=1
Neb0_p eb0 code0 VDD VDD pmos_lvt nfin=1 l=21n
Neb0_n eb0 code0 VSS VSS nmos_lvt nfin=2 l=21n
Nen0_p en0 eb0 VDD VDD pmos_lvt nfin=2 l=21n
Nen0_n en0 eb0 VSS VSS nmos_lvt nfin=1 l=21n
Neb6_p eb6 code6 VDD VDD pmos_lvt nfin=3 l=21n
Neb6_n eb6 code6 VSS VSS nmos_lvt nfin=5 l=21n
Nen6_p en6 eb6 VDD VDD pmos_lvt nfin=5 l=21n
Nen6_n en6 eb6 VSS VSS nmos_lvt nfin=3 l=21n
Nsh17_p s17 d16 VDD VDD pmos_lvt nfin=2 l=21n
Nsh17_n s17 d16 VSS VSS nmos_lvt nfin=2 l=21n
Nsu17_0 d17 en0 u17_0 VSS nmos_slvt nfin=1 l=21n
Ntu17_0 d17 eb0 u17_0 VDD pmos_slvt nfin=1 l=21n
Npu17_0 s17 eb0 u17_0 VSS nmos_slvt nfin=1 l=21n
Cuu17_0 u17_0 VSS {0.14f*cscale}
Nsu4_6 d4 en6 u4_6 VSS
+ nmos_slvt nfin=2 l=21n
Ntu4_6 d4 eb6 u4_6 VDD pmos_slvt nfin=2 l=21n
Npu4_6 s4 eb6 u4_6 VSS nmos_slvt nfin=2 l=21n
Cuu4_6 u4_6 VSS {2*0.14f*cscale}
Nsu9_6 d9 en6 u9_6 VSS nmos_slvt nfin=2 l=21n
Ntu9_6 d9 eb6 u9_6 VDD pmos_slvt nfin=2 l=21n
Npu9_6 s9 eb6 u9_6 VSS nmos_slvt nfin=2 l=21n
Cuu9_6 u9_6 VSS {2*0.14f*cscale}
Cw_u17_0 u17_0 VSS {0.15f*cscale*wirescale}
Cw_u4_6 u4_6 VSS {2*0.15f*cscale*wirescale}
Cw_u9_6 u9_6 VSS {2*0.15f*cscale*wirescale}
.ends rx_dline
"""


def test_unit_map_reads_the_placement_and_the_lines(tmp_path):
    net = tmp_path / "n.sp"
    net.write_text(UNITS_NET)
    nodes, lines = dline.unit_map(str(net))
    # the switch devices' fins on each chain node (Nsu and Ntu), bits without units empty
    assert nodes[0] == {17: 2} and nodes[6] == {4: 4, 9: 4}
    assert all(nodes[b] == {} for b in range(1, 6)) and sorted(lines) == [0, 6]
    # eb<b>: Ntu, Npu and the en inverter's gates; en<b>: Nsu's gates; each with its driver
    assert lines[0] == {"eb": {"load": 1 + 1 + 3, "p": 1, "n": 2},
                        "en": {"load": 1, "p": 2, "n": 1}}
    assert lines[6] == {"eb": {"load": 4 + 4 + 8, "p": 3, "n": 5},
                        "en": {"load": 4, "p": 5, "n": 3}}


def test_unit_map_takes_a_units_bit_from_its_wiring(tmp_path):
    # unit u17_0 wired to bit 6's lines (as a crossed wiring would be): it is bit 6's
    net = tmp_path / "n.sp"
    net.write_text(UNITS_NET.replace("d17 en0 u17_0", "d17 en6 u17_0")
                   .replace("d17 eb0 u17_0", "d17 eb6 u17_0").replace("s17 eb0", "s17 eb6"))
    nodes, lines = dline.unit_map(str(net))
    assert nodes[0] == {} and nodes[6] == {4: 4, 9: 4, 17: 2} and 0 not in lines
    assert lines[6]["en"]["load"] == 5


@pytest.mark.parametrize("old, new", [
    ("Npu9_6 s9 eb6 u9_6 VSS nmos_slvt nfin=2 l=21n\n", ""),          # no precharge device
    ("Npu9_6 s9 eb6", "Npu9_6 s8 eb6"),                                  # another node's shadow
    ("Nsu9_6 d9 en6", "Nsu9_6 d10 en6"),                                 # on another node
    ("Ntu9_6 d9 eb6 u9_6", "Ntu9_6 d9 eb6 u9_0"),                        # not at the unit's node
    ("Ntu9_6 d9 eb6", "Ntu9_6 d9 eb0"),                                  # two bits' lines
    ("Nsu9_6 d9 en6", "Nsu9_6 d9 eb6"),                                  # the TG's NMOS on eb
    ("Cuu9_6 u9_6 VSS", "Cuu9_6 u9_6 d9"),                               # a capacitor elsewhere
    ("Cw_u9_6 u9_6 VSS {2*0.15f*cscale*wirescale}\n", ""),              # no wire load
    (".ends rx_dline", "Nx d3 en6 q3 VSS nmos_slvt nfin=1 l=21n\n.ends rx_dline"),  # no unit's
    ("Neb6_p eb6 code6 VDD VDD pmos_lvt nfin=3 l=21n\n", ""),           # eb6 half driven
])
def test_unit_map_fails_on_units_that_do_not_match(tmp_path, old, new):
    assert old in UNITS_NET
    net = tmp_path / "n.sp"
    net.write_text(UNITS_NET.replace(old, new))
    with pytest.raises(dline.MeasureError):
        dline.unit_map(str(net))


def test_unit_map_fails_without_the_cell_or_its_units(tmp_path):
    net = tmp_path / "n.sp"
    net.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(dline.MeasureError):
        dline.unit_map(str(net))
    net.write_text(".subckt rx_dline clk VDD VSS\nNin_p c0 clk VDD VDD pmos_lvt nfin=1\n"
                   ".ends rx_dline\n")
    with pytest.raises(dline.MeasureError):
        dline.unit_map(str(net))
    with pytest.raises(dline.MeasureError):
        dline.unit_map(str(tmp_path / "missing.sp"))


def cell_placement():
    """The cell's placement (cells/rx_dline.sp): bits 5 and 6 on every node, bits 0..4 one unit
    on each node but d16."""
    return {4: set(range(1, 16, 2)) | set(range(18, 33, 2)),
            3: {2, 6, 10, 14, 19, 23, 27, 31}, 2: {4, 12, 21, 29}, 1: {8, 25}, 0: {17},
            5: set(range(1, 33)), 6: set(range(1, 33))}


def test_unit_map_of_the_cell():
    nodes, lines = dline.unit_map(CELL)
    want = cell_placement()
    assert {b: set(nodes[b]) for b in range(7)} == want
    # binary weights: bit b's switch fins are 2 ** b times bit 0's
    w0 = sum(nodes[0].values())
    assert [sum(nodes[b].values()) for b in range(7)] == [w0 * 2 ** b for b in range(7)]
    for b in range(7):
        assert lines[b]["eb"]["load"] > lines[b]["en"]["load"] > 0
        assert min(lines[b]["eb"]["p"], lines[b]["eb"]["n"], lines[b]["en"]["p"],
                   lines[b]["en"]["n"]) >= 1


def test_line_bounce_check():
    ok = [{"code": 0, "line_bounce": {"v(xdl_0.eb1)": 0.055, "v(xdl_0.en1)": 0.02}},
          {"code": 127, "line_bounce": {"v(xdl_0.en0)": 0.026}}]
    assert dline.check_line_bounce(ok) == pytest.approx(0.055)
    high = [ok[0], {"code": 127, "line_bounce": {"v(xdl_0.en0)": dline.BOUNCE_SHARE *
                                                 dline.SET_TOL}}]
    with pytest.raises(dline.MeasureError, match="en0"):
        dline.check_line_bounce(high)
    for bad in ({"code": 0, "line_bounce": {}}, {"code": 0},
                {"code": 0, "line_bounce": {"v(xdl_0.eb1)": float("nan")}}):
        with pytest.raises(dline.MeasureError):
            dline.check_line_bounce([ok[0], bad])


def test_settle_estimates_known_answer():
    lines = {0: {"eb": {"load": 4, "p": 1, "n": 2}, "en": {"load": 1, "p": 2, "n": 1}},
             6: {"eb": {"load": 150, "p": 8, "n": 13}, "en": {"load": 64, "p": 13, "n": 8}}}
    ends = [{"tau": list(np.arange(34) * 4e-12 + 2e-12)}]        # 4 ps a stage at code 0
    st = dline.settle_estimates(lines, ends)
    k, w = dline.SETTLE_PER_LOAD, dline.SETTLE_WIRE_FINS
    assert st[0] == pytest.approx(4e-12 * (dline.SETTLE_STAGES + k * ((4 + w) / 1 + (1 + w) / 1)))
    assert st[6] == pytest.approx(4e-12 * (dline.SETTLE_STAGES +
                                           k * ((150 + w) / 8 + (64 + w) / 8)))
    assert st[3] == pytest.approx(4e-12 * dline.SETTLE_STAGES)   # a bit without units
    # the cell's lines: bits 0..5 turning off took at most 4.9 .. 5.9 stages at tt and ss, bit 6
    # turning on 4.6
    _, cell = dline.unit_map(CELL)
    st = dline.settle_estimates(cell, ends)
    for b, took in enumerate([4.9, 5.9, 5.0, 5.4, 5.1, 5.1, 4.6]):
        assert took * 4e-12 <= st[b] <= (took + 3.5) * 4e-12


# ---- the table from fewer codes (structure_codes, stage_sum)

def test_enabled_fins_known_codes():
    nodes = placement()
    u = dline.enabled_fins(0, nodes)
    assert u[0] == -1 and u[dline.E1] == -1 and u[1:33] == [0] * 32
    assert dline.enabled_fins(127, nodes)[1:33] == [4] * 31 + [3]
    u = dline.enabled_fins(64 + 16 + 1, nodes)         # bit 6 everywhere, bit 4 d1..d16, bit 0 d31
    assert u[1:17] == [3] * 16 and u[17:31] == [2] * 14 and u[31] == 3 and u[32] == 2


def nodes_of(placement_sets, fins=2):
    """unit_map's nodes for a placement given as bit -> set of chain nodes (bit 6: two units)."""
    return {b: {n: fins * (2 if b == 6 else 1) for n in ns} for b, ns in placement_sets.items()}


def uncovered(codes, nodes, context):
    """(code, stage) pairs whose window no code of `codes` matches bit for bit: the same setting
    of every bit with units in the stage's window and of the uniform bits."""
    _, uniform, others = dline._bits_of(nodes)
    miss = []
    for n, w in enumerate(dline.window_bits(nodes, context)):
        mask = sum(1 << b for b in list(w) + uniform)
        seen = {m & mask for m in codes}
        miss += [(c, n) for c in range(128) if c & mask not in seen]
    return miss


@pytest.mark.parametrize("context, count", [(1, 16), (2, 32), (3, 32)])
def test_structure_codes_cover_every_window_of_the_cell(context, count):
    nodes, _ = dline.unit_map(CELL)
    codes = dline.structure_codes(nodes, context)
    assert len(codes) == count and len(set(codes)) == count and codes[0] == 0
    assert uncovered(codes, nodes, context) == []
    # the same through stage_sum's own matching (enabled fins on each window)
    prof = {c: dline._profile(c, nodes) for c in range(128)}
    for n in range(dline.STAGES):
        lo, hi = dline._window(n, context)
        got = {tuple(prof[m][lo:hi + 1]) for m in codes}
        assert all(tuple(prof[c][lo:hi + 1]) in got for c in range(128))
    # a step that changes bit 5 or 6 changes nothing else; the others change few bits
    for a, b in zip(codes, codes[1:]):
        if (a ^ b) & 0b1100000:
            assert bin(a ^ b).count("1") == 1
    assert sum(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:])) <= 2 * len(codes)
    # one window of three nodes less: half the codes; one node more: the same codes
    assert len(dline.covering_patterns(nodes, 1)) == 4
    assert len(dline.covering_patterns(nodes, 2)) == len(dline.covering_patterns(nodes, 3)) == 8
    assert dline.structure_codes(nodes) == dline.structure_codes(nodes, 2)


def test_structure_codes_of_a_stretch_placement():
    # bits 4..0 on stretches along the line (d1..d16, d17..d24, d25..d28, d29..d30, d31): every
    # pair of neighbouring stretches in each of its four states at each uniform setting
    nodes = placement()
    codes = dline.structure_codes(nodes, 2)
    assert sorted(codes) == sorted([0, 10, 21, 31, 63, 53, 42, 32, 64, 74, 85, 95, 127, 117,
                                    106, 96])
    assert codes[:8] == [0, 10, 31, 21, 53, 63, 42, 32] and codes[8] == 96
    assert uncovered(codes, nodes, 2) == []
    with pytest.raises(dline.MeasureError):
        dline.structure_codes({b: {} for b in range(7)})


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("context", [1, 2])
def test_structure_codes_cover_a_synthetic_placement(seed, context):
    # bits 0..4 each on random nodes (one or two bits on a node, some nodes bare), bit 5 on
    # every node, bit 6 on all but d32 (so it is no uniform bit)
    rng = np.random.default_rng(seed)
    sets = {b: set() for b in range(7)}
    for n in range(1, 33):
        for b in rng.choice(5, size=int(rng.integers(0, 3)), replace=False):
            sets[int(b)].add(n)
    sets[5], sets[6] = set(range(1, 33)), set(range(1, 32))
    nodes = nodes_of({b: s for b, s in sets.items() if s})
    codes = dline.structure_codes(nodes, context)
    assert uncovered(codes, nodes, context) == [] and codes[0] == 0
    assert len(set(codes)) == len(codes) < 128


def test_covering_patterns_take_the_greedy_cover_when_the_search_is_long(monkeypatch):
    nodes, _ = dline.unit_map(CELL)
    monkeypatch.setattr(dline, "COVER_SEARCH", 1)
    pats = dline.covering_patterns(nodes, 2)
    assert pats[0] == 0 and len(pats) >= 8
    codes = dline.structure_codes(nodes, 2)
    assert uncovered(codes, nodes, 2) == []


def synthetic_arrivals(code, nodes, far=0.0, two=0.02, i_prev=0.1):
    """Arrivals (s) of a line whose stage delays are a known function of each stage's window:
    4 ps + 1 ps a fin on its node + 0.3 ps a fin on the node before + 0.05 ps x both on odd
    nodes + `two` ps a fin two nodes before (+ `far` ps a fin three nodes before, outside the
    window); dqs_i 30 ps + 0.2 ps a fin on d32 (+ `i_prev` a fin on d31) after e1, dqs_q 40 ps
    more."""
    u = [max(x, 0) for x in dline.enabled_fins(code, nodes)]
    a, t = [], 0.0
    for n in range(len(dline.NODES)):
        e = [u[n - k] if n - k >= 0 else 0 for k in range(4)]
        t += (4 + e[0] + 0.3 * e[1] + 0.05 * e[0] * e[1] * (n % 2) + two * e[2] +
              far * e[3]) * 1e-12
        a.append(t)
    i = t + (30 + 0.2 * u[32] + i_prev * u[31]) * 1e-12
    return a + [i, i + (40 + 0.1 * u[32]) * 1e-12]


def test_stage_sum_known_answer_from_the_structure_codes():
    nodes = placement()
    meas = {c: synthetic_arrivals(c, nodes) for c in dline.structure_codes(nodes, 2)}
    pred, used = dline.stage_sum(meas, nodes, context=2)
    assert sorted(pred) == list(range(128))
    for c in range(128):
        want = synthetic_arrivals(c, nodes)
        assert pred[c][0] == pytest.approx(want[-2], abs=1e-18)
        assert pred[c][1] == pytest.approx(want[-1], abs=1e-18)
    assert used[21] == 1 and used[5] >= 2
    # a dependence beyond the window is not in the sums: the table moves
    far = {c: synthetic_arrivals(c, nodes, far=0.5) for c in meas}
    pf, _ = dline.stage_sum(far, nodes, context=2)
    assert max(abs(pf[c][0] - synthetic_arrivals(c, nodes, far=0.5)[-2])
               for c in range(128)) > 0.2e-12


@pytest.mark.parametrize("context", [1, 2, 3])
def test_stage_sum_known_answer_on_the_cell_placement(context):
    nodes, _ = dline.unit_map(CELL)
    kw = {1: {"two": 0.0, "i_prev": 0.0}, 2: {}, 3: {"far": 0.1}}[context]   # within the window
    meas = {c: synthetic_arrivals(c, nodes, **kw) for c in dline.structure_codes(nodes, context)}
    pred, _ = dline.stage_sum(meas, nodes, context=context)
    for c in range(128):
        want = synthetic_arrivals(c, nodes, **kw)
        assert pred[c][0] == pytest.approx(want[-2], abs=1e-18)
        assert pred[c][1] == pytest.approx(want[-1], abs=1e-18)
    if context == 1:
        # two nodes back is outside a one-node window: the table moves
        meas = {c: synthetic_arrivals(c, nodes, two=0.4) for c in meas}
        pred, _ = dline.stage_sum(meas, nodes, context=1)
        assert max(abs(pred[c][0] - synthetic_arrivals(c, nodes, two=0.4)[-2])
                   for c in range(128)) > 0.2e-12


def test_stage_sum_of_the_cell_fails_where_a_window_is_not_measured():
    # the default context on the cell: each of the 32 codes is the only one with its setting of
    # some four-node window, so without it that window is not determined
    nodes, _ = dline.unit_map(CELL)
    codes = dline.structure_codes(nodes)
    meas = {c: synthetic_arrivals(c, nodes, far=0.1) for c in codes}
    for drop in (codes[1], codes[17], codes[-1]):
        with pytest.raises(dline.MeasureError, match="no measured code"):
            dline.stage_sum({c: a for c, a in meas.items() if c != drop}, nodes)
    garbled = dict(meas)
    garbled[codes[3]] = meas[codes[3]][:20]
    with pytest.raises(dline.MeasureError, match="finite arrivals"):
        dline.stage_sum(garbled, nodes)
    garbled[codes[3]] = meas[codes[3]][:-1] + [float("inf")]
    with pytest.raises(dline.MeasureError, match="finite arrivals"):
        dline.stage_sum(garbled, nodes)


def test_stage_sum_measured_codes_keep_their_own():
    nodes = placement()
    meas = {c: synthetic_arrivals(c, nodes) for c in dline.structure_codes(nodes)}
    meas[10] = list(np.array(meas[10]) + 1e-12)       # one code 1 ps late everywhere
    pred, _ = dline.stage_sum(meas, nodes, codes=[10, 21])
    assert pred[10][0] == pytest.approx(synthetic_arrivals(10, nodes)[-2] + 1e-12, abs=1e-18)
    assert pred[21][0] == pytest.approx(synthetic_arrivals(21, nodes)[-2], abs=1e-18)


def test_stage_sum_fails_without_a_matching_code_or_on_bad_input():
    nodes = placement()
    meas = {c: synthetic_arrivals(c, nodes) for c in dline.structure_codes(nodes, 2)}
    short = {c: a for c, a in meas.items() if c != 21}   # no code with bit 4 set and bit 3 clear
    with pytest.raises(dline.MeasureError):
        dline.stage_sum(short, nodes, context=2)
    bad = dict(meas)
    bad[10] = meas[10][:-1]
    with pytest.raises(dline.MeasureError):
        dline.stage_sum(bad, nodes)
    bad[10] = meas[10][:-1] + [float("nan")]
    with pytest.raises(dline.MeasureError):
        dline.stage_sum(bad, nodes)
    with pytest.raises(dline.MeasureError):
        dline.stage_sum({}, nodes)


# ---- the first edge and the fixed-code runs' length

def test_settled_edge_known_runs():
    # fixed-code runs at codes 0 and 127 at tt (ps, edges 1..6; the line with its units on
    # stretches)
    assert dline.settled_edge([143.331, 143.320, 143.320, 143.320, 143.320, 143.320]) == 2
    assert dline.settled_edge([343.866, 343.897, 343.865, 343.876, 343.875, 343.875]) == 3
    # ss with doubled wires at code 127: edge 4 is 0.047 ps off
    assert dline.settled_edge([683.526, 666.869, 672.334, 672.501, 672.438, 672.454]) == 5
    # an edge off after settled ones counts: the settled stretch must reach edge 6
    assert dline.settled_edge([100.0, 100.0, 100.0, 100.5, 100.0, 100.0]) == 5
    assert dline.settled_edge([100.0, 100.0, 100.0, 100.0, 100.3, 100.0]) == 6
    with pytest.raises(dline.MeasureError):
        dline.settled_edge([100.0] * 5)
    with pytest.raises(dline.MeasureError):
        dline.settled_edge([100.0] * 5 + [float("nan")])


@pytest.mark.parametrize("order", [1, -1])
def test_first_edge_is_the_later_of_the_two_runs(order):
    ends = [{"settled_edge": 2}, {"settled_edge": 5}][::order]
    assert dline.first_edge_from(ends) == 5
    assert dline.first_edge_from([{"settled_edge": 9}]) == dline.FIRST_EDGE


def test_runs_end_clear_of_a_rising_clk_edge():
    for k in (2, 7, 40):
        mid = dline.clk_edge_time(k)
        assert dline.clear_of_clk_edge(mid) == pytest.approx(mid + dline.CLK_CLEAR)
        assert dline.clear_of_clk_edge(mid + 15e-12) == pytest.approx(mid + dline.CLK_CLEAR)
        for t in (mid - 1e-12, mid + dline.CLK_CLEAR + 1e-12, mid + T / 2):
            assert dline.clear_of_clk_edge(t) == t
    assert dline.clear_of_clk_edge(100e-12) == 100e-12          # before the regular edges


def test_plan_from_an_earlier_first_edge():
    codes = list(range(10))
    arr = stage_arrival(placement())
    settle = {b: 10e-12 * (b + 1) for b in range(7)}
    js6, ts6, stop6 = dline.plan(codes, arr, 560e-12, FIRST, settle)
    js3, ts3, stop3 = dline.plan(codes, arr, 560e-12, FIRST, settle, first_edge=3)
    assert js3[0] == 3 and js6[0] == 6
    assert np.diff(js3).tolist() == np.diff(js6).tolist()     # the same holds, 3 periods earlier
    assert np.array(ts3[1:]) == pytest.approx(np.array(ts6[1:]) - 3 * T, abs=1e-15)
    assert stop3 == pytest.approx(stop6 - 3 * T, abs=1e-15)
    for bad in (1, 7):
        with pytest.raises(dline.MeasureError):
            dline.plan(codes, arr, 560e-12, FIRST, settle, first_edge=bad)


def test_fixed_decks_end_after_their_own_last_arrival(tmp_path):
    h, n = tmp_path / "h.spice", tmp_path / "n.sp"
    _, _, stop0 = dline.fixed_deck(0, str(h), str(n))
    _, _, stop127 = dline.fixed_deck(127, str(h), str(n))
    edge6 = dline.clk_edge_time(6)
    assert stop0 == pytest.approx(edge6 + dline.FIXED_TAIL_0)
    # 0.85 ns is 16.7 ps after a rising clk source edge: the run ends clear of it
    assert stop127 == pytest.approx(dline.clk_edge_time(11) + dline.CLK_CLEAR)
    assert edge6 + dline.FIXED_TAIL < stop127 < edge6 + dline.FIXED_TAIL + 30e-12
    # ss with doubled wires: edge 6 reached dqs_q 309 ps (code 0) and 746 ps (code 127) after
    assert stop0 - edge6 > 309e-12 + 60e-12 and stop127 - edge6 > 746e-12 + 60e-12


# ---- table()'s sweep: measured edges paired by their expected delays, a clean edge before each

def test_pair_expected_survives_a_merged_pulse_and_catches_a_lost_edge():
    ck = 40e-12 + T * np.arange(10)
    d = np.full(10, 300e-12)
    out = ck + d
    out[4] -= 0.6 * T                       # an edge moved by a switch, more than half a period
    merged = np.delete(out, 5)              # and the next pulse merged with it at this node
    e = {"ck": ck, "out": {"i": merged, 3: merged - 200e-12}}
    expect = lambda c: {"i": 300e-12 + 1e-12 * c, 3: 100e-12}      # noqa: E731
    got = dline.pair_expected(e, [2, 5], [3, 8], expect)
    assert got["i"][2] == pytest.approx(300e-12, abs=1e-18)         # clk edge 3
    assert got["i"][7] == pytest.approx(300e-12, abs=1e-18)         # clk edge 8, after the merge
    assert got[3][7] == pytest.approx(100e-12, abs=1e-18)
    assert np.isnan(got["i"][4]) and np.isnan(got["i"][5])
    # order-based pairing would have taken the next clk edge's output for clk edge 8
    assert dline.pair(ck, merged, T, jumps=False)[7] == pytest.approx(300e-12 + T, abs=1e-18)
    # the nearest output edge a quarter period or more from where it is expected: lost there
    far = lambda c: {"i": 300e-12 - 0.3 * T, 3: 100e-12}          # noqa: E731
    with pytest.raises(dline.MeasureError):
        dline.pair_expected(e, [2], [3], far)
    with pytest.raises(dline.MeasureError):
        dline.pair_expected(e, [2], [11], expect)                   # no such clk edge
    with pytest.raises(dline.MeasureError):
        dline.pair_expected({"ck": ck, "out": {"i": np.array([])}}, [2], [3], expect)


def test_structure_sweep_held_longer_only_where_the_line_settles_after_edge_4():
    assert [dline.structure_extra(j) for j in (2, 3, 4, 5, 6)] == [0, 0, 0, dline.SLOW_EXTRA,
                                                                    dline.SLOW_EXTRA]


def test_held_longer_keeps_each_switch_after_the_previous_measured_edge():
    codes = [0, 1, 3, 2, 6]
    tau_lo = np.arange(34) * 4e-12 + 4e-12
    tau_hi = tau_lo + np.arange(34) * 6e-12
    arr = dline.Arrival(tau_lo, tau_hi, placement(), tails(tau_lo), tails(tau_hi, 6e-12))
    settle = {b: 10e-12 * (b + 1) for b in range(7)}
    js, ts, stop = dline.plan(codes, arr, 560e-12, FIRST, settle, first_edge=4)
    assert dline.held_longer(js, ts, stop, 0) == (js, ts, stop)
    js2, ts2, stop2 = dline.held_longer(js, ts, stop, 2)
    assert js2[0] == js[0] == 4 and ts2[0] == ts[0]
    assert (np.diff(js2) == np.diff(js) + 2).all()                  # two periods more a code
    for n in range(1, len(codes)):
        # the switch as far after the previous measured edge as planned ...
        assert ts2[n] - dline.clk_edge_time(js2[n - 1]) == pytest.approx(
            ts[n] - dline.clk_edge_time(js[n - 1]), abs=1e-18)
        # ... and two periods further from its own measured edge
        assert dline.clk_edge_time(js2[n]) - ts2[n] == pytest.approx(
            dline.clk_edge_time(js[n]) - ts[n] + 2 * T, abs=1e-18)
    assert stop2 == pytest.approx(stop + 4 * 2 * T, abs=1e-18)
    assert dline.clear_of_clk_edge(stop2) == stop2
    deck, _, js3, ts3, stop3 = dline.sweep_deck(codes, "h.spice", "n.sp", arr, 560e-12, FIRST,
                                                settle, 4, extra=2)
    assert js3 == js2 and ts3 == pytest.approx(ts2, abs=1e-18) and stop3 == stop2
    assert f"tran 1p {stop2 * 1e12:.1f}p" in deck
    for bad in ((js, ts, stop, -1), (js, ts[:-1], stop, 1), ([], [], stop, 1)):
        with pytest.raises(dline.MeasureError):
            dline.held_longer(*bad)


def fake_runs(monkeypatch, settled):
    """table()'s runs replaced: fixed-code runs settled from clk edge `settled`, and a sweep that
    records its codes and extra periods and gives synthetic_arrivals on the cell's placement."""
    nodes, _ = dline.unit_map(CELL)
    seen = []

    def run_fixed(run_dir, header_path, netlist_path, vdd, code, reuse=False):
        a = synthetic_arrivals(code, nodes)
        return {"code": code, "delay_ps": a[-2] * 1e12, "edges_ps": [a[-2] * 1e12] * 3,
                "settled_edge": settled, "line_bounce": {"v(xdl_0.eb0)": 0.03},
                "q_minus_i_ps": (a[-1] - a[-2]) * 1e12, "tau": a[:34], "q": a[-1],
                "tail": tails(a[:34])}

    def run_sweep(run_dir, header_path, netlist_path, vdd, codes, plan_args, tag, reuse=False,
                  cautious=False, all_nodes=False, expect=None, extra=0):
        seen.append({"codes": list(codes), "extra": extra, "all_nodes": all_nodes})
        arr = {c: synthetic_arrivals(c, nodes) for c in codes}
        tab = {c: (a[-2] * 1e12, (a[-1] - a[-2]) * 1e12) for c, a in arr.items()}
        return tab, {"after_prev": 10e-12, "before_edge": 40e-12}, 1e-9, [], arr
    monkeypatch.setattr(dline, "run_fixed", run_fixed)
    monkeypatch.setattr(dline, "run_sweep", run_sweep)
    return nodes, seen


@pytest.mark.parametrize("settled, extra", [(3, 0), (4, 0), (5, dline.SLOW_EXTRA)])
def test_table_sweeps_the_structure_codes_held_longer_where_the_line_settles_late(
        tmp_path, monkeypatch, settled, extra):
    nodes, seen = fake_runs(monkeypatch, settled)
    r = dline.table(str(tmp_path), str(tmp_path / "h.spice"), CELL, "tt", jobs=2, vdd=VDD)
    assert seen == [{"codes": dline.structure_codes(nodes), "extra": extra, "all_nodes": True}]
    assert r["extra_periods"] == extra and r["measured_codes"] == sorted(seen[0]["codes"])
    assert ("periods after its planned edge" in r["table_from"]) == bool(extra)
    for c in (0, 21, 100, 127):
        assert r["delay_ps"][c] == pytest.approx(synthetic_arrivals(c, nodes)[-2] * 1e12,
                                                 abs=1e-6)
    # the bench's own sweep of every code is never held longer
    seen.clear()
    dline.sweep(str(tmp_path / "b"), str(tmp_path / "h.spice"), CELL, "tt", jobs=2, vdd=VDD)
    assert [x["extra"] for x in seen] == [0, 0]
    assert sorted(c for x in seen for c in x["codes"]) == list(range(128))
