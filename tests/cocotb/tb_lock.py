"""cocotb bench of lock_chk against a cycle-by-cycle Python twin of its header's rules.

Twelve seeded stretches of 1500 cycles, each opened by a clear: balanced votes with the code
dithering by one (locks), votes all + with the code held at 127 (a pinned loop: never locks),
balanced votes with the code sweeping (never locks), balanced votes at a fixed code with band 0
(locks), and the same kinds at other window sizes (including 0, which acts as 1, and small ones
that end a window every cycle or two) and with `en` dropped for a while. Each cycle the logic's
`locked` must equal the twin's; the stretches meant to lock must lock and the others must not."""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, ReadOnly


class Twin:
    def __init__(self):
        self.reset(0)

    def reset(self, code):
        self.st, self.q, self.v, self.cmin, self.cmax = "count", 0, 0, code, code
        self.full, self.absv, self.span, self.locked = False, 0, 0, False

    def edge(self, clear, en, vs, nq, code, win, band):
        """One clock edge; returns locked after it."""
        w1 = win if win else 1
        if clear or not en:
            self.reset(code)
        elif self.st == "count":
            full = self.q >= w1
            self.q += nq
            self.v += vs
            self.cmin, self.cmax = min(self.cmin, code), max(self.cmax, code)
            if self.full:
                self.st = "eval1"
            self.full = full
        elif self.st == "eval1":
            self.absv, self.span, self.st = abs(self.v), self.cmax - self.cmin, "eval2"
        elif self.st == "eval2":
            if self.absv <= (w1 >> 3) and self.span <= band:
                self.locked, self.st = True, "done"
            else:
                self.st, self.q, self.v, self.cmin, self.cmax, self.full = "count", 0, 0, code, code, False
        return self.locked


@cocotb.test()
async def lock_equals_twin(dut):
    """locked equals the twin's every cycle; each stretch locks or not as its kind says."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    rng = np.random.default_rng(5)
    for sig in (dut.clear, dut.en, dut.vote_sum, dut.nq, dut.code, dut.win, dut.band):
        sig.value = 0
    dut.rst.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0
    tw = Twin()
    kinds = [("dither", 8192, 2), ("pinned", 8192, 2), ("sweep", 8192, 2), ("fixed", 8192, 0),
             ("dither", 1024, 2), ("pinned", 1024, 15), ("sweep", 2048, 3), ("fixed", 0, 0),
             ("dither", 40, 1), ("sweep", 65535, 2), ("dither_gap", 4096, 2), ("pinned", 100, 2)]
    bad, seen = [], []
    for n, (kind, win, band) in enumerate(kinds):
        dut.win.value = win
        dut.band.value = band
        code = int(rng.integers(20, 100)) if kind != "pinned" else 127
        got_lock = False
        for i in range(1500):
            clear = 1 if i == 0 else 0
            en = 0 if (kind == "dither_gap" and 300 <= i < 340) else 1
            nq = int(rng.binomial(128, 0.5))
            if kind == "pinned":
                vs = nq
            else:
                vs = 2 * int(rng.binomial(nq, 0.5)) - nq
            if kind.startswith("dither"):
                code = int(np.clip(code + rng.integers(-1, 2), 60, 61)) if i % 7 == 0 else code
                code = code if 60 <= code <= 61 else 60
            elif kind == "sweep":
                code = 30 + (i // 4) % 40
            dut.clear.value = clear
            dut.en.value = en
            dut.vote_sum.value = vs
            dut.nq.value = nq
            dut.code.value = code
            ref = tw.edge(clear, en, vs, nq, code, win, band)
            await RisingEdge(dut.clk)
            await ReadOnly()
            got = bool(int(dut.locked.value))
            if got != ref:
                bad.append((n, kind, i, got, ref))
            got_lock |= got
            await FallingEdge(dut.clk)
        seen.append((kind, win, band, got_lock))
    dut._log.info("stretches: %s", seen)
    assert not bad, f"{len(bad)} cycles differ, first {bad[0]} (stretch, kind, cycle, logic, twin)"
    want = [k in ("dither", "fixed", "dither_gap") for k, _, _ in kinds]
    assert [s[3] for s in seen] == want, f"locks {seen}, meant {want}"
