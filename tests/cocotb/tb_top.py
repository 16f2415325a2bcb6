"""cocotb bench of catrak_top, the block the flow implements: the word crossing's re-centre asked
for through the register bus, as a user asks for it, and seen where the user sees it.

The strobe's word clock rck (666 ps, 1.5 GHz) and clk (1332 ps, 750 MHz: equal word rates) as in
tb_cross.py, the sixteen bits' demux words and up bits from its seeded streams (tb_cross.Streams),
changing 30 ps after each rck rise. The bus is driven on clk's falling edges (a write is taken on
the next rising edge; a read's data is on bus_rdata a cycle later). Each read of the crossing is
taken where catrak_logic's input registers take it: catrak_top's rx_word, rx_up, rx_valid and
rx_err (the crossing's outputs into catrak_logic) on clk's rising edge, placed in the streams as
in tb_cross.py, and its age measured: from the word's write into the FIFO (the rck rising edge
999 ps after the falling edge on which rx_last2to1 presents it) to the clk edge that takes it.
A re-centred read point reads every word more than 2 T and at most 3 T after its write (T = 1332
ps; rtl/word_fifo.sv, in a zero-delay simulation).

  recentre_by_register_write  at two clk phases: tracking on (CTRL = TRACK_EN); the crossing sets
      its read point once rck runs (rx_valid rises), and ERR cleared reads 0; rck then drifts
      forward (its edges earlier) until the crossing loses words (a wrong read, rx_err) and 200
      ps past that, and stays there: ERR bit 4 is set (the user sees the loss). A RECENTRE write
      (0x04 bit 0; training not busy), then ERR bit 4 cleared: from 8 cycles after the write every
      read is right, in order, between 2 T and 3 T old, rx_err stays 0 and ERR bit 4 still reads
      0 100 cycles on; tracking (track_on) stays on through it all. A crossing that does not take
      the bus's re-centre (catrak_top's recentre not connected) keeps losing words: rx_err and
      ERR bit 4 come back, and the reads stay out of the 2 T..3 T window. (The ages count from
      the write the design makes, 999 ps after the word is presented: a crossing that writes at
      another time reads its words at other ages too.)

Each case ends by simulated time at the latest (BENCH_LIMIT_NS) and every wait is bounded."""
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from fifo_ports import drifting_clock
from logic_env import CTRL, ERR, RECENTRE, RECENTRE_GO, TRACK_EN, ERR_CROSSING
from sigval import value as val
from tb_cross import NB, Streams, drive_words

RCK_PS = 666
CLK_PS = 1332
STEP_PS = 10               # rck's drift a period (a fast drift: the case tests the re-centre, not the rate)
WRITE_PS = 999             # the FIFO's write after the word's presenting falling edge (catrak_crossing)
RECENTRE_CYCLES = 8        # a re-centre completes within 8 cycles of the pulse (catrak_crossing)
LIMIT_NS = float(os.environ.get("BENCH_LIMIT_NS", "400000"))
ERR_ALL = 0x1F


class TopRun:
    """One reset of catrak_top with the clocks, the streams and the bus."""

    def __init__(self, dut, phase_ps, n_cycles, seed):
        self.dut, self.phase_ps = dut, phase_ps
        self.s = Streams(n_cycles, seed)
        self.drift, self.target, self.on = 0, 0, True
        self.cycle = 0                 # clk rising edges since rst fell
        self.fall = {}                 # stream cycle -> time of the rck fall that took its half
        self.reads = []                # (cycle, drift, position, age ps, rx_err on the next edge)
        self.track = []                # track_on at every clk edge
        self.first_wrong = None
        self.exp = None
        self.quiet_until = -1
        self.watch = False             # reads are checked in order from when this is set

    async def rck(self):
        await drifting_clock(self, self.dut.rck, RCK_PS, STEP_PS)

    async def drive(self):
        await drive_words(self.dut, self.s, self.fall)

    async def take(self):
        dut, s = self.dut, self.s
        prev = None
        while self.on:
            await RisingEdge(dut.clk)
            t = get_sim_time("ps")
            self.cycle += 1
            self.track.append(val(dut.track_on))
            err = val(dut.rx_err)
            if prev is not None:
                r = self.reads[prev]
                self.reads[prev] = r[:4] + (err,) + r[5:]
            prev = None
            if not val(dut.rx_valid):
                continue
            w, up = val(dut.rx_word), val(dut.rx_up)
            words = [(w >> (16 * b)) & 0xFFFF for b in range(NB)]
            ups = [(up >> (8 * b)) & 0xFF for b in range(NB)]
            pos = s.place(words, ups)
            # the word {half pos + 1, half pos} is presented on the fall that takes half pos + 1
            age = None
            if pos is not None and pos + 1 in self.fall:
                age = t - (self.fall[pos + 1] + WRITE_PS)
            right = None
            if self.watch and self.cycle > self.quiet_until:
                if self.exp is None:
                    self.exp = pos
                right = pos is not None and pos == self.exp
                self.exp = None if self.exp is None else self.exp + 2
                if not right and self.first_wrong is None:
                    self.first_wrong = (self.cycle, self.drift)
            else:
                self.exp = None
            prev = len(self.reads)
            self.reads.append((self.cycle, self.drift, pos, age, None, right))

    # the bus, on clk's falling edges
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk)
        d.bus_en.value, d.bus_we.value = 1, 1
        d.bus_addr.value, d.bus_wdata.value = addr, data
        await FallingEdge(d.clk)
        d.bus_en.value, d.bus_we.value = 0, 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk)
        d.bus_en.value, d.bus_we.value, d.bus_addr.value = 1, 0, addr
        await FallingEdge(d.clk)
        v = val(d.bus_rdata)
        d.bus_en.value = 0
        return v

    async def cycles(self, n):
        for _ in range(n):
            await FallingEdge(self.dut.clk)

    async def start(self):
        dut = self.dut
        for sig in (dut.rx_e, dut.rx_o, dut.rx_u, dut.bus_en, dut.bus_we, dut.bus_addr,
                    dut.bus_wdata, dut.rck, dut.clk):
            sig.value = 0
        dut.rst.value = 1
        self.tasks = [cocotb.start_soon(self.rck())]
        await Timer(self.phase_ps + 1, unit="ps")
        self.tasks.append(cocotb.start_soon(Clock(dut.clk, CLK_PS, unit="ps").start()))
        # rst falls at one time after rck's start whatever the phase (as tb_cross.py)
        await Timer(8137 - self.phase_ps - 1, unit="ps")
        dut.rst.value = 0
        self.tasks.append(cocotb.start_soon(self.drive()))
        self.tasks.append(cocotb.start_soon(self.take()))

    async def stop(self):
        self.on = False
        for t in self.tasks:
            t.cancel()
        await Timer(3000, unit="ps")


@cocotb.test(timeout_time=LIMIT_NS, timeout_unit="ns")
async def recentre_by_register_write(dut):
    """A RECENTRE write through the bus re-centres the crossing's read point: after a loss the
    reads are right and 2 T to 3 T old again, ERR bit 4 stays clear, tracking stays on."""
    problems = []
    for k, phase in enumerate((0, CLK_PS // 2)):
        run = TopRun(dut, phase, 1600, 300 + k)
        await run.start()
        tag = f"phase {phase} ps"
        await run.cycles(4)
        await run.write(CTRL, TRACK_EN)
        n = 0
        while not val(dut.rx_valid):
            await run.cycles(1)
            n += 1
            assert n < 100, f"{tag}: the crossing never set its read point (rx_valid low)"
        c_on = run.cycle
        await run.cycles(20)
        run.watch = True
        await run.cycles(20)
        await run.write(ERR, ERR_ALL)
        e0 = await run.read(ERR)
        before = [r for r in run.reads if r[5] is not None]
        ages0 = sorted({r[3] for r in before if r[3] is not None})
        # forward until a word is lost, then 200 ps past it
        run.target = 3000
        n = 0
        while run.first_wrong is None:
            await run.cycles(1)
            n += 1
            assert n < 400, f"{tag}: no word lost by +{run.drift} ps"
        run.target = run.drift + 200
        while run.drift != run.target:
            await run.cycles(1)
        await run.cycles(10)
        e1 = await run.read(ERR)
        # the user's re-centre, then ERR's crossing bit cleared
        c_rc = run.cycle
        run.quiet_until = c_rc + 1 + RECENTRE_CYCLES
        await run.write(RECENTRE, RECENTRE_GO)
        await run.cycles(RECENTRE_CYCLES)
        await run.write(ERR, ERR_CROSSING)
        await run.cycles(100)
        e2 = await run.read(ERR)
        track = list(run.track)
        after = [r for r in run.reads if r[0] > run.quiet_until]
        await run.stop()
        wrong = [r for r in after if not r[5]]
        flagged = [r for r in after if r[4]]
        ages = [r[3] for r in after if r[3] is not None]
        out = [a for a in ages if not (2 * CLK_PS - 10 < a <= 3 * CLK_PS + 10)]
        dut._log.info("%s: ages before the drift %s ps; first loss at %+d ps (cycle %d), held at "
                      "%+d ps; ERR %#x, %#x before and after the loss, %#x after the re-centre; "
                      "%d reads after it, ages %s..%s ps", tag, ages0, run.first_wrong[1],
                      run.first_wrong[0], run.drift, e0, e1, e2, len(after),
                      min(ages) if ages else None, max(ages) if ages else None)
        if e0 != 0 or not before or not all(r[5] for r in before):
            problems.append(f"{tag}: ERR {e0:#x}, {sum(not r[5] for r in before)} of "
                            f"{len(before)} reads wrong before the drift")
        if not e1 & ERR_CROSSING:
            problems.append(f"{tag}: ERR {e1:#x} after words were lost: bit 4 not set")
        if len(after) < 60:
            problems.append(f"{tag}: {len(after)} reads after the re-centre")
        if wrong:
            problems.append(f"{tag}: {len(wrong)} of {len(after)} reads wrong after the "
                            f"re-centre (first at cycle {wrong[0][0]})")
        if flagged:
            problems.append(f"{tag}: rx_err on {len(flagged)} reads after the re-centre")
        if out or not ages:
            problems.append(f"{tag}: {len(out)} of {len(ages)} reads after the re-centre not "
                            f"2 T..3 T after their write (the presenting fall + {WRITE_PS} ps): "
                            f"{out[:3]} ps")
        if e2 & ERR_CROSSING:
            problems.append(f"{tag}: ERR {e2:#x} 100 cycles after the re-centre: bit 4 set again")
        if any(t != 1 for t in track[c_on + 2:]):
            problems.append(f"{tag}: tracking went off (on from the CTRL write, through the "
                            f"loss and the RECENTRE write)")
    assert not problems, "; ".join(problems[:6])
