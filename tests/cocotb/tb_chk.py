"""cocotb bench of prbs7_chk16, the self-synchronising PRBS7 checker on 16-bit words.

Checks: (1) at several seeds and starting phases, error-free PRBS7 words flag no word from the
second valid word on; (2) isolated bit errors (53 bits apart) flag exactly the words that hold a
failing check, the wrong bit itself and the bits 6 and 7 after it (one or two words an error);
(3) after a slip (one bit dropped from the stream) the flags stop within two words; (4) words with
valid low are not counted; (5) a stream that is not PRBS7 (random bits) flags most words."""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from model.prbs import prbs7


@cocotb.test()
async def checker_counts(dut):
    """Known answers for error-free, isolated errors, a slip, valid gaps and random data."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    rng = np.random.default_rng(5)
    res = []

    async def monitor():
        while True:
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
            if int(dut.err_valid.value):
                res.append(int(dut.err.value))

    async def run(bits, valid=None, junk=None):
        dut.rst.value = 1
        dut.valid.value = 0
        await RisingEdge(dut.clk)
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst.value = 0
        res.clear()
        n = len(bits) // 16
        for j in range(n):
            w = bits[16 * j:16 * j + 16]
            dut.word.value = int(sum(int(b) << i for i, b in enumerate(w)))
            dut.valid.value = 1
            await FallingEdge(dut.clk)
            if junk is not None and junk[j]:       # a cycle without a word: garbage, valid low
                dut.word.value = int(rng.integers(0, 1 << 16))
                dut.valid.value = 0
                await FallingEdge(dut.clk)
        dut.valid.value = 0
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        return list(res)

    cocotb.start_soon(monitor())
    bad = []
    for seed, phase in ((127, 0), (1, 5), (0x55, 77)):
        b = np.roll(np.tile(prbs7(127, seed), 30), -phase)[:16 * 200]
        r = await run(b)
        if len(r) != 199 or any(r):
            bad.append(f"clean seed {seed}: {len(r)} words, {sum(r)} flagged")
    b = np.tile(prbs7(127, 9), 30)[:16 * 200].copy()
    pos = list(range(40, 16 * 199, 53))
    for p in pos:
        b[p] ^= 1
    r = await run(b)
    # res[k] is word k + 1's flag (the first word primes the history)
    want = sorted({(p + d) // 16 for p in pos for d in (0, 6, 7) if (p + d) // 16 < 200})
    got = [k + 1 for k, x in enumerate(r) if x]
    if len(r) != 199 or got != want:
        bad.append(f"{len(pos)} isolated errors flagged words {got[:8]}..., not {want[:8]}... "
                   f"({len(got)} against {len(want)})")
    b = np.tile(prbs7(127, 9), 30)[:16 * 201]
    b = np.delete(b, 16 * 50 + 3)[:16 * 200]
    r = await run(b)
    late = [k for k, x in enumerate(r) if x and k > 51]
    if not any(r[48:51]) or late:
        bad.append(f"slip: failures near the slip {r[47:53]}, later at {late[:5]}")
    b = np.tile(prbs7(127, 3), 30)[:16 * 200]
    r = await run(b, junk=(rng.random(200) < 0.3))
    if len(r) != 199 or any(r):
        bad.append(f"valid gaps: {len(r)} words, {sum(r)} failures")
    r = await run(rng.integers(0, 2, 16 * 200).astype(np.uint8))
    if sum(1 for x in r if x) < 180:
        bad.append(f"random data: only {sum(1 for x in r if x)} of {len(r)} words failed")
    assert not bad, "; ".join(bad)
