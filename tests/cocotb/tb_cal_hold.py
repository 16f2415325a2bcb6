"""cocotb bench of catrak_cal's outputs over time, beside tb_cal.py (which checks the found codes
and flags at done): what the CAL register (cal_out, taken on the sequencer's cal_load, a cycle
after the CAL step ends) and the CAL_FAIL read-back (cal_fail, read at any time) see.

The detectors are tb_cal.py's (fixed votes a cycle as a function of the driven code), its twin
gives each bit's code and flag. Two calibrations in a row:
  1. bits with balances far above, far below and just past the range among fifteen others
     (three flagged); at done every code and flag equals the twin's;
  2. other balances (others flagged): from start until done cal_fail must still read round 1's
     flags in every cycle, and change with done to round 2's; at done every code equals the twin's
     (done rises only after the last bit's end rules are written);
then en falls: cal_out and cal_fail must hold round 2's results for the next eight cycles, and
done must fall."""
import cocotb
from cocotb.triggers import FallingEdge

from tb_cal import NB, calibrate, start_and_reset, twin


def flags(results):
    return sum(int(f) << b for b, (_, f) in enumerate(results))


@cocotb.test()
async def results_hold(dut):
    """cal_fail holds the last results until done; cal_out and cal_fail hold after en falls."""
    await start_and_reset(dut, settle=2)
    await FallingEdge(dut.clk)
    assert int(dut.cal_fail.value) == 0 and int(dut.done.value) == 0
    rounds = [
        # far above (15, flagged), far below (0, flagged), 16.2 (15, flagged), the rest inside
        ([19.0, -4.0, 16.2] + [3.3 + 0.7 * k for k in range(NB - 3)],
         [0.2, 0.2, 0.2] + [0.15] * (NB - 3)),
        # the same bits inside now, three others flagged
        ([7.4, 9.1, 2.6] + [3.3 + 0.7 * k for k in range(NB - 6)] + [-5.0, 20.0, 17.0],
         [0.15, 0.15, 0.15] + [0.15] * (NB - 6) + [0.2, 0.2, 0.2]),
    ]
    nqs = [4, 8] * (NB // 2)
    prev = 0
    for k, (ts, gs) in enumerate(rounds):
        ref = [twin(nqs[b], gs[b], ts[b], 64) for b in range(NB)]
        want_fail = flags(ref)
        assert bin(want_fail).count("1") == 3, f"round {k}: the twin flags {want_fail:#06x}"
        codes, fail, n = await calibrate(dut, ts, gs, nqs, 64, hold_fail=prev if k else None)
        assert want_fail != prev, "the rounds' flags must differ for the hold to be seen"
        bad = [(b, codes[b], ref[b][0]) for b in range(NB) if codes[b] != ref[b][0]]
        assert not bad, f"round {k}: codes at done differ from the twin (bit, got, twin): {bad}"
        assert fail == want_fail, f"round {k}: cal_fail {fail:#06x} at done, twin {want_fail:#06x}"
        dut._log.info("round %d: %d cycles to done, flags %#06x", k, n, fail)
        prev = fail
        # done holds while en stays high, and so do the results
        for _ in range(3):
            await FallingEdge(dut.clk)
            assert int(dut.done.value) == 1, "done fell while en was high"
        co = int(dut.cal_out.value)
        assert [(co >> 4 * b) & 15 for b in range(NB)] == codes, "cal_out moved after done"
    # the CAL step ends: the register takes cal_out a cycle later, CAL_FAIL reads cal_fail later
    dut.en.value = 0
    dut.vsum.value = 0
    dut.nq.value = 0
    for i in range(8):
        await FallingEdge(dut.clk)
        co = int(dut.cal_out.value)
        assert [(co >> 4 * b) & 15 for b in range(NB)] == codes, f"cal_out moved {i + 1} cycles after en fell"
        assert int(dut.cal_fail.value) == prev, f"cal_fail moved {i + 1} cycles after en fell"
        assert int(dut.done.value) == 0, "done stayed high with en low"
