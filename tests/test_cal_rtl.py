"""catrak_cal's outputs over time on Icarus with cocotb (tests/cocotb/tb_cal_hold.py): cal_fail
holds the last calibration's flags until done, cal_out and cal_fail hold after en falls. The
planted fault tests/faults/cal_fail_per_bit.patch (each bit's flag written as the end rules reach
it), applied to a copy of the RTL, must fail the same bench; a patch that no longer applies fails."""
import os
import shutil
import subprocess

from catrak import logicbench as runner

FAULT = os.path.join(runner.ROOT, "tests", "faults", "cal_fail_per_bit.patch")


def hold(tmp_path, source):
    return runner.run_bench("cal_hold", "catrak_cal", [source], "tb_cal_hold", str(tmp_path))


def test_results_hold(tmp_path):
    r = hold(tmp_path, runner.rtl("catrak_cal")[0])
    assert [(c["name"], c["passed"]) for c in r] == [("results_hold", True)], r


def test_flags_written_per_bit_are_caught(tmp_path):
    copy = tmp_path / "src"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(runner.rtl("catrak_cal")[0], copy / "rtl" / "catrak_cal.sv")
    p = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", FAULT], capture_output=True, text=True)
    assert p.returncode == 0, f"the fault no longer applies: {p.stdout}{p.stderr}"
    r = hold(tmp_path / "run", str(copy / "rtl" / "catrak_cal.sv"))
    assert [c["name"] for c in r] == ["results_hold"], r
    assert not r[0]["passed"], "the bench passed the RTL with its planted fault"
    assert "before done" in r[0]["message"], r[0]["message"]
