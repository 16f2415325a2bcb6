"""cocotb bench of rx_last2to1 (through rx_last2to1_cosim, the d_cosim wrapper).

A PRBS7 line stream b[n] is split as the two demuxes give it after their reset: in 1.5 GHz cycle c
the even rx_dmx4 shows e[m] = b[8c + 2m] from just after clk rising, and the odd one o[m] =
b[8c + 2m + 1] (q0 oldest) from a quarter cycle later (its clkout follows the even one's). With
ODD_LATE = 1 the odd word of cycle c shows group c - 1 (an odd demux framed one word late): that
pairing must fail.
Checks: after reset the output is 0 (clk750 low, word 0); word j (after the first, which holds the
reset's zeros in its older half) equals line bits 16 j - 8 .. 16 j + 7, word[0] the oldest; clk750
rises on the clk falling edge that presents each word and toggles on every falling edge and never on
a rising one; no bit is X or Z after reset."""
import os

import cocotb
from cocotb.triggers import Timer

from model.prbs import prbs7
from sigval import value

ODD_LATE = int(os.environ.get("ODD_LATE", "0"))
N_CYCLES = 200


@cocotb.test()
async def words_in_line_order(dut):
    """16-bit words equal the line stream in order, even bits at word[2k], odd at word[2k+1]."""
    vin = getattr(dut, "in")
    b = [int(x) for x in prbs7(8 * (N_CYCLES + 2), 0x2B)]
    state = {"clk": 0, "rst": 1, "e": [0] * 4, "o": [0] * 4}

    def group(c):
        return b[8 * c: 8 * c + 8] if c >= 0 else [0] * 8

    def apply():
        v = state["clk"] | (state["rst"] << 1)
        v |= sum(bit << (2 + m) for m, bit in enumerate(state["e"]))
        v |= sum(bit << (6 + m) for m, bit in enumerate(state["o"]))
        vin.value = v

    apply()
    await Timer(1000, unit="ps")
    assert value(dut.out) == 0, f"reset state {value(dut.out):#x} (want clk750 = 0, word 0)"
    state["rst"] = 0
    apply()
    await Timer(300, unit="ps")
    words, c750_prev = [], 0
    for c in range(N_CYCLES):
        state["clk"] = 1                        # clkout rises: the even word of cycle c follows
        apply()
        await Timer(25, unit="ps")
        state["e"] = group(c)[0::2]
        apply()
        await Timer(20, unit="ps")
        assert value(dut.out) >> 16 == c750_prev, "clk750 moved on a clk rising edge"
        await Timer(75, unit="ps")
        state["o"] = group(c - ODD_LATE)[1::2]  # the odd word, a quarter cycle later
        apply()
        await Timer(213, unit="ps")
        state["clk"] = 0                        # falling edge: the words are taken
        apply()
        await Timer(100, unit="ps")
        out = value(dut.out)
        c750 = out >> 16
        if c750 and not c750_prev:
            words.append(out & 0xFFFF)
        assert c750 != c750_prev, "clk750 did not toggle on a clk falling edge"
        c750_prev = c750
        await Timer(234, unit="ps")
    assert len(words) == N_CYCLES // 2
    bad = []
    for j in range(1, len(words)):
        lo = 16 * j - 8
        exp = sum(b[lo + k] << k for k in range(16))
        if words[j] != exp:
            bad.append((j, words[j], exp))
    assert not bad, f"{len(bad)} words differ, first {bad[0][0]}: {bad[0][1]:#06x} != {bad[0][2]:#06x}"
