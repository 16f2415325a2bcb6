"""cocotb bench of catrak_logic's vote sum: the sixteen bits' votes as the tracking accumulator and
the lock check take them (vtot_q, rtl/catrak_logic.sv: per-bit pd_vote8 sums, registered, then
added in groups of four and the four groups), read back at the ACC register (track_acc's acc).

The bench drives rx_word and rx_up itself (no plant, no training): tracking is switched on by a
CTRL write (track_en, no start) with TRACK_THR at 4095, so that no step clears the accumulator,
and each run is K_CYCLES cycles of words in which bit b's eight pairs give a known vote sum
SUMS[b] a cycle (both edge polarities, + and - votes and unqualified pairs whose `up` must not
count), every other bit's words without an edge (no qualified pair). Between runs tracking is
switched off (the accumulator clears) and the words carry no edge, and ACC is read once the
pipeline has drained (DRAIN cycles of words without an edge).

  vote_sum_each_bit  sixteen runs, bit b alone: ACC = K_CYCLES SUMS[b] (a bit whose vote is
                     inverted reads the negative, a bit dropped reads 0), then one run with all
                     sixteen at once: ACC = K_CYCLES sum(SUMS) (one bit inverted or dropped moves
                     it by 2 or 1 times K_CYCLES SUMS[b], never 0: every SUMS[b] is non-zero)

The lock check (lock_chk) takes the same registered sum (vtot_q, gated by its valid) as the
accumulator, so a bit's sign wrong in the sum is wrong for both; the qualified count nq_q that
only the lock check takes is not read here (it has no register of its own). Every wait is a fixed
count of cycles: nothing waits on the logic."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from logic_env import ACC, CTRL, PERIOD_PS, TRACK_EN, TRACK_THR, signed
from tb_vote import ref as vote_ref

NB = 16
K_CYCLES = 4
DRAIN = 8                  # input register, three vote registers, the accumulator: 5, and margin
# a cycle's vote sum of each bit (non-zero, both signs, up to the eight pairs' +-8)
SUMS = [3, -5, 7, -2, 1, -8, 6, -4, 2, -7, 5, -1, 8, -3, 4, 6]


def bit_word(s, b):
    """(word, up) of one bit whose eight pairs vote s in all (|s| <= 8): |s| pairs of s's sign,
    then pairs of + and - in equal numbers, the last pair unqualified (e == o) when the count
    left is odd; pair k's edge rises (o = 1) for even k + b and falls for odd. Returns the
    16-bit word, the 8 up bits and the (sum, qualified) of pd_vote8's convention."""
    votes = [1 if s > 0 else -1] * abs(s)
    while len(votes) < 8:
        votes += [1, -1] if len(votes) <= 6 else [0]
    word = up = 0
    tot = nq = 0
    for k, v in enumerate(votes):
        if v == 0:
            e = o = (k + b) & 1                  # no edge: not a decision, up set against it
            u = 1 - o
        else:
            o = 1 if (k + b) % 2 == 0 else 0
            e = 1 - o
            u = o if v > 0 else 1 - o           # +1 iff up == o
            tot += v
            nq += 1
        word |= (e << (2 * k)) | (o << (2 * k + 1))
        up |= u << k
    assert tot == s
    return word, up, nq


def idle():
    """Every bit's word without an edge (alternating 00 and 11 pairs) and up bits set: nothing
    qualifies, so the votes are 0."""
    w = sum(0b11 << (4 * k + 2) for k in range(4))
    word = sum(w << (16 * b) for b in range(NB))
    up = (1 << (8 * NB)) - 1
    return word, up


async def write(dut, addr, data):
    await FallingEdge(dut.clk)
    dut.bus_en.value = 1
    dut.bus_we.value = 1
    dut.bus_addr.value = addr
    dut.bus_wdata.value = data
    await FallingEdge(dut.clk)
    dut.bus_en.value = 0
    dut.bus_we.value = 0


async def read(dut, addr):
    await FallingEdge(dut.clk)
    dut.bus_en.value = 1
    dut.bus_we.value = 0
    dut.bus_addr.value = addr
    await FallingEdge(dut.clk)
    v = dut.bus_rdata.value
    dut.bus_en.value = 0
    if not v.is_resolvable:
        raise AssertionError(f"bus read of {addr:#x} gave {v}")
    return int(v)


async def cycles(dut, n, word, up):
    for _ in range(n):
        dut.rx_word.value = word
        dut.rx_up.value = up
        await FallingEdge(dut.clk)


async def one_run(dut, bits):
    """Tracking off and on, K_CYCLES cycles of the given bits' words (the others idle), drained;
    returns ACC (signed)."""
    iw, iu = idle()
    await write(dut, CTRL, 0)                 # tracking off: the accumulator clears
    await cycles(dut, DRAIN, iw, iu)
    await write(dut, CTRL, TRACK_EN)          # tracking on (no start)
    word, up = iw, iu
    for b in bits:
        w, u, _ = bit_word(SUMS[b], b)
        word = (word & ~(0xFFFF << (16 * b))) | (w << (16 * b))
        up = (up & ~(0xFF << (8 * b))) | (u << (8 * b))
    await cycles(dut, K_CYCLES, word, up)
    await cycles(dut, DRAIN, iw, iu)
    return signed(await read(dut, ACC) & 0x3FFF, 14)


@cocotb.test()
async def vote_sum_each_bit(dut):
    """Each bit's votes reach the accumulator with their own sign; all sixteen add up."""
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    iw, iu = idle()
    dut.rst.value = 1
    for sig in (dut.bus_en, dut.bus_we, dut.bus_addr, dut.bus_wdata):
        sig.value = 0
    if hasattr(dut, "rx_err"):
        dut.rx_err.value = 0
    dut.rx_word.value = iw
    dut.rx_up.value = iu
    dut.rx_valid.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst.value = 0
    await write(dut, TRACK_THR, 4095)
    # the construction's known answers (eight + votes: pairs 10, 01, ... with up = o; eight -
    # votes: the same pairs, up inverted) and every bit's words against pd_vote8's own bench's
    # reference of the convention (tb_vote.ref)
    assert bit_word(8, 0)[:2] == (0x6666, 0x55) and bit_word(-8, 0)[:2] == (0x6666, 0xAA)
    for b in range(NB):
        w, u, nq = bit_word(SUMS[b], b)
        assert vote_ref(w, u) == (SUMS[b], nq), (b, vote_ref(w, u), SUMS[b], nq)
    assert sum(SUMS) != 0 and all(SUMS)
    bad = []
    for b in range(NB):
        got = await one_run(dut, [b])
        if got != K_CYCLES * SUMS[b]:
            bad.append(f"bit {b}: ACC {got}, its votes {K_CYCLES * SUMS[b]}")
    got = await one_run(dut, range(NB))
    want = K_CYCLES * sum(SUMS)
    if got != want:
        bad.append(f"all bits: ACC {got}, their votes {want}")
    dline = int(dut.dline.value)
    dut._log.info("per-bit runs and the all-bit run: %d wrong; dline %d", len(bad), dline)
    assert not bad, "; ".join(bad)
