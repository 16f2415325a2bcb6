"""cocotb bench of word_fifo (W = 24, AW = 3: eight words) across unrelated clocks.

The write clock runs at 666 ps (the strobe domain's 1.5 GHz), the read clock at 1334 ps (the
logic's 750 MHz) or at 570 ps (faster than the writer), with no common period. Inputs change on
each clock's falling edge; a write counts where we = 1 and wfull = 0 before the rising edge, a
read where re = 1 and rempty = 0, and the word read is rdata before that edge.
Cases:
  words_in_order_slow_reader  seeded writes as fast as wfull allows, reads on 3 cycles in 4: every
                              word written is read once, in order (no loss, no duplicate), wfull
                              is seen
  words_in_order_fast_reader  a writer on every second edge (as rx_last2to1's clk750), a reader
                              faster than it: the same, and rempty is seen between words
  full_and_empty              after reset rempty = 1, wfull = 0 and rdata = 0; with the reader
                              stopped, wfull rises after exactly eight writes and a ninth write is
                              dropped; then eight reads give the eight words and rempty rises after
                              the eighth
Every loop is bounded (the writer and the reader by 20 edges a word), and each case ends by
simulated time at the latest (fifo_ports.LIMIT_NS), so a broken FIFO fails and does not hang.
The FIFO is the general kind (ELASTIC = 0); recentre is held at 0 and rerr is not used.
"""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from sigval import value as val
from fifo_ports import hold_in_reset, LIMIT_NS

DEPTH = 8
W_PS = 666


async def reset(dut, r_ps):
    cocotb.start_soon(Clock(dut.wclk, W_PS, unit="ps").start())
    cocotb.start_soon(Clock(dut.rclk, r_ps, unit="ps").start())
    hold_in_reset(dut)
    await Timer(5000, unit="ps")
    dut.wrst.value = 0
    await Timer(1234, unit="ps")
    dut.rrst.value = 0


async def writer(dut, words, rng, every, log):
    """Write words in order: on each falling edge offer the next one (on `every`-th edges, or
    seeded at random when every == 0); it is written on the next rising edge where wfull, read
    on this falling edge (it changes on rising edges only), is 0. At most `limit` edges: a FIFO
    that stays full ends the loop (and its case fails on the words' count)."""
    i, n, full_seen = 0, 0, 0
    limit = 20 * len(words)
    while i < len(words) and n < limit:
        await FallingEdge(dut.wclk)
        full = val(dut.wfull)
        full_seen += full
        n += 1
        offer = (n % every == 0) if every else bool(rng.random() < 0.9)
        dut.we.value = int(offer)
        dut.wdata.value = words[i]
        if offer and not full:
            log["written"].append(words[i])
            i += 1
    await FallingEdge(dut.wclk)
    dut.we.value = 0
    log["full_seen"] = full_seen


async def reader(dut, n_words, rng, p_read, log, limit):
    """Read while not empty (re on with probability p_read) until n_words are read: a read on
    the next rising edge takes rdata as it is on this falling edge."""
    empty_seen, cycles = 0, 0
    while len(log["read"]) < n_words and cycles < limit:
        await FallingEdge(dut.rclk)
        cycles += 1
        empty = val(dut.rempty)
        empty_seen += empty
        re_on = bool(rng.random() < p_read)
        dut.re.value = int(re_on)
        if re_on and not empty:
            log["read"].append(val(dut.rdata))
    await FallingEdge(dut.rclk)
    dut.re.value = 0
    log["empty_seen"] = empty_seen


async def stream(dut, r_ps, every, p_read, seed):
    rng = np.random.default_rng(seed)
    await reset(dut, r_ps)
    words = [int(x) for x in rng.integers(0, 1 << 24, 600)]
    log = {"written": [], "read": []}
    w = cocotb.start_soon(writer(dut, words, rng, every, log))
    r = cocotb.start_soon(reader(dut, len(words), np.random.default_rng(seed + 1), p_read, log,
                                 limit=20 * len(words)))
    await w
    await r
    assert log["written"] == words, "the writer's count of written words is not the words"
    got = log["read"]
    assert len(got) == len(words), f"{len(got)} words read of {len(words)} written"
    bad = [k for k, (a, b) in enumerate(zip(got, words)) if a != b]
    assert not bad, (f"{len(bad)} words out of order, lost or doubled; first at {bad[0]}: "
                     f"{got[bad[0]]:#x} for {words[bad[0]]:#x}")
    return log


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def words_in_order_slow_reader(dut):
    """A fast writer and a slower, gappy reader: every word once, in order; wfull seen."""
    log = await stream(dut, 1334, 0, 0.75, 5)
    assert log["full_seen"] > 0, "wfull was never seen with a writer faster than the reader"


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def words_in_order_fast_reader(dut):
    """A writer on every second edge and a faster reader: every word once, in order; rempty seen."""
    log = await stream(dut, 570, 2, 1.0, 9)
    assert log["empty_seen"] > 100, f"rempty seen on {log['empty_seen']} read cycles only"


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def full_and_empty(dut):
    """Flags after reset, wfull after exactly eight writes, a ninth dropped, rempty after eight reads."""
    await reset(dut, 1334)
    await FallingEdge(dut.rclk)
    assert val(dut.rempty) == 1 and val(dut.rdata) == 0, "not empty (or rdata not 0) after reset"
    await FallingEdge(dut.wclk)
    assert val(dut.wfull) == 0, "full after reset"
    words = [0xA00000 + k for k in range(DEPTH + 1)]
    fulls = []
    for k, wd in enumerate(words):
        dut.we.value = 1
        dut.wdata.value = wd
        await FallingEdge(dut.wclk)
        fulls.append(val(dut.wfull))
    dut.we.value = 0
    assert fulls[:DEPTH - 1] == [0] * (DEPTH - 1), f"wfull early: {fulls}"
    assert fulls[DEPTH - 1] == 1, f"wfull not set after {DEPTH} writes: {fulls}"
    for _ in range(6):                       # the write pointer reaches the reader
        await FallingEdge(dut.rclk)
    got, empties = [], []
    for k in range(DEPTH):
        assert val(dut.rempty) == 0, f"empty after {k} reads of {DEPTH}"
        got.append(val(dut.rdata))
        dut.re.value = 1
        await FallingEdge(dut.rclk)
        dut.re.value = 0
        for _ in range(3):                   # one read at a time, the flag settles
            await FallingEdge(dut.rclk)
        empties.append(val(dut.rempty))
    assert got == words[:DEPTH], f"read {[hex(g) for g in got]}"
    assert empties[:DEPTH - 1] == [0] * (DEPTH - 1) and empties[-1] == 1, f"rempty: {empties}"
    # the ninth word was dropped: nothing more to read, and wfull has fallen
    for _ in range(4):
        await FallingEdge(dut.wclk)
    assert val(dut.wfull) == 0, "still full after the reads"
    assert val(dut.rempty) == 1, "not empty after reading eight of nine offered words"
