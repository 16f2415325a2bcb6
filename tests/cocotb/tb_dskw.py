"""cocotb benches of catrak_logic's per-bit read deskew (train_seq's DESKEW step, dskw_search, the
DSKW registers) as a user of the IP sees it: the bus and the ports only, around a plant whose eyes
are known exactly.

The plant (plant.Plant around WindowEyes below, not model.slice.Slice): bit k decides right at
sampling instant s = (dline - 64) x 1 ps + (dskw_k - 32) x 0.5 ps when lo_k <= s <= hi_k, and
wrong half the time outside (so one checked word outside fails for certain); the samplers' ones
probability at zero input crosses 0.5 between trims 15 and 16; the detector votes + with
probability ndtr((-(s - centre_k) + 2 (cal - 7.5)) / 3 ps) (strobe early: raise the code). So
every code a search should find is known: the reference below runs the logic's rules (the
header of rtl/dskw_search.sv) on the exact pass flags, at the common eye the logic's first scan
found (EYE read while DESKEW runs).

Cases:
  dskw_known_skews      sixteen bits with known eye centres spread over 7 ps: every step passes;
                        each code equals the rules' code at the first scan's Rc and Lc, and is
                        within 1 code of the ideal 32 + 2 (centre_k - T_c) (T_c the instant midway
                        between Rc and Lc); the second scan's eye is at least the first's plus the
                        spread less 2 codes, and DSKW_FAIL reads 0.
  dskw_threshold_up     bit 9's eye reaching exactly 15 ps right of Rc (its cR 62, the last in
                        range): the step passes; then 15.5 ps (cR 63): the step fails with
                        DSKW_FAIL = bit 9 alone, the training ends (no second scan, no cal), and
                        the other fifteen codes are the rules' codes.
  dskw_threshold_down   the same on the low side with bit 4 (cL 2 passes, cL 1 fails).
  dskw_writes_every_state  each of the sixteen DSKW registers written in every state: idle, the
                        cycle after an accepted START, each of the six steps, done: while busy
                        refused (the port keeps its code, ERR reads bit 3), else taken (port and
                        read-back).
  dskw_reset_values     after reset: DSKW[i] 32 and the port 32 in every field, TO_DSKW 1024,
                        DSKW_FAIL 0, STATUS's deskew field 0.
  dskw_timeout          TO_DSKW 100 (its trials take 170 cycles at least): the step ends in its
                        time-out 100 cycles after its entry, nothing after it runs, DSKW reads
                        what the port holds.
  dskw_abort            ABORT while DESKEW runs: done within 4 cycles, the step's result stays 0,
                        ERR reads bit 2, DSKW reads the port's (trial) codes, tracking stays off;
                        a RETRAIN then sets every code to 32 at its entry and passes every step.

Environment: LOGIC_OUT (folder for the cases' figures, one json per case)."""
import json
import os

import cocotb
import logic_env
from cocotb.triggers import FallingEdge
from scipy.special import ndtr

from logic_env import (Env, CTRL, STATUS, EYE, ERR, DLINE, TRIM0, CAL0, DSKW0, DSKW_FAIL,
                       TO_DSKW, START, RETRAIN, ABORT, ERR_ABORTED, ERR_WRITE_BUSY, STEPS,
                       ALL_PASS, step_results)
from plant import unpack

OUT = os.environ.get("LOGIC_OUT", ".")
TIMEOUTS = {"trim": 2048, "scan": 16384, "dskw": 1024, "cal": 1024, "track": 3000, "verify": 4096}
MAX_CYCLES = sum(TIMEOUTS.values()) + TIMEOUTS["scan"] + 64
ERR_ALL = 0x1F
NB = 16
# the bits' eye centres (ps against dline 64 at code 32) and half width
CENTRES = [0.0, 0.5, -0.5, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0, 2.5, -2.5, 3.0, -3.0, 0.5, -0.5, 1.0]
HALF = 15.0


class WindowEyes:
    """A plant with known eyes: bit k passes at instant s iff lo[k] <= s <= hi[k] (module
    docstring); the Slice calls the plant makes, with its signatures."""

    n_bits = NB

    def __init__(self, centres=CENTRES, half=HALF):
        self.lo = [c - half for c in centres]
        self.hi = [c + half for c in centres]
        self.dskw_codes = [32] * NB

    def instant(self, code, dskw):
        return (code - 64) * 1.0 + (dskw - 32) * 0.5

    def passes(self, b, code, dskw):
        s = self.instant(code, dskw)
        return self.lo[b] <= s <= self.hi[b]

    def sampler_p1(self, b, side, trim):
        return float(ndtr((trim - 15.5) / 2.0))

    def data_error_p(self, b, side, code, trim, t_us=0.0, dskw=None):
        return 0.0 if self.passes(b, code, 32 if dskw is None else dskw) else 0.5

    def pd_p_plus(self, b, code, cal, t_us=0.0, shift_ps=0.0, dskw=None):
        s = self.instant(code, 32 if dskw is None else dskw)
        phase = s - 0.5 * (self.lo[b] + self.hi[b])
        return float(ndtr((-phase + 2.0 * (cal - 7.5)) / 3.0))


def rules(eyes, b, rc, lc):
    """The logic's deskew rules (rtl/dskw_search.sv's header) on the exact pass flags of bit b,
    the delay line at rc for the upward search and at lc for the downward one: (code, out of
    range)."""
    r = 60
    for c in range(36, 61, 4):                   # coarse upward: stop at the first fail
        if not eyes.passes(b, rc, c):
            r = c - 4
            break
    for w in (2, 1):
        if eyes.passes(b, rc, r | w):
            r |= w
    f = 0
    for c in range(28, 3, -4):                   # coarse downward: stop at the first fail
        if not eyes.passes(b, lc, c):
            f = c
            break
    for w in (2, 1):
        if not eyes.passes(b, lc, f | w):
            f |= w
    return 16 + ((r - 32) + f + 1) // 2, (r == 63 or f == 0)


def save(name, data):
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, f"{name}.json"), "w") as f:
        json.dump(data, f, indent=1, default=float)


async def env_up(dut, eyes=None):
    eyes = eyes or WindowEyes()
    env = Env(dut, eyes, plant_seed=1)
    await env.start()
    await env.configure(timeouts=TIMEOUTS)
    return env, eyes


async def wait_step(env, name, limit=MAX_CYCLES):
    return await logic_env.wait_step(env, name, limit)


async def wait_done(env, limit=MAX_CYCLES):
    return await logic_env.wait_done(env, limit)


async def first_eye(env):
    """Wait for DESKEW and read the first scan's eye: (Lc, Rc)."""
    await wait_step(env, "dskw")
    e = await env.read(EYE)
    return e & 0x7F, (e >> 8) & 0x7F


async def until_dskw_result(env):
    """Poll STATUS until the deskew step has a result; returns STATUS."""
    for _ in range(MAX_CYCLES):
        st = await env.read(STATUS)
        if step_results(st)["dskw"] != "not run" or not st & 1:
            return st
    raise AssertionError("the deskew step never ended")


def port_codes(dut):
    return unpack(int(dut.dskw_code.value), 6, NB)


@cocotb.test()
async def dskw_known_skews(dut):
    """Sixteen known eye centres (the module docstring): each code is the rules' code and within 1
    of the ideal; every step passes; the second scan's eye is the wider."""
    env, eyes = await env_up(dut)
    await env.write(CTRL, START)
    lc, rc = await first_eye(env)
    await wait_done(env)
    r = await env.results()
    tc = 0.5 * ((lc - 64) + (rc - 64))
    want = [rules(eyes, b, rc, lc)[0] for b in range(NB)]
    ideal = [32 + 2 * (CENTRES[b] - tc) for b in range(NB)]
    len1, len2 = rc - lc + 1, r["eye_len"]
    save("dskw_known_skews", {"results": r, "lc": lc, "rc": rc, "want": want, "ideal": ideal})
    bad = []
    if r["steps"] != ALL_PASS:
        bad.append(f"steps {r['steps']}")
    if r["dskw"] != want:
        bad.append(f"codes {r['dskw']}, the rules give {want}")
    off = [(b, r["dskw"][b], ideal[b]) for b in range(NB) if abs(r["dskw"][b] - ideal[b]) > 1]
    if off:
        bad.append(f"codes more than 1 off the ideal (bit, code, ideal): {off}")
    if r["dskw"] != port_codes(dut):
        bad.append(f"DSKW reads {r['dskw']}, the port {port_codes(dut)}")
    spread = max(CENTRES) - min(CENTRES)
    if len2 < len1 + spread - 2:
        bad.append(f"second eye {len2} codes, first {len1}, spread {spread} ps")
    if r["dskw_fail"] != 0:
        bad.append(f"DSKW_FAIL {r['dskw_fail']:#x}")
    assert not bad, "; ".join(bad)


async def threshold(dut, name, bit, edge, ok_ps, out_ps, want_fail_bit):
    """Two trainings: bit `bit`'s eye edge (`edge` 'hi' or 'lo') at ok_ps then out_ps from the
    common eye's (the first scan's Rc or Lc, from the other bits)."""
    env, eyes = await env_up(dut)
    seen, bad = [], []
    for run, dist in (("in range", ok_ps), ("one code beyond", out_ps)):
        # the common eye comes from the other bits: Rc - 64 = floor(min hi), Lc - 64 = ceil(max lo)
        others = [b for b in range(NB) if b != bit]
        if edge == "hi":
            rc0 = int(min(eyes.hi[b] for b in others) // 1)
            eyes.hi[bit] = rc0 + dist
        else:
            lc0 = -int((-max(eyes.lo[b] for b in others)) // 1)
            eyes.lo[bit] = lc0 - dist
        env.plant._c.clear()                       # the plant's cached probabilities are the old eye's
        await env.write(ERR, ERR_ALL)
        await env.write(CTRL, START)
        lc, rc = await first_eye(env)
        st = await until_dskw_result(env)
        res = step_results(st)["dskw"]
        codes = [await env.read(DSKW0 + b) for b in range(NB)]
        fail = await env.read(DSKW_FAIL)
        ref = [rules(eyes, b, rc, lc) for b in range(NB)]
        want = [c for c, _ in ref]
        want_fail = sum(1 << b for b, (_, o) in enumerate(ref) if o)
        if res == "pass":                          # the rest of this training is not looked at
            await env.write(CTRL, ABORT)
        await wait_done(env, 64 if res == "pass" else 16)
        st_end = await env.read(STATUS)
        seen.append({"run": run, "edge_ps": dist, "lc": lc, "rc": rc, "result": res,
                     "codes": codes, "want": want, "fail": fail, "want_fail": want_fail,
                     "status_end": st_end})
        tag = f"bit {bit} {run} ({edge} edge {dist} ps beyond the common eye's)"
        if run == "in range":
            if res != "pass" or fail != 0:
                bad.append(f"{tag}: step {res}, DSKW_FAIL {fail:#x}")
        else:
            r_end = step_results(st_end)
            if res != "fail" or fail != want_fail_bit:
                bad.append(f"{tag}: step {res}, DSKW_FAIL {fail:#x}, bit {bit} alone expected")
            if r_end["scan"] != "pass" or r_end["cal"] != "not run":
                bad.append(f"{tag}: the training went on after the failed step: {r_end}")
        if codes != want:
            bad.append(f"{tag}: codes {codes}, the rules give {want}")
        if want_fail != (0 if run == "in range" else want_fail_bit):
            bad.append(f"{tag}: the case's own rules flag {want_fail:#x}: the case is not at "
                       f"its threshold")
    save(name, seen)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def dskw_threshold_up(dut):
    """Bit 9's eye 15 ps right of Rc (cR 62: in range), then 15.5 ps (cR 63: out of range)."""
    await threshold(dut, "dskw_threshold_up", 9, "hi", 15.0, 15.5, 1 << 9)


@cocotb.test()
async def dskw_threshold_down(dut):
    """Bit 4's eye 15 ps left of Lc (cL 2: in range), then 15.5 ps (cL 1: out of range)."""
    await threshold(dut, "dskw_threshold_down", 4, "lo", 15.0, 15.5, 1 << 4)


@cocotb.test()
async def dskw_writes_every_state(dut):
    """Each DSKW register written in every state (the module docstring)."""
    env, eyes = await env_up(dut)
    bad, seen = [], []

    async def sixteen(state, busy, with_start=False):
        for i in range(NB):
            if not with_start:
                await env.write(ERR, ERR_ALL)
            v0 = port_codes(dut)[i]
            w = (v0 + 32) % 64
            d = env.dut
            await FallingEdge(d.clk)
            ops = ([(CTRL, START)] if with_start else []) + [(DSKW0 + i, w)]
            for a, v in ops:
                d.bus_en.value = 1
                d.bus_we.value = 1
                d.bus_addr.value = a
                d.bus_wdata.value = v
                await FallingEdge(d.clk)
            d.bus_en.value = 0
            d.bus_we.value = 0
            at = port_codes(dut)[i]
            back = await env.read(DSKW0 + i)
            e = await env.read(ERR)
            seen.append({"state": state, "bit": i, "before": v0, "wrote": w, "port": at,
                         "read": back, "err": e})
            if busy and (at == w or e != ERR_WRITE_BUSY):
                bad.append(f"{state} DSKW[{i}]: port {at} (wrote {w}), ERR {e:#x}")
            if not busy and (at != w or back != w or e != 0):
                bad.append(f"{state} DSKW[{i}]: port {at}, read {back} (wrote {w}), ERR {e:#x}")
            if with_start:
                break                           # one write in the START's next cycle

    await sixteen("idle", False)
    await env.write(ERR, ERR_ALL)
    await sixteen("start_pending", True, with_start=True)
    for step in STEPS:
        await wait_step(env, step)
        if step == "verify":
            await env.run_cycles(60)
        await sixteen(step, True)
    await wait_done(env)
    r = await env.results()
    await sixteen("done", False)
    save("dskw_writes_every_state", {"writes": seen, "results": r})
    assert not bad, "; ".join(bad[:8])
    assert r["steps"] == ALL_PASS, r["steps"]


@cocotb.test()
async def dskw_reset_values(dut):
    """DSKW[i] 32, the port 32 in every field, TO_DSKW 1024, DSKW_FAIL 0, STATUS's deskew
    field 0 after reset; a written TO_DSKW reads back."""
    env, eyes = await env_up(dut)
    codes = [await env.read(DSKW0 + b) for b in range(NB)]
    port = port_codes(dut)
    to = await env.read(TO_DSKW)
    fail = await env.read(DSKW_FAIL)
    st = await env.read(STATUS)
    await env.write(TO_DSKW, 0xABCDE)
    to2 = await env.read(TO_DSKW)
    save("dskw_reset_values", {"codes": codes, "port": port, "to_dskw": to, "fail": fail,
                               "status": st, "to_written": to2})
    assert codes == [32] * NB and port == [32] * NB, f"DSKW {codes}, port {port}"
    assert to == 1024 and fail == 0 and (st >> 18) & 3 == 0, f"TO_DSKW {to}, DSKW_FAIL {fail}, STATUS {st:#x}"
    assert to2 == 0xABCDE, f"TO_DSKW written 0xABCDE reads {to2:#x}"


@cocotb.test()
async def dskw_timeout(dut):
    """TO_DSKW 100: the step ends in its time-out about 100 cycles after its entry."""
    env, eyes = await env_up(dut)
    await env.write(TO_DSKW, 100)
    await env.write(CTRL, START)
    n = 0
    while True:                                   # the entry: every code at 36 (the first trial)
        await env.run_cycles(1)
        n += 1
        if port_codes(dut) == [36] * NB:
            break
        assert n < MAX_CYCLES, "the deskew step never started"
    m = await wait_done(env, 400)
    r = await env.results()
    save("dskw_timeout", dict(r, cycles_after_entry=m))
    want = {k: "not run" for k in STEPS}
    want.update(trim="pass", scan="pass", dskw="timeout")
    assert r["steps"] == want, r["steps"]
    assert 100 - 4 <= m <= 100 + 4, f"finished {m} cycles after the step's entry, time-out 100"
    assert r["dskw"] == port_codes(dut), f"DSKW {r['dskw']}, port {port_codes(dut)}"


@cocotb.test()
async def dskw_abort(dut):
    """ABORT while DESKEW runs, then a RETRAIN (the module docstring)."""
    env, eyes = await env_up(dut)
    await env.write(CTRL, START)
    await wait_step(env, "dskw")
    await env.run_cycles(70)                      # a few trials in
    await env.write(ERR, ERR_ALL)
    before = port_codes(dut)
    await env.write(CTRL, ABORT)
    n = await wait_done(env, 16)
    st = await env.read(STATUS)
    e = await env.read(ERR)
    codes = [await env.read(DSKW0 + b) for b in range(NB)]
    port = port_codes(dut)
    track = int(dut.track_on.value)
    await env.write(CTRL, RETRAIN)
    k, mid = 0, False
    while k < 40:                                 # the entry's codes: 32 in every field
        await env.run_cycles(1)
        k += 1
        if port_codes(dut) == [32] * NB:
            mid = True
            break
    await wait_done(env)
    r = await env.results()
    save("dskw_abort", {"before": before, "cycles": n, "status": st, "err": e, "codes": codes,
                        "port": port, "track_on": track, "retrain_mid_after": k, "retrain": r})
    bad = []
    if n > 4 or step_results(st)["dskw"] != "not run" or e != ERR_ABORTED:
        bad.append(f"abort: done {n} cycles on, STATUS {st:#x}, ERR {e:#x}")
    if codes != port or codes == [32] * NB:
        bad.append(f"abort: DSKW {codes}, port {port} (the trial codes expected in both)")
    if track:
        bad.append("abort: tracking on")
    if not mid:
        bad.append("retrain: the codes were not set to 32 at its entry")
    if r["steps"] != dict(ALL_PASS):
        bad.append(f"retrain: steps {r['steps']}")
    assert not bad, "; ".join(bad)
