"""The flow bench's report parsing (catrak.flow): route log and per-corner timing logs, from own
snippets in tests/cases/flow/ in the formats of the detailed router and OpenSTA."""
import os

import pytest

from catrak import flow

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_known_answer_both_corners_unequal():
    f = flow.figures(text("route_ok.log"), text("sta_ss_ok.log"), text("sta_ff_ok.log"))
    assert f["route_violations"] == 0
    assert f["derate_pct"] == pytest.approx(5.0)
    # ps in the report, ns as figures; ss and ff kept apart (unequal values both ways)
    assert f["setup_slack_ss_ns"] == pytest.approx(0.1234)
    assert f["hold_slack_ss_ns"] == pytest.approx(0.0456)
    assert f["setup_slack_ff_ns"] == pytest.approx(0.5678)
    assert f["hold_slack_ff_ns"] == pytest.approx(0.0123)


def test_corner_swapped_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.figures(text("route_ok.log"), text("sta_ff_ok.log"), text("sta_ss_ok.log"))


def test_time_unit_is_read():
    r = flow.parse_sta(text("sta_ss_ns_units.log"), "ss")
    assert r["setup_ns"] == pytest.approx(0.1234)
    assert r["hold_ns"] == pytest.approx(0.0456)
    assert r["clocks"] == [("clk", pytest.approx(1.33))]


def test_missing_section_fails():
    with pytest.raises(flow.FlowError, match="hold missing"):
        flow.parse_sta(text("sta_ss_no_hold.log"), "ss")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_sta(text("sta_ss_garbled.log"), "ss")


def test_unclocked_register_fails():
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.parse_sta(text("sta_ss_unclocked.log"), "ss")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_sta("", "ss")


def test_derate_read_and_checked():
    t = text("sta_ss_ok.log").replace("early 0.95 late 1.05", "early 0.90 late 1.05")
    with pytest.raises(flow.FlowError, match="differ"):
        flow.parse_sta(t, "ss")
    t = text("sta_ss_ok.log").replace("early 0.95 late 1.05", "early 0.98 late 1.02")
    assert flow.parse_sta(t, "ss")["derate_pct"] == pytest.approx(2.0)


def test_other_message_in_section_fails():
    t = text("sta_ss_ok.log").replace("worst slack min 45.6000",
                                      "[WARNING STA-0400] something else\nworst slack min 45.6000")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_sta(t, "ss")
    t = text("sta_ss_ok.log").replace(
        "catrak-sta end check_setup",
        "[WARNING STA-1010] No common period was found between clocks clk and rck.\n"
        "catrak-sta end check_setup")
    assert flow.parse_sta(t, "ss")["setup_ns"] == pytest.approx(0.1234)


def test_route_last_count_before_completion():
    assert flow.parse_route_log(text("route_ok.log")) == 0
    assert flow.parse_route_log(text("route_left3.log")) == 3


def test_route_unfinished_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.parse_route_log(text("route_unfinished.log"))


def test_route_garbled_fails():
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_route_log(text("route_garbled.log"))


def test_sources_cover_every_module_instantiated():
    """catrak_top's source list holds every module that the logic instantiates (a module added to
    rtl/ and left out of the list stops synthesis), and each file exists."""
    import re
    names = set(flow.SOURCES["catrak_top"])
    seen, todo = set(), ["catrak_top"]
    while todo:
        m = todo.pop()
        if m in seen:
            continue
        seen.add(m)
        with open(os.path.join(flow.RTL_DIR, m + ".sv")) as f:
            body = re.sub(r"//[^\n]*", "", f.read())
        for inst in re.findall(r"^\s*(\w+)\s*(?:#\s*\(.*?\)\s*)?\w+\s*\(", body, re.S | re.M):
            if os.path.isfile(os.path.join(flow.RTL_DIR, inst + ".sv")):
                todo.append(inst)
    assert seen <= names, f"instantiated but not in flow.SOURCES: {sorted(seen - names)}"
    assert "lock_chk" in seen and "word_fifo" in seen


def test_env_waits_passively(tmp_path):
    """The flow's environment gives OpenROAD's OpenMP threads the passive wait policy, whatever the
    caller's environment holds, and keeps the caller's other variables."""
    os.environ["OMP_WAIT_POLICY"] = "ACTIVE"
    try:
        env = flow.make_env("catrak_crossing", str(tmp_path))
    finally:
        del os.environ["OMP_WAIT_POLICY"]
    assert env["OMP_WAIT_POLICY"] == "PASSIVE"
    assert env["CATRAK_TOP"] == "catrak_crossing"
    assert env["PATH"] == os.environ["PATH"]
