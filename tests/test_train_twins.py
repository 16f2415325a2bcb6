"""tests/cocotb/train_twins.py (the eye scan's and the calibration's Python twins on the plant's
noise, whose spread sets train_normal's tolerances) on known answers: the run selection's
order, a scan whose eye is known exactly, a calibration whose best code is known, and inputs out
of range, which must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cocotb"))
import train_twins as tt  # noqa: E402


def flags(*runs):
    ok = np.zeros(128, bool)
    for a, b in runs:
        ok[a:b + 1] = True
    return ok


def test_best_run_order():
    assert tt.best_run(flags()) is None
    assert tt.best_run(flags((10, 29), (60, 79))) == (10, 20, True)      # the first of equal ones
    assert tt.best_run(flags((10, 19), (60, 79))) == (60, 20, True)      # the longer
    assert tt.best_run(flags((0, 49), (70, 99))) == (70, 30, True)       # whole before cut (code 0)
    assert tt.best_run(flags((70, 79), (100, 127))) == (70, 10, True)    # cut by the end
    assert tt.best_run(flags((100, 127))) == (100, 28, False)


class Eye:
    """Every decision right at codes 40..61, wrong half the time elsewhere; the detector's +
    share 0.1 up to cal 6, 0.6 at 7, 0.95 from 8 (its best cal is 7). A deskew code moves a
    bit's eye by (32 - code) // 4 delay codes (a larger code samples later)."""

    def data_error_p(self, b, side, code, trim, dskw=None):
        sh = 0 if dskw is None else (32 - dskw) // 4
        return 0.0 if 40 + sh <= code <= 61 + sh else 0.5

    def pd_p_plus(self, b, code, cal, dskw=None):
        return 0.1 if cal <= 6 else (0.6 if cal == 7 else 0.95)


def test_scan_centre_known():
    assert tt.scan_centres(Eye(), [16] * 32, range(5)) == [50] * 5   # 40 + (22 - 1) // 2
    p = tt.scan_pass_p(Eye(), [16] * 32, 16)
    assert p[40] == 1.0 and p[39] < 1e-30


def test_scan_with_deskew_known():
    # bit 3's eye 2 codes later (deskew 24): the common eye 42..61, centre 51
    dk = [32] * 16
    dk[3] = 24
    assert tt.scan_centres(Eye(), [16] * 32, range(3), dskw=dk) == [51] * 3
    dk[5] = 40                                                         # bit 5's 2 earlier: 42..59
    assert tt.scan_centres(Eye(), [16] * 32, range(3), dskw=dk) == [50] * 3


def test_cal_known():
    r = tt.cal_codes(Eye(), 50, range(3))
    assert r.shape == (3, 16) and (r == 7).all()


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        tt.scan_pass_p(Eye(), [16] * 31, 16)
    with pytest.raises(ValueError):
        tt.scan_pass_p(Eye(), [16] * 32, 0)
    with pytest.raises(ValueError):
        tt.cal_codes(Eye(), 128, range(1))
    with pytest.raises(ValueError):
        tt.scan_pass_p(Eye(), [16] * 32, 16, dskw=[32] * 15)
    with pytest.raises(ValueError):
        tt.cal_codes(Eye(), 50, range(1), dskw=[64] + [32] * 15)
