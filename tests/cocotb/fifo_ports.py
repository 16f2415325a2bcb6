"""word_fifo's inputs for its cocotb benches (tb_fifo, tb_xfifo), and the benches' case limit."""
import os

from cocotb.triggers import Timer

# Every case of the FIFO benches ends by simulated time at the latest (cocotb's timeout_time, a
# count of simulated ns, not wall time), so that a broken FIFO fails instead of hanging. The logic
# bench sets it for each bench (catrak/logicbench.py, env BENCH_LIMIT_NS); run alone, a bench
# takes this default.
LIMIT_NS = float(os.environ.get("BENCH_LIMIT_NS", "400000"))


def hold_in_reset(dut):
    """Both sides of the FIFO in reset, nothing written or read, no re-centre asked."""
    dut.we.value = 0
    dut.re.value = 0
    dut.recentre.value = 0
    dut.wdata.value = 0
    dut.wrst.value = 1
    dut.rrst.value = 1


async def drifting_clock(run, handle, period_ps, step_ps):
    """Drive `handle` as a clock of period_ps while run.on, its phase walking towards run.target
    (ps, the drift asked) by at most step_ps a period; run.drift holds the drift reached (a period
    step_ps short while the drift rises, step_ps long while it falls)."""
    while run.on:
        d = 0
        if run.target > run.drift:
            d = min(step_ps, run.target - run.drift)
        elif run.target < run.drift:
            d = -min(step_ps, run.drift - run.target)
        run.drift += d
        p = period_ps - d
        handle.value = 1
        await Timer(p // 2, unit="ps")
        handle.value = 0
        await Timer(p - p // 2, unit="ps")
