"""cocotb bench of catrak_crossing (NB = 16): the sixteen bits' demux words on the one word clock rck
(666 ps, 1.5 GHz) through the four-word FIFO into clk (1332 ps, 750 MHz: equal word rates).

Each rck cycle every bit's even and odd rx_dmx4 words (rx_e, rx_o, four bits each) and its detector's
up bits (rx_u) change 30 ps after rck rises, as the demuxes' do, from seeded random streams. A
Python reference packs them as rx_last2to1 and catrak_crossing do: half = {o3, e3, ..., o0, e0}, a
word is two consecutive halves (the older in the low byte), up[k] = the even input of pair k.
Sampling: rx_valid, rx_word, rx_up and rx_err are taken on clk's rising edge, the edge on which
catrak_logic's w_q and v_q take them (cocotb reads the values before that edge's updates).
Drift: rck's period is 4 ps short (long) for each rck period while its phase is behind (ahead of)
the program's target, so its edges come earlier (forward, +) or later (backward, -) by the sum.
Each read is placed in the streams by its sixteen words (256 random bits: one stream position);
a read is right when it is the position two rck cycles after the last read's (the first read
after the start, or after a re-centre's window, sets it) and its up bits are that position's.
The first word after reset may be rx_last2to1's start-up word ({half, 8'h00}: its older half the
reset's 0), which no stream position gives; it is skipped when it is that.
Cases (each ends by simulated time at the latest, BENCH_LIMIT_NS, and every loop is bounded):
  words_in_order_every_phase  clk started at 8 phases over its period: once rx_valid rises it stays
                              1, every bit's words and up bits are consecutive words of its stream,
                              in order, none lost or doubled, one and the same stream position for
                              all sixteen bits, and rx_err stays 0
  drift_and_recentre          at two clk phases: rck drifts backward to -800 ps and forward to +800
                              ps (the drift stated in the crossing's header), staying at each: no
                              word lost, rx_err 0; it drifts on
                              (to at most +3000 ps, beyond what four words hold from any phase) until
                              a word is lost: rx_err is 1 on the cycle after each wrong read and
                              after no right one; then a recentre pulse: within 8 cycles the words
                              are right again, in order, and rx_err stays 0 to the end
  write_after_word_settles    the FIFO's write against the word's change, at two clk phases with
                              rck drifting to -800 and +800 ps: at every rck rising edge where the
                              write enable (we_q, all sixteen equal) is 1, the word at the memory's
                              input (wdata: the sixteen rx_last2to1 words and up bits) must have
                              stood unchanged for at least one period of rck before that edge, and
                              the words must read back in order with no loss. The design writes a
                              word 999 ps after it changes (1.5 periods: the SDC's two-period
                              multicycle from the words to the memory); a write on the rising edge
                              right after the change (333 ps) reads back the same words in a
                              zero-delay simulation, so only this check on the write's own timing
                              sees it. (It reads the crossing's we_q and wdata.)
  read_latency_under_drift    the words' latency through the crossing in whole clk cycles: from
                              the first clk edge after rx_last2to1 presents a word (the edge that
                              would take it without the FIFO) to the edge that takes it, at 24 clk
                              phases with rck's drift held at 0 and at +800 ps after the start's
                              re-centre: at 0 it is 2 or 3 at every phase; at +800 ps at most 4 at
                              every phase, and 4 at some (the loop's 12 cycles at worst,
                              catrak_logic's header)
"""
import os

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time
from sigval import value as val
from fifo_ports import drifting_clock

NB = 16


async def drive_words(dut, s, fall=None):
    """Drive the streams' words s.e, s.o and s.u (cycle by bit) onto rx_e, rx_o and rx_u, 30 ps
    after each rck rising edge; with fall (a dict), record each cycle's next rck falling edge in
    ps."""
    for c in range(s.n):
        await RisingEdge(dut.rck)
        await Timer(30, unit="ps")
        ev = ov = uv = 0
        for b in range(NB):
            ev |= int(s.e[c, b]) << (4 * b)
            ov |= int(s.o[c, b]) << (4 * b)
            uv |= int(s.u[c, b]) << (4 * b)
        dut.rx_e.value = ev
        dut.rx_o.value = ov
        dut.rx_u.value = uv
        if fall is not None:
            await FallingEdge(dut.rck)
            fall[c] = get_sim_time("ps")
RCK_PS = 666
CLK_PS = 1332
STATED_PS = 800            # the drift the crossing carries each way (its header)
STEP_PS = 4
RECENTRE_CYCLES = 8
LIMIT_NS = float(os.environ.get("BENCH_LIMIT_NS", "400000"))


def half(e, o):
    """rx_last2to1's 8-bit half from a 4-bit even and odd word: bit 2m = e[m], 2m + 1 = o[m]."""
    h = 0
    for m in range(4):
        h |= ((e >> m) & 1) << (2 * m)
        h |= ((o >> m) & 1) << (2 * m + 1)
    return h


class Streams:
    """The demuxes' seeded streams and the reference words: pos(words) -> stream cycle."""

    def __init__(self, n_cycles, seed):
        rng = np.random.default_rng(seed)
        self.n = n_cycles
        self.e = rng.integers(0, 16, (n_cycles, NB))
        self.o = rng.integers(0, 16, (n_cycles, NB))
        self.u = rng.integers(0, 16, (n_cycles, NB))
        self.halves = [[half(int(self.e[c, b]), int(self.o[c, b])) for b in range(NB)]
                       for c in range(n_cycles)]
        self.at = {}
        for c in range(n_cycles - 1):
            self.at.setdefault(tuple(self.word(c, b) for b in range(NB)), []).append(c)

    def word(self, c, b):
        return self.halves[c][b] | (self.halves[c + 1][b] << 8)

    def up(self, c, b):
        return int(self.u[c, b]) | (int(self.u[c + 1, b]) << 4)

    def place(self, words, ups):
        """The stream cycle of a read's older half, or None when no single one gives it (with
        its up bits)."""
        cs = self.at.get(tuple(words), [])
        cs = [c for c in cs if all(ups[b] == self.up(c, b) for b in range(NB))]
        return cs[0] if len(cs) == 1 else None

    def startup(self, words, ups):
        return all((w & 0xFF) == 0 for w in words) and all((p & 0xF) == 0 for p in ups)


class Run:
    def __init__(self, dut, phase_ps, n_cycles, seed):
        self.dut, self.phase_ps = dut, phase_ps
        self.s = Streams(n_cycles, seed)
        self.drift = 0
        self.target = 0
        self.on = True
        self.cycle = 0             # clk edges since rst fell
        self.exp = None
        self.quiet_until = -1
        self.seen = False
        self.reads = []            # (cycle, drift, position or None, right or None)
        self.flags = {}            # read cycle -> rx_err on the next edge
        self.gaps = 0
        self.first_wrong = None
        self.freeze_on_wrong = False
        self.pulses = []
        self.skipped = 0
        self.watch = False          # watch the FIFO's writes (write_after_word_settles)
        self.w_changed = None
        self.writes = []
        self.we_split = []

    async def rck(self):
        await drifting_clock(self, self.dut.rck, RCK_PS, STEP_PS)

    async def watch_words(self):
        """The time of each change of the word at the FIFO's input (wdata)."""
        while self.on:
            await self.dut.wdata.value_change
            self.w_changed = get_sim_time("ps")

    async def watch_writes(self):
        """At each rck rising edge with the write enable 1: (time, ps since wdata changed, the rck
        period that ends at this edge, drift); enables not all equal go to we_split."""
        last = None
        full = (1 << NB) - 1
        while self.on:
            await RisingEdge(self.dut.rck)
            t = get_sim_time("ps")
            we = val(self.dut.we_q)                  # the value this edge takes (before it)
            if we not in (0, full):
                self.we_split.append((t, we))
            if we and last is not None and self.w_changed is not None:
                self.writes.append((t, t - self.w_changed, t - last, self.drift))
            last = t

    async def drive(self):
        await drive_words(self.dut, self.s)

    async def take(self, limit):
        dut, s = self.dut, self.s
        prev = None
        for _ in range(limit):
            await RisingEdge(dut.clk)
            self.cycle += 1
            c = self.cycle
            err = val(dut.rx_err)
            if prev is not None:
                self.flags[prev] = err
            prev = None
            if not val(dut.rx_valid):
                if self.seen and c > self.quiet_until:
                    self.gaps += 1
                continue
            prev = c
            w = val(dut.rx_word)
            up = val(dut.rx_up)
            words = [(w >> (16 * b)) & 0xFFFF for b in range(NB)]
            ups = [(up >> (8 * b)) & 0xFF for b in range(NB)]
            first = not self.seen
            self.seen = True
            if first and s.startup(words, ups):
                self.skipped = 1
                self.reads.append((c, self.drift, None, None))
                continue
            pos = s.place(words, ups)
            if c <= self.quiet_until:
                self.reads.append((c, self.drift, pos, None))
                self.exp = None
                continue
            if self.exp is None:
                self.exp = pos
            right = pos is not None and pos == self.exp
            self.exp = None if self.exp is None else self.exp + 2
            self.reads.append((c, self.drift, pos, right))
            if not right and self.first_wrong is None:
                self.first_wrong = (c, self.drift)
                if self.freeze_on_wrong:
                    self.target = self.drift

    async def program(self, steps):
        """(clk cycle, action, value): 'drift' sets the target, 'recentre' a one-cycle pulse,
        'after_wrong' waits for the first wrong read and then so many cycles."""
        dut = self.dut
        for cyc, action, v in steps:
            if action == "after_wrong":
                while self.first_wrong is None:
                    await FallingEdge(dut.clk)
                cyc = self.first_wrong[0] + v
                action, v = "recentre", None
            while self.cycle < cyc:
                await FallingEdge(dut.clk)
            if action == "drift":
                self.target = v
                self.freeze_on_wrong = v > STATED_PS
            elif action == "recentre":
                await FallingEdge(dut.clk)
                dut.recentre.value = 1
                self.pulses.append(self.cycle + 1)
                self.quiet_until = self.cycle + RECENTRE_CYCLES
                await FallingEdge(dut.clk)
                dut.recentre.value = 0

    async def go(self, steps=()):
        dut = self.dut
        dut.rx_e.value = 0
        dut.rx_o.value = 0
        dut.rx_u.value = 0
        dut.recentre.value = 0
        dut.rst.value = 1
        dut.rck.value = 0
        dut.clk.value = 0
        rk = cocotb.start_soon(self.rck())
        await Timer(self.phase_ps + 1, unit="ps")
        ck = cocotb.start_soon(Clock(dut.clk, CLK_PS, unit="ps").start())
        # rst falls at one time after rck's start whatever the phase (so the words' write edges
        # are the same in every run and clk's phase against them is phase_ps), at no particular
        # phase of either clock
        await Timer(8137 - self.phase_ps - 1, unit="ps")
        dut.rst.value = 0
        d = cocotb.start_soon(self.drive())
        pg = cocotb.start_soon(self.program(list(steps)))
        ws = [cocotb.start_soon(self.watch_words()), cocotb.start_soon(self.watch_writes())] \
            if self.watch else []
        await self.take(limit=self.s.n // 2 - 8)
        self.on = False
        for t in [pg, d, rk, ck] + ws:
            t.cancel()
        await Timer(3000, unit="ps")
        return self

    def wrong(self):
        return [r for r in self.reads if r[3] is False]

    def flag_mismatch(self):
        """Checked reads whose rx_err (on the next edge) is not exactly 'this read was wrong'."""
        return [(c, right, self.flags[c]) for c, _, _, right in self.reads
                if right is not None and c in self.flags and self.flags[c] != (0 if right else 1)]


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def words_in_order_every_phase(dut):
    """Eight clk phases: the sixteen bits' words and up bits in order, none lost, no gap, no
    rx_err."""
    problems = []
    for k in range(8):
        phase = int(round(k * CLK_PS / 8))
        run = await Run(dut, phase, 240, 100 + k).go()
        n = len([r for r in run.reads if r[3] is not None])
        if n < 100:
            problems.append(f"phase {phase} ps: {n} words read of about 110")
            continue
        if run.gaps:
            problems.append(f"phase {phase} ps: {run.gaps} cycles without rx_valid after the first")
        if run.wrong():
            problems.append(f"phase {phase} ps: {len(run.wrong())} wrong; first at cycle "
                            f"{run.wrong()[0][0]}")
        if any(run.flags.values()):
            problems.append(f"phase {phase} ps: rx_err raised")
        first = [r for r in run.reads if r[3] is not None][0]
        dut._log.info("phase %d ps: %d words of 16 bits in order from stream cycle %s (start-up "
                      "word %s), %d gaps", phase, n, first[2], "skipped" if run.skipped else "none",
                      run.gaps)
    assert not problems, "; ".join(problems[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def drift_and_recentre(dut):
    """Two clk phases: -800 and +800 ps held with no loss; on to a loss with rx_err after each
    wrong read; a recentre pulse brings the words back within 8 cycles, rx_err 0 after."""
    problems = []
    for k, phase in enumerate((0, CLK_PS // 2)):
        run = Run(dut, phase, 2000, 200 + k)
        hold = STATED_PS // STEP_PS // 2 + 20          # clk cycles to reach the drift and stay
        c1 = 30 + hold                                   # from -800 to +800 ps
        c2 = c1 + 2 * hold                               # on to a loss
        steps = [(30, "drift", -STATED_PS), (c1, "drift", STATED_PS), (c2, "drift", 3000),
                 (None, "after_wrong", 20)]
        await run.go(steps)
        drifts = [r[1] for r in run.reads if r[0] < c2]
        if not drifts or min(drifts) != -STATED_PS or max(drifts) != STATED_PS:
            problems.append(f"phase {phase} ps: the drift did not reach -{STATED_PS} and "
                            f"+{STATED_PS} ps")
        if any(r[3] is False for r in run.reads if r[0] < c2):
            problems.append(f"phase {phase} ps: a word lost within -{STATED_PS}..+{STATED_PS} ps")
        if run.first_wrong is None:
            problems.append(f"phase {phase} ps: no word lost by +3000 ps")
            continue
        c0, d0 = run.first_wrong
        if d0 <= STATED_PS:
            problems.append(f"phase {phase} ps: a word lost at {d0} ps, within the stated drift")
        if run.flags.get(c0) != 1:
            problems.append(f"phase {phase} ps: no rx_err after the first wrong read")
        mm = run.flag_mismatch()
        if mm:
            problems.append(f"phase {phase} ps: rx_err not exactly after the wrong reads: {mm[:3]}")
        if len(run.pulses) != 1:
            problems.append(f"phase {phase} ps: the recentre pulse was not given")
            continue
        p = run.pulses[0]
        after = [r for r in run.reads if r[0] > p + RECENTRE_CYCLES]
        if len(after) < 30 or not all(r[3] for r in after):
            problems.append(f"phase {phase} ps: {sum(1 for r in after if not r[3])} of "
                            f"{len(after)} reads wrong after the recentre")
        # (from the edge that takes the pulse on, no read raises rx_err: the old read point's
        # last words are the re-centre's, the new read point's are right)
        if any(run.flags.get(r[0]) for r in run.reads if r[0] >= p):
            problems.append(f"phase {phase} ps: rx_err after the recentre")
        if run.gaps:
            problems.append(f"phase {phase} ps: {run.gaps} cycles without rx_valid outside the "
                            f"recentre")
        dut._log.info("phase %d ps: no loss within +-%d ps; first word lost at %+d ps (cycle %d), "
                      "%d wrong reads, each with rx_err the cycle after; recentre at cycle %d: "
                      "%d reads right after it", phase, STATED_PS, d0, c0, len(run.wrong()), p,
                      len(after))
    assert not problems, "; ".join(problems[:5])


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def write_after_word_settles(dut):
    """Every FIFO write takes a word that has stood for at least one rck period (two clk phases,
    drift to -800 and +800 ps); the words read back in order, none lost."""
    problems = []
    for k, phase in enumerate((0, CLK_PS // 2)):
        run = Run(dut, phase, 1200, 400 + k)
        run.watch = True
        hold = STATED_PS // STEP_PS // 2 + 20
        c1 = 30 + hold
        await run.go([(30, "drift", -STATED_PS), (c1, "drift", STATED_PS)])
        tag = f"phase {phase} ps"
        drifts = [r[1] for r in run.reads]
        if not drifts or min(drifts) != -STATED_PS or max(drifts) != STATED_PS:
            problems.append(f"{tag}: the drift did not reach -{STATED_PS} and +{STATED_PS} ps")
        n = len([r for r in run.reads if r[3] is not None])
        if n < 400 or run.wrong() or any(run.flags.values()):
            problems.append(f"{tag}: {n} words read, {len(run.wrong())} wrong, rx_err "
                            f"{sum(run.flags.values())} times")
        if len(run.writes) < n:
            problems.append(f"{tag}: {len(run.writes)} writes seen for {n} words read")
            continue
        early = [w for w in run.writes if w[1] < w[2]]
        if early:
            t, age, per, dr = early[0]
            problems.append(f"{tag}: {len(early)} of {len(run.writes)} writes took a word less "
                            f"than one rck period after it changed (first at {t} ps: {age} ps "
                            f"after, the period {per} ps, drift {dr:+d} ps)")
        if run.we_split:
            problems.append(f"{tag}: the sixteen write enables differ at {len(run.we_split)} "
                            f"edges")
        ages = [w[1] for w in run.writes]
        dut._log.info("phase %d ps: %d writes, each %d..%d ps after its word changed (rck period "
                      "%d..%d ps); %d words read in order", phase, len(run.writes), min(ages),
                      max(ages), min(w[2] for w in run.writes), max(w[2] for w in run.writes), n)
    assert not problems, "; ".join(problems[:5])


class LatencyRun(Run):
    """Run that also records, for each stream cycle, the time of the rck fall that takes its half
    into rx_last2to1, and for each read at the held drift its whole cycles of latency."""

    async def drive(self):
        self.fall = {}
        await drive_words(self.dut, self.s, self.fall)

    async def take(self, limit):
        dut, s = self.dut, self.s
        self.lat = []
        for _ in range(limit):
            await RisingEdge(dut.clk)
            self.cycle += 1
            t = get_sim_time("ps")
            if not val(dut.rx_valid) or self.drift != self.target:
                continue
            w, up = val(dut.rx_word), val(dut.rx_up)
            pos = s.place([(w >> (16 * b)) & 0xFFFF for b in range(NB)],
                          [(up >> (8 * b)) & 0xFF for b in range(NB)])
            if pos is None or pos + 1 not in self.fall:
                continue
            # the word {half pos + 1, half pos} is presented on the fall that takes half pos + 1;
            # clk (no drift) has its edges at t - k CLK_PS: k whole cycles after the first edge
            # after that fall
            f = self.fall[pos + 1]
            k = 0
            while t - (k + 1) * CLK_PS > f:
                k += 1
            self.lat.append(k)


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def read_latency_under_drift(dut):
    """24 clk phases: 2 or 3 whole cycles of latency at no drift; at +800 ps at most 4, and 4 at
    some phase."""
    problems, seen = [], {}
    for drift in (0, STATED_PS):
        worst = []
        for k in range(24):
            phase = int(round(k * CLK_PS / 24))
            run = LatencyRun(dut, phase, 700, 500 + k)
            await run.go([(30, "drift", drift)])
            if len(run.lat) < 100:
                problems.append(f"drift {drift:+d} ps, phase {phase} ps: {len(run.lat)} reads")
                worst.append(None)
                continue
            worst.append(max(run.lat))
            lo = min(run.lat)
            if drift == 0 and not (2 <= lo and max(run.lat) <= 3):
                problems.append(f"phase {phase} ps: {lo}..{max(run.lat)} cycles at no drift")
            if drift and max(run.lat) > 4:
                problems.append(f"phase {phase} ps: {max(run.lat)} cycles at {drift:+d} ps")
        seen[drift] = worst
        dut._log.info("drift %+d ps: the most whole cycles at each of 24 phases %s", drift, worst)
    if 4 not in seen[STATED_PS]:
        problems.append(f"no phase at 4 cycles at +{STATED_PS} ps: {seen[STATED_PS]}")
    assert not problems, "; ".join(problems[:5])
