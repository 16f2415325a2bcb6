"""The dline bench: the strobe's delay line rx_dline swept over all 128 codes at one corner.

Under signoff (`signoff sim signoff/catrak.toml dline --corner tt`) the corner header and the cells
(rx_dline, rx_dqs_spine, dqs_dist) come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder is
$SIGNOFF_DIR. Run by hand (`python3 -m catrak.dline --corner tt`) it writes the header with
catrak.spice.header_text and takes the cells from cells/.

Set-up (as the lane uses the line): clk from an ideal PWL source with 20 ps edges behind 50 ohm and
an inverter pair like dqs_buf's output stage (lvt 3n/4p, then 3n/5p); the code bits through 1 kohm
each; 0.15 fF * cscale * wirescale of wire on each of these nets; dqs_i and dqs_q each loaded by
the strobe's distribution as the lane loads them (rx_dqs_spine, its sixteen tap pairs each at one
rx_dskw's input, CTAP_F x cscale: bench/rx_dqs_path.sp's ctap) and by one dqs_dist whose cki, ckib
and ckq carry 3.5, 2 and 1.5 fF * cscale (a measurement load that the lane's dqs_i does not carry:
its dqs_dist hangs behind the spine and the bit's deskew). The clock's first pulse is 2.5 periods wide, then 6 GHz: the line starts from
its DC state and no first edge is lost.

Measured: the delay of a code is dqs_i's rising mid-swing (vdd/2) crossing minus the mid-swing
rising crossing of the clk edge that caused it, at rx_dline's clk pin (the driver's output); the
j-th rising edge at dqs_i belongs to the j-th rising clk edge (checked: a lost or extra edge fails
the run; see pair()). q_minus_i_ps is dqs_q's rising crossing minus dqs_i's for the same edge (mean over the
codes; its spread is printed too).

How (fast): two steps, each on at most `jobs` ngspice at a time.
 1. Fixed-code runs at codes 0 and 127 (one line each, static codes, clock edges 4 to 6, edge 6
    is the figure; edge 5 must agree within SETTLE_TOL_PS): the delays and each edge's arrival
    at every node of the line (c0, d1..d32, e1) and of its output paths (OUT_PATHS) at the two
    ends of the range. Each ends after its own last arrival (FIXED_TAIL at code 127,
    FIXED_TAIL_0 at code 0, both sized for ss with doubled wires), and each gives the first clk
    edge from which its delays are settled within FIRST_TOL_PS (settled_edge).
 2. The sweep: the codes split into min(jobs, SWEEP_RANGES) contiguous ranges, one transient each.
    A range's first code is held from the DC state and measured at the later of the two fixed
    runs' settled edges (first_edge_from: edge 2 at tt, 3 ss, 2 ff, 5 ss with doubled wires,
    at most FIRST_EDGE).
    In a transient the code steps up by one at a time; each code is held a whole number of clock
    periods. One rising edge a code is measured. Its code switches after the previous code's
    measured edge has passed the node SWITCH_MARGIN (5) nodes after the last chain node whose
    units the switch changes (reach(); beyond e1 the nodes of both output paths, up to dqs_i and
    the Q path's q4), and the switched bits' lines (code pin, eb<b> and en<b>) settle within
    SET_TOL of their rails before the new edge reaches the node before the first chain node whose
    units the switch changes (both read from the netlist by unit_map: bits 0..4 interleaved, one
    unit on each node but d16, bit 0 on d17 only, bit 1 on d8 and d25, bit 2 last on d29, so a
    step of bit 0 alone switches while the previous edge is past d22 and the next one has not
    reached d16). The switch times are planned from step 1's arrivals (class Arrival; the output
    paths' nodes from the same runs) and the lines' settle estimates (settle_estimates, from each
    line's load and driver in the netlist), and checked after the run on the simulated waveforms
    (the previous measured edge's arrival at the nodes of reach(), which the sweep saves); a code
    whose window fails the check is measured again in a repair sweep with longer holds, and the
    run fails if that fails too. Edges that are inside the line while the code switches are moved
    by the switch; they are counted, never measured. The lines bounce at a static code (the
    edges passing the units couple into them): the fixed-code runs measure it (line_bounce_pct),
    and the run fails where it reaches BOUNCE_SHARE of SET_TOL.
 The sweep's figures at codes 0 and 127 must equal step 1's fixed-code figures within
 FIXED_TOL_PS, else the run fails. Against fixed-code runs at every code on the interleaved
 cell: within 0.040 ps at tt (rms 0.008 ps), 0.041 ps at ss (rms 0.010) and 0.045 ps at ff (rms
 0.012; at ff the largest are there from d1 on, the two decks' time steps)
 (notes/rx_dline-interleaved-table.md; with its units on stretches within 0.043 ps at 14 codes,
 notes/rx_dline-code-sweep.md). Time step 1 ps, as every ASAP7 deck here (a 0.5 ps step gave
 0.36 % shorter delays at code 1, tt).

The characterisation's table (table(), catrak.characterise's dline part): the same fixed-code
runs, then one sweep of the codes of structure_codes() with every line node saved, and every
other code's delays as sums of the measured codes' stage delays (stage_sum: a stage's delay
follows the enabled fins on its node and the CONTEXT nodes before it). structure_codes() reads
the placement: for each setting of the bits whose units sit on every node (5 and 6) the settings
of the other bits that show every stage window each setting of its own bits (32 codes with
CONTEXT = 3 on this cell). Its steps change several units at once, so its measured edges are
paired by their expected delays (pair_expected). Where the fixed-code runs settle only after clk
edge STRUCTURE_SETTLED (ss with doubled wires) a switch's disturbance lasts longer, and each code
of that sweep is held SLOW_EXTRA periods more before its measured edge (held_longer; there this
bench's own one-code steps leave up to 1.15 ps in its figures against fixed-code runs, the table
0.050 ps: notes/rx_dline-interleaved-table.md). The dline bench itself measures every code.

Prints `name = number` lines: step_max_ps, step_min_ps, range_ps, reversals, q_minus_i_ps and
more; writes dline.json (the delay table and the figures) in the run folder. Exits non-zero when a
simulation fails or a measurement finds nothing.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import resource
import sys
import time

import numpy as np

from . import spice

T6 = 1.0 / 6e9              # strobe period
EDGE = 20e-12               # clock source edges
T_FIRST = 40e-12            # first clk rising mid-point at the source (a 2.5-period wide pulse)
T_REG = 540e-12             # first regular rising mid-point (clk edge 2), then every T6
CODE_EDGE = 10e-12          # code source edges in the sweep (then 1 kohm into the pins)
CLK_CLEAR = T6 / 4          # a sweep ends at least this long after a rising clk source edge
GAP = 15e-12                # planned margins around a code switch
EPS = 0.06                  # allowance for the arrival estimates: this much of the code's part
EPS_ABS = 3e-12             # ... plus this
LOAD_POWER = 1.12           # the arrival model's stage delay against unit load (see Arrival)
MAX_HOLD = 8                # most periods a code is held
CAUTION = 3.0               # a repair sweep's allowances, margins and settle times, times this
CHECK_GAP = 8e-12           # the smallest margin accepted after the run
SET_TOL = 0.10              # a code line counts as settled within 10 % of vdd of its rail: at a
                            # static code the edges passing the units couple into the lines (eb<b>
                            # of a disabled bit most: its precharge NMOS is on, its channel under
                            # the shadow's swing), by up to 3.6 / 3.4 / 3.7 % of vdd at tt / ss /
                            # ff in the fixed-code runs (eb1 at code 0; at ff en0 at code 127),
                            # and by up to 6.7 % on the cell's provisional sizes (weaker lines)
BOUNCE_SHARE = 0.8          # the fixed-code runs' largest line bounce must stay below this share
                            # of SET_TOL, or the run fails (the check would see bounce, not
                            # settling)
SETTLE_STAGES = 4.0         # planned settle time of a bit's lines, in line stages at code 0 ...
SETTLE_PER_LOAD = 0.14      # ... plus this many per fin of load per fin of the line's driver on
SETTLE_WIRE_FINS = 2.5      # eb<b> and on en<b>, a line's load its gate fins and its 0.15 fF of
                            # wire as this many fins (settle_estimates). Against the sweeps'
                            # settle times (from the switch's start to the last of pin, eb<b> and
                            # en<b> within SET_TOL) at tt and ss, in code-0 stages (4.05 / 5.47
                            # ps): bits 0..5 turning off (the slower way: eb<b> rises on its
                            # PMOS, en<b> falls on its NMOS) took at most 4.9, 5.9, 5.0, 5.4, 5.1
                            # and 5.1 stages (19.9 .. 23.7 ps tt, 23.5 .. 31.5 ss), bit 6 turning
                            # on 4.6; the estimate gives 5.4, 6.0, 5.5, 5.7, 5.6, 5.7 and 5.9
FIRST_EDGE = 6              # a range's first code is measured at clk edge 6 at the latest ...
FIRST_TOL_PS = 0.02         # ... or from the first edge (2 or later) from which both fixed-code
                            # runs' dqs_i delays stay this close to their edge 6 (settled from DC)
FIXED_EDGES = (4, 5, 6)     # fixed-code runs measure these edges; edge 6 is the figure
FIXED_TAIL = 0.85e-9        # the fixed-code run at code 127 ends this long after clk edge 6,
FIXED_TAIL_0 = 0.4e-9       # the one at code 0 this long, or later clear of a rising clk edge
                            # (their edge 6 reaches dqs_q 746 and 309 ps after clk edge 6 at ss
                            # with doubled wires, 395 and 191 at tt)
FIXED_TOL_PS = 0.1          # sweep vs fixed-code run at codes 0 and 127
SETTLE_TOL_PS = 0.1         # fixed-code run: edge 6 minus edge 5
N_CODES = 128
CODE_LINES = ("eb", "en")   # a bit's lines inside the cell: eb<b> (code<b> inverted), en<b>
# The sweep's codes are split into this many contiguous ranges, one transient each, whatever the
# bench's jobs: the delay table and its checks (the window margins, the agreement with the
# fixed-code runs) were read with this split, and another split moves each code's figure by up
# to a few hundredths of a ps (where a code switches against the edges in the line). More ranges
# would also cost more: each range simulates its own settling edges (about 8 % of a 64-code
# range).
SWEEP_RANGES = 2
STRUCTURE_SETTLED = 4       # table()'s sweep measures each code at its planned edge where
                            # first_edge_from() is at most this ...
SLOW_EXTRA = 2              # ... and this many periods later elsewhere (structure_extra): at ss
                            # with doubled wires (the fixed-code runs settled from edge 5) the
                            # measured codes with 0 / 1 / 2 more periods came within 1.53 / 0.11 /
                            # 0.023 ps of fixed-code runs at the same codes, and the table within
                            # 1.53 / 0.14 / 0.050 ps of them at every code; the sweep of every code
                            # (one-code steps) was 1.15 ps off (notes/rx_dline-interleaved-table.md)


class MeasureError(spice.SpiceError):
    pass


# ---------------------------------------------------------------- measurements (tested)

def edges(t, v, vdd, rising=True, lo=0.2, hi=0.8):
    """Mid-swing (vdd/2) crossing times of full-swing edges, linearly interpolated.

    A rising edge counts when the signal was below lo*vdd since the last counted edge and reaches
    hi*vdd after the crossing (a falling edge the other way round), so a glitch that does not swing
    fully is no edge; the crossing is the last vdd/2 crossing before it reaches the far level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("edges: time and signal must be equal 1-d arrays of 2 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("edges: non-finite values or time not increasing")
    x = v / vdd if rising else 1.0 - v / vdd
    out = []
    armed = x[0] < lo
    last_mid = None       # index i where x crosses 0.5 upward between i and i+1
    for i in range(len(x) - 1):
        if armed:
            if x[i] < 0.5 <= x[i + 1]:
                last_mid = i
            if x[i + 1] >= hi and last_mid is not None:
                j = last_mid
                f = (0.5 - x[j]) / (x[j + 1] - x[j])
                out.append(t[j] + f * (t[j + 1] - t[j]))
                armed = False
                last_mid = None
        elif x[i + 1] < lo:
            armed = True
            last_mid = None
    return np.array(out)


def pair(t_in, t_out, period, what="edge", jumps=True):
    """Delays t_out[j] - t_in[j] of the j-th output edge after the j-th input edge.

    Fails when there are more output edges than input edges or when consecutive delays differ by
    half a period or more: a lost edge makes two output edges two periods apart (a jump of a
    period), an added one splits a period in two (one part at most half a period). Edges that
    pass the line while its code switches may move by tens of ps; that is no failure here.
    jumps=False leaves out the check of consecutive delays."""
    t_in = np.asarray(t_in, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    if t_out.size == 0:
        raise MeasureError(f"{what}: no output edge")
    if t_out.size > t_in.size:
        raise MeasureError(f"{what}: {t_out.size} output edges for {t_in.size} input edges")
    d = t_out - t_in[:t_out.size]
    if np.any(d <= 0):
        raise MeasureError(f"{what}: an output edge before its input edge")
    jumps = np.abs(np.diff(d)) if jumps else np.zeros(0)
    if jumps.size and jumps.max() >= period / 2:
        k = int(np.argmax(jumps))
        raise MeasureError(f"{what}: delay jumps by {jumps[k] * 1e12:.1f} ps at edge {k + 2}: "
                           "an edge was lost or added")
    return d


def figures(delay_ps):
    """step_max_ps, step_min_ps, range_ps and reversals of a delay table (ps, by code).

    A reversal is a code step whose delay does not increase (delay[c+1] <= delay[c])."""
    d = np.asarray(delay_ps, dtype=float)
    if d.ndim != 1 or d.size < 2 or not np.all(np.isfinite(d)):
        raise MeasureError("figures: the delay table must hold 2 or more finite numbers")
    steps = np.diff(d)
    return {"step_max_ps": float(steps.max()), "step_min_ps": float(steps.min()),
            "step_max_at": int(np.argmax(steps)),
            "range_ps": float(d[-1] - d[0]), "reversals": int(np.sum(steps <= 0))}


def read_table(path):
    """A dline.json written by this bench: its delay table (128 finite numbers) and figures."""
    if not os.path.isfile(path):
        raise MeasureError(f"delay table missing: {path}")
    try:
        with open(path) as f:
            data = json.load(f)
        d = [float(x) for x in data["delay_ps"]]
    except (ValueError, KeyError, TypeError) as e:
        raise MeasureError(f"{path}: not a delay table ({e})") from e
    if len(d) != N_CODES or not all(math.isfinite(x) for x in d):
        raise MeasureError(f"{path}: {len(d)} delays, or a non-finite one")
    data["delay_ps"] = d
    return data


# ---------------------------------------------------------------- the line's nodes and units

NODES = ["c0"] + [f"d{n}" for n in range(1, 33)] + ["e1"]   # index 0 .. 33 along the line
E1 = len(NODES) - 1


def node_vec(n):
    return f"v(xdl_0.{NODES[n]})"


def node_rises(n):
    """Whether node n's edge is rising for a rising clk edge (c0 is one inversion from clk)."""
    return n % 2 == 1


# The cell's two output paths after e1, node by node: the I path (pre-driver e2, driver dqs_i)
# and the Q path (q1 .. q8, pre-driver f2, driver dqs_q). Their keys in analyse's dict are the
# node names, "i" for dqs_i and "q" for dqs_q; the k-th node of a path rises on a rising clk
# edge where k is even (e1 rises).
OUT_PATHS = (("e2", "i"), tuple(f"q{k}" for k in range(1, 9)) + ("f2", "q"))
TAIL_NODES = tuple(k for path in OUT_PATHS for k in path if k not in ("i", "q"))


def past_e1(depth):
    """The nodes `depth` (1 or more) nodes after e1 on each output path (a path's last node
    where the path is shorter)."""
    if depth < 1:
        raise MeasureError(f"past_e1: depth {depth}, 1 or more wanted")
    return [path[min(depth, len(path)) - 1] for path in OUT_PATHS]


def key_name(key):
    """A key of analyse's dict (a NODES index, "i", "q" or an output path's node) as a name."""
    if isinstance(key, (int, np.integer)):
        return NODES[key]
    return {"i": "dqs_i", "q": "dqs_q"}.get(key, key)


def key_vec(key):
    """The saved vector of a key (key_name)."""
    if isinstance(key, (int, np.integer)):
        return node_vec(key)
    return {"i": "v(i_0)", "q": "v(q_0)"}.get(key, f"v(xdl_0.{key})")


def key_rises(key):
    """Whether a key's edge is rising for a rising clk edge."""
    if isinstance(key, (int, np.integer)):
        return node_rises(key)
    for path in OUT_PATHS:
        if key in path:
            return (path.index(key) + 1) % 2 == 0
    raise MeasureError(f"no node {key} on the line")


UNIT = re.compile(r"(nsu|ntu|npu|cuu|cw_u)(\d+)_(\d+)")
LINE = re.compile(r"(en|eb)([0-6])")
SUPPLIES = {"vdd", "vss", "0"}


def _cell_elements(text, name="rx_dline"):
    """The element lines of subcircuit `name` in netlist text, split into tokens (continuations
    joined, comments left out); None when the text holds no such subcircuit."""
    out, inside, found = [], False, False
    for ln in text.splitlines():
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0] == "+" or tok[0].startswith("+"):
            if inside and out:
                out[-1] += " ".join(tok).lstrip("+").split()
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == name
            found = found or inside
            continue
        if tok[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            out.append(tok)
    return out if found else None


def _fins(tok):
    nf = 1
    for t in tok[5:]:
        if t.lower().startswith("nfin="):
            nf = int(float(t.split("=", 1)[1]))
    return nf


def unit_map(netlist_path):
    """Read the rx_dline subcircuit's switched unit loads and code lines.

    A unit u<n>_<k> is a transmission gate from chain node d<n> to u<n>_<k> (Nsu<n>_<k>, NMOS,
    gate en<b>; Ntu<n>_<k>, PMOS, gate eb<b>), a precharge NMOS Npu<n>_<k> from the node's
    shadow s<n> to u<n>_<k> (gate eb<b>), its capacitor Cuu<n>_<k> and its wire Cw_u<n>_<k>; it
    belongs to the bit b of the lines that gate it (read from its wiring, not from its name).
    Bit b's lines: code<b> -> inverter -> eb<b> -> inverter -> en<b>.

    Returns (nodes, lines): nodes[b] = {n: fins of bit b's switch devices (Nsu and Ntu) on chain
    node d<n>}, and lines[b] = {"eb": {"load": fins gated by eb<b>, "p": .., "n": fins of its
    driver's PMOS and NMOS}, "en": {...}}. Fails when the netlist holds no rx_dline subcircuit,
    when a unit's devices do not meet at its node, sit on another node than its name says, are
    missing or are gated by two bits' lines, when a device on an en/eb line is neither a unit's
    nor a line's driver, or when a line has no driver or no unit."""
    if not os.path.isfile(netlist_path):
        raise MeasureError(f"netlist missing: {netlist_path}")
    with open(netlist_path) as f:
        elems = _cell_elements(f.read())
    if elems is None:
        raise MeasureError(f"{netlist_path}: no rx_dline subcircuit")
    where = f"{netlist_path}: rx_dline"
    units = {}
    gated = {}            # line -> fins of the devices whose gate it is
    drive = {}            # line -> {"p": fins, "n": fins} of the devices from it to a supply
    for tok in elems:
        kind = tok[0][0].lower()
        m = UNIT.fullmatch(tok[0].lower())
        if m:
            units.setdefault((int(m.group(2)), int(m.group(3))), {})[m.group(1)] = tok
        if kind != "n" or len(tok) < 6:
            continue
        d, g, s = (x.lower() for x in tok[1:4])
        nf = _fins(tok)
        if LINE.fullmatch(g):
            gated[g] = gated.get(g, 0) + nf
            if not m and not LINE.fullmatch(d) and not LINE.fullmatch(s):
                raise MeasureError(f"{where}: {tok[0]} on line {g} is no unit's device")
        for a, o in ((d, s), (s, d)):
            if LINE.fullmatch(a) and o in SUPPLIES:
                pol = "p" if "pmos" in tok[5].lower() else "n"
                drive.setdefault(a, {"p": 0, "n": 0})[pol] += nf
    nodes = {b: {} for b in range(7)}
    for (n, k), parts in sorted(units.items()):
        u = f"u{n}_{k}"
        if set(parts) != {"nsu", "ntu", "npu", "cuu", "cw_u"}:
            raise MeasureError(f"{where}: unit {u} has {sorted(parts)}, not Nsu, Ntu, Npu, "
                               "Cuu and Cw_u")
        ts = {x: [t.lower() for t in parts[x][1:4]] for x in ("nsu", "ntu", "npu")}
        for x, side in (("nsu", f"d{n}"), ("ntu", f"d{n}"), ("npu", f"s{n}")):
            if sorted([ts[x][0], ts[x][2]]) != sorted([side, u]):
                raise MeasureError(f"{where}: {parts[x][0]} is not from {side} to {u}")
        for x in ("cuu", "cw_u"):
            if sorted(t.lower() for t in parts[x][1:3]) != sorted([u, "vss"]):
                raise MeasureError(f"{where}: {parts[x][0]} is not from {u} to VSS")
        gn, gt, gp = (LINE.fullmatch(ts[x][1]) for x in ("nsu", "ntu", "npu"))
        if not (gn and gt and gp and gn.group(1) == "en" and gt.group(1) == "eb" and
                gp.group(1) == "eb" and gn.group(2) == gt.group(2) == gp.group(2)):
            raise MeasureError(f"{where}: unit {u} is not gated by en<b> (Nsu) and eb<b> (Ntu, "
                               "Npu) of one bit")
        b = int(gn.group(2))
        nf = _fins(parts["nsu"]) + _fins(parts["ntu"])
        nodes[b][n] = nodes[b].get(n, 0) + nf
    if not any(nodes.values()):
        raise MeasureError(f"{where}: no switched unit load on a chain node")
    lines = {}
    for b in range(7):
        if not nodes[b]:
            continue
        lines[b] = {}
        for ln in ("eb", "en"):
            dr = drive.get(f"{ln}{b}")
            if not dr or not dr["p"] or not dr["n"]:
                raise MeasureError(f"{where}: line {ln}{b} has no inverter driving it")
            lines[b][ln] = {"load": gated.get(f"{ln}{b}", 0), "p": dr["p"], "n": dr["n"]}
    return nodes, lines


# ---------------------------------------------------------------- the table from fewer codes

# The characterisation's table (table()): the codes of structure_codes() swept with every line
# node saved, and every other code's delays as a sum of stage delays (stage_sum()). A stage is
# the step of an edge's arrival from one node to the next (clk -> c0, c0 -> d1, ..., d32 -> e1,
# e1 -> dqs_i, e1 -> dqs_q); its delay follows the enabled unit fins on its own node and on the
# CONTEXT nodes before it (the input edge's slope), and stage_sum() takes each stage of a code
# from the measured code that has the same enabled fins over the widest stretch of the line
# around that stage. CONTEXT = 3 on the cell with interleaved units: 32 codes, the same as
# CONTEXT = 2's (no window of four nodes holds more than three of bits 0..4), and from the same
# sweeps (the rule that waited for e1) the table within 0.070 / 0.092 / 0.063 ps of the 128-code
# sweep at tt / ss / ff where CONTEXT = 2 left 0.085 / 0.101 / 0.068 and CONTEXT = 1 (16 codes)
# 0.177 / 0.196 / 0.140; at ss with doubled wires within 0.050 ps of fixed-code runs at every code
# (CONTEXT = 2: 0.128); with CONTEXT = 2 and the switch rule below the table came within 0.083 ps
# at tt (notes/rx_dline-interleaved-table.md).
CONTEXT = 3
STAGES = len(NODES) + 2     # c0 .. e1, then dqs_i and dqs_q (both from e1)
# The sweep's switch rule (plan, per_code): a code switches once the previous code's measured
# edge has passed the node SWITCH_MARGIN nodes after the last chain node whose units the switch
# changes (reach(); past e1 counted on each output path). The switch reaches that edge only
# through the changed nodes: the units it turns on or off load only their own nodes, and the
# changed bits' lines couple only into the nodes where their units sit (the switches' gates on
# d<n>, the precharge devices' on the shadow s<n>, which d<n-1> drives). A node's load sets its
# own stage delay and, through its edge's slope, those of the CONTEXT nodes after it (stage_sum's
# window); one node more covers the rest of the edge's transition at the last of these, which
# is only half done at its mid-swing crossing and sets the next stage's input slope. So the
# least margin is CONTEXT + 1 = 3. The bench takes 5: the measured edge also carries up to
# about a tenth of any move of the opposite edge half a period before it (ss, code 127: that
# falling edge 1.1 ps early at the clock source made edge 6 0.109 ps late; the rising edge a
# period before, 1.1 ps early, moved it by -0.003 ps), and with a margin of 3 a one-period hold
# of a bit-0 step puts that edge on d17 during the switch, which moves it by about a ps: at ss
# the sweep came +0.03 .. +0.05 ps late at the bit-0 steps of codes 107 .. 127. Against
# fixed-code runs at all 128 codes at ss (largest / rms difference, device-iterations of the
# bench): margin 3 0.071 / 0.017 ps, 82.4 M; 4 0.063 / 0.015, 85.5 M; 5 0.041 / 0.010, 88.8 M;
# 6 0.032 / 0.008, 93.4 M; the rule that waited for e1 0.074 / 0.013, 106.9 M
# (notes/rx_dline-interleaved-table.md). With 5 the bit-0 steps of the slow codes (97 and up at
# ss) are held two periods, and the edge before the measured one reaches d16 after the lines
# have settled.
SWITCH_MARGIN = 5


def enabled_fins(code, nodes):
    """The enabled unit fins on each node of NODES at `code` (c0 and e1, which carry no units,
    as -1), from unit_map's placement."""
    u = [0] * len(NODES)
    u[0] = u[E1] = -1
    for b in range(7):
        if (code >> b) & 1:
            for n, f in nodes[b].items():
                if 1 <= n <= 32:
                    u[n] += f
    return u


def _profile(code, nodes):
    """enabled_fins for each stage index (dqs_i and dqs_q: as e1)."""
    u = enabled_fins(code, nodes)
    return u + [-1, -1]


def _window(n, context=CONTEXT):
    """The node indices whose fins set stage n: the `context` nodes before its node, and its
    own (the two output stages start at e1)."""
    own = min(n, E1)
    return max(0, own - context), own


def _bits_of(nodes):
    """(chain, uniform, others): each bit's chain nodes (1..32), the bits whose units sit on
    every chain node, and the other bits that have units."""
    chain = {b: {n for n in nodes.get(b, {}) if 1 <= n <= 32} for b in range(7)}
    used = [b for b in range(7) if chain[b]]
    if not used:
        raise MeasureError("structure_codes: no bit with units on a chain node")
    uniform = [b for b in used if chain[b] == set(range(1, 33))]
    return chain, uniform, [b for b in used if b not in uniform]


def window_bits(nodes, context=CONTEXT):
    """For each stage (0 .. STAGES - 1), the bits other than the uniform ones that have units in
    its window (_window), as a sorted tuple."""
    chain, _, others = _bits_of(nodes)
    out = []
    for n in range(STAGES):
        lo, hi = _window(n, context)
        out.append(tuple(b for b in others if any(lo <= k <= hi for k in chain[b])))
    return out


def _hamming(a, b):
    return bin(a ^ b).count("1")


COVER_SEARCH = 200000       # covering_patterns: the most search steps before it takes greedy's set


def covering_patterns(nodes, context=CONTEXT):
    """Settings of the non-uniform bits (as code masks, all clear first) such that for every
    stage window every setting of the window's bits (window_bits) is among them, as few as
    possible and, among the fewest, those whose shortest order (_short_path) changes the fewest
    bits. Found by a search that takes, for the first window setting not yet covered, each
    setting of all the bits that covers it in turn, from the fewest that any window needs
    (2 ** its bits) up to as many as a greedy cover takes (from all clear, the setting that
    covers most of the rest next); after COVER_SEARCH steps the greedy cover is taken."""
    _, _, others = _bits_of(nodes)
    sets = sorted({w for w in window_bits(nodes, context) if w})
    items = [(w, a) for w in sets for a in range(1 << len(w))]
    index = {it: i for i, it in enumerate(items)}
    cands = [sum(1 << b for i, b in enumerate(others) if (k >> i) & 1)
             for k in range(1 << len(others))]

    def cover(p):
        m = 0
        for w in sets:
            m |= 1 << index[(w, sum(((p >> b) & 1) << i for i, b in enumerate(w)))]
        return m
    cov = {p: cover(p) for p in cands}
    full = (1 << len(items)) - 1
    # greedy: an upper bound on how many settings are needed
    greedy, got = [0], cov[0]
    while got != full:
        best = max(cands, key=lambda p: (bin(cov[p] & ~got).count("1"), -p))
        greedy.append(best)
        got |= cov[best]
    lower = max([1] + [1 << len(w) for w in sets])
    steps = [0]

    def search(got, chosen, left, found):
        steps[0] += 1
        if steps[0] > COVER_SEARCH:
            raise OverflowError
        if got == full:
            found.add(tuple(sorted(chosen)))
            return
        if left == 0:
            return
        i = ((full & ~got) & -(full & ~got)).bit_length() - 1
        for p in cands:
            if p not in chosen and cov[p] >> i & 1:
                search(got | cov[p], chosen + [p], left - 1, found)
    try:
        for k in range(lower, len(greedy) + 1):
            found = set()
            search(cov[0], [0], k - 1, found)
            if found:
                break
        else:
            found = {tuple(sorted(greedy))}
    except OverflowError:
        found = {tuple(sorted(greedy))}

    def path_cost(ps):
        order = _short_path(list(ps))
        return sum(_hamming(a, b) for a, b in zip(order, order[1:]))
    best = min(found, key=lambda ps: (path_cost(ps), ps))
    return list(best)


SHORT_PATH_EXACT = 10      # _short_path: exact for at most this many settings after the first


def _short_path(items):
    """The order of items (masks; the first stays first) with the fewest bit changes in all
    from one to the next: exact (over subsets) for up to SHORT_PATH_EXACT items after the first,
    else each next the nearest to the last."""
    first, rest = items[0], list(items[1:])
    n = len(rest)
    if n == 0:
        return [first]
    if n > SHORT_PATH_EXACT:
        order = [first]
        while rest:
            nxt = min(rest, key=lambda p: (_hamming(order[-1], p), p))
            order.append(nxt)
            rest.remove(nxt)
        return order
    inf = float("inf")
    cost = [[inf] * n for _ in range(1 << n)]
    prev = [[-1] * n for _ in range(1 << n)]
    for j in range(n):
        cost[1 << j][j] = _hamming(first, rest[j])
    for m in range(1 << n):
        for j in range(n):
            if cost[m][j] == inf:
                continue
            for k in range(n):
                if m & (1 << k):
                    continue
                c = cost[m][j] + _hamming(rest[j], rest[k])
                mk = m | (1 << k)
                if c < cost[mk][k]:
                    cost[mk][k], prev[mk][k] = c, j
    full = (1 << n) - 1
    j = min(range(n), key=lambda k: (cost[full][k], k))
    order, m = [], full
    while j >= 0:
        order.append(rest[j])
        j, m = prev[m][j], m & ~(1 << j)
    return [first] + order[::-1]


def structure_codes(nodes, context=CONTEXT):
    """The codes the characterisation sweeps, in sweep order, from unit_map's placement.

    Bits whose units sit on every chain node (5 and 6 here) are `uniform`. For the others,
    covering_patterns gives settings such that every stage window (its node and the `context`
    nodes before it) sees every setting of the bits with units in it; the codes are those
    settings at each setting of the uniform bits, so that every code's every stage window has a
    measured code with the same enabled fins (what stage_sum needs). Sweep order: the settings in
    the order with the fewest bit changes (_short_path), forward and backward in turn, and the
    uniform bits' settings in Gray order (one bit changes from one to the next: 0, 32, 96, 64
    here), so that a step between two settings of the uniform bits changes one uniform bit only.
    Fails when no bit has units on a chain node."""
    _, uniform, _ = _bits_of(nodes)
    lows = _short_path(covering_patterns(nodes, context))
    highs = []
    for k in range(1 << len(uniform)):
        g = k ^ (k >> 1)
        highs.append(sum(1 << b for j, b in enumerate(uniform) if (g >> j) & 1))
    out = []
    for k, h in enumerate(highs):
        for lo in (lows if k % 2 == 0 else lows[::-1]):
            c = h | lo
            if c not in out:
                out.append(c)
    return out


def stage_sum(arrivals, nodes, codes=range(N_CODES), context=CONTEXT):
    """Each code's dqs_i and dqs_q delays (s) as sums of stage delays of the measured codes.

    arrivals: measured code -> STAGES arrival times (s after the clk edge: c0, d1..d32, e1,
    dqs_i, dqs_q). A measured code keeps its own. For another code each stage n is taken from the
    measured codes with the same enabled fins (enabled_fins) on stage n's window (_window: its
    node and the CONTEXT nodes before it), and among them from those that agree with the code
    over the widest stretch around the window (the shorter side first, then both sides; equal
    ones averaged). Returns code -> (dqs_i, dqs_q) and code -> the number of measured codes its
    stages came from. Fails when a stage's window matches no measured code."""
    meas = {int(m): np.asarray(a, dtype=float) for m, a in arrivals.items()}
    for m, a in meas.items():
        if a.shape != (STAGES,) or not np.all(np.isfinite(a)):
            raise MeasureError(f"stage_sum: code {m} needs {STAGES} finite arrivals")
    if not meas:
        raise MeasureError("stage_sum: no measured code")
    prof = {m: _profile(m, nodes) for m in meas}
    step = {}
    for m, a in meas.items():
        s = np.diff(np.concatenate([[0.0], a[:E1 + 1]]))
        step[m] = np.concatenate([s, a[E1 + 1:] - a[E1]])
    out, used = {}, {}
    for c in codes:
        c = int(c)
        if c in meas:
            out[c] = (float(meas[c][E1 + 1]), float(meas[c][E1 + 2]))
            used[c] = 1
            continue
        pc = _profile(c, nodes)
        tot = np.zeros(STAGES)
        src = set()
        for n in range(STAGES):
            lo, hi = _window(n, context)
            cand = [m for m in meas if prof[m][lo:hi + 1] == pc[lo:hi + 1]]
            if not cand:
                raise MeasureError(f"stage_sum: no measured code has code {c}'s fins on "
                                   f"{NODES[lo]}..{NODES[hi]}")

            def reach(m):
                a = 0
                while lo - a - 1 >= 0 and prof[m][lo - a - 1] == pc[lo - a - 1]:
                    a += 1
                b = 0
                while hi + b + 1 <= E1 and prof[m][hi + b + 1] == pc[hi + b + 1]:
                    b += 1
                return (min(a, b), a + b)
            best = max(reach(m) for m in cand)
            cand = [m for m in cand if reach(m) == best]
            src.update(cand)
            tot[n] = np.mean([step[m][n] for m in cand])
        chain = float(np.sum(tot[:E1 + 1]))
        out[c] = (chain + float(tot[E1 + 1]), chain + float(tot[E1 + 2]))
        used[c] = len(src)
    return out, used


# ---------------------------------------------------------------- decks

def clock_pwl(name, node, tstop, vdd):
    """The clock: a first pulse 2.5 periods wide (rising at T_FIRST), then 6 GHz from T_REG."""
    h = EDGE / 2
    pts = [(0.0, 0.0), (T_FIRST - h, 0.0), (T_FIRST + h, 1.0)]
    tf = T_REG - T6 / 2
    pts += [(tf - h, 1.0), (tf + h, 0.0)]
    k = 0
    while True:
        tr = T_REG + k * T6
        if tr - h > tstop:
            break
        pts += [(tr - h, 0.0), (tr + h, 1.0), (tr + T6 / 2 - h, 1.0), (tr + T6 / 2 + h, 0.0)]
        k += 1
    return pwl_line(name, node, pts)


def pwl_line(name, node, pts):
    body = [f"{t * 1e12:.3f}p {'{vdd}' if v else '0'}" for t, v in pts]
    lines = [f"{name} {node} 0 PWL("]
    for i in range(0, len(body), 8):
        lines.append("+ " + " ".join(body[i:i + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def clk_edge_time(j):
    """Mid-point of the j-th rising clock edge at the source (j = 1 is the wide pulse)."""
    return T_FIRST if j == 1 else T_REG + (j - 2) * T6


# the strobe's distribution as the lane loads rx_dline with it (bench/rx_dqs_path.sp): dqs_i and
# dqs_q into rx_dqs_spine, its sixteen tap pairs each at one rx_dskw's input (ctap, 0.42 fF x cscale)
CTAP_F = "0.42f"


def spine_load(tag):
    """rx_dqs_spine on line tag's dqs_i / dqs_q, every tap loaded by CTAP_F x cscale."""
    taps = " ".join([f"ti{k}_{tag}" for k in range(16)] + [f"tq{k}_{tag}" for k in range(16)])
    s = f"Xsp_{tag} i_{tag} q_{tag} {taps} vdd_src 0 rx_dqs_spine\n"
    for k in range(16):
        for ph in "iq":
            s += f"Ct{k}{ph}_{tag} t{ph}{k}_{tag} 0 {{{CTAP_F}*cscale}}\n"
    return s


def clock_driver(tag):
    """The clock's driver like dqs_buf's output stage: 50 ohm from ck_src, the inverter pair and
    their wire loads; its output ck_tag is rx_dline's clk pin."""
    return f"""* ---- line {tag}: clock driver like dqs_buf's output stage
Rs_{tag} ck_src ckr_{tag} 50
Nsa_p_{tag} cka_{tag} ckr_{tag} vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_{tag} cka_{tag} ckr_{tag} 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_{tag} ck_{tag} cka_{tag} vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_{tag} ck_{tag} cka_{tag} 0 0 nmos_lvt nfin=3 l=21n
Cwr_{tag} ckr_{tag} 0 {{0.15f*cscale*wirescale}}
Cwa_{tag} cka_{tag} 0 {{0.15f*cscale*wirescale}}
Cwb_{tag} ck_{tag} 0 {{0.15f*cscale*wirescale}}
"""


def line_block(tag, code_nodes):
    """One delay line with its clock driver and loads; node names end in _tag."""
    s = clock_driver(tag)
    for b in range(7):
        s += (f"Rc{b}_{tag} c{b}_{tag} {code_nodes[b]} 1k\n"
              f"Cwc{b}_{tag} c{b}_{tag} 0 {{0.15f*cscale*wirescale}}\n")
    s += (f"Xdl_{tag} ck_{tag} " + " ".join(f"c{b}_{tag}" for b in range(7)) +
          f" i_{tag} q_{tag} vdd_src 0 rx_dline\n"
          + spine_load(tag) +
          f"Xds_{tag} i_{tag} q_{tag} cki_{tag} ckib_{tag} ckq_{tag} vdd_src 0 dqs_dist\n"
          f"Clki_{tag} cki_{tag} 0 {{3.5f*cscale}}\n"
          f"Clkib_{tag} ckib_{tag} 0 {{2f*cscale}}\n"
          f"Clkq_{tag} ckq_{tag} 0 {{1.5f*cscale}}\n")
    return s


def deck_text(title, header_path, netlist_path, body, tstop, saves, data_file):
    return "\n".join([
        f"* {title}",
        f".include {header_path}",
        f".include {netlist_path}",
        "Vsrc vdd_src 0 {vdd}",
        body,
        f".save {' '.join(saves)}",
        ".control",
        "set num_threads=1",
        # the operating point straight by source stepping, the only way that converges for
        # rx_dline (Newton and gmin stepping fail first; the same DC point, 9 s less a run)
        "option noopiter gminsteps=0",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"tran 1p {tstop * 1e12:.1f}p 0 1p",
        f"wrdata {data_file} {' '.join(saves)}",
        "rusage all", "quit", ".endc", ".end"]) + "\n"


def fixed_deck(code, header_path, netlist_path):
    """One line at a static code, clock edges up to FIXED_EDGES[-1] and their outputs; every
    node of NODES and of the output paths saved (the switch rule's arrivals past e1)."""
    nodes = ["hi" if (code >> b) & 1 else "0" for b in range(7)]
    tstop = clear_of_clk_edge(clk_edge_time(FIXED_EDGES[-1]) +
                              (FIXED_TAIL_0 if code == 0 else FIXED_TAIL))
    body = ("Vcode hi 0 {vdd}\n" + clock_pwl("Vclk", "ck_src", tstop, None) +
            line_block("0", nodes))
    saves = (["v(ck_0)", "v(i_0)", "v(q_0)"] + [node_vec(n) for n in range(len(NODES))] +
             [key_vec(k) for k in TAIL_NODES] +
             [f"v(xdl_0.{ln}{b})" for b in range(7) for ln in CODE_LINES])
    return deck_text(f"rx_dline fixed code {code}", header_path, netlist_path, body, tstop,
                     saves, "fixed.txt"), saves, tstop


def _changed(prev, code):
    ch = [b for b in range(7) if ((prev ^ code) >> b) & 1]
    if not ch:
        raise MeasureError(f"codes {prev} and {code}: no bit changes")
    return ch


def boundary(prev, code, first):
    """The node before the first chain node whose units change from code prev to code."""
    ch = _changed(prev, code)
    return max(0, min(first[b] for b in ch) - 1), ch


def last_nodes(nodes):
    """Each bit's last chain node (1..32) with its units, from unit_map's placement (d32 for a
    bit without units)."""
    out = {}
    for b in range(7):
        on = [n for n in nodes.get(b, {}) if 1 <= n <= 32]
        out[b] = max(on) if on else 32
    return out


def reach(prev, code, last, margin=SWITCH_MARGIN):
    """The nodes that code prev's measured edge must have passed before the switch to code:
    `margin` nodes after the last chain node whose units the switch changes (last[b]: bit b's
    last chain node, last_nodes), along the line and, beyond e1, on each output path
    (past_e1). Returns (keys of analyse's dict, the last changed node)."""
    if int(margin) < 1:
        raise MeasureError(f"switch margin {margin}: 1 node or more wanted")
    n_last = max(last[b] for b in _changed(prev, code))
    n = n_last + int(margin)
    return ([n] if n <= E1 else past_e1(n - E1)), n_last


class Arrival:
    """Estimated arrival of a clk edge at each node of NODES at any code, from the fixed-code
    runs at codes 0 and 127 (tau_lo, tau_hi, s after the clk edge) and the unit placement:
    each stage's delay moves from its code-0 to its code-127 value as w ** LOAD_POWER, w the
    share of the node's unit fins that the code enables (c0 and e1 follow d1 and d32). The power
    above 1 stands for the slower input edge of a loaded stage's successor (a fit to a tt sweep;
    the estimate only places the code switches, which the run then checks). tail_lo, tail_hi:
    the fixed-code runs' arrivals at the output paths' nodes (run_fixed's "tail"), for at()."""

    def __init__(self, tau_lo, tau_hi, nodes, tail_lo=None, tail_hi=None):
        self.lo = np.asarray(tau_lo, dtype=float)
        self.hi = np.asarray(tau_hi, dtype=float)
        self.d_lo = np.diff(np.concatenate([[0.0], self.lo]))
        self.d_hi = np.diff(np.concatenate([[0.0], self.hi]))
        self.nodes = nodes
        self.tail_lo = dict(tail_lo or {})
        self.tail_hi = dict(tail_hi or {})
        self.full = self.load(N_CODES - 1)

    def load(self, c):
        u = np.zeros(len(NODES))
        for b in range(7):
            if (c >> b) & 1:
                for n, f in self.nodes[b].items():
                    if 1 <= n <= 32:
                        u[n] += f
        u[0], u[E1] = u[1], u[32]
        return u

    def share(self, c):
        full = np.where(self.full > 0, self.full, 1.0)
        return np.where(self.full > 0, self.load(c) / full, 0.0)

    def tau(self, c):
        w = self.share(c)
        return np.cumsum(self.d_lo + (self.d_hi - self.d_lo) * w ** LOAD_POWER)

    def err(self, c):
        """The allowance for the estimate's error: EPS of the code's part, plus EPS_ABS."""
        return EPS * np.abs(self.tau(c) - self.lo) + EPS_ABS

    def at(self, c, key):
        """The estimated arrival at one node: a NODES index (tau) or an output path's node
        (key_name): there e1's arrival plus the fixed-code runs' delay from e1 to that node,
        which moves from its code-0 to its code-127 value as e1's stage does."""
        if isinstance(key, (int, np.integer)):
            return float(self.tau(c)[key])
        if key not in self.tail_lo or key not in self.tail_hi:
            raise MeasureError(f"no fixed-code arrival at {key_name(key)}")
        a = self.tail_lo[key] - self.lo[E1]
        b = self.tail_hi[key] - self.hi[E1]
        return float(self.tau(c)[E1] + a + (b - a) * self.share(c)[E1] ** LOAD_POWER)

    def err_at(self, c, key):
        """err() at one node (at()'s keys)."""
        return EPS * abs(self.at(c, key) - self.at(0, key)) + EPS_ABS


def plan(codes, arrival, tq_hi, first, settle, first_edge=FIRST_EDGE, margin=SWITCH_MARGIN,
         cautious=False):
    """When each code of a sweep is switched and which clk edge measures it.

    arrival: an Arrival; tq_hi: clk edge to dqs_q at code 127; first[b]: the first chain node
    that bit b's units sit on; settle[b]: the time bit b's lines take to settle after a switch.
    Code n (n >= 1) switches at ts[n] (the middle of its 10 ps ramp), after the previous code's
    edge has passed the nodes `margin` nodes after the last chain node that the switch changes
    (reach(), the last nodes from arrival's placement; + GAP), and early enough that its lines
    have settled (+ GAP) before its own edge js[n] reaches the node before the first node that
    the switch changes; each code is held the fewest whole periods that allow this. cautious:
    CAUTION times the allowances, the margins in time and the settle times (for codes whose
    first window failed its check). The first code is measured at clk edge first_edge
    (first_edge_from()). Returns (js, ts, tstop)."""
    k = CAUTION if cautious else 1.0
    if not 2 <= int(first_edge) <= FIRST_EDGE:
        raise MeasureError(f"first edge {first_edge}: not in 2..{FIRST_EDGE}")
    last = last_nodes(arrival.nodes)
    js, ts = [int(first_edge)], [0.0]
    for prev, c in zip(codes[:-1], codes[1:]):
        f, ch = boundary(prev, c, first)
        keys, _ = reach(prev, c, last, margin)
        lo = (clk_edge_time(js[-1]) +
              max(arrival.at(prev, x) + k * arrival.err_at(prev, x) for x in keys) +
              k * GAP + CODE_EDGE / 2)
        for p in range(1, MAX_HOLD + 1):
            hi = (clk_edge_time(js[-1] + p) + arrival.tau(c)[f] - k * arrival.err(c)[f] - k * GAP -
                  k * max(settle[b] for b in ch) - CODE_EDGE / 2)
            if hi >= lo:
                break
        else:
            raise MeasureError(f"no switch time for code {c} within {MAX_HOLD} periods")
        js.append(js[-1] + p)
        ts.append((lo + hi) / 2)
    tstop = clear_of_clk_edge(clk_edge_time(js[-1]) + tq_hi * 1.1 + 60e-12)
    return js, ts, tstop


def clear_of_clk_edge(t):
    """t, or later where t falls within CLK_CLEAR after a rising clk edge's mid-point at the
    source: a run that ends there would end inside a rising clk edge at the pin, whose first
    nodes (c0) complete their edge before the pin's edge reaches 0.8 vdd, and that edge would
    count at c0 but not at clk (pair() fails on it)."""
    k = math.floor((t - T_REG) / T6)
    if k >= 0 and t < T_REG + k * T6 + CLK_CLEAR:
        return T_REG + k * T6 + CLK_CLEAR
    return t


def held_longer(js, ts, tstop, extra):
    """plan()'s (js, ts, tstop) with every code measured `extra` periods after the edge planned
    for it: code n still switches as long after code n-1's measured edge as planned (so its
    switch keeps its margin after that edge and before its own first edge), and its measured edge
    is js[n] + n * extra; the run ends (len(js) - 1) * extra periods later. extra = 0 gives the
    plan back."""
    extra = int(extra)
    if extra < 0 or len(js) != len(ts) or not js:
        raise MeasureError("held_longer: a plan of equal js and ts and extra >= 0 wanted")
    if extra == 0:
        return list(js), list(ts), tstop
    js2 = [int(j) + n * extra for n, j in enumerate(js)]
    ts2 = [ts[0]] + [t + (n - 1) * extra * T6 for n, t in enumerate(ts) if n > 0]
    return js2, ts2, tstop + (len(js) - 1) * extra * T6


def code_sources(codes, ts):
    s = ""
    for b in range(7):
        pts = [(0.0, (codes[0] >> b) & 1)]
        for c_prev, c, t in zip(codes[:-1], codes[1:], ts[1:]):
            vp, vn = (c_prev >> b) & 1, (c >> b) & 1
            if vp != vn:
                pts += [(t - CODE_EDGE / 2, vp), (t + CODE_EDGE / 2, vn)]
        if len(pts) == 1:
            s += f"Vcd{b} cs{b} 0 {'{vdd}' if pts[0][1] else '0'}\n"
        else:
            s += pwl_line(f"Vcd{b}", f"cs{b}", pts)
    return s


def sweep_nodes(codes, first, last, margin=SWITCH_MARGIN):
    """Nodes a sweep saves for its window check (keys of analyse's dict): the boundary node of
    every code step and the nodes its previous measured edge must have passed (reach()), line
    nodes (NODES indices) first."""
    keys = set()
    for a, b in zip(codes[:-1], codes[1:]):
        keys.add(boundary(a, b, first)[0])
        keys.update(reach(a, b, last, margin)[0])
    line = sorted(k for k in keys if isinstance(k, int))
    return line + [k for k in list(TAIL_NODES) + ["i", "q"] if k in keys]


def sweep_deck(codes, header_path, netlist_path, arrival, tq_hi, first, settle, first_edge,
               margin=SWITCH_MARGIN, cautious=False, all_nodes=False, extra=0):
    """The sweep's deck; all_nodes (table()'s sweep): every node of NODES saved (for stage_sum)
    and the output paths' nodes the window check needs, else sweep_nodes; extra: each code
    measured that many periods after its planned edge (held_longer)."""
    js, ts, tstop = held_longer(*plan(codes, arrival, tq_hi, first, settle, first_edge, margin,
                                      cautious), extra)
    body = (clock_pwl("Vclk", "ck_src", tstop, None) + code_sources(codes, ts) +
            line_block("0", [f"cs{b}" for b in range(7)]))
    keys = sweep_nodes(codes, first, last_nodes(arrival.nodes), margin)
    if all_nodes:
        keys = list(range(len(NODES))) + [k for k in keys if not isinstance(k, int)]
    saves = (["v(ck_0)", "v(i_0)", "v(q_0)"] + [key_vec(k) for k in keys if k not in ("i", "q")] +
             [f"v(c{b}_0)" for b in range(7)] +
             [f"v(xdl_0.{ln}{b})" for b in range(7) for ln in CODE_LINES])
    return deck_text(f"rx_dline sweep codes {codes[0]}..{codes[-1]}", header_path, netlist_path,
                     body, tstop, saves, "sweep.txt"), saves, js, ts, tstop


# ---------------------------------------------------------------- measuring

def measure_file(path, saves, vdd, want, jumps=True):
    """analyse() of a wrdata file (fails when it is missing, garbled or lacks a vector)."""
    return analyse(spice.read_wrdata(path, saves), vdd, want, jumps)


def unique_times(data):
    """data (read_wrdata's dict) without the earlier of two rows that carry the same time;
    a time that goes back fails."""
    t = np.asarray(data["time"], dtype=float)
    dt = np.diff(t)
    if np.any(dt < 0):
        raise MeasureError("the data file's time goes back")
    if not np.any(dt == 0):
        return data
    keep = np.concatenate([dt > 0, [True]])
    return {k: np.asarray(v)[keep] for k, v in data.items()}


def analyse(data, vdd, want, jumps=True):
    """Edge times from one line's wrdata columns: clk rising (s, key 'ck') and, paired with
    them, the delays (s) to dqs_i ('i') and dqs_q ('q') rising and to each saved line node
    (key: its index in NODES) and saved node of the output paths (key: its name, TAIL_NODES),
    each rising or falling as key_rises says. Fails with fewer than `want` clk edges or a lost
    or added edge. jumps=False: no check of consecutive delays (pair()), and the output edges'
    own times kept under 'out' (for pair_expected). Two rows with the same printed time (two
    time points closer than wrdata's 7 digits, 10 fs at 10 ns: seen once at a code switch) are
    one: the later is kept."""
    data = unique_times(data)
    t = data["time"]
    ck = edges(t, data["v(ck_0)"], vdd, True)
    if ck.size < want:
        raise MeasureError(f"{ck.size} clk edges, {want} wanted")
    out = {"ck": ck, "t": t, "data": data}
    raw = {"i": edges(t, data["v(i_0)"], vdd, True), "q": edges(t, data["v(q_0)"], vdd, True)}
    for key in list(range(len(NODES))) + list(TAIL_NODES):
        v = key_vec(key)
        if v in data:
            raw[key] = edges(t, data[v], vdd, key_rises(key))
    for name, t_out in raw.items():
        out[name] = pair(ck, t_out, T6, key_name(name), jumps)
    if not jumps:
        out["out"] = raw
    return out


def expected_delays(arrival, ends, code):
    """A code's expected delays (s) at every node (Arrival.tau), at dqs_i and dqs_q (e1's plus
    the fixed-code runs' mean delay from e1 to each output) and at the output paths' nodes
    (Arrival.at)."""
    tau = arrival.tau(code)
    out = {n: float(tau[n]) for n in range(len(NODES))}
    out["i"] = float(tau[E1] + np.mean([fx["delay_ps"] * 1e-12 - fx["tau"][E1] for fx in ends]))
    out["q"] = float(tau[E1] + np.mean([fx["q"] - fx["tau"][E1] for fx in ends]))
    for k in TAIL_NODES:
        if k in arrival.tail_lo and k in arrival.tail_hi:
            out[k] = arrival.at(code, k)
    return out


def pair_expected(e, codes, js, expect, what="sweep"):
    """The measured edges paired by their expected delays, for a sweep whose code steps change
    many units at once: an edge inside the line while the code switches may then move by more
    than half a period, or two such pulses may merge at a node (seen at ss with doubled wires,
    117 -> 106), so the output edges' order no longer tells which clk edge caused them. For each
    measured edge (code codes[n], clk edge js[n]) and each signal of analyse(..., jumps=False)
    the output edge nearest to the clk edge plus its expected delay (expect(code):
    expected_delays) is taken; e[name][js[n] - 1] becomes its delay and every other entry NaN
    (those edges are never measured). Fails when that edge is a quarter period or more from the
    expected time (the estimates are a few ps off; an edge lost there, or an estimate that
    cannot tell the right edge)."""
    ck = e["ck"]
    paired = {}
    for name, t_out in e["out"].items():
        paired[name] = np.full(ck.size, np.nan)
    for c, j in zip(codes, js):
        k = j - 1
        if k >= ck.size:
            raise MeasureError(f"{what}: no clk edge {j} for code {c}")
        want = expect(c)
        for name, t_out in e["out"].items():
            where = key_name(name)
            if t_out.size == 0:
                raise MeasureError(f"{what}: no {where} edge")
            t = ck[k] + want[name]
            i = int(np.argmin(np.abs(t_out - t)))
            dev = t_out[i] - t
            if abs(dev) >= T6 / 4:
                raise MeasureError(f"{what}: code {c}'s edge at {where} is {dev * 1e12:.1f} ps "
                                   "from its expected time: an edge lost there")
            paired[name][k] = t_out[i] - ck[k]
    out = dict(e)
    out.update(paired)
    return out


def settle_time(t, v, t0, t1, final, tol):
    """The time from which v stays within tol of final up to t1 (looking from t0 on); fails
    when v is not within tol at t1."""
    sel = (t >= t0) & (t <= t1)
    idx = np.nonzero(sel)[0]
    if idx.size < 2:
        raise MeasureError("settle_time: no samples in the window")
    bad = np.abs(v[idx] - final) > tol
    if bad[-1]:
        raise MeasureError("settle_time: not settled at the window's end")
    if not bad.any():
        return float(t[idx[0]])
    last = idx[np.nonzero(bad)[0][-1]]
    return float(t[last + 1])


def per_code(e, codes, js, ts, first, last, vdd, what="sweep", margin=SWITCH_MARGIN):
    """code -> (dqs_i delay ps, dqs_q - dqs_i ps) from a sweep's edges (analyse's dict), each from
    its clk edge js[n]. Checked from the waveforms for each switch n (n >= 1): it started at least
    CHECK_GAP after the previous code's measured edge passed the nodes `margin` nodes after the
    last chain node whose units the switch changes (reach(); last[b]: bit b's last chain node),
    and the changed bits' code lines (the pin, eb<b> and en<b>: line_levels) settled within
    SET_TOL*vdd at least CHECK_GAP before code n's edge reached the boundary node (the node before
    the first one whose units change). A code whose window fails that check is left out of the
    table and listed in `failed` with the reason. Returns (table, worst margins in s of the codes
    kept: after_prev and before_edge, failed)."""
    out, failed = {}, []
    worst = {"after_prev": np.inf, "before_edge": np.inf}
    t, data = e["t"], e["data"]
    for n, (c, j) in enumerate(zip(codes, js)):
        k = j - 1
        for name in ("i", "q"):
            if name not in e or e[name].size <= k:
                raise MeasureError(f"{what}: no {key_name(name)} edge for code {c} (clk edge {j})")
        bad = []
        if n > 0:
            kp = js[n - 1] - 1
            keys, _ = reach(codes[n - 1], c, last, margin)
            for x in keys:
                if x not in e or e[x].size <= kp or not np.isfinite(e[x][kp]):
                    raise MeasureError(f"{what}: no {key_name(x)} edge for code {codes[n - 1]}")
            x = max(keys, key=lambda y: e[y][kp])
            gap = (ts[n] - CODE_EDGE / 2) - (e["ck"][kp] + e[x][kp])
            if gap < CHECK_GAP:
                bad.append(f"code {codes[n - 1]}'s edge passed {key_name(x)} only "
                           f"{gap * 1e12:.1f} ps before code {c} switched")
            f, ch = boundary(codes[n - 1], c, first)
            if f not in e or e[f].size <= k:
                raise MeasureError(f"{what}: no {NODES[f]} edge for code {c}")
            arrive = e["ck"][k] + e[f][k]
            margin_s = np.inf
            for b in ch:
                bit = (c >> b) & 1
                try:
                    t_set = max(settle_time(t, data[v], ts[n] - CODE_EDGE / 2, arrive,
                                            vdd * level, SET_TOL * vdd)
                                for v, level in line_levels(b, bit))
                except MeasureError:
                    t_set = arrive
                margin_s = min(margin_s, arrive - t_set)
            if margin_s < CHECK_GAP:
                bad.append(f"code {c}'s lines settled only {margin_s * 1e12:.1f} ps before its "
                           f"edge reached {NODES[f]}")
            if not bad:
                worst["before_edge"] = min(worst["before_edge"], margin_s)
                worst["after_prev"] = min(worst["after_prev"], gap)
        if bad:
            failed.append((c, f"{what}: " + "; ".join(bad)))
            continue
        out[c] = (float(e["i"][k] * 1e12), float((e["q"][k] - e["i"][k]) * 1e12))
    return out, worst, failed


def line_levels(b, bit):
    """The saved vectors of bit b's code pin and lines with the level (0 or 1, of vdd) each
    settles to when the bit is `bit`: the pin and en<b> follow it, eb<b> is its inverse."""
    return [(f"v(c{b}_0)", bit), (f"v(xdl_0.eb{b})", 1 - bit), (f"v(xdl_0.en{b})", bit)]


def settle_times(e, codes, js, ts, vdd):
    """For trials and for the settle estimate's fit: per switch and changed bit, (code, bit, its
    new value, settle times in s after the switch's start of the pin, eb<b> and en<b>, each
    within SET_TOL*vdd of its rail), looking up to 2 periods after the switch or up to the next
    switch."""
    t, data = e["t"], e["data"]
    res = []
    for n in range(1, len(codes)):
        for b in range(7):
            if ((codes[n - 1] ^ codes[n]) >> b) & 1:
                bit = (codes[n] >> b) & 1
                t0 = ts[n] - CODE_EDGE / 2
                t1 = min(ts[n] + 2 * T6, t[-1],
                         ts[n + 1] - CODE_EDGE / 2 if n + 1 < len(codes) else t[-1])
                res.append((codes[n], b, bit) + tuple(
                    settle_time(t, data[v], t0, t1, vdd * level, SET_TOL * vdd) - t0
                    for v, level in line_levels(b, bit)))
    return res


# ---------------------------------------------------------------- running

def run_fixed(run_dir, header_path, netlist_path, vdd, code, reuse=False):
    d = os.path.join(run_dir, f"fixed_{code}")
    os.makedirs(d, exist_ok=True)
    text, saves, _ = fixed_deck(code, header_path, netlist_path)
    with open(os.path.join(d, "fixed.cir"), "w") as f:
        f.write(text)
    if not (reuse and os.path.isfile(os.path.join(d, "fixed.txt"))):
        spice.run(os.path.join(d, "fixed.cir"), d, timeout_s=2400)
    e = measure_file(os.path.join(d, "fixed.txt"), saves, vdd, FIXED_EDGES[-1])
    k = [j - 1 for j in FIXED_EDGES]
    for name in ["i", "q"] + list(range(len(NODES))) + list(TAIL_NODES):
        if name not in e or e[name].size < FIXED_EDGES[-1]:
            got = e[name].size if name in e else 0
            raise MeasureError(f"fixed code {code}: {got} edges at {key_name(name)}, "
                               f"{FIXED_EDGES[-1]} wanted")
    di = e["i"][k] * 1e12
    if abs(di[-1] - di[-2]) > SETTLE_TOL_PS:
        raise MeasureError(f"fixed code {code}: dqs_i delay not settled by edge {FIXED_EDGES[-1]} "
                           f"({di[-2]:.3f} then {di[-1]:.3f} ps)")
    d_all = e["i"][:FIXED_EDGES[-1]] * 1e12
    # the code lines' own bounce at a static code (the edges passing the units couple into
    # them), from clk edge FIXED_EDGES[0] on: the settle check's tolerance must lie above it
    t = e["t"]
    late = t >= clk_edge_time(FIXED_EDGES[0])
    bounce = {}
    for b in range(7):
        bit = (code >> b) & 1
        for v, level in line_levels(b, bit)[1:]:
            bounce[v] = float(np.max(np.abs(e["data"][v][late] - vdd * level)) / vdd)
    return {"code": code, "delay_ps": float(di[-1]), "edges_ps": [float(x) for x in di],
            "settled_edge": settled_edge(d_all), "line_bounce": bounce,
            "q_minus_i_ps": float((e["q"][k[-1]] - e["i"][k[-1]]) * 1e12),
            "tau": [float(e[n][k[-1]]) for n in range(len(NODES))],
            "tail": {x: float(e[x][k[-1]]) for x in list(TAIL_NODES) + ["i", "q"]},
            "q": float(e["q"][k[-1]])}


def run_sweep(run_dir, header_path, netlist_path, vdd, codes, plan_args, tag, reuse=False,
              cautious=False, all_nodes=False, expect=None, extra=0):
    """One sweep transient: (table, worst margins, tstop, failed, arrivals) with per_code's
    table, margins and failed codes; arrivals: code -> STAGES arrival times (s) of the codes kept
    (all_nodes only, else empty). With expect (a callable: code -> expected_delays), the measured
    edges are paired by their expected delays (pair_expected) instead of by their order. extra:
    each code held that many periods more before its measured edge (held_longer)."""
    d = os.path.join(run_dir, f"sweep_{tag}")
    os.makedirs(d, exist_ok=True)
    arrival, tq_hi, first, settle, first_edge, margin = plan_args
    text, saves, js, ts, tstop = sweep_deck(codes, header_path, netlist_path, arrival, tq_hi,
                                            first, settle, first_edge, margin, cautious,
                                            all_nodes, extra)
    with open(os.path.join(d, "sweep.cir"), "w") as f:
        f.write(text)
    with open(os.path.join(d, "plan.json"), "w") as f:
        json.dump({"codes": codes, "edges": js, "switch_s": ts, "extra_periods": extra}, f)
    if not (reuse and os.path.isfile(os.path.join(d, "sweep.txt"))):
        # a guard against a hung run only (CPU seconds, catrak.spice.run): with the whole sign-off
        # on 8 cores its ff sweep has taken over 1500 s of wall time
        spice.run(os.path.join(d, "sweep.cir"), d, timeout_s=3000)
    e = measure_file(os.path.join(d, "sweep.txt"), saves, vdd, js[-1], jumps=expect is None)
    if expect is not None:
        e = pair_expected(e, codes, js, expect, f"sweep {tag}")
    table, worst, failed = per_code(e, codes, js, ts, first, last_nodes(arrival.nodes), vdd,
                                    f"sweep {tag}", margin)
    arr = {}
    if all_nodes:
        for c, j in zip(codes, js):
            if c in table:
                k = j - 1
                arr[c] = [float(e[n][k]) for n in range(len(NODES))] + [float(e["i"][k]),
                                                                         float(e["q"][k])]
    return table, worst, tstop, failed, arr


def settled_edge(delay_ps):
    """The first clk edge (2 or later) from which every dqs_i delay of a fixed-code run
    (delay_ps[j - 1]: edge j, up to FIXED_EDGES[-1]) lies within FIRST_TOL_PS of the last."""
    d = np.asarray(delay_ps, dtype=float)
    if d.ndim != 1 or d.size != FIXED_EDGES[-1] or not np.all(np.isfinite(d)):
        raise MeasureError(f"settled_edge: {FIXED_EDGES[-1]} finite delays wanted")
    j = d.size
    while j > 2 and abs(d[j - 2] - d[-1]) <= FIRST_TOL_PS:
        j -= 1
    return j


def structure_extra(first_edge):
    """The periods table()'s sweep holds each code beyond its planned edge (held_longer): none
    where the fixed-code runs settled by clk edge STRUCTURE_SETTLED (first_edge_from), else
    SLOW_EXTRA. A line that settles more slowly (ss with doubled wires: from edge 5) still
    carries a switch's disturbance in the edge planned after it: there the sweep's measured codes
    came within 1.53 ps of fixed-code runs at that edge, within 0.11 ps one period later and
    within 0.023 ps two periods later (notes/rx_dline-interleaved-table.md)."""
    return 0 if int(first_edge) <= STRUCTURE_SETTLED else SLOW_EXTRA


def first_edge_from(ends):
    """The clk edge a sweep's first code is measured at: the latest settled_edge of the fixed-code
    runs (the first code of a range lies between their codes), at most FIRST_EDGE."""
    return min(FIRST_EDGE, max(int(fx["settled_edge"]) for fx in ends))


def check_line_bounce(ends):
    """Fails when a fixed-code run's code line bounces (line_bounce, a share of vdd) by
    BOUNCE_SHARE of SET_TOL or more at its static code: the window check would then read the
    line's bounce as a line still settling. Returns the largest bounce."""
    worst = 0.0
    for fx in ends:
        if not fx.get("line_bounce"):
            raise MeasureError(f"fixed code {fx.get('code')}: no code line read")
        v, x = max(fx["line_bounce"].items(), key=lambda kv: kv[1])
        if not math.isfinite(x) or x >= BOUNCE_SHARE * SET_TOL:
            raise MeasureError(f"fixed code {fx['code']}: {v} bounces by {x * 100:.1f} % of "
                               f"vdd at a static code, not below {BOUNCE_SHARE:.0%} of the "
                               f"settle check's tolerance ({SET_TOL * 100:.0f} %)")
        worst = max(worst, x)
    return worst


def settle_estimates(lines, ends):
    """Planned settle time of each bit's lines (unit_map's lines), either way: SETTLE_STAGES
    stages of the line at code 0 plus SETTLE_PER_LOAD stages for each fin of load (its gate fins
    and SETTLE_WIRE_FINS for its wire) per fin of its driver's weaker device, summed over eb<b>
    and en<b> (in the cell the weaker ones drive the bit turning off: eb<b>'s PMOS, en<b>'s
    NMOS). A bit without units: SETTLE_STAGES."""
    stage = (ends[0]["tau"][32] - ends[0]["tau"][0]) / 32
    out = {}
    for b in range(7):
        k = 0.0
        if b in lines:
            k = sum((lines[b][ln]["load"] + SETTLE_WIRE_FINS) /
                    min(lines[b][ln]["p"], lines[b][ln]["n"]) for ln in CODE_LINES)
        out[b] = stage * (SETTLE_STAGES + SETTLE_PER_LOAD * k)
    return out


def split(codes, jobs, plan_args):
    """Contiguous ranges of codes with about equal simulated time each (from the plan)."""
    js, _, _ = plan(codes, *plan_args)
    w = np.diff(np.concatenate([js, [js[-1] + 3]])).astype(float)
    cum = np.cumsum(w)
    parts, start = [], 0
    for p in range(1, jobs):
        cut = int(np.searchsorted(cum, cum[-1] * p / jobs)) + 1
        cut = min(max(cut, start + 2), len(codes) - 2 * (jobs - p))
        if cut <= start:
            continue
        parts.append(codes[start:cut])
        start = cut
    parts.append(codes[start:])
    return [p for p in parts if len(p) >= 1]


def sweep(run_dir, header_path, netlist_path, corner, codes=range(N_CODES), jobs=2, vdd=None,
          reuse=False, progress=None, all_nodes=False, margin=SWITCH_MARGIN):
    """All the bench's runs at one corner; returns the delay table and the figures.

    delay_ps[i] belongs to codes[i] (consecutive codes, ascending). The figures (step_max_ps,
    range_ps, reversals) are taken over the codes run; range_ps is last minus first. reuse: read
    the data files a previous run left in run_dir instead of simulating (for re-analysis).
    all_nodes: every line node saved, and each code's arrivals (STAGES, s after its clk edge)
    in the result as arrivals_s (for checks of table(); the saves change no solution). margin:
    the switch rule's margin in nodes (SWITCH_MARGIN; another only for trials). Every caller
    simulates its own sweep: nothing is taken from another bench's run."""
    codes = [int(c) for c in codes]
    if vdd is None:
        vdd = float(spice.corner(corner)["vdd"])
    return _sweep(run_dir, header_path, netlist_path, corner, codes, jobs, vdd, reuse,
                  all_nodes=all_nodes, margin=margin)


def table(run_dir, header_path, netlist_path, corner, jobs=2, vdd=None, reuse=False,
          progress=None, context=CONTEXT, margin=SWITCH_MARGIN):
    """The characterisation's delay table of all 128 codes at one corner, from fewer runs.

    The fixed-code runs at codes 0 and 127 as in sweep(), then one sweep transient of the codes of
    structure_codes(nodes, context) with every line node saved, and every code's dqs_i and dqs_q
    delays from stage_sum(..., context) (a measured code keeps its own). Returns sweep()'s dict
    (delay_ps and q_minus_i_by_code_ps for all 128 codes, the figures over them) with
    table_from, measured_codes and, by code, the number of measured codes its stages came from.
    Its accuracy against the 128-code sweep: notes/rx_dline-interleaved-table.md. Where the
    fixed-code runs settle only after clk edge STRUCTURE_SETTLED, each code of the sweep is held
    SLOW_EXTRA periods longer before its measured edge (structure_extra)."""
    if vdd is None:
        vdd = float(spice.corner(corner)["vdd"])
    return _sweep(run_dir, header_path, netlist_path, corner, list(range(N_CODES)), jobs, vdd,
                  reuse, structure=True, context=context, margin=margin)


def _sweep(run_dir, header_path, netlist_path, corner, codes, jobs, vdd, reuse, structure=False,
           context=CONTEXT, all_nodes=False, margin=SWITCH_MARGIN):
    t0 = time.time()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if len(codes) < 2 or any(b - a != 1 for a, b in zip(codes, codes[1:])) or \
            codes[0] < 0 or codes[-1] > N_CODES - 1:
        raise MeasureError("codes must be 2 or more consecutive codes in 0..127")
    if structure and codes != list(range(N_CODES)):
        raise MeasureError("the table from fewer codes is made for all 128 codes")
    run_dir, header_path, netlist_path = (os.path.abspath(x) for x in
                                          (run_dir, header_path, netlist_path))
    os.makedirs(run_dir, exist_ok=True)
    nodes, lines = unit_map(netlist_path)
    first = {b: (min(nodes[b]) if nodes[b] else 1) for b in range(7)}
    jobs = max(1, int(jobs))
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        ends = list(ex.map(lambda c: run_fixed(run_dir, header_path, netlist_path, vdd, c, reuse),
                           [0, N_CODES - 1]))
        check_line_bounce(ends)
        settle = settle_estimates(lines, ends)
        plan_args = (Arrival(ends[0]["tau"], ends[1]["tau"], nodes, ends[0]["tail"],
                             ends[1]["tail"]), ends[1]["q"], first, settle,
                     first_edge_from(ends), margin)
        expect = None
        # a line that settles slowly from a disturbance (the fixed-code runs settled only from
        # edge STRUCTURE_SETTLED + 1 on: ss with doubled wires, edge 5) keeps a switch's
        # disturbance in the edge planned after it: each code is held SLOW_EXTRA periods more
        extra = structure_extra(plan_args[4]) if structure else 0
        if structure:
            parts = [structure_codes(nodes, context)]
            # its steps change several bits at once: an edge inside the line may move by more
            # than half a period (86.6 ps at ss with doubled wires, 117 -> 106 on the cell with
            # its units on stretches), so its measured edges are paired by their expected delays
            expect = lambda c: expected_delays(plan_args[0], ends, c)     # noqa: E731
        else:
            parts = split(codes, min(jobs, SWEEP_RANGES), plan_args)
        res = list(ex.map(lambda a: run_sweep(run_dir, header_path, netlist_path, vdd, a[1],
                                              plan_args, str(a[0]), reuse,
                                              all_nodes=structure or all_nodes, expect=expect,
                                              extra=extra),
                          enumerate(parts)))
        # codes whose window failed its check: once more, each held longer (cautious plan)
        redo = sorted(c for r in res for c, _ in r[3])
        repaired = []
        if redo:
            rparts = [redo[i::jobs] for i in range(jobs) if redo[i::jobs]]
            rres = list(ex.map(lambda a: run_sweep(run_dir, header_path, netlist_path, vdd, a[1],
                                                   plan_args, f"repair{a[0]}", reuse, True,
                                                   structure or all_nodes, expect, extra),
                               enumerate(rparts)))
            still = [why for r in rres for _, why in r[3]]
            if still:
                raise MeasureError("window check failed again in the repair sweep: " + still[0])
            res += rres
            repaired = redo
    table = {}
    for tab, _, _, _, _ in res:
        table.update(tab)
    want = parts[0] if structure else codes
    missing = [c for c in want if c not in table]
    if missing:
        raise MeasureError(f"no figure for codes {missing[:5]}")
    for fx in ends:
        if fx["code"] in table:
            dev = table[fx["code"]][0] - fx["delay_ps"]
            if abs(dev) > FIXED_TOL_PS:
                raise MeasureError(f"sweep and fixed-code run differ by {dev:.3f} ps at code "
                                   f"{fx['code']}")
    measured = sorted(table)
    arr = {}
    for r in res:
        arr.update(r[4])
    if structure:
        pred, used = stage_sum(arr, nodes, codes, context)
        table = {c: (pred[c][0] * 1e12, (pred[c][1] - pred[c][0]) * 1e12) for c in codes}
    delay = [table[c][0] for c in codes]
    qmi = [table[c][1] for c in codes]
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = {"corner": corner, "codes": codes, "delay_ps": delay,
           "measured": "dqs_i rising vdd/2 crossing minus the causing clk rising vdd/2 crossing "
                       "at rx_dline's clk pin (ps), one edge a code",
           "q_minus_i_ps": float(np.mean(qmi)),
           "q_minus_i_min_ps": float(np.min(qmi)), "q_minus_i_max_ps": float(np.max(qmi)),
           "q_minus_i_by_code_ps": qmi,
           "fixed": [{k: v for k, v in fx.items() if k in ("code", "delay_ps", "edges_ps",
                                                           "q_minus_i_ps", "settled_edge",
                                                           "line_bounce")}
                     for fx in ends],
           "line_bounce_pct": 100 * max(max(fx["line_bounce"].values()) for fx in ends),
           "first_edge": plan_args[4],
           "fixed_minus_sweep_ps": {str(fx["code"]): fx["delay_ps"] - table[fx["code"]][0]
                                    for fx in ends if fx["code"] in table},
           "window_margin_ps": {"after_prev": min(r[1]["after_prev"] for r in res) * 1e12,
                                "before_edge": min(r[1]["before_edge"] for r in res) * 1e12},
           "switch_margin_nodes": margin,
           "repaired_codes": repaired,
           "ranges": [[p[0], p[-1]] for p in parts],
           "cpu_s": (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime),
           "wall_s": time.time() - t0,
           "sim_ns": [r[2] * 1e9 for r in res],
           "source": f"transistors: catrak.dline, corner {corner}"}
    out["table_from"] = (f"{len(measured)} codes (context {context})" if structure else
                         "every code")
    if structure and extra:
        out["table_from"] += (f", each measured {extra} periods after its planned edge (the "
                              f"fixed-code runs settled from clk edge {plan_args[4]} on, after "
                              f"edge {STRUCTURE_SETTLED})")
    out["extra_periods"] = extra
    if structure:
        out["measured"] = ("as sweep()'s, at the measured codes; every other code's delay a sum "
                           "of their stage delays (catrak.dline.stage_sum)")
        out["measured_codes"] = measured
        out["stage_sources_by_code"] = [used[c] for c in codes]
    if all_nodes and not structure:
        out["arrivals_s"] = {str(c): arr[c] for c in sorted(arr)}
    out.update(figures(delay))
    with open(os.path.join(run_dir, "dline.json"), "w") as f:
        json.dump(out, f, indent=1)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice runs at once (default: catrak.spice.default_jobs(), the cores; "
                         "the sweep itself is SWEEP_RANGES transients)")
    ap.add_argument("--codes", default="0-127", help="a range lo-hi (for trials)")
    ap.add_argument("--out", default=None, help="run folder (default build/dline/CORNER)")
    ap.add_argument("--wirescale", type=float, default=None, help="by hand only")
    ap.add_argument("--reanalyse", action="store_true",
                    help="read the run folder's data files again instead of simulating")
    ap.add_argument("--switch-margin", type=int, default=SWITCH_MARGIN,
                    help="the switch rule's margin in nodes (for trials; the bench's is "
                         "SWITCH_MARGIN)")
    ap.add_argument("--all-nodes", action="store_true",
                    help="save every line node and write each code's arrivals to dline.json "
                         "(for checks of the characterisation's table)")
    args = ap.parse_args(argv)
    spice.behind_flow()
    args.jobs = spice.limit_jobs(args.jobs)
    lo, hi = (int(x) for x in args.codes.split("-"))
    run_dir, header_path, netlist_path, vdd = spice.bench_inputs(
        args.corner, os.path.join(spice.ROOT, "build", "dline", args.corner),
        out=None if os.environ.get("SIGNOFF_HEADER") else args.out, wirescale=args.wirescale,
        cells=("rx_dline", "rx_dqs_spine", "dqs_dist"))
    r = sweep(run_dir, header_path, netlist_path, args.corner, range(lo, hi + 1), args.jobs, vdd,
              args.reanalyse, progress=spice.Progress(run_dir, "dline", args.corner),
              all_nodes=args.all_nodes, margin=args.switch_margin)
    d = r["delay_ps"]
    print(f"step_max_ps = {r['step_max_ps']:.4f}")
    print(f"step_min_ps = {r['step_min_ps']:.4f}")
    print(f"step_max_at_code = {r['step_max_at']}")
    print(f"range_ps = {r['range_ps']:.4f}")
    print(f"reversals = {r['reversals']}")
    print(f"q_minus_i_ps = {r['q_minus_i_ps']:.4f}")
    print(f"q_minus_i_spread_ps = {r['q_minus_i_max_ps'] - r['q_minus_i_min_ps']:.4f}")
    print(f"delay_first_ps = {d[0]:.4f}")
    print(f"delay_last_ps = {d[-1]:.4f}")
    for k, v in r["fixed_minus_sweep_ps"].items():
        print(f"fixed_minus_sweep_code{k}_ps = {v:.4f}")
    print(f"line_bounce_pct = {r['line_bounce_pct']:.2f}")
    print(f"window_margin_after_ps = {r['window_margin_ps']['after_prev']:.1f}")
    print(f"window_margin_before_ps = {r['window_margin_ps']['before_edge']:.1f}")
    print(f"codes = {len(d)}")
    print(f"repaired_codes = {len(r['repaired_codes'])}")
    print(f"cpu_s = {r['cpu_s']:.1f}")
    print(f"wall_s = {r['wall_s']:.1f}")
    for ln in spice.cost_lines(run_dir):
        print(ln)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as err:
        print(f"dline: {err}", file=sys.stderr)
        sys.exit(2)
