"""cocotb bench of eye_scan against a Python reference of its header's rules.

60 seeded scans of 128 codes: at each code one to three counted cycles of per-bit check
flags (none at a passing code, some bit failing at a failing code); pass patterns with whole
eyes, eyes cut by code 0 or 127, equal-length eyes and no eye at all. The reference picks the best
run (a whole run beats a cut one, then the longer, the first of equal ones); start, length and
whole flag must equal the logic's."""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

NB = 16


def pack(vals, width):
    m = (1 << width) - 1
    return sum((int(v) & m) << (width * i) for i, v in enumerate(vals))


def pattern(rng, kind):
    ok = np.zeros(128, bool)
    if kind == "none":
        return ok
    if kind == "equal":
        ok[10:30] = True
        ok[60:80] = True
        return ok
    if kind == "cut":
        ok[0:50] = True                     # longer, but cut by code 0
        ok[70:100] = True
        ok[115:128] = True                  # cut by the end
        return ok
    if kind == "allpass":
        ok[:] = True
        return ok
    c = 0
    while c < 128:
        n = int(rng.integers(1, 40))
        ok[c:c + n] = rng.random() < 0.5
        c += n
    return ok


def reference(ok):
    runs, st = [], None
    for c in range(129):
        if c < 128 and ok[c]:
            st = c if st is None else st
        elif st is not None:
            runs.append((st, c - 1, st > 0 and c < 128))
            st = None
    best, key = None, None
    for r in runs:
        k = (r[2], r[1] - r[0] + 1)
        if best is None or k > key:
            best, key = r, k
    if best is None:
        return 0, 0, False
    s, e, whole = best
    return s, e - s + 1, whole


@cocotb.test()
async def scan_equals_reference(dut):
    """Best run (start, length, whole) equals the reference in every scan."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    rng = np.random.default_rng(17)
    for sig in (dut.clear, dut.count, dut.code_end, dut.close, dut.err, dut.code):
        sig.value = 0
    dut.rst.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0
    kinds = ["none", "equal", "cut", "allpass"] + ["random"] * 56
    bad = []
    for n, kind in enumerate(kinds):
        ok = pattern(rng, kind)
        dut.clear.value = 1
        await FallingEdge(dut.clk)
        dut.clear.value = 0
        for c in range(128):
            for _ in range(int(rng.integers(1, 4))):
                err = np.zeros(NB, int)
                if not ok[c] and rng.random() < 0.7:
                    rng.integers(1, 17)             # a failure count's draw, kept: the same patterns
                    err[int(rng.integers(0, NB))] = 1
                dut.err.value = pack(err, 1)
                dut.count.value = 1
                await FallingEdge(dut.clk)
            dut.count.value = 0
            if not ok[c]:
                # make sure a failing code failed in at least one counted cycle
                dut.err.value = 1 << int(rng.integers(0, NB))
                dut.count.value = 1
                await FallingEdge(dut.clk)
                dut.count.value = 0
            dut.code.value = c
            dut.code_end.value = 1
            await FallingEdge(dut.clk)
            dut.code_end.value = 0
        dut.close.value = 1
        await FallingEdge(dut.clk)
        dut.close.value = 0
        await FallingEdge(dut.clk)
        got = (int(dut.best_start.value), int(dut.best_len.value), bool(int(dut.best_whole.value)))
        ref = reference(ok)
        if kind == "none":
            got = got[1:3]
            ref = ref[1:3]
        if got != ref:
            bad.append((n, kind, got, ref))
    assert not bad, f"{len(bad)} scans differ, first {bad[0]} (scan, kind, got, reference)"
