"""cocotb bench of word_fifo as catrak_crossing uses it: four words (AW = 2), ELASTIC = 1 (a writer
that never waits, a reader that takes a word every cycle from a re-centred read point, the lap-bit
check rerr).

The write clock runs at 666 ps (the strobe's 1.5 GHz) with a write on every second edge (as
rx_last2to1's clk750), the read clock at 1332 ps (the logic's 750 MHz): equal word rates. The
write clock's phase drifts by a program (Run.wclock: its period 4 ps short, or long, each write
clock period while drifting; forward, +, is its edges earlier: words wait longer for their read).
Sampling: the reader takes rempty, rdata and rerr on the read clock's rising edge, the edge on
which catrak_logic's w_q takes the words (cocotb reads the values before that edge's updates), so
a word written over before that edge counts as lost, as it would be in w_q.
Words: word k of a run is (k * MUL + seed) mod 2^24, a bijection, so every word read names its
index. A read is right when it is the index after the last read (the first read after the start,
or after a re-centre's window, sets the count); its age is its read edge's time less its write
edge's. rerr must be exactly "the read on the edge before was wrong" on every read (flag_mismatch).
The drift carried is stated in catrak_crossing's header: 800 ps each way (STATED_PS). In this
zero-delay simulation the read point carries more (T forward and 2 T backward from the worst start
phase, rtl/word_fifo.sv); the header's figures with the SDC's path bounds are 933 and 1333 ps.
Cases (each ends by simulated time at the latest: fifo_ports.LIMIT_NS):
  equal_rates_every_phase    the read clock started at 24 phases over its period: no wrong word, no
                             empty cycle after the first word, no rerr, each word read 2 T to 3 T
                             after its write (the read point the start's re-centre sets), rdata 0
                             on every cycle where rempty is 1
  drift_within_stated_range  at eight start phases, a drift forward to +800 ps, back, backward to
                             -800 ps and back: no wrong word, no empty cycle, no rerr, and every
                             word read T to 4 T - 400 ps after its write (what the SDC's path
                             bounds, left out of this simulation, leave readable)
  drift_to_loss_each_phase   at eight start phases, a drift forward (then, from a new start,
                             backward) until the first wrong word, at most 3000 (4300) ps, more than
                             the four words can hold from any phase: a word is lost at each, beyond
                             800 ps, and rerr is 1 on the cycle after each wrong read and only then
  recentre_on_request        at four start phases: a re-centre with no drift, then a drift forward
                             of 1280 ps, a re-centre, a drift of 1280 ps more: no wrong word, no
                             rerr, each re-centre back to words within 8 cycles of its pulse, the
                             words after the second one 2 T to 3 T old again (without it the second
                             drift would put the read point beyond four words at most phases: the
                             log says at which)
  slower_reader_flags_loss   a reader 10 % slower than the writer: the four words cannot hold the
                             difference, words are lost, rerr is 1 after the first wrong read and
                             after no right one (a read point two laps off matches the lap bit
                             again, so not every wrong read of a lasting rate error is flagged)
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time
from sigval import value as val
from fifo_ports import hold_in_reset, LIMIT_NS, drifting_clock

W_PS = 666                 # the write clock (the strobe's 1.5 GHz): a write every second edge
T_PS = 1332                # the read clock (the logic's 750 MHz) and the word period
STATED_PS = 800            # the drift the crossing must carry each way (catrak_crossing's header)
STEP_PS = 4                # drift a write-clock period while drifting
RECENTRE_CYCLES = 8        # a re-centre completes within this many read cycles of its pulse
# the SDC's bounds that this zero-delay simulation leaves out (rtl/word_fifo.sv): a word reaches
# the reader's register up to one read period after its write, and the pointer's path into the
# synchroniser (up to 400 ps) can set the read point that much later
READ_PATH_PS = T_PS
POINTER_PS = 400
MUL = 0x5DEECF
MASK = (1 << 24) - 1
INV = pow(MUL, -1, 1 << 24)


class Run:
    """One run: the write clock with its drift program, the writer, the reader and its log."""

    def __init__(self, dut, seed, phase_ps, r_ps=T_PS):
        self.dut, self.seed, self.phase_ps, self.r_ps = dut, seed, phase_ps, r_ps
        self.drift = 0
        self.target = 0
        self.tw = {}               # word index -> its write edge's time (ps)
        self.dw = {}               # word index -> the drift at its write (ps)
        self.k = 0                 # words written
        self.on = True
        self.cycle = 0             # read edges since the read side left reset
        self.exp = None            # the index the next right read has
        self.quiet_until = -1      # reads up to this cycle are a re-centre's (not checked)
        self.started = None        # cycle of the first word read
        self.reads = []            # (cycle, time, drift, index or None, right; None: not checked)
        self.flags = {}            # cycle of a read -> rerr seen on the next edge
        self.gaps = 0              # cycles without a word after the first, outside re-centres
        self.not_0 = 0             # cycles without a word where rdata was not 0
        self.ages = []             # (cycle, drift, age, drift at its write) of the right reads
        self.first_wrong = None    # (cycle, drift) of the first wrong read
        self.freeze_on_wrong = False
        self.pulses = []           # cycles of the edges that took the re-centre pulses
        self.back = []             # cycles from each pulse to the first checked read after it
        self.empties = []          # cycles without a word

    def word(self, k):
        return (k * MUL + self.seed) & MASK

    def index(self, w):
        return ((w - self.seed) * INV) & MASK

    async def wclock(self):
        await drifting_clock(self, self.dut.wclk, W_PS, STEP_PS)

    async def writer(self):
        dut = self.dut
        n = 0
        while self.on:
            await FallingEdge(dut.wclk)
            n += 1
            if n % 2:
                dut.we.value = 1
                dut.wdata.value = self.word(self.k)
                await RisingEdge(dut.wclk)
                self.tw[self.k] = get_sim_time("ps")
                self.dw[self.k] = self.drift
                self.k += 1
            else:
                dut.we.value = 0

    async def reader(self, n_cycles):
        dut = self.dut
        prev = None                # the read cycle whose flag this edge shows
        for _ in range(n_cycles):
            await RisingEdge(dut.rclk)
            self.cycle += 1
            c, t = self.cycle, get_sim_time("ps")
            err = val(dut.rerr)
            if prev is not None:
                self.flags[prev] = err
            prev = None
            if val(dut.rempty):
                self.empties.append(c)
                if (not dut.rdata.value.is_resolvable) or int(dut.rdata.value) != 0:
                    self.not_0 += 1
                if self.started is not None and c > self.quiet_until:
                    self.gaps += 1
                continue
            prev = c
            idx = self.index(int(dut.rdata.value)) if dut.rdata.value.is_resolvable else None
            if self.started is None:
                self.started = c
            if c <= self.quiet_until:
                self.reads.append((c, t, self.drift, idx, None))
                self.exp = None
                continue
            if self.exp is None:
                self.exp = idx
                if len(self.back) < len(self.pulses):
                    self.back.append(c - self.pulses[-1])
            right = idx is not None and idx == self.exp and idx in self.tw
            self.exp = (self.exp + 1) if self.exp is not None else None
            self.reads.append((c, t, self.drift, idx, right))
            if right:
                self.ages.append((c, self.drift, t - self.tw[idx], self.dw[idx]))
            elif self.first_wrong is None:
                self.first_wrong = (c, self.drift)
                if self.freeze_on_wrong:
                    self.target = self.drift

    async def program(self, steps):
        """steps: (read cycle, action, value) in cycle order, acted on at that cycle's falling
        edge: 'drift' sets the drift's target, 'recentre' gives a one-cycle pulse."""
        dut = self.dut
        for cyc, action, v in steps:
            while self.cycle < cyc:
                await FallingEdge(dut.rclk)
            if action == "drift":
                self.target = v
            elif action == "recentre":
                await FallingEdge(dut.rclk)
                dut.recentre.value = 1
                self.pulses.append(self.cycle + 1)       # the edge that takes it
                self.quiet_until = self.cycle + RECENTRE_CYCLES
                await FallingEdge(dut.rclk)
                dut.recentre.value = 0

    async def go(self, n_cycles, steps=()):
        """Reset, start the write clock, release its side and write from then on; start the
        read clock phase_ps + 1 ps after the write side's release (so phase_ps over one read
        period gives every phase of the read edges against the write edges), release the read
        side two read cycles later, read n_cycles read edges, then stop."""
        dut = self.dut
        hold_in_reset(dut)
        dut.wclk.value = 0
        dut.rclk.value = 0
        wc = cocotb.start_soon(self.wclock())
        await Timer(5 * W_PS + 100, unit="ps")
        await FallingEdge(dut.wclk)                     # 5 W_PS: the write side's release
        dut.wrst.value = 0
        wr = cocotb.start_soon(self.writer())           # writes on edges 6, 8, ... W_PS
        await Timer(self.phase_ps + 1, unit="ps")
        rc = cocotb.start_soon(Clock(dut.rclk, self.r_ps, unit="ps").start())
        for _ in range(2):
            await FallingEdge(dut.rclk)
        dut.rrst.value = 0
        pg = cocotb.start_soon(self.program(list(steps)))
        await self.reader(n_cycles)
        self.on = False
        for task in (pg, wr, wc, rc):
            task.cancel()
        dut.we.value = 0
        dut.recentre.value = 0
        await Timer(3000, unit="ps")
        return self

    def back_after(self, p):
        """Read cycles from the pulse taken at edge p to the first edge of the words that follow
        without a gap (1: no empty cycle in the re-centre's window)."""
        e = [c for c in self.empties if p <= c <= p + RECENTRE_CYCLES]
        return (max(e) + 1 - p) if e else 1

    def checked(self):
        return [r for r in self.reads if r[4] is not None]

    def wrong(self):
        return [r for r in self.reads if r[4] is False]

    def flag_mismatch(self):
        """Checked reads whose rerr (seen on the next edge) is not exactly 'this read was
        wrong': a wrong read not flagged, or a right read flagged. (A re-centre window's reads
        are not checked; the cases that re-centre with no loss ask for no rerr at all.)"""
        out = []
        for c, _, _, _, right in self.reads:
            if c not in self.flags or right is None:
                continue                                  # the last read, or not checked
            want = 1 if right is False else 0
            if self.flags[c] != want:
                out.append((c, right, self.flags[c]))
        return out


def phases(n):
    return [int(round(k * T_PS / n)) for k in range(n)]


def age_range(run, after=0):
    a = [x for c, _, x, _ in run.ages if c > after]
    return (min(a), max(a)) if a else (None, None)


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def equal_rates_every_phase(dut):
    """Equal rates at 24 read-clock phases: every word once, in order, no gap, no rerr, 2 T to 3 T
    late, rdata 0 while empty."""
    bad = []
    for k, ph in enumerate(phases(24)):
        run = await Run(dut, 11 + k, ph).go(230)
        n = len(run.checked())
        lo, hi = age_range(run)
        if n < 200 or run.wrong():
            bad.append(f"phase {ph} ps: {len(run.wrong())} wrong of {n} read")
            continue
        if run.gaps:
            bad.append(f"phase {ph} ps: {run.gaps} empty read cycles after the first word")
        if run.not_0:
            bad.append(f"phase {ph} ps: rdata not 0 on {run.not_0} empty cycles")
        if run.flag_mismatch():
            bad.append(f"phase {ph} ps: rerr wrong at {run.flag_mismatch()[:3]}")
        if lo <= 2 * T_PS or hi > 3 * T_PS:
            bad.append(f"phase {ph} ps: read {lo / T_PS:.3f} to {hi / T_PS:.3f} T after write")
        dut._log.info("phase %d ps: %d words in order from cycle %d, %.3f to %.3f T after write",
                      ph, n, run.started, lo / T_PS, hi / T_PS)
    assert not bad, "; ".join(bad[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def drift_within_stated_range(dut):
    """Eight phases: +800 ps and back, -800 ps and back: no word lost, no gap, no rerr."""
    bad = []
    d = STATED_PS
    ramp = 2 * d // STEP_PS // 2 + 10                   # read cycles for a ramp of d
    for k, ph in enumerate(phases(8)):
        t0 = 40
        steps = [(t0, "drift", d), (t0 + ramp + 20, "drift", 0),
                 (t0 + 2 * ramp + 40, "drift", -d), (t0 + 3 * ramp + 60, "drift", 0)]
        run = await Run(dut, 31 + k, ph).go(t0 + 4 * ramp + 80, steps)
        drifts = [r[2] for r in run.reads]
        lo, hi = age_range(run)
        if max(drifts) != d or min(drifts) != -d:
            bad.append(f"phase {ph} ps: drift reached {min(drifts)} to {max(drifts)} ps only")
        if run.wrong():
            c, _, dr, _, _ = run.wrong()[0]
            bad.append(f"phase {ph} ps: {len(run.wrong())} words lost, the first at drift {dr} ps")
        if run.gaps:
            bad.append(f"phase {ph} ps: {run.gaps} empty cycles")
        if run.flag_mismatch():
            bad.append(f"phase {ph} ps: rerr wrong at {run.flag_mismatch()[:3]}")
        if lo is not None and (lo < READ_PATH_PS or hi > 4 * T_PS - POINTER_PS):
            bad.append(f"phase {ph} ps: ages {lo} to {hi} ps, outside what the SDC's bounds "
                       f"leave ({READ_PATH_PS} to {4 * T_PS - POINTER_PS} ps)")
        dut._log.info("phase %d ps: drift -%d..+%d ps, %d words, ages %.3f to %.3f T, %d lost",
                      ph, d, d, len(run.checked()), lo / T_PS, hi / T_PS, len(run.wrong()))
    assert not bad, "; ".join(bad[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def drift_to_loss_each_phase(dut):
    """Eight phases, forward to 3000 ps and backward to 4300 ps: a word is lost beyond the
    stated drift, and rerr follows every wrong read and nothing else."""
    bad, figs = [], []
    for k, ph in enumerate(phases(8)):
        for sign, cap in ((1, 3000), (-1, 4300)):
            run = Run(dut, 51 + k, ph)
            run.freeze_on_wrong = True
            n = 40 + cap // STEP_PS // 2 + 60
            await run.go(n, [(40, "drift", sign * cap)])
            way = "forward" if sign > 0 else "backward"
            if run.first_wrong is None:
                bad.append(f"phase {ph} ps {way}: no word lost by {sign * cap} ps")
                continue
            c, dr = run.first_wrong
            figs.append((ph, dr))
            if abs(dr) <= STATED_PS:
                bad.append(f"phase {ph} ps {way}: a word lost at {dr} ps, within the stated range")
            mm = run.flag_mismatch()
            if mm:
                bad.append(f"phase {ph} ps {way}: rerr not exactly the wrong reads: {mm[:3]}")
            if run.flags.get(c) != 1:
                bad.append(f"phase {ph} ps {way}: no rerr after the first wrong read")
            early = [x for x in run.reads if x[0] < c and run.flags.get(x[0])]
            if early:
                bad.append(f"phase {ph} ps {way}: rerr before the first lost word")
            dut._log.info("phase %d ps %s: first word lost at drift %+d ps (cycle %d), rerr the "
                          "cycle after, %d wrong reads all flagged", ph, way, dr, c,
                          len(run.wrong()))
    fw = [d for _, d in figs if d > 0]
    bw = [d for _, d in figs if d < 0]
    if fw and bw:
        dut._log.info("first loss: forward %+d to %+d ps, backward %+d to %+d ps over the phases",
                      min(fw), max(fw), max(bw), min(bw))
    assert not bad, "; ".join(bad[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def recentre_on_request(dut):
    """Four phases: re-centre with no drift; +1280 ps, re-centre, +1280 ps more: no word lost,
    no rerr, words again within 8 cycles, 2 T to 3 T old after the re-centre."""
    bad = []
    d = 1280
    ramp = d // STEP_PS // 2 + 10
    c1 = 60 + ramp + 20                                 # the re-centre at +d
    for k, ph in enumerate(phases(4)):
        steps = [(40, "recentre", None), (60, "drift", d), (c1, "recentre", None),
                 (c1 + 24, "drift", 2 * d)]
        run = await Run(dut, 71 + k, ph).go(c1 + 24 + ramp + 60, steps)
        before = [a - dw for c, _, a, dw in run.ages if c < c1]
        after = [a for c, dr, a, dw in run.ages if c1 + 10 < c < c1 + 24 and dw == d]
        back = [run.back_after(p) for p in run.pulses]
        if len(run.pulses) != 2 or len(run.back) != 2:
            bad.append(f"phase {ph} ps: words back after {run.back} of {len(run.pulses)} pulses")
        if run.wrong():
            c, _, dr, _, _ = run.wrong()[0]
            bad.append(f"phase {ph} ps: {len(run.wrong())} words lost, the first at drift {dr} ps")
        if run.flag_mismatch() or any(run.flags.values()):
            bad.append(f"phase {ph} ps: rerr raised")
        if run.gaps:
            bad.append(f"phase {ph} ps: {run.gaps} empty cycles outside the re-centres")
        if run.drift != 2 * d or not after or not before:
            bad.append(f"phase {ph} ps: the program did not run (drift {run.drift} ps)")
        elif not (2 * T_PS < min(after) and max(after) <= 3 * T_PS):
            bad.append(f"phase {ph} ps: words {min(after)} to {max(after)} ps old after the "
                       f"re-centre at +{d} ps")
        else:
            # without the re-centre the read point (age less the drift at the write) stays, and
            # the second drift would put it at this age
            dut._log.info("phase %d ps: read point %d ps at no drift; after the re-centre at +%d "
                          "ps words %d to %d ps old (without it %d ps at +%d ps, %s); words "
                          "without a gap from %s cycles after the pulses' edges on", ph, max(before), d, min(after), max(after),
                          max(before) + 2 * d, 2 * d,
                          "beyond" if max(before) + 2 * d >= 4 * T_PS else "within", back)
    assert not bad, "; ".join(bad[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def recentre_each_pointer(dut):
    """A re-centre on request in each of four consecutive cycles (so at each of the four values of
    the write pointer's low bits when it is taken), at two phases, no drift: no word lost, no rerr,
    no empty cycle outside the re-centre, words back within 8 cycles and 2 T to 3 T old after it."""
    bad = []
    for k, ph in enumerate(phases(2)):
        for j in range(4):
            c0 = 40 + j
            run = await Run(dut, 91 + 4 * k + j, ph).go(c0 + 60, [(c0, "recentre", None)])
            after = [a for c, dr, a, dw in run.ages if c > c0 + 10]
            where = f"phase {ph} ps, re-centre at cycle {c0}"
            if len(run.pulses) != 1 or len(run.back) != 1:
                bad.append(f"{where}: words back after {run.back} of {len(run.pulses)} pulses")
            if run.wrong():
                bad.append(f"{where}: {len(run.wrong())} words lost")
            if run.flag_mismatch() or any(run.flags.values()):
                bad.append(f"{where}: rerr raised")
            if run.gaps:
                bad.append(f"{where}: {run.gaps} empty cycles outside the re-centre")
            if not after:
                bad.append(f"{where}: no word read after the re-centre")
            elif not (2 * T_PS < min(after) and max(after) <= 3 * T_PS):
                bad.append(f"{where}: words {min(after)} to {max(after)} ps old")
    assert not bad, "; ".join(bad[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def slower_reader_flags_loss(dut):
    """A reader 10 % slower than the writer: words are lost, rerr follows the first wrong read
    and no right one."""
    run = await Run(dut, 5, 300, r_ps=1466).go(160)
    wrong = run.wrong()
    flagged = {c for c, f in run.flags.items() if f}
    right = {r[0] for r in run.reads if r[4]}
    dut._log.info("slower reader: %d of %d reads wrong, %d flagged", len(wrong),
                  len(run.checked()), len(flagged))
    assert wrong, "a reader 10 % slower read every word right: the FIFO held more than its depth"
    assert wrong[0][0] in flagged, "no rerr after the first wrong read"
    assert not (flagged & right), f"rerr after right reads: {sorted(flagged & right)[:5]}"
