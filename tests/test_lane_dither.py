"""Tests of the lane's dithering delay code (catrak.lane: dither_codes, dither_times,
dither_code_at, dither_steps, dither_sources): the step times of each split run, the code at each
time, the neighbour at code 127, the count of steps in a compared window, the PWL sources of the
seven code pins, and garbled inputs. Known answers; no simulation."""
import re

import numpy as np
import pytest

from catrak import lane

VDD = 0.7
T6 = lane.T6


def pwl_points(line):
    """(times s, volts) of a `Vname node 0 PWL(t1p v1 t2p v2 ...)` line."""
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    t = np.array([float(x.rstrip("p")) * 1e-12 for x in body[0::2]])
    v = np.array([float(x) for x in body[1::2]])
    return t, v


def test_dither_period_is_a_logic_cycle_plus_an_eighth_of_the_strobe():
    assert lane.DITHER_T == pytest.approx(1354.1667e-12, abs=0.01e-12)
    assert lane.DITHER_T - 1e-6 / 750 == pytest.approx(T6 / 8, abs=1e-16)
    assert lane.DITHER_RUN_OFFSET == pytest.approx(T6 / 16)
    # eight successive steps land at eight phases of the strobe, an eighth of its period apart
    ph = np.sort(np.mod(np.arange(8) * lane.DITHER_T, T6)) / T6
    assert ph == pytest.approx(np.arange(8) / 8, abs=1e-9)


def test_dither_codes_neighbour_and_the_top_code():
    assert lane.dither_codes(47) == (47, 48)
    assert lane.dither_codes(0) == (0, 1)
    assert lane.dither_codes(126) == (126, 127)
    assert lane.dither_codes(127) == (127, 126)
    assert lane.dither_codes(np.int64(25)) == (25, 26)


@pytest.mark.parametrize("bad", [-1, 128, 47.0, "47", None, True])
def test_dither_codes_refuse_a_garbled_code(bad):
    with pytest.raises(lane.LaneError):
        lane.dither_codes(bad)


def test_dither_times_of_runs_zero_and_one():
    t_from, tstop = 2.5e-9, 2.5e-9 + 132 * lane.UI          # the lane's defaults: 13.5 ns
    t0 = lane.dither_times(t_from, tstop, 0)
    t1 = lane.dither_times(t_from, tstop, 1)
    assert len(t0) == len(t1) == 9
    assert t0[0] == t_from                                  # the first step starts the window
    assert np.diff(t0) == pytest.approx(np.full(8, lane.DITHER_T), rel=1e-12)
    assert t0[-1] == pytest.approx(13.33333e-9, abs=1e-14)
    assert np.asarray(t1) - np.asarray(t0) == pytest.approx(np.full(9, T6 / 16), abs=1e-18)
    assert t1[0] == pytest.approx(2.5104167e-9, abs=1e-15)
    # the two runs' steps take sixteen phases of the strobe
    ph = np.mod(np.concatenate([t0[:8], t1[:8]]) - t_from, T6) / T6
    assert np.sort(ph) == pytest.approx(np.arange(16) / 16, abs=1e-9)
    assert lane.dither_times(t_from, tstop, 3)[0] == pytest.approx(t_from + 3 * T6 / 16)


def test_dither_times_to_the_end_of_the_run_and_none_past_it():
    t = lane.dither_times(1e-9, 1e-9 + 2 * lane.DITHER_T, 0)
    assert len(t) == 3 and t[-1] == pytest.approx(1e-9 + 2 * lane.DITHER_T)
    assert lane.dither_times(1e-9, 1e-9, 0) == [1e-9]
    assert lane.dither_times(1e-9, 1e-9 + 5e-12, 1) == []    # run 1's first step is past the end


@pytest.mark.parametrize("args", [(float("nan"), 1e-8, 0), (2e-9, "x", 0), (3e-9, 2e-9, 0),
                                  (2e-9, 1e-8, -1), (2e-9, 1e-8, 1.0), (2e-9, 1e-8, True),
                                  (-1e-9, 1e-8, 0)])
def test_dither_times_refuse_a_garbled_schedule(args):
    with pytest.raises(lane.LaneError):
        lane.dither_times(*args)
    with pytest.raises(lane.LaneError):
        lane.dither_times(2e-9, 1e-8, 0, period=0.0)


def test_dither_code_at_each_time():
    times = lane.dither_times(2.5e-9, 13.5e-9, 0)
    p = lane.DITHER_T
    assert lane.dither_code_at(47, times, 0.0) == 47
    assert lane.dither_code_at(47, times, 2.4e-9) == 47
    assert lane.dither_code_at(47, times, 2.5e-9) == 48          # from its step time on
    assert lane.dither_code_at(47, times, 2.5e-9 + 0.5 * p) == 48
    assert lane.dither_code_at(47, times, 2.5e-9 + 1.5 * p) == 47
    assert lane.dither_code_at(47, times, 2.5e-9 + 2.5 * p) == 48
    assert lane.dither_code_at(47, times, 13.45e-9) == 48         # after the ninth (odd) step
    assert lane.dither_code_at(127, times, 2.6e-9) == 126
    assert lane.dither_code_at(127, times, 4.0e-9) == 127
    assert lane.dither_code_at(5, [], 5e-9) == 5


def test_dither_steps_in_the_compared_window():
    t_from, tstop = 2.5e-9, 13.5e-9
    t_to = tstop - 0.1e-9                                        # analyse_run's window end
    n = [lane.dither_steps(lane.dither_times(t_from, tstop, r), t_from, t_to) for r in (0, 1)]
    assert n == [9, 9] and sum(n) == 18                          # signoff/catrak.toml lane_dither
    times = [1e-9, 2e-9, 3e-9, 4e-9]
    assert lane.dither_steps(times, 2e-9, 3e-9) == 2             # both ends inside
    assert lane.dither_steps(times, 2.1e-9, 2.9e-9) == 0
    assert lane.dither_steps([], 0, 1) == 0


def test_dither_sources_step_all_seven_pins_at_the_same_times():
    times = [2.5e-9, 2.5e-9 + lane.DITHER_T, 2.5e-9 + 2 * lane.DITHER_T]
    s = lane.dither_sources(47, times, VDD)                        # 47 = 0101111, 48 = 0110000
    lines = s.splitlines()
    for i in range(7):
        assert f"Rc_dl{i} dl{i} code_dl{i} 1k" in lines
    src = {int(ln.split()[0][-1]): ln for ln in lines if ln.startswith("Vcode_dl")}
    assert sorted(src) == list(range(7))
    for t in (0.0, 2.0e-9, 3.0e-9, 4.2e-9, 6.0e-9):
        want = lane.dither_code_at(47, times, t)
        got = 0
        for i, ln in src.items():
            tv, vv = pwl_points(ln)
            got |= (1 if np.interp(t, tv, vv) > VDD / 2 else 0) << i
        assert got == want, t
    # the switching bits' edges: 10 ps, centred on each step time, the same on every pin
    edges = None
    for i in (0, 1, 2, 3, 4):
        tv, _ = pwl_points(src[i])
        e = tv[1:]
        assert e[1::2] - e[0::2] == pytest.approx(np.full(3, 10e-12), abs=1e-15)
        assert 0.5 * (e[0::2] + e[1::2]) == pytest.approx(times, abs=1e-15)
        edges = e if edges is None else edges
        assert e == pytest.approx(edges, abs=1e-15)
    # bits 5 and 6 are equal in 47 and 48: held at 1 and 0
    for i, level in ((5, VDD), (6, 0.0)):
        tv, vv = pwl_points(src[i])
        assert vv == pytest.approx(np.full(vv.size, level))


def test_dither_sources_at_the_top_code_go_down():
    s = lane.dither_sources(127, [2.5e-9], VDD)
    src = {int(ln.split()[0][-1]): ln for ln in s.splitlines() if ln.startswith("Vcode_dl")}
    tv, vv = pwl_points(src[0])                                   # 127 -> 126: bit 0 falls
    assert vv[0] == pytest.approx(VDD) and vv[-1] == pytest.approx(0.0)
    for i in range(1, 7):
        _, vv = pwl_points(src[i])
        assert vv == pytest.approx(np.full(vv.size, VDD))


def test_dither_sources_refuse_a_garbled_code():
    with pytest.raises(lane.LaneError):
        lane.dither_sources(200, [2.5e-9], VDD)
