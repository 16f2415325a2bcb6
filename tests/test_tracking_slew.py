"""model.tracking.slew_limit: the loop's slew-rate limit from the accumulator's rule."""
import numpy as np
import pytest

from model import tracking


def test_slew_known_answer_linear_line():
    d = np.arange(128) * 1.0                       # 1 ps a code
    r = tracking.slew_limit(d, 64, 256)
    assert r["cycles_per_step"] == 4               # ceil(256 / 64.5)
    assert r["step_ps"] == pytest.approx(1.0)
    assert r["slew_ps_per_us"] == pytest.approx(750.0 / 4)
    assert r["bw_mhz_01ui"] == pytest.approx(187.5 / (2 * np.pi * 100 / 12))
    # a line twice as steep slews twice as fast; a threshold twice as high about half as fast
    assert tracking.slew_limit(2 * d, 64, 256)["slew_ps_per_us"] == pytest.approx(375.0)
    assert tracking.slew_limit(d, 64, 512)["cycles_per_step"] == 8


def test_slew_agrees_with_the_accumulator():
    # the accumulator fed the all-one-way vote sum each cycle steps every cycles_per_step cycles
    acc = tracking.Accumulator(256, code=64)
    per = 16 * tracking.DECISIONS * tracking.QUALIFY_P
    steps = [c for c in range(400) if acc.step(round(per))]
    assert np.all(np.diff(steps) == tracking.slew_limit(np.arange(128.0), 64, 256)["cycles_per_step"])


def test_slew_step_is_read_about_the_code_and_falls_ends():
    d = np.concatenate([np.arange(64) * 1.0, 63 + np.arange(1, 65) * 3.0])
    lo = tracking.slew_limit(d, 20, 256)["step_ps"]
    hi = tracking.slew_limit(d, 110, 256)["step_ps"]
    assert lo == pytest.approx(1.0) and hi == pytest.approx(3.0)
    # a falling table gives the same magnitude
    assert tracking.slew_limit(-d, 110, 256)["step_ps"] == pytest.approx(3.0)


def test_slew_fails_on_bad_input():
    with pytest.raises(ValueError):
        tracking.slew_limit(np.arange(127.0), 64, 256)
    with pytest.raises(ValueError):
        tracking.slew_limit(np.full(128, np.nan), 64, 256)
    with pytest.raises(ValueError):
        tracking.slew_limit(np.arange(128.0), 128, 256)
