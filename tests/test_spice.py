"""Tests of catrak.spice.run's failure rules and read_columns (small ngspice decks)."""
import json
import resource
import time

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


NO_MATCH = """* a show of a device that is not in the circuit
V1 a 0 1
R1 a 0 1k
.control
op
show m.nosuch
.endc
.end
"""


def test_no_matching_device_fails_the_run(tmp_path):
    # ngspice says "No matching instances or models" and goes on: a probe of a device that is
    # not there must not pass silently
    with pytest.raises(spice.SpiceError, match="trouble"):
        run_text(tmp_path, NO_MATCH)


LONG_DECK = """* long
V1 a 0 pulse(0 1 0 1p 1p 1n 2n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.01p 1u
.endc
.end
"""


def test_time_out_counts_cpu_seconds_and_keeps_a_log(tmp_path):
    d = tmp_path / "run"
    d.mkdir()
    (d / "deck.sp").write_text(LONG_DECK)
    # the child's own CPU, not the wall time: the tests run beside sign-off's benches, where a
    # run's 2 CPU s can take tens of seconds of wall time
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with pytest.raises(spice.SpiceError, match="timed out after 2 CPU s"):
        spice.run(str(d / "deck.sp"), str(d), timeout_s=2)
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    assert 1.8 <= cpu < 3.0      # stopped at its limit (alone: 2.00 CPU s), not at 1 or 4
    assert "timed out after 2 CPU s" in (d / "ngspice.log").read_text()


def test_wall_guard_fails_a_run_too(tmp_path, monkeypatch):
    # a run that outlasts WALL_GUARD times its limit in wall time fails (here 0.05 x 2 s)
    monkeypatch.setattr(spice, "WALL_GUARD", 0.05)
    d = tmp_path / "run"
    d.mkdir()
    (d / "deck.sp").write_text(LONG_DECK)
    with pytest.raises(spice.SpiceError, match="s of wall time"):
        spice.run(str(d / "deck.sp"), str(d), timeout_s=2)
    assert "timed out after" in (d / "ngspice.log").read_text()


def test_bench_inputs_under_signoff_and_by_hand(tmp_path, monkeypatch):
    # under signoff: signoff's files and folder, nothing written
    h, n = tmp_path / "h.spice", tmp_path / "n.spice"
    h.write_text("* header\n")
    n.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(n))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sig"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    r = spice.bench_inputs("tt", str(tmp_path / "hand"))
    assert r == (str(tmp_path / "sig"), str(h), str(n), 0.665)
    assert not (tmp_path / "hand").exists()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spice.SpiceError, match="incomplete"):
        spice.bench_inputs("tt", str(tmp_path / "hand"))
    # by hand: the locked corner's header (with the wire scale asked for) and the named cells
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k)
    d, hh, nn, vdd = spice.bench_inputs("ss", str(tmp_path / "hand"), wirescale=2,
                                        cells=("rx_term",))
    assert vdd == pytest.approx(0.665)
    text = open(hh).read()
    assert ".param wirescale=2" in text and "7nm_SS.pm" in text
    assert ".subckt rx_term" in open(nn).read() and ".subckt rx_sa" not in open(nn).read()
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.bench_inputs("tt", str(tmp_path / "x"), cells=("nokit_cell",))


def test_bad_corner_names_the_corners_and_leaves_no_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    out = tmp_path / "nokit_corner"
    with pytest.raises(spice.SpiceError) as e:
        spice.bench_inputs("xx", str(out))
    assert "tt, ss, ff" in str(e.value) and "'xx'" in str(e.value)
    assert not out.exists()


def test_netlist_text_blocks_then_leaf_cells_and_missing_block(tmp_path):
    text = spice.netlist_text(["rx_amp"])
    first = text.lower().find(".subckt rx_amp")
    assert first >= 0
    # every other cell of cells/ follows once, after the named block
    assert text.lower().count(".subckt rx_amp ") == 1
    assert text.lower().find(".subckt rx_sa ") > first
    with pytest.raises(spice.SpiceError):
        spice.netlist_text(["no_such_block"])


def test_progress_lines_on_stderr_and_in_the_file(tmp_path, capsys):
    p = spice.Progress(str(tmp_path), "lane", "ss", t0=0.0)
    p._time = lambda: 125.4
    line = p("training")
    assert line == "lane ss: training (125 s)"
    assert capsys.readouterr().err.strip() == line
    p("done")
    assert (tmp_path / "progress.txt").read_text().splitlines() == [line, "lane ss: done (125 s)"]


def test_lane_bad_corner_leaves_no_folder(tmp_path, monkeypatch):
    from catrak import lane
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    out = tmp_path / "lane_xx"
    with pytest.raises(spice.SpiceError) as e:
        lane.main(["--corner", "xx", "--out", str(out)])
    assert "tt, ss, ff" in str(e.value)
    assert not out.exists()


def test_default_jobs_from_env_cores_and_garbled(monkeypatch):
    import os
    monkeypatch.setenv("CATRAK_JOBS", "3")
    assert spice.default_jobs() == 3
    for bad in ("zero", "0", "-2", "1.5"):
        monkeypatch.setenv("CATRAK_JOBS", bad)
        with pytest.raises(spice.SpiceError):
            spice.default_jobs()
    monkeypatch.delenv("CATRAK_JOBS")
    assert spice.default_jobs() == len(os.sched_getaffinity(0))


def _fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that notes its start and end and sleeps 0.4 s (a test of the
    slots, not of a simulation)."""
    import os
    import stat
    b = tmp_path / "bin"
    b.mkdir()
    f = b / "ngspice"
    f.write_text("#!/bin/sh\necho start $(date +%s.%N) >> \"$NOTE\"\nsleep 0.4\n"
                 "echo end $(date +%s.%N) >> \"$NOTE\"\necho ok\n")
    f.chmod(f.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{b}:{os.environ['PATH']}")
    note = tmp_path / "note.txt"
    monkeypatch.setenv("NOTE", str(note))
    return note


def _overlap(note):
    ev = sorted((float(t), k) for k, t in (ln.split() for ln in note.read_text().splitlines()))
    live = peak = 0
    for _, k in ev:
        live += 1 if k == "start" else -1
        peak = max(peak, live)
    return peak


@pytest.mark.parametrize("n", [1, 2])
def test_run_holds_the_process_to_its_slots(tmp_path, monkeypatch, n):
    import threading
    note = _fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "_SLOTS", {"n": None, "sem": None})
    assert spice.limit_jobs(n) == n and spice.jobs() == n
    with pytest.raises(spice.SpiceError):
        spice.limit_jobs(n + 1)          # set once per process
    dirs = []
    for i in range(4):
        d = tmp_path / f"r{i}"
        d.mkdir()
        (d / "deck.sp").write_text("* nothing\n.end\n")
        dirs.append(d)
    th = [threading.Thread(target=spice.run, args=(str(d / "deck.sp"), str(d), 30)) for d in dirs]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert _overlap(note) == n


def test_progress_ticking_repeats_the_stage_until_the_step_ends(tmp_path):
    import time
    p = spice.Progress(str(tmp_path), "lane", "tt")
    with p.ticking("lane runs", every_s=0.05):
        time.sleep(0.18)
    lines = (tmp_path / "progress.txt").read_text().splitlines()
    assert lines[0].startswith("lane tt: lane runs (")
    assert 2 <= sum(ln.startswith("lane tt: lane runs, running (") for ln in lines) <= 4
    n = len(lines)
    time.sleep(0.15)
    assert len((tmp_path / "progress.txt").read_text().splitlines()) == n    # stopped


RC_TRAN = """* an RC step: rusage counts
V1 a 0 pulse(0 1 10p 1p 1p 1n 2n)
R1 a b 1k
C1 b 0 10f
.control
tran 1p 200p 0 1p
rusage all
.endc
.end
"""


def test_run_records_ngspice_counts_and_sums_them(tmp_path):
    run_text(tmp_path, RC_TRAN)
    recs = spice.run_costs(str(tmp_path))
    assert len(recs) == 1 and recs[0]["deck"] == "deck.sp" and recs[0]["where"] == "run"
    r = recs[0]
    # 200 ps at a 1 ps largest step: at least 200 time points, each one Newton iteration or more
    assert 200 <= r["tran_points"] <= 400 and r["tran_iterations"] >= r["tran_points"]
    assert r["iterations"] >= r["tran_iterations"] and r["analysis_s"] >= 0
    # the run's own CPU (os.wait4), at most its wall time (one thread); a 200 ps RC run's CPU
    # can round to 0.0 s, so no lower bound but a recorded number
    assert isinstance(r["cpu_s"], float) and 0 <= r["cpu_s"] <= r["wall_s"] + 0.05
    # the deck holds no BSIM-CMG device: no device-iterations, but counted (0, not None)
    assert r["devices"] == 0 and r["dev_iterations"] == 0
    (tmp_path / "run" / "deck.sp").write_text(GOOD)            # no rusage: counts are None
    spice.run(str(tmp_path / "run" / "deck.sp"), str(tmp_path / "run"), timeout_s=120)
    recs = spice.run_costs(str(tmp_path))
    assert len(recs) == 2 and any(x["tran_points"] is None for x in recs)
    s = spice.sum_costs([r, r])
    assert s["runs"] == 2 and s["tran_points"] == 2 * r["tran_points"]
    assert spice.sum_costs(recs)["tran_points"] is None        # a missing count is no zero


def test_rusage_counts_known_and_garbled_records(tmp_path):
    log = ("Total iterations = 18493\nTransient iterations = 16363\n"
           "Transient timepoints = 5207\nRejected timepoints = 3\n"
           "Total analysis time (seconds) = 31.5484\n")
    c = spice.rusage_counts(log)
    assert c == {"analysis_s": 31.5484, "iterations": 18493, "tran_iterations": 16363,
                 "tran_points": 5207, "rejected_points": 3}
    assert spice.rusage_counts("no counts here")["iterations"] is None
    d = tmp_path / "x"
    d.mkdir()
    (d / "spice_runs.jsonl").write_text('{"deck": "a"}\nnot json\n')
    with pytest.raises(spice.SpiceError):
        spice.run_costs(str(tmp_path))


SUBS = """* a deck of nested subcircuits (counted, not simulated)
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=21n
NN y a vss vss nmos_rvt
+ nfin=2 l=21n
R1 y 0 1meg
.ends
.subckt buf a y vdd vss params: k=1
Xi1 a m vdd vss inv
Xi2 m y vdd vss INV
.ends
* Nnot a device: a comment line
.include sub/more.sp
Xb1 in o1 vdd 0 buf k=2
Xb2 o1 o2 vdd 0 buf
Xi3 o2 o3 vdd 0 inv $ an inline comment
Nlone o3 in vdd vdd pmos_rvt nfin=1 l=21n
.control
* no device is read in the control block
Nctl a b c d pmos_rvt
.endc
.end
"""
MORE = """* included beside the deck
.subckt two a b vdd vss
XA a m vdd vss inv
XB m b vdd vss inv
.ends
Xt in q vdd 0 two
"""


def test_deck_devices_flattens_subcircuits_and_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "more.sp").write_text(MORE)
    deck = tmp_path / "deck.sp"
    deck.write_text(SUBS)
    # buf = 2 inv = 4; two bufs 8, one inv 2, one lone device 1, two (included) = 2 inv = 4
    assert spice.deck_devices(str(deck)) == 8 + 2 + 1 + 4
    deck.write_text(SUBS.replace("Xb2 o1 o2 vdd 0 buf", "Xb2 o1 o2 vdd 0 bug"))
    with pytest.raises(spice.SpiceError, match="undefined subcircuit bug"):
        spice.deck_devices(str(deck))
    deck.write_text(SUBS.replace(".include sub/more.sp", ".include sub/none.sp"))
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.deck_devices(str(deck))
    deck.write_text(SUBS.replace(".ends\n.subckt buf", ".subckt buf", 1))
    with pytest.raises(spice.SpiceError):
        spice.deck_devices(str(deck))


def test_cost_figures_sum_device_iterations_and_refuse_uncounted_runs(tmp_path):
    recs = [{"deck": "a.cir", "cpu_s": 1.5, "iterations": 1000, "devices": 300,
             "dev_iterations": 300000, "tran_points": 10, "tran_iterations": 900,
             "analysis_s": 1.0},
            {"deck": "b.cir", "cpu_s": 2.5, "iterations": 4000, "devices": 1000,
             "dev_iterations": 4000000, "tran_points": 10, "tran_iterations": 3900,
             "analysis_s": 2.0}]
    for i, r in enumerate(recs):
        d = tmp_path / f"r{i}"
        d.mkdir()
        (d / "spice_runs.jsonl").write_text(json.dumps(r) + "\n")
    got = dict(spice.cost_figures(str(tmp_path), "x"))
    assert got == {"x_runs": 2, "x_dev_iterations_m": 4.3, "x_iterations": 5000, "x_cpu_s": 4.0}
    (tmp_path / "r1" / "spice_runs.jsonl").write_text(json.dumps(
        dict(recs[1], dev_iterations=None, count_error="no rusage")) + "\n")
    with pytest.raises(spice.SpiceError, match="not counted"):
        spice.cost_figures(str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no ngspice run record"):
        spice.cost_figures(str(tmp_path / "r0" / "empty_missing"))
