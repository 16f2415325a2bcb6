"""cocotb bench of catrak_cal (the detectors' calibration by search) against a Python twin of
its header's rules.

The bench is the detectors: each cycle, bit b gives nq_b qualified decisions (4 or 8, fixed per
bit, so that the bits fill their counts at different rates) whose vote sum is a fixed function
of the code the logic drives that cycle, v_b(c) = 2 round(nq_b p_b(c)) - nq_b with
p_b(c) = clip(0.5 + g_b (c - t_b), 0, 1): the balance t_b (anywhere in -3 .. 18, so some bits
lie outside the range) and the slope g_b are drawn from a fixed seed, and their sign follows the
module's POS_UP (a higher code, more + votes). With whole cycles of equal votes the sums are
exact, so the twin computes them: a trial of code c sums ceil(NVOTES / nq_b) cycles of v_b(c).
Twin: four trials keep bit 8 >> p iff the sum < 0; then A at c and B at n = c + 1 (c < 15) or
14 (c == 15); the result is n iff A points towards n (A < 0 for c + 1, A > 0 for 14) and
|B| < |A|, else c; fail iff the result is 0 or 15, A points
beyond it (A < 0 at 15, A > 0 at 0) and |B| < 3 |A|.
Known answers first: a balance at 6.3 (sums -2 at code 5 and 0 at 6 a cycle: result 6), one
far above the range (15, flagged), one far below (0, flagged), one at 15.2 (15, not flagged)
and one at 16.2 (15, flagged). 40 rounds of sixteen
bits at NVOTES 64 and 256; every bit's code and fail flag must equal the twin's, and the other
bits of a round with a failing bit must still be right."""
import math

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

NB = 16


def vote(c, nq, g, t):
    p = min(1.0, max(0.0, 0.5 + g * (c - t)))
    return 2 * int(round(nq * p)) - nq


def twin(nq, g, t, nvotes):
    """(code, fail) of one bit by the header's rules on the exact sums."""
    n = math.ceil(max(1, nvotes) / nq)

    def s(c):
        return n * vote(c, nq, g, t)
    code = 0
    for p in range(4):
        trial = code | (8 >> p)
        if s(trial) < 0:
            code = trial
    a = s(code)
    nxt = 14 if code == 15 else code + 1
    bb = s(nxt)
    towards = a > 0 if code == 15 else a < 0
    if towards and abs(bb) < abs(a):
        return nxt, False
    beyond = (code == 15 and a < 0) or (code == 0 and a > 0)
    return code, beyond and abs(bb) < 3 * abs(a)


def pack(vals, width):
    m = (1 << width) - 1
    return sum((int(v) & m) << (width * i) for i, v in enumerate(vals))


async def start_and_reset(dut, settle):
    """The 750 MHz clock, three cycles of reset with every input at rest, then released (at a
    falling edge)."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    dut.rst.value = 1
    dut.start.value = 0
    dut.en.value = 0
    dut.settle.value = settle
    dut.vsum.value = 0
    dut.nq.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0


async def calibrate(dut, ts, gs, nqs, nvotes, hold_fail=None):
    """One calibration from start to done, the detectors answering the driven codes (vote());
    returns (cal_out codes, cal_fail, cycles). With hold_fail, cal_fail must read that value in
    every cycle before done (tb_cal_hold.py)."""
    dut.nvotes.value = nvotes
    dut.en.value = 1
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    n = 0
    while True:
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            break
        if hold_fail is not None:
            got = int(dut.cal_fail.value)
            assert got == hold_fail, f"cycle {n}: cal_fail {got:#06x} before done, {hold_fail:#06x} held"
        tr = int(dut.cal_try.value)
        codes = [(tr >> 4 * b) & 15 for b in range(NB)]
        dut.vsum.value = pack([vote(codes[b], nqs[b], gs[b], ts[b]) for b in range(NB)], 5)
        dut.nq.value = pack(nqs, 4)
        n += 1
        assert n < 6 * (10 + 300), "catrak_cal did not finish"
    co = int(dut.cal_out.value)
    return [(co >> 4 * b) & 15 for b in range(NB)], int(dut.cal_fail.value), n


@cocotb.test()
async def cal_equals_twin(dut):
    """Codes and fail flags of every bit equal the twin's."""
    rng = np.random.default_rng(13)
    await start_and_reset(dut, settle=3)
    # known answers of the twin itself
    assert twin(8, 0.1, 6.3, 64)[1] is False and twin(8, 0.1, 6.3, 64)[0] in (6, 7)
    assert twin(8, 0.1, 6.3, 64) == (6, False)          # v(5) = -2, v(6) = 0: 6 balances
    assert twin(8, 0.2, 19.0, 64) == (15, True)
    assert twin(8, 0.2, -4.0, 64) == (0, True)
    assert twin(8, 0.5, 7.5, 64)[0] in (7, 8)
    assert twin(8, 0.1, 15.2, 64) == (15, False)        # v(15) = 0 a cycle: balanced at the end
    assert twin(4, 0.2, 15.2, 64) == (15, False)        # v(15) = 0, v(14) = -2
    assert twin(8, 0.2, 16.2, 64) == (15, True)         # v(15) = -4, v(14) = -8: past 15.5
    bad, nfail = [], 0
    for rnd in range(41):
        nvotes = 64 if rnd % 2 else 256
        if rnd == 0:
            ts = [6.3, 19.0, -4.0, 15.2, 16.2] + [7.5] * (NB - 5)
            gs = [0.1, 0.2, 0.2, 0.2, 0.2] + [0.5] * (NB - 5)
            nqs = [8, 4, 8, 4, 8] + [4, 8] * ((NB - 5) // 2) + [4]
        else:
            ts = list(rng.uniform(-3, 18, NB))
            gs = list(rng.uniform(0.03, 0.6, NB))
            nqs = [int(x) for x in rng.choice([4, 8], NB)]
        dut.settle.value = int(rng.integers(0, 9))
        found, cf, _ = await calibrate(dut, ts, gs, nqs, nvotes)
        for b in range(NB):
            got = (found[b], bool(cf >> b & 1))
            ref = twin(nqs[b], gs[b], ts[b], nvotes)
            if got != ref:
                bad.append((rnd, b, got, ref, (nqs[b], round(gs[b], 3), round(ts[b], 2), nvotes)))
            nfail += ref[1]
        await FallingEdge(dut.clk)
        dut.en.value = 0
        dut.vsum.value = 0
        dut.nq.value = 0
        await FallingEdge(dut.clk)
    dut._log.info("%d bits, %d flagged", 41 * NB, nfail)
    assert nfail > 20, f"only {nfail} bits out of range: the fail rule is hardly exercised"
    assert not bad, f"{len(bad)} differ, first {bad[0]} (round, bit, got, twin, inputs)"
