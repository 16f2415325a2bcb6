"""cocotb bench of track_acc against model.tracking.Accumulator (the tracking twin).

20000 cycles of seeded vote sums (-128..128, biased runs both ways and balanced stretches),
with the threshold changed every 2000 cycles (including 0, which acts as 1, and 4095) and
tracking switched off for stretches. A new threshold counts in the logic from its next step (or
from tracking switched off), so the twin takes it after that cycle. Each cycle the logic's step
(+1, -1, 0) and accumulator must equal the twin's exactly; a code kept from the logic's steps (clamped at 0 and 127, as
catrak_regs does) must equal the twin's code."""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly

from model.tracking import Accumulator

CYCLES = 20000


@cocotb.test()
async def accumulator_equals_twin(dut):
    """Steps, accumulator and code equal the twin's every cycle."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    rng = np.random.default_rng(3)
    dut.rst.value = 1
    dut.en.value = 0
    dut.vote_valid.value = 0
    dut.vote_sum.value = 0
    dut.thr.value = 64
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0
    thrs = [64, 0, 1, 17, 4095, 128, 300, 2, 64, 1000]
    tw = Accumulator(thrs[0], code=64)
    pending = None
    code = 64
    bad = []
    steps = {1: 0, -1: 0}
    for i in range(CYCLES):
        if i % 2000 == 0:
            thr = thrs[(i // 2000) % len(thrs)]
            pending = max(1, thr)
            dut.thr.value = thr
        en = not (5000 <= i % 7000 < 5300)
        bias = [0.9, 0.1, 0.5, 0.55, 0.45][(i // 900) % 5]
        nq = int(rng.binomial(128, 0.5))
        s = 2 * int(rng.binomial(nq, bias)) - nq
        valid = rng.random() > 0.05
        dut.en.value = int(en)
        dut.vote_valid.value = int(valid)
        dut.vote_sum.value = s
        ref = tw.step(s, en=en) if valid or not en else 0
        if pending is not None and (ref != 0 or not en):
            tw.thr = pending
            pending = None
        await RisingEdge(dut.clk)
        await ReadOnly()
        up, dn = int(dut.step_up.value), int(dut.step_dn.value)
        got = up - dn
        if up and code < 127:
            code += 1
        if dn and code > 0:
            code -= 1
        acc = dut.acc.value.to_signed()
        if got != ref or acc != tw.acc or code != tw.code:
            bad.append((i, got, ref, acc, tw.acc, code, tw.code))
        if ref:
            steps[ref] += 1
        await FallingEdge(dut.clk)
    dut._log.info("steps up %d, down %d", steps[1], steps[-1])
    assert not bad, f"{len(bad)} cycles differ, first {bad[0]} (cycle, step, twin, acc, twin, code, twin)"
    assert steps[1] > 100 and steps[-1] > 100
