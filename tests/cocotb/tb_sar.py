"""cocotb bench of trim_sar (32 samplers' trim codes on one search controller) against
catrak.trimsearch.sar (the Python twin).

320 synthetic samplers (seeded), 32 at a time (one search of all 32): each a trip table and an
input offset with noise, giving the decisions that the bench drives at whatever code the sampler's
register shows. The bench counts the ones it drove each sampler at each code; sar() run on those
same counts must give the same code and the same fail flag as the logic, for every sampler (exact
agreement). Offsets span beyond both ends of the trim range so that both fail ends occur. The
samplers of a search differ in offset and noise, so the shared phase is checked against
independent searches. After each search a bus write to one sampler's code: that code alone must
change, to the value written. At reset every code is 16.
SAR_N (default 64, trim_sar's default N) is the decisions a trial of a build with another N (the
count's general path, N other than 64); the logic bench builds the default."""
import os

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from catrak.trimsearch import sar

N = int(os.environ.get("SAR_N", "64"))       # decisions a trial (the default N of trim_sar)
NS = 32
ROUNDS = 10


def codes(dut):
    v = int(dut.trim.value)
    return [(v >> (5 * s)) & 31 for s in range(NS)]


@cocotb.test()
async def sar_equals_python_twin(dut):
    """Every sampler: the logic's (code, fail) equals trimsearch.sar on the counts driven."""
    cocotb.start_soon(Clock(dut.clk, 1334, unit="ps").start())
    rng = np.random.default_rng(7)
    trip = 46.4 - 90.0 * np.arange(32) / 31          # higher code -> lower trip (mV)
    dut.rst.value = 1
    dut.start.value = 0
    dut.count.value = 0
    dut.decide.value = 0
    dut.dec.value = 0
    dut.wr.value = 0
    dut.wr_sel.value = 0
    dut.wr_data.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert codes(dut) == [16] * NS, f"codes at reset {codes(dut)}, 16 expected"
    dut.rst.value = 0
    bad, n_fail = [], {"low": 0, "high": 0}
    for rnd in range(ROUNDS):
        off = rng.uniform(-70, 70, NS)
        noise = rng.choice([0.0, 1.0, 4.0], NS)
        counts = [{} for _ in range(NS)]
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        for phase in range(6):
            code = codes(dut)
            ones = [0] * NS
            for _ in range(N // 8):
                word = 0
                for s in range(NS):
                    x = off[s] - trip[code[s]] + noise[s] * rng.standard_normal(8)
                    d = (x > 0).astype(int)
                    ones[s] += int(d.sum())
                    word |= int(sum(int(b) << i for i, b in enumerate(d))) << (8 * s)
                dut.dec.value = word
                dut.count.value = 1
                await FallingEdge(dut.clk)
            dut.count.value = 0
            dut.decide.value = 1
            await FallingEdge(dut.clk)
            dut.decide.value = 0
            for s in range(NS):
                counts[s].setdefault(code[s], []).append(ones[s])
        await RisingEdge(dut.clk)
        assert int(dut.done.value) == 1
        got_codes = codes(dut)
        fails = int(dut.fail.value)
        for s in range(NS):
            got = (got_codes[s], bool((fails >> s) & 1))
            # the twin asks for each code's count in order; a code measured twice (the end check
            # at code 0 or 31) gives its second count the second time
            seen = {k: list(v) for k, v in counts[s].items()}
            ref = sar(lambda k: seen[k].pop(0), n=N)
            if got != ref:
                bad.append((rnd, s, off[s], got, ref))
            if ref[1]:
                n_fail["low" if ref[0] == 0 else "high"] += 1
        # a bus write to one sampler: that code alone changes
        sel = int(rng.integers(0, NS))
        val = (got_codes[sel] + 1 + int(rng.integers(0, 30))) % 32
        await FallingEdge(dut.clk)
        dut.wr.value = 1
        dut.wr_sel.value = sel
        dut.wr_data.value = val
        await FallingEdge(dut.clk)
        dut.wr.value = 0
        want = list(got_codes)
        want[sel] = val
        if codes(dut) != want:
            bad.append((rnd, "write", sel, val, codes(dut)))
    dut._log.info("%d samplers, fails at code 0: %d, at code 31: %d", ROUNDS * NS, n_fail["low"],
                  n_fail["high"])
    assert not bad, f"{len(bad)} differ, first {bad[0]}"
    assert n_fail["low"] > 0 and n_fail["high"] > 0, "both out-of-range ends must occur"
