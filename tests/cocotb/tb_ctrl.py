"""cocotb benches of catrak_logic's control as a user of the IP sees it, closed around the model
(model.slice.Slice at the fit in LOGIC_FIT) through the plant in plant.py: the lock check of the
TRACK step, the VERIFY step, retrain and abort, the error flags, the codes' read-back and
override, each code's register as what drives its port while a search runs and after an abort in
it, a delay-line write that meets a tracking step, and the pinned flag. Where a case needs
the detectors to vote one way, it replaces the plant's vote probability (Plant._pp) in that case
only; nothing here reads the logic's insides except, in dline_write_wins, the tracking step
that the write meets (to show that the two did meet).

Environment: LOGIC_FIT, LOGIC_SLICE_SEED, LOGIC_PLANT_SEED, LOGIC_OUT, as tb_logic.py."""
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from tb_logic import make_slice, save, PLANT_SEED
from logic_env import (Env, CTRL, STATUS, DLINE, TRACK_THR, ERR, TRIM0, CAL0, START, TRACK_EN,
                       RETRAIN, ABORT, ERR_START_BUSY, ERR_PINNED, ERR_ABORTED, ERR_WRITE_BUSY)
from plant import unpack

TIMEOUTS = {"trim": 2048, "scan": 16384, "cal": 1024, "track": 3000, "verify": 4096}
MAX_CYCLES = sum(TIMEOUTS.values()) + 64
ALL_PASS = {"trim": "pass", "scan": "pass", "cal": "pass", "track": "pass", "verify": "pass"}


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
    env.plant._pp = lambda b, code, cal, t: 1.0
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
    env.plant._pp = lambda b, code, cal, t: 1.0 if ((env.cycle - c0) // 48) % 2 == 0 else 0.0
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
    env.plant._pe = lambda b, side, code, trim, t: 1e-3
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
    assert r["steps"] == {"trim": "pass", "scan": "not run", "cal": "not run", "track": "not run",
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
    env.plant._pp = lambda b, code, cal, t: 1.0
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
    # a second training, aborted in the cal step (scan passed, cal not yet ended)
    await env.write(ERR, 0xF)
    await env.write(CTRL, START)
    n = 0
    while True:
        st2 = await env.read(STATUS)
        if (st2 >> 10) & 3 == 1 and int(dut.busy.value):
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
