"""Tests of catrak.sampler_mc's measurements: the bisection replay, clk-to-q from waveforms, the
figures' worst and sigma, the seeds, and short ngspice runs of the fixture with a known sign."""
import json
import os

import numpy as np
import pytest

from catrak import sampler_mc as S
from catrak import spice

CASES = os.path.join(os.path.dirname(__file__), "cases")
VTH = 0.35


def fake_rows(trip_mv, lo, hi, iters, window=0.0):
    """Echoed bisection steps for a sampler with trip trip_mv; within +-window/2 it alternates."""
    rows, a, b = [], lo * 1e-3, hi * 1e-3
    for _ in range(iters):
        mid = (a + b) / 2
        x = mid * 1e3 - trip_mv
        if abs(x) < window / 2:
            rows.append([mid, 0.7, 0.0, 0.7])
            break
        q = 0.7 if x > 0 else 0.0
        rows.append([mid, q, q, q])
        if q > VTH:
            b = mid
        else:
            a = mid
    return rows, (a, b)


@pytest.mark.parametrize("trip", [-37.3, -0.4, 0.1, 12.9, 63.0])
def test_replay_finds_known_trip(trip):
    rows, done = fake_rows(trip, -64, 64, 9)
    t, steps, edge = S.replay_bisection(rows, -64, 64, 9, VTH, done)
    assert abs(t - trip) <= 128 / 2 ** 10 + 1e-9
    assert edge is None and len(steps) == 9


def test_replay_stops_at_alternating_decisions():
    rows, _ = fake_rows(5.0, -64, 64, 9, window=1.5)
    t, steps, edge = S.replay_bisection(rows, -64, 64, 9, VTH)
    assert t == pytest.approx(5.0) and len(steps) == 7 and edge is None   # 0 32 16 8 4 6 5


def test_replay_flags_the_window_edges():
    rows, done = fake_rows(90.0, -64, 64, 6)
    assert S.replay_bisection(rows, -64, 64, 6, VTH, done)[2] == "hi"
    rows, done = fake_rows(-90.0, -64, 64, 6)
    assert S.replay_bisection(rows, -64, 64, 6, VTH, done)[2] == "lo"


def test_replay_rejects_a_wrong_step_or_count():
    rows, done = fake_rows(3.0, -64, 64, 9)
    bad = [r[:] for r in rows]
    bad[3][0] += 1e-4
    with pytest.raises(spice.SpiceError):
        S.replay_bisection(bad, -64, 64, 9, VTH, done)
    with pytest.raises(spice.SpiceError):
        S.replay_bisection(rows[:-1], -64, 64, 9, VTH)
    with pytest.raises(spice.SpiceError):
        S.replay_bisection(rows, -64, 64, 9, VTH, (done[0], done[1] + 1e-3))
    alt = [[0.0, 0.7, 0.0, 0.7], [-0.032, 0.0, 0.0, 0.0]]       # went on after mixed decisions
    with pytest.raises(spice.SpiceError):
        S.replay_bisection(alt, -64, 64, 9, VTH)


def band_rows(rows, band):
    """The rows of a full search as Bench.trip echoes them with a band: steps outside it skipped."""
    out = []
    for r in rows:
        m = r[0] * 1e3
        if m > band[1]:
            out.append([r[0], None, 2])
        elif m < band[0]:
            out.append([r[0], None, 0])
        else:
            out.append(r)
    return out


@pytest.mark.parametrize("trip", [-37.3, 12.9, 59.4])
def test_replay_with_a_band_gives_the_full_search(trip):
    rows, done = fake_rows(trip, -80, 80, 9)
    full = S.replay_bisection(rows, -80, 80, 9, VTH, done)
    band = (trip - 6.0, trip + 6.0)
    br = band_rows(rows, band)
    assert 2 <= sum(1 for r in br if r[1] is None) < len(br)        # some skipped, not all
    got = S.replay_bisection(br, -80, 80, 9, VTH, done, band=band)
    assert got[0] == full[0] and got[2] is None
    assert [s[0] for s in got[1]] == [s[0] for s in full[1]]


def test_replay_with_a_band_rejects_wrong_skips():
    rows, done = fake_rows(12.9, -80, 80, 9)
    band = (6.9, 18.9)
    br = band_rows(rows, band)
    with pytest.raises(spice.SpiceError):                  # a step outside the band simulated
        S.replay_bisection(rows, -80, 80, 9, VTH, done, band=band)
    k = next(i for i, r in enumerate(br) if r[1] is not None)
    inside = [r[:] for r in br]
    inside[k] = [inside[k][0], None, 2]                    # a step inside the band skipped
    with pytest.raises(spice.SpiceError):
        S.replay_bisection(inside, -80, 80, 9, VTH, done, band=band)
    flip = [r[:] for r in br]
    flip[0] = [flip[0][0], None, 2]                        # 0 mV is below the band: nh 0, not 2
    with pytest.raises(spice.SpiceError):
        S.replay_bisection(flip, -80, 80, 9, VTH, done, band=band)


class FakeTripBench:
    """Stands in for Bench in _trip_one: a sampler with a known trip, searched by the rule."""
    trip_mv = 20.0
    calls = []

    def __init__(self, *a, **k):
        pass

    def trip(self, code, lo_mv, hi_mv, iters, tag="trip", band=None):
        # the search as Bench.trip runs it: steps outside the band take the band's side
        rows, a, b = [], lo_mv * 1e-3, hi_mv * 1e-3
        for _ in range(iters):
            mid = (a + b) / 2
            if band is not None and not band[0] <= mid * 1e3 <= band[1]:
                nh = 2 if mid * 1e3 > band[1] else 0
                rows.append([mid, None, nh])
            else:
                nh = 2 if mid * 1e3 > self.trip_mv else 0
                q = 0.7 if nh else 0.0
                rows.append([mid, q, q, q])
            if nh:
                b = mid
            else:
                a = mid
        done = (a, b)
        FakeTripBench.calls.append((tag, band))
        return S.replay_bisection(rows, lo_mv, hi_mv, iters, VTH, done, band=band)


def test_trip_one_searches_again_in_full_when_the_band_misses(monkeypatch, tmp_path):
    monkeypatch.setattr(S, "Bench", FakeTripBench)
    full, n_full, again = S._trip_one(str(tmp_path), "h", "n", 0.7, 5)
    assert again == 0 and FakeTripBench.calls[-1] == ("trip", None)
    FakeTripBench.calls.clear()
    t, n, again = S._trip_one(str(tmp_path), "h", "n", 0.7, 5, pred_mv=21.0)   # inside
    assert t == full and again == 0 and n < n_full and len(FakeTripBench.calls) == 1
    FakeTripBench.calls.clear()
    t, n, again = S._trip_one(str(tmp_path), "h", "n", 0.7, 5, pred_mv=25.0)   # 5 mV off: again
    assert t == full and again == 1 and [c[0] for c in FakeTripBench.calls] == ["trip", "trip_full"]
    FakeTripBench.calls.clear()
    t, n, again = S._trip_one(str(tmp_path), "h", "n", 0.7, 5, pred_mv=10.0)   # beyond: again
    assert t == full and again == 1


def wave(delays_ps, vdd=0.7, period=166.6667):
    """clk rising every period from 20 ps, q toggling delays_ps[k] after edge k (5 ps ramps)."""
    t = np.arange(0.0, 20 + period * (len(delays_ps) + 1), 0.25)
    clk = np.zeros_like(t)
    q = np.zeros_like(t)
    for k in range(len(delays_ps) + 1):
        e = 20 + k * period
        clk += vdd * (np.clip((t - e + 2.5) / 5, 0, 1) - np.clip((t - e - period / 2 + 2.5) / 5, 0, 1))
    level = 0.0
    for k, d in enumerate(delays_ps):
        e = 20 + k * period + d
        new = vdd - level
        q += (new - level) * np.clip((t - e + 2.5) / 5, 0, 1)
        level = new
    return t * 1e-12, clk, q


def test_clk_to_q_known_delays_rise_and_fall_apart():
    d = [30.0, 36.0] * 5                     # q rises 30 ps, falls 36 ps after clk
    t, clk, q = wave(d)
    rise, fall = S.clk_to_q_from_wave(t, clk, q, 0.7, first=3, m=10)
    assert rise == pytest.approx(30.0, abs=0.05) and fall == pytest.approx(36.0, abs=0.05)
    t, clk, q = wave([36.0, 30.0] * 5)       # start the other way: q's first edge is a rise
    rise, fall = S.clk_to_q_from_wave(t, clk, q, 0.7, first=3, m=10)
    assert rise == pytest.approx(36.0, abs=0.05) and fall == pytest.approx(30.0, abs=0.05)


def test_clk_to_q_missing_toggle_fails():
    t, clk, q = wave([30.0] * 10)
    q2 = np.where(t > 700e-12, q[np.searchsorted(t, 700e-12)], q)   # q stops toggling
    with pytest.raises(spice.SpiceError):
        S.clk_to_q_from_wave(t, clk, q2, 0.7, first=3, m=10)


def rows_of(trimmed, raw, fails=()):
    return [{"seed": i + 1, "code": 16, "fail": i in fails, "trimmed_mv": a, "raw_mv": b}
            for i, (a, b) in enumerate(zip(trimmed, raw))]


def test_summary_worst_in_both_orders_and_sigma():
    f = S.summarise(rows_of([1.0, -4.5, 2.0], [3.0, -5.0, 8.0]), 0.03)
    assert f["offset_trimmed_mv"] == 4.5 and f["offset_trimmed_worst_seed"] == 2
    g = S.summarise(rows_of([2.0, -4.5, 1.0][::-1], [3.0, -5.0, 8.0]), 0.03)
    assert g["offset_trimmed_mv"] == 4.5
    assert f["offset_raw_sigma_mv"] == pytest.approx(np.std([3.0, -5.0, 8.0], ddof=1))
    assert f["sigvt1_mv"] == pytest.approx(30.0) and f["samples"] == 3 and f["trim_fails"] == 0
    assert S.summarise(rows_of([1, 1, 1], [1, 2, 3], fails=(0, 2)), 0.03)["trim_fails"] == 2
    with pytest.raises(ValueError):
        S.summarise([], 0.03)


def test_seeds():
    assert S.seeds_for(0, 3) == [1, 2, 3]
    assert S.seeds_for(2, 2) == [2001, 2002]
    with pytest.raises(ValueError):
        S.seeds_for(0, 0)


def test_tagged_lines_and_levels():
    assert S.parse_tagged("x\nDEC 1 2\nDEC 3 4\n", "DEC", 2) == [[1, 2], [3, 4]]
    with pytest.raises(spice.SpiceError):
        S.parse_tagged("DEC 1 nan?\n", "DEC", 2)
    with pytest.raises(spice.SpiceError):
        S.parse_tagged("DEC 1\n", "DEC", 2)
    assert S.level(0.69, 0.7) == 1 and S.level(0.01, 0.7) == 0
    with pytest.raises(spice.SpiceError):
        S.level(0.35, 0.7)


def test_code_params_bits():
    assert S.code_params(19) == {"tb0": 1, "tb1": 1, "tb2": 0, "tb3": 0, "tb4": 1}
    with pytest.raises(ValueError):
        S.code_params(32)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    d = tmp_path_factory.mktemp("sa")
    h = d / "header.spice"
    h.write_text(spice.header_text("tt")[0])
    return S.Bench(str(d), str(h), os.path.join(spice.ROOT, "cells", "rx_sa.sp"), 0.7)


def test_fixture_decides_the_sign(bench):
    hi = bench.decisions(16, +0.02, 2, tag="plus")
    lo = bench.decisions(16, -0.02, 2, tag="minus")
    assert [S.level(v, 0.7) for v in hi] == [1, 1]
    assert [S.level(v, 0.7) for v in lo] == [0, 0]


def test_ones_at_the_ends_of_the_trim(bench):
    # trip(0) ~ +46 mV: zero input decides 0; trip(31) ~ -43 mV: it decides 1
    assert bench.ones_at(0, n=64, counted=2) == 0
    assert bench.ones_at(31, n=64, counted=2) == 64


def test_trip_at_code_8_matches_the_recorded_table(bench):
    rec = json.load(open(os.path.join(CASES, "sampler_trip_tt.json")))["trip_mv"]
    t, _ = S.trip_search(bench, 8, 32.0, 8, tag="t8")
    assert t == pytest.approx(rec[8], abs=0.6)


def test_band_search_in_ngspice_equals_the_full_search(bench):
    full = bench.trip(8, -32.0, 32.0, 8, tag="t8full")
    band = (full[0] - 6.0, full[0] + 6.0)
    got = bench.trip(8, -32.0, 32.0, 8, tag="t8band", band=band)
    assert got[0] == full[0] and got[2] is None
    assert [s[0] for s in got[1]] == [s[0] for s in full[1]]
    assert 1 <= sum(1 for s in got[1] if s[1] is None) < len(got[1])


def test_mc_steps_in_ngspice_equal_the_loop_deck(bench):
    # the mismatch run's steps (own decks, the first step's DC point as nodeset, decision 3 read
    # early) against Bench.trip's one-deck search: the same steps and trip
    full = bench.trip(8, -32.0, 32.0, 8, tag="t8loop")
    st = S.SampleSteps(bench)
    got = S.mc_bisect(st, 8, -32.0, 32.0, 8, tag="m8")
    assert got[0] == full[0] and [s[0] for s in got[1]] == [s[0] for s in full[1]]
    vth = 0.35
    assert [(s[2] > vth, s[3] > vth) for s in got[1]] == [(s[2] > vth, s[3] > vth) for s in full[1]]
    assert st.simulated == len(full[1]) and st.long == 0


def test_trip_table_bench_equals_the_plain_search(bench, tmp_path):
    # the DC points' starting guess and the early third reading: the same steps and the same trip
    fast = S.Bench(str(tmp_path), bench.header, bench.netlist, 0.7, dc_guess=True,
                   q3_read_s=S.TRIP_Q3_READ_S)
    full = bench.trip(8, -32.0, 32.0, 8, tag="t8plain")
    got = fast.trip(8, -32.0, 32.0, 8, tag="t8fast")
    assert got[0] == full[0] and got[2] == full[2]
    assert [(s[0], s[2] > 0.35, s[3] > 0.35) for s in got[1]] == \
        [(s[0], s[2] > 0.35, s[3] > 0.35) for s in full[1]]
    assert "xdut.tail" in open(tmp_path / "t8fast.sp").read()
    assert "xdut.tail" not in open(os.path.join(bench.run_dir, "t8plain.sp")).read()


def test_fixture_clock_start_matches_the_module():
    text = open(S.FIXTURE).read()
    m = [ln for ln in text.splitlines() if ln.startswith(".param") and "t0=" in ln]
    assert len(m) == 1 and "t0=20p" in m[0] and S.T0 == pytest.approx(20e-12)
    assert "{rsrc*rscale}" in text and "{cin*cscale}" in text


def test_amp_summary_sigma_and_worst():
    rows = [{"seed": 1, "out_offset_mv": 10.0, "gain": 2.5, "in_offset_mv": 4.0},
            {"seed": 2, "out_offset_mv": -20.0, "gain": 2.5, "in_offset_mv": -8.0},
            {"seed": 3, "out_offset_mv": 4.0, "gain": 2.5, "in_offset_mv": 1.6}]
    f = S.amp_summary(rows, 2.5)
    assert f["amp_offset_max_out_mv"] == 20.0
    assert f["amp_offset_sigma_out_mv"] == pytest.approx(np.std([10, -20, 4], ddof=1))
    assert f["amp_offset_sigma_in_mv"] == pytest.approx(np.std([4, -8, 1.6], ddof=1))


def test_amp_offset_run_gain_and_scaling(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(spice.header_text("tt")[0])
    cell = os.path.join(spice.ROOT, "cells", "rx_amp.sp")
    a, g = S.amp_offset(str(tmp_path / "a"), str(h), cell, [1, 2, 3], 0.03)
    b, _ = S.amp_offset(str(tmp_path / "b"), str(h), cell, [1, 2, 3], 0.015)
    assert 2.0 < g < 3.0                                     # the header's 2.5 at tt
    for x, y in zip(a, b):                                   # half the sigma, half the offset
        assert y["out_offset_mv"] == pytest.approx(x["out_offset_mv"] / 2, rel=0.05, abs=0.05)
        assert x["in_offset_mv"] == pytest.approx(x["out_offset_mv"] / x["gain"])
    assert max(abs(x["out_offset_mv"]) for x in a) > 1.0    # mismatch applied


def test_fixture_source_follows_rx_amp(tmp_path):
    from catrak import sampler_mc as m
    from catrak import spice
    assert m.RSRC == pytest.approx(337.5)        # the committed rx_amp's RLp
    p = tmp_path / "amp.sp"
    p.write_text(".subckt rx_amp in vref outp outn VDD VSS\nRLp outp VSS {2.7k*rscale}\n.ends\n")
    with pytest.raises(spice.SpiceError):          # "2.7k" is not the plain number the cell uses
        m.amp_load_resistor(str(p))
    p.write_text("RLp outp VSS {675*rscale}\n")
    assert m.amp_load_resistor(str(p)) == pytest.approx(675.0)
    p.write_text("RLn outn VSS {337.5*rscale}\n")
    with pytest.raises(spice.SpiceError):
        m.amp_load_resistor(str(p))
    with pytest.raises(spice.SpiceError):
        m.amp_load_resistor(str(tmp_path / "none.sp"))


class FakeMCBench:
    """Stands in for Bench in one_sample: a sampler whose trip at code c is
    raw0 - step * (c - 16) + err(c) mV; within +-window/2 of it decisions 2 and 3 alternate."""
    raw0, step, window, err = 5.3, 3.8, 0.4, {}
    made = []

    def __init__(self, run_dir, header, netlist, vdd, overlay=(), **k):
        self.run_dir, self.vdd, self.cm = run_dir, vdd, S.CM
        self.runs, self.retries, self.sims = 0, 0, []
        FakeMCBench.made.append(self)

    def trip_at(self, code):
        return self.raw0 - self.step * (code - 16) + self.err.get(code, 0.0)

    def decisions(self, code, vd, m, tag="dec"):
        self.sims.append((code, vd))
        self.runs += 1
        x = vd * 1e3 - self.trip_at(code)
        if abs(x) < self.window / 2:
            return [0.7, 0.0, 0.7][:m]
        return [0.7 if x > 0 else 0.0] * m

    def _meas(self, m):
        return []

    def _run(self, tag, code, control, vd=0.0, inputs=S.DC_INPUTS):
        self.inputs = getattr(self, "inputs", []) + [list(inputs)]
        q = self.decisions(code, vd, 3, tag)
        return (OP_LOG % (0.21 + vd / 2, 0.21 - vd / 2)) + "DEC " + " ".join(map(str, q)) + "\n"


OP_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
sp                                        %g
sn                                        %g
xdut.dp                            6.42138e-06
vp#branch                         -2.66279e-13

No. of Data Rows : 566
"""


def full_sample(bench, n=64):
    """The search that simulates every step: raw, trim search, trimmed."""
    st = S.SampleSteps(bench)
    raw, _ = S.mc_trip_search(st, 16, 32.0, 7, tag="raw")
    code, fail, visited = S.mc_trim_search(st, n, 2)
    trimmed, _ = S.mc_trip_search(st, code, 8.0, 6, tag="trimmed")
    return raw, code, fail, trimmed, visited, st.simulated


@pytest.mark.parametrize("raw0,err", [(5.3, {}), (-11.2, {}), (0.1, {}), (23.9, {}),
                                      (-7.7, {13: 0.6, 14: -0.5}), (2.6, {17: 0.9})])
def test_one_sample_equals_the_full_search_with_fewer_transients(monkeypatch, tmp_path, raw0, err):
    monkeypatch.setattr(S, "Bench", FakeMCBench)
    monkeypatch.setattr(FakeMCBench, "raw0", raw0)
    monkeypatch.setattr(FakeMCBench, "err", err)
    devs = [("N1", "pmos_lvt", 24), ("N2", "pmos_lvt", 24)]
    line = (16 * 3.8 - 1.0, -15 * 3.8 - 1.0)                 # the nominal line: step 3.8 mV
    r = S.one_sample(str(tmp_path), "h", "n", 0.7, devs, 7, 0.03, 64, 2, line)
    raw, code, fail, trimmed, visited, nsim = full_sample(FakeMCBench("d", "h", "n", 0.7))
    assert (r["raw_mv"], r["code"], r["fail"], r["trimmed_mv"]) == (raw, code, fail, trimmed)
    assert r["steps"] == visited and r["full"] == 0
    assert abs(raw - raw0) <= 0.25 + 1e-9                    # the known answer: 0.5 mV grid
    fb = FakeMCBench("d", "h", "n", 0.7)
    assert fb.trip_at(code) > -0.2 and fb.trip_at(code + 1) < 0.2        # the code's known answer
    assert trimmed == pytest.approx(fb.trip_at(code), abs=0.25) and 0 < trimmed < 5
    assert r["transients"] < nsim and r["implied_steps"] >= 1


def test_one_sample_off_its_line_searches_again_in_full(monkeypatch, tmp_path):
    # the trim step at code 18 lies 4 mV off the line: the trimmed offset misses its band
    monkeypatch.setattr(S, "Bench", FakeMCBench)
    monkeypatch.setattr(FakeMCBench, "raw0", 9.0)
    monkeypatch.setattr(FakeMCBench, "err", {c: 4.0 for c in range(17, 32)})
    devs = [("N1", "pmos_lvt", 24)]
    line = (16 * 3.8, -15 * 3.8)
    r = S.one_sample(str(tmp_path), "h", "n", 0.7, devs, 3, 0.03, 64, 2, line)
    raw, code, fail, trimmed, visited, _ = full_sample(FakeMCBench("d", "h", "n", 0.7))
    assert r["full"] == 1
    assert (r["raw_mv"], r["code"], r["trimmed_mv"], r["steps"]) == (raw, code, trimmed, visited)


def test_mc_steps_simulate_each_step_once_and_reject_garbled_decisions(tmp_path):
    b = FakeMCBench("d", "h", "n", 0.7)
    st = S.SampleSteps(b)
    S.mc_trip_search(st, 16, 32.0, 7, tag="raw")
    S.mc_trip_search(st, 16, 8.0, 6, tag="again")       # the nested grid: at most one new step
    assert st.simulated <= 8 and len(b.sims) == st.simulated
    assert b.inputs[0] == S.DC_INPUTS                    # the first step from the fixture alone
    assert all(i[:2] == S.DC_INPUTS and len(i) == 3 and i[2].startswith(".nodeset ")
               for i in b.inputs[1:])                     # the later ones from its DC point
    assert b.inputs[1][2] == ".nodeset v(sp)=0.218 v(sn)=0.202 v(xdut.dp)=6.42138e-06"   # +16 mV
    bad = FakeMCBench("d", "h", "n", 0.7)
    bad._run = lambda *a, **k: OP_LOG % (0.21, 0.21) + "DEC 0.7 0.7\n"
    with pytest.raises(spice.SpiceError):
        S.SampleSteps(bad).get(16, 0.0, "x")


def test_op_table_reads_the_dc_point_and_rejects_garbled_tables():
    op = S.op_table("x\n" + OP_LOG % (0.212, 0.208))
    assert op == {"sp": 0.212, "sn": 0.208, "xdut.dp": 6.42138e-06}       # no branch currents
    with pytest.raises(spice.SpiceError):
        S.op_table("no table here\n")
    with pytest.raises(spice.SpiceError):
        S.op_table(OP_LOG.replace("6.42138e-06", "6.4x") % (0.21, 0.21))
    with pytest.raises(spice.SpiceError):
        S.op_table("Initial Transient Solution\n\nNode Voltage\n\n")


def test_mid_of_follows_ngspice_digits_and_the_line_checks():
    assert S.mid_of(-0.032, 0.032) == 0.0 and S.mid_of(0.005, 0.006) == 0.0055
    assert S.mid_of(0.0, 1.0 / 3) == 0.166667
    assert S.line_step((59.375, -59.375)) == pytest.approx(118.75 / 31)
    assert S.allowance_mv(3.8, 24) == pytest.approx(S.MC_LINE_MV + S.MC_LINE_PER_CODE * 3.8 * 8)
    assert S.allowance_mv(3.8, 8) == S.allowance_mv(3.8, 24) > S.allowance_mv(3.8, 16)


def test_a_step_read_early_off_its_levels_runs_again_to_the_full_length():
    b = FakeMCBench("d", "h", "n", 0.7)
    ends = []

    def run(tag, code, control, vd=0.0, inputs=S.DC_INPUTS):
        ends.append(float(control[0].split()[2]))
        q3 = "0.69" if tag.endswith("_long") else "0.35"       # still moving when read early
        return OP_LOG % (0.21, 0.21) + "DEC 0.0 0.69 " + q3 + "\n"
    b._run = run
    st = S.SampleSteps(b)
    assert st.get(16, 0.0, "x") == [0.0, 0.69, 0.69] and st.long == 1 and st.simulated == 1
    assert ends[0] == pytest.approx(S.t_read(3) - S.MC_EARLY_S + 1e-12, rel=1e-6)
    assert ends[1] == pytest.approx(S.t_read(3) + 1e-12, rel=1e-6)
    assert S.t_read(2) + 100e-12 < S.t_read(3) - S.MC_EARLY_S       # decision 3 settled by then


def test_nodeset_follows_the_steps_code_and_input():
    op = {"sp": 0.21, "inp": 0.21, "sn": 0.21, "inn": 0.21, "t4s": 0.7, "t4": 0.7, "t0": 5e-10,
          "xdut.bb4": 0.7, "xdut.nb4": 1e-6, "xdut.bb0": 3e-7, "xdut.nb0": 0.7, "xdut.dp": 6e-6}
    line = S.nodeset_line(op, 1, 0.004, 0.7)                 # code 1: bit 0 on, bit 4 off
    got = dict(x[2:].split(")=") for x in line.split()[1:])
    assert {k: float(v) for k, v in got.items()} == pytest.approx(
        {"sp": 0.212, "inp": 0.212, "sn": 0.208, "inn": 0.208, "t4s": 0.0, "t4": 0.0, "t0": 0.7,
         "xdut.bb4": 0.0, "xdut.nb4": 0.7, "xdut.bb0": 0.7, "xdut.nb0": 0.0, "xdut.dp": 6e-6})
    assert S.nodeset_line(op, 16, 0.0, 0.7) == ".nodeset " + " ".join(
        f"v({k})={v:.6g}" for k, v in dict(op, t0=0.0, **{"xdut.nb4": 0.0, "xdut.bb0": 0.0}).items())


def test_nominal_line_from_codes_0_and_31_and_a_reversed_line_fails(monkeypatch, tmp_path):
    trips = {0: 59.375, 31: -59.375}

    class B:
        def __init__(self, run_dir, *a, **k):
            self.run_dir = run_dir
    monkeypatch.setattr(S, "Bench", B)
    def search(st, code, *a, **k):
        st.op = {"sp": 0.21, "code": code}                  # the DC point of its first step
        return trips[code], None
    monkeypatch.setattr(S, "mc_trip_search", search)
    line = S.nominal_line(str(tmp_path), "h", "n", 0.7, jobs=2)
    assert line == (59.375, -59.375, {"sp": 0.21, "code": 0})        # code 0's DC point
    assert S.line_step(line) == pytest.approx(3.8306, abs=1e-4)
    trips.update({0: -59.375, 31: 59.375})                 # a higher code must lower the trip
    with pytest.raises(spice.SpiceError):
        S.nominal_line(str(tmp_path), "h", "n", 0.7, jobs=2)


def test_a_given_dc_point_starts_the_first_step_too():
    b = FakeMCBench("d", "h", "n", 0.7)
    st = S.SampleSteps(b, op={"sp": 0.21, "sn": 0.21, "t4": 0.7})
    st.get(3, 0.0, "x")                                   # code 3: bits 0 and 1, not bit 4
    assert b.inputs[0][2] == ".nodeset v(sp)=0.21 v(sn)=0.21 v(t4)=0"


def test_early_reading_must_be_logic_levels():
    ok = [[0.01, 0.0, 0.69, 0.001], [0.02, None, 2]]
    S.check_early_levels(ok, 0.7, "here")                     # levels and a skipped step
    for bad in ([0.01, 0.0, 0.35, 0.69], [0.01, 0.0, 0.69, 0.3]):
        with pytest.raises(S.EarlyReadError, match="here"):
            S.check_early_levels([bad], 0.7, "here")
    assert S.T0 + 2 * S.TCK < S.TRIP_Q3_READ_S < S.t_read(3)


class EarlyFailBench(FakeTripBench):
    """A bench whose early reading is not a logic level: the late bench must take over."""
    made = []

    def __init__(self, run_dir, *a, q3_read_s=None, **k):
        EarlyFailBench.made.append((run_dir, q3_read_s))
        self.q3_read_s = q3_read_s

    def trip(self, *a, **k):
        if self.q3_read_s is not None:
            raise S.EarlyReadError("q3 = 0.30 V is not a logic level")
        return super().trip(*a, **k)


def test_trip_one_searches_again_with_the_late_reading(monkeypatch, tmp_path):
    monkeypatch.setattr(S, "Bench", FakeTripBench)
    full = S._trip_one(str(tmp_path), "h", "n", 0.7, 5, pred_mv=21.0)
    monkeypatch.setattr(S, "Bench", EarlyFailBench)
    got = S._trip_one(str(tmp_path), "h", "n", 0.7, 5, pred_mv=21.0)
    assert got == full
    assert [m[1] for m in EarlyFailBench.made] == [S.TRIP_Q3_READ_S, None]
    assert EarlyFailBench.made[1][0].endswith(os.path.join("code05", "late"))
