"""The lane bench: PRBS7 at 12 Gb/s through pads and channel, bits compared, eye, energy, detector.

Pipeline. Under signoff (`signoff run` or `signoff sim ... lane`; SIGNOFF_HEADER set) the lane always
runs, in its run folder $SIGNOFF_DIR, with the corner header $SIGNOFF_HEADER and the cells
$SIGNOFF_NETLIST:
  1. catrak.characterise.characterise(DIR/char, header, cells, corner, jobs) -> DIR/char/fit.json
     (block figures measured from transistor decks at the corner), and beside it the TX timing deck
     (below);
  2. `python3 -m catrak.train --fit DIR/char/fit.json --out DIR/train --corner C` -> DIR/train/codes.json
     (the logic's training sequence run against the model of that fit);
  3. the lane's transistor deck with those codes, as two (--runs) parallel ngspice runs, one
     where every wire load is scaled (the doubled-wire lane: RUNS_WIRESCALE);
  4. the comparison, the eye, the energy, the detector's lock point and the model's agreement.
Run by hand (`python3 -m catrak.lane --corner tt`; `make lane` runs it under `signoff sim`) it
writes the same header from the locked corners, takes the cells from cells/ and runs the same
pipeline into build/lane/CORNER; `--fit FIT.json` skips step 1 (training then runs on that fit),
`--codes CODES.json` skips step 2, `--fixed-codes` (development only, prints fixed_codes = 1) runs
trim 16, cal 8, read deskew 32 and the delay code --dline-code without training. Each stage's start (and, while the
characterisation and the lane runs go on, their elapsed time) is written to stderr and to the run
folder's progress.txt (catrak.spice.Progress); those lines are no figures. A missing part of the
pipeline (characterise, train, the model) stops the lane with a clear error and a non-zero exit.
`--behavioural` swaps named blocks for their stand-ins under bench/behavioural/ (bring-up only;
prints behavioural = 1, never the signed-off lane).

Stimulus. The DQ serialiser's eight streams come from the SystemVerilog PRBS7 generator
(rtl/tx_prbs8.sv, wrapper tx_prbs8_cosim) in ngspice's d_cosim (Icarus): clocked by the simulated
clk1g5 through an adc_bridge (threshold vdd/2, 1 ps), reset by a bench source until T_RST, its
outputs after T_RTL (the RTL's clock-to-output and wire) through dac_bridges (10 ps edges) into kit
buffers that drive d0..d7. So every word is launched off the serialiser's own clock at every corner.
The sent bits for the comparison are model.prbs.prbs7 from the same seed (the generator's cocotb
bench checks it against model.prbs). The RX demux's last 2:1 (rtl/rx_last2to1.sv, one instance)
runs in the same d_cosim top (one Icarus simulation a process), clocked by the even rx_dmx4's
clkout, its inputs e0..e3 and o0..o3 and its reset (rx_rstsync's rstl) through adc_bridges.
Reset and framing: the bench's asynchronous reset (a PWL through a kit BUFx2 into arst, high from
t = 0, falling at T_ARST) goes through the transistor reset synchroniser (cells/rx_rstsync.sp, which
starts in reset) to both rx_dmx4's dividers and to the RTL, so the even and odd demuxes' frames and
the 16-bit word boundary are fixed by construction (cells/rx_rstsync.sp, rtl/rx_last2to1.sv).
errors and bits count the RTL's 16-bit words, each read half a 1.5 GHz cycle after a clk750 rising
edge (rtl_words) in the compared window, whole words only, against the bits sent: only the bit latency between the
sent stream and the words (the word boundary) is searched, as a PRBS checker in the logic does
(catrak.framing.count_words). The reset's release against both demuxes' divider clocks
(rst_*_removal_ps, rst_*_recovery_ps, catrak.framing.reset_margins) and the odd and even words'
setup and hold at the clke falling edges where the RTL takes them (odd_capture_*_ps,
even_capture_*_ps, catrak.framing.capture_margins) are printed. A diagnostic of the samplers and
demuxes apart from the RTL: the two demuxes' bits, their words paired by read time (pair_streams),
interleaved with a search over which stream leads and a shift of up to three DQS cycles
(merge_and_count), printed as merge_errors and merge_bits
(runN_merge_odd_leads and runN_merge_shift say which it took). The fifteen bench drivers' PWL streams are launched in step
with the TX clock: a short deck in the same run (tx_timing) measures the TX clock source's
mid-crossings to the serialiser's dout crossings (through the kit clock buffer and tx_ser8) and the
bench drivers' kit buffer delay, and the neighbours' PWL edges sit at the clock source's crossings
plus the first less the second, so that their pads switch with the DQ and DQS pads. The lane prints
the measured skew nb_pad_skew_ps (neighbour pad crossings against the DQ pad's, circular mean).
`--quiet-neighbours` holds them still (a diagnostic run for the crosstalk-induced jitter).
Codes: every code pin is set through 1 kohm. The trims, the cal code and the read deskew code stay
at vdd_code or 0; the delay line's code dithers as the tracking loop's does at lock (one step of one
code at most each 750 MHz logic cycle, between the trained code and its neighbour, at any phase of
the strobe, whose clock is not the logic's): dl0..dl6 come from PWL sources (10 ps edges, all seven
from the same step times) that hold the trained code c until the first step and then alternate
between c + 1 (c - 1 at c = 127) and c. The first step comes at the start of the compared window
(--settle-ns), the next every DITHER_T = 8 T6 + T6/8 (1354.17 ps: one logic cycle plus an eighth of
a strobe period, so that successive steps land at eight phases of the strobe) to the end of the run,
and run r's steps come r T6/16 later (two runs: sixteen phases). dither_steps is the number of steps
inside the compared windows, summed over the runs (runN_dither_steps each run's), dither_code_lo and
dither_code_hi the two codes, dither_period_ps DITHER_T; dline_code is the trained code.

Split runs. The compared bits are split over --runs parallel ngspice runs (one folder and one core
each: DIR/run0, DIR/run1, ...) from the same start (the same `uic` state, clocks and codes) at
different PRBS7 phases: run r's generator seed is the PRBS7 state r*127/runs bits on from 0x7F.
Each run compares at least one whole PRBS7 period (127 bits) after settling, or the lane fails; the
printed errors and bits are the sums over the runs, the eye is the union of the runs' eyes (lowest
sent 1 of any run minus highest sent 0 of any run at each trial delay), energy and detector figures
are taken over all runs' windows together.

Lock error (lock_error_ps): where the detector's votes balance. The loop moves the strobe by the
detector's votes (pin up, read at cki rising + pcpd.UP_READ_UI UI), so the lock point is read from
them. At each qualified detector decision (the even and odd bits, read from the samplers at cki
rising + 1.5 UI and + 2.5 UI, differ: a DQ edge in the detector's window, rising when the odd bit is
1) the DQ edge is timed at the samplers' input: the crossing of outp - outn through 0 with the
window's polarity nearest to the samplers' midpoint M, halfway between the cki rising edge and the
first ckib rising edge after it (vdd/2, between 0.5 and 1.5 UI after it) plus the samplers' sampling
instant after their clock's crossing (fit["pcpd"] even_/odd_ rise/fall instants, measured by
catrak.pcpd; sampler_instant_ps). e = edge - M (+: the edge came after the midpoint). The vote is
late when up equals the odd bit. For each polarity the vote null (pd_vote_null_rise_ps,
pd_vote_null_fall_ps, against M) is the threshold that misclassifies the fewest of that polarity's
votes by the rule "late iff e > null", taken between neighbouring edges (of tied best ones their
median where it splits as well, else the one nearest it); a polarity with fewer than four decisions
is not measured. Where one polarity's votes are best split outside all its edges (votes of one
sense: its null lies beyond the edges seen, as at ff where the edges spread little), both
polarities' votes make one null, the falling edges moved by the fit's rising null less its falling
one (fit["pcpd"] null_ps - null_fall_ps), and pd_vote_pooled = 1; if those votes too have one sense
(the loop would move the strobe beyond every edge seen) and every vote follows the side its
capacitor difference gives, the balance shift is the median of the edges' offsets read through the
fit's slopes (vote_lock_one_sense; pd_vote_one_sense = 1), and otherwise the lock point is not
measured. pd_vote_misses counts the votes on the wrong side of their polarity's null. The balance
shift pd_vote_shift_ps is the median over all decisions of e less its polarity's null: the strobe
shift at which a loop counting +1 per late and -1 per early vote sees as many late as early votes
(both polarities together, as the logic counts them); positive: the loop would move the strobe
later. The lock point against the eye centre is the sampling point plus that shift. The sampling
point is where the data samplers sample: their clock edges (cki and ckib rising, circular mean
against the eye centre at outp - outn: sample_offset_ps, positive: late) plus their sampling
instant, printed as sample_point_offset_ps; with the code dithering, the edges in the window come
at both codes, so the sampling point is the mean over the dithered codes. lock_point_ps prints the lock point signed and
lock_error_ps its magnitude; pd_edge_median_ps is the median of e over all decisions.

The capacitor-difference reading (lock_point_dv_ps, lock_error_dv_ps) is a diagnostic, read as the
detector's characterisation (catrak/pcpd.py) defines it: at each qualified decision the capacitor
difference diff = v(cm) - v(cp) (nodes of the rx_pcpd instance xrxdq.xpd) is read at the falling
crossing of vdd/2 of its sampler clock xrxdq.xpd.cks, the first one between 1 and 3 UI after the cki
rising edge that opened the window (in the lane it comes 1.77 UI after it at tt and later at ss; the
window has closed and the sampler starts to decide). Through the fit's measured slopes of that
difference against a rising and a falling edge's offset (fit["pcpd"]["gain_rise_mv_per_ps"],
["gain_fall_mv_per_ps"], signed as catrak.pcpd measures them) and the detector sampler's own offset
vs = fit["pcpd"]["sampler_offset_mv"] (0 where the fit has none; pd_sampler_offset_from_fit says
which) each gives the DQ edge's time offset from the detector's null with the lane's cal code:
delta = (diff - vs) / slope of the edge's polarity; delta > 0 means the edge came late. pd_delta_ps
is the average of the rising edges' mean and the falling edges' mean (both polarities count equally;
both must occur), and the dv lock point is the sampling point plus pd_delta_ps. The loop acts on the
votes, not on the difference: where the votes go wrong near the null the two readings differ.
pd_sign_agree is the share of decisions (|diff - vs| > 2 mV) whose vote (+1 iff up equals the odd
bit) has the sign of delta.

Agreement. height_agreement_pct and width_agreement_pct are |model - transistors| / transistors in
%, the model's eye from model.eye.pd_eye(fit) (eye_height_mv, eye_width_ui at the sampler input),
the transistors' from this lane. training_time_us comes from codes.json.

Prints `name = number` lines (and writes them to DIR/figures.txt): errors, bits, rate_gbps,
neighbours, eye_height_mv, eye_width_ui, energy_pj_per_bit, lock_error_ps, height_agreement_pct,
width_agreement_pct, training_time_us, pd_early_ratio, pd_edges, dline_code, dither_steps,
dither_code_lo, dither_code_hi, dither_period_ps, cpu_s_per_bit (lane CPU seconds
over the simulated bit times of all runs), lane_wall_s, wall_s and diagnostics. Exits non-zero when a
simulation fails, a part of the pipeline is missing or a measurement finds nothing.
"""
import argparse
import concurrent.futures as cf
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

from . import bits as bitsmod
from . import energy as en
from . import eye as eyemod
from . import framing
from . import kit
from . import pcpd
from . import spice
from model.prbs import PERIOD, prbs7

UI = 1.0 / 12e9
T6 = 2 * UI          # DQS and TX clock period
T15 = 8 * UI         # RTL word period at 1.5 GHz
# The delay line's code dithers as the tracking loop's does at lock (rtl/track_acc.sv,
# rtl/catrak_regs.sv: one step of one code at most each 750 MHz logic cycle, between the trained
# code and its neighbour). The logic's clock is not the strobe's, so its steps land at any phase of
# the strobe: the lane steps every DITHER_T, one logic cycle (8 strobe periods, 1.3333 ns) plus an
# eighth of a strobe period, so that eight successive steps land at eight phases of the strobe, and
# run r of the split runs steps r * DITHER_RUN_OFFSET later, so that two runs take sixteen phases.
DITHER_T = 8 * T6 + T6 / 8
DITHER_RUN_OFFSET = T6 / 16
DITHER_EDGE = 10e-12     # the code pins' PWL edges
BLOCKS = ["tx_ser8", "tx_dqs", "tx_drv", "rx_term", "rx_amp", "rx_sa", "rx_dmx4", "rx_rstsync",
          "dqs_buf", "rx_dline", "rx_dqs_spine", "rx_dskw", "dqs_dist", "rx_pcpd"]
BENCH_PARTS = ["ch_line3mm", "ch_end", "pdn_tx"]
# the receivers as bench subcircuits (the same files other decks include to time these blocks alike)
RX_PATHS = ["rx_dq_path", "rx_dqs_path"]
XDQ = "xrxdq"        # lane.sp's instance of rx_dq_path
XDQS = "xrxdqs"      # lane.sp's instance of rx_dqs_path
# the bench drivers' and the RTL streams' buffers from the kit's .cdl (its .sp stalls ngspice with
# fifteen of them, notes/lane-kit-buffer-pex.md); the TX clock's BUFx4 from the kit's .sp (as BUFx4_ASAP7_75t_R_sp)
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]
KIT_SP_CELLS = ["BUFx4_ASAP7_75t_R"]
DQ_SEED = 0x7F
NB_SEEDS = [0x11, 0x22, 0x33, 0x44, 0x55, 0x66, 0x77, 0x0F, 0x1E, 0x2D, 0x3C, 0x4B, 0x5A, 0x69, 0x78]
RTL_TX = ["rtl/tx_prbs8.sv", "rtl/tx_prbs8_cosim.sv"]
RTL_RX = ["rtl/rx_last2to1.sv", "rtl/rx_last2to1_cosim.sv"]
# the bench's asynchronous reset of the RX demuxes falls here (through rx_rstsync, which releases it
# on a strobe edge): late enough that the first word counted holds no sampler decision from before
# the receiver's bias settles (at 0.8 ns it held one made at 1.005 ns at tt, wrong), early enough
# that the RTL's first word after the reset (which still holds bits from before it) is read before
# the compared window at ss (about 2.3 ns), where the strobe comes latest
T_ARST = 1.0e-9

# The first clk6g rising edge at the clock source (mid-swing) is at T_CLK0.
T_CLK0 = 100e-12
# The generator's reset is released at T_RST, before the serialiser's first clk1g5 rising edge at
# every corner (182 ps ff to 259 ps ss, bench/tb_tx_ser8.sp; clk1g5 is low until then); word 0 is on
# its outputs during reset and each clk1g5 rising edge after it presents the next word.
T_RST = 140e-12
# The RTL's clock-to-output and wire delay (d_cosim's output delay): with the kit buffer behind it
# the words reach d0..d7 about 110 ps after clk1g5 rising, inside tx_ser8's 40..200 ps launch window.
T_RTL = 100e-12
# Start state of the dividers (they have no reset) and of the demuxes (notes/lane-divider-start-state.md)
START_SER = {
    "tx_ser8": {"behavioural": ["v(xser.c3)=0", "v(xser.c15)=0"],
                "transistor": [f"v(xser.{n})=0" for n in ("div2_q", "xdiv2.mq", "div4_q", "xdiv4.mq")]},
    "tx_dqs": {"behavioural": ["v(xsers.c3)=0"],
               "transistor": [f"v(xsers.{n})=0" for n in ("div2_q", "xdiv2.mq")]},
}


def start_ser(beh):
    """The serialisers' start state (.ic items) for the blocks as simulated."""
    return [x for b in ("tx_ser8", "tx_dqs")
            for x in START_SER[b]["behavioural" if b in beh else "transistor"]]


START_DMX = {
    "behavioural": [f"v({XDQ}.{x}.{n})=0" for x in ("xdmxe", "xdmxo") for n in ("c2", "c4")],
    "transistor": [f"v({XDQ}.{x}.{n})=0" for x in ("xdmxe", "xdmxo")
                   for n in ("div2_q", "xdiv2.mq", "div4_q", "xdiv4.mq")],
}
LANE_TIMEOUT_S = 105 * 60   # ngspice CPU-seconds limit for one lane run (catrak.spice.run; about 1000 CPU s a run)
TXT_TIMEOUT_S = 20 * 60
MIN_RUN_BITS = PERIOD       # each split run compares at least one whole PRBS7 period
# Runs a lane: two at the corner's own wire loads, where the row prbs_bits asks for at least two
# PRBS7 periods (254 bits); one where every wire load is scaled (wirescale != 1: the doubled-wire
# lane, whose rows wl2_errors, wl2_eye_height and wl2_eye_width are stretch rows at ss that ask for
# no count of bits): one whole period holds every 7-bit history of the data once, so its eye and
# its errors see every pattern the second period would repeat (with the bench drivers' data at
# another alignment), at half the transistor runs' device-iterations.
RUNS = 2
RUNS_WIRESCALE = 1


def default_runs(header_text):
    """RUNS, or RUNS_WIRESCALE where the header's `.param wirescale=` is given and not 1."""
    m = [v for ln in header_text.splitlines() if ln.strip().lower().startswith(".param")
         for v in re.findall(r"(?i)\bwirescale\s*=\s*(\S+)", ln)]
    if not m:
        return RUNS
    try:
        w = float(m[-1])
    except ValueError as e:
        raise LaneError(f"garbled wirescale in the header: {m[-1]!r}") from e
    return RUNS if w == 1.0 else RUNS_WIRESCALE

# Fixed codes for development (--fixed-codes): sampler trims at mid code, detector cal at mid code,
# a delay-line code that put DQS_I near the eye centre at tt in the first whole runs, the read
# deskew at mid code.
TRIM = 16
CAL = 8
VREF_RATIO = 0.165   # bench/lane.sp's vref divider (vref_ratio)
DLINE_CODE = 69
DSKW = 32


class LaneError(RuntimeError):
    pass


def bitsof(value, n):
    return [(value >> i) & 1 for i in range(n)]


def pwl(name, node, times, values, vdd, edge=10e-12):
    """A PWL source holding values[i] from times[i] on, with linear edges of `edge`."""
    pts = [(0.0, values[0])]
    for t, v, vp in zip(times[1:], values[1:], values[:-1]):
        if v != vp:
            pts.append((t - edge / 2, vp))
            pts.append((t + edge / 2, v))
    body = " ".join(f"{t * 1e12:.3f}p {v * vdd:.4g}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})\n"


def dither_codes(code):
    """(code, neighbour): the trained delay code and the one the loop dithers to, code + 1 (code - 1
    at 127). Raises LaneError for a code that is not an integer 0..127."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 127:
        raise LaneError(f"delay code {code!r} is not an integer 0..127")
    code = int(code)
    return code, code + 1 if code < 127 else code - 1


def dither_times(t_from, t_end, run=0, period=DITHER_T, offset=DITHER_RUN_OFFSET):
    """The code's step times (s) of split run `run`: t_from + run * offset + k * period for
    k = 0, 1, ... up to t_end (the run's end). Raises LaneError for times that are not numbers, an
    end before the start, a period that is not positive or a run that is not an integer >= 0."""
    if isinstance(run, bool) or not isinstance(run, (int, np.integer)) or run < 0:
        raise LaneError(f"dither run {run!r} is not an integer >= 0")
    a, b = finite(t_from, "dither start"), finite(t_end, "dither end")
    p, o = finite(period, "dither period"), finite(offset, "dither offset")
    if p <= 0 or o < 0 or a < 0 or b < a:
        raise LaneError(f"dither schedule from {a} s to {b} s every {p} s "
                        f"(offset {o} s) is not a schedule")
    t0 = a + int(run) * o
    if t0 > b:
        return []
    n = int(np.floor((b - t0) / p * (1 + 1e-12))) + 1
    return [t0 + k * p for k in range(n)]


def dither_code_at(code, times, t):
    """The delay code at time t under the steps `times`: the trained code before the first step,
    then the neighbour and the code in turn, each from its step time on."""
    c, n = dither_codes(code)
    k = int(np.searchsorted(np.asarray(times, float), t, side="right"))
    return c if k % 2 == 0 else n


def dither_steps(times, t_from, t_to):
    """The steps in the compared window [t_from, t_to]."""
    x = np.asarray(times, float)
    eps = 1e-15
    return int(np.sum((x >= t_from - eps) & (x <= t_to + eps)))


def dither_sources(code, times, vdd, edge=DITHER_EDGE):
    """The delay line's code pins dl0..dl6: each through 1 kohm from its own PWL source, all seven
    from the same step times (a bit that is equal in the code and its neighbour holds its level),
    the code alternating between the trained code and its neighbour from the first step on."""
    c, n = dither_codes(code)
    tt = [0.0] + [float(x) for x in times]
    s = []
    for i in range(7):
        vals = [(c >> i) & 1] + [((n if k % 2 == 0 else c) >> i) & 1 for k in range(len(times))]
        s.append(pwl(f"Vcode_dl{i}", f"code_dl{i}", tt, vals, vdd, edge))
        s.append(f"Rc_dl{i} dl{i} code_dl{i} 1k\n")
    return "".join(s)


def phase_seed(phase, seed=DQ_SEED):
    """The PRBS7 seed (first seven bits, MSB first) of the stream `phase` bits on from `seed`."""
    b = prbs7(phase + 7, seed)[phase:phase + 7]
    return int("".join(str(int(x)) for x in b), 2)


def read_codes(path):
    """The lane's codes from codes.json: dict(trim_e, trim_o, cal, dline, dskw (the read deskew
    code of the logic's bit 0, the lane's bit), training_time_us, steps).
    Raises LaneError on a missing file, bad JSON, a missing key or a code out of range."""
    try:
        with open(path) as f:
            c = json.load(f)
    except (OSError, ValueError) as e:
        raise LaneError(f"codes {path}: {e}") from e
    try:
        out = {"trim_e": c["bit0"]["trim_e"], "trim_o": c["bit0"]["trim_o"], "cal": c["bit0"]["cal"],
               "dline": c["dline"], "dskw": c["bit0"]["dskw"], "training_time_us": float(c["training_time_us"]),
               "steps": dict(c.get("steps", {}))}
    except (KeyError, TypeError, ValueError) as e:
        raise LaneError(f"codes {path}: missing or garbled entry ({e})") from e
    for k, top in (("trim_e", 31), ("trim_o", 31), ("cal", 15), ("dline", 127), ("dskw", 63)):
        v = out[k]
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= top:
            raise LaneError(f"codes {path}: {k} = {v!r} is not an integer 0..{top}")
    if not np.isfinite(out["training_time_us"]) or out["training_time_us"] < 0:
        raise LaneError(f"codes {path}: training_time_us is not a time")
    return out


def read_fit(path):
    """fit.json as a dict; the detector's gain must be a positive number. Raises LaneError."""
    try:
        with open(path) as f:
            fit = json.load(f)
    except (OSError, ValueError) as e:
        raise LaneError(f"fit {path}: {e}") from e
    try:
        g = float(fit["pcpd"]["gain_mv_per_ps"])
    except (KeyError, TypeError, ValueError) as e:
        raise LaneError(f"fit {path}: no pcpd.gain_mv_per_ps ({e})") from e
    if not np.isfinite(g) or g == 0:
        raise LaneError(f"fit {path}: pcpd.gain_mv_per_ps = {g} is not a gain")
    vs = fit["pcpd"].get("sampler_offset_mv")
    try:
        if vs is not None and not np.isfinite(float(vs)):
            raise ValueError(vs)
    except (TypeError, ValueError) as e:
        raise LaneError(f"fit {path}: pcpd.sampler_offset_mv = {vs!r} is not a number") from e
    return fit


# The lane's RTL in one d_cosim instance (Icarus runs one simulation a process, so the TX generator
# and the RX last 2:1 share one top module, written into the run folder by compile_lane_rtl()), with
# one input vector and two output vectors (the Icarus bridge handles ports of up to 32 bits; a
# 42-bit port hung it): ports in declaration order, each vector's bits MSB first in the node list:
#   in[11:0] = {o[3:0], e[3:0], rst_rx, clke, rst_tx, clk1g5}   (rst_rx: rx_rstsync's rstl)
#   d[7:0]   = the generator's words to tx_ser8 (d[0] first on the line)
#   r0[16:0] = {clk750, word[15:0]} of rx_last2to1
RTL_TOP = """`timescale 1ps/1ps
`default_nettype none
// generated by catrak/lane.py: the lane's RTL (TX generator, RX last 2:1) in one d_cosim
module lane_rtl_cosim #(parameter logic [6:0] SEED = 7'h7F) (
    input  wire [11:0] in,
    output wire [7:0]  d,
    output wire [16:0] r0
);
    tx_prbs8 #(.SEED(SEED)) u_tx (.clk1g5(in[0]), .rst(in[1]), .d(d));
    rx_last2to1 u_rx (.clk(in[2]), .rst(in[3]), .e(in[7:4]), .o(in[11:8]),
                      .word(r0[15:0]), .clk750(r0[16]));
endmodule
`default_nettype wire
"""


def rtl_cosim(vdd, vvp):
    """The d_cosim instance of the lane's RTL with its bridges (adc_bridge: vdd/2, 1 ps; dac_bridge:
    10 ps edges): d0..d7 into the kit buffers' inputs dsrc0..dsrc7, the RX words onto observation
    nodes w0_{i} and c750_0 (1 fF each); the RX reset from rx_rstsync's rstl. Beside it the RX
    demuxes' asynchronous reset: a PWL (high from t = 0, falling at T_ARST, 20 ps edges) through a
    kit BUFx2 into arst."""
    ins = ["o3", "o2", "o1", "o0", "e3", "e2", "e1", "e0", "rstl", "clke", "rst_src", "clk1g5"]
    dins = [f"rtl_i{i}" for i in range(11, -1, -1)]
    outs = ([f"dsrc{i}" for i in range(7, -1, -1)]
            + ["c750_0"] + [f"w0_{i}" for i in range(15, -1, -1)])
    douts = [f"rtl_o{i}" for i in range(len(outs) - 1, -1, -1)]
    s = [f"Vrst rst_src 0 PWL(0 {vdd} {(T_RST - 5e-12) * 1e12:.1f}p {vdd} "
         f"{(T_RST + 5e-12) * 1e12:.1f}p 0)\n",
         f"Varst arst_src 0 PWL(0 {vdd} {(T_ARST - 10e-12) * 1e12:.1f}p {vdd} "
         f"{(T_ARST + 10e-12) * 1e12:.1f}p 0)\n",
         "Xarst arst_src vdd_stim 0 arst BUFx2_ASAP7_75t_R\n",
         f".model rtl_a2d adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
         "rise_delay=1e-12 fall_delay=1e-12)\n",
         f'.model rtl_gen d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={T_RTL:.4e}\n',
         f".model rtl_d2a dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)\n",
         f"artl_a2d [{' '.join(ins)}] [{' '.join(dins)}] rtl_a2d\n",
         f"artl [{' '.join(dins)}] [{' '.join(douts)}] rtl_gen\n",
         f"artl_d2a [{' '.join(douts)}] [{' '.join(outs)}] rtl_d2a\n"]
    for n in outs[8:]:
        s.append(f"Cob_{n} {n} 0 1f\n")
    return "".join(s)


def stimulus(vdd, n_nb_bits, nb_t0, codes, vvp, dither, quiet=False):
    """Stimulus text: the lane's RTL in d_cosim and its bridges, the bench drivers' data (edges at
    nb_t0 + m*UI), the TX clock, the static codes (trims, cal, read deskew) and the delay line's
    code dithering at the step times `dither` (dither_sources). vvp: the compiled RTL (a path
    relative to the run folder: ngspice lowers the case of the netlist's text)."""
    s = ["* stimulus: the lane's RTL (d_cosim), bench drivers' data, TX clock, static codes and "
         "the delay line's dithering code\n"]
    s.append(rtl_cosim(vdd, vvp))
    for i in range(8):
        s.append(f"Xdb{i} dsrc{i} vdd_stim 0 d{i} BUFx2_ASAP7_75t_R\n")
    for k, seed in enumerate(NB_SEEDS, start=1):
        b = prbs7(n_nb_bits, seed)
        if quiet:
            b = np.full(n_nb_bits, b[0], dtype=np.uint8)
        tt = [0.0] + [nb_t0 + m * UI for m in range(1, n_nb_bits)]
        s.append(pwl(f"Vnb{k}", f"nbi{k}", tt, list(b), vdd))
    s.append(f"Vclk clk_src 0 PULSE(0 {vdd} {T_CLK0 - 7.5e-12} 15p 15p {T6 / 2 - 15e-12} {T6})\n")
    s.append(f"Vcode vdd_code 0 {vdd}\n")
    cb = {}
    for i, b in enumerate(bitsof(codes["trim_e"], 5)):
        cb[f"te{i}"] = b
    for i, b in enumerate(bitsof(codes["trim_o"], 5)):
        cb[f"to{i}"] = b
    for i, b in enumerate(bitsof(codes["cal"], 4)):
        cb[f"ca{i}"] = b
    for i, b in enumerate(bitsof(codes["dskw"], 6)):
        cb[f"dk{i}"] = b
    for node, b in cb.items():
        s.append(f"Rc_{node} {node} {'vdd_code' if b else '0'} 1k\n")
    s.append(dither_sources(codes["dline"], dither, vdd))
    return "".join(s)


# vectors the analysis reads
PD = f"{XDQ}.xpd"
V_SAVE = (["outp", "outn", "clke", "clko", "qe", "qo", "cki", "ckib", "ckq", "up", "clk1g5",
           "clk6g", "vdd_drv", "vdd_drvs", "vtx_ss", "soutp", "soutn", "dqs_clk", "dqs_i", "dqs_q",
           "dq_sl", "pad_rx", "pads_rx", "pad_tx", "d0", f"{PD}.cm", f"{PD}.cp", f"{PD}.cks"]
          + [f"e{i}" for i in range(4)] + [f"o{i}" for i in range(4)]
          + [f"nbp{k}" for k in range(1, 16)]
          + ["c750_0"] + [f"w0_{i}" for i in range(16)]
          + ["arst", "rst_dmx", "rstl", f"{XDQ}.xdmxe.ckn", f"{XDQ}.xdmxo.ckn"])
# energy: source, weight, supply voltage vector (None: the corner's vdd)
ENERGY = [("vser", 1, None), ("vm_drv", 1, ("vdd_drv", "vtx_ss")), ("vamp", 1, None),
          ("vsae", 1, None), ("vsao", 1, None), ("vdmxe", 1, None), ("vdmxo", 1, None),
          ("vslc", 1, None), ("vpd", 1, None), ("vdist", 1, None),
          ("vsers", 1 / 16, None), ("vm_drvs", 1 / 16, ("vdd_drvs", "vtx_ss")),
          ("vamps", 1 / 16, None), ("vdqsb", 1 / 16, None), ("vdl", 1 / 16, None),
          ("vdum", 1 / 16, None), ("vsp", 1 / 16, None)]

# the block each energy source feeds (a source of a transistor block must deliver energy)
SOURCE_BLOCK = {"vser": "tx_ser8", "vsers": "tx_dqs", "vm_drv": "tx_drv", "vm_drvs": "tx_drv",
                "vamp": "rx_amp", "vamps": "rx_amp", "vsae": "rx_sa", "vsao": "rx_sa",
                "vdmxe": "rx_dmx4", "vdmxo": "rx_dmx4", "vslc": "dqs_buf", "vdqsb": "dqs_buf",
                "vpd": "rx_pcpd", "vdist": "dqs_dist", "vdl": "rx_dline", "vdum": "rx_sa",
                "vsp": "rx_dqs_spine"}


def start_rails(vdd):
    """Initial values of the TX supply network's and the reference's capacitor nodes for the run,
    which starts from these and the dividers' and latches' states (`uic`) instead of an operating
    point: with every latch's state given, ngspice's operating point of the whole lane failed at
    ss (notes/lane-divider-start-state.md). Everything else starts at 0 V and settles within the
    first nanosecond; the comparison, the eye and the energy start at --settle-ns."""
    return [f"v(vtx)={vdd}", f"v(vdd_drv)={vdd}", f"v(vdd_drvs)={vdd}", "v(vtx_ss)=0",
            f"v(vref)={vdd * VREF_RATIO:.4f}"]


def drawn_current(src, i_branch):
    """The current a block draws from source `src`, from ngspice's branch current of it. A supply
    source (V<name> supply 0 vdd) feeds the block with a negative branch current; a 0 V meter
    (Vm_<name> from the supply network into the block's supply pin) carries it the other way."""
    return np.asarray(i_branch) if src.lower().startswith("vm_") else -np.asarray(i_branch)


def netlist_text(behavioural):
    """The lane's cells (catrak.spice.netlist_text over BLOCKS)."""
    return spice.netlist_text(BLOCKS, behavioural)


def edges(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    a = v - level
    idx = np.where((a[:-1] < 0) & (a[1:] >= 0))[0] if rising else \
        np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def all_edges(t, v, level):
    return np.sort(np.concatenate([edges(t, v, level, True), edges(t, v, level, False)]))


def circ_mean(x, period):
    """Circular mean of times x modulo period, in (-period/2, period/2]."""
    x = np.asarray(x, float)
    if x.size == 0:
        raise LaneError("no times to average")
    return float(np.angle(np.mean(np.exp(2j * np.pi * x / period))) / (2 * np.pi) * period)


def demux_stream(d, clk, qs, vdd, t_from, t_to):
    """Bits of one demux: q0..q3 read half a word period after each clkout rising edge."""
    t = d["time"]
    out, times = [], []
    for te in edges(t, d[clk], vdd / 2):
        tr = te + T15 / 2
        if t_from <= tr <= t_to:
            for m, q in enumerate(qs):
                out.append(1 if np.interp(tr, t, d[q]) > vdd / 2 else 0)
                times.append(tr)
    return np.array(out, dtype=np.uint8), np.array(times)


def pair_streams(ev, te, od, to, word=T15):
    """The two demuxes' streams (demux_stream's bits and read times, four bits a word) from their
    first words read within half a word period of each other: the leading words of the stream that
    starts earlier are dropped, so that the window's start cannot cut one demux a word ahead of the
    other. Fails on streams whose times do not match their bits, or that never meet."""
    ev, od, te, to = (np.asarray(x) for x in (ev, od, te, to))
    if ev.size != te.size or od.size != to.size or ev.size % 4 or od.size % 4:
        raise LaneError("pair_streams: bits and read times of whole words wanted")
    if ev.size == 0 or od.size == 0:
        raise LaneError("pair_streams: a demux gave no words")
    we, wo = te[0::4], to[0::4]
    ke = int(np.searchsorted(we, wo[0] - word / 2, side="right")) if we[0] < wo[0] - word / 2 else 0
    ko = int(np.searchsorted(wo, we[0] - word / 2, side="right")) if wo[0] < we[0] - word / 2 else 0
    if ke >= we.size or ko >= wo.size:
        raise LaneError("pair_streams: the two demuxes' words never come within half a word")
    return ev[4 * ke:], od[4 * ko:]


def merge_and_count(ev, od, sent):
    """Interleave the even and odd streams (the RTL last 2:1) and count errors against `sent`,
    over the word alignments the logic can choose (which stream leads, and a shift of up to three
    DQS cycles between the two demuxes' words)."""
    best = None
    for lead in ("even", "odd"):
        a, b = (ev, od) if lead == "even" else (od, ev)
        for shift in range(0, 4):
            bb = b[shift:]
            n = min(len(a), len(bb))
            if n < 16:
                continue
            m = np.empty(2 * n, dtype=np.uint8)
            m[0::2] = a[:n]
            m[1::2] = bb[:n]
            r = bitsmod.align_and_count(m, sent)
            if best is None or r["errors"] < best["errors"]:
                best = dict(r, lead=lead, shift=shift)
    if best is None:
        raise bitsmod.AlignmentError("too few demux words to compare")
    return best


def sum_runs(results, min_bits=MIN_RUN_BITS):
    """Errors and bits of split runs: each result a dict(errors, bits) of one run's comparison.
    Every run must compare at least min_bits (one whole PRBS7 period); the sums are returned."""
    if not results:
        raise LaneError("no runs to add")
    for i, r in enumerate(results):
        if r["bits"] < min_bits:
            raise LaneError(f"run {i} compared {r['bits']} bits, fewer than {min_bits}")
    return {"errors": int(sum(r["errors"] for r in results)),
            "bits": int(sum(r["bits"] for r in results))}


def pd_ratio(d, vdd, t_from, t_to, read_ui=pcpd.UP_READ_UI, ui=UI):
    """Share of DQ edges between an even and the next odd bit that the detector calls early.

    For each cki rising edge tn (the even sampler's decision) the even bit is read from qe at
    tn + 1.5 UI and the odd bit from qo at tn + 2.5 UI; where they differ there was a DQ edge in
    the detector's window, and its call is up at tn + read_ui UI. For a rising DQ edge up = 1 means
    the edge came after the detector's null (late), up = 0 early; a falling edge gives the inverted
    call (the detector charges by the level of dq), so there up = 1 means early.
    Returns (early share, number of edges)."""
    t = d["time"]
    early = []
    for tn in edges(t, d["cki"], vdd / 2):
        if not (t_from <= tn <= t_to - 3 * ui):
            continue
        e = np.interp(tn + 1.5 * ui, t, d["qe"]) > vdd / 2
        o = np.interp(tn + 2.5 * ui, t, d["qo"]) > vdd / 2
        if e == o:
            continue
        up = np.interp(tn + read_ui * ui, t, d["up"]) > vdd / 2
        early.append((not up) if o else up)
    if not early:
        return float("nan"), 0
    return float(np.mean(early)), len(early)


def finite(x, what):
    """x as a finite float, or LaneError naming `what`."""
    try:
        if np.isfinite(float(x)):
            return float(x)
    except (TypeError, ValueError):
        pass
    raise LaneError(f"{what} {x!r} is not a number")


def decision_fields(decisions, key, what):
    """(rising, up, values) arrays of the decisions' rising, up and `key` (finite numbers), or
    LaneError naming `what`."""
    try:
        rising = np.array([bool(x["rising"]) for x in decisions], bool)
        up = np.array([bool(x["up"]) for x in decisions], bool)
        val = np.array([float(x[key]) for x in decisions], float)
    except (KeyError, TypeError, ValueError) as err:
        raise LaneError(f"{what}: a decision lacks rising, up or {key} ({err!r})") from err
    if not np.all(np.isfinite(val)):
        raise LaneError(f"{what}: a decision's {key} is not a number")
    return rising, up, val


def difference_offsets(rising, diff_mv, gain_rise, gain_fall, vs_mv=0.0):
    """Each edge's offset from the detector's null (ps) read from its capacitor difference:
    (diff - vs) / the slope of its polarity (+ = the edge came late). LaneError where a slope is
    not a gain."""
    gr, gf = float(gain_rise), float(gain_fall)
    for g in (gr, gf):
        if not np.isfinite(g) or abs(g) < 1e-9:
            raise LaneError(f"detector slope {g} is not a gain")
    return (np.asarray(diff_mv, float) - vs_mv) / np.where(rising, gr, gf)


def pd_edge_ps(d, vdd, windows, inst_ps, ui=UI):
    """The DQ edge of each detector window against the samplers' midpoint, in ps. windows: (tn,
    rising) pairs, tn the cki rising edge (s) that opened the window and rising its polarity (the
    odd bit is 1). The midpoint M is halfway between tn and the first ckib rising edge (vdd/2) in
    (tn + 0.5 UI, tn + 1.5 UI), plus the samplers' sampling instant inst_ps (ps); the edge is the
    crossing of d["outp"] - d["outn"] through 0 with the window's polarity nearest to M within
    0.5 UI. Returns a list of edge - M (ps; + = the edge came after the midpoint). Raises LaneError
    where the ckib edge or the DQ crossing is missing."""
    inst = finite(inst_ps, "the samplers' instant")
    t = d["time"]
    ckb = edges(t, d["ckib"], vdd / 2)
    dq = np.asarray(d["outp"], float) - np.asarray(d["outn"], float)
    cross = {True: edges(t, dq, 0.0, True), False: edges(t, dq, 0.0, False)}
    out = []
    for tn, rising in windows:
        b = ckb[(ckb > tn + 0.5 * ui) & (ckb < tn + 1.5 * ui)]
        if b.size == 0:
            raise LaneError(f"no ckib rising edge after the cki edge at {tn * 1e12:.1f} ps")
        m = 0.5 * (tn + b[0]) + inst * 1e-12
        x = cross[bool(rising)]
        x = x[np.abs(x - m) <= 0.5 * ui]
        if x.size == 0:
            raise LaneError(f"no {'rising' if rising else 'falling'} DQ crossing within 0.5 UI of "
                            f"the samplers' midpoint at {m * 1e12:.1f} ps")
        out.append(float((x[np.argmin(np.abs(x - m))] - m) * 1e12))
    return out


def pd_decisions(d, vdd, t_from, t_to, read_ui=pcpd.UP_READ_UI, ui=UI, inst_ps=None):
    """The detector's qualified decisions: for each cki rising edge tn in the window whose even bit
    (qe at tn + 1.5 UI) and odd bit (qo at tn + 2.5 UI) differ, the capacitor difference
    v(cm) - v(cp) in mV at the first falling crossing (vdd/2) of the detector's sampler clock cks
    between tn + 1 UI and tn + 3 UI (the start of its decision, as the detector's characterisation
    reads it; its bench finds that edge before tn + 2 UI, the lane at ss after it: the next window's
    edge comes 2 UI later, so the wider search is still unambiguous), the edge's direction (rising:
    even 0, odd 1) and up at tn + read_ui UI. Returns a list of dict(t, rising, diff_mv, up); with
    the samplers' sampling instant inst_ps (ps) each also carries edge_ps, the DQ edge against the
    samplers' midpoint (pd_edge_ps, which reads d["ckib"], d["outp"] and d["outn"])."""
    t = d["time"]
    cks = edges(t, d["cks"], vdd / 2, rising=False)
    out = []
    for tn in edges(t, d["cki"], vdd / 2):
        if not (t_from <= tn <= t_to - 3 * ui):
            continue
        e = np.interp(tn + 1.5 * ui, t, d["qe"]) > vdd / 2
        o = np.interp(tn + 2.5 * ui, t, d["qo"]) > vdd / 2
        if e == o:
            continue
        c = cks[(cks > tn + ui) & (cks < tn + 3 * ui)]
        if c.size == 0:
            raise LaneError(f"no detector sampler clock after the cki edge at {tn * 1e12:.1f} ps")
        diff = (np.interp(c[0], t, d["cm"]) - np.interp(c[0], t, d["cp"])) * 1e3
        up = bool(np.interp(tn + read_ui * ui, t, d["up"]) > vdd / 2)
        out.append({"t": float(tn), "rising": bool(o), "diff_mv": float(diff), "up": up})
    if inst_ps is not None:
        ep = pd_edge_ps(d, vdd, [(x["t"], x["rising"]) for x in out], inst_ps, ui)
        for x, v in zip(out, ep):
            x["edge_ps"] = v
    return out


MIN_POLARITY_VOTES = 4     # decisions of each polarity vote_lock needs


def vote_null(e, late, name="edges"):
    """The vote null of one polarity (catrak.pcpd.vote_null: of the thresholds halfway between
    neighbouring sorted edge times e (ps), the one that misclassifies the fewest votes by the rule
    "late iff e > null"; of tied best ones their median where it splits as well). Returns (null_ps,
    misses). Raises LaneError where fewer than MIN_POLARITY_VOTES votes are given or a threshold
    outside all the edges misclassifies fewer (votes of one sense)."""
    e = np.asarray(e, float)
    if e.size < MIN_POLARITY_VOTES:
        raise LaneError(f"{name}: {e.size} decisions, fewer than {MIN_POLARITY_VOTES}")
    try:
        tau, best = pcpd.vote_null(e, late)
    except pcpd.PcpdError as err:
        raise LaneError(f"{name}: {err}") from err
    if tau is None:
        raise LaneError(f"{name}: votes of one sense only: "
                        "the vote null is not inside the edges seen")
    return tau, best


def vote_lock(decisions, sample_offset_ps, null_diff_ps=None):
    """The detector's lock point where its votes balance (see the module's docstring).
    decisions: dicts with rising (bool), up (bool) and edge_ps (the DQ edge against the samplers'
    midpoint, pd_edge_ps); a vote is late when up == rising. Per polarity the vote null (vote_null);
    the balance shift is the median over all decisions of edge_ps less its polarity's null (the
    strobe shift at which a loop counting +1 per late and -1 per early vote sees as many of each;
    + = the loop would move the strobe later). sample_offset_ps is the sampling point (the samplers'
    clock crossing plus their sampling instant) less the eye centre. Returns dict(null_rise_ps,
    null_fall_ps, misses (votes on the wrong side of their polarity's null, both polarities), n,
    n_rising, shift_ps, edge_median_ps (median edge_ps), lock_point_ps (sample_offset_ps + shift,
    signed, against the eye centre), lock_error_ps (its magnitude), pooled). Where one polarity's
    votes have one sense (its null lies beyond its edges: at ff the edges spread little) and
    null_diff_ps (the characterised rising null less the falling one) is given, the two polarities'
    votes make one null: the falling edges moved by null_diff_ps join the rising ones, the null
    found (vote_null) is the rising one and that less null_diff_ps the falling one (pooled = 1).
    Raises LaneError."""
    rising, up, e = decision_fields(decisions, "edge_ps", "vote lock")
    so = finite(sample_offset_ps, "vote lock: sampling offset")
    late = up == rising
    pooled = False
    try:
        tau_r, miss_r = vote_null(e[rising], late[rising], "rising edges")
        tau_f, miss_f = vote_null(e[~rising], late[~rising], "falling edges")
    except LaneError as one:
        if null_diff_ps is None or not np.isfinite(float(null_diff_ps)) \
                or rising.sum() < MIN_POLARITY_VOTES or (~rising).sum() < MIN_POLARITY_VOTES:
            raise
        d = float(null_diff_ps)
        try:
            tau_r, miss = vote_null(np.where(rising, e, e + d), late, "both polarities")
        except LaneError as err:
            raise LaneError(f"{one}; {err}") from err
        tau_f = tau_r - d
        miss_r = int(np.sum(rising & (late != (e > tau_r))))
        miss_f = miss - miss_r
        pooled = True
    shift = float(np.median(e - np.where(rising, tau_r, tau_f)))
    lp = so + shift
    return {"null_rise_ps": tau_r, "null_fall_ps": tau_f, "misses": miss_r + miss_f,
            "n": int(e.size), "n_rising": int(rising.sum()), "shift_ps": shift,
            "edge_median_ps": float(np.median(e)), "lock_point_ps": lp, "lock_error_ps": abs(lp),
            "pooled": pooled}


def vote_lock_one_sense(decisions, gain_rise, gain_fall, sample_offset_ps, vs_mv=0.0,
                        agree_min_mv=2.0):
    """The balance point where every vote has one sense (vote_lock finds no null inside the edges:
    the loop would move the strobe beyond all of them). Each vote must agree with the side its
    capacitor difference gives (every decision with |diff - vs| > agree_min_mv, and at least half
    of all); the loop then moves the strobe by the median of the edges' offsets read through the
    fit's slopes, (diff - vs) / slope of the polarity. Returns dict(shift_ps, lock_point_ps,
    lock_error_ps, n). Raises LaneError where the votes are not all of one sense or a vote
    disagrees with its difference."""
    rising, up, diff = decision_fields(decisions, "diff_mv", "one-sense lock")
    so = finite(sample_offset_ps, "one-sense lock: sampling offset")
    if diff.size == 0:
        raise LaneError("one-sense lock: no decisions")
    late = up == rising
    if late.any() and (~late).any():
        raise LaneError("one-sense lock: the votes have both senses")
    delta = difference_offsets(rising, diff, gain_rise, gain_fall, vs_mv)
    big = np.abs(diff - vs_mv) > agree_min_mv
    if big.sum() < 0.5 * diff.size or np.any((delta[big] > 0) != late[big]):
        raise LaneError("one-sense lock: the votes do not all follow their capacitor differences")
    shift = float(np.median(delta))
    lp = so + shift
    return {"shift_ps": shift, "lock_point_ps": lp, "lock_error_ps": abs(lp), "n": int(diff.size)}


def lock_error(decisions, gain_rise, gain_fall, sample_offset_ps, vs_mv=0.0, agree_min_mv=2.0):
    """The lock point as the detector's capacitor differences read it, a diagnostic beside the lock
    point where the votes balance (vote_lock; see the module's docstring). decisions: dicts with
    rising (bool), diff_mv and up; gain_rise, gain_fall the fit's measured slopes of v(cm) - v(cp)
    against a rising or a falling edge's offset from the null (signed, as
    catrak.pcpd.characterise measures them: edge_offsets divides by them); vs_mv the detector
    sampler's own offset (up flips at diff = vs). Each edge's offset from the null is
    (diff - vs) / slope of its polarity (+ = the edge came late, i.e. the strobe is early); the mean
    offset is the average of the rising edges' mean and the falling edges' mean (both polarities
    count equally). sample_offset_ps is the sampling point (the samplers' clock crossing plus their
    sampling instant) less the eye centre. Returns dict(delta_ps (mean offset), lock_point_ps
    (signed, against the eye centre), lock_error_ps (its magnitude), n, n_rising, sign_agree: the
    share of decisions with |diff - vs| > agree_min_mv whose vote (+1 iff up == o, o = 1 for a rising
    edge) has the sign of the offset)."""
    if not decisions:
        raise LaneError("no qualified detector decision")
    if not (np.isfinite(sample_offset_ps) and np.isfinite(vs_mv)):
        raise LaneError("sampling offset or sampler offset is not a number")
    rising, up, diff = decision_fields(decisions, "diff_mv", "lock point")
    delta = difference_offsets(rising, diff, gain_rise, gain_fall, vs_mv)
    if rising.all() or (~rising).all():
        raise LaneError("lock point: the detector needs edges of both polarities")
    mean = 0.5 * (delta[rising].mean() + delta[~rising].mean())
    big = np.abs(diff - vs_mv) > agree_min_mv
    vote_plus = up == rising
    agree = float(np.mean((delta[big] > 0) == vote_plus[big])) if big.any() else float("nan")
    lp = float(sample_offset_ps + mean)
    return {"delta_ps": float(mean), "lock_point_ps": lp, "lock_error_ps": abs(lp),
            "n": int(delta.size), "n_rising": int(rising.sum()), "sign_agree": agree}


def sampler_instant_ps(pcpd):
    """The data samplers' sampling instant after their clock's crossing (ps): the mean of the even
    and odd samplers' instants for rising and falling data edges, as catrak.pcpd measures them."""
    keys = ("even_rise_ps", "even_fall_ps", "odd_rise_ps", "odd_fall_ps")
    try:
        v = [float(pcpd[k]) for k in keys]
    except (KeyError, TypeError, ValueError) as e:
        raise LaneError(f"the fit's detector figures lack the samplers' instants {keys}: {e}") from e
    if not all(np.isfinite(v)):
        raise LaneError("the samplers' instants are not numbers")
    return float(np.mean(v))


def agreement_pct(model, transistors):
    """|model - transistors| / transistors in %. Raises LaneError for a transistor figure that is
    not positive or a figure that is not a number."""
    m, t = float(model), float(transistors)
    if not (np.isfinite(m) and np.isfinite(t)) or t <= 0:
        raise LaneError(f"agreement of model {model} against transistors {transistors}: not defined")
    return abs(m - t) / t * 100.0


def model_eye(fit):
    """The model's eye (height mV, width UI) from part of the project's model: model.eye.pd_eye."""
    try:
        from model import eye as meye
    except ImportError as e:
        raise LaneError(f"the model's eye (model/eye.py, pd_eye) is missing: {e}") from e
    r = meye.pd_eye(fit)
    try:
        h = float(r["eye_height_mv"] if "eye_height_mv" in r else r["height_mv"])
        w = float(r["eye_width_ui"] if "eye_width_ui" in r else r["width_ui"])
    except (KeyError, TypeError, ValueError) as e:
        raise LaneError(f"model.eye.pd_eye gave no eye height and width: {e}") from e
    return h, w


# ---------------------------------------------------------------- TX timing (short deck)
def tx_timing_deck(vdd, header_path, netlist_path, kit_path, start_ic, tstop=1.6e-9):
    """The TX clock buffer, the data serialiser fed 1010 (so dout switches every UI), the strobe
    transmitter tx_dqs and both drivers as in the lane, and one bench driver's kit buffer and tx_drv
    fed a 1010 PWL; each driver into a TX end and 50 ohm (no line: the drivers' timing only, so the
    strobe's shields do not enter it). Measures the clock source to dout, the strobe's dout against
    the data's, and the buffer's delay."""
    bench = os.path.join(spice.ROOT, "bench")
    nb = [0.0] + [T_CLK0 + m * UI for m in range(1, int(tstop / UI) + 2)]
    nbv = [(m + 1) % 2 for m in range(len(nb))]
    lines = ["* TX timing: clock source to dout, and a bench driver's kit buffer delay",
             f".include {header_path}", f".include {netlist_path}", f".include {kit_path}",
             f".include {os.path.join(bench, 'ch_end.sp')}",
             f"Vser vdd_ser 0 {vdd}", f"Vsers vdd_sers 0 {vdd}", f"Vstim vdd_stim 0 {vdd}",
             f"Vdrv vdd_drv 0 {vdd}",
             f"Vclk clk_src 0 PULSE(0 {vdd} {T_CLK0 - 7.5e-12} 15p 15p {T6 / 2 - 15e-12} {T6})",
             "Rclk clk_src clk_in 50",
             "Xclkb clk_in vdd_stim 0 clk6g BUFx4_ASAP7_75t_R_sp",
             "Xser vdd_ser 0 vdd_ser 0 vdd_ser 0 vdd_ser 0 clk6g dout clk1g5 vdd_ser 0 tx_ser8",
             "Cl_c15 clk1g5 0 {4f*cscale}",
             "Xsers clk6g douts vdd_sers 0 tx_dqs",
             "Xdrv dout pad vdd_drv 0 tx_drv", "Xe1 pad l1 ch_end", "Rl1 l1 0 {50*rscale}",
             "Xdrvs douts pads vdd_drv 0 tx_drv", "Xe2 pads l2 ch_end", "Rl2 l2 0 {50*rscale}",
             pwl("Vnb", "nbi", nb, nbv, vdd).strip(),
             "Xnb nbi vdd_stim 0 nbd BUFx2_ASAP7_75t_R",
             "Xnv nbd nbp vdd_drv 0 tx_drv", "Xe3 nbp l3 ch_end", "Rl3 l3 0 {50*rscale}",
             ".ic " + " ".join(start_ic),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "option klu",
             f"tran 1p {tstop:.4e} 0 1p uic", "linearize",
             "wrdata txt.txt v(clk6g) v(dout) v(nbi) v(nbd) v(pad) v(nbp) v(douts) v(pads)",
             "rusage all", "quit",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tx_offsets(t, clk6g, dout, nbd, vdd, t_from, nb_edges):
    """From the TX timing deck's waveforms: clk6g's mid-crossings against the clock source's
    (T_CLK0 + k UI), dout's against the source's (circular mean modulo 1 UI, so which source edge
    drives which dout edge does not matter), and the bench buffer's delay (nbd against the PWL
    edge centres nb_edges). Returns dict in seconds: clk_buf, src_to_dout, clk_to_dout, nb_buf,
    nb_offset (where to put the neighbours' PWL edges after the source's crossings, modulo 1 UI,
    in [0, UI))."""
    ck = all_edges(t, clk6g, vdd / 2)
    do = all_edges(t, dout, vdd / 2)
    nbx = all_edges(t, nbd, vdd / 2)
    ck, do, nbx = ck[ck > t_from], do[do > t_from], nbx[nbx > t_from]
    if ck.size < 4 or do.size < 4 or nbx.size < 4:
        raise LaneError("TX timing deck: clock, dout or the bench buffer did not switch")
    clk_buf = circ_mean(ck - T_CLK0, UI) % UI
    src_to_dout = circ_mean(do - T_CLK0, UI) % UI
    ne = np.asarray(nb_edges)
    lag = np.array([x - ne[ne <= x].max() for x in nbx if np.any(ne <= x)])
    if lag.size < 4 or lag.max() - lag.min() > 10e-12:
        raise LaneError("TX timing deck: the bench buffer's delay is not steady")
    nb_buf = float(np.mean(lag))
    return {"clk_buf": clk_buf, "src_to_dout": src_to_dout,
            "clk_to_dout": (src_to_dout - clk_buf) % UI, "nb_buf": nb_buf,
            "nb_offset": (src_to_dout - nb_buf) % UI}


def strobe_match(t, dout, douts, pad, pads, vdd, t_from):
    """The strobe transmitter's edges against the data serialiser's, both fed 1010 from one clock:
    for dout (at vdd/2) and for the pad (at each pad's own mid level), rising and falling edges
    apart, the circular mean (period 2 UI) of the strobe's crossings minus the data's, wrapped into
    (-UI, UI]. Returns dict in seconds: dout_rise, dout_fall, pad_rise, pad_fall, worst (the
    largest magnitude of the four, signed)."""
    t = np.asarray(t)
    m = t > t_from
    out = {}
    for name, a, b, level in (("dout", dout, douts, None), ("pad", pad, pads, "mid")):
        a, b = np.asarray(a), np.asarray(b)
        la = vdd / 2 if level is None else 0.5 * (a[m].max() + a[m].min())
        lb = vdd / 2 if level is None else 0.5 * (b[m].max() + b[m].min())
        for rising, key in ((True, "rise"), (False, "fall")):
            ea = edges(t, a, la, rising)
            eb = edges(t, b, lb, rising)
            ea, eb = ea[ea > t_from], eb[eb > t_from]
            if ea.size < 3 or eb.size < 3:
                raise LaneError(f"TX timing deck: {name} of the data serialiser or the strobe "
                                f"transmitter did not switch ({ea.size}, {eb.size} edges)")
            d = (circ_mean(eb, T6) - circ_mean(ea, T6)) % T6
            out[f"{name}_{key}"] = d - T6 if d > UI else d
    out["worst"] = max((out[k] for k in ("dout_rise", "dout_fall", "pad_rise", "pad_fall")),
                       key=abs)
    return out


def run_tx_timing(txt_dir, vdd, header_path, netlist_path, kit_path, start_ic):
    os.makedirs(txt_dir, exist_ok=True)
    tstop = 1.6e-9
    deck = tx_timing_deck(vdd, header_path, netlist_path, kit_path, start_ic, tstop)
    p = os.path.join(txt_dir, "tx_timing.cir")
    with open(p, "w") as f:
        f.write(deck)
    spice.run(p, txt_dir, timeout_s=TXT_TIMEOUT_S)
    names = ["v(clk6g)", "v(dout)", "v(nbi)", "v(nbd)", "v(pad)", "v(douts)", "v(pads)"]
    raw = spice.read_wrdata(os.path.join(txt_dir, "txt.txt"), names)
    nb_edges = [T_CLK0 + m * UI for m in range(1, int(tstop / UI) + 2)]
    out = tx_offsets(raw["time"], raw["v(clk6g)"], raw["v(dout)"], raw["v(nbd)"], vdd, 0.6e-9,
                     nb_edges)
    out["strobe"] = strobe_match(raw["time"], raw["v(dout)"], raw["v(douts)"], raw["v(pad)"],
                                 raw["v(pads)"], vdd, 0.6e-9)
    return out


# ---------------------------------------------------------------- the pipeline's parts
# What the lane reads of its fit: training (catrak.train: model.slice.Slice with no supply ramp)
# reads every section; the lane's figures read the model's eye (pulse, amp, timing), the bathtub
# (sampler, jitter, dline.step_max_ps, pcpd.cal_ps, timing.dq_ps_per_mv), the lock point's duty
# sensitivity (tx, timing, jitter) and the detector's figures (pcpd); the datasheet reads the
# lane's fit and char_details.json (tx, pulse, amp, sampler, jitter, dline.delay_ps, strobe). Only
# timing.dqs_ps_per_mv, the strobe deck at vdd - 35 mV, is read by nothing the lane runs (a supply
# ramp's drift, model.slice), so the lane leaves that deck out (supply_strobe=False: the fit holds
# null there, which model.fit.check takes and model.slice refuses a ramp on). The lane runs its
# own characterisation: it reads no other bench's files.
LANE_SUPPLY_STROBE = False


def characterise_fit(char_dir, header_path, netlist_path, corner, jobs, progress=None):
    try:
        from . import characterise as C
    except ImportError as e:
        raise LaneError(f"catrak.characterise (the block characterisation) is missing: {e}") from e
    os.makedirs(char_dir, exist_ok=True)
    fit = C.characterise(char_dir, header_path, netlist_path, corner, jobs,
                         progress=progress, supply_strobe=LANE_SUPPLY_STROBE)
    p = os.path.join(char_dir, "fit.json")
    if not os.path.isfile(p):
        with open(p, "w") as f:
            json.dump(fit, f)
    return p


def train_codes(train_dir, fit_path, corner):
    if not os.path.isfile(os.path.join(spice.ROOT, "catrak", "train.py")):
        raise LaneError("catrak.train (the training sequence on the model) is missing")
    os.makedirs(train_dir, exist_ok=True)
    cmd = [sys.executable, "-m", "catrak.train", "--fit", fit_path, "--out", train_dir,
           "--corner", corner]
    p = subprocess.run(cmd, cwd=spice.ROOT, capture_output=True, text=True, timeout=30 * 60)
    with open(os.path.join(train_dir, "train.log"), "w") as f:
        f.write(p.stdout + "\n" + p.stderr)
    if p.returncode != 0:
        raise LaneError(f"catrak.train exited {p.returncode}; see {train_dir}/train.log")
    c = os.path.join(train_dir, "codes.json")
    if not os.path.isfile(c):
        raise LaneError(f"catrak.train wrote no {c}")
    return c


def compile_lane_rtl(run_dir, seed):
    """Write the lane's RTL top (RTL_TOP) into the run folder and compile it with the project's
    rtl/tx_prbs8.sv and rtl/rx_last2to1.sv; returns the vvp's name relative to run_dir."""
    top = os.path.join(run_dir, "lane_rtl_cosim.sv")
    with open(top, "w") as f:
        f.write(RTL_TOP)
    iv = shutil.which("iverilog")
    if iv is None:
        raise LaneError("iverilog (Icarus) is not installed: the lane's RTL cannot run")
    src = [os.path.join(spice.ROOT, s) for s in (RTL_TX[0], RTL_RX[0])]
    for s in src:
        if not os.path.isfile(s):
            raise LaneError(f"the lane's RTL source {s} is missing")
    vvp = "lane_rtl.vvp"
    p = subprocess.run([iv, "-g2012", "-s", "lane_rtl_cosim", f"-Plane_rtl_cosim.SEED=7'd{seed}",
                        "-o", os.path.join(run_dir, vvp)] + src + [top],
                       capture_output=True, text=True)
    if p.returncode != 0 or not os.path.isfile(os.path.join(run_dir, vvp)):
        raise LaneError(f"iverilog failed on the lane's RTL: {p.stderr.strip()[:300]}")
    return vvp


def rtl_words(d, vdd, t_from, t_to):
    """The RX last 2:1's 16-bit words, each read a quarter of a word clock period (half a 1.5 GHz
    cycle) after a clk750 rising edge, where the read time lies inside the window (the word holds
    for a whole word clock period): an (n, 16) array, word[:, 0] the oldest bit."""
    t = d["time"]
    out = []
    for te in edges(t, d["c750_0"], vdd / 2):
        tr = te + T15 / 2
        if t_from <= tr <= t_to:
            out.append([1 if np.interp(tr, t, d[f"w0_{i}"]) > vdd / 2 else 0 for i in range(16)])
    return np.array(out, dtype=np.uint8).reshape(-1, 16)


def lane_deck(corner, header_path, netlist_path, kit_path, run_dir, beh, ic, tstop, opts):
    saves = " ".join(f"v({n})" for n in V_SAVE) + " " + " ".join(f"i({s})" for s, _, _ in ENERGY)
    bench = os.path.join(spice.ROOT, "bench")
    deck = [f"* Catrak lane, corner {corner}",
            f".include {header_path}",
            f".include {netlist_path}",
            f".include {kit_path}"]
    deck += [f".include {os.path.join(bench, 'behavioural' if p in beh else '', p + '.sp')}"
             for p in BENCH_PARTS]
    deck += [f".include {os.path.join(bench, p + '.sp')}" for p in RX_PATHS]
    if beh:
        deck.append(".param bh_dline_td = 101p")
    deck += [f".include {os.path.join(bench, 'lane.sp')}",
             f".include {os.path.join(run_dir, 'stim.sp')}",
             ".ic " + " ".join(ic),
             f".save {saves}",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             # the d_cosim generator's XSPICE devices would lower trtol from 7 to 1 for the whole
             # circuit (a different time-step control from the 1 ps reference runs): keep 7
             "set xtrtol=7"]
    if opts:
        deck.append("option " + " ".join(opts))
    deck += [f"tran 1p {tstop:.4e} 0 1p uic",
             "rusage all",
             "linearize",
             f"wrdata lane.txt {saves}",
             "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n"


def analyse_run(run_dir, vdd, sent, t_from, beh, inst_ps=None):
    """One run's waveforms -> its comparison, eye segment, energy, detector decisions, clocks.
    With the samplers' sampling instant inst_ps (ps) each decision also carries edge_ps
    (pd_edge_ps); edge_err says why it could not be read (None when it was or inst_ps is None)."""
    names = [f"v({n})" for n in V_SAVE] + [f"i({s})" for s, _, _ in ENERGY]
    raw = spice.read_wrdata(os.path.join(run_dir, "lane.txt"), names)
    d = {"time": raw["time"]}
    for n in V_SAVE:
        d[n.split(".")[-1] if n.startswith(PD) else n] = raw[f"v({n})"]
    t = d["time"]
    t_to = t[-1] - 0.1e-9
    if t_to <= t_from + 20 * UI:
        raise LaneError(f"{run_dir}: the run is shorter than its settling time")
    ev, te = demux_stream(d, "clke", [f"e{i}" for i in range(4)], vdd, t_from, t_to)
    od, to = demux_stream(d, "clko", [f"o{i}" for i in range(4)], vdd, t_from, t_to)
    if ev.size == 0 or od.size == 0:
        raise LaneError(f"{run_dir}: a demux gave no words")
    # diagnostic: the two demuxes' bits interleaved by the analysis (not the chip's words), their
    # words paired by read time
    merge = merge_and_count(*pair_streams(ev, te, od, to), sent)
    # the bits compared: the RTL last 2:1's words, only the word boundary searched
    words = rtl_words(d, vdd, t_from, t_to)
    if words.shape[0] == 0:
        raise LaneError(f"{run_dir}: the RX last 2:1 gave no words in the window")
    try:
        cmp_ = framing.count_words(words, sent)
        rmarg = framing.reset_margins(t, d["rst_dmx"], {"even": d[f"{XDQ}.xdmxe.ckn"],
                                                       "odd": d[f"{XDQ}.xdmxo.ckn"]}, vdd)
        cap = {side: framing.capture_margins(t, d["clke"], [d[f"{side[0]}{m}"] for m in range(4)],
                                             vdd, t_from, t_to)
               for side in ("odd", "even")}
    except framing.FramingError as err:
        raise LaneError(f"{run_dir}: {err}") from err
    # the samplers' own decisions (before the demux), read one UI after each of their clock edges
    sa = []
    for te, node in sorted([(x, "qe") for x in edges(t, d["cki"], vdd / 2)] +
                           [(x, "qo") for x in edges(t, d["ckib"], vdd / 2)]):
        if t_from <= te <= t_to - UI:
            sa.append(1 if np.interp(te + UI, t, d[node]) > vdd / 2 else 0)
    sa_cmp = bitsmod.align_and_count(np.array(sa, dtype=np.uint8), sent)
    # energy over the compared window
    energy = {}
    for src, w, vv in ENERGY:
        idraw = drawn_current(src, raw[f"i({src})"])
        volt = vdd if vv is None else d[vv[0]] - d[vv[1]]
        energy[src] = en.block_energy(t, volt, idraw, (t_from, t_to))
    # neighbours that switched: pads that crossed mid-swing at least 20 times in the window
    m = (t >= t_from) & (t <= t_to)
    nsw = 0
    for k in range(1, 16):
        v = d[f"nbp{k}"][m]
        mid = 0.5 * (v.max() + v.min())
        if v.max() - v.min() > 0.05 and edges(t[m], v, mid).size >= 20:
            nsw += 1
    # neighbour pad crossings against the DQ pad's (circular mean), where they switch
    skew = float("nan")
    vp = d["pad_tx"][m]
    v1 = d["nbp1"][m]
    if v1.max() - v1.min() > 0.05:
        xp = all_edges(t[m], vp, 0.5 * (vp.max() + vp.min()))
        x1 = all_edges(t[m], v1, 0.5 * (v1.max() + v1.min()))
        if xp.size and x1.size:
            skew = circ_mean(x1, UI) - circ_mean(xp, UI)
            skew = (skew + UI / 2) % UI - UI / 2
    ck = edges(t, d["clk6g"], vdd / 2)
    ck = ck[ck > t_from]
    if ck.size < 4:
        raise LaneError(f"{run_dir}: TX clock not found")
    samp = np.concatenate([edges(t, d["cki"], vdd / 2), edges(t, d["ckib"], vdd / 2)])
    samp = samp[(samp > t_from) & (samp < t_to)]
    if samp.size == 0:
        raise LaneError(f"{run_dir}: no sampling clock edges")
    ratio, nedges = pd_ratio(d, vdd, t_from, t_to)
    try:
        dec, dec_err = pd_decisions(d, vdd, t_from, t_to), None
    except LaneError as err:       # needed only for the lock error (with a fit): raised there
        dec, dec_err = [], str(err)
    edge_err = None
    if inst_ps is not None and dec_err is None:
        try:               # apart from pd_decisions, so that the dv reading stands without it
            ep = pd_edge_ps(d, vdd, [(x["t"], x["rising"]) for x in dec], inst_ps)
        except LaneError as err:
            edge_err = str(err)
        else:
            for x, v in zip(dec, ep):
                x["edge_ps"] = v
    c15 = edges(t, d["clk1g5"], vdd / 2)
    d0 = all_edges(t, d["d0"], vdd / 2)
    lag = [x - c15[c15 <= x].max() for x in d0 if x > t_from and np.any(c15 <= x)]
    return {"cmp": cmp_, "merge": merge, "reset": rmarg, "capture": cap, "sa": sa_cmp, "seg": (t, d["outp"] - d["outn"], sent, 0.0, (t_from, t_to)),
            "energy": energy, "nbits_win": (t_to - t_from) / UI, "neighbours": nsw,
            "nb_skew": skew, "rate": 2.0 / np.mean(np.diff(ck)) / 1e9, "samp": samp,
            "pd": (ratio, nedges), "dec": dec, "dec_err": dec_err, "edge_err": edge_err,
            "t_end": float(t[-1]),
            "launch_lag": (min(lag), max(lag)) if lag else (float("nan"), float("nan")),
            "t": t, "outp": d["outp"], "outn": d["outn"], "cki": d["cki"]}


def tree_state():
    """The project's commit and the files under cells/, bench/ and rtl/ that differ from it (a run
    by hand takes the working tree's cells: a figure must say which netlist it came from)."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, timeout=30).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "bench", "rtl"],
                               cwd=spice.ROOT, capture_output=True, text=True, timeout=30).stdout
    except (OSError, subprocess.SubprocessError) as e:
        return f"commit unknown ({e})\n"
    return f"commit {head}\n" + (f"differs from it:\n{dirty}" if dirty.strip() else "clean\n")


class Printer:
    def __init__(self, path):
        self.path = path
        self.lines = []

    def __call__(self, name, value, fmt="{:.4f}"):
        line = f"{name} = {fmt.format(value) if not isinstance(value, str) else value}"
        self.lines.append(line)
        print(line, flush=True)

    def save(self):
        with open(self.path, "w") as f:
            f.write("\n".join(self.lines) + "\n")


def main(argv=None):
    t_start = time.time()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--behavioural", default="", help="comma list of blocks to replace, or 'all'")
    ap.add_argument("--bits", type=int, default=130,
                    help="bit times each run simulates after settling; the demuxes' words are read "
                         "inside that span, so 130 leaves room for at least 16 words (128 bits, one "
                         "whole PRBS7 period) whatever the words' phase")
    ap.add_argument("--runs", type=int, default=None,
                    help="parallel ngspice runs (PRBS7 phases); default RUNS (2) at the corner's "
                         "own wire loads and RUNS_WIRESCALE (1) where the header's wirescale is "
                         "not 1")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default --runs)")
    ap.add_argument("--char-jobs", type=int, default=None,
                    help="ngspice runs at once in the characterisation (default: "
                         "catrak.spice.default_jobs(), the cores)")
    ap.add_argument("--codes", default=None, help="codes.json (skips training; development)")
    ap.add_argument("--fit", default=None, help="fit.json (skips characterisation; development)")
    ap.add_argument("--fixed-codes", action="store_true",
                    help="development: trim 16, cal 8 and --dline-code, no training")
    ap.add_argument("--dline-code", type=int, default=DLINE_CODE)
    ap.add_argument("--settle-ns", type=float, default=2.5,
                    help="time left out at the start of each run (bias and clocks settle; at ss the "
                         "demuxes' first clkout edge after the start comes at 1.8 ns)")
    ap.add_argument("--quiet-neighbours", action="store_true",
                    help="diagnostic: the fifteen bench drivers hold still")
    ap.add_argument("--options", default="klu",
                    help="ngspice options for the lane runs (checked against the 1 ps reference)")
    ap.add_argument("--out", default=None, help="run folder (default build/lane/CORNER)")
    ap.add_argument("--reanalyse", action="store_true",
                    help="read the run folders' lane.txt again instead of simulating")
    ap.add_argument("--only", default=None,
                    help="development: simulate only these runs (comma list of indices) and stop; "
                         "a later --reanalyse of the folder takes all runs")
    args = ap.parse_args(argv)
    spice.behind_flow()

    beh = set(BLOCKS + BENCH_PARTS) if args.behavioural == "all" else \
        {b for b in args.behavioural.split(",") if b}
    unknown = beh - set(BLOCKS + BENCH_PARTS)
    if unknown:
        ap.error(f"no such block: {sorted(unknown)}")
    if args.runs is not None and (args.runs < 1 or args.bits < MIN_RUN_BITS):
        ap.error(f"--runs must be >= 1 and --bits >= {MIN_RUN_BITS}")
    if args.bits < MIN_RUN_BITS:
        ap.error(f"--bits must be >= {MIN_RUN_BITS}")

    under_signoff = bool(os.environ.get("SIGNOFF_HEADER")) and not beh
    if under_signoff:
        run_dir = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        # the corner first: a bad corner leaves no run folder behind
        htext, c, _ = spice.header_text(args.corner)
        run_dir = os.path.abspath(args.out or os.path.join(spice.ROOT, "build", "lane", args.corner))
        os.makedirs(run_dir, exist_ok=True)
        vdd = float(c["vdd"])
        header_path = os.path.join(run_dir, "header.spice")
        netlist_path = os.path.join(run_dir, "cells.spice")
        if not args.reanalyse:     # a reanalysis keeps the netlist the runs were simulated with
            with open(header_path, "w") as f:
                f.write(htext)
            with open(netlist_path, "w") as f:
                f.write(netlist_text(beh))
            with open(os.path.join(run_dir, "tree.txt"), "w") as f:
                f.write(tree_state())
    if args.runs is None:
        with open(header_path) as f:
            args.runs = default_runs(f.read())
    # ngspice at once in this process: the characterisation's jobs, and at least the lane runs
    spice.limit_jobs(max(args.char_jobs or spice.default_jobs(), args.jobs or args.runs))
    pr = Printer(os.path.join(run_dir, "figures.txt"))
    prog = spice.Progress(run_dir, "lane", args.corner, t_start)
    kit_path = os.path.join(run_dir, "kit.spice")
    with open(kit_path, "w") as f:
        f.write(kit.extract(KIT_CELLS, sp_cells=KIT_SP_CELLS))

    ser_ic = start_ser(beh)
    dmx_ic = START_DMX["behavioural" if "rx_dmx4" in beh else "transistor"]
    ic = ser_ic + dmx_ic
    # the demuxes' reset synchroniser starts in reset (its flip-flops' q high; ckib low at t = 0)
    if "rx_rstsync" not in beh:
        ic += framing.sync_ic(f"{XDQ}.xrs", 1, False, vdd, top_rst="rst_dmx", top_rstl="rstl")
    # the samplers' and the detector's SR latches start in one state (their DC point is metastable)
    if "rx_sa" not in beh:
        ic += ["v(qe)=0", f"v(qeb)={vdd}", "v(qo)=0", f"v(qob)={vdd}",
               f"v({XDQS}.dqe)=0", f"v({XDQS}.dqeb)={vdd}", f"v({XDQS}.dqo)=0",
               f"v({XDQS}.dqob)={vdd}"]
    if "rx_pcpd" not in beh:
        ic += ["v(up)=0", f"v({XDQ}.xpd.qb)={vdd}"]
    ic += start_rails(vdd)

    # ---- 1, 2: characterisation and training (beside them the TX timing deck)
    fit = None
    fit_path = None if under_signoff else args.fit
    codes_path = None if under_signoff else args.codes
    fixed = args.fixed_codes and not under_signoff
    txt_dir = os.path.join(run_dir, "txt")
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        reuse_txt = args.reanalyse or (args.only is not None and
                                       os.path.isfile(os.path.join(txt_dir, "tx_timing.json")))
        ftx = None if reuse_txt else \
            pool.submit(run_tx_timing, txt_dir, vdd, header_path, netlist_path, kit_path, ser_ic)
        if fit_path is None and not fixed:
            with prog.ticking("characterisation of the blocks (transistor decks)"):
                fit_path = characterise_fit(os.path.join(run_dir, "char"), header_path,
                                            netlist_path, args.corner, args.char_jobs, prog)
        if fit_path is not None:
            fit = read_fit(fit_path)
        if fixed:
            codes = {"trim_e": TRIM, "trim_o": TRIM, "cal": CAL, "dline": args.dline_code,
                     "dskw": DSKW, "training_time_us": float("nan"), "steps": {}}
        else:
            if codes_path is None:
                prog("training: the logic's sequence on the model (Icarus, cocotb)")
                codes_path = train_codes(os.path.join(run_dir, "train"), fit_path, args.corner)
            codes = read_codes(codes_path)
        if ftx is not None:
            txo = ftx.result()
            with open(os.path.join(txt_dir, "tx_timing.json"), "w") as f:
                json.dump(txo, f)
        else:
            with open(os.path.join(txt_dir, "tx_timing.json")) as f:
                txo = json.load(f)
    t_pre = time.time() - t_start

    # ---- 3: the lane runs
    t_from = args.settle_ns * 1e-9
    tstop = t_from + (args.bits + 2) * UI
    n_nb = int(np.ceil(tstop / UI)) + 40
    nb_t0 = T_CLK0 + txo["nb_offset"]
    opts = [o for o in args.options.split(",") if o]
    runs = []
    for r in range(args.runs):
        rd = os.path.join(run_dir, f"run{r}")
        os.makedirs(rd, exist_ok=True)
        phase = r * PERIOD // args.runs
        seed = phase_seed(phase)
        # the generator sends word 0 during reset and the next word at each clk1g5 edge: enough
        # bits for the whole run (the receiver's latency is well under 2 ns)
        sent = prbs7(int(np.ceil(tstop / UI)) + 64, seed)
        steps = dither_times(t_from, tstop, r)
        if not args.reanalyse:
            vvp = compile_lane_rtl(rd, seed)
            with open(os.path.join(rd, "stim.sp"), "w") as f:
                f.write(stimulus(vdd, n_nb, nb_t0, codes, vvp, steps, args.quiet_neighbours))
            with open(os.path.join(rd, "lane.cir"), "w") as f:
                f.write(lane_deck(args.corner, header_path, netlist_path, kit_path, rd, beh, ic,
                                  tstop, opts))
        runs.append({"dir": rd, "seed": seed, "phase": phase, "sent": sent, "dither": steps})

    t_lane0 = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    todo = runs if args.only is None else [runs[int(i)] for i in args.only.split(",")]
    if not args.reanalyse:
        jobs = args.jobs or len(todo)
        stage = (f"lane runs: {len(todo)} transistor runs of {args.bits} bit times after "
                 f"{args.settle_ns:g} ns, {jobs} at a time, codes dline {codes['dline']} "
                 f"dithering to {dither_codes(codes['dline'])[1]} every "
                 f"{DITHER_T * 1e12:.2f} ps "
                 f"trim {codes['trim_e']}/{codes['trim_o']} cal {codes['cal']} dskw {codes['dskw']}")
        with prog.ticking(stage, 120.0), cf.ThreadPoolExecutor(max_workers=jobs) as pool:
            futs = [pool.submit(spice.run, os.path.join(x["dir"], "lane.cir"), x["dir"],
                                LANE_TIMEOUT_S) for x in todo]
            for fu in futs:
                fu.result()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        wall = time.time() - t_lane0
        for x in todo:     # parallel runs of one invocation share its CPU total equally
            with open(os.path.join(x["dir"], "cpu.json"), "w") as f:
                json.dump({"cpu_s": cpu / len(todo), "wall_s": wall}, f)
        if args.only is not None:
            print(f"lane: runs {args.only} simulated; --reanalyse the folder for the figures")
            return 0
    try:
        costs = []
        for x in runs:
            with open(os.path.join(x["dir"], "cpu.json")) as f:
                costs.append(json.load(f))
        lane_cpu = sum(c["cpu_s"] for c in costs)
        lane_wall = max(c["wall_s"] for c in costs)
    except (OSError, ValueError, KeyError):
        lane_cpu = lane_wall = float("nan")

    # ---- 4: analysis
    prog("analysis of the lane runs")
    inst, inst_err = None, None
    if fit is not None:
        try:
            inst = sampler_instant_ps(fit["pcpd"])
        except LaneError as err:
            inst_err = str(err)
    res = [analyse_run(x["dir"], vdd, x["sent"], t_from, beh, inst) for x in runs]
    tot = sum_runs([r["cmp"] for r in res])
    sa_tot = {"errors": sum(r["sa"]["errors"] for r in res), "bits": sum(r["sa"]["bits"] for r in res)}
    e = eyemod.eye_union([r["seg"] for r in res], UI, 4e-9)
    nbits_win = sum(r["nbits_win"] for r in res)
    per_block = {src: sum(r["energy"][src] for r in res) / nbits_win * 1e12 for src, _, _ in ENERGY}
    epb = en.energy_per_bit([(sum(r["energy"][src] for r in res), w) for src, w, _ in ENERGY],
                            nbits_win)
    dead = [src for src, val in per_block.items() if SOURCE_BLOCK[src] not in beh and val <= 0]
    if dead:
        raise LaneError(f"supply sources {dead} of transistor blocks delivered no energy")
    samp = np.concatenate([r["samp"] for r in res])
    off_mean = circ_mean(samp - e["centre_s"], UI)
    n_pd = sum(r["pd"][1] for r in res)
    ratio = (sum(r["pd"][0] * r["pd"][1] for r in res if r["pd"][1]) / n_pd) if n_pd else float("nan")
    dec = [x for r in res for x in r["dec"]]
    sim_bits = sum(r["t_end"] for r in res) / UI

    tree = os.path.join(run_dir, "tree.txt")
    if os.path.isfile(tree):
        lines = open(tree).read().splitlines()
        pr("tree_modified_files", max(0, len(lines) - 2) if len(lines) > 1 and
           lines[1].startswith("differs") else 0, "{:d}")
    pr("behavioural", 1 if beh else 0, "{:d}")
    pr("fixed_codes", 1 if fixed else 0, "{:d}")
    pr("errors", tot["errors"], "{:d}")
    pr("bits", tot["bits"], "{:d}")
    pr("runs", len(res), "{:d}")
    for i, (x, r) in enumerate(zip(runs, res)):
        pr(f"run{i}_errors", r["cmp"]["errors"], "{:d}")
        pr(f"run{i}_bits", r["cmp"]["bits"], "{:d}")
        pr(f"run{i}_seed", x["seed"], "{:d}")
        pr(f"run{i}_words", r["cmp"]["words"], "{:d}")
        pr(f"run{i}_latency_bits", r["cmp"]["latency"], "{:d}")
        pr(f"run{i}_merge_errors", r["merge"]["errors"], "{:d}")
        pr(f"run{i}_merge_bits", r["merge"]["bits"], "{:d}")
        pr(f"run{i}_merge_odd_leads", 1 if r["merge"]["lead"] == "odd" else 0, "{:d}")
        pr(f"run{i}_merge_shift", r["merge"]["shift"], "{:d}")
        pr(f"run{i}_rst_release_ns", r["reset"]["release_s"] * 1e9, "{:.4f}")
    pr("words", sum(r["cmp"]["words"] for r in res), "{:d}")
    pr("merge_errors", sum(r["merge"]["errors"] for r in res), "{:d}")
    pr("merge_bits", sum(r["merge"]["bits"] for r in res), "{:d}")
    for side in ("even", "odd"):
        for k in ("removal", "recovery"):
            pr(f"rst_{side}_{k}_ps", min(r["reset"][side][f"{k}_ps"] for r in res), "{:.1f}")
    for side in ("odd", "even"):
        for k in ("setup", "hold"):
            pr(f"{side}_capture_{k}_ps", min(r["capture"][side][f"{k}_ps"] for r in res),
               "{:.1f}")
    pr("sampler_errors", sa_tot["errors"], "{:d}")
    pr("sampler_bits", sa_tot["bits"], "{:d}")
    pr("rate_gbps", float(np.mean([r["rate"] for r in res])))
    pr("neighbours", min(r["neighbours"] for r in res), "{:d}")
    pr("quiet_neighbours", 1 if args.quiet_neighbours else 0, "{:d}")
    pr("tx_clk_to_dout_ps", txo["clk_to_dout"] * 1e12, "{:.2f}")
    pr("tx_src_to_dout_ps", txo["src_to_dout"] * 1e12, "{:.2f}")
    # the strobe transmitter (tx_dqs) against the data serialiser, both fed 1010 from one clock
    for k in ("dout_rise", "dout_fall", "pad_rise", "pad_fall", "worst"):
        pr(f"dqs_tx_minus_dq_tx_{k}_ps", txo["strobe"][k] * 1e12, "{:.3f}")
    pr("nb_buf_ps", txo["nb_buf"] * 1e12, "{:.2f}")
    pr("nb_offset_ps", txo["nb_offset"] * 1e12, "{:.2f}")
    skews = [r["nb_skew"] for r in res if np.isfinite(r["nb_skew"])]
    if skews:
        pr("nb_pad_skew_ps", float(np.mean(skews)) * 1e12, "{:.2f}")
    lags = [r["launch_lag"] for r in res]
    pr("launch_after_clk1g5_min_ps", min(a for a, _ in lags) * 1e12, "{:.1f}")
    pr("launch_after_clk1g5_max_ps", max(b for _, b in lags) * 1e12, "{:.1f}")
    pr("dline_code", codes["dline"], "{:d}")
    lo, hi = sorted(dither_codes(codes["dline"]))
    n_steps = [dither_steps(x["dither"], t_from, r["seg"][4][1]) for x, r in zip(runs, res)]
    for i, n in enumerate(n_steps):
        pr(f"run{i}_dither_steps", n, "{:d}")
    pr("dither_steps", sum(n_steps), "{:d}")
    pr("dither_code_lo", lo, "{:d}")
    pr("dither_code_hi", hi, "{:d}")
    pr("dither_period_ps", DITHER_T * 1e12, "{:.2f}")
    pr("trim_e", codes["trim_e"], "{:d}")
    pr("trim_o", codes["trim_o"], "{:d}")
    pr("cal", codes["cal"], "{:d}")
    pr("dskw", codes["dskw"], "{:d}")
    pr("eye_height_mv", e["height_v"] * 1e3, "{:.2f}")
    pr("eye_width_ui", e["width_ui"])
    pr("eye_centre_ps", e["centre_s"] * 1e12, "{:.2f}")
    pr("sample_offset_ps", off_mean * 1e12, "{:.2f}")
    jit = [eyemod.crossing_jitter(r["t"], r["outp"] - r["outn"], UI, r["seg"][4]) for r in res]
    pr("dq_jitter_pp_ps", max(j["pp_s"] for j in jit) * 1e12, "{:.2f}")
    pr("dq_jitter_rms_ps", float(np.sqrt(np.mean([j["rms_s"] ** 2 for j in jit]))) * 1e12, "{:.3f}")
    pr("energy_pj_per_bit", epb)
    for src, val in per_block.items():
        pr(f"energy_{src}_pj", val)
    if n_pd:
        pr("pd_early_ratio", ratio)
    pr("pd_edges", n_pd, "{:d}")
    lane_lock_ps = None          # the lane's measured lock error, for its timing margin
    # The lock point and the model's agreement are figures of their own: where one cannot be
    # measured, the lane says why on stderr and prints it as not measured (its row then has no
    # figure and fails), while the bits, the eye and the energy stand.
    if fit is not None:
        try:
            errs = [r["dec_err"] for r in res if r["dec_err"]]
            if errs:
                raise LaneError(f"lock error: {errs[0]}")
            if inst_err:
                raise LaneError(inst_err)
            sp = off_mean * 1e12 + inst
            pr("sampler_instant_ps", inst, "{:.2f}")
            pr("sample_point_offset_ps", sp, "{:.2f}")
            # the capacitor-difference reading, a diagnostic (where it fails, the vote reading
            # still stands)
            vs = fit["pcpd"].get("sampler_offset_mv")
            g_r = fit["pcpd"].get("gain_rise_mv_per_ps")
            g_f = fit["pcpd"].get("gain_fall_mv_per_ps")
            try:
                if g_r is None or g_f is None:
                    raise LaneError("the fit's detector figures lack gain_rise_mv_per_ps or "
                                    "gain_fall_mv_per_ps")
                lk = lock_error(dec, g_r, g_f, sp, 0.0 if vs is None else float(vs))
                pr("pd_gain_mv_per_ps", float(fit["pcpd"]["gain_mv_per_ps"]), "{:.3f}")
                pr("pd_sampler_offset_mv", 0.0 if vs is None else float(vs), "{:.3f}")
                pr("pd_sampler_offset_from_fit", 0 if vs is None else 1, "{:d}")
                pr("pd_delta_ps", lk["delta_ps"], "{:.2f}")
                pr("lock_point_dv_ps", lk["lock_point_ps"], "{:.2f}")
                pr("lock_error_dv_ps", lk["lock_error_ps"], "{:.2f}")
                pr("pd_decisions", lk["n"], "{:d}")
                pr("pd_sign_agree", lk["sign_agree"])
            except LaneError as err:
                print(f"lane: the capacitor-difference lock point not measured: {err}",
                      file=sys.stderr)
            errs = [r["edge_err"] for r in res if r["edge_err"]]
            if errs:
                raise LaneError(f"lock error: {errs[0]}")
            nd = None
            if fit["pcpd"].get("null_ps") is not None and \
                    fit["pcpd"].get("null_fall_ps") is not None:
                nd = float(fit["pcpd"]["null_ps"]) - float(fit["pcpd"]["null_fall_ps"])
            try:
                vl = vote_lock(dec, sp, nd)
            except LaneError as one:
                # every vote of one sense: the balance lies beyond the edges seen
                try:
                    if g_r is None or g_f is None:
                        raise LaneError("the fit has no detector slopes")
                    os_ = vote_lock_one_sense(dec, g_r, g_f, sp, 0.0 if vs is None else float(vs))
                except LaneError as err:
                    raise LaneError(f"{one}; {err}") from err
                vl = {"null_rise_ps": float("nan"), "null_fall_ps": float("nan"), "misses": 0,
                      "pooled": False, "shift_ps": os_["shift_ps"],
                      "edge_median_ps": float(np.median([x["edge_ps"] for x in dec])),
                      "lock_point_ps": os_["lock_point_ps"],
                      "lock_error_ps": os_["lock_error_ps"], "one_sense": True}
            pr("pd_vote_pooled", 1 if vl["pooled"] else 0, "{:d}")
            pr("pd_vote_one_sense", 1 if vl.get("one_sense") else 0, "{:d}")
            if not vl.get("one_sense"):
                pr("pd_vote_null_rise_ps", vl["null_rise_ps"], "{:.2f}")
                pr("pd_vote_null_fall_ps", vl["null_fall_ps"], "{:.2f}")
            pr("pd_vote_misses", vl["misses"], "{:d}")
            pr("pd_vote_shift_ps", vl["shift_ps"], "{:.2f}")
            pr("pd_edge_median_ps", vl["edge_median_ps"], "{:.2f}")
            pr("lock_point_ps", vl["lock_point_ps"], "{:.2f}")
            pr("lock_error_ps", vl["lock_error_ps"], "{:.2f}")
            pr("lock_error_measured", 1, "{:d}")
            lane_lock_ps = vl["lock_error_ps"]
        except LaneError as err:
            print(f"lane: lock error not measured: {err}", file=sys.stderr)
            pr("lock_error_measured", 0, "{:d}")
        try:
            mh, mw = model_eye(fit)
            pr("model_eye_height_mv", mh, "{:.2f}")
            pr("model_eye_width_ui", mw)
            pr("height_agreement_pct", agreement_pct(mh, e["height_v"] * 1e3), "{:.2f}")
            pr("width_agreement_pct", agreement_pct(mw, e["width_ui"]), "{:.2f}")
            pr("agreement_measured", 1, "{:d}")
        except Exception as err:     # the model's own errors (FitError, SliceError ...) too
            print(f"lane: the model's agreement not measured: {err!r}", file=sys.stderr)
            pr("agreement_measured", 0, "{:d}")
        try:     # the strobe's TIE in these runs, its part not shared with the data, the margin
            from . import strobe_jitter
            for name, val, fmt in strobe_jitter.lane_figures([x["dir"] for x in runs], vdd,
                                                             t_from, fit,
                                                             lock_error_ps=lane_lock_ps):
                pr(name, val, fmt)
            pr("strobe_jitter_measured", 1, "{:d}")
        except Exception as err:     # JitterError, the model's own errors
            print(f"lane: the strobe's jitter not measured: {err!r}", file=sys.stderr)
            pr("strobe_jitter_measured", 0, "{:d}")
        # the model's lock point at the codes the logic found, and its sensitivity to the TX
        # clock's duty error (model/lock.py): where the lane's clk6g duty differs from the
        # characterisation's, the lock point moves by about this much per ps
        try:
            from model.lock import duty_sensitivity
            ds = duty_sensitivity(fit, codes["dline"], codes["cal"])
            pr("tx_clk_duty_err_ps", float(fit["tx"]["clk_high_ps"]) - float(fit["ui_ps"]),
               "{:.2f}")
            pr("model_lock_point_ps", ds["lock_point_ps"], "{:.2f}")
            for k in ("lock_ps_per_duty_ps", "lock_ps_per_duty_data_ps",
                      "lock_ps_per_duty_strobe_ps"):
                pr(k, ds[k], "{:.3f}")
            pr("duty_sensitivity_measured", 1, "{:d}")
        except Exception as err:     # the model's own errors (LockError, DutyError ...) too
            print(f"lane: the lock point's duty sensitivity not measured: {err!r}",
                  file=sys.stderr)
            pr("duty_sensitivity_measured", 0, "{:d}")
    else:
        print("lane: no fit (fixed codes without --fit): lock error and agreement not measured",
              file=sys.stderr)
    if np.isfinite(codes["training_time_us"]):
        pr("training_time_us", codes["training_time_us"], "{:.3f}")
        for k, v in codes["steps"].items():
            pr(f"train_{k}_fail", 0 if v == "pass" else 1, "{:d}")
    pr("cpu_s_per_bit", lane_cpu / sim_bits)
    pr("cpu_s_per_compared_bit", lane_cpu / tot["bits"])
    pr("lane_cpu_s", lane_cpu, "{:.0f}")
    pr("lane_wall_s", lane_wall, "{:.0f}")
    pr("pre_wall_s", t_pre, "{:.0f}")
    pr("wall_s", time.time() - t_start, "{:.0f}")
    # the bench's ngspice work (device-iterations do not follow the machine's speed): its
    # characterisation's (char_*) and every run of the bench together (ngspice_*)
    if os.path.isdir(os.path.join(run_dir, "char")):
        for k, v in spice.cost_figures(os.path.join(run_dir, "char"), "char"):
            pr(k, v, "{}")
    for k, v in spice.cost_figures(run_dir):
        pr(k, v, "{}")
    pr.save()
    prog(f"done: {tot['errors']} errors in {tot['bits']} bits")
    r0 = res[0]
    np.savez_compressed(os.path.join(run_dir, "lane_eye.npz"), t=r0["t"], v=r0["outp"] - r0["outn"],
                        sent=runs[0]["sent"], centre=e["centre_s"], ui=UI, t_from=t_from,
                        t_to=r0["seg"][4][1], corner=args.corner, behavioural=int(bool(beh)),
                        errors=tot["errors"], bits=tot["bits"], height_mv=e["height_v"] * 1e3,
                        width_ui=e["width_ui"])
    if n_pd == 0:
        print("lane: the detector saw no qualified edge", file=sys.stderr)
        return 1
    if under_signoff and fit is None:
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, kit.KitError, bitsmod.AlignmentError, eyemod.EyeError,
            en.EnergyError, LaneError) as err:
        print(f"lane: {err}", file=sys.stderr)
        sys.exit(2)
