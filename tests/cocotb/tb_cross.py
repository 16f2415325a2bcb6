"""cocotb bench of catrak_crossing (NB = 16): the sixteen bits' demux words on the one word clock rck
(666 ps, 1.5 GHz) through the four-word FIFO into clk (1332 ps, 750 MHz: equal word rates).

Each rck cycle every bit's even and odd rx_dmx4 words (rx_e, rx_o, four bits each) and its detector's
up bits (rx_u) change 30 ps after rck rises, as the demuxes' do, from seeded random streams. A
Python reference packs them as rx_last2to1 and catrak_crossing do: half = {o3, e3, ..., o0, e0}, a
word is two consecutive halves (the older in the low byte), up[k] = the even input of pair k.
Cases:
  words_in_order_every_phase  clk started at 8 phases over its period: once rx_valid rises it stays
                              1, and every bit's words (and up bits) read are consecutive words of
                              its stream, in order, none lost or doubled, with one and the same word
                              boundary and stream position for all sixteen bits
"""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from sigval import value as val

NB = 16
RCK_PS = 666
CLK_PS = 1332


def half(e, o):
    """rx_last2to1's 8-bit half from a 4-bit even and odd word: bit 2m = e[m], 2m + 1 = o[m]."""
    h = 0
    for m in range(4):
        h |= ((e >> m) & 1) << (2 * m)
        h |= ((o >> m) & 1) << (2 * m + 1)
    return h


async def run_phase(dut, phase_ps, n_cycles, seed):
    rng = np.random.default_rng(seed)
    e = rng.integers(0, 16, (n_cycles, NB))
    o = rng.integers(0, 16, (n_cycles, NB))
    u = rng.integers(0, 16, (n_cycles, NB))
    dut.rx_e.value = 0
    dut.rx_o.value = 0
    dut.rx_u.value = 0
    dut.rst.value = 1
    rck = cocotb.start_soon(Clock(dut.rck, RCK_PS, unit="ps").start())
    await Timer(phase_ps + 1, unit="ps")
    clk = cocotb.start_soon(Clock(dut.clk, CLK_PS, unit="ps").start())
    await Timer(6000, unit="ps")
    await Timer(137, unit="ps")              # rst falls at no particular phase of either clock
    dut.rst.value = 0
    read = []                                 # (words [NB], ups [NB]) of each valid cycle
    gaps = [0]

    async def drive():
        for c in range(n_cycles):
            await RisingEdge(dut.rck)
            await Timer(30, unit="ps")
            ev = ov = uv = 0
            for b in range(NB):
                ev |= int(e[c, b]) << (4 * b)
                ov |= int(o[c, b]) << (4 * b)
                uv |= int(u[c, b]) << (4 * b)
            dut.rx_e.value = ev
            dut.rx_o.value = ov
            dut.rx_u.value = uv

    async def take(limit):
        seen = False
        for _ in range(limit):
            await FallingEdge(dut.clk)
            if val(dut.rx_valid):
                seen = True
                w = val(dut.rx_word)
                up = val(dut.rx_up)
                read.append(([(w >> (16 * b)) & 0xFFFF for b in range(NB)],
                             [(up >> (8 * b)) & 0xFF for b in range(NB)]))
            elif seen:
                gaps[0] += 1

    d = cocotb.start_soon(drive())
    t = cocotb.start_soon(take(limit=n_cycles // 2 - 8))
    await d
    await t
    rck.cancel()
    clk.cancel()
    await Timer(3000, unit="ps")
    return e, o, u, read, gaps[0]


def check(e, o, u, read):
    """Words read against the streams. The first word after reset may be rx_last2to1's start-up
    word ({half, 8'h00}: its older half is the reset's 0), which no stream pair gives; it is
    skipped when it is that. Then the cycle index c0 of the next word's older half (the same for
    every bit) is found, and every later read word must be the next pair of halves.
    Returns (c0, problems)."""
    n = e.shape[0]
    halves = [[half(int(e[c, b]), int(o[c, b])) for b in range(NB)] for c in range(n)]
    words = lambda c, b: halves[c][b] | (halves[c + 1][b] << 8)
    ups = lambda c, b: int(u[c, b]) | (int(u[c + 1, b]) << 4)
    skip = 0
    if all((w & 0xFF) == 0 for w in read[0][0]) and all((p & 0xF) == 0 for p in read[0][1]):
        skip = 1
    first = read[skip][0]
    starts = [c for c in range(n - 1) if all(words(c, b) == first[b] for b in range(NB))]
    if len(starts) != 1:
        return None, [f"word {skip} found at {len(starts)} stream positions"]
    c0 = starts[0]
    if skip and any((read[0][0][b] >> 8) != halves[c0 - 1][b] for b in range(NB)):
        return c0, ["the start-up word's newer half is not the half before the first word"]
    bad = []
    for j, (w, up) in enumerate(read[skip:]):
        c = c0 + 2 * j
        if c + 1 >= n:
            break
        for b in range(NB):
            if w[b] != words(c, b) or up[b] != ups(c, b):
                bad.append(f"word {j} bit {b}: {w[b]:#06x}/{up[b]:#04x} for "
                           f"{words(c, b):#06x}/{ups(c, b):#04x}")
    return c0, bad


@cocotb.test()
async def words_in_order_every_phase(dut):
    """Eight clk phases: the sixteen bits' words and up bits in order, none lost, no gap."""
    problems = []
    for k in range(8):
        phase = int(round(k * CLK_PS / 8))
        e, o, u, read, gaps = await run_phase(dut, phase, 240, 100 + k)
        if len(read) < 100:
            problems.append(f"phase {phase} ps: {len(read)} words read of about 110")
            continue
        c0, bad = check(e, o, u, read)
        if gaps:
            problems.append(f"phase {phase} ps: {gaps} cycles without rx_valid after the first word")
        if bad:
            problems.append(f"phase {phase} ps: {len(bad)} wrong; first {bad[0]}")
        dut._log.info("phase %d ps: %d words of 16 bits in order from stream cycle %s, %d gaps",
                      phase, len(read), c0, gaps)
    assert not problems, "; ".join(problems[:5])
