"""Tests of the dskw bench's measurements (catrak/dskw.py): the figures of synthetic delay tables
(a known step, a planted reversal, a step twice too large), edge delays and skews on synthetic
waveforms with known answers, the stepping decks' schedule, text and reading (codes stepped on
synthetic waveforms; a code line that moves inside a read window, or an unsettled code, fails),
the assembly of the four decks' results, the decks' text, and missing or garbled inputs."""
import numpy as np
import pytest

from catrak import dskw

VDD = 0.7
T = 1 / 6e9


def table(step=0.4, base=25.0):
    return [base + step * c for c in range(dskw.N_CODES)]


# ---- figures of delay tables

def test_figures_known_step():
    f = dskw.figures({"ir": table(0.4), "if": table(0.4, 26.0)})
    assert f["step_max_ps"] == pytest.approx(0.4)
    assert f["step_min_ps"] == pytest.approx(0.4)
    assert f["range_ps"] == pytest.approx(63 * 0.4)
    assert f["reversals"] == 0


def test_figures_planted_reversal_found():
    d = table(0.4)
    d[40] = d[39] - 0.05          # 39 -> 40 goes back
    f = dskw.figures({"ir": d})
    assert f["reversals"] == 1
    assert f["step_min_ps"] == pytest.approx(-0.05)
    assert f["step_max_ps"] == pytest.approx(0.85)      # 40 -> 41 takes up the difference


def test_figures_flat_step_is_a_reversal():
    d = table(0.4)
    d[10] = d[9]
    assert dskw.figures({"ir": d})["reversals"] == 1


def test_figures_factor_two_step_caught():
    d = table(0.4)
    for c in range(33, 64):
        d[c] += 0.4               # step 32 -> 33 twice the others
    f = dskw.figures({"ir": d})
    assert f["step_max_ps"] == pytest.approx(0.8)
    assert f["step_max_at"]["ir"] == 32
    assert f["step_max_ps"] > 0.63     # over tt's limit: the row would fail


def test_figures_worst_over_tables_in_both_orders():
    a, b = table(0.4), table(0.4)
    b[20] += 0.3
    for order in (("ir", "qr"), ("qr", "ir")):
        tabs = {order[0]: a if order[0] == "ir" else b, order[1]: b if order[1] == "qr" else a}
        f = dskw.figures(tabs)
        assert f["step_max_ps"] == pytest.approx(0.7)
        assert f["step_min_ps"] == pytest.approx(0.1)
        assert f["range_ps"] == pytest.approx(63 * 0.4)     # from ir


def test_figures_bad_tables_fail():
    with pytest.raises(dskw.MeasureError):
        dskw.figures({})
    with pytest.raises(dskw.MeasureError):
        dskw.figures({"ir": table()[:63]})
    d = table()
    d[5] = float("nan")
    with pytest.raises(dskw.MeasureError):
        dskw.figures({"ir": d})


def test_iq_skew_max_picks_largest_magnitude():
    assert dskw.iq_skew_max([0.1, -0.25, 0.2]) == pytest.approx(0.25)
    assert dskw.iq_skew_max([-0.1, 0.25, -0.2]) == pytest.approx(0.25)
    with pytest.raises(dskw.MeasureError):
        dskw.iq_skew_max([])
    with pytest.raises(dskw.MeasureError):
        dskw.iq_skew_max([0.1, float("inf")])


# ---- waveforms with known answers

def square(t, t0, delay=0.0, edge=10e-12):
    """A 6 GHz square wave 0..VDD whose first rising mid-point is at t0 + delay (linear edges)."""
    ph = np.mod(t - (t0 + delay) + edge / 2, T)
    v = np.where(ph < edge, ph / edge, np.where(ph < T / 2, 1.0,
                 np.where(ph < T / 2 + edge, 1.0 - (ph - T / 2) / edge, 0.0)))
    v = np.where(t < t0 + delay - edge / 2, 0.0, v)
    return VDD * v


def waves(d_i=25e-12, d_q=25e-12, fall_extra=0.0):
    t = np.arange(0, 600e-12, 0.25e-12)
    t0 = 40e-12
    di = square(t, t0)
    dq = square(t, t0 + T / 4)
    oi = square(t, t0, d_i)
    oq = square(t, t0 + T / 4, d_q)
    if fall_extra:
        # shift oi's falling edges only: a wave high fall_extra longer
        oi = np.maximum(oi, square(t, t0, d_i + fall_extra))
    return t, (di, dq, oi, oq)


def test_measure_copy_known_delays_and_skew():
    t, w = waves(25e-12, 25.2e-12)
    r = dskw.measure_copy(t, w, VDD)
    assert r["ir"] == pytest.approx(25.0, abs=1e-3)
    assert r["if"] == pytest.approx(25.0, abs=1e-3)
    assert r["qr"] == pytest.approx(25.2, abs=1e-3)
    assert r["skew_r"] == pytest.approx(0.2, abs=1e-3)       # sign: oq later than its input
    assert r["skew_f"] == pytest.approx(0.2, abs=1e-3)
    assert r["in_q_minus_i_r"] == pytest.approx(T / 4 * 1e12, abs=1e-3)
    assert r["settle_dev_ps"] == pytest.approx(0.0, abs=1e-3)
    assert r["slew_r"] == pytest.approx(6.0, abs=0.01)        # 20-80 % of a 10 ps linear edge
    assert r["slew_in_r"] == pytest.approx(6.0, abs=0.01)
    assert r["slew_in_f"] == pytest.approx(6.0, abs=0.01)


def test_measure_copy_skew_sign_swapped():
    t, w = waves(25.2e-12, 25e-12)
    assert dskw.measure_copy(t, w, VDD)["skew_r"] == pytest.approx(-0.2, abs=1e-3)


def test_measure_copy_falling_edge_separate():
    t, w = waves(25e-12, 25e-12, fall_extra=3e-12)
    r = dskw.measure_copy(t, w, VDD)
    assert r["ir"] == pytest.approx(25.0, abs=1e-3)
    assert r["if"] == pytest.approx(28.0, abs=1e-3)
    assert r["skew_f"] == pytest.approx(-3.0, abs=1e-3)


def test_measure_copy_missing_edge_fails():
    t, (di, dq, oi, oq) = waves()
    with pytest.raises(dskw.MeasureError):
        dskw.measure_copy(t, (di, dq, np.zeros_like(oi), oq), VDD)
    with pytest.raises(dskw.MeasureError):
        dskw.measure_copy(t[:200], (di[:200], dq[:200], oi[:200], oq[:200]), VDD)


def test_crossings_garbled_input_fails():
    with pytest.raises(dskw.MeasureError):
        dskw.crossings([0, 1, 2], [0, 1], 0.5, True)
    with pytest.raises(dskw.MeasureError):
        dskw.crossings([0, 1, 2], [0, float("nan"), 1], 0.5, True)


# ---- assembly and the data file

def fake_meas(d, skew=0.0, dev=0.0):
    return {"ir": d, "if": d + 1, "qr": d, "qf": d + 1, "skew_r": skew, "skew_f": -skew,
            "in_q_minus_i_r": 41.67, "in_q_minus_i_f": 41.67, "settle_dev_ps": dev,
            "slew_r": 12.0, "slew_f": 13.0, "slew_in_r": 9.0, "slew_in_f": 9.5}


def fake_results(step=0.4, sens=0.1, skew_at=None):
    res = []
    for codes in dskw.PARTS:
        cps = [(c, 0.0) for c in codes]
        res.append((cps, [fake_meas(25 + step * c, 0.25 if c == skew_at else 0.01)
                          for c, _ in cps]))
    for dv in dskw.SUPPLY_PARTS:
        cps = dskw.copies([], dv)
        res.append((cps, [fake_meas(25 + step * c - sens * v * 1e3, 0.01) for c, v in cps]))
    return res


def test_assemble_known():
    r = dskw.assemble(fake_results(), VDD)
    assert r["step_max_ps"] == pytest.approx(0.4)
    assert r["reversals"] == 0
    assert r["range_ps"] == pytest.approx(25.2)
    assert r["supply_ps_per_mv"]["0"] == pytest.approx(0.1)
    assert r["supply_ps_per_mv"]["63"] == pytest.approx(0.1)
    assert r["iq_skew_max_ps"] == pytest.approx(0.01)
    assert dskw.assemble(fake_results(skew_at=50), VDD)["iq_skew_max_ps"] == pytest.approx(0.25)


def test_assemble_missing_code_or_unsettled_fails():
    res = fake_results()
    cps, meas = res[1]
    res[1] = (cps[1:], meas[1:])          # code 32 gone
    with pytest.raises(dskw.MeasureError):
        dskw.assemble(res, VDD)
    res = fake_results()
    res[0][1][3]["settle_dev_ps"] = 0.2
    with pytest.raises(dskw.MeasureError):
        dskw.assemble(res, VDD)
    res = fake_results()
    res[3][1][0]["settle_dev_ps"] = 0.2   # a supply copy unsettled
    with pytest.raises(dskw.MeasureError):
        dskw.assemble(res, VDD)
    res = fake_results()
    cps, meas = res[2]
    res[2] = (cps[:-1], meas[:-1])        # a supply copy gone
    with pytest.raises(dskw.MeasureError):
        dskw.assemble(res, VDD)
    res = fake_results()
    res[1] = (res[1][0] + [(5, 0.0)], res[1][1] + [fake_meas(27.0)])     # code 5 twice
    with pytest.raises(dskw.MeasureError):
        dskw.assemble(res, VDD)


def test_analyse_reads_data_file(tmp_path):
    cps = [(0, 0.0), (1, 0.0)]
    t, w0 = waves(25e-12, 25e-12)
    _, w1 = waves(25.5e-12, 25.6e-12)
    names = dskw.saves(2)
    cols = [t] + list(w0) + list(w1)
    p = tmp_path / "dskw.txt"
    with open(p, "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    r = dskw.analyse(str(p), cps, VDD)
    assert r[0]["ir"] == pytest.approx(25.0, abs=1e-3)
    assert r[1]["ir"] == pytest.approx(25.5, abs=1e-3)
    assert r[1]["skew_r"] == pytest.approx(0.1, abs=1e-3)
    # garbled: a short line
    with open(p, "a") as f:
        f.write("1e-9 0.1\n")
    with pytest.raises(dskw.MeasureError):
        dskw.analyse(str(p), cps, VDD)
    with pytest.raises(dskw.MeasureError):
        dskw.analyse(str(tmp_path / "none.txt"), cps, VDD)


def test_deck_text_codes_and_supplies():
    cps = dskw.copies([0, 5, 63], -0.02)
    text, sv = dskw.deck_text(cps, "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert "Xcp_1 pi pq hi 0 hi 0 0 0 di_1 dq_1 oi_1 oq_1 vdrv vdrv 0 tb_dskw_copy" in lines
    assert "Xcp_2 pi pq hi hi hi hi hi hi di_2 dq_2 oi_2 oq_2 vdrv vdrv 0 tb_dskw_copy" in lines
    assert "Vcell_3 vcell_3 0 {vdd+(-0.0200)}" in lines         # code 0 at vdd - 20 mV
    assert "Xcp_4 pi pq hi hi hi hi hi hi di_4 dq_4 oi_4 oq_4 vdrv vcell_4 0 tb_dskw_copy" in lines
    assert len(sv) == 4 * 5
    assert "rusage all" in lines
    with pytest.raises(dskw.MeasureError):
        dskw.deck_text([(64, 0.0)], "/h", "/n")


def test_parts_cover_every_code_once():
    codes = sorted(c for part in dskw.PARTS for c in part)
    assert codes == list(range(dskw.N_CODES))
    assert sorted(dskw.SUPPLY_PARTS) == [-dskw.DVDD, dskw.DVDD]


# ---- the stepping decks

def test_schedule_edges_and_changes():
    rows, tstop = dskw.schedule([3, 4, 9])
    assert [r["code"] for r in rows] == [3, 4, 9]
    assert rows[0]["t_change"] is None
    for j, r in enumerate(rows):
        assert r["t_read"] == pytest.approx(dskw.T_FIRST + (3 * j + 1) * T)       # edge 3j + 2
        assert r["t_check"] == pytest.approx(r["t_read"] + T)
        if j:
            # 1.05 periods after the previous code's check edge, one period before the read edge
            assert r["t_change"] == pytest.approx(rows[j - 1]["t_check"] + dskw.CHANGE_AT * T)
            assert r["t_read"] - r["t_change"] == pytest.approx((2 - dskw.CHANGE_AT) * T)
    assert tstop == pytest.approx(rows[-1]["t_check"] + dskw.TAIL)
    assert dskw.TAIL > T          # past the last check edge's oq rising (0.98 T at ss, wl2)
    with pytest.raises(dskw.MeasureError):
        dskw.schedule([])
    with pytest.raises(dskw.MeasureError):
        dskw.schedule([0, 64])


def test_code_pwl_steps_only_changed_bits():
    rows, _ = dskw.schedule([31, 32])
    t = rows[1]["t_change"] * 1e12
    e = (rows[1]["t_change"] + dskw.CODE_EDGE) * 1e12
    assert dskw.code_pwl(rows, 5, "V") == f"0 0 {t:.3f}p 0 {e:.3f}p V"
    assert dskw.code_pwl(rows, 0, "V") == f"0 V {t:.3f}p V {e:.3f}p 0"
    rows, _ = dskw.schedule([1, 3])
    assert dskw.code_pwl(rows, 0, "V") == "0 V"           # bit 0 stays set


def test_step_deck_text():
    text, sv = dskw.step_deck_text([0, 1], "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert "Xcp pi pq c0 c1 c2 c3 c4 c5 di dq oi oq vdrv vdrv 0 tb_dskw_copy" in lines
    assert sum(ln.startswith("Vc") for ln in lines) == 6
    assert any(ln.startswith("Vc0 c0 0 PWL(0 0 ") and ln.endswith("{vdd})") for ln in lines)
    assert "Vc1 c1 0 PWL(0 0)" in lines
    assert sv == dskw.STEP_SAVES and "v(xcp.s5)" in sv
    assert "rusage all" in lines
    assert text.count("tb_dskw_copy") == 2             # the comment line and one copy
    with pytest.raises(dskw.MeasureError):
        dskw.step_deck_text([0, 64], "/h", "/n")


T0 = dskw.T_FIRST + 20e-12          # the pins' rising mid-points follow the sources by 20 ps


def step_waves(codes, d_i, d_q, change_at=None, check_extra=0.0):
    """Synthetic stepping-deck vectors: pins at T0 (+ T/4 for q), each code's outputs delayed by
    d_i[j] / d_q[j] from its change to the next (check_extra added to code 0's i delay on its
    check edge), code lines stepping at the schedule's changes (or at change_at[j])."""
    rows, tstop = dskw.schedule(codes)
    t = np.arange(0, tstop, 0.25e-12)
    di = square(t, T0)
    dq = square(t, T0 + T / 4)
    oi, oq = np.zeros_like(t), np.zeros_like(t)
    bounds = [0.0] + [r["t_change"] for r in rows[1:]] + [tstop + 1]
    for j in range(len(codes)):
        k = (t >= bounds[j]) & (t < bounds[j + 1])
        oi[k] = square(t, T0, d_i[j])[k]
        oq[k] = square(t, T0 + T / 4, d_q[j])[k]
    if check_extra:
        k = (t > rows[0]["t_check"]) & (t < rows[0]["t_check"] + T / 2)
        oi[k] = square(t, T0, d_i[0] + check_extra)[k]
    s = []
    for b in range(6):
        lv = np.full_like(t, VDD * ((codes[0] >> b) & 1))
        for j, r in enumerate(rows[1:], start=1):
            tc = r["t_change"] if change_at is None else change_at[j]
            new = VDD * ((codes[j] >> b) & 1)
            ramp = np.clip((t - tc) / dskw.CODE_EDGE, 0, 1)
            lv = np.where(t >= tc, lv + (new - lv) * ramp, lv)
        s.append(lv)
    return t, [di, dq, oi, oq], s


def test_measure_at_known_delays_by_time():
    codes = [5, 6]
    t, w, _ = step_waves(codes, [25e-12, 25.4e-12], [25.2e-12, 25.5e-12])
    rows, _ = dskw.schedule(codes)
    r0 = dskw.measure_at(t, w, VDD, rows[0]["t_read"])
    r1 = dskw.measure_at(t, w, VDD, rows[1]["t_read"])
    assert r0["ir"] == pytest.approx(25.0, abs=1e-3)
    assert r0["if"] == pytest.approx(25.0, abs=1e-3)
    assert r1["ir"] == pytest.approx(25.4, abs=1e-3)
    assert r1["qf"] == pytest.approx(25.5, abs=1e-3)
    assert r0["skew_r"] == pytest.approx(0.2, abs=1e-3)
    assert r1["skew_f"] == pytest.approx(0.1, abs=1e-3)
    assert r1["in_q_minus_i_r"] == pytest.approx(T / 4 * 1e12, abs=1e-3)
    assert r0["settle_dev_ps"] == pytest.approx(0.0, abs=1e-3)
    assert r0["slew_r"] == pytest.approx(6.0, abs=0.01)
    assert len(r0["windows"]) == 6
    a, e = r0["windows"][0]
    assert e - a == pytest.approx(dskw.GUARD + 25e-12, abs=1e-15)
    with pytest.raises(dskw.MeasureError):     # an edge where the sources put none
        dskw.measure_at(t, w, VDD, rows[0]["t_read"] + T / 2)


def test_measure_at_unsettled_code_seen():
    codes = [5, 6]
    t, w, _ = step_waves(codes, [25e-12, 25.4e-12], [25e-12, 25.4e-12], check_extra=0.2e-12)
    rows, _ = dskw.schedule(codes)
    assert dskw.measure_at(t, w, VDD, rows[0]["t_read"])["settle_dev_ps"] == \
        pytest.approx(0.2, abs=1e-3)


def test_check_code_lines():
    t = np.linspace(0, 1e-9, 1001)
    hi, lo = np.full_like(t, VDD), np.zeros_like(t)
    s = [hi, lo, hi, lo, lo, lo]              # code 5
    win = [(100e-12, 200e-12), (300e-12, 400e-12)]
    dskw.check_code_lines(t, s, 5, win, VDD)
    with pytest.raises(dskw.MeasureError):     # the wrong code
        dskw.check_code_lines(t, s, 6, win, VDD)
    moved = list(s)
    moved[1] = np.where(t > 350e-12, VDD, 0.0)  # s1 changes inside the second window
    with pytest.raises(dskw.MeasureError):
        dskw.check_code_lines(t, moved, 5, win, VDD)
    dskw.check_code_lines(t, moved, 5, win[:1], VDD)     # outside the first: fine there
    with pytest.raises(dskw.MeasureError):
        dskw.check_code_lines(t, s[:5], 5, win, VDD)
    bad = list(s)
    bad[2] = np.full(10, VDD)
    with pytest.raises(dskw.MeasureError):
        dskw.check_code_lines(t, bad, 5, win, VDD)


def write_step_file(p, t, w, s):
    with open(p, "w") as f:
        f.write(" ".join(["time"] + dskw.STEP_SAVES) + "\n")
        for row in zip(t, *w, *s):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_analyse_steps_file_and_change_in_read_window(tmp_path):
    codes = [5, 6, 7]
    d_i, d_q = [25e-12, 25.4e-12, 25.9e-12], [25.1e-12, 25.5e-12, 26e-12]
    t, w, s = step_waves(codes, d_i, d_q)
    p = tmp_path / "dskw.txt"
    write_step_file(p, t, w, s)
    r = dskw.analyse_steps(str(p), codes, VDD)
    assert [round(x["ir"], 3) for x in r] == [25.0, 25.4, 25.9]
    assert [round(x["qr"], 3) for x in r] == [25.1, 25.5, 26.0]
    assert all("windows" not in x for x in r)
    # the change into code 6 moved into code 5's check edge (its oi rising window)
    rows, _ = dskw.schedule(codes)
    early = [None, rows[0]["t_check"] + 30e-12, rows[2]["t_change"]]
    t, w, s = step_waves(codes, d_i, d_q, change_at=early)
    write_step_file(p, t, w, s)
    with pytest.raises(dskw.MeasureError, match="read window"):
        dskw.analyse_steps(str(p), codes, VDD)
    # garbled and missing files
    with open(p, "a") as f:
        f.write("1e-9 0.1\n")
    with pytest.raises(dskw.MeasureError):
        dskw.analyse_steps(str(p), codes, VDD)
    with pytest.raises(dskw.MeasureError):
        dskw.analyse_steps(str(tmp_path / "none.txt"), codes, VDD)
