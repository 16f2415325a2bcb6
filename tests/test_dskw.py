"""Tests of the dskw bench's measurements (catrak/dskw.py): the figures of synthetic delay tables
(a known step, a planted reversal, a step twice too large), edge delays and skews on synthetic
waveforms with known answers, the assembly of the two decks' results, the deck's text, and missing
or garbled inputs."""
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
    for codes, dv in dskw.PARTS:
        cps = dskw.copies(codes, dv)
        meas = []
        for c, v in cps:
            d = 25 + step * c - sens * v * 1e3
            meas.append(fake_meas(d, 0.25 if c == skew_at and v == 0 else 0.01))
        res.append((cps, meas))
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
    cps, meas = res[0]
    res[0] = (cps[:-1], meas[:-1])        # a supply copy gone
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
    codes = sorted(c for part, _ in dskw.PARTS for c in part)
    assert codes == list(range(dskw.N_CODES))
    assert sorted(dv for _, dv in dskw.PARTS) == [-dskw.DVDD, dskw.DVDD]
