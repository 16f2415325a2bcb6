"""catrak/train.py: its arithmetic and parsing with known answers, a missing or garbled input
failing, and one whole training run on the synthetic typical fit (Icarus and cocotb)."""
import copy
import json
import os
import sys

import pytest

from catrak import train

HERE = os.path.dirname(os.path.abspath(__file__))
FIT = os.path.join(HERE, "cases", "fit_synthetic_tt.json")


def raw():
    return {"trim": list(range(32)), "cal": [15 - b for b in range(16)], "dline": 70,
            "dskw": [20 + 2 * b for b in range(16)], "dskw_fail": (1 << 2) | (1 << 9),
            "centre": 66, "eye_start": 48, "eye_end": 85, "eye_whole": 1,
            "trim_fail": (1 << 7) | (1 << 31), "cal_fail": 1 << 15,
            "steps": {"trim": "pass", "scan": "pass", "dskw": "pass", "cal": "pass", "track": "pass",
                      "verify": "pass"},
            "cycles": 3000, "done": 1, "busy": 0, "err": 2 | 8}


def test_training_time():
    assert train.training_time_us(750) == pytest.approx(1.0)
    assert train.training_time_us(3631) == pytest.approx(4.84133, rel=1e-5)
    for bad in (-1, 1.5, True, None):
        with pytest.raises(train.TrainError):
            train.training_time_us(bad)


def test_codes_known_answer():
    c = train.codes_from_results(raw(), "src")
    assert c["trim"][0] == [0, 1] and c["trim"][15] == [30, 31]          # [even, odd] a bit
    assert c["bit0"] == {"trim_e": 0, "trim_o": 1, "cal": 15, "dskw": 20}
    assert c["dskw"] == [20 + 2 * b for b in range(16)] and c["dskw"][15] == 50
    assert c["dskw_fail_bits"] == [2, 9]
    assert c["cal"][3] == 12
    assert c["dline"] == 66                  # the trained centre, not the tracked register (70)
    assert c["eye"] == {"start": 48, "end": 85, "whole": True}
    assert c["trim_fail_samplers"] == [7, 31] and c["cal_fail_bits"] == [15]
    assert c["training_time_us"] == pytest.approx(4.0)
    assert c["cycles"] == 3000 and c["source"] == "src"
    assert c["errors"] == ["tracking_pinned", "write_while_busy"]
    r = raw()
    r["err"] = 1 | 16
    assert train.codes_from_results(r, "src")["errors"] == ["start_while_busy", "crossing_error"]


def test_codes_scan_failed_uses_register():
    r = raw()
    r["steps"] = {"trim": "pass", "scan": "timeout", "dskw": "not run", "cal": "not run",
                  "track": "not run", "verify": "not run"}
    c = train.codes_from_results(r, "src")
    assert c["dline"] == 70 and c["eye"] is None


@pytest.mark.parametrize("edit", [
    lambda r: r.pop("trim"), lambda r: r["trim"].pop(), lambda r: r["trim"].__setitem__(3, 32),
    lambda r: r["cal"].__setitem__(0, -1), lambda r: r.__setitem__("centre", 128),
    lambda r: r["steps"].__setitem__("cal", "ok"), lambda r: r["steps"].pop("track"),
    lambda r: r["steps"].pop("verify"),
    lambda r: r.__setitem__("busy", 1), lambda r: r.__setitem__("cycles", "many"),
    lambda r: r["trim"].__setitem__(0, 1.0), lambda r: r["cal"].append(3),
    lambda r: r.pop("eye_whole"), lambda r: r.__setitem__("trim_fail", -1),
    lambda r: r.pop("err"), lambda r: r.__setitem__("err", 32),
    lambda r: r.pop("dskw"), lambda r: r["dskw"].pop(), lambda r: r["dskw"].__setitem__(4, 64),
    lambda r: r["dskw"].__setitem__(0, -1), lambda r: r["dskw"].__setitem__(1, 2.0),
    lambda r: r["dskw"].append(32), lambda r: r["steps"].pop("dskw"),
    lambda r: r["steps"].__setitem__("dskw", "done"), lambda r: r.pop("dskw_fail"),
    lambda r: r.__setitem__("dskw_fail", 1 << 16)])
def test_codes_garbled_fail(edit):
    r = copy.deepcopy(raw())
    edit(r)
    with pytest.raises(train.TrainError):
        train.codes_from_results(r, "src")
    with pytest.raises(train.TrainError):
        train.codes_from_results(None, "src")


def test_lines():
    r = raw()
    r["steps"]["cal"] = "fail"
    r["steps"]["track"] = "not run"
    r["steps"]["verify"] = "not run"
    ln = train.lines(train.codes_from_results(r, "s"))
    assert "dline_code = 66" in ln and "trim_e = 0" in ln and "trim_o = 1" in ln
    assert "cal = 15" in ln and "training_time_us = 4.0000" in ln
    assert "trim_fail = 0" in ln and "cal_fail = 1" in ln and "track_fail = 1" in ln
    assert "verify_fail = 1" in ln
    assert "trim_fail_samplers = 2" in ln and "cal_fail_bits = 1" in ln
    assert "dskw_fail_bits = 2" in ln and "dskw_fail = 0" in ln
    assert "dskw_0 = 20" in ln and "dskw_15 = 50" in ln
    assert len([x for x in ln if x.startswith("dskw_") and x.split()[0][5:].isdigit()]) == 16


def test_fit_checks(tmp_path):
    with pytest.raises(train.TrainError):
        train.check_fit(str(tmp_path / "none.json"), None)
    p = tmp_path / "bad.json"
    p.write_text("{ not json")
    with pytest.raises(train.TrainError):
        train.check_fit(str(p), None)
    with pytest.raises(train.TrainError):
        train.check_fit(FIT, "ss")                       # the fit is tt's
    f = json.load(open(FIT))
    del f["pcpd"]
    p.write_text(json.dumps(f))
    with pytest.raises(train.TrainError):
        train.check_fit(str(p), "tt")
    assert train.check_fit(FIT, "tt")["corner"] == "tt"


def test_train_runs(tmp_path, capsys):
    rc = train.main(["--fit", FIT, "--out", str(tmp_path), "--corner", "tt"])
    out = capsys.readouterr().out
    assert rc == 0
    c = json.load(open(tmp_path / "codes.json"))
    assert c["steps"] == {"trim": "pass", "scan": "pass", "dskw": "pass", "cal": "pass",
                          "track": "pass", "verify": "pass"}
    assert 40 <= c["dline"] <= 90 and len(c["trim"]) == 16 and len(c["cal"]) == 16
    assert f"dline_code = {c['dline']}" in out and "training_time_us = " in out
    assert len(c["dskw"]) == 16 and all(16 <= v <= 47 for v in c["dskw"]) and c["dskw_fail_bits"] == []
    assert all(f"dskw_{b} = {v}" in out for b, v in enumerate(c["dskw"]))
    # two scans now (before and after the deskew): about 8 100 cycles at the reset values
    assert 6 < c["training_time_us"] < 14 and c["errors"] == []


def test_train_missing_fit_exits_nonzero(tmp_path):
    assert train.main(["--fit", str(tmp_path / "none.json"), "--out", str(tmp_path)]) != 0
    assert not (tmp_path / "codes.json").exists()
