"""sampler_mc: rx_sa's fixed-seed mismatch run with its trim search, and its nominal trip table.

    python3 -m catrak.sampler_mc [--corner tt] [--samples 32] [--jobs 2] [--out DIR]
    python3 -m catrak.sampler_mc --table --corner ss     # nominal trip table (32 codes), clk-to-q
    python3 -m catrak.sampler_mc --amp --corner ss       # rx_amp's fixed-seed offset run (by hand)

Under signoff (SIGNOFF_HEADER set) the cell comes from $SIGNOFF_NETLIST and the run works in
$SIGNOFF_DIR; by hand the header is written with catrak.spice.header_text(corner) and the cell is
copied from cells/rx_sa.sp. The fixture is bench/sampler_mc.sp: one rx_sa driven from rx_amp's
output resistance with the input node's other loads, clocked at 6 GHz.

The mismatch run: sample k (1..samples) takes seed 1000*SIGNOFF_SEED + k (SIGNOFF_SEED empty or
unset: 0; --seed-offset by hand). Each sample sets DELVTRAND of every transistor of rx_sa from a
Gaussian of sigma SIGNOFF_SIGVT1/sqrt(nfin) (catrak/mismatch.py: an alter overlay on the unchanged
cell), measures the trip point at code 16 (the raw offset) by bisection, finds its trim code with
catrak.trimsearch.sar at zero differential input (each step's count of N = 64 decisions from a
short transient: see Bench.ones_at), then measures the trip point at that code (the trimmed
offset) by bisection. The run first searches the nominal cell's trip points at codes 0 and 31 (its
straight line); the trim search's steps and the trimmed offset's search leave out the
transients of steps far from the trip that the raw offset and that line predict, and a step
simulated for a sample is not simulated again (see "The mismatch run's searches" below): the same
steps, codes and offsets as the searches that simulate every step. Each step is its own deck
whose DC iteration starts at a DC point of the run and whose third decision is read 50 ps
earlier, in the same hold of the SR latch (SampleSteps).
It prints, as name = number:
    offset_trimmed_mv     worst |trimmed offset| over the samples
    samples               samples run (each its own seed)
    sigvt1_mv             the one-fin sigma applied, mV
    offset_raw_sigma_mv   sigma of the raw offset (trip at code 16) over the samples
    trim_fails            samples whose offset lay beyond the trim range
and more (means, the codes found, retries, the samples searched again in full, transients run and
steps taken without one, wall time, the ngspice work). A failed simulation exits 1.
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import sys
import threading
import time

import numpy as np

from catrak import mismatch, spice, trimsearch

FIXTURE = os.path.join(spice.ROOT, "bench", "sampler_mc.sp")
TCK = 166.6667e-12          # clk period (6 GHz)
T0 = 20e-12                 # first falling edge of the bench's ck0 (t0 in bench/sampler_mc.sp):
                            # clk rises about 11 ps later
CM = 0.21                   # input common mode (V): rx_amp's output common mode, 0.20..0.22 V
CIN = 3.6e-15               # per input node besides this sampler (see bench/sampler_mc.sp)
NCODE = 32


def amp_load_resistor(path=os.path.join(spice.ROOT, "cells", "rx_amp.sp")):
    """rx_amp's output resistance, its load resistor RLp (ohm before rscale), read from the cell
    itself so that the fixture follows the amplifier. Fails if the line is missing or garbled."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise spice.SpiceError(f"rx_amp's netlist: {e}") from e
    m = re.search(r"^RLp\s+outp\s+VSS\s+\{\s*([0-9.eE+-]+)\s*\*\s*rscale\s*\}", text, re.M)
    if not m:
        raise spice.SpiceError(f"{path}: no load resistor line 'RLp outp VSS {{R*rscale}}'")
    r = float(m.group(1))
    if not 10.0 <= r <= 1e5:
        raise spice.SpiceError(f"{path}: load resistor {r} ohm is not a load")
    return r


RSRC = amp_load_resistor()  # rx_amp's output resistance (its load resistor), ohm before rscale


def t_read(k):
    """When decision k (1 = the first clk rise after the DC start) is read: 11 ps before the
    next clk rise, about 155 ps after its own (the SR latch holds q until then)."""
    return T0 + k * TCK


DC_INPUTS = ["Vp sp 0 DC {cm+vd/2}", "Vn sn 0 DC {cm-vd/2}"]


# The starting guess of the trip table's DC points (trip_table's Bench, dc_guess=True), beside the
# fixture's own .nodeset (the reset state): rx_sa's remaining nodes in reset, the trim inverters at
# the code's levels and q's load at the latch's start state. A guess only: the DC point is the same
# solution (the decisions of a search step at tt and at ss with doubled wires agreed to 5 or more
# digits with and without it), found by Newton from it instead of by dynamic gmin stepping from
# zero, about 250 iterations fewer a step (11 % of a search's iterations at tt).
DC_GUESS = (".nodeset v(xdut.tail)={0.27*vdd} v(ql)={vdd*(1-start_q)} v(xdut.tie1)={vdd} v(clk)=0 " +
            " ".join(f"v(xdut.nb{b})={{vdd*(1-tb{b})}} v(xdut.bb{b})={{vdd*tb{b}}}"
                     for b in range(5)))


def deck_text(header_path, netlist_path, params, control, inputs=DC_INPUTS, dc_guess=False):
    p = {"cm": CM, "cin": CIN, "rsrc": RSRC, "vd": 0.0, "start_q": 0}
    p.update(params)
    lines = ["* rx_sa sampler bench (catrak.sampler_mc)",
             f".include {header_path}", f".include {netlist_path}"]
    lines += [f".param {k}={v:.9g}" for k, v in p.items()]
    lines += list(inputs)
    lines += [f".include {FIXTURE}"] + ([DC_GUESS] if dc_guess else [])
    lines += [".control", "set num_threads=1"] + control + \
             ["rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_params(code):
    if not 0 <= code < NCODE:
        raise ValueError(f"trim code {code} out of 0..31")
    return {f"tb{b}": (code >> b) & 1 for b in range(5)}


def parse_tagged(log, tag, ncols):
    rows = []
    for ln in log.splitlines():
        tok = ln.split()
        if tok and tok[0] == tag:
            if len(tok) != ncols + 1:
                raise spice.SpiceError(f"unparsed {tag} line: {ln!r}")
            try:
                rows.append([float(x) for x in tok[1:]])
            except ValueError as e:
                raise spice.SpiceError(f"unparsed {tag} line: {ln!r}") from e
    return rows


def level(v, vdd):
    """A read q as 1 or 0; a level between 20 % and 80 % of VDD is an unresolved decision."""
    if v > 0.8 * vdd:
        return 1
    if v < 0.2 * vdd:
        return 0
    raise spice.SpiceError(f"q = {v:.3f} V is not a logic level (VDD {vdd} V)")


class EarlyReadError(spice.SpiceError):
    """A search step's decision was not a logic level when read early (Bench.q3_read_s)."""


def check_early_levels(rows, vdd, where):
    """Every simulated step's q2 and q3 (rows as Bench.trip echoes them: input V, q1, q2, q3; a
    skipped step is shorter) must be a logic level (level); else EarlyReadError."""
    for r in rows:
        if len(r) == 4:
            try:
                level(r[2], vdd)
                level(r[3], vdd)
            except spice.SpiceError as e:
                raise EarlyReadError(f"{where}: input {r[0] * 1e3:.4f} mV: {e}") from e


class Bench:
    """One rx_sa in the fixture, with an optional mismatch overlay, run in its own folder."""

    def __init__(self, run_dir, header_path, netlist_path, vdd, overlay=(), cm=CM, cin=CIN,
                 timeout_s=180, dc_guess=False, q3_read_s=None):
        self.run_dir, self.header, self.netlist = run_dir, header_path, netlist_path
        self.vdd, self.overlay, self.cm, self.cin = float(vdd), list(overlay), cm, cin
        self.dc_guess = bool(dc_guess)     # DC_GUESS in its decks (the trip table's)
        # a search step's third decision read at this time (s) instead of t_read(3), the step's
        # transient ending there (the trip table's: TRIP_Q3_READ_S); its q2 and q3 must then be
        # logic levels (EarlyReadError)
        self.q3_read_s = q3_read_s
        self.timeout_s = timeout_s
        self.runs = 0
        self.retries = 0
        os.makedirs(run_dir, exist_ok=True)

    def _run(self, tag, code, control, vd=0.0, inputs=DC_INPUTS):
        """Run one deck; when a DC point fails to converge or ngspice stalls (its time step
        collapsed: one seed at ff crept for 600 s where the same deck with the latch started the
        other way took 7 s), once more with the SR latch's start state the other way. Any other
        failure, or a second one, fails the run."""
        for attempt in (0, 1):
            text = deck_text(self.header, self.netlist,
                             dict(code_params(code), cm=self.cm, cin=self.cin, vd=vd,
                                  start_q=attempt),
                             self.overlay + control, inputs=inputs,
                             dc_guess=self.dc_guess)
            path = os.path.join(self.run_dir, f"{tag}.sp")
            with open(path, "w") as f:
                f.write(text)
            try:
                log, _ = spice.run(path, self.run_dir, timeout_s=self.timeout_s)
            except spice.SpiceError as e:
                logf = os.path.join(self.run_dir, "ngspice.log")
                failed_op = os.path.isfile(logf) and \
                    "operating point could not be simulated" in open(logf).read()
                stalled = "timed out" in str(e)
                if attempt == 0 and (failed_op or stalled):
                    if not os.path.isfile(logf):
                        with open(logf, "w") as f:
                            f.write(str(e) + "\n")
                    os.replace(logf, os.path.join(self.run_dir, f"{tag}.failed_op.log"))
                    self.retries += 1
                    continue
                raise
            os.replace(os.path.join(self.run_dir, "ngspice.log"),
                       os.path.join(self.run_dir, f"{tag}.log"))
            self.runs += 1
            return log

    def _meas(self, m):
        return [f"meas tran q{k} find v(q) at={t_read(k):.6e}" for k in range(1, m + 1)]

    def decisions(self, code, vd, m, tag="dec"):
        """q after each of m decisions (1 = the first after the DC start) at a static differential
        input vd (V) through the fixture's source: a list of voltages."""
        ctl = [f"tran 1p {t_read(m) + 1e-12:.6e}"] + self._meas(m) + \
              ["echo DEC " + " ".join(f"$&q{k}" for k in range(1, m + 1))]
        rows = parse_tagged(self._run(tag, code, ctl, vd=vd), "DEC", m)
        if len(rows) != 1:
            raise spice.SpiceError(f"{self.run_dir}/{tag}.log: {len(rows)} DEC lines, expected 1")
        return rows[0]

    def ones_at(self, code, n=64, counted=4):
        """How many of n decisions at zero differential input are 1 at trim code `code`.

        The transient is noiseless, so the n decisions of one search step are the same decision
        repeated, except for the memory a decision leaves for the next (near the trip point the
        sampler alternates 1010...). The run simulates `counted` decisions after the first one from
        the DC start (which is left out: its reset started from the DC point, not from a decision)
        and scales their count of ones to n (round half down). With counted = n it simulates all n."""
        if counted < 1 or counted > n:
            raise ValueError(f"counted must be in 1..{n}, got {counted}")
        q = self.decisions(code, 0.0, counted + 1, tag=f"sar_c{code:02d}")[1:]
        ones = sum(1 for v in q if v > self.vdd / 2)
        return (ones * n) // counted

    def trip(self, code, lo_mv, hi_mv, iters, tag="trip", band=None):
        """Trip point (mV, inp - inn where q flips) at trim code `code`, by bisection between
        lo_mv and hi_mv inside one ngspice run. Each step is a 3-decision transient from the DC
        start at a static input; decisions 2 and 3 classify it: both 1 -> above the trip, both 0
        -> below, one of each (the sampler alternates: within its memory window, ~0.5 mV wide at
        tt) -> the trip point is this input, and the search stops. Returns (trip_mv, steps, edge)
        where steps lists (input_mv, q1, q2, q3) and edge flags a trip at or beyond the window.
        Python replays the search from the echoed steps and fails if ngspice's branch differs.

        band (lo, hi) in mV: a step whose input lies above hi is taken as above the trip and one
        below lo as below it, without a transient (its row is (input_mv, None, None, None)); the
        caller must know that the trip lies inside the band, well away from its ends
        (trip_table checks it after the search). The steps, and so the result, are then those of
        the search without a band."""
        vth = self.vdd / 2
        t3 = t_read(3) if self.q3_read_s is None else float(self.q3_read_s)
        meas = self._meas(2) + [f"meas tran q3 find v(q) at={t3:.6e}"]
        sim = ["  alter vp dc = vpx", "  alter vn dc = vnx",
               f"  tran 1p {t3 + 1e-12:.6e}"] + ["  " + s for s in meas] + \
              ["  echo BIS $midv $&q1 $&q2 $&q3",
               f"  let nh = (q2 gt {vth:.6g}) + (q3 gt {vth:.6g})"]
        ctl = [f"set lo = {lo_mv * 1e-3:.9g}", f"set hi = {hi_mv * 1e-3:.9g}",
               "foreach it " + " ".join(str(i) for i in range(1, iters + 1)),
               "  let mid = ($lo + $hi)/2",
               f"  let vpx = {self.cm:.9g} + mid/2", f"  let vnx = {self.cm:.9g} - mid/2",
               "  set midv = \"$&mid\""]
        if band is None:
            ctl += sim
        else:
            # outside the band: the step's outcome without a transient (nh 2: above, 0: below)
            ctl += [f"  let above = mid gt {band[1] * 1e-3:.9g}",
                    f"  let below = mid lt {band[0] * 1e-3:.9g}",
                    "  let nh = 2 * above", "  if above + below = 0"] + \
                   ["  " + s for s in sim] + \
                   ["  else", "    echo SKIP $midv $&nh", "  end"]
        ctl += ["  if nh = 2", "    set hi = \"$midv\"", "  end",
                "  if nh = 0", "    set lo = \"$midv\"", "  end",
                "  if nh = 1", "    break", "  end",
                "end", "echo BISDONE $lo $hi"]
        log = self._run(tag, code, ctl)
        rows = []
        for ln in log.splitlines():
            tok = ln.split()
            if tok and tok[0] in ("BIS", "SKIP"):
                want = 5 if tok[0] == "BIS" else 3
                if len(tok) != want:
                    raise spice.SpiceError(f"unparsed {tok[0]} line: {ln!r}")
                try:
                    v = [float(x) for x in tok[1:]]
                except ValueError as e:
                    raise spice.SpiceError(f"unparsed {tok[0]} line: {ln!r}") from e
                rows.append(v if tok[0] == "BIS" else [v[0], None, int(v[1])])
        done = parse_tagged(log, "BISDONE", 2)
        if len(done) != 1 or not rows:
            raise spice.SpiceError(f"{self.run_dir}/{tag}.log: bisection did not finish")
        if self.q3_read_s is not None:
            check_early_levels(rows, self.vdd, f"{self.run_dir}/{tag}.log")
        return replay_bisection(rows, lo_mv, hi_mv, iters, vth, done[0], band=band)


def replay_bisection(rows, lo_mv, hi_mv, iters, vth, done=None, band=None):
    """Check a bisection's echoed steps (input V, q1, q2, q3) against the rule and return
    (trip_mv, steps). The trip is the input where decisions 2 and 3 disagreed, else the middle
    of the last bracket. edge is None, or "lo" / "hi" when every step went the same way (the trip
    lies at or beyond that end of the window). With band (lo, hi) in mV (Bench.trip), a step
    outside it is a row (input V, None, nh) taken as above (nh 2, input above hi) or below
    (nh 0, input below lo) the trip, and a step inside it must be simulated."""
    lo, hi = lo_mv * 1e-3, hi_mv * 1e-3
    steps, seen = [], set()
    for i, row in enumerate(rows):
        mid = row[0]
        want = (lo + hi) / 2
        if abs(mid - want) > 1e-9:
            raise spice.SpiceError(f"bisection step {i + 1}: input {mid} V, rule gives {want} V")
        implied = None
        if band is not None and mid * 1e3 > band[1]:
            implied = 2
        elif band is not None and mid * 1e3 < band[0]:
            implied = 0
        skipped = len(row) == 3 and row[1] is None
        if skipped != (implied is not None) or (skipped and row[2] != implied):
            raise spice.SpiceError(f"bisection step {i + 1}: input {mid * 1e3:.4f} mV "
                                   f"{'skipped' if skipped else 'simulated'} against the band "
                                   f"{band}")
        if skipped:
            steps.append((mid * 1e3, None, None, None))
            nh = implied
        else:
            q1, q2, q3 = row[1:]
            steps.append((mid * 1e3, q1, q2, q3))
            nh = int(q2 > vth) + int(q3 > vth)
        if nh == 1:
            if i != len(rows) - 1:
                raise spice.SpiceError("bisection went on after mixed decisions")
            return mid * 1e3, steps, None
        seen.add(nh)
        if nh == 2:
            hi = mid
        else:
            lo = mid
    if len(rows) != iters:
        raise spice.SpiceError(f"bisection: {len(rows)} steps, expected {iters}")
    if done is not None and (abs(done[0] - lo) > 1e-9 or abs(done[1] - hi) > 1e-9):
        raise spice.SpiceError(f"bisection ended at {done}, rule gives {(lo, hi)}")
    edge = "lo" if seen == {2} else "hi" if seen == {0} else None
    return (lo + hi) / 2 * 1e3, steps, edge


def trip_search(bench, code, half_mv, iters, tag, wide_mv=128.0, wide_iters=10, band=None):
    """Trip point at `code` in a window of +-half_mv around 0; if it lies at the window's edge,
    once more in +-wide_mv. Fails if it lies beyond that too. Returns (trip_mv, steps). band:
    see Bench.trip (the first search only)."""
    trip, steps, edge = bench.trip(code, -half_mv, half_mv, iters, tag=tag, band=band)
    if edge is None:
        return trip, steps
    trip, steps2, edge = bench.trip(code, -wide_mv, wide_mv, wide_iters, tag=tag + "_wide")
    if edge is not None:
        raise spice.SpiceError(f"{bench.run_dir}: trip point at code {code} beyond +-{wide_mv} mV")
    return trip, steps + steps2


def clk_to_q(bench, vd_mv=2.0, m=10, centre_mv=0.0):
    """clk pin 50 % rising to q 50 %, q rise and q fall, ps, at code 16 with the input alternating
    centre_mv +- vd_mv each decision (changing half-way between clk edges, 20 ps ramps; centre_mv:
    the trip point at code 16, so that both signs are vd_mv from it). Decisions 3..m are used
    (decision 1 starts from the DC point). Returns (rise_ps, fall_ps) as means."""
    vd = vd_mv * 1e-3
    c = centre_mv * 1e-3
    pts = []
    for k in range(1, m + 1):
        v = (c + vd) / 2 if k % 2 else (c - vd) / 2
        t_a = T0 + (k - 1) * TCK + 94e-12     # about 83 ps after clk edge k-1 (before k's edge)
        if k == 1:
            pts.append((0.0, v))
        else:
            pts += [(t_a, c - v), (t_a + 20e-12, v)]
    pwl_p = " ".join(f"{t:.6e} {{cm+{v:.6e}}}" for t, v in pts)
    pwl_n = " ".join(f"{t:.6e} {{cm-{v:.6e}}}" for t, v in pts)
    inputs = [f"Vp sp 0 PWL({pwl_p})", f"Vn sn 0 PWL({pwl_n})"]
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
           f"tran 0.25p {t_read(m) + 1e-12:.6e} 0 0.25p", "wrdata clkq.txt v(clk) v(q) v(inp) v(inn)"]
    text = deck_text(bench.header, bench.netlist, dict(code_params(16), cm=bench.cm, cin=bench.cin),
                     ctl, inputs=inputs)
    path = os.path.join(bench.run_dir, "clkq.sp")
    with open(path, "w") as f:
        f.write(text)
    spice.run(path, bench.run_dir, timeout_s=bench.timeout_s)
    d = spice.read_wrdata(os.path.join(bench.run_dir, "clkq.txt"), ["v(clk)", "v(q)"])
    return clk_to_q_from_wave(d["time"], d["v(clk)"], d["v(q)"], bench.vdd, first=3, m=m)


def crossings(t, v, level):
    """(time, +1 rising / -1 falling) where v crosses level, linear interpolation."""
    a = v - level
    out = []
    for i in np.where(np.sign(a[:-1]) != np.sign(a[1:]))[0]:
        if a[i] == 0:
            continue
        f = a[i] / (a[i] - a[i + 1])
        out.append((t[i] + f * (t[i + 1] - t[i]), 1 if a[i + 1] > a[i] else -1))
    return out


def clk_to_q_from_wave(t, clk, q, vdd, first, m):
    """Mean q-rise and q-fall delays (ps) from clk's rising 50 % crossings to q's 50 % crossing
    that follows each, over decisions first..m. Each decision must move q exactly once."""
    ce = [x for x, s in crossings(t, clk, vdd / 2) if s > 0]
    qe = crossings(t, q, vdd / 2)
    if len(ce) < m:
        raise spice.SpiceError(f"clk rose {len(ce)} times, expected {m}")
    rise, fall = [], []
    for k in range(first, m + 1):
        t_a = ce[k - 1]
        t_b = ce[k] if k < len(ce) else t[-1]
        hits = [(x, s) for x, s in qe if t_a < x <= t_b]
        if len(hits) != 1:
            raise spice.SpiceError(f"decision {k}: q crossed {len(hits)} times, expected 1")
        (rise if hits[0][1] > 0 else fall).append((hits[0][0] - t_a) * 1e12)
    if not rise or not fall:
        raise spice.SpiceError("clk-to-q: no q rise or no q fall")
    return float(np.mean(rise)), float(np.mean(fall))


# The trip table's search: 9 halvings of +-80 mV, one transient a step. Codes 0 and 31 are
# searched in full first; every other code's trip is predicted on the straight line between them
# (the trim is binary weighted: the table is straight within 0.8 to 1.4 mV at tt, ss, ff and ss
# with doubled wires), and a step whose input lies more than TRIP_BAND_MV from the prediction is
# taken as above or below the trip without its transient (Bench.trip's band): the table runs 146
# transients instead of 245 at tt (ss 107 of 209, ff 141 of 241, ss with doubled wires 99 of 195).
# The steps are those of the full search, and so the trip, as long as the trip lies inside the
# band, clear of its ends: a decision TRIP_GUARD_MV or more from the trip is certain (the memory
# window is about 0.5 mV at tt). A trip found less than TRIP_GUARD_MV inside the band's ends is
# searched again in full (counted in trip_full_searches). The tables at those four corners equalled
# those of the full search number for number (notes/ci-cost.md).
# Each step's third decision is read TRIP_Q3_READ_AFTER_S after its clock period began (T0 + 2 TCK)
# instead of just before the next clock edge (t_read(3), 167 ps): the step's transient ends 47 ps
# earlier. The SR latch holds q from its decision until the next one, so a q that is a logic level
# then is the decision; the slowest seen (a step inside the memory window at ss with doubled wires)
# was a level 72 ps after its clock edge, 83 ps into the period. A search with a q2 or q3 that is
# not a logic level at its reading (EarlyReadError) is run again with the late reading.
TRIP_Q3_READ_AFTER_S = 120e-12
TRIP_Q3_READ_S = T0 + 2 * TCK + TRIP_Q3_READ_AFTER_S
TRIP_HALF_MV, TRIP_ITERS = 80.0, 9
TRIP_BAND_MV = 4.0
TRIP_GUARD_MV = 2.0


def _trip_one(run_dir, header_path, netlist_path, vdd, code, pred_mv=None):
    """(trip_mv, transients run, full searches) at `code`; pred_mv: the predicted trip (band
    search, checked), None: the full search. The searches read each step's third decision early
    (TRIP_Q3_READ_S); where one is not a logic level there, the code is searched again with
    the late reading (t_read(3)), and that search's result is the trip."""
    d = os.path.join(run_dir, f"code{code:02d}")
    try:
        return _trip_search_code(Bench(d, header_path, netlist_path, vdd, dc_guess=True,
                                       q3_read_s=TRIP_Q3_READ_S), code, pred_mv)
    except EarlyReadError:
        return _trip_search_code(Bench(os.path.join(d, "late"), header_path, netlist_path, vdd,
                                       dc_guess=True), code, pred_mv)


def _trip_search_code(b, code, pred_mv):
    if pred_mv is not None:
        band = (pred_mv - TRIP_BAND_MV, pred_mv + TRIP_BAND_MV)
        trip, steps = trip_search(b, code, TRIP_HALF_MV, TRIP_ITERS, tag="trip", wide_mv=160.0,
                                  wide_iters=10, band=band)
        if abs(trip - pred_mv) <= TRIP_BAND_MV - TRIP_GUARD_MV:
            return trip, sum(1 for st in steps if st[1] is not None), 0
        n_band = len(steps)
    else:
        n_band = 0
    trip, steps = trip_search(b, code, TRIP_HALF_MV, TRIP_ITERS,
                              tag="trip" if pred_mv is None else "trip_full",
                              wide_mv=160.0, wide_iters=10)
    return trip, n_band + len(steps), 1 if pred_mv is not None else 0


def trip_table(run_dir, header_path, netlist_path, corner, jobs=1):
    """rx_sa's nominal (no mismatch) trip point at each of the 32 trim codes, for the fit.

    Returns dict(trip_mv=[32], clk_to_q_ps=max of the mean q rise and q fall at +-2 mV
    alternating about the code-16 trip point, aperture_ps=None, noise_mv_rms=None): trip points by bisection (+-80 mV, 9
    halvings, 0.31 mV; a decision pair that alternates stops the search at that input), in the
    fixture bench/sampler_mc.sp at the corner of header_path (vdd from the locked corner); codes
    1 to 30 with the steps far from the trip left out (TRIP_BAND_MV above), the same trips;
    every step's DC point started from DC_GUESS and its third decision read at TRIP_Q3_READ_S
    (a code with a step not at a logic level there searched again with the late reading).
    Also trip_transients (the search transients run) and trip_full_searches."""
    vdd = float(spice.corner(corner)["vdd"])
    os.makedirs(run_dir, exist_ok=True)
    ends = pool_map(jobs, [(_trip_one, (run_dir, header_path, netlist_path, vdd, c))
                           for c in (0, NCODE - 1)])
    t0, t31 = ends[0][0], ends[1][0]
    mid = pool_map(jobs, [(_trip_one, (run_dir, header_path, netlist_path, vdd, c,
                                       t0 + (t31 - t0) * c / (NCODE - 1)))
                          for c in range(1, NCODE - 1)])
    res = [ends[0]] + mid + [ends[1]]
    trip = [r[0] for r in res]
    rise, fall = clk_to_q(Bench(os.path.join(run_dir, "clkq"), header_path, netlist_path, vdd),
                          centre_mv=trip[16])
    return {"trip_mv": trip, "clk_to_q_ps": max(rise, fall), "clk_to_q_rise_ps": rise,
            "clk_to_q_fall_ps": fall, "aperture_ps": None, "noise_mv_rms": None,
            "trip_transients": sum(r[1] for r in res),
            "trip_full_searches": sum(r[2] for r in res)}


# The mismatch run's searches (one_sample). Every step of a sample is a 3-decision transient from
# its own DC point at (trim code, static input), the step of Bench.trip and of the trim search alike
# (the trim search's step at code c is the step (c, 0 mV); ones = its decisions 2 and 3 scaled to
# N), so a step simulated once for the sample is not simulated again (SampleSteps). The raw offset
# (code 16, +-32 mV in 7 halvings) is searched in full first. The sample's trim line is then
# predicted as the raw offset plus the nominal cell's straight line (nominal_line: codes 0 and 31,
# searched in full by the run itself): trip(c) = raw - step * (c - 16). A trim search step whose
# predicted trip lies more than MC_GUARD_MV + allowance(c) from 0 mV is taken as decided without its
# transient (no ones above the trip, N below it); allowance(c) = MC_LINE_MV + MC_LINE_PER_CODE *
# step * |c - 16| bounds the sample's own line against the predicted one (the trim varactors have
# their own mismatch: at tt, ss and ff the trimmed offsets lay at most 0.90, 1.48 and 1.27 mV from
# the line, 0.37, 0.58 and 0.66 of their allowance). The trimmed offset's search (code c*, +-8 mV in
# 6 halvings) takes the steps more than MC_GUARD_MV + allowance(c*) from its prediction as above or
# below the trip (Bench.trip's band rule, run step by step from Python); a trip found farther than
# allowance(c*) from the prediction, or at the window's edge, is searched again in full, and then
# the trim search too with every step simulated (the sample's row: full = 1; the figure
# full_searches). With the trip inside the allowance every step taken without a transient lay
# MC_GUARD_MV or more from its trip, where a decision is certain: the memory window, where decisions
# 2 and 3 alternate, is about 0.5 mV wide at tt, and in a 0.25 mV sweep about both trips of three ss
# samples the alternating inputs spanned at most 0.75 mV (under 1.25 mV between the steady ones). So
# the steps, codes and offsets are those of the searches that simulate every step; at tt, ss and ff
# every sample's raw offset, trim steps, code and trimmed offset were.
MC_GUARD_MV = TRIP_GUARD_MV
MC_LINE_MV = 1.0
MC_LINE_PER_CODE = 0.1
LINE_HALF_MV, LINE_ITERS = TRIP_HALF_MV, TRIP_ITERS
MC_EARLY_S = 50e-12


def nominal_line(run_dir, header_path, netlist_path, vdd, jobs=1):
    """The nominal cell's trip points (mV) at codes 0 and 31, each a full search of +-80 mV in 9
    halvings (+-160 mV in 10 if at the window's edge; the steps of SampleSteps), in
    run_dir/line/codeNN. Returns (t0, t31, op): op, the DC point of code 0's first step (op_table),
    starts each sample's first DC iteration. Fails unless t0 lies above t31 (a higher code gives
    a lower trip point)."""
    def one(code):
        st = SampleSteps(Bench(os.path.join(run_dir, "line", f"code{code:02d}"), header_path,
                               netlist_path, vdd))
        return mc_trip_search(st, code, LINE_HALF_MV, LINE_ITERS, tag="line", wide_mv=160.0)[0], \
            st.op
    (t0, op), (t31, _) = pool_map(jobs, [(one, (0,)), (one, (NCODE - 1,))])
    if not t0 > t31:
        raise spice.SpiceError(f"nominal trip at code 0 ({t0} mV) not above code 31's ({t31} mV)")
    return t0, t31, op


def line_step(line):
    """The nominal line's step per code (mV, positive) from (t0, t31, ...)."""
    return (line[0] - line[1]) / (NCODE - 1)


def allowance_mv(step_mv, code):
    """How far the sample's own trip at `code` may lie from the raw offset's line (mV)."""
    return MC_LINE_MV + MC_LINE_PER_CODE * step_mv * abs(code - 16)


def mid_of(lo, hi):
    """The next bisection input (V) as Bench.trip's deck forms it: ngspice's $&mid, 6 digits."""
    return float(f"{(lo + hi) / 2:.6g}")


def op_table(log):
    """The node voltages of the DC point that ngspice printed before a transient ("Initial
    Transient Solution": node, voltage; branch currents left out), as {node: volts}. Fails if the
    table is missing, empty or garbled."""
    lines = log.splitlines()
    try:
        i = next(k for k, ln in enumerate(lines) if ln.strip() == "Initial Transient Solution")
    except StopIteration:
        raise spice.SpiceError("no 'Initial Transient Solution' table in the log") from None
    out = {}
    for ln in lines[i + 1:]:
        tok = ln.split()
        if not tok or set(tok[0]) == {"-"} or tok == ["Node", "Voltage"]:
            if out and not tok:
                break
            continue
        if len(tok) != 2:
            raise spice.SpiceError(f"unparsed DC point line: {ln!r}")
        try:
            v = float(tok[1])
        except ValueError as e:
            raise spice.SpiceError(f"unparsed DC point line: {ln!r}") from e
        if "#" not in tok[0]:
            out[tok[0]] = v
    if not out:
        raise spice.SpiceError("empty 'Initial Transient Solution' table")
    return out


def nodeset_line(op, code, vd, vdd, cm=CM):
    """A .nodeset of every node of a DC point (op_table) for a step at (code, vd): the DC point's
    voltages, with the nodes that follow the step's own inputs set to them: the trim pins and their
    sources (t<k>, t<k>s) and rx_sa's varactor gates (xdut.bb<k> at bit k's level, xdut.nb<k> at
    its inverse), and the inputs (sp, inp at cm + vd/2; sn, inn at cm - vd/2)."""
    v = dict(op)
    for k in range(5):
        hi = vdd * ((code >> k) & 1)
        for n, x in ((f"t{k}s", hi), (f"t{k}", hi), (f"xdut.bb{k}", hi), (f"xdut.nb{k}", vdd - hi)):
            if n in v:
                v[n] = x
    for n, x in (("sp", cm + vd / 2), ("inp", cm + vd / 2),
                 ("sn", cm - vd / 2), ("inn", cm - vd / 2)):
        if n in v:
            v[n] = x
    return ".nodeset " + " ".join(f"v({n})={x:.6g}" for n, x in v.items())


class SampleSteps:
    """The steps of one sample's searches: (code, input V) -> [q1, q2, q3] from a 3-decision
    transient from the DC point (Bench.decisions' deck, with the two changes below), each
    simulated once for the sample. Every step starts its DC iteration at a DC point, op (the
    nominal cell's from nominal_line), or else the first step's: a .nodeset of every node, beside
    the fixture's own reset levels, with the step's own trim and input levels (nodeset_line). The
    iteration ends at the same DC point (within ngspice's tolerances), in a few Newton iterations
    instead of the hundreds of dynamic gmin stepping. Decision 3 is read MC_EARLY_S before
    t_read(3), about 105 ps after its clk rise and 22 ps after clk falls (the StrongARM is in
    reset, and the SR latch holds q until the next rise), and the transient ends there; a step
    with a q that is not a logic level (outside 20 % / 80 % of VDD) is run again to t_read(3)
    (counted in `long`)."""

    def __init__(self, bench, op=None):
        self.bench = bench
        self.known = {}
        self.simulated = 0
        self.implied = 0
        self.op = op
        self.long = 0

    def get(self, code, vd, tag):
        key = (code, vd)
        if key not in self.known:
            q = self._step(code, vd, tag, t_read(3) - MC_EARLY_S)
            if any(0.2 * self.bench.vdd <= v <= 0.8 * self.bench.vdd for v in q):
                q = self._step(code, vd, tag + "_long", t_read(3))
                self.long += 1
            self.known[key] = q
            self.simulated += 1
        return self.known[key]

    def _step(self, code, vd, tag, t3):
        b = self.bench
        ctl = [f"tran 1p {t3 + 1e-12:.6e}"] + b._meas(2) + \
              [f"meas tran q3 find v(q) at={t3:.6e}",
               "echo DEC " + " ".join(f"$&q{k}" for k in range(1, 4))]
        inputs = DC_INPUTS + ([nodeset_line(self.op, code, vd, b.vdd, b.cm)] if self.op else [])
        log = b._run(tag, code, ctl, vd=vd, inputs=inputs)
        rows = parse_tagged(log, "DEC", 3)
        if len(rows) != 1:
            raise spice.SpiceError(f"{b.run_dir}/{tag}.log: {len(rows)} DEC lines, expected 1")
        if self.op is None:
            self.op = op_table(log)
        return rows[0]


def mc_bisect(steps, code, lo_mv, hi_mv, iters, tag, band=None):
    """Bench.trip's bisection run step by step: each step from SampleSteps, or, with band (lo,
    hi) mV, taken as above (input above hi) or below (under lo) the trip without its transient.
    Returns replay_bisection's (trip_mv, steps, edge), checked against the rule."""
    vth = steps.bench.vdd / 2
    lo, hi = lo_mv * 1e-3, hi_mv * 1e-3
    rows = []
    nh = None
    for i in range(iters):
        mid = mid_of(lo, hi)
        if band is not None and not band[0] <= mid * 1e3 <= band[1]:
            nh = 2 if mid * 1e3 > band[1] else 0
            rows.append([mid, None, nh])
            steps.implied += 1
        else:
            q = steps.get(code, mid, f"{tag}_c{code:02d}_{i + 1}")
            rows.append([mid] + list(q))
            nh = int(q[1] > vth) + int(q[2] > vth)
        if nh == 2:
            hi = mid
        elif nh == 0:
            lo = mid
        else:
            break
    return replay_bisection(rows, lo_mv, hi_mv, iters, vth, None if nh == 1 else (lo, hi),
                            band=band)


def mc_trip_search(steps, code, half_mv, iters, tag, band=None, wide_mv=128.0, wide_iters=10):
    """trip_search's rule with mc_bisect: +-half_mv, then +-wide_mv (in full) if the trip lies at
    the window's edge; fails beyond that. Returns (trip_mv, edge of the first window)."""
    trip, _, edge = mc_bisect(steps, code, -half_mv, half_mv, iters, tag, band=band)
    if edge is None:
        return trip, None
    trip, _, edge2 = mc_bisect(steps, code, -wide_mv, wide_mv, wide_iters, tag + "_wide")
    if edge2 is not None:
        raise spice.SpiceError(f"{steps.bench.run_dir}: trip point at code {code} beyond "
                               f"+-{wide_mv} mV")
    return trip, edge


def mc_trim_search(steps, n, counted, pred=None):
    """trimsearch.sar at zero input. pred(code) -> (predicted trip mV, margin mV) or None: a step
    whose predicted trip lies beyond the margin from 0 mV is taken as decided (0 ones above the
    trip, n below) without its transient. Returns (code, fail, visited [(code, ones)])."""
    b = steps.bench
    visited = []

    def ones_at(code):
        p = pred(code) if pred is not None else None
        if p is not None and abs(p[0]) > p[1] and (code, 0.0) not in steps.known:
            ones = 0 if p[0] > 0 else n
            steps.implied += 1
        elif counted == 2:
            q = steps.get(code, 0.0, f"sar_c{code:02d}")
            ones = (sum(1 for v in q[1:] if v > b.vdd / 2) * n) // counted
        else:
            ones = b.ones_at(code, n=n, counted=counted)
            steps.simulated += 1
        visited.append((code, ones))
        return ones
    code, fail = trimsearch.sar(ones_at, n=n)
    return code, fail, visited


def one_sample(run_dir, header_path, netlist_path, vdd, devs, seed, sigvt1, n, counted, line):
    """One mismatch sample: draw; raw offset (code 16) in full; trim search with the steps far from
    the line predicted from the raw offset and `line` (nominal_line: the nominal trips at codes 0
    and 31, and its DC point for the first step's DC iteration) taken without a transient;
    trimmed offset about its prediction, searched again in full (and the trim search with it) if
    the trip lies beyond the line's allowance."""
    draws = mismatch.draw(devs, seed, sigvt1)
    b = Bench(os.path.join(run_dir, f"seed{seed:05d}"), header_path, netlist_path, vdd,
              overlay=mismatch.overlay(draws, "xdut"))
    st = SampleSteps(b, op=line[2] if len(line) > 2 else None)
    raw, _ = mc_trip_search(st, 16, 32.0, 7, tag="raw")
    s = line_step(line)

    def pred(code):
        return raw - s * (code - 16), MC_GUARD_MV + allowance_mv(s, code)
    code, fail, visited = mc_trim_search(st, n, counted, pred)
    pt, a = pred(code)[0], allowance_mv(s, code)
    trimmed, edge = mc_trip_search(st, code, 8.0, 6, tag="trimmed",
                                   band=(pt - MC_GUARD_MV - a, pt + MC_GUARD_MV + a))
    full = edge is not None or abs(trimmed - pt) > a
    if full:
        code, fail, visited = mc_trim_search(st, n, counted)
        trimmed, _ = mc_trip_search(st, code, 8.0, 6, tag="trimmed_full")
    return {"seed": seed, "code": code, "fail": fail, "trimmed_mv": trimmed, "raw_mv": raw,
            "steps": visited, "runs": b.runs, "retries": b.retries,
            "transients": st.simulated, "implied_steps": st.implied, "full": int(full),
            "long_steps": st.long}


def summarise(rows, sigvt1):
    """The bench's figures from the samples' rows."""
    if not rows:
        raise ValueError("no samples")
    trimmed = np.array([r["trimmed_mv"] for r in rows])
    raw = np.array([r["raw_mv"] for r in rows])
    i = int(np.argmax(np.abs(trimmed)))
    return {"offset_trimmed_mv": float(abs(trimmed[i])),
            "offset_trimmed_worst_seed": rows[i]["seed"],
            "offset_trimmed_mean_mv": float(trimmed.mean()),
            "samples": len(rows),
            "sigvt1_mv": sigvt1 * 1e3,
            "offset_raw_sigma_mv": float(raw.std(ddof=1)) if len(rows) > 1 else float("nan"),
            "offset_raw_mean_mv": float(raw.mean()),
            "offset_raw_max_mv": float(np.abs(raw).max()),
            "trim_fails": sum(1 for r in rows if r["fail"]),
            "retries": sum(r.get("retries", 0) for r in rows),
            "trim_code_min": min(r["code"] for r in rows),
            "trim_code_max": max(r["code"] for r in rows)}


def seeds_for(offset, samples):
    """Sample k (1..samples) takes seed 1000*offset + k (offset: SIGNOFF_SEED, 0 when unset)."""
    if offset < 0 or samples < 1 or samples > 999:
        raise ValueError(f"seed offset {offset} or samples {samples} out of range")
    return [1000 * offset + k for k in range(1, samples + 1)]


def run_mc(run_dir, header_path, netlist_path, vdd, sigvt1, seeds, jobs=2, n=64, counted=2):
    """The mismatch run: the nominal line (codes 0 and 31), then one_sample for each seed.
    Returns (rows, devices, line)."""
    with open(netlist_path) as f:
        devs = mismatch.devices(f.read(), "rx_sa")
    line = nominal_line(run_dir, header_path, netlist_path, vdd, jobs=jobs)
    rows = pool_map(jobs, [(one_sample, (run_dir, header_path, netlist_path, vdd, devs, s, sigvt1,
                                         n, counted, line)) for s in seeds])
    return rows, devs, line[:2]


def pool_map(jobs, calls):
    """Run (function, args) calls on `jobs` threads (each runs its ngspice processes one after
    another); results in order. The first failure cancels what has not started and is raised."""
    ex = cf.ThreadPoolExecutor(max_workers=max(1, jobs))
    futs = [ex.submit(fn, *a) for fn, a in calls]
    try:
        for f in cf.as_completed(futs):
            f.result()
    except BaseException:
        ex.shutdown(wait=True, cancel_futures=True)
        raise
    ex.shutdown(wait=True)
    return [f.result() for f in futs]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--samples", type=int, default=32)
    ap.add_argument("--seed-offset", type=int, default=None,
                    help="sample k takes seed 1000*offset+k (default: SIGNOFF_SEED, else 0)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice runs at once (default: catrak.spice.default_jobs(), the cores)")
    ap.add_argument("--decisions", type=int, default=64, help="N, decisions a trim-search step")
    ap.add_argument("--counted", type=int, default=2,
                    help="decisions simulated a step (after the one from the DC start), scaled to N")
    ap.add_argument("--table", action="store_true", help="print the nominal trip table instead")
    ap.add_argument("--amp", action="store_true",
                    help="run rx_amp's offset mismatch run instead (by hand: cells/rx_amp.sp)")
    ap.add_argument("--amp-samples", type=int, default=200)
    ap.add_argument("--out", default=None, help="run folder (default build/sampler_mc/CORNER)")
    args = ap.parse_args(argv)
    spice.behind_flow()
    args.jobs = spice.limit_jobs(args.jobs)
    t_start = time.time()

    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        sigvt1 = float(os.environ["SIGNOFF_SIGVT1"])
        env_seed = os.environ.get("SIGNOFF_SEED", "").strip()
    else:
        htext, c, params = spice.header_text(args.corner)     # a bad corner leaves no folder
        run_dir = os.path.abspath(args.out or os.path.join(spice.ROOT, "build", "sampler_mc",
                                                           args.corner))
        os.makedirs(run_dir, exist_ok=True)
        vdd, sigvt1 = float(c["vdd"]), float(params["sigvt1"])
        header_path = os.path.join(run_dir, "header.spice")
        with open(header_path, "w") as f:
            f.write(htext)
        netlist_path = os.path.join(run_dir, "cells.spice")
        with open(os.path.join(spice.ROOT, "cells", "rx_sa.sp")) as src, open(netlist_path, "w") as f:
            f.write(src.read())
        env_seed = ""
    offset = args.seed_offset if args.seed_offset is not None else int(env_seed or 0)

    if args.amp:
        if os.environ.get("SIGNOFF_HEADER"):
            raise ValueError("--amp runs by hand only (the bench's netlist holds rx_sa alone)")
        amp_path = os.path.join(run_dir, "rx_amp.spice")
        with open(os.path.join(spice.ROOT, "cells", "rx_amp.sp")) as src, open(amp_path, "w") as f:
            f.write(src.read())
        rows, gain = amp_offset(os.path.join(run_dir, "amp"), header_path, amp_path,
                                seeds_for(offset, args.amp_samples), sigvt1)
        fig = amp_summary(rows, gain)
        with open(os.path.join(run_dir, "amp_offset.json"), "w") as f:
            json.dump({"figures": fig, "samples": rows}, f, indent=1)
        for k, v in fig.items():
            print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
        return 0

    if args.table:
        r = trip_table(os.path.join(run_dir, "table"), header_path, netlist_path, args.corner,
                       jobs=args.jobs)
        with open(os.path.join(run_dir, "trip_table.json"), "w") as f:
            json.dump(r, f, indent=1)
        tr = r["trip_mv"]
        print(f"trip_code0_mv = {tr[0]:.3f}\ntrip_code16_mv = {tr[16]:.3f}\n"
              f"trip_code31_mv = {tr[31]:.3f}\nstep_mean_mv = {(tr[0] - tr[31]) / 31:.3f}\n"
              f"clk_to_q_ps = {r['clk_to_q_ps']:.2f}")
        return 0

    seeds = seeds_for(offset, args.samples)
    rows, devs, line = run_mc(run_dir, header_path, netlist_path, vdd, sigvt1, seeds,
                              jobs=args.jobs, n=args.decisions, counted=args.counted)
    fig = summarise(rows, sigvt1)
    fig["devices"] = len(devs)
    fig["full_searches"] = sum(r["full"] for r in rows)
    fig["transients"] = sum(r["transients"] for r in rows)
    fig["implied_steps"] = sum(r["implied_steps"] for r in rows)
    fig["long_steps"] = sum(r["long_steps"] for r in rows)
    fig["wall_s"] = time.time() - t_start
    with open(os.path.join(run_dir, "sampler_mc.json"), "w") as f:
        json.dump({"figures": fig, "samples": rows, "seed_offset": offset,
                   "decisions": args.decisions, "counted": args.counted,
                   "nominal_line_mv": list(line)}, f, indent=1)
    for r in rows:
        print(f"# seed {r['seed']}: code {r['code']} fail {int(r['fail'])} "
              f"trimmed {r['trimmed_mv']:+.3f} mV raw {r['raw_mv']:+.3f} mV")
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    for ln in spice.cost_lines(run_dir):
        print(ln)
    return 0



AMP_FIXTURE = """* rx_amp offset fixture: in and vref both on the bench reference (the trim condition), a small
* series source Vdi adds a differential input for the gain
Vrs vref_s 0 {vdd*vref_ratio}
Rrs vref_s vref {1k*rscale}
Cref vref 0 {1p*cscale}
Vdi pad vref DC 0
Va va 0 {vdd}
Xamp pad vref outp outn va 0 rx_amp
Cop outp 0 {3.8f*cscale}
Con outn 0 {3.8f*cscale}
"""


def amp_offset(run_dir, header_path, netlist_path, seeds, sigvt1, vref_ratio=0.165, dv=2e-3):
    """rx_amp's offset from a fixed-seed mismatch run: DELVTRAND of every rx_amp transistor drawn
    as in the sampler run; for each seed a DC point with in = vref (out offset) and with in = vref
    +- dv (gain of that sample). Returns rows (seed, out_offset_mv, gain, in_offset_mv) and the
    nominal gain. vref_ratio: vref/VDD as the lane's reference divider gives it."""
    with open(netlist_path) as f:
        devs = mismatch.devices(f.read(), "rx_amp")
    os.makedirs(run_dir, exist_ok=True)
    ctl = []
    for s in [None] + list(seeds):
        d = {n: 0.0 for n, _, _ in devs} if s is None else mismatch.draw(devs, s, sigvt1)
        ctl += mismatch.overlay(d, "xamp")
        for tag, v in (("z", 0.0), ("p", dv), ("m", -dv)):
            ctl += [f"alter vdi dc = {v:.6g}", "op", "let tmpv = v(outp) - v(outn)",
                    f"set o{tag} = \"$&tmpv\""]
        ctl.append(f"echo AMP {0 if s is None else s} $oz $op $om")
    lines = ["* rx_amp offset run (catrak.sampler_mc)", f".include {header_path}",
             f".include {netlist_path}", f".param vref_ratio={vref_ratio}", AMP_FIXTURE,
             ".control", "set num_threads=1"] + ctl + ["rusage all", "quit", ".endc", ".end"]
    path = os.path.join(run_dir, "amp_offset.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    log, _ = spice.run(path, run_dir, timeout_s=600)
    got = parse_tagged(log, "AMP", 4)
    if len(got) != len(seeds) + 1:
        raise spice.SpiceError(f"{path}: {len(got)} AMP lines, expected {len(seeds) + 1}")
    rows = []
    for s, oz, op_, om in got:
        g = (op_ - om) / (2 * dv)
        if not g > 0:
            raise spice.SpiceError(f"rx_amp gain {g} at seed {int(s)} is not positive")
        rows.append({"seed": int(s), "out_offset_mv": oz * 1e3, "gain": g,
                     "in_offset_mv": oz / g * 1e3})
    nominal = rows.pop(0)
    if abs(nominal["out_offset_mv"]) > 0.05:
        raise spice.SpiceError(f"nominal rx_amp offset {nominal['out_offset_mv']} mV: unbalanced fixture")
    return rows, nominal["gain"]


def amp_summary(rows, gain):
    i = np.array([r["in_offset_mv"] for r in rows])
    o = np.array([r["out_offset_mv"] for r in rows])
    return {"amp_gain": gain, "amp_samples": len(rows),
            "amp_offset_sigma_in_mv": float(i.std(ddof=1)),
            "amp_offset_sigma_out_mv": float(o.std(ddof=1)),
            "amp_offset_max_out_mv": float(np.abs(o).max())}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, mismatch.MismatchError, ValueError, OSError) as e:
        print(f"sampler_mc: {e}", file=sys.stderr)
        sys.exit(1)
