"""Reset test in Icarus: after reset every output of the toplevel (found from its port list in
rtl/<top>.sv, so none is left out) must be 0 or 1 in every bit, no X or Z; and again after 40
cycles with reset released and the inputs held at known values; for catrak_logic also every
register read on the bus. The outputs with an unknown bit (a register read counts as an output of its own, an
output unknown at both moments once) go to LOGIC_OUT/reset_<top>.json (the logic bench's
unknown_outputs), and the test fails on any unknown bit. It also walks the hierarchy after the
40 cycles and fails on any signal inside (every flop and net) that holds an X or Z bit.

The inputs are driven to known values (0, and the clocks) before reset: the test is that the
logic's own flops all have a reset or start state, not that X on an input is masked. Every clock
input runs: clk, and for catrak_top also rck (the strobe's word clock, 1.5 GHz), whose domain
(the last 2:1 and the FIFO's write side) leaves reset only on its own edges. The crossing's FIFO
memory has no reset by design (rtl/word_fifo.sv: an entry is read only after it was written, and
the read data is 0 while the FIFO is empty); with rck running its four entries are written within
the 40 cycles, so the walk inside finds them known like every other flop. (With rck held at 0,
as before the memory lost its reset, the write side never left reset and nothing of the crossing
ran in this test.) For catrak_top the crossing's ports to catrak_logic inside the top (rx_valid,
rx_recentre, rx_err) count as outputs too, and after the 40 cycles the crossing must have set its
read point by itself once rck runs (rx_valid = 1, rx_err = 0)."""
import json
import os
import re

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

TOP = os.environ.get("RESET_TOP", "catrak_logic")
OUT = os.environ.get("LOGIC_OUT", ".")
RTL = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "rtl")


def ports(top):
    """(inputs, outputs) names from the module's ANSI port list."""
    with open(os.path.join(RTL, f"{top}.sv")) as f:
        text = f.read()
    m = re.search(r"module\s+" + top + r"\b.*?\((.*?)\);", text, re.S)
    if not m:
        raise AssertionError(f"no port list for {top}")
    body = re.sub(r"//[^\n]*", "", m.group(1))
    # the port list is the last parenthesised group before ');' (after any #( parameters ))
    body = body.split(") (")[-1] if ") (" in body else body
    ins, outs = [], []
    for decl in body.split(","):
        d = decl.strip()
        mm = re.match(r"(input|output)\s+(?:wire|logic)?\s*(?:signed\s*)?(?:\[[^\]]*\]\s*)?(\w+)$", d)
        if mm:
            (ins if mm.group(1) == "input" else outs).append(mm.group(2))
    if not outs:
        raise AssertionError(f"no outputs found for {top}")
    return ins, outs


def unknown_bits(dut, outs, tag=""):
    """Unknown bits of each output; returns (bits, [names with an unknown bit])."""
    n, where = 0, []
    for o in outs:
        v = str(getattr(dut, o).value).lower()
        k = sum(1 for ch in v if ch not in "01")
        if k:
            n += k
            where.append(f"{o}{tag}={v}")
    return n, where


def inner_unknown(handle, depth=0):
    """Names of every signal in the hierarchy under `handle` with an X or Z bit (flops and
    nets inside as well as the ports)."""
    bad = []
    try:
        children = list(handle)
    except TypeError:
        children = []
    for h in children:
        try:
            v = h.value
        except (AttributeError, TypeError, NotImplementedError):
            v = None
        if v is not None and not isinstance(v, (int, float, str, bytes)):
            text = str(v).lower()
            if any(ch in "xz" for ch in text) and all(ch in "01xz" for ch in text):
                bad.append(h._path)
        if depth < 8:
            bad += inner_unknown(h, depth + 1)
    return bad


@cocotb.test()
async def no_unknown_after_reset(dut):
    """Every output bit is known after reset and after 40 cycles running."""
    ins, outs = ports(TOP)
    clk = "clk" if "clk" in ins else ("clk1g5" if "clk1g5" in ins else None)
    total, where = 0, []
    if TOP in ("tx_prbs8", "rx_last2to1"):
        # asynchronous reset: known outputs while reset is high, before any clock edge
        for i in ins:
            getattr(dut, i).value = 0
        dut.rst.value = 1
        await Timer(500, unit="ps")
        n, w = unknown_bits(dut, outs)
        total += n
        where += ["in reset: " + x for x in w]
        cocotb.start_soon(Clock(getattr(dut, clk), 668, unit="ps").start())
        await Timer(2000, unit="ps")
        dut.rst.value = 0
        await Timer(40 * 668, unit="ps")
    else:
        for i in ins:
            if i not in (clk, "rck"):
                getattr(dut, i).value = 0
        dut.rst.value = 1
        cocotb.start_soon(Clock(getattr(dut, clk), 1334, unit="ps").start())
        if "rck" in ins:
            cocotb.start_soon(Clock(dut.rck, 666, unit="ps").start())
        for _ in range(3):
            await RisingEdge(getattr(dut, clk))
        await FallingEdge(getattr(dut, clk))
        n, w = unknown_bits(dut, outs)
        total += n
        where += ["in reset: " + x for x in w]
        dut.rst.value = 0
        for _ in range(40):
            await RisingEdge(getattr(dut, clk))
        await FallingEdge(getattr(dut, clk))
    n, w = unknown_bits(dut, outs)
    total += n
    where += ["running: " + x for x in w]
    checked = len(outs)
    started = None
    if TOP == "catrak_top":
        # the crossing's ports to catrak_logic, inside the top: known like an output, and with
        # rck running the crossing has set its read point by itself (rx_valid 1, rx_err 0)
        inside = ["rx_valid", "rx_recentre", "rx_err"]
        n, w = unknown_bits(dut, inside)
        total += n
        where += ["running: " + x for x in w]
        checked += len(inside)
        if not n:
            started = (int(dut.rx_valid.value), int(dut.rx_err.value))
    inner = inner_unknown(dut)
    dut._log.info("%s: %d signals inside with an unknown bit %s", TOP, len(inner), inner[:5])
    recentre = None
    if TOP == "catrak_logic":
        # the crossing's re-centre request must be a known 0 (no pulse) from reset
        recentre = str(dut.rx_recentre.value)
        for a in range(0x60):          # up to the DSKW registers (0x50..0x5F)
            await FallingEdge(dut.clk)
            dut.bus_en.value = 1
            dut.bus_addr.value = a
            await FallingEdge(dut.clk)
            dut.bus_en.value = 0
            n, w = unknown_bits(dut, ["bus_rdata"], tag=f"@{a:#x}")
            total += n
            where += ["read: " + x for x in w]
        checked += 0x60
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, f"reset_{TOP}.json"), "w") as f:
        names = sorted({w.split(": ", 1)[1].split("=")[0] for w in where})
        json.dump({"top": TOP, "outputs": outs, "checks": checked, "unknown_bits": total,
                   "unknown_outputs": len(names), "unknown": names[:50], "where": where[:20],
                   "inner_unknown": inner[:50], "inner_unknown_count": len(inner)},
                  f, indent=1)
    dut._log.info("%s: %d outputs, %d unknown bits", TOP, len(outs), total)
    assert total == 0, f"{total} unknown output bits: {where[:5]}"
    if TOP == "catrak_top":
        assert started == (1, 0), (f"the crossing has not started by itself 40 cycles after reset "
                                   f"(rx_valid, rx_err) = {started}")
    assert not inner, f"{len(inner)} signals inside hold X or Z after reset: {inner[:5]}"
    assert recentre in (None, "0"), f"rx_recentre is {recentre} after reset and 40 cycles"
