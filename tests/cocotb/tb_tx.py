"""cocotb bench of tx_prbs8 (through tx_prbs8_cosim, the d_cosim wrapper): its words against
model.prbs.prbs7 grouped by model.prbs.words(bits, 8), for the seed given in PRBS_SEED.

Checks: while rst is high d is word 0; after rst falls, rising edge j presents word j, for 300 words
(more than two periods of 127 bits). No bit may be X or Z at any point checked."""
import os

import cocotb
from cocotb.triggers import Timer

from model.prbs import prbs7, words
from sigval import value

SEED = int(os.environ.get("PRBS_SEED", "127"))
N_WORDS = 300


def expected(n_words, seed):
    lanes = words(prbs7(8 * n_words, seed), 8)          # lanes[i][j] = d[i] of word j
    return [sum(int(lanes[i][j]) << i for i in range(8)) for j in range(n_words)]


@cocotb.test()
async def words_match_prbs_model(dut):
    """tx_prbs8's words equal the Python PRBS7 at seed PRBS_SEED, word 0 during reset."""
    exp = expected(N_WORDS, SEED)
    vin = getattr(dut, "in")
    dut._log.info("seed %d", SEED)
    vin.value = 0b10                 # rst high, clk low
    await Timer(1000, unit="ps")
    assert value(dut.out) == exp[0], f"word 0 during reset: {value(dut.out):#04x} != {exp[0]:#04x}"
    got = []
    vin.value = 0b00                 # release reset with clk low
    await Timer(300, unit="ps")
    got.append(value(dut.out))
    for _ in range(1, N_WORDS):
        vin.value = 0b01             # rising edge
        await Timer(333, unit="ps")
        vin.value = 0b00
        await Timer(334, unit="ps")
        got.append(value(dut.out))
    bad = [j for j in range(N_WORDS) if got[j] != exp[j]]
    assert not bad, f"{len(bad)} words differ, first at {bad[0]}: {got[bad[0]]:#04x} != {exp[bad[0]]:#04x}"
