"""Shared driver of the catrak_logic benches: clock, reset, the register bus, the plant loop and
the results a training run leaves in the registers. Used by tb_logic.py and catrak/train.py."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from plant import Plant, unpack, CYCLE_US

PERIOD_PS = 1334            # 750 MHz (1333.3 ps, rounded to an even ps for a 50 % clock)

# register addresses (rtl/catrak_regs.sv)
CTRL, STATUS, CYCLES, TRACK_THR, RECENTRE, SETTLE, SCAN_WIN = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06
TO_TRIM, TO_SCAN, TO_CAL, TO_TRACK, DLINE, EYE, TRIM_FAIL, CAL_FAIL, ACC = \
    0x07, 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D, 0x0E, 0x0F
TRIM0, CAL0, ERR, CAL_VOTES, LOCK, VERIFY, TO_VERIFY = 0x10, 0x30, 0x40, 0x41, 0x42, 0x43, 0x44
TO_DSKW, DSKW_FAIL, DSKW0 = 0x45, 0x46, 0x50
# CTRL bits, RECENTRE's bit and ERR bits (rtl/catrak_regs.sv)
START, TRACK_EN, RETRAIN, ABORT = 1, 2, 4, 8
RECENTRE_GO = 1             # RECENTRE (0x04) bit 0: re-centre the word crossing
ERR_START_BUSY, ERR_PINNED, ERR_ABORTED, ERR_WRITE_BUSY, ERR_CROSSING = 1, 2, 4, 8, 16
# the steps in their order, and each one's result field in STATUS (its low bit)
STEPS = ("trim", "scan", "dskw", "cal", "track", "verify")
STEP_BIT = {"trim": 8, "scan": 10, "cal": 12, "track": 14, "verify": 16, "dskw": 18}
ALL_PASS = {k: "pass" for k in STEPS}


def step_results(st):
    """The steps' results from a STATUS word."""
    return {k: RESULT[(st >> STEP_BIT[k]) & 3] for k in STEPS}

RESULT = {0: "not run", 1: "pass", 2: "fail", 3: "timeout"}


async def wait_step(env, name, limit):
    """Poll STATUS until training is busy in step `name` (every step before it passed, its own
    result still 0). Fails after `limit` polls (two cycles each)."""
    i = STEPS.index(name)
    for _ in range(limit):
        st = await env.read(STATUS)
        r = step_results(st)
        if st & 1 and all(r[k] == "pass" for k in STEPS[:i]) and r[name] == "not run":
            return st
        assert not (st & 2 and not st & 1), f"training ended before the {name} step: {r}"
    raise AssertionError(f"the {name} step never ran")


async def wait_done(env, limit):
    """Run cycles until training is done and not busy; returns the cycles. Fails past `limit`."""
    n = 0
    while not (int(env.dut.done.value) and not int(env.dut.busy.value)):
        await env.run_cycles(1)
        n += 1
        assert n <= limit, "training did not finish"
    return n


def load_fit(path):
    with open(path) as f:
        return json.load(f)


class Env:
    def __init__(self, dut, slc, plant_seed=1, latency=2, log_every=0):
        self.dut = dut
        self.s = slc
        self.plant = Plant(slc, seed=plant_seed, latency=latency)
        self.cycle = 0
        self.log = []               # (cycle, dline, busy, zero_in, acc-free view) every log_every
        self.log_every = log_every
        self._task = None

    async def start(self):
        d = self.dut
        cocotb.start_soon(Clock(d.clk, PERIOD_PS, unit="ps").start())
        d.rst.value = 1
        d.bus_en.value = 0
        d.bus_we.value = 0
        d.bus_addr.value = 0
        d.bus_wdata.value = 0
        d.rx_word.value = 0
        d.rx_up.value = 0
        d.rx_valid.value = 0
        d.rx_err.value = 0          # the word crossing's error pulse: none (no crossing here)
        for _ in range(4):
            await RisingEdge(d.clk)
        await FallingEdge(d.clk)
        d.rst.value = 0
        self._task = cocotb.start_soon(self._drive())

    async def _drive(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk)
            trim = unpack(int(d.trim.value), 5, 32)
            cal = unpack(int(d.cal.value), 4, 16)
            dl = int(d.dline.value)
            zin = int(d.zero_in.value)
            dsk = unpack(int(d.dskw_code.value), 6, 16) if hasattr(d, "dskw_code") else None
            t_us = self.cycle * CYCLE_US
            w, up = self.plant.step(trim, dl, cal, zin, t_us, dsk)
            d.rx_word.value = w
            d.rx_up.value = up
            d.rx_valid.value = 1 if self.plant.valid else 0
            if self.log_every and self.cycle % self.log_every == 0:
                self.log.append({"cycle": self.cycle, "t_us": t_us, "dline": dl,
                                 "busy": int(d.busy.value), "zero_in": zin,
                                 "track_on": int(d.track_on.value), "cal": cal, "trim": trim,
                                 "votes": self.plant.votes, "qualified": self.plant.qualified})
            self.cycle += 1

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk)
        d.bus_en.value = 1
        d.bus_we.value = 1
        d.bus_addr.value = addr
        d.bus_wdata.value = data & 0xFFFFFFFF
        await FallingEdge(d.clk)
        d.bus_en.value = 0
        d.bus_we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk)
        d.bus_en.value = 1
        d.bus_we.value = 0
        d.bus_addr.value = addr
        await FallingEdge(d.clk)
        v = d.bus_rdata.value
        d.bus_en.value = 0
        if not v.is_resolvable:
            raise AssertionError(f"bus read of {addr:#x} gave {v}")
        return int(v)

    async def configure(self, thr=None, settle=None, win=None, timeouts=None, cal_votes=None):
        if cal_votes is not None:
            await self.write(CAL_VOTES, cal_votes)
        if thr is not None:
            await self.write(TRACK_THR, thr)
        if settle is not None:
            await self.write(SETTLE, settle)
        if win is not None:
            await self.write(SCAN_WIN, win)
        for k, v in (timeouts or {}).items():
            await self.write({"trim": TO_TRIM, "scan": TO_SCAN, "cal": TO_CAL, "track": TO_TRACK,
                              "verify": TO_VERIFY, "dskw": TO_DSKW}[k], v)

    async def train(self, max_cycles):
        """Start training and wait for done (at most max_cycles). Returns the results dict;
        raises AssertionError if the sequencer does not finish (a hang)."""
        d = self.dut
        c0 = self.cycle
        await self.write(CTRL, 1)
        n = 0
        while True:
            await RisingEdge(d.clk)
            n += 1
            if int(d.done.value) == 1 and int(d.busy.value) == 0:
                break
            if n > max_cycles:
                raise AssertionError(f"training did not finish within {max_cycles} cycles (hang)")
        r = await self.results()
        r["wall_cycles"] = self.cycle - c0
        # the trained deskew codes in force in the model from now on (its references and twins
        # read them where a call names no code; the plant drives the port's codes itself)
        self.s.dskw_codes = list(r["dskw"])
        return r

    async def results(self):
        st = await self.read(STATUS)
        eye = await self.read(EYE)
        r = {"status_word": st, "busy": st & 1, "done": (st >> 1) & 1, "err_any": (st >> 2) & 1,
             "err": await self.read(ERR),
             "steps": step_results(st),
             "cycles": await self.read(CYCLES), "dline": await self.read(DLINE),
             "eye_start": eye & 0x7F, "eye_whole": (eye >> 7) & 1, "eye_end": (eye >> 8) & 0x7F, "centre": (eye >> 16) & 0x7F,
             "eye_len": (eye >> 24) & 0xFF,
             "trim_fail": await self.read(TRIM_FAIL), "cal_fail": await self.read(CAL_FAIL),
             "dskw_fail": await self.read(DSKW_FAIL),
             "cal_votes": await self.read(CAL_VOTES), "thr": await self.read(TRACK_THR)}
        r["trim"] = [await self.read(TRIM0 + s) for s in range(32)]
        r["cal"] = [await self.read(CAL0 + b) for b in range(16)]
        r["dskw"] = [await self.read(DSKW0 + b) for b in range(16)]
        return r

    async def run_cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk)


def ref_trim(slc, b, side):
    """The model's best trim: the code whose zero-input ones probability is nearest 0.5."""
    return min(range(32), key=lambda k: abs(slc.sampler_p1(b, side, k) - 0.5))


def ref_eye(slc, trims, pe_max=1e-3, dskw=None):
    """The model's common eye with the given trims (and deskew codes, None: the Slice's codes in
    force, dskw_codes): the
    longest run of codes where every sampler's error probability is below pe_max, a run cut by
    code 0 or 127 only when no whole run exists; returns (start, end, centre) or None."""
    dskw = [None] * 16 if dskw is None else dskw
    ok = []
    for c in range(128):
        ok.append(all(slc.data_error_p(b, sd, c, trims[2 * b + sd], dskw=dskw[b]) < pe_max
                      for b in range(16) for sd in (0, 1)))
    best, best_key, run = None, None, None
    for c in range(129):
        if c < 128 and ok[c]:
            run = (c, c) if run is None else (run[0], c)
        elif run is not None:
            whole = run[0] > 0 and c < 128
            key = (whole, run[1] - run[0])
            if best is None or key > best_key:
                best, best_key = run, key
            run = None
    if best is None:
        return None
    return best[0], best[1], (best[0] + best[1]) // 2


def ref_cal(slc, b, code, dskw=None):
    """The model's best cal at delay code `code`: of the two codes around a rising crossing of the
    + share (p(k) < 0.5 <= p(k + 1): a higher cal gives more + votes, as rx_pcpd's cal table
    does), the one whose share is nearest 0.5; with no such crossing, 15 when every share is
    below 0.5, 0 when none is, else the share nearest 0.5. (A detector far off its null can wrap:
    at the ss fit of the whole run of 3ffe42a, seed 3, bit 8's share at the centre rises through
    0.5 between cal 4 and 5 and falls back through it at 15, the falling crossing being the one
    nearer 0.5; there the votes rise with the delay code, which the loop cannot lock on.)"""
    p = [slc.pd_p_plus(b, code, k, dskw=dskw) for k in range(16)]
    near = [k for c in range(15) if p[c] < 0.5 <= p[c + 1] for k in (c, c + 1)]
    if near:
        return min(near, key=lambda k: abs(p[k] - 0.5))
    if max(p) < 0.5:
        return 15
    if min(p) >= 0.5:
        return 0
    return min(range(16), key=lambda k: abs(p[k] - 0.5))


def signed(v, bits):
    return v - (1 << bits) if v >> (bits - 1) & 1 else v
