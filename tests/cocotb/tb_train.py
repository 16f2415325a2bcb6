"""cocotb module that catrak/train.py runs: one training of catrak_logic against the model at
TRAIN_FIT (model.slice.Slice with seed TRAIN_SEED; the plant's RNG seeded TRAIN_SEED too), then
TRAIN_TRACK_US of tracking. Writes TRAIN_OUT/raw.json: the registers after training (logic_env's
results), the trace of codes and votes every TRAIN_LOG_EVERY cycles, and the settings. It checks
nothing about the codes (catrak/train.py reports them); it fails only when the sequencer does not
finish (a hang) or a file is missing."""
import json
import os

import cocotb

from model.slice import Slice
from logic_env import Env, load_fit

TIMEOUTS = {"trim": 2048, "scan": 16384, "dskw": 1024, "cal": 1024, "track": 4096, "verify": 4096}


@cocotb.test()
async def train_on_fit(dut):
    """Train once on the fit; write raw.json."""
    fit_path = os.environ["TRAIN_FIT"]
    seed = int(os.environ.get("TRAIN_SEED", "1"))
    out = os.environ["TRAIN_OUT"]
    every = int(os.environ.get("TRAIN_LOG_EVERY", "4"))
    track_us = float(os.environ.get("TRAIN_TRACK_US", "0"))
    fit = load_fit(fit_path)
    slc = Slice(fit, seed=seed)
    env = Env(dut, slc, plant_seed=seed, log_every=every)
    await env.start()
    await env.configure(timeouts=TIMEOUTS)
    r = await env.train(sum(TIMEOUTS.values()) + TIMEOUTS["scan"] + 64)   # two scans
    end_cycle = env.cycle
    if track_us > 0:
        await env.run_cycles(int(round(track_us * 750)))
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "raw.json"), "w") as f:
        json.dump({"results": r, "trace": env.log, "train_end_cycle": end_cycle,
                   "timeouts": TIMEOUTS, "seed": seed,
                   "fit_source": fit.get("source", ""), "corner": fit.get("corner")}, f)
