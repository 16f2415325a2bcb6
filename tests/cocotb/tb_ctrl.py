"""cocotb benches of catrak_logic's control as a user of the IP sees it, closed around the model
(model.slice.Slice at the fit in LOGIC_FIT) through the plant in plant.py: the lock check of the
TRACK step, the VERIFY step, retrain and abort, the error flags, the codes' read-back and
override, each code's register as what drives its port while a search runs and after an abort in
it, a delay-line write that meets a tracking step, and the pinned flag. Where a case needs
the detectors to vote one way, it replaces the plant's vote probability (Plant._pp) in that case
only; nothing here reads the logic's insides except, in dline_write_wins, the tracking step
that the write meets (to show that the two did meet).

The register map's control rules (rtl/catrak_regs.sv's header), each case with a cycle limit: a
START refused in each step changes nothing but ERR bit 0; CTRL bit 1 (track_en) while busy and
not, with and without START; an ABORT in the cycle right after a START or retrain; a code write
one and two cycles after a START (refused and flagged: busy as the bus sees it rises with the
pending start); an ABORT in TRACK and in VERIFY with bit 1 low and high; VERIFY judging exactly its
own VERIFY_WORDS words (one wrong word placed on either side of each end of its count); ERR bit 4
(rx_err, the word crossing's error) in every state and its clear; rx_recentre's pulses at a
training's entry and before VERIFY (words garbled through each re-centre) and a RECENTRE write's;
each code register's write in every state.

Environment: LOGIC_FIT, LOGIC_SLICE_SEED, LOGIC_PLANT_SEED, LOGIC_OUT, as tb_logic.py."""
import random

import cocotb
import logic_env
from cocotb.triggers import FallingEdge, RisingEdge

from tb_logic import make_slice, save, PLANT_SEED
from logic_env import (Env, CTRL, STATUS, DLINE, TRACK_THR, ERR, TRIM0, CAL0, VERIFY, START,
                       TRACK_EN, RETRAIN, ABORT, RECENTRE, RECENTRE_GO, ERR_START_BUSY, ERR_PINNED,
                       ERR_ABORTED, ERR_WRITE_BUSY, ERR_CROSSING, DSKW0, STEPS, ALL_PASS as
                       LOGIC_ALL_PASS, step_results)
from plant import unpack

TIMEOUTS = {"trim": 2048, "scan": 16384, "dskw": 1024, "cal": 1024, "track": 3000, "verify": 4096}
MAX_CYCLES = sum(TIMEOUTS.values()) + TIMEOUTS["scan"] + 64   # the scan runs twice
ALL_PASS = dict(LOGIC_ALL_PASS)


async def env_up(dut):
    fit, slc = make_slice()
    env = Env(dut, slc, plant_seed=PLANT_SEED)
    await env.start()
    await env.configure(timeouts=TIMEOUTS)
    return env, slc


async def until_track_on(env, limit):
    n = 0
    while not int(env.dut.track_on.value):
        await env.run_cycles(1)
        n += 1
        assert n < limit, "tracking never came on"


@cocotb.test()
async def track_pinned_is_no_lock(dut):
    """From tracking on, every detector votes + (the plant's + share forced to 1): the delay
    code runs to 127 and stays there, in any band, with its votes all one way. The TRACK step
    must end in its time-out (no lock), VERIFY must not run, and the pinned flag (ERR bit 1)
    must be set. A TRACK step that passed on a count of decisions, or on the band alone, passes
    here."""
    env, slc = await env_up(dut)
    await env.write(CTRL, START)
    await until_track_on(env, MAX_CYCLES)
    env.plant._pp = lambda b, code, cal, t, dk=32: 1.0
    n = 0
    while not int(dut.done.value):
        await env.run_cycles(1)
        n += 1
        assert n <= TIMEOUTS["track"] + TIMEOUTS["verify"] + 16, "no end after tracking came on"
    r = await env.results()
    save("track_pinned_is_no_lock", r)
    assert r["steps"] == dict(ALL_PASS, track="timeout", verify="not run"), r["steps"]
    assert r["dline"] == 127, f"code {r['dline']}: the forced votes should pin it at 127"
    assert r["err"] & ERR_PINNED, f"ERR {r['err']:#x}: the pinned flag is not set"


@cocotb.test()
async def track_band_is_checked(dut):
    """From tracking on, the detectors vote all + for 48 cycles, then all - for 48, and so on:
    over any lock window (8192 decisions, about 128 cycles) the votes nearly balance but the code
    sweeps about 12 codes, beyond the band of 2. The TRACK step must time out. A lock check
    without the band passes here."""
    env, slc = await env_up(dut)
    await env.write(CTRL, START)
    await until_track_on(env, MAX_CYCLES)
    c0 = env.cycle
    env.plant._pp = lambda b, code, cal, t, dk=32: 1.0 if ((env.cycle - c0) // 48) % 2 == 0 else 0.0
    codes = []
    while not int(dut.done.value):
        await env.run_cycles(1)
        codes.append(int(dut.dline.value))
        assert len(codes) <= TIMEOUTS["track"] + TIMEOUTS["verify"] + 16, "no end"
    r = await env.results()
    save("track_band_is_checked", dict(r, codes=codes[::4]))
    span = max(codes[-400:]) - min(codes[-400:])
    assert span >= 6, f"the code swept only {span} codes: the case does not test the band"
    assert r["steps"] == dict(ALL_PASS, track="timeout", verify="not run"), r["steps"]


@cocotb.test()
async def verify_sees_errors(dut):
    """Once tracking is on, every sampler decides wrong with probability 1e-3 (the plant's error
    probability forced): TRACK still locks, and VERIFY (512 words of each of the sixteen bits)
    must fail. train_normal in tb_logic.py shows it passing on clean data."""
    env, slc = await env_up(dut)
    await env.write(CTRL, START)
    await until_track_on(env, MAX_CYCLES)
    env.plant._pe = lambda b, side, code, trim, t, dk=32: 1e-3
    n = 0
    while not int(dut.done.value):
        await env.run_cycles(1)
        n += 1
        assert n <= TIMEOUTS["track"] + TIMEOUTS["verify"] + 16, "no end"
    r = await env.results()
    save("verify_sees_errors", r)
    assert r["steps"] == dict(ALL_PASS, verify="fail"), r["steps"]


@cocotb.test()
async def retrain_keeps_trims(dut):
    """A whole training, then the detector of bit 3 moved by 6 ps and a retrain (CTRL bit 2):
    the trim step does not run again (zero_in stays low, the trims and the trim result stay),
    the other steps pass again, bit 3's cal moves, and the retrain takes fewer cycles than the
    training."""
    env, slc = await env_up(dut)
    r1 = await env.train(MAX_CYCLES)
    assert r1["steps"] == ALL_PASS, r1["steps"]
    slc.pd_off_ps[3] += 6.0
    env.plant._c.clear()
    await env.write(CTRL, RETRAIN)
    zin, n = 0, 0
    await env.run_cycles(2)                       # the pulse reaches the sequencer
    assert int(dut.busy.value) == 1, "retrain did not start"
    while True:
        await RisingEdge(dut.clk)
        zin |= int(dut.zero_in.value)
        n += 1
        if int(dut.done.value) == 1 and int(dut.busy.value) == 0:
            break
        assert n <= MAX_CYCLES, "retrain did not finish"
    r2 = await env.results()
    save("retrain_keeps_trims", {"first": r1, "retrain": r2})
    assert zin == 0, "zero_in went high: the trim step ran again"
    assert r2["trim"] == r1["trim"], "trims changed"
    assert r2["steps"] == ALL_PASS, r2["steps"]
    assert r2["cal"][3] != r1["cal"][3], f"bit 3's cal stayed at {r1['cal'][3]} after a 6 ps move"
    assert r2["cycles"] < r1["cycles"], f"retrain {r2['cycles']} cycles, training {r1['cycles']}"


@cocotb.test()
async def control_errors(dut):
    """During the trim step a second start and a trim register write: both are ignored and
    flagged (ERR bits 0 and 3, STATUS bit 2), the register keeps its code; then an abort in the
    scan: the sequencer finishes within 4 cycles, the scan result stays 'not run', ERR bit 2 is
    set. Writing 1 to bit 0 alone clears bit 0 alone; writing 0xF clears the rest."""
    env, slc = await env_up(dut)
    await env.write(CTRL, START)
    await env.run_cycles(4)
    assert int(dut.busy.value) == 1 and int(dut.zero_in.value) == 1
    t5 = await env.read(TRIM0 + 5)
    await env.write(CTRL, START)
    await env.write(TRIM0 + 5, (t5 + 7) % 32)
    e1 = await env.read(ERR)
    st1 = await env.read(STATUS)
    t5b = await env.read(TRIM0 + 5)
    n = 0
    while int(dut.zero_in.value) or n < 4:
        await env.run_cycles(1)
        n += 1
        assert n < TIMEOUTS["trim"] + 10, "trim step never ended"
    await env.run_cycles(200)                      # in the scan
    assert int(dut.busy.value) == 1
    await env.write(CTRL, ABORT)
    m = 0
    while not int(dut.done.value):
        await env.run_cycles(1)
        m += 1
        assert m < 50, "abort did not end the training"
    r = await env.results()
    await env.write(ERR, ERR_START_BUSY)
    e2 = await env.read(ERR)
    await env.write(ERR, 0xF)
    e3 = await env.read(ERR)
    st3 = await env.read(STATUS)
    save("control_errors", {"err_after_writes": e1, "status": st1, "results": r, "err_cleared_0": e2,
                            "err_cleared": e3, "abort_cycles": m})
    assert e1 == ERR_START_BUSY | ERR_WRITE_BUSY, f"ERR {e1:#x} after a start and a write while busy"
    assert st1 & 4, "STATUS bit 2 (an error is set) is low"
    assert t5b == t5, f"trim 5 changed from {t5} to {t5b} by a write while busy"
    assert m <= 4, f"abort took {m} cycles"
    assert r["steps"] == {"trim": "pass", "scan": "not run", "dskw": "not run", "cal": "not run", "track": "not run",
                          "verify": "not run"}, r["steps"]
    assert r["err"] == ERR_START_BUSY | ERR_WRITE_BUSY | ERR_ABORTED, f"ERR {r['err']:#x}"
    assert e2 == ERR_WRITE_BUSY | ERR_ABORTED, f"ERR {e2:#x} after writing 1 to bit 0"
    assert e3 == 0 and not st3 & 4, f"ERR {e3:#x}, STATUS {st3:#x} after writing 0xF"


@cocotb.test()
async def codes_read_back_and_override(dut):
    """After a training, every trained code reads back equal to what drives the front end
    (trim[s], cal[i], dline ports); then with tracking off each is overwritten with a new value,
    reads back as written and drives the port."""
    env, slc = await env_up(dut)
    r = await env.train(MAX_CYCLES)
    assert r["steps"] == ALL_PASS, r["steps"]
    await env.write(CTRL, 0)                      # tracking off: the delay code holds
    await env.run_cycles(2)
    bad = []
    tr = unpack(int(dut.trim.value), 5, 32)
    ca = unpack(int(dut.cal.value), 4, 16)
    for s in range(32):
        if await env.read(TRIM0 + s) != tr[s]:
            bad.append(f"trim {s} reads other than its port")
    for b in range(16):
        if await env.read(CAL0 + b) != ca[b]:
            bad.append(f"cal {b} reads other than its port")
    if await env.read(DLINE) != int(dut.dline.value):
        bad.append("dline reads other than its port")
    new_t = [(tr[s] + 3 + s) % 32 for s in range(32)]
    new_c = [(ca[b] + 5 + b) % 16 for b in range(16)]
    new_d = (int(dut.dline.value) + 37) % 128
    for s in range(32):
        await env.write(TRIM0 + s, new_t[s])
    for b in range(16):
        await env.write(CAL0 + b, new_c[b])
    await env.write(DLINE, new_d)
    await env.run_cycles(2)
    if [await env.read(TRIM0 + s) for s in range(32)] != new_t or unpack(int(dut.trim.value), 5, 32) != new_t:
        bad.append("trim override")
    if [await env.read(CAL0 + b) for b in range(16)] != new_c or unpack(int(dut.cal.value), 4, 16) != new_c:
        bad.append("cal override")
    if await env.read(DLINE) != new_d or int(dut.dline.value) != new_d:
        bad.append("dline override")
    if await env.read(ERR):
        bad.append("an error flagged by writes while not busy")
    assert not bad, "; ".join(bad)


@cocotb.test()
async def dline_write_wins(dut):
    """Tracking on (CTRL bit 1) with THR 1 and every vote + (the plant's + share forced to 1):
    the delay code steps up every cycle. A DLINE write then meets a step in the same cycle; the
    code must be the written one right after it (the step is dropped), and tracking goes on from
    there. Then the code runs to 127: the pinned flag (ERR bit 1) must be clear before and set
    after."""
    env, slc = await env_up(dut)
    env.plant._pp = lambda b, code, cal, t, dk=32: 1.0
    await env.write(DLINE, 10)
    await env.write(TRACK_THR, 1)
    await env.write(CTRL, TRACK_EN)
    await env.run_cycles(40)
    met, got, after = [], [], []
    for target in (20, 33, 47):
        await FallingEdge(dut.clk)
        dut.bus_en.value = 1
        dut.bus_we.value = 1
        dut.bus_addr.value = DLINE
        dut.bus_wdata.value = target
        met.append(int(dut.u_track.step_up.value))        # the step the write's edge takes
        await FallingEdge(dut.clk)
        dut.bus_en.value = 0
        dut.bus_we.value = 0
        got.append(int(dut.dline.value))
        await env.run_cycles(3)
        after.append(int(dut.dline.value))
    e0 = await env.read(ERR)
    n = 0
    while int(dut.dline.value) < 127:
        await env.run_cycles(1)
        n += 1
        assert n < 400, "the code did not reach 127"
    await env.run_cycles(20)
    e1 = await env.read(ERR)
    save("dline_write_wins", {"met": met, "got": got, "after": after, "err_before": e0, "err_after": e1})
    assert all(met), f"the writes met no step ({met}): the case does not test the collision"
    assert got == [20, 33, 47], f"codes right after the writes {got}, written 20, 33, 47"
    assert all(a > g for a, g in zip(after, got)), f"tracking did not go on after the writes: {after}"
    assert not e0 & ERR_PINNED, f"pinned flag set before the code reached an end (ERR {e0:#x})"
    assert e1 & ERR_PINNED, f"pinned flag not set at code 127 (ERR {e1:#x})"


@cocotb.test()
async def verify_timeout(dut):
    """Words stop arriving (rx_valid low) once the TRACK step has passed: VERIFY ends in its
    time-out (result 3, its count set to 1500) that count of cycles after it began, and the
    sequencer finishes."""
    env, slc = await env_up(dut)
    await env.configure(timeouts={"verify": 1500})
    await env.write(CTRL, START)
    await until_track_on(env, MAX_CYCLES)
    n = 0
    while (await env.read(STATUS) >> 14) & 3 != 1:          # TRACK's result: pass
        n += 1
        assert n < TIMEOUTS["track"], "TRACK did not pass"
    env.plant.valid = False
    m = 0
    while not int(dut.done.value):
        await env.run_cycles(1)
        m += 1
        assert m <= 1500 + 16, "VERIFY did not time out (hang)"
    r = await env.results()
    save("verify_timeout", dict(r, cycles_after_track=m))
    assert r["steps"] == dict(ALL_PASS, verify="timeout"), r["steps"]
    assert 1500 - 16 <= m <= 1500 + 2, f"finished {m} cycles after TRACK passed, time-out 1500"


async def read_with_port(env, addr, port, width, index):
    """A bus read of addr and the port's field `index` (of `width` bits) as it was in the cycle the
    read was addressed, which is the register value the read returns: (read, port)."""
    d = env.dut
    await FallingEdge(d.clk)
    d.bus_en.value = 1
    d.bus_we.value = 0
    d.bus_addr.value = addr
    at = (int(port.value) >> (width * index)) & ((1 << width) - 1)
    await FallingEdge(d.clk)
    v = int(d.bus_rdata.value)
    d.bus_en.value = 0
    return v, at


@cocotb.test()
async def codes_are_the_registers(dut):
    """One store a code: while the trim step runs, TRIM[s] reads what drives the sampler (the
    search's trial codes, which change as it steps), and an abort in the trim step leaves those
    trial codes in the registers and at the ports; then in a second training, while the cal step
    runs, CAL[i] reads what drives the detector (the calibration's trial codes), and an abort
    there leaves them too. A register with a second store behind the port (the codes before a
    search, or its result only) reads other than the port here."""
    env, slc = await env_up(dut)
    await env.write(CTRL, START)
    await env.run_cycles(3)
    bad, seen = [], {}
    for i in range(40):                           # about 80 cycles: several trials
        s = (5 * i) % 32
        v, at = await read_with_port(env, TRIM0 + s, dut.trim, 5, s)
        seen.setdefault(s, set()).add(at)
        if v != at:
            bad.append(f"trim {s} read {v}, port {at}")
    assert int(dut.zero_in.value) == 1, "the trim step ended before the abort"
    await env.write(CTRL, ABORT)
    await env.run_cycles(4)
    st = await env.read(STATUS)
    tr = unpack(int(dut.trim.value), 5, 32)
    back = [await env.read(TRIM0 + s) for s in range(32)]
    if back != tr:
        bad.append(f"after the abort in the trim step TRIM reads {back}, ports {tr}")
    moved = sum(1 for v in seen.values() if len(v) > 1)
    # a second training, aborted in the cal step (the deskew and the scan after it passed, cal
    # not yet ended)
    await env.write(ERR, 0xF)
    await env.write(CTRL, START)
    n = 0
    while True:
        st2 = await env.read(STATUS)
        r2 = step_results(st2)
        if r2["scan"] == "pass" and r2["dskw"] == "pass" and int(dut.busy.value):
            break
        n += 1
        assert n < MAX_CYCLES, "the scan did not pass"
    cseen = {}
    for i in range(80):                           # about 160 cycles: two or three trials
        b = (3 * i) % 16
        v, at = await read_with_port(env, CAL0 + b, dut.cal, 4, b)
        cseen.setdefault(b, set()).add(at)
        if v != at:
            bad.append(f"cal {b} read {v}, port {at}")
    st3 = await env.read(STATUS)
    assert (st3 >> 12) & 3 == 0 and int(dut.busy.value), "the cal step ended before the abort"
    await env.write(CTRL, ABORT)
    await env.run_cycles(4)
    ca = unpack(int(dut.cal.value), 4, 16)
    cback = [await env.read(CAL0 + b) for b in range(16)]
    if cback != ca:
        bad.append(f"after the abort in the cal step CAL reads {cback}, ports {ca}")
    cmoved = sum(1 for v in cseen.values() if len(v) > 1)
    save("codes_are_the_registers", {"trim_seen": {k: sorted(v) for k, v in seen.items()},
                                     "cal_seen": {k: sorted(v) for k, v in cseen.items()},
                                     "status_after_trim_abort": st, "trim": tr, "cal": ca})
    assert moved >= 4, f"only {moved} samplers' codes changed while read: the case did not see the search"
    assert cmoved >= 2, f"only {cmoved} detectors' codes changed while read: the case did not see the search"
    assert (st >> 8) & 3 == 0 and not st & 1, f"STATUS {st:#x} after the abort in the trim step"
    assert not bad, "; ".join(bad[:6])


# ---------------- the control rules of the register map (rtl/catrak_regs.sv) ----------------
# bus_cycles drives the bus cycle by cycle where a case needs writes on consecutive edges (env.write
# leaves an idle cycle after each access).

SETTLE_RESET = 10           # SETTLE's reset value (rtl/catrak_regs.sv); no case here changes it
RC_WAIT = 16                # train_seq's re-centre wait before VERIFY's settle (its header)
ERR_ALL = 0x1F


async def bus_cycles(env, ops):
    """Drive one bus access a cycle from the next falling edge: each op is (addr, data) for a
    write, or None for an idle cycle. Returns just after the falling edge that follows the last
    op's rising edge (the last write has been taken)."""
    d = env.dut
    await FallingEdge(d.clk)
    for op in ops:
        if op is None:
            d.bus_en.value = 0
            d.bus_we.value = 0
        else:
            d.bus_en.value = 1
            d.bus_we.value = 1
            d.bus_addr.value = op[0]
            d.bus_wdata.value = op[1] & 0xFFFFFFFF
        await FallingEdge(d.clk)
    d.bus_en.value = 0
    d.bus_we.value = 0


STEP_NAMES = STEPS          # in the training's order (logic_env: trim, scan, dskw, cal, ...)


async def wait_step(env, name, limit=MAX_CYCLES):
    return await logic_env.wait_step(env, name, limit)


async def wait_done(env, limit=MAX_CYCLES):
    return await logic_env.wait_done(env, limit)


def hook_words(env, fn):
    """From now on every word the plant gives passes through fn(cycle, word, up) -> (word, up);
    cycle is the env's count of the falling edge at which the word is driven."""
    orig = env.plant.step

    def step(*a, **k):
        w, up = orig(*a, **k)
        return fn(env.cycle, w, up)
    env.plant.step = step


@cocotb.test()
async def refused_start_each_step(dut):
    """A START written while busy, in each of the five steps, with CTRL bit 1 the opposite of
    the tracking state: the start is refused and changes nothing but ERR bit 0. Over the next
    40 cycles track_on stays as it was and (in the trim and cal steps, where nothing else moves
    it) DLINE keeps its code; ERR reads exactly bit 0; the training then passes every step. A
    refused START that sets track_en from bit 1 turns tracking on in the trim step."""
    env, slc = await env_up(dut)
    await env.write(CTRL, START)
    bad, seen = [], {}
    for step in STEP_NAMES:
        await wait_step(env, step)
        if step == "verify":
            await env.run_cycles(60)              # past the re-centre wait: words are counted
        await env.write(ERR, ERR_ALL)
        t0, d0 = int(dut.track_on.value), int(dut.dline.value)
        await env.write(CTRL, START | (0 if t0 else TRACK_EN))
        tr, dl = [], []
        for _ in range(40):
            await env.run_cycles(1)
            tr.append(int(dut.track_on.value))
            dl.append(int(dut.dline.value))
        e = await env.read(ERR)
        seen[step] = {"track_on": t0, "dline": d0, "err": e, "dline_after": sorted(set(dl))}
        if any(t != t0 for t in tr):
            bad.append(f"{step}: track_on went from {t0} to {1 - t0}")
        if step in ("trim", "cal") and any(v != d0 for v in dl):
            bad.append(f"{step}: DLINE moved from {d0} to {sorted(set(dl))}")
        if e != ERR_START_BUSY:
            bad.append(f"{step}: ERR {e:#x}, expected {ERR_START_BUSY:#x}")
        if bad:                                   # stop at the first step that shows it
            save("refused_start_each_step", {"steps": seen})
            raise AssertionError("; ".join(bad))
    await wait_done(env)
    r = await env.results()
    save("refused_start_each_step", {"steps": seen, "results": r})
    assert seen["track"]["track_on"] == 1 and seen["trim"]["track_on"] == 0, seen
    assert not bad, "; ".join(bad)
    assert r["steps"] == ALL_PASS, r["steps"]


@cocotb.test()
async def track_en_rules(dut):
    """CTRL bit 1 as the map says. Not busy: CTRL = TRACK_EN turns tracking on, CTRL = 0 off;
    START | TRACK_EN (accepted) and START alone with tracking on both leave tracking off from the
    write on (not one cycle on). Busy: CTRL = TRACK_EN in the scan and CTRL = 0 in TRACK change
    nothing (tracking stays off, then on) and flag nothing. After training (done, not busy) both
    act again."""
    env, slc = await env_up(dut)
    got = {}

    async def track_after(data, n=8):
        await bus_cycles(env, [(CTRL, data)])
        v = [int(dut.track_on.value)]
        for _ in range(n - 1):
            await env.run_cycles(1)
            v.append(int(dut.track_on.value))
        return v

    got["idle_on"] = await track_after(TRACK_EN)
    got["idle_off"] = await track_after(0)
    got["start_with_track_en"] = await track_after(START | TRACK_EN)
    busy1 = int(dut.busy.value)
    await env.write(CTRL, ABORT)
    await wait_done(env, 16)
    await env.write(CTRL, TRACK_EN)
    got["start_tracking_on"] = await track_after(START)
    await wait_step(env, "scan")
    await env.write(ERR, ERR_ALL)
    got["scan_track_en"] = await track_after(TRACK_EN, 40)
    e_scan = await env.read(ERR)
    await wait_step(env, "track")
    got["track_zero"] = await track_after(0, 40)
    e_track = await env.read(ERR)
    await wait_done(env)
    r = await env.results()
    got["done_off"] = await track_after(0)
    got["done_on"] = await track_after(TRACK_EN)
    save("track_en_rules", dict(got, err_scan=e_scan, err_track=e_track, results=r))
    assert got["idle_on"] == [1] * 8 and got["idle_off"] == [0] * 8, got
    assert busy1, "START | TRACK_EN did not start training"
    assert got["start_with_track_en"] == [0] * 8, f"START | TRACK_EN: track_on {got['start_with_track_en']}"
    assert got["start_tracking_on"] == [0] * 8, f"START with tracking on: track_on {got['start_tracking_on']}"
    assert got["scan_track_en"] == [0] * 40, "CTRL = TRACK_EN in the scan turned tracking on"
    assert got["track_zero"] == [1] * 40, "CTRL = 0 in TRACK turned tracking off"
    assert e_scan == 0 and e_track == 0, f"ERR {e_scan:#x}, {e_track:#x}: bit 1 while busy is not flagged"
    assert r["steps"] == ALL_PASS, r["steps"]
    assert got["done_off"] == [0] * 8 and got["done_on"] == [1] * 8, got


@cocotb.test()
async def abort_right_after_start(dut):
    """An ABORT written in the cycle right after an accepted START (and one cycle later), and
    after a retrain: each is honoured: training ends within 4 cycles of the abort write, no
    step has a result, ERR reads exactly bit 2 (aborted). An abort lost in the cycle between the
    START and the sequencer's busy lets the training run on."""
    env, slc = await env_up(dut)
    bad, seen = [], []
    for first, gap in ((START, 0), (START, 1), (RETRAIN, 0), (RETRAIN, 1)):
        await env.write(ERR, ERR_ALL)
        await bus_cycles(env, [(CTRL, first)] + [None] * gap + [(CTRL, ABORT)])
        n = 0
        while not (int(dut.done.value) and not int(dut.busy.value)):
            await env.run_cycles(1)
            n += 1
            if n > 40:
                break
        st = await env.read(STATUS)
        e = await env.read(ERR)
        seen.append({"first": first, "gap": gap, "cycles": n, "status": st, "err": e})
        tag = f"{'START' if first == START else 'RETRAIN'} then ABORT {gap + 1} cycle(s) later"
        if n > 4:
            bad.append(f"{tag}: not done {n} cycles after the abort")
            await env.write(CTRL, ABORT)
            await wait_done(env, 16)
            continue
        if (st >> 8) & 0xFFF:
            bad.append(f"{tag}: STATUS {st:#x} has a step result")
        if e != ERR_ABORTED:
            bad.append(f"{tag}: ERR {e:#x}, expected {ERR_ABORTED:#x}")
    save("abort_right_after_start", seen)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def writes_between_start_and_busy(dut):
    """A TRIM[5], CAL[3] or DLINE write one and two cycles after an accepted START: busy as the
    bus sees it is already up, so each is refused and flagged (ERR bit 3), never taken and then
    overwritten unseen. Each run is aborted a few cycles on; CAL and DLINE (which the trim step
    does not touch) keep their codes, TRIM[5] is not the written code, ERR reads bits 3 and 2
    (aborted) exactly. Writes the same registers while not busy first, taken."""
    env, slc = await env_up(dut)
    bad, seen = [], []
    # known codes while not busy
    await env.write(TRIM0 + 5, 16)
    await env.write(CAL0 + 3, 6)
    await env.write(DLINE, 40)
    base = {TRIM0 + 5: await env.read(TRIM0 + 5), CAL0 + 3: await env.read(CAL0 + 3),
            DLINE: await env.read(DLINE)}
    if base != {TRIM0 + 5: 16, CAL0 + 3: 6, DLINE: 40}:
        bad.append(f"writes while not busy not taken: {base}")
    new = {TRIM0 + 5: 3, CAL0 + 3: 13, DLINE: 100}
    names = {TRIM0 + 5: "TRIM[5]", CAL0 + 3: "CAL[3]", DLINE: "DLINE"}
    for addr in (TRIM0 + 5, CAL0 + 3, DLINE):
        for gap in (0, 1):
            await env.write(ERR, ERR_ALL)
            await bus_cycles(env, [(CTRL, START)] + [None] * gap + [(addr, new[addr])])
            await env.run_cycles(3)
            await env.write(CTRL, ABORT)
            await wait_done(env, 16)
            v = await env.read(addr)
            e = await env.read(ERR)
            tag = f"{names[addr]} {gap + 1} cycle(s) after START"
            seen.append({"reg": names[addr], "gap": gap, "read": v, "err": e})
            if e != ERR_WRITE_BUSY | ERR_ABORTED:
                bad.append(f"{tag}: ERR {e:#x}, expected {ERR_WRITE_BUSY | ERR_ABORTED:#x}")
            if v == new[addr]:
                bad.append(f"{tag}: the write was taken")
            if addr != TRIM0 + 5 and v != base[addr]:
                bad.append(f"{tag}: code {v}, kept {base[addr]} expected")
            # the trim step's search moved TRIM[5]: put the known code back for the next run
            await env.write(addr, base[addr])
    save("writes_between_start_and_busy", seen)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def abort_in_track_and_verify(dut):
    """ABORT written during TRACK and during VERIFY, each with CTRL bit 1 low and high (a START,
    then three retrains): training ends within 4 cycles, the running step's result stays 0, ERR
    reads exactly bit 2, and tracking stays as the training had it (on) whatever bit 1 says:
    an abort's bit 1 is not used while busy."""
    env, slc = await env_up(dut)
    bad, seen = [], []
    first = True
    for step in ("track", "verify"):
        for b1 in (0, TRACK_EN):
            await env.write(ERR, ERR_ALL)
            await env.write(CTRL, START if first else RETRAIN)
            first = False
            await wait_step(env, step)
            if step == "verify":
                await env.run_cycles(60)
            t0 = int(dut.track_on.value)
            await bus_cycles(env, [(CTRL, ABORT | b1)])
            n = await wait_done(env, 40)
            tr = []
            for _ in range(20):
                await env.run_cycles(1)
                tr.append(int(dut.track_on.value))
            st = await env.read(STATUS)
            e = await env.read(ERR)
            r = step_results(st)
            tag = f"abort in {step} with bit 1 {'high' if b1 else 'low'}"
            seen.append({"step": step, "bit1": bool(b1), "cycles": n, "track_before": t0,
                         "track_after": tr, "steps": r, "err": e})
            if t0 != 1:
                bad.append(f"{tag}: tracking was off before the abort")
            if n > 4:
                bad.append(f"{tag}: done {n} cycles after the abort")
            if r[step] != "not run":
                bad.append(f"{tag}: its result {r[step]}")
            if e != ERR_ABORTED:
                bad.append(f"{tag}: ERR {e:#x}")
            if tr != [1] * 20:
                bad.append(f"{tag}: tracking after the abort {tr}")
    save("abort_in_track_and_verify", seen)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def verify_counts_own_words(dut):
    """VERIFY judges exactly VERIFY_WORDS (here 32) words of its own. One wrong bit (bit 0 of DQ
    bit 0's word, which fails that word's check alone) is put into one word of four trainings
    (a START, then three retrains): the last word before VERIFY's count (VERIFY passes), its
    first (fails), its last (fails), the first after it (passes). The words are placed from the
    rx_recentre pulse with tracking on (VERIFY's): train_seq counts from the edge RC_WAIT + SETTLE + 2 after the pulse's
    rising edge and a word on rx_word is judged 3 edges after it is driven (catrak_logic), so
    the word driven with the pulse high is number 0 and VERIFY's own are 14 + SETTLE ...
    13 + SETTLE + VERIFY_WORDS."""
    env, slc = await env_up(dut)
    V = 32
    await env.write(VERIFY, V)
    first_own = RC_WAIT - 2 + SETTLE_RESET
    cases = {"last_before": (first_own - 1, "pass"), "first_own": (first_own, "fail"),
             "last_own": (first_own + V - 1, "fail"), "first_after": (first_own + V, "pass")}
    mark = {"c0": None, "off": None, "hit": None}

    def inject(c, w, up):
        # (VERIFY's pulse, the one with tracking on; the training's entry gives one with it off)
        if mark["c0"] is None and int(dut.rx_recentre.value) and int(dut.track_on.value):
            mark["c0"] = c
        if mark["c0"] is not None and c - mark["c0"] == mark["off"]:
            mark["hit"] = c
            w ^= 1
        return w, up
    hook_words(env, inject)
    got, first = {}, True
    for name, (off, want) in cases.items():
        mark.update(c0=None, off=off, hit=None)
        await env.write(CTRL, START if first else RETRAIN)
        first = False
        await env.run_cycles(4)
        await wait_done(env)
        r = await env.results()
        got[name] = {"offset": off, "want": want, "steps": r["steps"], "pulse_cycle": mark["c0"],
                     "hit": mark["hit"]}
    save("verify_counts_own_words", got)
    for name, g in got.items():
        assert g["hit"] is not None, f"{name}: no word was marked (no rx_recentre pulse?)"
    bad = [f"{n}: verify {g['steps']['verify']}, expected {g['want']}" for n, g in got.items()
           if g["steps"] != dict(ALL_PASS, verify=g["want"])]
    assert not bad, "; ".join(bad) + f" ({got})"


@cocotb.test()
async def crossing_error_sticky(dut):
    """ERR bit 4 (the word crossing's error, rx_err): a one-cycle rx_err pulse in every state
    (idle, each of the five steps, done) sets it and STATUS bit 2; writing 1 to bit 4 clears it;
    an rx_err pulse in the cycle of that clearing write sets it again. No other ERR bit moves,
    and the training passes every step."""
    env, slc = await env_up(dut)
    bad, seen = [], {}

    async def pulse(with_clear=False):
        await FallingEdge(dut.clk)
        dut.rx_err.value = 1
        if with_clear:
            dut.bus_en.value = 1
            dut.bus_we.value = 1
            dut.bus_addr.value = ERR
            dut.bus_wdata.value = ERR_CROSSING
        await FallingEdge(dut.clk)
        dut.rx_err.value = 0
        dut.bus_en.value = 0
        dut.bus_we.value = 0

    async def one(state):
        await env.write(ERR, ERR_ALL)
        e0 = await env.read(ERR)
        await pulse()
        e1 = await env.read(ERR)
        s1 = await env.read(STATUS)
        await env.write(ERR, ERR_CROSSING)
        e2 = await env.read(ERR)
        await pulse(with_clear=True)
        e3 = await env.read(ERR)
        await env.write(ERR, ERR_CROSSING)
        e4 = await env.read(ERR)
        seen[state] = [e0, e1, s1, e2, e3, e4]
        if [e0, e1, e2, e3, e4] != [0, ERR_CROSSING, 0, ERR_CROSSING, 0] or not s1 & 4:
            bad.append(f"{state}: ERR {[hex(x) for x in (e0, e1, e2, e3, e4)]}, STATUS {s1:#x}")

    await one("idle")
    await env.write(CTRL, START)
    for step in STEP_NAMES:
        await wait_step(env, step)
        if step == "verify":
            await env.run_cycles(60)
        await one(step)
    await wait_done(env)
    r = await env.results()
    await one("done")
    save("crossing_error_sticky", {"err": seen, "results": r})
    assert not bad, "; ".join(bad)
    assert r["steps"] == ALL_PASS, r["steps"]


@cocotb.test()
async def recentre_once_before_verify(dut):
    """rx_recentre: 0 from reset; in a training (a START, then a RETRAIN) it pulses twice, one
    cycle each: once at the entry (busy, tracking off, within 4 cycles of the CTRL write; the
    trim search or the scan then counts words from a read point just set) and once after
    tracking came on and before VERIFY's result. The words of the 8 cycles after each pulse (the
    crossing's re-centre), and after VERIFY's the SETTLE cycles after those too, are garbage,
    rx_valid low in every other one: each step still passes (none counts them). A RECENTRE write
    (bit 0) while not busy gives one one-cycle pulse; while busy none, and ERR bit 0."""
    env, slc = await env_up(dut)
    hist = []
    mark = {"c0": None, "n": 0}
    rng = random.Random(7)

    def garble(c, w, up):
        p = int(dut.rx_recentre.value)
        hist.append((c, p, int(dut.track_on.value), int(dut.busy.value)))
        if p and mark["c0"] is not None and mark["c0"] > -10 ** 5:
            mark["c0"], mark["n"] = c, 8 + (SETTLE_RESET if int(dut.track_on.value) else 0)
        if mark["c0"] is not None and 0 <= c - mark["c0"] < mark["n"]:
            env.plant.valid = (c - mark["c0"]) % 2 == 0
            w = rng.getrandbits(256)
        else:
            env.plant.valid = True
        return w, up
    hook_words(env, garble)
    await env.run_cycles(4)
    r0 = int(dut.rx_recentre.value)
    mark["c0"] = -1
    runs, bad = {}, []
    for name, cmd in (("start", START), ("retrain", RETRAIN)):
        n0 = len(hist)
        c_wr = env.cycle
        await env.write(CTRL, cmd)
        await env.run_cycles(4)
        await wait_done(env)
        r = await env.results()
        pulses = [h for h in hist[n0:] if h[1]]
        runs[name] = {"results": r, "pulses": pulses, "write_cycle": c_wr}
        if r["steps"] != ALL_PASS:
            bad.append(f"{name}: {r['steps']}: a step counted a word of a re-centre")
        if len(pulses) != 2:
            bad.append(f"{name}: {len(pulses)} cycles of rx_recentre in the training: {pulses[:5]}")
            continue
        (c1, _, t1, b1), (c2, _, t2, b2) = pulses
        if not (b1 == 1 and t1 == 0 and c1 - c_wr <= 4):
            bad.append(f"{name}: the entry's pulse {pulses[0]} (written at {c_wr}): not within 4 "
                       f"cycles, busy, tracking off")
        if not (b2 == 1 and t2 == 1):
            bad.append(f"{name}: the second pulse {pulses[1]} before tracking came on")
    # a bus request while not busy, then one while busy
    mark["c0"] = -10 ** 6
    n0 = len(hist)
    await env.write(RECENTRE, RECENTRE_GO)
    await env.run_cycles(6)
    idle_pulses = [h for h in hist[n0:] if h[1]]
    await env.write(ERR, ERR_ALL)
    await env.write(CTRL, START)
    await wait_step(env, "scan")
    n1 = len(hist)
    await env.write(RECENTRE, RECENTRE_GO)
    await env.run_cycles(6)
    busy_pulses = [h for h in hist[n1:] if h[1]]
    e = await env.read(ERR)
    await env.write(CTRL, ABORT)
    save("recentre_once_before_verify", {"runs": runs, "idle": idle_pulses,
                                         "busy": busy_pulses, "err": e, "at_reset": r0})
    assert r0 == 0, "rx_recentre not 0 after reset"
    assert not bad, "; ".join(bad)
    assert len(idle_pulses) == 1, f"RECENTRE while not busy: {len(idle_pulses)} pulse cycles"
    assert not busy_pulses and e == ERR_START_BUSY, f"RECENTRE while busy: {busy_pulses}, ERR {e:#x}"


@cocotb.test()
async def code_writes_every_state(dut):
    """A write of each code register (TRIM[s], CAL[i], DLINE, DSKW[i]; another s and i each time)
    in every state: idle, the cycle after an accepted START, each of the six steps, done. While
    busy (the START's next cycle on) each is refused: the port does not take the written code
    and ERR reads exactly bit 3; while not busy each is taken (port and read-back) and ERR
    stays 0."""
    env, slc = await env_up(dut)
    bad, seen = [], []
    k = [0]

    async def three(state, busy, with_start=False):
        nonlocal bad
        for reg in ("trim", "cal", "dline", "dskw"):
            k[0] += 1
            if reg == "trim":
                s = (7 * k[0]) % 32
                addr, port, width, idx, mod = TRIM0 + s, dut.trim, 5, s, 32
            elif reg == "cal":
                i = (5 * k[0]) % 16
                addr, port, width, idx, mod = CAL0 + i, dut.cal, 4, i, 16
            elif reg == "dskw":
                i = (3 * k[0]) % 16
                addr, port, width, idx, mod = DSKW0 + i, dut.dskw_code, 6, i, 64
            else:
                addr, port, width, idx, mod = DLINE, dut.dline, 7, 0, 128
            if not with_start:
                await env.write(ERR, ERR_ALL)
            v0 = (int(port.value) >> (width * idx)) & (mod - 1)
            w = (v0 + mod // 2) % mod
            ops = ([(CTRL, START)] if with_start else []) + [(addr, w)]
            await bus_cycles(env, ops)
            at = (int(port.value) >> (width * idx)) & (mod - 1)
            back = await env.read(addr)
            e = await env.read(ERR)
            seen.append({"state": state, "reg": reg, "addr": addr, "before": v0, "wrote": w,
                         "port": at, "read": back, "err": e})
            if busy and (at == w or e != ERR_WRITE_BUSY):
                bad.append(f"{state} {reg}: port {at} (wrote {w}), ERR {e:#x}")
            if not busy and (at != w or back != w or e != 0):
                bad.append(f"{state} {reg}: port {at}, read {back} (wrote {w}), ERR {e:#x}")
            if with_start:
                break                           # one write in the START's next cycle a run

    await three("idle", False)
    await env.write(ERR, ERR_ALL)
    await three("start_pending", True, with_start=True)
    for step in STEP_NAMES:
        await wait_step(env, step)
        if step == "verify":
            await env.run_cycles(60)
        await three(step, True)
    await wait_done(env)
    r = await env.results()
    await env.write(CTRL, 0)                    # tracking off: a written DLINE stays
    await three("done", False)
    save("code_writes_every_state", {"writes": seen, "results": r})
    assert not bad, "; ".join(bad)
    assert r["steps"] == ALL_PASS, r["steps"]


@cocotb.test()
async def recentre_write_every_state(dut):
    """A RECENTRE write (0x04 bit 0) in every state it can meet: idle with tracking off and on,
    the cycle after an accepted START, each of the five steps, done (tracking on after training),
    and not busy after an abort in TRACK (tracking on). Tracking stays as it was (on where it was
    on) over the 40 cycles after the write; while not busy the write gives one rx_recentre pulse
    and ERR stays 0; while busy none of its own (the START's entry pulse alone after the START)
    and ERR reads exactly bit 0; the training passes every step. A CTRL write of bit 4 with bit 1
    as read back (tracking on) gives no pulse and keeps tracking: CTRL's bit 4 is not used."""
    env, slc = await env_up(dut)
    mon = []

    async def watch():
        while True:
            await FallingEdge(dut.clk)
            mon.append(int(dut.rx_recentre.value))
    cocotb.start_soon(watch())
    bad, seen = [], []

    async def one(state, busy, track, ops=None, pulses=None):
        await env.write(ERR, ERR_ALL)
        t0 = int(dut.track_on.value)
        n0 = len(mon)
        await bus_cycles(env, ops or [(RECENTRE, RECENTRE_GO)])
        tr = []
        for _ in range(40):
            await env.run_cycles(1)
            tr.append(int(dut.track_on.value))
        got = sum(mon[n0:n0 + 10])
        e = await env.read(ERR)
        want_p = (0 if busy else 1) if pulses is None else pulses
        want_e = ERR_START_BUSY if busy else 0
        seen.append({"state": state, "track_before": t0, "track_after": sorted(set(tr)),
                     "pulses": got, "err": e})
        if t0 != track:
            bad.append(f"{state}: tracking {t0} before the write, the case meant {track}")
        if any(t != t0 for t in tr):
            bad.append(f"{state}: tracking went from {t0} to {1 - t0} after the write")
        if got != want_p:
            bad.append(f"{state}: {got} rx_recentre pulse cycles, {want_p} expected")
        if e != want_e:
            bad.append(f"{state}: ERR {e:#x}, {want_e:#x} expected")

    await one("idle, tracking off", False, 0)
    await env.write(CTRL, TRACK_EN)
    await one("idle, tracking on", False, 1)
    await env.write(CTRL, 0)                      # (a START turns tracking off anyway)
    # the START's own entry pulse comes in the same cycles: one, not two
    await one("the cycle after an accepted START", True, 0,
              ops=[(CTRL, START), (RECENTRE, RECENTRE_GO)], pulses=1)
    for step in STEP_NAMES:
        await wait_step(env, step)
        if step == "verify":
            await env.run_cycles(60)              # past VERIFY's own re-centre pulse
        await one(step, True, 1 if step in ("track", "verify") else 0)
    await wait_done(env)
    r = await env.results()
    await one("done, tracking on", False, 1)
    ctrl = await env.read(CTRL)
    await one("done, CTRL bit 4 with bit 1 as read", False, 1, ops=[(CTRL, ctrl | 0x10)], pulses=0)
    await env.write(CTRL, RETRAIN)
    await wait_step(env, "track")
    await env.write(CTRL, ABORT)
    await wait_done(env, 16)
    await one("after an abort in TRACK", False, 1)
    save("recentre_write_every_state", {"writes": seen, "results": r})
    assert not bad, "; ".join(bad)
    assert r["steps"] == ALL_PASS, r["steps"]
