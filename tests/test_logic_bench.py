"""catrak/logicbench.py: reading the benches' results and the reset record, and counting the
figures, with known answers; missing or garbled input and a missing simulator fail."""
import json

import pytest

from catrak import logicbench as lb

XML = """<testsuites><testsuite name="x">
<testcase name="a" classname="m" time="1"/>
<testcase name="b" classname="m" time="1"><failure message="b broke">trace</failure></testcase>
<testcase name="c" classname="m" time="1"><skipped message="skipped"/></testcase>
</testsuite></testsuites>"""


def test_read_results_known(tmp_path):
    p = tmp_path / "r.xml"
    p.write_text(XML)
    r = lb.read_results(str(p))
    assert [(c["name"], c["passed"]) for c in r] == [("a", True), ("b", False), ("c", False)]
    assert r[1]["message"].startswith("b broke")


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites></testsuites>",
                                  "<testsuites><testsuite><testcase/></testsuite></testsuites>"])
def test_read_results_garbled(tmp_path, text):
    p = tmp_path / "r.xml"
    p.write_text(text)
    with pytest.raises(lb.BenchError):
        lb.read_results(str(p))
    with pytest.raises(lb.BenchError):
        lb.read_results(str(tmp_path / "none.xml"))


def test_read_reset(tmp_path):
    p = tmp_path / "reset.json"
    p.write_text(json.dumps({"checks": 88, "unknown_outputs": 2}))
    assert lb.read_reset(str(p)) == (88, 2)
    for bad in ({"checks": 88}, {"checks": 0, "unknown_outputs": 0},
                {"checks": 3, "unknown_outputs": 4}, {"checks": "x", "unknown_outputs": 0}):
        p.write_text(json.dumps(bad))
        with pytest.raises(lb.BenchError):
            lb.read_reset(str(p))
    p.write_text("{")
    with pytest.raises(lb.BenchError):
        lb.read_reset(str(p))
    with pytest.raises(lb.BenchError):
        lb.read_reset(str(tmp_path / "none.json"))


def case(n, ok):
    return {"name": n, "passed": ok, "message": "" if ok else f"{n} failed"}


def test_tally_known():
    res = {"x": [case("a", True), case("b", False)], "y": [case("c", False), case("d", True)]}
    exp = {"x": ["a", "b"], "y": ["d", "c"]}
    t = lb.tally(res, exp, listed={})
    assert (t["failures"], t["cases"], t["listed_misses"]) == (2, 4, 0)
    t = lb.tally(res, exp, listed={("y", "c"): "known", ("x", "a"): "known too"})
    assert (t["failures"], t["cases"], t["listed_misses"]) == (1, 4, 1)
    assert t["misses"][0][:3] == ("y", "c", "known")
    assert t["listed_passing"] == [("x", "a")]
    assert t["fails"] == [("x", "b", "b failed")]


def test_tally_crashes():
    res = {"x": [case("a", True)]}
    with pytest.raises(lb.BenchError):
        lb.tally(res, {"x": ["a", "b"]}, listed={})          # a case missing
    with pytest.raises(lb.BenchError):
        lb.tally(res, {"x": ["a"], "y": ["c"]}, listed={})   # a bench missing
    with pytest.raises(lb.BenchError):
        lb.tally({"x": [case("a", True)], "z": [case("q", True)]}, {"x": ["a"]}, listed={})


def test_bench_list_is_whole():
    b = lb.benches()
    assert b["logic"]["cases"] == ["train_normal", "cal_cannot_succeed", "trim_out_of_range",
                                   "timeout_fires", "tracking_follows_drift", "trim_timeout",
                                   "cal_timeout"]
    assert {"sar", "track", "cal", "scan", "chk", "vote", "ctrl", "lock", "rx2", "framing"} <= set(b)
    assert b["dskw"]["cases"] + b["dskw_b"]["cases"] == [
        "dskw_known_skews", "dskw_threshold_up", "dskw_reset_values", "dskw_timeout",
        "dskw_threshold_down", "dskw_writes_every_state", "dskw_abort"]
    assert "dskw_search" in lb.LOGIC_SRC
    assert b["framing"]["cases"] == ["each_start_state", "random_framing_per_bit",
                                     "no_reset_misframes"]
    assert {k for k, v in b.items() if v.get("reset")} == {f"reset_{t}" for t in lb.RESET_TOPS}
    for v in b.values():
        lb.rtl(*v["src"])                                   # every source exists


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lb.shutil, "which", lambda name: None)
    assert lb.main(["--out", str(tmp_path)]) != 0
    with pytest.raises(lb.BenchError):
        lb.tools_present()


def test_missing_source_fails():
    with pytest.raises(lb.BenchError):
        lb.rtl("no_such_module")


def test_main_figures(monkeypatch, tmp_path, capsys):
    """main() with the simulations replaced: one failing case (a message over several lines,
    with '=' in it) and one listed miss; every printed line is a comment or `name = number`."""
    import re
    b = lb.benches()

    def fake(name, top, sources, module, build_root, parameters=None, extra_env=None,
             testcase=None):
        # a bench that names its cases (the control bench's groups) is run with exactly those
        assert testcase == b[name].get("testcase")
        if b[name].get("reset"):
            out = extra_env["LOGIC_OUT"]
            import os
            os.makedirs(out, exist_ok=True)
            with open(os.path.join(out, f"reset_{extra_env['RESET_TOP']}.json"), "w") as f:
                json.dump({"checks": 10, "unknown_outputs": 1 if name == "reset_tx_prbs8" else 0}, f)
        return [{"name": c, "passed": not (name == "vote" or (name, c) == ("logic", "train_normal")),
                 "message": "x = 1\nassert 2 == 3"} for c in b[name]["cases"]]

    monkeypatch.setattr(lb, "tools_present", lambda: None)
    monkeypatch.setattr(lb, "run_bench", fake)
    monkeypatch.setattr(lb, "LISTED_MISSES", {("logic", "train_normal"): "a known miss"})
    assert lb.main(["--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figs = {}
    for ln in lines:
        if ln.startswith("#"):
            continue
        m = re.fullmatch(r"(\w+) = (\d+)", ln)
        assert m, f"line {ln!r} is neither a comment nor a figure"
        figs[m.group(1)] = int(m.group(2))
    n = sum(len(v["cases"]) for v in b.values())
    assert figs == {"failures": 1, "unknown_outputs": 1, "cases": n, "listed_misses": 1}
