"""catrak.charshare: one characterisation a key in a sign-off run, taken by the benches that ask
for the same one; another header, other cells or other options run their own."""
import json
import multiprocessing as mp
import os
import time

import pytest

from catrak import charshare as S
from catrak import characterise as C


def inputs(tmp_path, header="* tt\n.param vdd=0.7\n", cells="* The cells of bench lane\nR1 a b 1k\n"):
    h = tmp_path / f"h{abs(hash(header))}.spice"
    n = tmp_path / f"n{abs(hash(cells))}.spice"
    h.write_text(header)
    n.write_text(cells)
    return str(h), str(n)


class Fake:
    """A characterisation that counts its calls and writes both files (fit: its call number)."""

    def __init__(self, fail=False, sleep=0.0):
        self.calls, self.fail, self.sleep = 0, fail, sleep

    def __call__(self, run_dir, header_path, netlist_path, corner, jobs=None, progress=None,
                 **options):
        self.calls += 1
        time.sleep(self.sleep)
        if self.fail:
            raise C.CharError("deck failed")
        os.makedirs(run_dir, exist_ok=True)
        fit = {"corner": corner, "call": self.calls, "supply_strobe": options.get("supply_strobe")}
        with open(os.path.join(run_dir, "fit.json"), "w") as f:
            json.dump(fit, f)
        with open(os.path.join(run_dir, "char_details.json"), "w") as f:
            json.dump({"made_in": run_dir}, f)
        return fit


def share(tmp_path, fake, run, h, n, corner="tt", **opt):
    return S.characterise(str(tmp_path / run), h, n, corner, 2, store=str(tmp_path / "store"),
                          compute=fake, digest="code", **opt)


def test_the_second_bench_takes_the_first_ones_files(tmp_path):
    fake = Fake()
    h, n = inputs(tmp_path)
    h2, n2 = inputs(tmp_path, cells="* The cells of bench model\nR1 a b 1k\n")
    a = share(tmp_path, fake, "lane", h, n, supply_strobe=True)
    b = share(tmp_path, fake, "model", h2, n2)          # supply_strobe=True is the default
    assert fake.calls == 1 and a == b == {"corner": "tt", "call": 1, "supply_strobe": True}
    for fn in S.FILES:
        assert (tmp_path / "model" / fn).read_bytes() == (tmp_path / "lane" / fn).read_bytes()
    note = json.loads((tmp_path / "model" / "shared.json").read_text())
    assert note["run_dir"] == str(tmp_path / "lane") and note["waited_s"] >= 0
    assert not (tmp_path / "lane" / "shared.json").exists()


@pytest.mark.parametrize("change", ["header", "cells", "corner", "option", "code"])
def test_another_input_runs_its_own(tmp_path, change):
    fake = Fake()
    h, n = inputs(tmp_path)
    share(tmp_path, fake, "a", h, n)
    h2, n2, corner, opt, digest = h, n, "tt", {}, "code"
    if change == "header":
        h2, _ = inputs(tmp_path, header="* tt\n.param vdd=0.665\n")
    elif change == "cells":
        _, n2 = inputs(tmp_path, cells="* The cells of bench lane\nR1 a b 2k\n")
    elif change == "corner":
        corner = "ss"
    elif change == "option":
        opt = {"supply_strobe": False}
    else:
        digest = "other code"
    S.characterise(str(tmp_path / "b"), h2, n2, corner, 2, store=str(tmp_path / "store"),
                   compute=fake, digest=digest, **opt)
    assert fake.calls == 2
    assert not (tmp_path / "b" / "shared.json").exists()


def test_by_hand_nothing_is_shared(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert S.store_dir(str(tmp_path / "spec" / "lane" / "tt")) is None
    fake = Fake()
    h, n = inputs(tmp_path)
    for run in ("a", "b"):
        S.characterise(str(tmp_path / run), h, n, "tt", 2, compute=fake, digest="code")
    assert fake.calls == 2


def test_store_is_beside_the_runs_spec_folder():
    env = {"SIGNOFF_HEADER": "/x/header.spice"}
    assert S.store_dir("/b/signoff/catrak/spec/lane/tt", env) == "/b/signoff/catrak/char_share"
    assert S.store_dir("/b/signoff/catrak/spec/lane/ss/wirescale_2", env) == \
        "/b/signoff/catrak/char_share"
    assert S.store_dir("/b/signoff/catrak/faults/f1/run/spec/model/ff", env) == \
        "/b/signoff/catrak/faults/f1/run/char_share"
    assert S.store_dir("/b/somewhere/model/tt", env) is None
    assert S.store_dir(None, env) is None
    assert S.store_dir("/b/signoff/catrak/spec/model/tt", {}) is None


def test_comment_lines_only_are_dropped_from_the_key():
    assert S.cells_key_text("* bench lane\nR1 a b 1k\n  * note\n") == "R1 a b 1k"
    assert S.cells_key_text("R1 a b 1k ; x\n") != S.cells_key_text("R1 a b 2k ; x\n")


def test_code_digest_follows_a_source_file(tmp_path):
    (tmp_path / "catrak").mkdir()
    (tmp_path / "catrak" / "a.py").write_text("x = 1\n")
    (tmp_path / "catrak" / "__pycache__").mkdir()
    (tmp_path / "catrak" / "__pycache__" / "a.pyc").write_bytes(b"\0")
    d1 = S.code_digest(str(tmp_path), ("catrak",))
    (tmp_path / "catrak" / "__pycache__" / "a.pyc").write_bytes(b"\1")
    assert S.code_digest(str(tmp_path), ("catrak",)) == d1
    (tmp_path / "catrak" / "a.py").write_text("x = 2\n")
    assert S.code_digest(str(tmp_path), ("catrak",)) != d1


def test_unknown_option_fails(tmp_path):
    h, n = inputs(tmp_path)
    with pytest.raises(TypeError):
        share(tmp_path, Fake(), "a", h, n, supply_strob=True)


def test_a_failed_characterisation_stores_nothing(tmp_path):
    h, n = inputs(tmp_path)
    with pytest.raises(C.CharError):
        share(tmp_path, Fake(fail=True), "a", h, n)
    ok = Fake()
    share(tmp_path, ok, "b", h, n)
    assert ok.calls == 1


def test_a_garbled_entry_fails(tmp_path):
    h, n = inputs(tmp_path)
    share(tmp_path, Fake(), "a", h, n)
    store = tmp_path / "store"
    entry = [p for p in store.iterdir() if p.is_dir()][0]
    (entry / "fit.json").write_text("{not json")
    with pytest.raises(S.ShareError, match="garbled"):
        share(tmp_path, Fake(), "b", h, n)
    os.remove(entry / "char_details.json")
    with pytest.raises(S.ShareError, match="missing"):
        share(tmp_path, Fake(), "c", h, n)


def _bench(args):
    tmp, run, h, n, sleep = args
    fake = Fake(sleep=sleep)
    fit = S.characterise(os.path.join(tmp, run), h, n, "tt", 2, store=os.path.join(tmp, "store"),
                         compute=fake, digest="code")
    return fake.calls, fit["call"]


def test_a_bench_that_asks_while_the_first_runs_waits_for_it(tmp_path):
    h, n = inputs(tmp_path)
    ctx = mp.get_context("fork")
    with ctx.Pool(2) as pool:
        first = pool.apply_async(_bench, ((str(tmp_path), "lane", h, n, 1.5),))
        time.sleep(0.5)
        second = pool.apply_async(_bench, ((str(tmp_path), "model", h, n, 0.0),))
        r1, r2 = first.get(timeout=30), second.get(timeout=30)
    assert r1 == (1, 1) and r2 == (0, 1)
    note = json.loads((tmp_path / "model" / "shared.json").read_text())
    assert note["waited_s"] >= 0.5


CELLS = """* The cells of bench lane
.subckt leaf a b
R1 a b 1k
.ends leaf
.subckt mid a b
Xl a b leaf
.ends
.subckt top a b c
Xm a
+ b mid
Xn b c leaf2 params: w=2
.ends top
.subckt other a b
Xl a b leaf
.ends
.subckt leaf2 a b
C1 a b 1f
.ends
"""


def test_cells_closure_follows_instances_down_to_the_leaves():
    names, text = S.cells_closure(CELLS, ["top"])
    assert names == ["leaf", "leaf2", "mid", "top"]
    assert "other" not in text and "R1 a b 1k" in text and "Xm a b mid" in text
    assert S.cells_closure(CELLS, ["leaf"])[0] == ["leaf"]
    # a change in a cell that top does not reach leaves its closure as it was; one below it not
    assert S.cells_closure(CELLS.replace("Xl a b leaf\n.ends\n.subckt leaf2",
                                         "Xl a b leaf2\n.ends\n.subckt leaf2"), ["top"])[1] == text
    assert S.cells_closure(CELLS.replace("C1 a b 1f", "C1 a b 2f"), ["top"])[1] != text
    # a name defined twice: both definitions count
    twice = CELLS + ".subckt leaf a b\nR1 a b 2k\n.ends\n"
    assert S.cells_closure(twice, ["top"])[1] != text
    # the comment lines and a bench's title do not count
    assert S.cells_closure(CELLS.replace("lane", "dline") + "* note\n", ["top"])[1] == text
    with pytest.raises(S.ShareError, match="no .ends"):
        S.cells_closure(".subckt top a b\nR1 a b 1\n", ["top"])


def test_shared_result_once_a_key(tmp_path):
    calls = []

    def make():
        calls.append(1)
        return {"delay_ps": [1.5, 2.5], "n": len(calls)}
    store = str(tmp_path / "store")
    r1, n1 = S.shared_result("dline sweep", {"codes": [0, 1]}, make, str(tmp_path / "a"),
                             store=store, digest="code")
    r2, n2 = S.shared_result("dline sweep", {"codes": [0, 1]}, make, str(tmp_path / "b"),
                             store=store, digest="code")
    r3, n3 = S.shared_result("dline sweep", {"codes": [0, 2]}, make, str(tmp_path / "c"),
                             store=store, digest="code")
    assert len(calls) == 2 and n1 is None and n3 is None
    assert r1 == r2 == {"delay_ps": [1.5, 2.5], "n": 1} and r3["n"] == 2
    assert n2["run_dir"] == str(tmp_path / "a")


def test_dline_sweep_is_taken_from_the_first_bench(tmp_path, monkeypatch):
    from catrak import dline
    run = tmp_path / "build" / "signoff" / "catrak" / "spec"
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.param vdd=0.7\n")
    lane_cells = tmp_path / "lane.spice"
    lane_cells.write_text("* The cells of bench lane\n" + CELLS +
                          ".subckt rx_dline a b\nXx a b leaf\n.ends\n"
                          ".subckt dqs_dist a b\nR9 a b 1\n.ends\n")
    dline_cells = tmp_path / "dline.spice"
    dline_cells.write_text("* The cells of bench dline\n.subckt leaf a b\nR1 a b 1k\n.ends leaf\n"
                           ".subckt rx_dline a b\nXx a b leaf\n.ends\n"
                           ".subckt dqs_dist a b\nR9 a b 1\n.ends\n")
    calls = []

    def fake(run_dir, header_path, netlist_path, corner, codes, jobs, vdd, reuse):
        calls.append(run_dir)
        return {"delay_ps": [float(c) for c in codes], "cpu_s": 1.0, "wall_s": 2.0}
    monkeypatch.setattr(dline, "_sweep", fake)
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    monkeypatch.setenv("SIGNOFF_DIR", str(run / "lane" / "tt"))
    a = dline.sweep(str(run / "lane" / "tt" / "char" / "dline"), str(h), str(lane_cells), "tt",
                    range(4), jobs=8, vdd=0.7)
    monkeypatch.setenv("SIGNOFF_DIR", str(run / "dline" / "tt"))
    b = dline.sweep(str(run / "dline" / "tt"), str(h), str(dline_cells), "tt", range(4), jobs=8,
                    vdd=0.7)
    assert len(calls) == 1 and b["delay_ps"] == a["delay_ps"] == [0.0, 1.0, 2.0, 3.0]
    assert b["shared_from"] == str(run / "lane" / "tt" / "char" / "dline")
    assert (run / "dline" / "tt" / "dline.json").is_file()
    # another vdd, other jobs, another rx_dline: its own sweep
    dline.sweep(str(run / "dline" / "ss"), str(h), str(dline_cells), "tt", range(4), jobs=8,
                vdd=0.665)
    dline.sweep(str(run / "dline" / "x"), str(h), str(dline_cells), "tt", range(4), jobs=2,
                vdd=0.7)
    dline_cells.write_text(dline_cells.read_text().replace("R9 a b 1", "R9 a b 2"))
    dline.sweep(str(run / "dline" / "y"), str(h), str(dline_cells), "tt", range(4), jobs=8,
                vdd=0.7)
    assert len(calls) == 4
    # re-analysis and runs by hand never share
    dline.sweep(str(run / "dline" / "tt"), str(h), str(dline_cells), "tt", range(4), jobs=8,
                vdd=0.7, reuse=True)
    monkeypatch.delenv("SIGNOFF_HEADER")
    dline.sweep(str(run / "dline" / "z"), str(h), str(lane_cells), "tt", range(4), jobs=8, vdd=0.7)
    assert len(calls) == 6
