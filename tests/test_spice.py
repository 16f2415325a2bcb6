"""Tests of catrak.spice.run's failure rules and read_columns (small ngspice decks)."""
import pytest

from catrak import spice

GOOD = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
.endc
.end
"""
BAD_MEAS = """* a meas that finds nothing
V1 a 0 pulse(0 1 1n 1p 1p 1n 2n)
R1 a 0 1k
.control
tran 10p 3n
meas tran tx when v(a)=5 rise=1
echo RESULT tx $&tx
.endc
.end
"""


def run_text(tmp_path, text):
    d = tmp_path / "run"
    d.mkdir()
    (d / "deck.sp").write_text(text)
    return spice.run(str(d / "deck.sp"), str(d), timeout_s=120)


def test_run_good_deck_prints_known_value(tmp_path):
    log, _ = run_text(tmp_path, GOOD)
    assert "7.500000e-01" in log            # 1 V * 3k / 4k


def test_failed_meas_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_text(tmp_path, BAD_MEAS)


def test_read_columns_known_and_garbled(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("frequency v(x)\n1 0.5 -0.5\n2 0.25 0\n")
    a = spice.read_columns(str(p), 3)
    assert a.shape == (2, 3) and a[1, 1] == 0.25
    p.write_text("frequency v(x)\n1 0.5 -0.5\n2 nope 0\n")
    with pytest.raises(spice.SpiceError):
        spice.read_columns(str(p), 3)
    with pytest.raises(spice.SpiceError):
        spice.read_columns(str(tmp_path / "missing.txt"), 3)
