"""The TX stream generator and the RX last 2:1 against model/prbs.py, through their d_cosim
wrappers, on Icarus with cocotb (benches tests/cocotb/tb_tx.py and tb_rx2.py), and the RX framing
bench (tb_framing.py: a behavioural demux pair with the divider reset in front of rx_last2to1, every
start state). A wrong seed or the other pairing of the demux words must fail, so the benches can see
a wrong order."""
import pytest

from catrak import logicbench as runner


def tx(tmp_path, seed_rtl, seed_py):
    return runner.run_bench(f"tx_{seed_rtl}_{seed_py}", "tx_prbs8_cosim",
                            runner.rtl("tx_prbs8", "tx_prbs8_cosim"), "tb_tx", str(tmp_path),
                            parameters={"SEED": seed_rtl}, extra_env={"PRBS_SEED": str(seed_py)})


def rx(tmp_path, odd_late):
    return runner.run_bench(f"rx_{odd_late}", "rx_last2to1_cosim",
                            runner.rtl("rx_last2to1", "rx_last2to1_cosim"), "tb_rx2", str(tmp_path),
                            extra_env={"ODD_LATE": str(odd_late)})


def framing(tmp_path):
    return runner.run_bench("framing", "rx_last2to1_cosim",
                            runner.rtl("rx_last2to1", "rx_last2to1_cosim"), "tb_framing",
                            str(tmp_path))


@pytest.mark.parametrize("seed", [127, 1, 0x55])
def test_tx_prbs8_equals_model(tmp_path, seed):
    r = tx(tmp_path, seed, seed)
    assert [c["passed"] for c in r] == [True], r


def test_tx_prbs8_wrong_seed_fails(tmp_path):
    r = tx(tmp_path, 5, 6)
    assert [c["passed"] for c in r] == [False]


def test_rx_last2to1_order(tmp_path):
    r = rx(tmp_path, 0)
    assert [c["passed"] for c in r] == [True], r


def test_rx_last2to1_other_pairing_fails(tmp_path):
    # the odd word one word late (a pairing the divider reset rules out) must be seen
    r = rx(tmp_path, 1)
    assert [c["passed"] for c in r] == [False]


def test_framing_every_start_state(tmp_path):
    r = framing(tmp_path)
    assert {c["name"]: c["passed"] for c in r} == {
        "each_start_state": True, "random_framing_per_bit": True, "no_reset_misframes": True}, r


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.read_results(str(tmp_path / "none.xml"))
    p = tmp_path / "bad.xml"
    p.write_text("<testsuites><testsuite><testcase name='a'")
    with pytest.raises(runner.BenchError):
        runner.read_results(str(p))
    p.write_text("<testsuites><testsuite></testsuite></testsuites>")
    with pytest.raises(runner.BenchError):
        runner.read_results(str(p))
