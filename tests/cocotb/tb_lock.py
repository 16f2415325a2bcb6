"""cocotb bench of lock_chk against a cycle-by-cycle Python twin of its header's rules.

Twelve seeded stretches of 1500 cycles, each opened by a clear: balanced votes with the code
dithering by one (locks), votes all + with the code held at 127 (a pinned loop: never locks),
balanced votes with the code sweeping (never locks), balanced votes at a fixed code with band 0
(locks), and the same kinds at other window sizes (including 0, which acts as 1, and small ones
that end a window every cycle or two) and with `en` dropped for a while. Each cycle the logic's
`locked` must equal the twin's; the stretches meant to lock must lock and the others must not.

Threshold cases (lock_band_threshold, lock_balance_threshold, lock_window_length): scripted
windows that sit exactly at each limit of the header and one past it, each opened by a clear and
run until its first evaluation is over (a fixed count of cycles: nothing waits on the logic).
Every cycle the logic's `locked` must equal the twin's, and at the end each script must have
locked or not as written beside it (so that the twin and the logic cannot share a slip):
  band     the code's span max - min = BAND passes, BAND + 1 fails (BAND 0, 2 and 5; the span
           made above and below the clear's code, and by the clear's code and the window's last
           counted cycle);
  balance  |V| = WIN / 8 passes, WIN / 8 + 1 fails, for V > 0 and V < 0 (WIN 8192, and 8199
           where WIN / 8 rounds down to 1024, and 7 where it is 0);
  window   with 64 decisions a cycle the cycle that brings Q to WIN and the two after it are in
           the window and the next is not: Q = WIN exactly, then a code out of band (or votes
           past the limit) in the third cycle after is not seen (lock), in the second is (no
           lock); Q one short of WIN (WIN - 1) lengthens the window by a cycle, so the same third
           cycle is seen (no lock). WIN 129 with 128 decisions a cycle gives the longest window,
           WIN + 383 = 512 decisions, whose last cycle's votes are counted."""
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


async def one_cycle(dut, tw, clear, en, vs, nq, code, win, band):
    """Drive one cycle's inputs, step the twin with the same, and read `locked` after the edge.
    Returns (logic's locked, twin's)."""
    dut.clear.value = clear
    dut.en.value = en
    dut.vote_sum.value = vs
    dut.nq.value = nq
    dut.code.value = code
    ref = tw.edge(clear, en, vs, nq, code, win, band)
    await RisingEdge(dut.clk)
    await ReadOnly()
    return bool(int(dut.locked.value)), ref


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
            got, ref = await one_cycle(dut, tw, clear, en, vs, nq, code, win, band)
            if got != ref:
                bad.append((n, kind, i, got, ref))
            got_lock |= got
            await FallingEdge(dut.clk)
        seen.append((kind, win, band, got_lock))
    dut._log.info("stretches: %s", seen)
    assert not bad, f"{len(bad)} cycles differ, first {bad[0]} (stretch, kind, cycle, logic, twin)"
    want = [k in ("dither", "fixed", "dither_gap") for k, _, _ in kinds]
    assert [s[3] for s in seen] == want, f"locks {seen}, meant {want}"


# ---------------- threshold cases ----------------

async def start(dut):
    """The clock, three cycles of reset with every input at rest, released at a falling edge."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    for sig in (dut.clear, dut.en, dut.vote_sum, dut.nq, dut.code, dut.win, dut.band):
        sig.value = 0
    dut.rst.value = 1
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0


def script(code0, n, nq=64, codes=None, votes=None, nqs=None):
    """A window's cycles after its clear: a list of (nq, vote_sum, code) for cycles 1..n (cycle 0
    is the clear, at code0). codes, votes and nqs map a cycle to its code, vote sum and qualified
    count (default: code0, 0 and nq). Every cycle's votes are realisable: |vote_sum| <= nq and of
    nq's parity (vote_sum = 2 (+ votes) - nq)."""
    out = []
    for c in range(1, n + 1):
        q = (nqs or {}).get(c, nq)
        v = (votes or {}).get(c, 0)
        assert abs(v) <= q and (v - q) % 2 == 0, f"cycle {c}: votes {v} of {q} decisions"
        out.append((q, v, (codes or {}).get(c, code0)))
    return out


async def run_scripts(dut, cases):
    """Run each (name, win, band, code0, cycles, want_lock) from a clear: the twin beside the logic
    every cycle, then the lock expected. Returns the list of what was wrong."""
    tw = Twin()
    bad = []
    for name, win, band, code0, cyc, want in cases:
        dut.win.value = win
        dut.band.value = band
        got_lock = False
        rows = [(1, 1, 0, 0, code0)] + [(0, 1, q, v, c) for q, v, c in cyc]
        # three cycles more with nothing counted: room for the evaluation of a window that ends
        # in the script's last cycles
        rows += [(0, 1, 0, 0, code0)] * 3
        # one_cycle returns in the ReadOnly phase of the edge: every row, the last and one that
        # differs too, goes on to the falling edge before anything is driven again. A script runs
        # to its end after a difference (its first one is reported), so that its lock is still
        # checked against what is written beside it.
        differs = False
        for i, (clear, en, nq, vs, code) in enumerate(rows):
            got, ref = await one_cycle(dut, tw, clear, en, vs, nq, code, win, band)
            if got != ref and not differs:
                bad.append(f"{name}: cycle {i} logic {got}, twin {ref}")
                differs = True
            got_lock |= got
            await FallingEdge(dut.clk)
        if got_lock != want:
            bad.append(f"{name}: locked {got_lock}, meant {want}")
    dut._log.info("%d scripts, %d wrong", len(cases), len(bad))
    return bad


# With WIN 8192 and 64 decisions a cycle, Q reaches WIN in cycle 128; the window holds cycles
# 1..130 (the end registered: full in 129, the count's last cycle 130) and is evaluated in 131 and
# 132. N_RUN covers that; a miss would open the next window in 133, which cannot end in the script.
N_RUN = 132


@cocotb.test()
async def lock_band_threshold(dut):
    """max - min = BAND locks, BAND + 1 does not (votes balanced, the window exactly WIN)."""
    await start(dut)
    cases = []
    for band in (0, 2, 5):
        for span, want in ((band, True), (band + 1, False)):
            # above the clear's code, in the middle of the window
            cases.append((f"band {band} span {span} up", 8192, band, 60,
                          script(60, N_RUN, codes={50: 60 + span}), want))
            # below it, for one cycle at the window's start
            cases.append((f"band {band} span {span} down", 8192, band, 60,
                          script(60, N_RUN, codes={1: 60 - span}), want))
            # the clear's code as the minimum and the window's last counted cycle as the maximum
            # (every other cycle in between)
            mid = {c: 60 + span // 2 for c in range(1, 130)}
            mid[130] = 60 + span
            cases.append((f"band {band} span {span} at the window's ends", 8192, band, 60,
                          script(60, N_RUN, codes=mid), want))
    # the codes' ends: a window pinned at 0 with one cycle at BAND + 1 (no wrap of the span)
    cases.append(("band 2 span 3 from code 0", 8192, 2, 0, script(0, N_RUN, codes={70: 3}), False))
    cases.append(("band 2 span 2 at code 127", 8192, 2, 127, script(127, N_RUN, codes={70: 125}), True))
    bad = await run_scripts(dut, cases)
    assert not bad, "; ".join(bad)


def balanced_to(total, first=1, last=128):
    """Even votes of cycles first..last summing to `total` (even), spread as evenly as they go."""
    assert total % 2 == 0
    n = last - first + 1
    units, rest = divmod(abs(total) // 2, n)
    sign = 1 if total >= 0 else -1
    out = {c: sign * 2 * (units + (1 if c - first < rest else 0)) for c in range(first, last + 1)}
    assert sum(out.values()) == total
    return out


@cocotb.test()
async def lock_balance_threshold(dut):
    """|V| = WIN / 8 locks and WIN / 8 + 1 does not, for both signs (code fixed, band 2)."""
    await start(dut)
    cases = []
    for sign in (+1, -1):
        s = "+" if sign > 0 else "-"
        for win, lim in ((8192, 1024), (8199, 1024)):
            # even sums over cycles 1..128; one cycle of 63 or 65 decisions makes an odd |V|
            cases.append((f"WIN {win} V {s}{lim}", win, 2, 60,
                          script(60, N_RUN, votes=balanced_to(sign * lim)), True))
            v = balanced_to(sign * (lim + 2))
            v[130] = -sign * 1                       # the window's last counted cycle: lim + 1
            cases.append((f"WIN {win} V {s}{lim + 1}", win, 2, 60,
                          script(60, N_RUN, votes=v, nqs={130: 63}), False))
            v = balanced_to(sign * lim)
            v[129] = sign * 1                        # lim + 1, the odd vote in cycle 129
            cases.append((f"WIN {win} V {s}{lim + 1} (b)", win, 2, 60,
                          script(60, N_RUN, votes=v, nqs={129: 65}), False))
            v = balanced_to(sign * (lim - 2))
            v[129] = sign * 1
            cases.append((f"WIN {win} V {s}{lim - 1}", win, 2, 60,
                          script(60, N_RUN, votes=v, nqs={129: 65}), True))
        # WIN 7: WIN / 8 = 0, so only V = 0 locks (the window ends after a cycle of 8 decisions)
        cases.append((f"WIN 7 V {s}0", 7, 2, 60, script(60, 3, nq=8), True))
        cases.append((f"WIN 7 V {s}2", 7, 2, 60, script(60, 3, nq=8, votes={1: 2 * sign}), False))
    bad = await run_scripts(dut, cases)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def lock_window_length(dut):
    """The window ends exactly three cycles after Q reaches WIN (the cycle that reaches it and the
    two after), not one more; one decision short of WIN lengthens it by a cycle; WIN 129 at 128
    decisions a cycle holds 512 (WIN + 383)."""
    await start(dut)
    out = {131: 63}                     # a code out of band 2 (60 .. 62 allowed)
    cases = [
        # Q = 8192 exactly in cycle 128: cycle 131 is the evaluation's, cycle 130 the count's last
        ("Q = WIN, code out of band in cycle 131", 8192, 2, 60, script(60, N_RUN, codes=out), True),
        ("Q = WIN, code out of band in cycle 130", 8192, 2, 60,
         script(60, N_RUN, codes={130: 63}), False),
        ("Q = WIN, votes past the limit in cycle 131", 8192, 2, 60,
         script(60, N_RUN, votes={**balanced_to(1024), 131: 64}), True),
        ("Q = WIN, votes past the limit in cycle 130", 8192, 2, 60,
         script(60, N_RUN, votes={**balanced_to(1024), 130: 2}), False),
        # Q = 8191 in cycle 128 (one decision short): the window runs to cycle 131
        ("Q = WIN - 1, code out of band in cycle 131", 8192, 2, 60,
         script(60, N_RUN + 1, codes=out, nqs={128: 63}, votes={128: 1}), False),
        ("Q = WIN - 1, code out of band in cycle 132", 8192, 2, 60,
         script(60, N_RUN + 1, codes={132: 63}, nqs={128: 63}, votes={128: 1}), True),
        # WIN 8193: 128 cycles of 64 are one short, so again a cycle longer
        ("WIN + 1, code out of band in cycle 131", 8193, 2, 60,
         script(60, N_RUN + 1, codes=out), False),
        # WIN 129, 128 decisions a cycle: Q 128 after cycle 1, 256 after 2 (>= WIN); cycles 3 and 4
        # are in too: 512 = WIN + 383 decisions; |V| <= 16 locks, 17 does not
        ("WIN 129: V 16 in cycle 4 (decision 512)", 129, 2, 60,
         script(60, 6, nq=128, votes={4: 16}), True),
        ("WIN 129: V 18 in cycle 4 (decision 512)", 129, 2, 60,
         script(60, 6, nq=128, votes={4: 18}), False),
        ("WIN 129: V 18 in cycle 5 (after the window)", 129, 2, 60,
         script(60, 6, nq=128, votes={5: 18}), True),
    ]
    bad = await run_scripts(dut, cases)
    assert not bad, "; ".join(bad)
