"""cocotb benches of catrak_logic closed around the model with the word FIFO's read cycles in the
loop: the plant of tb_logic.py (plant.py) with FIFO_CYCLES more cycles between the codes the
logic drives and the words they give.

Why 3: in catrak_top the words reach catrak_logic through catrak_crossing's word FIFO, which
tb_logic.py's plant leaves out (its 2 cycles are the delay line, the demux and the word
register). The FIFO takes a word 1000 ps after rx_last2to1 presents it and gives it to the logic
2.0 to 2.96 read cycles after that write from a read point just re-centred (tb_xfifo.py, 24
phases, in Icarus): against a word taken at the logic's first edge after it is there, 2 or 3
whole cycles later, 3 at worst. Each training re-centres at its entry (train_seq), so its steps
count words at a plant latency of 2 + 3 = 5, and the tracking loop's 8 cycles become 11. After a
re-centre the strobe's drift moves the words' age: forward by more than 333 ps it gives a fourth
FIFO cycle at some phases, the most while no word is lost (rtl/catrak_logic.sv's header), so
tracking in TRACK and after VERIFY runs at up to 12 (a plant latency of 6), which
tracking_at_drifted_read_point runs.

Stale words: after each code change that a training step waits SETTLE cycles for (the trims,
the delay code in the scan, the cal codes), the plant's next `latency` words are still made from
the codes before it. Here the plant spoils each such word while tracking is off: in the trim step
(zero_in driven now) every decision is 1, else every decision is inverted (each PRBS check of it
fails, and so does the next word's, whose check takes the spoilt word's last 7 bits) and every
qualified pair votes +1. A word counted before the settle is over then shows
at once (the scan finds no error-free code, a trim or cal count is pulled one way); words made at
the new codes are untouched, and so is everything with tracking on (its steps are the loop's own).

  settle_holds_at_fifo_latency  SETTLE at its reset value (not written), plant latency 5, stale
      words spoilt: training passes every step with the tolerances of tb_logic.py's
      train_normal (trims within 1, centre within 1, cal within 1 of the model's best), at least
      one word was spoilt in each of the trim, scan and cal steps (so the check ran); then the
      supply ramp of tracking_follows_drift: the code follows at least 80 % of the drift, bit 0
      stays within 0.15 UI, and the model's twin at latency 11 is within 0.05 UI of the logic.
  settle_holds_at_need     the same at SETTLE_NEED = 8 written: training still passes every step
      (the least SETTLE that holds this plant).
  tracking_at_drifted_read_point  training as settle_holds_at_fifo_latency, then the plant's
      latency one cycle longer (6: the FIFO's fourth cycle of a read point that the strobe's
      drift has moved) and the supply ramp with tracking on: the code follows at least 80 % of the
      drift, bit 0 stays within 0.15 UI, and the model's twin at latency 12 is within 0.05 UI of
      the logic.
  settle_one_short_is_seen  the same plant with SETTLE at SETTLE_NEED - 1: the scan step fails (its
      first counted word's check takes the spoilt word before it), so SETTLE_NEED is the least
      that holds, and the reset value's 2 cycles above it are spare in Icarus (one of them for a
      pointer crossing that the SDC's 400 ps bound lets land a read cycle later, which zero-delay
      Icarus does not show).

Environment: as tb_logic.py (LOGIC_FIT, LOGIC_SLICE_SEED, LOGIC_PLANT_SEED, LOGIC_OUT)."""
import numpy as np
import cocotb

from logic_env import Env, SETTLE
from plant import Plant
from tb_logic import make_slice, save, TIMEOUTS, MAX_CYCLES, PLANT_SEED, quiet_rx_err, ramp_run, codes_against_model

FIFO_CYCLES = 3
LATENCY = 2 + FIFO_CYCLES          # the plant's codes-to-words latency with the FIFO
LOOP = 8 + FIFO_CYCLES             # the tracking loop's cycles from a read point just re-centred
LOOP_WORST = LOOP + 1              # and at worst, the FIFO's fourth cycle after a drift (its header)
SETTLE_RESET = 10                  # catrak_regs' SETTLE_RESET (read back below, not assumed)
SETTLE_NEED = 8                    # the least SETTLE that holds this plant (the scan fails at 7)
ALL = (1 << 256) - 1
ODD = sum(1 << (2 * k + 1) for k in range(128))


class StalePlant(Plant):
    """plant.Plant whose words made from codes older than the ones driven now are spoilt while
    tracking is off; counts them by the step in force (zero_in driven: trim; else cal when the cal
    codes changed within the latency, else scan: the delay line's code or a deskew code changed,
    the scans and the deskew step)."""

    def __init__(self, dut, slc, seed, latency):
        super().__init__(slc, seed=seed, latency=latency)
        self.dut = dut
        self.spoilt = {"trim": 0, "scan": 0, "cal": 0}

    def step(self, trim, dline, cal, zero_in, t_us, dskw=None):
        word, up = super().step(trim, dline, cal, zero_in, t_us, dskw)
        old, now = self.hist[0], self.hist[-1]
        if len(self.hist) == self.latency + 1 and old != now and not int(self.dut.track_on.value):
            if now[3]:
                self.spoilt["trim"] += 1
                return ALL, up
            self.spoilt["cal" if old[2] != now[2] else "scan"] += 1
            word ^= ALL
            # up = o in every pair: each qualified pair votes +1
            up = 0
            for k in range(128):
                up |= ((word >> (2 * k + 1)) & 1) << k
        return word, up


async def stale_env(dut, slc, settle=None):
    quiet_rx_err(dut)
    env = Env(dut, slc, plant_seed=PLANT_SEED, latency=LATENCY, log_every=8)
    env.plant = StalePlant(dut, slc, PLANT_SEED, LATENCY)
    await env.start()
    got = await env.read(SETTLE)
    if got != SETTLE_RESET:
        raise AssertionError(f"SETTLE reads {got} after reset, the bench's figure is {SETTLE_RESET}")
    await env.configure(timeouts=TIMEOUTS, settle=settle)
    return env


@cocotb.test()
async def settle_holds_at_fifo_latency(dut):
    """SETTLE's reset value covers the plant with the FIFO's worst 3 read cycles: no stale word is
    counted (training as train_normal), and tracking follows the ramp with the loop's 11 cycles."""
    fit, slc = make_slice()
    env = await stale_env(dut, slc)
    r = await env.train(MAX_CYCLES)
    save("settle_holds_at_fifo_latency", dict(r, spoilt=env.plant.spoilt))
    bad, eye = codes_against_model(slc, r)
    for k, n in env.plant.spoilt.items():
        if n == 0:
            bad.append(f"no stale word in the {k} step (the check did not run)")
    dut._log.info("steps %s cycles %d centre %d model eye %s spoilt %s", r["steps"], r["cycles"],
                  r["centre"], eye, env.plant.spoilt)
    assert not bad, "; ".join(bad)

    # the ramp, as tracking_follows_drift, with the loop's 11 cycles
    rr = await ramp_run(dut, env, slc, r, latency=LOOP)
    code0, codes = rr["code0"], rr["codes"]
    drift_ps, step_ps, moved = rr["drift_ps"], rr["step_ps"], rr["moved"]
    err_ui, twin_err = rr["err_ui"], rr["twin_err"]
    save("settle_holds_at_fifo_latency_ramp", {"code0": code0, "codes": codes[::8],
                                               "err_ui": err_ui, "twin_err_ui": twin_err,
                                               "drift_ps": drift_ps})
    dut._log.info("ramp: drift %.1f codes, moved %d, error %.3f UI, twin (latency %d) %.3f UI",
                  drift_ps / step_ps, moved, err_ui, LOOP, twin_err)
    if abs(moved) < 0.8 * abs(drift_ps / step_ps) or np.sign(moved) != np.sign(drift_ps):
        bad.append(f"code moved {moved}, drift {drift_ps / step_ps:.1f} codes")
    if err_ui > 0.15:
        bad.append(f"bit 0 off by {err_ui:.3f} UI")
    if abs(err_ui - twin_err) > 0.05:
        bad.append(f"twin error {twin_err:.3f} UI vs logic {err_ui:.3f}")
    assert not bad, "; ".join(bad)


def ramp_problems(rr, latency):
    """What is wrong with a ramp run (ramp_run's dict): the code follows at least 80 % of the
    drift the right way, bit 0 within 0.15 UI, the twin at `latency` within 0.05 UI."""
    bad = []
    moved, drift_ps, step_ps = rr["moved"], rr["drift_ps"], rr["step_ps"]
    if abs(moved) < 0.8 * abs(drift_ps / step_ps) or np.sign(moved) != np.sign(drift_ps):
        bad.append(f"code moved {moved}, drift {drift_ps / step_ps:.1f} codes")
    if rr["err_ui"] > 0.15:
        bad.append(f"bit 0 off by {rr['err_ui']:.3f} UI")
    if abs(rr["err_ui"] - rr["twin_err"]) > 0.05:
        bad.append(f"twin (latency {latency}) error {rr['twin_err']:.3f} UI vs logic "
                   f"{rr['err_ui']:.3f}")
    return bad


@cocotb.test()
async def tracking_at_drifted_read_point(dut):
    """Trained at the plant latency of a read point just re-centred (5), then one cycle more (the
    FIFO's fourth, after a forward drift of the strobe): tracking follows the ramp with the loop's
    12 cycles."""
    fit, slc = make_slice()
    env = await stale_env(dut, slc)
    r = await env.train(MAX_CYCLES)
    assert r["steps"]["track"] == "pass" and r["steps"]["verify"] == "pass", r["steps"]
    env.plant.latency = LATENCY + 1
    rr = await ramp_run(dut, env, slc, r, latency=LOOP_WORST)
    save("tracking_at_drifted_read_point", {"code0": rr["code0"], "codes": rr["codes"][::8],
                                            "err_ui": rr["err_ui"], "twin_err_ui": rr["twin_err"],
                                            "drift_ps": rr["drift_ps"], "train": r})
    dut._log.info("plant latency %d: drift %.1f codes, moved %d, error %.3f UI, twin (latency %d) "
                  "%.3f UI", env.plant.latency, rr["drift_ps"] / rr["step_ps"], rr["moved"],
                  rr["err_ui"], LOOP_WORST, rr["twin_err"])
    bad = ramp_problems(rr, LOOP_WORST)
    assert not bad, "; ".join(bad)


@cocotb.test()
async def settle_holds_at_need(dut):
    """SETTLE at SETTLE_NEED written, the same plant: training passes every step and stale words
    were there to be counted in each of the trim, scan and cal steps."""
    fit, slc = make_slice()
    env = await stale_env(dut, slc, settle=SETTLE_NEED)
    r = await env.train(MAX_CYCLES)
    save("settle_holds_at_need", dict(r, spoilt=env.plant.spoilt))
    dut._log.info("SETTLE %d: steps %s spoilt %s", SETTLE_NEED, r["steps"], env.plant.spoilt)
    assert r["steps"] == {"trim": "pass", "scan": "pass", "dskw": "pass", "cal": "pass", "track": "pass",
                          "verify": "pass"}, r["steps"]
    assert all(n > 0 for n in env.plant.spoilt.values()), env.plant.spoilt


@cocotb.test()
async def settle_one_short_is_seen(dut):
    """SETTLE one below its reset value with the same plant: the scan counts a word whose check
    takes a stale word, at every code, and fails."""
    fit, slc = make_slice()
    env = await stale_env(dut, slc, settle=SETTLE_NEED - 1)
    r = await env.train(MAX_CYCLES)
    save("settle_one_short_is_seen", dict(r, spoilt=env.plant.spoilt))
    dut._log.info("SETTLE %d: steps %s spoilt %s", SETTLE_NEED - 1, r["steps"], env.plant.spoilt)
    assert r["steps"]["trim"] == "pass" and r["steps"]["scan"] == "fail", r["steps"]
