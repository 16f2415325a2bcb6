"""cocotb bench of word_fifo as catrak_crossing uses it: four words (AW = 2), a writer that never
waits (HOLD_FULL = 0) and rempty from registers without a flag register (EMPTY_REG = 0).

The write clock runs at 666 ps (the strobe's 1.5 GHz) with a write on every second edge (as
rx_last2to1's clk750), the read clock at 1332 ps (the logic's 750 MHz): equal word rates. The
reader reads whenever rempty is 0, as catrak_crossing does. Inputs change on each clock's falling
edge; a write counts on each rising edge where we = 1, a read where rempty = 0, and the word read
is rdata before that edge.
Cases:
  equal_rates_every_phase  the read clock started at 24 phases over its period against the write
                           clock: in each, every word written is read once, in order, with no
                           empty cycle after the first word, each word read 2 to 4 read cycles
                           after its write, and rdata 0 (known, though the memory has no reset and
                           starts unknown) on every cycle where rempty is 1
  slower_reader_loses_words  a reader 10 % slower than the writer: the FIFO cannot hold the
                           difference, so the words read are not the words written (a word is
                           overwritten before its read); the bench fails if they were all right
"""
import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from sigval import value as val
from fifo_ports import hold_in_reset

W_PS = 666


async def run_stream(dut, r_ps, phase_ps, n_words, seed):
    """Reset, start both clocks (the read clock phase_ps later), stream n_words and read them.
    Returns (written [(word, time)], read [(word, time)], empty cycles after the first read)."""
    rng = np.random.default_rng(seed)
    words = [int(x) for x in rng.integers(0, 1 << 24, n_words)]
    hold_in_reset(dut)
    wclk = cocotb.start_soon(Clock(dut.wclk, W_PS, unit="ps").start())
    await Timer(phase_ps + 1, unit="ps")
    rclk = cocotb.start_soon(Clock(dut.rclk, r_ps, unit="ps").start())
    await Timer(5000, unit="ps")
    await FallingEdge(dut.wclk)
    dut.wrst.value = 0
    await FallingEdge(dut.rclk)
    dut.rrst.value = 0
    log = {"written": [], "read": [], "gaps": 0, "empty_not_0": 0}

    async def writer():
        for i in range(len(words)):
            await FallingEdge(dut.wclk)      # a write every second edge
            dut.we.value = 1
            dut.wdata.value = words[i]
            await RisingEdge(dut.wclk)
            log["written"].append((words[i], cocotb.utils.get_sim_time("ps")))
            await FallingEdge(dut.wclk)
            dut.we.value = 0
            await RisingEdge(dut.wclk)

    async def reader(limit):
        cycles = 0
        dut.re.value = 1                     # as catrak_crossing: re = not rempty (rd inside)
        while len(log["read"]) < len(words) and cycles < limit:
            await FallingEdge(dut.rclk)
            cycles += 1
            if val(dut.rempty):
                if val(dut.rdata) != 0:          # X or Z fails here (sigval)
                    log["empty_not_0"] += 1
                if log["read"]:
                    log["gaps"] += 1
                continue
            word = val(dut.rdata)
            await RisingEdge(dut.rclk)
            log["read"].append((word, cocotb.utils.get_sim_time("ps")))

    w = cocotb.start_soon(writer())
    r = cocotb.start_soon(reader(limit=3 * len(words) + 20))
    await w
    await r
    wclk.cancel()
    rclk.cancel()
    await Timer(3000, unit="ps")
    return words, log


@cocotb.test()
async def equal_rates_every_phase(dut):
    """Equal rates at 24 read-clock phases: every word once, in order, no gap, 2..4 cycles late,
    rdata 0 while empty."""
    bad = []
    for k in range(24):
        phase = int(round(k * 1332 / 24))
        words, log = await run_stream(dut, 1332, phase, 200, 11 + k)
        got = [w for w, _ in log["read"]]
        if got != words:
            n_bad = sum(1 for a, b in zip(got, words) if a != b) + abs(len(got) - len(words))
            bad.append(f"phase {phase} ps: {n_bad} words wrong or missing of {len(words)}")
            continue
        if log["gaps"]:
            bad.append(f"phase {phase} ps: {log['gaps']} empty read cycles after the first word")
        if log["empty_not_0"]:
            bad.append(f"phase {phase} ps: rdata not 0 on {log['empty_not_0']} empty cycles")
        late = [(tr - tw) / 1332.0 for (_, tw), (_, tr) in zip(log["written"], log["read"])]
        if min(late) < 1.9 or max(late) > 4.1:
            bad.append(f"phase {phase} ps: read {min(late):.2f} to {max(late):.2f} cycles late")
        dut._log.info("phase %d ps: 200 words in order, read %.2f to %.2f read cycles after write",
                      phase, min(late), max(late))
    assert not bad, "; ".join(bad[:5])


@cocotb.test()
async def slower_reader_loses_words(dut):
    """A reader 10 % slower than the writer reads words that are not the words written."""
    words, log = await run_stream(dut, 1466, 300, 120, 5)
    got = [w for w, _ in log["read"]]
    wrong = sum(1 for a, b in zip(got, words) if a != b) + abs(len(got) - len(words))
    dut._log.info("slower reader: %d of %d words wrong or missing", wrong, len(words))
    assert wrong > 0, "a reader 10 % slower read every word right: the FIFO held more than its depth"
