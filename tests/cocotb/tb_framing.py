"""cocotb bench of the RX framing: a behavioural pair of rx_dmx4 with the divider reset
(demux_pair.DemuxPair) in front of the RTL rx_last2to1 (through rx_last2to1_cosim).

The pair runs in steps of half a DQS_I period (H ps), from a start state of each demux's dividers,
then the asynchronous reset request arst rises and falls at given steps; the RTL's clk is the even
demux's clkout, its rst the synchroniser's (rstl), e and o the two demuxes' words (each changing a
little after its clkout rises). The words the RTL presents (clk750 rising) after its reset, but for
the first (which still holds bits from before the reset), are counted against the line stream with
only the bit latency searched (catrak.bits.align_and_count), as the logic's PRBS checker does.
Cases:
  each_start_state: the odd demux's dividers in each of the four relative states to the even one's,
    one reset timing: every word right and the latency the same in all four (the framing is fixed by
    the reset, not found).
  random_framing_per_bit: sixteen bits, each with its own random start state of both demuxes and
    its own reset timing (fixed seed): every word right.
  no_reset_misframes: the same four start states without the dividers' reset (the RTL still reset):
    at least one state gives wrong words, so the bench sees a framing the reset did not fix.
"""
import cocotb
import numpy as np
from cocotb.triggers import Timer

from catrak.bits import align_and_count
from model.prbs import prbs7
from demux_pair import DemuxPair
from sigval import value

H = 84            # half a DQS_I period, ps (a 5.95 GHz strobe: whole ps)
N_STEPS = 900
MIN_WORDS = 10


async def run_pair(dut, bits, even_state, odd_state, arst_on, arst_off, divider_reset=True):
    """Drive the RTL from one DemuxPair; returns the words presented after the reset that arst
    starts (ints; the words of the free-running start before it are not kept)."""
    vin = getattr(dut, "in")
    pair = DemuxPair(bits, even_state, odd_state)
    words, prev_c750, reset_seen = [], None, False
    # the RTL's own reset at the start (asynchronous), as the logic's power-on reset would give it
    vin.value = 0b10
    await Timer(200, unit="ps")
    for k in range(N_STEPS):
        arst = 1 if arst_on <= k < arst_off else 0
        pair.step(arst if divider_reset else 0)
        rst_rtl = pair.rst if divider_reset else (1 if arst_on <= k < arst_off + 2 else 0)
        reset_seen = reset_seen or bool(rst_rtl)
        clk = pair.clkout("e")
        v_clk = clk | (rst_rtl << 1) | (value_bits(pair.word["e"]) << 2) | \
            (value_bits(pair.word["o"]) << 6)
        # clkout and rst a little after the edge, the words after clkout
        old = value(vin)
        vin.value = (old & ~0b11) | (v_clk & 0b11)
        await Timer(8, unit="ps")
        vin.value = v_clk
        await Timer(H - 8, unit="ps")
        out = value(dut.out)
        c750 = out >> 16
        if reset_seen and prev_c750 is not None and c750 and not prev_c750 and not rst_rtl:
            words.append(out & 0xFFFF)
        prev_c750 = c750
    return words


def value_bits(q):
    return sum(int(b) << m for m, b in enumerate(q))


def check(words, bits):
    """(errors, compared bits, latency) of the words after the first against the line bits."""
    w = words[1:]
    if len(w) < MIN_WORDS:
        raise AssertionError(f"{len(w)} words after the reset, fewer than {MIN_WORDS}")
    rx = np.array([(x >> i) & 1 for x in w for i in range(16)], dtype=np.uint8)
    r = align_and_count(rx, np.asarray(bits, dtype=np.uint8))
    return r["errors"], r["bits"], r["latency"]


STATES = [(0, 0), (1, 0), (0, 1), (1, 1)]


@cocotb.test()
async def each_start_state(dut):
    """Every relative start state of the two demuxes: right words, one latency."""
    bits = prbs7(2 * N_STEPS, 0x4D)
    res = []
    for st in STATES:
        words = await run_pair(dut, bits, (0, 0), st, arst_on=20, arst_off=61)
        res.append(check(words, bits))
    assert all(e == 0 for e, _, _ in res), f"errors per state: {res}"
    assert len({lat for _, _, lat in res}) == 1, f"latency differs between states: {res}"


@cocotb.test()
async def random_framing_per_bit(dut):
    """Sixteen bits, each its own random start states and reset timing: right words."""
    rng = np.random.default_rng(7)
    bad = []
    for b in range(16):
        bits = prbs7(2 * N_STEPS, int(rng.integers(1, 128)))
        ev = tuple(int(x) for x in rng.integers(0, 2, 2))
        od = tuple(int(x) for x in rng.integers(0, 2, 2))
        on = int(rng.integers(8, 40))
        off = on + int(rng.integers(6, 60))
        words = await run_pair(dut, bits, ev, od, on, off)
        e, n, lat = check(words, bits)
        if e:
            bad.append((b, ev, od, on, off, e, n))
    assert not bad, f"bits with errors: {bad}"


@cocotb.test()
async def no_reset_misframes(dut):
    """Without the dividers' reset some start state pairs the words wrong."""
    bits = prbs7(2 * N_STEPS, 0x4D)
    errs = []
    for st in STATES:
        words = await run_pair(dut, bits, (0, 0), st, arst_on=20, arst_off=61, divider_reset=False)
        errs.append(check(words, bits)[0])
    assert sum(1 for e in errs if e > 0) >= 1, f"every state right without the reset: {errs}"
