"""The dline_live bench: the delay line's code stepped by one while the strobe runs, and the moves
of the cki and ckib edges that the steps cause.

    python3 -m catrak.dline_live --corner C [--out DIR] [--wirescale W]
    python3 -m catrak.dline_live --corner C --phase-sweep A      (by hand: A <-> A+1 at every phase)

Under signoff (bench `dline_live`) the corner header and the cells (rx_dline, rx_dqs_spine,
dqs_dist) come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR; by
hand the header is written from the locked corner and the cells come from cells/.

The tracking loop steps rx_dline's code by one while data flows, at any phase of the strobe, and
the line holds one to three strobe edges while it does. Such a step should move the strobe by about
one delay step. The dline bench holds each code static or measures only edges launched after a
code has settled; this bench measures every edge around a step.

Set-up (plain ngspice, one thread, `tran 1p` with a 1 ps maximum step, the operating point by
source stepping as in catrak.dline, `rusage all` before quit): the clock of catrak.dline (an ideal
PWL with 20 ps edges, a first pulse 2.5 periods wide, then 6 GHz) behind 50 ohm into the inverter
pair like dqs_buf's output stage (dline.clock_driver), then rx_dline's clk pin; each code pin
through 1 kohm with 0.15 fF * cscale * wirescale on the pin, from a PWL source with 10 ps edges,
all seven bits switching at the same instant; dqs_i and dqs_q into rx_dqs_spine, its fifteen other
tap pairs each loaded by dline.CTAP_F * cscale, tap 3 (ti3, tq3) straight into one dqs_dist whose
cki, ckib and ckq carry 3.5, 2 and 1.5 fF * cscale. In the lane the bit's read deskew rx_dskw sits
between tap 3 and dqs_dist; at a static deskew code it is a fixed delay, so it is left out here
(198 devices fewer a deck). The bench reads only the cells' pins: the clk pin (the driver's output)
and cki and ckib.

Schedule: PAIRS, each a pair a <-> a + 1 stepped STEPS_PER_PAIR times, up and down in turn
(a -> a+1, a+1 -> a, ...; `--steps-per-pair` by hand); between pairs the code jumps to the next
pair's a (not measured). Every event (step or jump) comes the hold of the event before it (whole
periods) plus ADVANCE (T/8) after that event, and a pair's first step PAIR_OFFSET (T/32) more, so
that the 18 steps of two a pair fall on 18 of the 32 phases T/32 apart over the strobe's whole
period (four a pair: 36 steps on 29 phases; `phase_T` in dline_live.json: the step's mid-point
against the clock source's rising mid-point). The pairs run in two transients side by side
(DECKS), each from its first code's DC state.

Holds: two pilot decks side by side (the same circuit at a static code, PILOT_CODES: the lowest and
the highest code of the schedule, clock edges up to PILOT_EDGES, the last two agreeing within
REF_TOL_PS) measure the clk-pin to cki and ckib delay of each edge kind and the driver's delay to
the clk pin. The plan's delay of a code (estimate, delay_at) is the line through the two pilots'
delays, kind by kind, plus MARGIN (the delay is convex in code, so that straight line lies above it
between the pilots: notes/dline-live-bench.md has the check). Each event gets its own hold
(deck_holds): the fewest whole periods for which its window has, for each edge kind, a planned clean
edge: launched at the clk pin the plan's settle allowance or more after the event's code sources
start to move, its output (at the planned delay of the window's longer code) GAP before the next
event's sources start. The allowance is SETTLE_PER_DELAY times the low pilot's longest delay (the
corner's speed; 68, 89 and 123 ps at ff, tt and ss), never less than SETTLE: at ss, references
launched 61 to 92 ps after a step that switches bit 3, 4 or 6 were up to 0.17 ps off their settled
delay, and from 101 ps on within 0.02 ps (notes/dline-live-bench.md). A window's check reads only
its own start and end, so each hold is the fewest for its event whatever the others are. A deck's
first event comes after the outputs of clk edge START_EDGE at the planned delay of its first code,
GAP before its sources start.

Measured (measure(), from the data alone): edges at vdd/2 with full-swing arming (dline.edges) at
the clk pin and at cki and ckib; the four edge kinds KINDS: cki rising and ckib falling (from a
rising clk edge), cki falling and ckib rising (from a falling one). Each event's window runs from
its code sources' start to the next event's. The edges before the first event (a static code from
DC) are paired with the clk edges in order (dline.pair); the last of them is the first event's
reference. In every later window each output edge is paired with the clk-pin edge of its direction
whose crossing plus the expected delay is nearest (within T/2): the expected delay is the window's
reference delay (after a jump, the reference plus the jump's codes times the slope between the
deck's first code and the pilot at the highest code). A clk edge that an earlier window's edge took,
or a second output edge on one clk edge (the farther from the expected time), makes an extra edge; a
clk edge with no output edge is a missing edge (counted in the first window whose end comes after
its expected output); a vdd/2 crossing pair of cki or ckib that does not reach 80 % (a high pulse)
or 20 % (a low pulse) of vdd between its two crossings is a runt. The reference of an event is the
last paired edge of that kind whose output crossing came before the event's code sources started to
move; the move of an edge is its delay (output crossing less its clk-pin crossing) less the
reference delay of its kind, over every edge of every kind from the step to the next event. After
the run every reference is checked: launched SETTLE or more after the previous event's sources
started (clk edge START_EDGE or later for the first), and the references of one code within a pair
(its steps' and the next event's) agree within REF_TOL_PS; a reference that fails either is not
settled and the bench fails.

Prints `name = number` lines: move_max_ps (the largest |move| over every step and edge kind),
move_max_signed_ps, move_max_from and move_max_to (its step's codes), move_max_phase_T,
static_step_max_ps (the largest |settled delay after the step less the reference before|, the code
step itself), runts, missing_edges, extra_edges, edge_faults (their sum), steps (steps measured),
cki_period_min_ps and cki_period_max_ps (consecutive cki rising edges, the later one in a step's
window), ref_spread_max_ps, plan_settle_ps (the plan's settle allowance), hold_periods_min,
hold_periods_max and hold_periods_sum (the holds used, whole periods, over both decks), the pilots'
delays (pilot_KIND_ps at the highest code, pilot_low_KIND_ps at the lowest), and the ngspice cost
lines (catrak.spice.cost_lines); a line `move_max_at: ...` names the worst step, its kind and phase.
dline_live.json in the run folder holds every step's figures. By hand, `--phase-sweep A`
(phase_sweep) replaces the schedule by the one pair A <-> A+1, PHASES times, so that its up and its
down step each fall once on every phase, in four decks two at a time; the pilots sit at A and
A + 1, each PILOT_TAIL long; the rules and figures are the same. Exits 2 when ngspice fails, a vector
is missing or garbled, a reference is not settled, or nothing is measured; a step that loses or adds
edges still gives its figures.
"""
import argparse
import bisect
import concurrent.futures as cf
import json
import math
import os
import sys
import time

import numpy as np

from . import dline, spice

T6 = dline.T6
PAIRS = (7, 8, 15, 25, 31, 47, 63, 91, 95)
STEPS_PER_PAIR = 2              # a -> a+1, a+1 -> a (each event costs 3 to 5 periods of the
                                # decks; four a pair, 36 steps: `--steps-per-pair 4`, notes/dline-live-bench.md)
DECKS = ((0, 5), (5, 9))        # pair index ranges, one transient each (run side by side)
PILOT_CODES = (min(PAIRS), max(PAIRS) + 1)   # pilots at the schedule's lowest and highest code
PILOT_CODE = PILOT_CODES[1]     # the highest: the longest delays (a jump's slope in measure())
PILOT_EDGES = 4                 # the pilot measures clock edges up to this one ...
PILOT_TAIL = 0.85e-9            # ... and runs this long past its falling source edge,
PILOT_TAIL_LOW = 0.5e-9         # at the lowest code this long (its delays: 0.17 to 0.31 ns)
PHASES = 32                     # phases in units of T/32:
ADVANCE_U = 4                   # each event's phase against the clock, T/8 after the one before,
PAIR_OFFSET_U = 1               # a pair's first step T/32 more
ADVANCE = ADVANCE_U * T6 / PHASES
CODE_EDGE = dline.CODE_EDGE     # code sources' edges (10 ps), then 1 kohm into the pins
SETTLE = 60e-12                 # every reference launched this long after the sources start
SETTLE_PER_DELAY = 0.4          # the plan's settle allowance: this times the lowest code's delay
GAP = 10e-12                    # a planned reference output this long before the next event
START_EDGE = 4                  # the first reference comes from clk edge 4 or later (from DC)
MARGIN = 2e-12                  # the plan's allowance on the pilots' line (see the notes)
REF_TOL_PS = 0.1                # references of one code within a pair agree within this
END_TAIL = 30e-12               # a deck runs this long past its last window's end
LO, HI = 0.2, 0.8               # full swing (of vdd) for edges and runts
SAVES = ["v(ck_0)", "v(cki_0)", "v(ckib_0)"]
# name, signal, output rising, caused by a rising clk edge
KINDS = (("cki_rise", "v(cki_0)", True, True), ("cki_fall", "v(cki_0)", False, False),
         ("ckib_rise", "v(ckib_0)", True, False), ("ckib_fall", "v(ckib_0)", False, True))
KIND_NAMES = tuple(k[0] for k in KINDS)


class MeasureError(spice.SpiceError):
    pass


# ---------------------------------------------------------------- schedule

def events(pairs=PAIRS, steps_per_pair=None):
    """The schedule's events in order: each pair's steps (steps_per_pair, default STEPS_PER_PAIR,
    up and down in turn), and between pairs the jump to the next pair's a. Each a dict: pair
    (index), step (0, 1, ...; None for a jump), frm, to, measured, phase (s, in [0, T6): the
    event's mid-point against the clock source's rising mid-point)."""
    n_steps = STEPS_PER_PAIR if steps_per_pair is None else int(steps_per_pair)
    if n_steps < 1:
        raise MeasureError(f"steps a pair: {steps_per_pair} (at least 1)")
    out = []
    u = 0                 # the phase in PHASE_UNITs
    for p, a in enumerate(pairs):
        for i in range(n_steps):
            if out:
                u += ADVANCE_U + (PAIR_OFFSET_U if i == 0 else 0)
            frm, to = (a, a + 1) if i % 2 == 0 else (a + 1, a)
            out.append({"pair": p, "step": i, "frm": frm, "to": to, "measured": True,
                        "phase": (u % PHASES) * T6 / PHASES})
        if p + 1 < len(pairs):
            u += ADVANCE_U
            out.append({"pair": p, "step": None, "frm": out[-1]["to"], "to": pairs[p + 1],
                        "measured": False, "phase": (u % PHASES) * T6 / PHASES})
    for e in out:
        if not (0 <= e["frm"] <= 127 and 0 <= e["to"] <= 127):
            raise MeasureError(f"code outside 0..127 in the schedule: {e['frm']} -> {e['to']}")
    return out


def deck_events(evs, lo, hi):
    """The events of pairs lo..hi-1 (a deck): their steps and the jumps between them."""
    return [dict(e) for e in evs if lo <= e["pair"] < hi and
            (e["step"] is not None or e["pair"] + 1 < hi)]


def clk_src(j, rising=True):
    """Mid-point of the j-th rising (or falling) clock source edge (j = 1: the wide pulse)."""
    if rising:
        return dline.clk_edge_time(j)
    return dline.T_REG - T6 / 2 if j == 1 else dline.T_REG + (j - 2) * T6 + T6 / 2


def first_time(e0, t_first_min):
    """The first time T_REG + m * T6 + e0's phase at or after t_first_min."""
    m = math.ceil((t_first_min - dline.T_REG - e0["phase"]) / T6 - 1e-9)
    return dline.T_REG + m * T6 + e0["phase"]


def advance(evs, k):
    """The phase advance from event k to the next (ADVANCE after the last: the window's end)."""
    if k + 1 < len(evs):
        return (evs[k + 1]["phase"] - evs[k]["phase"]) % T6
    return ADVANCE


def place(evs, holds, t_first_min):
    """Event times for a deck: the first event at first_time(t_first_min), each next one its
    predecessor's hold (whole periods; holds: one for each event, or one number for all) plus its
    phase advance later. Sets t (the code sources' mid-point), s (their start) and hold of each
    event; returns s_end, the last window's end (the last hold plus ADVANCE after the last event,
    as if one more event followed), and the deck's stop time."""
    if isinstance(holds, int):
        holds = [holds] * len(evs)
    if len(holds) != len(evs):
        raise MeasureError(f"{len(holds)} holds for {len(evs)} events")
    t = first_time(evs[0], t_first_min)
    for k, e in enumerate(evs):
        if k:
            t += holds[k - 1] * T6 + advance(evs, k - 1)
        e["t"] = t
        e["s"] = t - CODE_EDGE / 2
        e["hold"] = int(holds[k])
    s_end = t + holds[-1] * T6 + ADVANCE - CODE_EDGE / 2
    return s_end, s_end + END_TAIL


def estimate(pilots, margin=MARGIN, settle=None):
    """The plan's delay model from the pilots (a dict code -> pilot_figures' dict, two codes):
    each kind's delay linear in code between the two, plus margin (s); the driver's delay to the
    clk pin in each direction as its range over the two pilots, the earlier and the later; and
    the plan's settle allowance (s): settle, or
    SETTLE_PER_DELAY times the lower code's longest delay (the corner's speed), SETTLE or more."""
    if len(pilots) != 2:
        raise MeasureError(f"the delay estimate needs pilots at two codes, not {len(pilots)}")
    lo, hi = sorted(pilots)
    if settle is None:
        settle = max(SETTLE, SETTLE_PER_DELAY * max(pilots[lo]["delay_s"].values()))
    return {"codes": (lo, hi), "margin_s": margin, "settle_s": settle,
            "delay_s": {n: (pilots[lo]["delay_s"][n], pilots[hi]["delay_s"][n])
                        for n in KIND_NAMES},
            "pin_s": {d: tuple(sorted((pilots[lo]["pin_s"][d], pilots[hi]["pin_s"][d])))
                      for d in ("rise", "fall")}}


def delay_at(est, name, code):
    """The planned delay (s) of kind name at a code: the pilots' line plus the margin. Codes
    outside the two pilots' fail: the schedule's codes lie between them."""
    lo, hi = est["codes"]
    if not lo <= code <= hi:
        raise MeasureError(f"code {code} outside the pilots' codes {lo}..{hi}")
    d0, d1 = est["delay_s"][name]
    return d0 + (d1 - d0) * (code - lo) / (hi - lo) + est["margin_s"]


def window_short(e, end, est):
    """How far (s) the planned clean edges of event e's window miss its end (<= 0: none does), and
    the kind that misses most. For each kind: the first clk edge of its direction launched the
    plan's settle allowance (est["settle_s"]) or more after the window's start (the clk pin's
    crossing, the source edge plus the driver's delay, at the earlier of its range), its output (the
    crossing at the later of the driver's range plus the planned delay of the window's longer code)
    GAP before end."""
    code = max(e["frm"], e["to"])
    worst = None
    for name, _, _, rise in KINDS:
        d = delay_at(est, name, code)
        pin_lo, pin_hi = est["pin_s"]["rise" if rise else "fall"]
        # the first clk edge of this direction at or after the window's start + the allowance
        t0 = e["s"] + est["settle_s"] - pin_lo
        base = clk_src(2, rise)
        j = max(0, math.ceil((t0 - base) / T6 - 1e-9))
        short = base + j * T6 + pin_hi + d + GAP - end
        if worst is None or short > worst[0]:
            worst = (short, name)
    return worst


def plan_ok(evs, s_end, est, why=None):
    """Whether every window of a placed deck has, for each kind, a planned clean edge
    (window_short)."""
    ends = [e["s"] for e in evs[1:]] + [s_end]
    for e, end in zip(evs, ends):
        short, name = window_short(e, end, est)
        if short > 0:
            if why is not None:
                why.append(f"{name} at {e['frm']}->{e['to']}: {short * 1e12:.1f} ps short")
            return False
    return True


def first_event_min(est, code):
    """The earliest mid-point of a deck's first event: every kind's output of clk edge
    START_EDGE (at the planned delay of the deck's first code) GAP before the code sources
    start."""
    t = 0.0
    for name, _, _, rise in KINDS:
        c = clk_src(START_EDGE, rise) + est["pin_s"]["rise" if rise else "fall"][1]
        t = max(t, c + delay_at(est, name, code))
    return t + GAP + CODE_EDGE / 2


def hold_max(est, code):
    """Periods that always leave a clean edge at a code: the settle allowance, a whole period's
    wait for the next clk edge, the driver's and the planned delay and GAP."""
    d = max(delay_at(est, n, code) for n in KIND_NAMES) + max(p[1] for p in est["pin_s"].values())
    return math.ceil((est["settle_s"] + T6 + d + GAP) / T6 - 1e-9)


def deck_holds(evs, est):
    """The holds of a deck's events, in order: each the fewest whole periods (1 or more) after
    which, with its phase advance, the event's window has a planned clean edge of every kind
    (window_short). A window's check reads only its own start and end, so each hold is the
    fewest for its event whatever the others are. Returns (holds, t_first_min)."""
    t_min = first_event_min(est, evs[0]["frm"])
    t = first_time(evs[0], t_min)
    holds = []
    for k, e in enumerate(evs):
        e = dict(e, s=t - CODE_EDGE / 2)
        adv = advance(evs, k)
        top = hold_max(est, max(e["frm"], e["to"]))
        for n in range(1, top + 1):
            if window_short(e, e["s"] + n * T6 + adv, est)[0] <= 0:
                break
        else:
            raise MeasureError(f"no hold up to {top} periods leaves a clean edge of each kind "
                               f"after {e['frm']}->{e['to']}")
        holds.append(n)
        t += n * T6 + adv
    return holds, t_min


def plan(est, pairs=PAIRS, decks=DECKS, steps_per_pair=None):
    """Each deck's holds and placed events from the delay estimate (estimate()): every event's
    own fewest hold (deck_holds). Returns [(events, s_end, tstop), ...], one for each deck; each
    event carries its hold."""
    evs = events(pairs, steps_per_pair)
    out = []
    for lo, hi in decks:
        de = deck_events(evs, lo, hi)
        holds, t_min = deck_holds(de, est)
        s_end, tstop = place(de, holds, t_min)
        why = []
        if not plan_ok(de, s_end, est, why):
            raise MeasureError(f"the plan leaves a window without a clean edge ({why[-1]})")
        out.append((de, s_end, tstop))
    return out


# ---------------------------------------------------------------- decks

def live_block(tag, code_nodes):
    """The clock driver (dline.clock_driver), the code pins' 1 kohm and wire, rx_dline, the
    spine with its fifteen other taps loaded and tap 3 into one dqs_dist with its loads."""
    s = dline.clock_driver(tag)
    for b in range(7):
        s += (f"Rc{b}_{tag} c{b}_{tag} {code_nodes[b]} 1k\n"
              f"Cwc{b}_{tag} c{b}_{tag} 0 {{0.15f*cscale*wirescale}}\n")
    s += (f"Xdl_{tag} ck_{tag} " + " ".join(f"c{b}_{tag}" for b in range(7)) +
          f" i_{tag} q_{tag} vdd_src 0 rx_dline\n")
    taps = " ".join([f"ti{k}_{tag}" for k in range(16)] + [f"tq{k}_{tag}" for k in range(16)])
    s += f"Xsp_{tag} i_{tag} q_{tag} {taps} vdd_src 0 rx_dqs_spine\n"
    for k in range(16):
        if k == 3:
            continue
        for ph in "iq":
            s += f"Ct{k}{ph}_{tag} t{ph}{k}_{tag} 0 {{{dline.CTAP_F}*cscale}}\n"
    s += (f"Xds_{tag} ti3_{tag} tq3_{tag} cki_{tag} ckib_{tag} ckq_{tag} vdd_src 0 dqs_dist\n"
          f"Clki_{tag} cki_{tag} 0 {{3.5f*cscale}}\n"
          f"Clkib_{tag} ckib_{tag} 0 {{2f*cscale}}\n"
          f"Clkq_{tag} ckq_{tag} 0 {{1.5f*cscale}}\n")
    return s


def pilot_tstop(code=PILOT_CODE, tail=None):
    """The pilot's stop time: PILOT_TAIL past its last falling source edge (PILOT_TAIL_LOW for the
    schedule's lowest code, PILOT_CODES[0]), or `tail` where given."""
    if tail is None:
        tail = PILOT_TAIL_LOW if code == PILOT_CODES[0] else PILOT_TAIL
    return clk_src(PILOT_EDGES, False) + tail


def pilot_deck(header_path, netlist_path, code=PILOT_CODE, tail=None):
    """The pilot: the circuit at a static code, clock edges up to PILOT_EDGES and their outputs."""
    nodes = ["hi" if (code >> b) & 1 else "0" for b in range(7)]
    tstop = pilot_tstop(code, tail)
    body = ("Vcode hi 0 {vdd}\n" + dline.clock_pwl("Vclk", "ck_src", tstop, None) +
            live_block("0", nodes))
    return dline.deck_text(f"catrak.dline_live pilot: rx_dline at code {code}", header_path,
                           netlist_path, body, tstop, SAVES, "pilot.txt")


def step_deck(evs, tstop, header_path, netlist_path):
    """A deck of the schedule: the code sources step through the events (all seven bits at each
    event's mid-point, CODE_EDGE ramps) from the first event's code, held from DC."""
    codes = [evs[0]["frm"]] + [e["to"] for e in evs]
    ts = [0.0] + [e["t"] for e in evs]
    body = (dline.clock_pwl("Vclk", "ck_src", tstop, None) + dline.code_sources(codes, ts) +
            live_block("0", [f"cs{b}" for b in range(7)]))
    steps = " ".join(f"{e['frm']}->{e['to']}" for e in evs)
    return dline.deck_text(f"catrak.dline_live: rx_dline code steps {steps}", header_path,
                           netlist_path, body, tstop, SAVES, "live.txt")


# ---------------------------------------------------------------- measurements (tested)

def _clock(data, vdd):
    """Rising and falling clk-pin crossings; fails when the regular clock edges are not T6 apart
    (within 1 ps) or fewer than two of each."""
    t = data["time"]
    cr = dline.edges(t, data["v(ck_0)"], vdd, True, LO, HI)
    cf_ = dline.edges(t, data["v(ck_0)"], vdd, False, LO, HI)
    for name, c in (("rising", cr), ("falling", cf_)):
        if c.size < 3:
            raise MeasureError(f"clk pin: {c.size} {name} edges")
        if np.any(np.abs(np.diff(c[1:]) - T6) > 1e-12):
            raise MeasureError(f"clk pin: {name} edges not one period apart")
    return cr, cf_


def pilot_figures(data, vdd):
    """The pilot's delays (s) by kind (edge PILOT_EDGES, paired in order from DC; edge
    PILOT_EDGES - 1 must agree within REF_TOL_PS) and the clock driver's delay (s) from the source
    mid-point to the clk pin's crossing, rising and falling."""
    cr, cf_ = _clock(data, vdd)
    t = data["time"]
    delay = {}
    for name, sig, out_rise, rise in KINDS:
        o = dline.edges(t, data[sig], vdd, out_rise, LO, HI)
        c = cr if rise else cf_
        d = dline.pair(c, o, T6, f"pilot {name}")
        if d.size < PILOT_EDGES:
            raise MeasureError(f"pilot {name}: {d.size} edges, {PILOT_EDGES} wanted")
        dev = abs(d[PILOT_EDGES - 1] - d[PILOT_EDGES - 2]) * 1e12
        if dev > REF_TOL_PS:
            raise MeasureError(f"pilot {name}: not settled by clk edge {PILOT_EDGES} "
                               f"({dev:.3f} ps from the edge before)")
        delay[name] = float(d[PILOT_EDGES - 1])
    pin = {"rise": float(cr[1] - clk_src(2, True)), "fall": float(cf_[1] - clk_src(2, False))}
    return {"delay_s": delay, "pin_s": pin}


def runts(t, v, vdd, lo=LO, hi=HI):
    """Times of the first crossing of each runt: a pair of consecutive vdd/2 crossings between
    which v does not reach hi * vdd (a high pulse) or lo * vdd (a low pulse)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(v, dtype=float) / vdd - 0.5
    if t.ndim != 1 or t.shape != x.shape or t.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("runts: time and signal must be equal finite 1-d arrays")
    k = np.nonzero(np.sign(x[:-1]) * np.sign(x[1:]) < 0)[0]
    k = k[np.sign(x[k + 1]) != 0]
    out = []
    for a, b in zip(k[:-1], k[1:]):
        seg = x[a + 1:b + 1]
        up = x[a + 1] > 0
        if (up and seg.max() < hi - 0.5) or (not up and seg.min() > lo - 0.5):
            f = -x[a] / (x[a + 1] - x[a])
            out.append(t[a] + f * (t[a + 1] - t[a]))
    return np.array(out)


def _window(bounds, tt):
    """Index w of the window [bounds[w], bounds[w + 1]) holding time tt (-1 before the first)."""
    return bisect.bisect_right(bounds, tt) - 1


def measure(data, evs, s_end, vdd, pilot, pilot_code=PILOT_CODE):
    """A deck's figures from its waveforms (dict of 'time' and SAVES) and its placed events (each
    with s, t, frm, to, measured, pair, step, phase); pilot: pilot_figures' dict of the pilot at
    the schedule's highest code, pilot_code (a jump's expected delay follows the slope from the
    deck's first code to it). Returns
    {"steps": [one dict a measured step], "refs": ..., "cki_periods_ps": [...]}: see the module's
    docstring for the pairing, the counts and the checks. Raises MeasureError when a reference is
    missing or not settled or the clock is garbled."""
    t = data["time"]
    cr, cf_ = _clock(data, vdd)
    E = len(evs)
    bounds = [e["s"] for e in evs] + [s_end, float("inf")]     # windows 0..E-1, E = tail
    code0 = evs[0]["frm"]
    per = {}
    refs = {}
    for name, sig, out_rise, rise in KINDS:
        c = cr if rise else cf_
        o = dline.edges(t, data[sig], vdd, out_rise, LO, HI)
        start = o[o < bounds[0]]
        d0 = dline.pair(c, start, T6, f"{name} before the first step")
        m_ref = start.size - 1
        if m_ref + 1 < START_EDGE:
            raise MeasureError(f"{name}: the first reference is clk edge {m_ref + 1}, from edge "
                               f"{START_EDGE} wanted: not settled from DC")
        ref = [(m_ref, float(start[-1]), float(d0[-1]))]
        if code0 != pilot_code:
            slope = (pilot["delay_s"][name] - ref[0][2]) / (pilot_code - code0)
        else:
            slope = None
        kept = {m: (float(start[m]), -1) for m in range(start.size)}
        extra = []                        # (output time, window)
        xs = []                           # each window's expected delay
        for w in range(E + 1):
            x = ref[w][2]
            if w < E and not evs[w]["measured"]:
                if slope is None:
                    raise MeasureError(f"{name}: no slope for a jump (the deck starts at the "
                                       f"pilot's code)")
                x += slope * (evs[w]["to"] - evs[w]["frm"])
            xs.append(x)
            sel = o[(o >= bounds[w]) & (o < bounds[w + 1])]
            cand = {}
            for oo in sel:
                i = int(np.searchsorted(c, oo - x))
                best = None
                for m in (i - 1, i):
                    if 0 <= m < c.size:
                        dev = oo - c[m] - x
                        if best is None or abs(dev) < abs(best[1]):
                            best = (m, dev)
                if best is None or abs(best[1]) >= T6 / 2 or best[0] in kept:
                    extra.append((float(oo), w))
                    continue
                cand.setdefault(best[0], []).append((abs(best[1]), float(oo)))
            last = None
            for m, lst in cand.items():
                lst.sort()
                kept[m] = (lst[0][1], w)
                extra += [(oo, w) for _, oo in lst[1:]]
                if last is None or lst[0][1] > kept[last][0]:
                    last = m
            if w < E:
                if last is None:
                    e = evs[w]
                    raise MeasureError(f"{name}: no edge between the step {e['frm']}->{e['to']} "
                                       f"and the next: no reference for the next event")
                ref.append((last, kept[last][0], kept[last][0] - float(c[last])))
        missing = []
        for m in range(ref[0][0] + 1, c.size):
            if m in kept:
                continue
            for w in range(E):
                if c[m] + xs[w] < bounds[w + 1]:
                    missing.append((float(c[m]), w))
                    break
        # the references' settle checks (launched SETTLE after the previous event's start)
        for w in range(1, E + 1):
            launched = float(c[ref[w][0]]) - bounds[w - 1]
            if launched < SETTLE - 1e-15:
                e = evs[w - 1]
                raise MeasureError(f"{name}: the reference after {e['frm']}->{e['to']} was "
                                   f"launched {launched * 1e12:.1f} ps after its code sources "
                                   f"started, {SETTLE * 1e12:.0f} wanted: not settled")
        per[name] = {"c": c, "kept": kept, "extra": extra, "missing": missing, "ref": ref}
        refs[name] = [r[2] for r in ref]
    # references of one code within a pair agree
    spread = 0.0
    for p in sorted({e["pair"] for e in evs}):
        idx = [w for w, e in enumerate(evs) if e["pair"] == p and e["measured"]]
        if not idx:
            continue
        a = min(evs[idx[0]]["frm"], evs[idx[0]]["to"])
        group = {}
        for w in idx + [idx[-1] + 1]:
            code = evs[w]["frm"] if w < E else evs[w - 1]["to"]
            group.setdefault(code, []).append(w)
        for name in KIND_NAMES:
            for code, ws in group.items():
                v = [refs[name][w] * 1e12 for w in ws]
                sp = max(v) - min(v)
                spread = max(spread, sp)
                if sp > REF_TOL_PS:
                    raise MeasureError(f"{name}: the references at code {code} in the pair "
                                       f"{a}<->{a + 1} differ by {sp:.3f} ps (> {REF_TOL_PS} "
                                       "ps): not settled")
    # runts
    runt_w = []
    for sig in ("v(cki_0)", "v(ckib_0)"):
        for rt in runts(t, data[sig], vdd):
            runt_w.append(_window(bounds, rt))
    steps = []
    for w, e in enumerate(evs):
        if not e["measured"]:
            continue
        st = {k: e[k] for k in ("pair", "step", "frm", "to")}
        st["hold_periods"] = e.get("hold")
        st["code_a"] = min(e["frm"], e["to"])
        st["t_ps"] = e["t"] * 1e12
        st["phase_T"] = e["phase"] / T6
        st.update({"move_ps": {}, "edges": {}, "missing": {}, "extra": {}, "ref_ps": {},
                   "settled_after_ps": {}, "static_step_ps": {}})
        for name in KIND_NAMES:
            q = per[name]
            r = q["ref"][w][2]
            mv = [(oo - q["c"][m]) - r for m, (oo, ww) in q["kept"].items() if ww == w]
            worst = max(mv, key=abs)
            st["move_ps"][name] = float(worst * 1e12)
            st["edges"][name] = len(mv)
            st["missing"][name] = sum(1 for _, ww in q["missing"] if ww == w)
            st["extra"][name] = sum(1 for _, ww in q["extra"] if ww == w)
            st["ref_ps"][name] = r * 1e12
            st["settled_after_ps"][name] = q["ref"][w + 1][2] * 1e12
            st["static_step_ps"][name] = (q["ref"][w + 1][2] - r) * 1e12
        st["runts"] = sum(1 for ww in runt_w if ww == w)
        steps.append(st)
    # cki periods: consecutive cki rising edges, the later one in a step's window
    o = dline.edges(t, data["v(cki_0)"], vdd, True, LO, HI)
    periods = [float((b - a) * 1e12) for a, b in zip(o[:-1], o[1:])
               if 0 <= _window(bounds, b) < E and evs[_window(bounds, b)]["measured"]]
    return {"steps": steps, "ref_spread_ps": spread, "cki_periods_ps": periods,
            "refs_ps": {n: [x * 1e12 for x in v] for n, v in refs.items()}}


def figures(results):
    """The bench's figures over every deck's measure() result. Fails when no step was measured."""
    steps = [s for r in results for s in r["steps"]]
    if not steps:
        raise MeasureError("no step measured")
    worst = None
    for s in steps:
        for name in KIND_NAMES:
            m = s["move_ps"][name]
            if not math.isfinite(m):
                raise MeasureError(f"step {s['frm']}->{s['to']}: move of {name} not finite")
            if worst is None or abs(m) > abs(worst[0]):
                worst = (m, s, name)
    static = max(abs(v) for s in steps for v in s["static_step_ps"].values())
    per = [p for r in results for p in r["cki_periods_ps"]]
    if not per:
        raise MeasureError("no cki period in the steps' windows")
    nr = sum(s["runts"] for s in steps)
    nm = sum(sum(s["missing"].values()) for s in steps)
    ne = sum(sum(s["extra"].values()) for s in steps)
    m, s, name = worst
    return {"move_max_ps": abs(m), "move_max_signed_ps": m, "move_max_from": s["frm"],
            "move_max_to": s["to"], "move_max_kind": name, "move_max_phase_T": s["phase_T"],
            "static_step_max_ps": static, "runts": nr, "missing_edges": nm, "extra_edges": ne,
            "edge_faults": nr + nm + ne, "steps": len(steps),
            "cki_period_min_ps": min(per), "cki_period_max_ps": max(per),
            "ref_spread_max_ps": max(r["ref_spread_ps"] for r in results)}


def read_data(path):
    """A deck's data file (wrdata of SAVES); a missing or garbled file or vector fails."""
    try:
        return spice.read_wrdata(path, SAVES)
    except spice.SpiceError as e:
        raise MeasureError(str(e)) from e


# ---------------------------------------------------------------- running

def _run(d, name, text, reuse, timeout_s):
    os.makedirs(d, exist_ok=True)
    deck = os.path.join(d, name + ".cir")
    with open(deck, "w") as f:
        f.write(text)
    data = os.path.join(d, name + ".txt")
    if not (reuse and os.path.isfile(data)):
        # a rerun in the same folder counts only its own runs (spice.cost_lines)
        rec = os.path.join(d, "spice_runs.jsonl")
        if os.path.isfile(rec):
            os.remove(rec)
        spice.run(deck, d, timeout_s=timeout_s)
    return data


def phase_sweep(a):
    """The by-hand schedule of one pair a <-> a+1 over every phase: the pair PHASES times, two steps
    each (the up step of the k-th at phase 13 k T/32, the down step 4/32 T later: every phase once
    each way), in four decks of PHASES / 4 pairs. Returns (pairs, decks)."""
    if not 0 <= a < 127:
        raise MeasureError(f"phase sweep: pair {a} <-> {a + 1} outside the codes 0..127")
    q = PHASES // 4
    return (a,) * PHASES, tuple((k * q, (k + 1) * q) for k in range(4))


def bench(run_dir, header_path, netlist_path, corner, vdd, reuse=False, progress=None,
          steps_per_pair=None, pairs=None, decks=None):
    """The two pilots side by side, then the decks (DECKS, or `decks` of `pairs`) two at a time;
    returns the figures and every step's, also written to run_dir/dline_live.json. With `pairs`
    the pilots sit at its lowest code and one above its highest, each run PILOT_TAIL long."""
    t0 = time.time()
    run_dir, header_path, netlist_path = (os.path.abspath(x) for x in
                                          (run_dir, header_path, netlist_path))
    say = progress or (lambda s: None)
    if pairs is None:
        pairs, decks, codes, tail = PAIRS, DECKS, PILOT_CODES, None
    else:
        if decks is None:
            raise MeasureError("a schedule of its own pairs needs its decks")
        codes, tail = (min(pairs), max(pairs) + 1), PILOT_TAIL
    say("pilots at codes " + " and ".join(str(c) for c in codes))

    def pilot(code):
        d = os.path.join(run_dir, f"pilot{code}")
        return pilot_figures(read_data(_run(d, "pilot", pilot_deck(header_path, netlist_path,
                                                                   code, tail), reuse, 1200)), vdd)

    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        pils = dict(zip(codes, ex.map(pilot, codes)))
    pil = pils[codes[1]]
    est = estimate(pils)
    plans = plan(est, pairs, decks, steps_per_pair)
    holds = [e["hold"] for evs, _, _ in plans for e in evs]
    say(f"steps: holds {min(holds)} to {max(holds)} periods, {len(plans)} decks")

    def one(k):
        evs, s_end, tstop = plans[k]
        dd = os.path.join(run_dir, f"live{k}")
        os.makedirs(dd, exist_ok=True)
        with open(os.path.join(dd, "plan.json"), "w") as f:
            json.dump({"events": evs, "s_end": s_end, "tstop": tstop,
                       "delay_estimate": est}, f, indent=1)
        path = _run(dd, "live", step_deck(evs, tstop, header_path, netlist_path), reuse, 6000)
        return measure(read_data(path), evs, s_end, vdd, pil, codes[1])

    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(one, range(len(plans))))
    out = figures(res)
    lo = codes[0]
    out.update({"corner": corner, "hold_periods_min": min(holds),
                "hold_periods_max": max(holds), "hold_periods_sum": sum(holds),
                "holds": [[e["hold"] for e in evs] for evs, _, _ in plans],
                "pilot_codes": list(codes), "margin_ps": est["margin_s"] * 1e12,
                "plan_settle_ps": est["settle_s"] * 1e12,
                "pilot_delay_ps": {k: v * 1e12 for k, v in pil["delay_s"].items()},
                "pilot_pin_ps": {k: v * 1e12 for k, v in pil["pin_s"].items()},
                "pilot_low_delay_ps": {k: v * 1e12 for k, v in pils[lo]["delay_s"].items()},
                "pilot_low_pin_ps": {k: v * 1e12 for k, v in pils[lo]["pin_s"].items()},
                "pairs": list(pairs), "decks": [list(dk) for dk in decks],
                "steps_per_pair": STEPS_PER_PAIR if steps_per_pair is None else steps_per_pair,
                "sim_ns": [dk[2] * 1e9 for dk in plans],
                "steps_table": [s for r in res for s in r["steps"]],
                "refs_ps": [r["refs_ps"] for r in res],
                "wall_s": time.time() - t0,
                "measured": "clk pin (rx_dline's clk) to cki / ckib, vdd/2 crossings; move = delay "
                            "less the reference delay of its kind before the step",
                "source": f"transistors: catrak.dline_live, corner {corner}"})
    with open(os.path.join(run_dir, "dline_live.json"), "w") as f:
        json.dump(out, f, indent=1)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=None, help="run folder (default build/dline_live/CORNER)")
    ap.add_argument("--wirescale", type=float, default=None, help="by hand only")
    ap.add_argument("--steps-per-pair", type=int, default=None,
                    help=f"steps of each pair (default {STEPS_PER_PAIR}; by hand only)")
    ap.add_argument("--phase-sweep", type=int, default=None, metavar="A",
                    help="by hand only: the pair A <-> A+1 alone, at every one of the period's "
                         f"{PHASES} phases each way (phase_sweep), instead of PAIRS")
    ap.add_argument("--reanalyse", action="store_true",
                    help="read the run folder's data files again instead of simulating")
    args = ap.parse_args(argv)
    spice.behind_flow()
    spice.limit_jobs(min(2, spice.default_jobs()))
    tag = args.corner + ("" if args.wirescale is None else f"_wl{args.wirescale:g}")
    run_dir, header_path, netlist_path, vdd = spice.bench_inputs(
        args.corner, os.path.join(spice.ROOT, "build", "dline_live", tag),
        out=None if os.environ.get("SIGNOFF_HEADER") else args.out, wirescale=args.wirescale,
        cells=("rx_dline", "rx_dqs_spine", "dqs_dist"))
    if os.environ.get("SIGNOFF_HEADER") and (args.steps_per_pair is not None or
                                             args.phase_sweep is not None):
        raise spice.SpiceError("--steps-per-pair and --phase-sweep are for runs by hand, not "
                               "under sign-off")
    pairs, decks = (None, None) if args.phase_sweep is None else phase_sweep(args.phase_sweep)
    r = bench(run_dir, header_path, netlist_path, args.corner, vdd, args.reanalyse,
              progress=spice.Progress(run_dir, "dline_live", args.corner),
              steps_per_pair=args.steps_per_pair, pairs=pairs, decks=decks)
    for k in ("move_max_ps", "move_max_signed_ps", "static_step_max_ps", "cki_period_min_ps",
              "cki_period_max_ps", "ref_spread_max_ps", "move_max_phase_T", "plan_settle_ps"):
        print(f"{k} = {r[k]:.4f}")
    for k in ("move_max_from", "move_max_to", "runts", "missing_edges", "extra_edges",
              "edge_faults", "steps", "hold_periods_min", "hold_periods_max",
              "hold_periods_sum"):
        print(f"{k} = {r[k]}")
    for k, v in r["pilot_delay_ps"].items():
        print(f"pilot_{k}_ps = {v:.4f}")
    for k, v in r["pilot_low_delay_ps"].items():
        print(f"pilot_low_{k}_ps = {v:.4f}")
    print(f"move_max_at: {r['move_max_from']}->{r['move_max_to']} {r['move_max_kind']} "
          f"{r['move_max_signed_ps']:+.2f} ps, step at phase {r['move_max_phase_T']:.4f} T")
    print(f"wall_s = {r['wall_s']:.1f}")
    for ln in spice.cost_lines(run_dir):
        print(ln)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as err:
        print(f"dline_live: {err}", file=sys.stderr)
        sys.exit(2)
