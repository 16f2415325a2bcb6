import numpy as np
import pytest
from catrak.bits import align_and_count, AlignmentError
from model.prbs import prbs7


def test_clean_alignment_finds_latency():
    s = prbs7(400, 0x7F)
    r = s[37:37 + 300]
    out = align_and_count(r, s)
    assert out == {"errors": 0, "bits": 300, "latency": 37}


def test_one_planted_error_counts_exactly_one():
    s = prbs7(400, 0x33)
    r = s[11:11 + 260].copy()
    r[100] ^= 1
    out = align_and_count(r, s)
    assert out["errors"] == 1 and out["latency"] == 11


def test_inverted_lane_is_not_forgiven():
    s = prbs7(400, 0x7F)
    r = 1 - s[5:5 + 254]
    assert align_and_count(r, s)["errors"] > 100


def test_missing_or_garbled_input_fails():
    with pytest.raises(AlignmentError):
        align_and_count([], prbs7(10))
    with pytest.raises(AlignmentError):
        align_and_count([0, 1, 2], prbs7(10))
    with pytest.raises(AlignmentError):
        align_and_count(prbs7(20), prbs7(10))
