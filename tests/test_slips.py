"""The cases that catch the slips that the logic bench's earlier cases missed: each slip
(tests/slips/*.patch, a deliberate test bug) applied alone to a copy of rtl/ (run_slips.py), and
only the small bench that is meant to catch it run on that copy (Icarus, seconds each):
lock_chk's band against 2 x BAND, its window one decision longer and its balance limit WIN / 4
(tb_lock.py's threshold cases), DQ bit 1's vote subtracted in catrak_logic's vote sum
(tb_votesum.py), catrak_top's crossing with its re-centre tied to 0 (tb_top.py: a RECENTRE write
after a loss) and catrak_crossing's write enable on the other edge (tb_cross.py: each write's
word stood one rck period at least). The same cases must pass on the design without the slip, so that a case that
always fails cannot count as a catch. A catch is the catching case's own check failing: its
failure message must hold that check's words (OWN), so that a case that fails through an error of
the bench itself (a write in cocotb's ReadOnly phase, say) is no catch. A patch that does not
apply fails."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
_spec = importlib.util.spec_from_file_location("run_slips", os.path.join(HERE, "slips", "run_slips.py"))
slips = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(slips)

LOCK = ["lock_band_threshold", "lock_balance_threshold", "lock_window_length"]
# slip -> (bench, cases run, the case that must catch it)
CATCH = {
    "lock_band_2x": ("lock", LOCK, "lock_band_threshold"),
    "lock_window_long": ("lock", LOCK, "lock_window_length"),
    "lock_balance_win4": ("lock", LOCK, "lock_balance_threshold"),
    "vote_bit1_subtracted": ("votesum", ["vote_sum_each_bit"], "vote_sum_each_bit"),
    "top_recentre_tied_off": ("top", ["recentre_by_register_write"], "recentre_by_register_write"),
    "cross_write_early": ("cross", ["write_after_word_settles"], "write_after_word_settles"),
}


# slip -> words of the catching case's own mismatch message (tb_lock.py's run_scripts: "cycle N
# logic X, twin Y" and "locked X, meant Y"; tb_votesum.py: "bit B: ACC ..., its votes ...")
OWN = {
    "lock_band_2x": "meant",
    "lock_window_long": "meant",
    "lock_balance_win4": "meant",
    "vote_bit1_subtracted": "its votes",
    "top_recentre_tied_off": "bit 4 set again",
    "cross_write_early": "less than one rck period after it changed",
}
# messages of the bench's own errors, never a catch
NOT_A_CATCH = ("ReadOnly", "Traceback", "TestFailure", "SimTimeoutError")


def run(rtl_dir, bench, cases, tmp_path, messages=False):
    return slips.run_case_set(rtl_dir, bench, cases, str(tmp_path / "sim"), str(tmp_path / "fig"),
                              messages=messages)


@pytest.mark.parametrize("bench,cases", [("lock", LOCK), ("votesum", ["vote_sum_each_bit"]),
                                         ("top", ["recentre_by_register_write"]),
                                         ("cross", ["write_after_word_settles"])])
def test_cases_pass_without_slip(tmp_path, bench, cases):
    got = run(os.path.join(slips.ROOT, "rtl"), bench, cases, tmp_path)
    assert all(got.values()), got


@pytest.mark.parametrize("slip", sorted(CATCH))
def test_threshold_case_catches_slip(tmp_path, slip):
    bench, cases, catcher = CATCH[slip]
    rtl_dir = slips.slipped_copy(slip, str(tmp_path / "copy"))
    got = run(rtl_dir, bench, cases, tmp_path, messages=True)
    passed, msg = got[catcher]
    assert passed is False, f"{slip}: {catcher} passed with the slip in ({got})"
    assert OWN[slip] in msg, f"{slip}: {catcher} failed, but not on its own check: {msg!r}"
    assert not any(e in msg for e in NOT_A_CATCH), f"{slip}: {catcher} failed by an error: {msg!r}"


def test_every_caught_slip_names_its_own_check():
    assert sorted(OWN) == sorted(CATCH)


def test_every_patch_is_a_marked_rtl_slip():
    names = sorted(f[:-6] for f in os.listdir(os.path.join(HERE, "slips")) if f.endswith(".patch"))
    assert names == sorted(slips.SELECT), names
    for n in names:
        slips.check_header(slips.patch_path(n))


def test_bad_patches_fail(tmp_path):
    bad = tmp_path / "x.patch"
    bad.write_text("--- a/rtl/lock_chk.sv\n+++ b/rtl/lock_chk.sv\n@@ -1 +1 @@\n-x\n+y\n")
    with pytest.raises(slips.SlipError):
        slips.check_header(str(bad))                 # no deliberate-bug line
    bad.write_text("# a deliberate test bug\n--- a/model/x.py\n+++ b/model/x.py\n")
    with pytest.raises(slips.SlipError):
        slips.check_header(str(bad))                 # outside rtl/
    with pytest.raises(slips.SlipError):
        slips.patch_path("no_such_slip")


def test_matrix_counts():
    res = {"s1": {"a.x": False, "a.y": True}, "s2": {"a.x": False, "b.z": True}}
    lines, caught = slips.matrix(res)
    assert caught == {"a.x": 2, "a.y": 0, "b.z": 0}
    assert any(ln.startswith("s1") and ln.rstrip().endswith("1") for ln in lines)
