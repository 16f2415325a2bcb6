"""The strobe's jitter in the lane (catrak.strobe_jitter): synthetic clocks and data with a known
jitter (sinusoidal, and random from a fixed seed) give the known TIE; correlated and uncorrelated
strobe/data pairs give the known split; missing or garbled waveforms fail. No simulation."""
import json
import os

import numpy as np
import pytest

from catrak import strobe_jitter as sj
from model.prbs import prbs7
from model.strobe import xtalk_tie

HERE = os.path.dirname(os.path.abspath(__file__))
UI = sj.UI
PS = 1e-12
VDD = 0.7
DT = 0.5e-12                 # the waveforms' time step
T_END = 12e-9
WINDOW = (1e-9, T_END - 0.2e-9)
RNG_SEED = 20261220


def grid():
    return np.arange(0.0, T_END, DT)


def ramps(t, rise, fall, lo, hi, edge=6e-12):
    """A waveform between lo and hi whose rising edges cross the middle at `rise` and falling ones
    at `fall` (linear ramps of `edge`, which must not overlap)."""
    pts = [(x - edge / 2, lo) for x in rise] + [(x + edge / 2, hi) for x in rise] + \
          [(x - edge / 2, hi) for x in fall] + [(x + edge / 2, lo) for x in fall]
    pts.sort()
    tp = np.array([p[0] for p in pts])
    vp = np.array([p[1] for p in pts])
    v0 = hi if rise[0] > fall[0] else lo
    return np.interp(t, np.concatenate([[t[0] - 1e-9], tp]), np.concatenate([[v0], vp]))


def clock(t, period, t_first, j_rise, j_fall, vdd=VDD):
    """A clock of `period`: rising edge k at t_first + k*period + j_rise(k), falling edge k half
    a period later + j_fall(k). Returns (v, rise times, fall times)."""
    n = int((t[-1] - t_first) / period) - 1
    k = np.arange(n)
    r = t_first + k * period + j_rise(k)
    f = t_first + (k + 0.5) * period + j_fall(k)
    return ramps(t, r, f, 0.0, vdd), r, f


def expected_tie(times, window=WINDOW):
    """The reference TIE: the times inside the window less their own least-squares line over the
    edge count (numpy.polyfit, apart from the module's code)."""
    x = times[(times >= window[0]) & (times <= window[1])]
    k = np.arange(x.size)
    return x - np.polyval(np.polyfit(k, x, 1), k)


def sine(amp, cycles_per_edge, phase=0.3):
    return lambda k: amp * np.sin(2 * np.pi * cycles_per_edge * k + phase)


def test_sinusoidal_clock_tie_known_pp_and_fitted_period():
    t = grid()
    period = 166.9e-12         # not 2 UI: the ideal clock's period must be fitted
    v, r, f = clock(t, period, 40e-12, sine(3.0 * PS, 0.0731), sine(1.0 * PS, 0.0517, 1.1))
    out = sj.clock_tie(t, v, VDD, WINDOW)
    rise, fall = out["rise"][1], out["fall"][1]
    assert rise["period"] == pytest.approx(period, rel=2e-5)
    assert fall["period"] == pytest.approx(period, rel=2e-5)
    np.testing.assert_allclose(rise["tie"], expected_tie(r), atol=0.01 * PS)
    np.testing.assert_allclose(fall["tie"], expected_tie(f), atol=0.01 * PS)
    # the sine's own peak to peak (2 x amplitude), within the fit's small trend removal
    assert np.ptp(rise["tie"]) == pytest.approx(6.0 * PS, rel=0.03)
    assert np.ptp(fall["tie"]) == pytest.approx(2.0 * PS, rel=0.03)
    # the high time: falling less rising, its spread from both sines
    inside = (r >= WINDOW[0]) & (f <= WINDOW[1])
    np.testing.assert_allclose(out["high"], (f - r)[inside], atol=0.01 * PS)
    assert np.ptp(out["high"]) > 6.0 * PS          # both sines add into the high time


def test_random_clock_tie_known_rms_fixed_seed():
    t = grid()
    rng = np.random.default_rng(RNG_SEED)
    jr = rng.normal(0.0, 1.5 * PS, 200)
    jf = rng.normal(0.0, 0.5 * PS, 200)
    v, r, f = clock(t, 2 * UI, 70e-12, lambda k: jr[k], lambda k: jf[k])
    out = sj.clock_tie(t, v, VDD, WINDOW)
    np.testing.assert_allclose(out["rise"][1]["tie"], expected_tie(r), atol=0.01 * PS)
    np.testing.assert_allclose(out["fall"][1]["tie"], expected_tie(f), atol=0.01 * PS)
    assert np.std(out["rise"][1]["tie"]) == pytest.approx(1.5 * PS, rel=0.15)
    assert np.std(out["fall"][1]["tie"]) == pytest.approx(0.5 * PS, rel=0.15)


def data_wave(t, bits, t_first, jit, amp=0.2):
    """outp - outn of NRZ bits (+-amp), bit n from t_first + n*UI; each edge moved by jit(time)."""
    b = np.asarray(bits)
    n = np.arange(1, b.size)
    ch = n[b[1:] != b[:-1]]
    te = t_first + ch * UI
    te = te + jit(te)
    up = b[ch] == 1
    return ramps(t, te[up], te[~up], -amp, amp, edge=15e-12), te, up


def lane_like(jit_strobe, jit_data, period=2 * UI, t_cki=30e-12):
    """cki, ckib (its inverse), outp - outn of PRBS7 whose edges sit half a UI from the sampling
    edges; jit_strobe and jit_data are functions of time."""
    t = grid()

    def jr(k):
        return jit_strobe(t_cki + k * period)

    def jf(k):
        return jit_strobe(t_cki + (k + 0.5) * period)
    cki, r, f = clock(t, period, t_cki, jr, jf)
    ckib = VDD - cki
    bits = prbs7(int(T_END / UI) + 8, 0x5D)
    dq, te, up = data_wave(t, bits, t_cki - UI / 2, jit_data)
    return t, cki, ckib, dq, r, f, te


def test_sampling_edges_are_cki_rise_and_ckib_rise():
    """cki rising and ckib rising (= cki falling) carry different jitters; the strobe's TIE is
    both of them, and ckib's rising edges are cki's falling ones (a swapped edge would differ)."""
    t = grid()
    v, r, f = clock(t, 2 * UI, 30e-12, sine(2.0 * PS, 0.0613), sine(0.5 * PS, 0.0411, 0.7))
    dq, _, _ = data_wave(t, prbs7(160, 0x33), 30e-12 - UI / 2, lambda x: 0.0 * x)
    m = sj.measure_run(t, v, VDD - v, dq, VDD, WINDOW)
    want = np.concatenate([expected_tie(r), expected_tie(f)])
    np.testing.assert_allclose(np.sort(m["s_tie"]), np.sort(want), atol=0.01 * PS)
    ck = m["clocks"]
    np.testing.assert_allclose(ck["ckib"]["rise"][1]["tie"], expected_tie(f), atol=0.01 * PS)
    np.testing.assert_allclose(ck["ckib"]["fall"][1]["tie"], expected_tie(r), atol=0.01 * PS)
    assert np.ptp(ck["cki"]["rise"][1]["tie"]) == pytest.approx(4.0 * PS, rel=0.03)
    assert np.ptp(ck["cki"]["fall"][1]["tie"]) == pytest.approx(1.0 * PS, rel=0.05)


def test_data_tie_known_jitter_and_groups():
    t = grid()
    rng = np.random.default_rng(RNG_SEED + 1)
    table = rng.normal(0.0, 1.0 * PS, 400)

    def jit(x):
        n = np.round((x - 20e-12) / UI).astype(int)
        return table[n] + 2.0 * PS * (n % 2)      # + a 2 ps offset on odd UIs (alternating bits)
    v, te, up = data_wave(t, prbs7(160, 0x41), 20e-12, jit)
    out = sj.data_tie(t, v, WINDOW, UI * 1.001)
    m = (te >= WINDOW[0]) & (te <= WINDOW[1])
    x, u = te[m], up[m]
    n = np.round((x - x[0]) / UI)
    ref = x - np.polyval(np.polyfit(n, x, 1), n)
    odd = (np.round((x - 20e-12) / UI) % 2).astype(int)
    assert out["period"] == pytest.approx(UI, rel=1e-4)
    np.testing.assert_allclose(out["tie"], ref, atol=0.01 * PS)
    # the groups: rising or falling, even or odd UI (counted from the first edge in the window)
    k0 = int(np.round((x[0] - 20e-12) / UI)) % 2
    np.testing.assert_array_equal(out["group"], 2 * u.astype(int) + ((odd + k0) % 2))
    tie = out["tie"].copy()
    for lab in range(4):
        tie[out["group"] == lab] -= tie[out["group"] == lab].mean()
    assert np.std(tie) == pytest.approx(1.0 * PS, rel=0.2)          # the offsets gone
    assert np.std(out["tie"]) > 1.2 * PS                             # and there before


def slow(amp):
    """A smooth common jitter: two slow sines (about 48 and 131 UI a cycle)."""
    return lambda x: amp * (np.sin(2 * np.pi * x / (48 * UI) + 0.4) +
                            0.6 * np.sin(2 * np.pi * x / (131 * UI) + 1.9))


def split_of(jit_strobe, jit_data):
    t, cki, ckib, dq, *_ = lane_like(jit_strobe, jit_data)
    m = sj.measure_run(t, cki, ckib, dq, VDD, WINDOW)
    return sj.split(*m["pairs"]), m


def test_fully_correlated_pair_leaves_near_zero():
    sp, m = split_of(slow(2.0 * PS), slow(2.0 * PS))
    whole = np.std(m["s_tie"])
    assert whole > 1.0 * PS
    assert sp["rho"] > 0.97
    assert sp["credit"] == pytest.approx(1.0, abs=0.05)
    assert sp["uncorr_rms"] < 0.1 * whole
    assert sp["corr_rms"] == pytest.approx(whole, rel=0.1)


def test_credit_of_scaled_pairs():
    """The data moving twice the strobe cancels the whole strobe (credit 0.5 of the data's);
    the strobe moving twice the data keeps half of it (credit 1); reversed, none cancels."""
    rng = np.random.default_rng(RNG_SEED + 5)
    s = rng.normal(0.0, 1.0, 200)
    sp = sj.split(s, 2 * s)
    assert sp["credit"] == pytest.approx(0.5, rel=1e-9)
    assert sp["uncorr_rms"] < 1e-9
    sp = sj.split(2 * s, s)
    assert sp["beta"] == pytest.approx(2.0, rel=1e-9) and sp["credit"] == 1.0
    assert sp["uncorr_rms"] == pytest.approx(np.std(s), rel=1e-9)
    sp = sj.split(s, -s)
    assert sp["credit"] == 0.0
    assert sp["uncorr_rms"] == pytest.approx(np.std(s), rel=1e-9)


def test_uncorrelated_pair_gives_the_whole():
    rng = np.random.default_rng(RNG_SEED + 2)
    table = rng.normal(0.0, 1.5 * PS, 400)
    sp, m = split_of(slow(2.0 * PS), lambda x: table[np.round(x / UI).astype(int) % 400])
    s = m["pairs"][0]
    assert abs(sp["rho"]) < 0.2
    assert sp["uncorr_rms"] == pytest.approx(np.std(s), rel=0.05)
    assert sp["uncorr_pp"] == pytest.approx(np.ptp(s), rel=0.1)
    assert sp["corr_rms"] < 0.25 * np.std(s)


def test_anticorrelated_pair_gets_no_credit():
    """A data edge that moves against the strobe cancels nothing: the whole strobe TIE stays."""
    sp, m = split_of(slow(2.0 * PS), slow(-2.0 * PS))
    s = m["pairs"][0]
    assert sp["beta"] < -0.8
    assert sp["credit"] == 0.0
    assert sp["uncorr_rms"] == pytest.approx(np.std(s), rel=1e-9)


def test_split_known_arrays_both_orders():
    rng = np.random.default_rng(RNG_SEED + 3)
    a = rng.normal(0.0, 1.0, 300)
    b = rng.normal(0.0, 1.0, 300)
    s = a + 0.5 * b           # strobe: a common part a and its own 0.5 b
    d = a                     # data: the common part only
    sp = sj.split(s, d)
    ac, bc = a - a.mean(), b - b.mean()
    beta = 1.0 + 0.5 * np.mean(ac * bc) / np.mean(ac * ac)        # least squares of s on d
    assert sp["beta"] == pytest.approx(beta, rel=1e-9)
    assert sp["uncorr_rms"] == pytest.approx(np.std(ac + 0.5 * bc - min(beta, 1.0) * ac), rel=1e-9)
    assert sp["uncorr_rms"] == pytest.approx(0.5, rel=0.1)
    sp2 = sj.split(d, s)      # the data with its own part, the strobe common only: cancels most
    assert sp2["uncorr_rms"] < 0.5 * sp["uncorr_rms"] + 0.3
    assert sp2["beta"] == pytest.approx(1 / 1.25, rel=0.15)


def test_figures_pool_runs_and_name_the_split():
    rng = np.random.default_rng(RNG_SEED + 4)
    table = rng.normal(0.0, 1.0 * PS, 400)
    runs = []
    for amp in (2.0 * PS, 1.0 * PS):
        t, cki, ckib, dq, *_ = lane_like(slow(amp),
                                         lambda x: table[np.round(x / UI).astype(int) % 400])
        runs.append(sj.measure_run(t, cki, ckib, dq, VDD, WINDOW))
    fig = {n: v for n, v, _ in sj.figures(runs)}
    st = np.concatenate([r["s_tie"] for r in runs])
    assert fig["dqs_lane_tie_pp_ps"] == pytest.approx(np.ptp(st) * 1e12, rel=1e-9)
    assert fig["dqs_lane_tie_rms_ps"] == pytest.approx(np.std(st) * 1e12, rel=1e-9)
    assert fig["dqs_lane_period_ps"] == pytest.approx(2 * UI * 1e12, abs=0.05)   # slow wander
    assert fig["dqs_lane_tie_uncorr_rms_ps"] == pytest.approx(fig["dqs_lane_tie_rms_ps"], rel=0.1)
    assert fig["dqs_lane_pairs"] >= 100
    for node, key in (("cki", "rise"), ("cki", "fall"), ("ckib", "rise"), ("ckib", "fall")):
        x = np.concatenate([r["clocks"][node][key][1]["tie"] for r in runs])
        assert fig[f"{node}_lane_{key}_tie_pp_ps"] == pytest.approx(np.ptp(x) * 1e12, rel=1e-9)
    # ckib is cki inverted: its rising edges are cki's falling ones
    assert fig["ckib_lane_rise_tie_pp_ps"] == pytest.approx(fig["cki_lane_fall_tie_pp_ps"],
                                                            abs=0.01)
    high = np.concatenate([r["clocks"]["cki"]["high"] for r in runs])
    assert fig["cki_lane_high_pp_ps"] == pytest.approx(np.ptp(high) * 1e12, rel=1e-9)
    dq = np.concatenate([r["data"]["tie"] for r in runs])
    assert fig["dq_lane_tie_pp_ps"] == pytest.approx(np.ptp(dq) * 1e12, rel=1e-9)
    assert fig["dq_lane_tie_rms_ps"] == pytest.approx(1.0, rel=0.2)      # the table's 1 ps


def test_margin_falls_by_the_added_peak_to_peak():
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        fit = json.load(f)
    # the model's own strobe TIE: the quiet deck's and the crosstalk's (model.strobe)
    own = fit["jitter"]["dqs_tie_pp_ps"] + xtalk_tie(fit)["pp_ps"]
    same = {n: v for n, v, _ in sj.margins(fit, own)}
    assert same["model_dqs_tie_pp_ps"] == pytest.approx(own, rel=1e-9)
    assert same["timing_margin_lock_from_lane"] == 0
    assert same["timing_margin_ui"] == pytest.approx(same["model_timing_margin_ui"], abs=1e-9)
    more = {n: v for n, v, _ in sj.margins(fit, own + 8.0)}
    drop = same["timing_margin_ui"] - more["timing_margin_ui"]
    assert drop == pytest.approx(8.0 / fit["ui_ps"], abs=0.006)   # the bathtub's 0.25 ps grid
    assert more["timing_margin_dj_pp_ps"] == pytest.approx(same["timing_margin_dj_pp_ps"] + 8.0)
    # the lane's lock error, when given, takes the model's place in timing_margin_ui alone:
    # 3 ps more error takes twice 3 ps off the margin
    lock = {n: v for n, v, _ in sj.margins(fit, own, same["model_lock_error_ps"] + 3.0)}
    assert lock["timing_margin_lock_from_lane"] == 1
    assert lock["model_timing_margin_ui"] == pytest.approx(same["model_timing_margin_ui"])
    assert same["timing_margin_ui"] - lock["timing_margin_ui"] == \
        pytest.approx(6.0 / fit["ui_ps"], abs=1e-9)
    with pytest.raises(ValueError):
        sj.margins(fit, float("nan"))


# ---- missing or garbled input

def test_clock_with_an_edge_missing_fails():
    t = grid()
    v, r, f = clock(t, 2 * UI, 30e-12, sine(1.0 * PS, 0.07), sine(1.0 * PS, 0.05))
    v[(t > r[30] - 10e-12) & (t < f[30] + 10e-12)] = 0.0       # one whole pulse swallowed
    with pytest.raises(sj.JitterError, match="missing or extra"):
        sj.clock_tie(t, v, VDD, WINDOW)


def test_flat_clock_and_flat_data_fail():
    t = grid()
    with pytest.raises(sj.JitterError, match="edges"):
        sj.clock_tie(t, np.zeros_like(t), VDD, WINDOW)
    with pytest.raises(sj.JitterError, match="edges"):
        sj.data_tie(t, np.zeros_like(t), WINDOW, UI)


def test_clock_of_another_period_fails():
    t = grid()
    v, _, _ = clock(t, UI, 30e-12, lambda k: 0.0 * k, lambda k: 0.0 * k)    # 12 GHz, not 6
    with pytest.raises(sj.JitterError, match="apart"):
        sj.clock_tie(t, v, VDD, WINDOW)


def test_garbled_waveforms_fail():
    t = grid()
    v, _, _ = clock(t, 2 * UI, 30e-12, lambda k: 0.0 * k, lambda k: 0.0 * k)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(sj.JitterError, match="non-finite"):
        sj.clock_tie(t, bad, VDD, WINDOW)
    tb = t.copy()
    tb[500] = tb[499]
    with pytest.raises(sj.JitterError, match="does not increase"):
        sj.clock_tie(tb, v, VDD, WINDOW)
    with pytest.raises(sj.JitterError, match="length"):
        sj.clock_tie(t, v[:-5], VDD, WINDOW)
    with pytest.raises(sj.JitterError, match="pairs"):
        sj.split(np.zeros(3), np.ones(3))


def test_missing_and_garbled_lane_table_fail(tmp_path):
    with pytest.raises(sj.JitterError, match="missing"):
        sj.measure_dirs([str(tmp_path / "run0")], VDD, 1e-9)
    rd = tmp_path / "run1"
    rd.mkdir()
    (rd / "lane.txt").write_text(" time v(outp) v(outn) v(cki)\n 0 0 0 0\n 1e-12 0 0 0\n")
    with pytest.raises(sj.JitterError, match="ckib"):       # a vector missing
        sj.measure_dirs([str(rd)], VDD, 1e-9)
    (rd / "lane.txt").write_text(" time v(outp) v(outn) v(cki) v(ckib)\n 0 0 0 0 0\n"
                                 " 1e-12 0 0 zero 0\n 2e-12 0 0 0 0\n")
    with pytest.raises(sj.JitterError, match="unparsed"):
        sj.measure_dirs([str(rd)], VDD, 1e-9)


def test_lane_table_round_trip(tmp_path):
    """A synthetic lane.txt written as ngspice's wrdata writes it gives the same figures as the
    arrays it came from."""
    t, cki, ckib, dq, *_ = lane_like(slow(1.5 * PS), lambda x: 0.0 * x)
    rd = tmp_path / "run0"
    write_lane_txt(rd, t, cki, ckib, dq)
    runs = sj.measure_dirs([str(rd)], VDD, WINDOW[0])
    direct = sj.measure_run(t, cki, ckib, dq, VDD, (WINDOW[0], t[-1] - 0.1e-9))
    np.testing.assert_allclose(runs[0]["s_tie"], direct["s_tie"], atol=0.01 * PS)


def write_lane_txt(rd, t, cki, ckib, dq):
    rd.mkdir()
    with open(rd / "lane.txt", "w") as f:
        f.write(" time v(outp) v(outn) v(cki) v(ckib)\n")
        for row in zip(t, 0.3 + dq / 2, 0.3 - dq / 2, cki, ckib):
            f.write(" " + " ".join(f"{x:.9e}" for x in row) + "\n")


def test_command_on_a_lane_folder_prints_figures_and_margins(tmp_path, capsys):
    t, cki, ckib, dq, *_ = lane_like(slow(1.5 * PS), lambda x: 0.0 * x)
    write_lane_txt(tmp_path / "run0", t, cki, ckib, dq)
    (tmp_path / "char").mkdir()
    with open(os.path.join(HERE, "cases", "fit_synthetic_tt.json")) as f:
        fit = json.load(f)
    (tmp_path / "char" / "fit.json").write_text(json.dumps(fit))
    assert sj.main([str(tmp_path), "--settle-ns", "1"]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["dqs_lane_tie_pp_ps"]) > 2.0
    # the strobe's TIE is uncorrelated with a data stream of no jitter: its margin falls by it
    drop = float(out["model_timing_margin_ui"]) - float(out["timing_margin_ui"])
    want = (float(out["dqs_lane_tie_uncorr_pp_ps"]) - float(out["model_dqs_tie_pp_ps"])) / \
        fit["ui_ps"]
    assert drop == pytest.approx(want, abs=0.006)


def test_command_without_runs_or_fit_fails(tmp_path):
    with pytest.raises(sj.JitterError, match="no run folders"):
        sj.main([str(tmp_path)])
    t, cki, ckib, dq, *_ = lane_like(slow(1.5 * PS), lambda x: 0.0 * x)
    write_lane_txt(tmp_path / "run0", t, cki, ckib, dq)
    with pytest.raises(sj.JitterError, match="fit.json"):
        sj.main([str(tmp_path)])
