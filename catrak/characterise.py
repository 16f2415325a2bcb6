"""Block characterisation for the model: every figure of fit.json measured at one corner from
transistor decks in the same run.

    python3 -m catrak.characterise --corner tt --out DIR [--jobs 2] [--wirescale 2]
    characterise(run_dir, header_path, netlist_path, corner, jobs=2) -> dict   (also run_dir/fit.json)

Under signoff ($SIGNOFF_HEADER set) the header (models, .temp, .param vdd, the corner's params) and
the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR/char
unless --out is given. By hand the header is catrak.spice.header_text(corner, wirescale=...) and the
cells come from cells/.

Decks (bench/char_*.sp, one ngspice each, at most `jobs` at a time, one run folder each):
  front  bench/char_front.sp: bench data through a kit BUFx2 at the serialiser's output pin dout ->
         tx_drv -> ch_end | ch_line3mm with both coupled neighbours | ch_end -> rx_term -> rx_amp
         loaded by both rx_sa (clocked at 6 GHz through dqs_dist) and the slicer dqs_buf. Windows of
         6 clock periods: all zeros (the baseline), one 1 bit on the victim, one on each neighbour,
         then a long 1 (the step and the high level). A pulse is the window's outp - outn minus the
         all-zero window's (the samplers' clock is periodic in the window, so the baseline carries
         their kickback and cancels it).
  strobe bench/char_strobe.sp: the lane's TX clock (a 6 GHz source behind 50 ohm, the kit's BUFx4 from
         its .sp) ->
         tx_dqs (the strobe transmitter) -> its output pin douts -> tx_drv -> channel -> rx_term
         -> rx_amp -> dqs_buf -> rx_dline (code c0) -> rx_dqs_spine (the fifteen other bits'
         loads on their taps) -> dqs_dist on the lane bit's tap -> the clock pins of both rx_sa and rx_pcpd. Those clock-pin loads (and only they) are
         each the part of its cell that the pin sees (clock_load_cell, CKLOAD: rx_sa's clock
         inverter and StrongARM, 13 of its 61 devices; rx_pcpd's two clock inputs and the stages
         they drive, 12 of 194). The strobe receiver (bench/rx_dqs_path.sp) is written for the
         deck with its delay line as rx_dline_c<code> (dline_code_cell: on each chain node the
         units that are on at the code, and those that are off, each one unit of their summed
         fins); its two dummy
         rx_sa stay whole (no source stands in for any part of them).
  xstrobe (part) the strobe line between its two quiet shields (the lane's triple 2): the deck
         that measures its crosstalk is the quiet strobe deck strobe_v0 itself (no line beside
         the strobe carries bits), run once for this part and timing: the pad's and rx_amp's
         output slopes and the shields' peak to peak at their RX pads, driven_neighbours 0:
         fit.strobe_xt, the strobe's crosstalk for model.strobe (analyse_strobe_shields).
  tx     bench/char_tx.sp: clk6g from the kit's BUFx4 (.sp) as in the lane -> tx_ser8 fed 1010 -> tx_drv ->
         channel: clock to dout and clock to pad. The serialiser is the part of tx_ser8 that the
         1010 word runs through at 6 GHz (ser_1010_cell: its clock tree, div2 and stage 3, stage
         2's outputs held at the word's levels; 84 of its 388 devices).
  ser    (with --ser only) bench/char_ser.sp: as tx, with the DQ's tx_ser8 beside the strobe's on
         clk6g, fed PRBS7 words (the lane's seed) through kit BUFx2 buffers, its dout loaded by
         tx_drv and the channel: each dout edge's delay from the clk6g edge that launched it, the
         middle of each group by that edge's kind and the dout edge's polarity, and the largest
         spread within one of the four (tx.dout_edge_ps; the 1010 deck has one polarity on each
         kind). Not in the default set: about 650 CPU s at ss on a loaded machine, and at ff its
         start from the latches' states (the operating point failed) gave 7 wrong dout bits in
         the first 70 of the window, which fails the deck (notes/model-eye-bound.md).
  amp    bench/char_amp.sp: DC transfer of rx_amp, and of a copy whose input device has DELVTRAND =
         sigvt1/sqrt(nfin).
  bits16 (part bits16) bench/tb_strobe16.sp and bench/tb_strobe16_dskw.sp (catrak.strobe16's
         decks; their set-ups in their headers): the strobe's distribution rx_dqs_spine from
         rx_dline-shaped edges, sixteen rx_dskw at code 32 and sixteen dqs_dist with the lane's
         clock-pin loads -> each bit's cki rising arrival less the lane's bit's (bit_arrival_ps,
         16, by tap; the lane's bit on the tap bench/rx_dqs_path.sp gives it, lane_bit); one rx_dskw + dqs_dist stepped through its 64 codes -> the deskew's delay by code
         (dskw_delay_ps, 64); with model.assumed's stated DQ skew set (dq_skew_ps, 16, an
         allocation, not a measurement) and lane_bit. A cell the netlist does not define fails
         the part (catrak.strobe16: the design's cells only).
  front, strobe and tx run at the corner's vdd and at vdd - 35 mV (every supply of the deck; at
  vdd - 35 mV the front deck has windows 0, 1 and a long 1 only; supply_strobe=False leaves out
  the strobe deck at vdd - 35 mV and writes timing.dqs_ps_per_mv as null). The DQ path's change with the
  supply is the change of g plus that of the pulse's middle.
  The front deck starts from an operating point; where it fails it runs again from the latches'
  and rails' states (uic; at tt both starts gave the same pulse middle within 0.01 ps and levels
  within 1 mV). The strobe deck always starts that way (the delay line's operating point does not
  converge directly), and so does the tx deck (tx_job).
  The delay line's table (catrak.dline.table: the codes of dline.structure_codes swept, 32 on
  today's cell, the other codes' delays as sums of their stage delays; where the line settles
  slowly, ss with doubled wires, each swept code held two periods longer before its measured edge),
  the sampler's trip table and the detector's figures come from
  catrak.dline.table, catrak.sampler_mc.trip_table and catrak.pcpd.characterise; they run beside
  the decks, and catrak.spice.run holds the whole process to catrak.spice.jobs() ngspice at once.
  Every ngspice run leaves its CPU seconds and ngspice's counts in its folder's spice_runs.jsonl
  (catrak.spice.record_run); fit.json's cost.ngspice sums them by deck and part.

Timing (the lane's geometry, segments that add up; all inside one 6 GHz period, so modulo the UI):
  DQ bit grid at dout   g = (d_r + t_high + d_f - UI) / 2 after a clk6g rising edge (tx deck: d_r,
                        d_f clock edge to the dout edge it launches, t_high clk6g's high time)
  eye centre            g + e, e = the eye centre after a bit's start at dout: the middle of the
                        victim pulse at half its peak (its width corrected to 1 UI with the step);
                        with --eye, the centre of a PRBS7 eye (the lane's seed, quiet neighbours,
                        catrak/eye.py's definition) from a run of the front deck (eye_v0)
  cki rising            d_r + s, s = cki rising after the douts rising edge (strobe deck)
  eye_minus_cki         g + e - d_r - s, wrapped into (-UI/2, UI/2]; positive: cki early.
tx_drv's own change with its supply (drv_ps_per_mv): the pad pulse's middle (pulse_mid of
pulse.pad_mv) at vdd and vdd - 35 mV, the launch timed at dout, so the serialiser is not in it;
the model moves the DQ edges by it times the shared supply's droop (model.eye).
The receiver is mildly nonlinear (rx_amp compresses below vref, tx_drv's resistance moves with the
pad voltage): the sum of the victim pulse over all UI shifts is compared with high - low and given
as pulse.linearity_pct; high_mv and low_mv are the settled levels of a long 1 and a long 0.
"""
import argparse
import concurrent.futures as cf
import hashlib
import importlib
import json
import math
import os
import re
import resource
import sys
import time

import numpy as np

from . import kit
from . import spice
from model.prbs import prbs7

UI_PS = 1e12 / 12e9          # 83.333 ps
T6_PS = 2 * UI_PS            # 6 GHz period
DV_MV = 35.0                 # supply step of the sensitivity runs
DQ_SEED = 0x7F               # the lane's DQ PRBS7 seed (catrak/lane.py)
DLINE_C0 = 69                # delay-line code of the timing figure (the lane's fixed code)
# the TX clock's BUFx4 (char_tx, char_strobe) from the kit's .sp as in the lane (BUFx4_ASAP7_75t_R_sp);
# the bench data buffers and char_front's sampler-clock BUFx4 from the .cdl
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
DSKW_MID = 32        # the read deskew's mid code (the training's start; the strobe decks' code)
KIT_SP_CELLS = ["BUFx4_ASAP7_75t_R"]
BENCH_PARTS = ["ch_line3mm", "ch_end", "pdn_tx"]
BENCH = os.path.join(spice.ROOT, "bench")

# front deck timeline (ps): settle, then windows of six clock periods
F_T0 = 4 * T6_PS
F_W = 5 * T6_PS
F_NPULSE = 800               # pulse samples kept (1 ps each) from the launch
EYE_BITS = 12 + 127 + 4    # eye deck: lead-in, one PRBS7 period, read-out
KICK_WIN_PS = 3.0            # kickback read within this of the samplers' clock crossings
F_CK_PS = 100.0              # samplers' clock source rising edge after each window start (mod T6)
# strobe and tx decks
S_T0 = 100.0                 # first douts source rising edge (ps)
S_FROM = 1300.0              # edges measured from here
# the window after S_FROM holds at least three rising edges of every node whatever its phase:
# 3.5 periods (583 ps) and a little more; 500 ps (exactly three periods) held only two of ckib at
# ss with every wire load doubled (notes/char-strobe-window.md)
S_STOP = 1900.0
T_CLK0 = 100.0               # first clk6g source rising edge (the lane's)
T_STOP = 2000.0
T_FROM = 1250.0

# the parts other modules provide: (module, function)
PARTS = {"dline": ("dline", "table"), "sampler": ("sampler_mc", "trip_table"),
         "pcpd": ("pcpd", "characterise")}


class CharError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------
# measurements (pure functions of waveforms; tests/test_characterise.py)

def crossings(t, v, level, rising=True):
    """Times where v crosses level, linear interpolation; rising or falling."""
    t = np.asarray(t, float)
    a = np.asarray(v, float) - level
    if t.size < 2 or t.size != a.size or not np.all(np.isfinite(a)):
        raise CharError("waveform empty, garbled or of unequal length")
    idx = np.where((a[:-1] < 0) & (a[1:] >= 0))[0] if rising else \
        np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def wrap(x, period):
    """x folded into (-period/2, period/2]."""
    y = np.mod(np.asarray(x, float) + period / 2, period) - period / 2
    y = np.where(y <= -period / 2, y + period, y)
    return float(y) if np.ndim(y) == 0 else y


def circ_mean(x, period):
    """Circular mean of x modulo period, in [0, period), and the largest deviation from it."""
    x = np.asarray(x, float)
    if x.size == 0:
        raise CharError("no values for a circular mean")
    ph = np.exp(2j * np.pi * x / period)
    m = np.angle(np.mean(ph)) / (2 * np.pi) * period
    m = float(np.mod(m, period))
    dev = np.abs(wrap(x - m, period))
    return m, float(np.max(dev))


def launched_delays(t_from, t_to, max_delay):
    """For each edge in t_to, the delay from the latest t_from edge before it; edges with no
    t_from edge within max_delay before them are dropped. Returns an array (may be empty)."""
    t_from = np.sort(np.asarray(t_from, float))
    out = []
    for x in np.asarray(t_to, float):
        prev = t_from[t_from < x]
        if prev.size and x - prev[-1] <= max_delay:
            out.append(x - prev[-1])
    return np.array(out)


def settled_level(t, v, t_end, span):
    """Mean of v over [t_end - span, t_end]."""
    t = np.asarray(t, float)
    m = (t >= t_end - span) & (t <= t_end)
    if m.sum() < 2:
        raise CharError(f"no samples in [{t_end - span}, {t_end}]")
    return float(np.mean(np.asarray(v, float)[m]))


def window_difference(t, v, t_start, shift, n, dt):
    """v(t_start + k dt) - v(t_start - shift + k dt) for k = 0..n-1 (the response in a window minus
    the same phase of an earlier, quiet window)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    tk = t_start + dt * np.arange(n)
    if tk[0] - shift < t[0] or tk[-1] > t[-1]:
        raise CharError("pulse window runs outside the simulated time")
    return np.interp(tk, t, v) - np.interp(tk - shift, t, v)


def width_corrected(pulse, step, width, ui, dt):
    """A pulse measured with a bit `width` long at the launch pin, turned into the pulse of a bit
    exactly ui long by the step response (both sampled at dt from the launch):
    p_ui(t) = p(t) + s(t - width) - s(t - ui)."""
    p = np.asarray(pulse, float)
    s = np.asarray(step, float)
    tk = dt * np.arange(p.size)
    ts = dt * np.arange(s.size)

    def sat(x):
        return np.interp(x, ts, s, left=0.0, right=s[-1])
    return p + sat(tk - width) - sat(tk - ui)


def per_mv(x_nom, x_low, dv_mv, period=None):
    """Change of x per mV of supply from runs at vdd (x_nom) and vdd - dv_mv (x_low); with a
    period, the difference is wrapped into (-period/2, period/2] first."""
    if not (np.isfinite(x_nom) and np.isfinite(x_low)) or dv_mv <= 0:
        raise CharError("sensitivity needs two finite figures and a positive step")
    d = x_nom - x_low
    if period is not None:
        d = wrap(d, period)
    return float(d / dv_mv)


def dc_gain_offset(vin, vout, span=0.005):
    """Slope of vout against vin around vout's zero crossing (straight-line fit over +-span of the
    input) and the input where vout crosses zero. vin increasing."""
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    if vin.size < 5 or vin.size != vout.size or np.any(np.diff(vin) <= 0) or \
            not np.all(np.isfinite(vout)):
        raise CharError("DC sweep empty, garbled or not increasing")
    z = crossings(vin, vout, 0.0, rising=bool(vout[-1] > vout[0]))
    if z.size != 1:
        raise CharError(f"DC transfer crosses zero {z.size} times")
    m = np.abs(vin - z[0]) <= span
    if m.sum() < 3:
        raise CharError("too few DC points around the zero crossing")
    slope = np.polyfit(vin[m], vout[m], 1)[0]
    return float(slope), float(z[0])


# ------------------------------------------------------------------------------------------------
# header, decks and runs

def header_facts(text):
    """vdd, temp and the corner params (rscale, cscale, wirescale, sigvt1) from a header's text."""
    facts = {}
    m = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    if m:
        facts["temp"] = float(m.group(1))
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                facts[k.lower()] = float(v)
    for k in ("vdd", "temp", "sigvt1"):
        if k not in facts:
            raise CharError(f"header has no {k}")
    return facts


def header_variant(text, vdd=None, temp=None):
    """The header with its vdd (and .temp) replaced."""
    out = text
    if vdd is not None:
        out, n = re.subn(r"(^\s*\.param\b[^\n]*?\bvdd\s*=\s*)([-+0-9.eE]+)",
                         lambda m: m.group(1) + f"{vdd:.6g}", out, flags=re.M | re.I)
        if n != 1:
            raise CharError("header: cannot find its one .param vdd")
    if temp is not None:
        out, n = re.subn(r"(^\s*\.temp\s+)([-+0-9.eE]+)", lambda m: m.group(1) + f"{temp:g}",
                         out, flags=re.M | re.I)
        if n != 1:
            raise CharError("header: cannot find its one .temp")
    return out


def pwl_ps(name, node, edges_ps, vdd, edge_ps=10.0):
    """A PWL source from 0 V, toggling at each time in edges_ps (ps, increasing), linear edges."""
    pts = [(0.0, 0.0)]
    lvl = 0.0
    for t in edges_ps:
        pts.append((t - edge_ps / 2, lvl))
        lvl = vdd - lvl
        pts.append((t + edge_ps / 2, lvl))
    body = " ".join(f"{t:.3f}p {v:.5g}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})\n"


def _deck(run_dir, name, header_path, netlist_path, body, extra, tstop_ps, saves, uic=False,
          kit_path=None):
    os.makedirs(run_dir, exist_ok=True)
    kit_path = kit_path or os.path.join(os.path.dirname(run_dir), "kit.spice")
    lines = [f"* catrak.characterise: {name}", f".include {header_path}",
             f".include {netlist_path}", f".include {kit_path}"]
    lines += [f".include {os.path.join(BENCH, p + '.sp')}" for p in BENCH_PARTS]
    lines += [f".include {os.path.join(BENCH, body)}"]
    lines += extra
    sv = " ".join(saves)
    lines += [f".save {sv}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran 1p {tstop_ps:.3f}p 0 1p" + (" uic" if uic else ""), "linearize",
              f"wrdata {name}.txt {sv}", "rusage all", "quit", ".endc", ".end"]
    path = os.path.join(run_dir, f"{name}.cir")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def read_table(path, names):
    """A wrdata table (one scale column, then the named vectors) as dict name -> array, with the
    scale under "scale". Raises on a missing file, a missing name or a garbled line."""
    if not os.path.isfile(path):
        raise CharError(f"data file missing: {path}")
    with open(path) as f:
        head = [h.lower() for h in f.readline().split()]
    a = spice.read_columns(path, len(head))
    if a.shape[0] < 2:
        raise CharError(f"{path}: no data")
    out = {"scale": a[:, 0]}
    for n in names:
        if n.lower() not in head[1:]:
            raise CharError(f"{path}: vector {n} missing")
        out[n] = a[:, head.index(n.lower())]
    return out


def _run(job):
    """Run one deck (job: dict name, dir, deck, saves); returns (name, data, cpu, wall)."""
    t0 = time.time()
    run_dir = job["dir"]
    try:
        log, _ = spice.run(job["deck"], run_dir, timeout_s=job.get("timeout", 1200))
    except spice.SpiceError as e:
        if not job.get("fallback") or "operating point" not in str(e):
            raise
        run_dir = os.path.dirname(job["fallback"])
        log, _ = spice.run(job["fallback"], run_dir, timeout_s=job.get("timeout", 1200))
    m = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    cpu = float(m[-1]) if m else None
    raw = read_table(os.path.join(run_dir, f"{job['name']}.txt"), job["saves"])
    d = {"t": raw["scale"] * 1e12,
         "start": "uic" if run_dir != job["dir"] else job.get("start", "op")}
    for s in job["saves"]:
        d[s] = raw[s]
    return job["key"], d, cpu, time.time() - t0


def front_job(run_dir, key, header_path, netlist_path, vdd, mode="pulse"):
    """The front deck. mode "pulse": windows 0 (zeros), 1 (victim bit), 2, 3 (a bit on each
    neighbour), 4 (victim long 1). "pulse_low": windows 0, 1 and 2 (victim long 1). "eye": PRBS7
    (the lane's seed) on the victim from window 0 on, neighbours quiet, EYE_BITS bits."""
    tw = [F_T0 + w * F_W for w in range(6)]
    a_edges, b_edges, sent = [], [], None
    if mode == "pulse":
        v_edges = [tw[1], tw[1] + UI_PS, tw[4]]
        a_edges = [tw[2], tw[2] + UI_PS]
        b_edges = [tw[3], tw[3] + UI_PS]
        tstop = tw[5]
    elif mode == "pulse_low":
        v_edges = [tw[1], tw[1] + UI_PS, tw[2]]
        tstop = tw[3]
    elif mode == "eye":
        sent = prbs7(EYE_BITS, DQ_SEED)
        prev = np.concatenate([[0], sent[:-1]])
        v_edges = [tw[0] + k * UI_PS for k in range(EYE_BITS) if sent[k] != prev[k]]
        tstop = tw[0] + EYE_BITS * UI_PS
    else:
        raise CharError(f"front deck: no mode {mode}")
    stim = [pwl_ps("Vv", "vsrc", v_edges, vdd),
            pwl_ps("Va", "asrc", a_edges, vdd) if a_edges else "Va asrc 0 0\n",
            pwl_ps("Vb", "bsrc", b_edges, vdd) if b_edges else "Vb bsrc 0 0\n",
            f"Vck ck_src 0 PULSE(0 {vdd:.5g} {F_CK_PS - 7.5:.3f}p 15p 15p "
            f"{T6_PS / 2 - 15:.3f}p {T6_PS:.3f}p)\n"]
    d = os.path.join(run_dir, key)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "stim.sp"), "w") as f:
        f.writelines(stim)
    extra = [f".include {os.path.join(d, 'stim.sp')}",
             f".nodeset v(qe)=0 v(qeb)={vdd:.4g} v(qo)=0 v(qob)={vdd:.4g}"]
    saves = ["v(dout)", "v(nbd1)", "v(nbd2)", "v(pad_tx)", "v(pad_rx)", "v(outp)", "v(outn)",
             "v(cki)", "v(ckib)"]
    deck = _deck(d, "front", header_path, netlist_path, "char_front.sp", extra, tstop, saves)
    # if the operating point fails: start from the latches' and the rails' states instead (uic);
    # the quiet window's repetition (settle_mv) shows whether it settled
    extra_uic = [extra[0], f".ic v(qe)=0 v(qeb)={vdd:.4g} v(qo)=0 v(qob)={vdd:.4g} "
                           f"v(vtx)={vdd:.4g} v(vtx_ss)=0 v(vref)={vdd * 0.165:.4f}"]
    fb = _deck(os.path.join(d, "uic"), "front", header_path, netlist_path, "char_front.sp",
               extra_uic, tstop, saves, uic=True, kit_path=os.path.join(run_dir, "kit.spice"))
    return {"key": key, "name": "front", "dir": d, "deck": deck, "saves": saves, "fallback": fb,
            "windows": tw, "mode": mode, "vdd": vdd, "sent": sent}


def strobe_job(run_dir, key, header_path, netlist_path, vdd, code):
    """The strobe deck: the strobe line between its two quiet shields (their tx_drv inputs nbd3,
    nbd4 at 0 V; bench/char_strobe.sp), the delay line at code."""
    d = os.path.join(run_dir, key)
    os.makedirs(d, exist_ok=True)
    # the lane's TX clock source: 15 ps edges, 50 % at the source (the kit BUFx4 and tx_dqs
    # give the strobe its duty cycle)
    stim = [f"Vs ssrc 0 PULSE(0 {vdd:.5g} {S_T0 - 7.5:.3f}p 15p 15p {T6_PS / 2 - 15:.3f}p "
            f"{T6_PS:.3f}p)\n", "Vnb3 nbd3 0 0\n", "Vnb4 nbd4 0 0\n"]
    for b in range(7):
        stim.append(f"Rdl{b} dl{b} {'vdd_code' if (code >> b) & 1 else '0'} 1k\n")
    # the lane's bit's read deskew at the mid code, where the model's per-bit offsets are zero
    for b in range(6):
        stim.append(f"Rdk{b} dk{b} {'vdd_code' if (DSKW_MID >> b) & 1 else '0'} 1k\n")
    with open(os.path.join(d, "stim.sp"), "w") as f:
        f.writelines(stim)
    # the delay line's operating point does not converge directly (cells/rx_dline.sp): the run
    # starts from the latches' and the supply network's states (uic), as the lane does, and
    # everything else settles from 0 V before S_FROM (checked: the edges' spread)
    # (the clock-pin samplers' and the detector's latches are not in their clock-load cells: only
    # the strobe receiver's two samplers start from a latch state)
    extra = [f".include {os.path.join(d, 'stim.sp')}",
             f".include {clock_load_cells(netlist_path, os.path.join(d, 'ckload.spice'), code)}",
             f".ic v(xrxdqs.dqe)=0 v(xrxdqs.dqeb)={vdd:.4g} v(xrxdqs.dqo)=0 "
             f"v(xrxdqs.dqob)={vdd:.4g} v(vtx)={vdd:.4g} v(vtx_ss)=0 v(vref)={vdd * 0.165:.4f} "
             "v(xsers.div2_q)=0 v(xsers.xdiv2.mq)=0"]
    saves = ["v(douts)", "v(pads_tx)", "v(soutp)", "v(soutn)", "v(dqs_clk)", "v(dqs_i)",
             "v(dqs_q)", "v(cki)", "v(ckib)", "v(ckq)", "v(pads_rx)", "v(vref)", "v(nbr3)",
             "v(nbr4)"]
    extra.insert(0, f".include {strobe_path_deck(os.path.join(d, 'rx_dqs_path.sp'), code)}")
    deck = _deck(d, "strobe", header_path, netlist_path, "char_strobe.sp", extra, S_STOP, saves,
                 uic=True)
    return {"key": key, "name": "strobe", "dir": d, "deck": deck, "saves": saves, "vdd": vdd,
            "code": code}


# The tx deck's serialiser (bench/char_tx.sp, fed 1010: d0 = d2 = d4 = d6 = 1): stage 3 (the 6 GHz
# latches and mux, y3 and the two output inverters to dout), the clock inverters (c6n, c6, c6b; c3
# and c3b, the load of div2_qb) and div2 as in tx_ser8; stages 1 and 2, div4 and the clk1g5 buffer
# are left out, and stage 2's outputs are held at the word's levels (pe = d0 d2 d4 d6 = 1 at VDD,
# po = d1 d3 d5 d7 = 0 at VSS; in the whole cell they settle there one word after the start and
# stay); clk1g5 (the deck's 4 fF load on it, which nothing reads) is held at VSS. So clk6g sees
# the cell's own clock tree to div2 and stage 3, and dout the cell's own stage 3 (84 of tx_ser8's
# 388 devices).
SER1010_KEEP = tuple(f"N{n}_{s}" for n in ("ca", "cb", "cc", "cd", "ce", "oi", "oj")
                     for s in ("p", "n")) + ("Xdiv2", "Xs3lb", "Xs3lx", "Xs3la", "Xs3m")
SER1010_INTERIOR = ("clk6g", "c6n", "c6", "c6b", "div2_qb", "s3a", "s3b", "s3x", "y3", "y3b",
                    "dout")
SER1010_SUFFIX = "_1010"


def ser_1010_cell(netlist_path, out_path):
    """Write tx_ser8 + SER1010_SUFFIX (SER1010_KEEP, pe and po held) to out_path."""
    with open(netlist_path) as f:
        text = f.read()
    cell = clock_load_cell(text, "tx_ser8", SER1010_KEEP, SER1010_INTERIOR,
                           extra=["Vpe pe VDD 0", "Vpo po VSS 0", "Vc15 clk1g5 VSS 0"],
                           suffix=SER1010_SUFFIX,
                           what="stage 3, its clocks and div2 (the word 1010)")
    with open(out_path, "w") as f:
        f.write(cell)
    return out_path


def tx_job(run_dir, key, header_path, netlist_path, vdd):
    d = os.path.join(run_dir, key)
    os.makedirs(d, exist_ok=True)
    stim = [f"Vclk clk_src 0 PULSE(0 {vdd:.5g} {T_CLK0 - 7.5:.3f}p 15p 15p "
            f"{T6_PS / 2 - 15:.3f}p {T6_PS:.3f}p)\n"]
    with open(os.path.join(d, "stim.sp"), "w") as f:
        f.writelines(stim)
    # div2's start state (the word's stages, which div4 clocks, are not in the deck's serialiser)
    ic = " ".join(f"v(xsers.{n})=0" for n in ("div2_q", "xdiv2.mq"))
    extra = [f".include {os.path.join(d, 'stim.sp')}",
             f".include {ser_1010_cell(netlist_path, os.path.join(d, 'ser1010.spice'))}"]
    saves = ["v(clk6g)", "v(douts)", "v(pads_tx)", "v(pads_rx)"]
    # from the divider's and the rails' states (uic), always: the operating point of the deck
    # with the whole tx_ser8 failed at tt and ff (after some 6,000 Newton iterations, then the
    # same deck from these states) and converged at ss; the deck with tx_ser8_1010 converged at ff
    # as well, and that start moved clk_to_dout by +0.04 ps there against this one
    deck = _deck(d, "tx", header_path, netlist_path, "char_tx.sp",
                 extra + [f".ic {ic} v(vtx)={vdd:.4g} v(vtx_ss)=0 v(vref)={vdd * 0.165:.4f}"],
                 T_STOP, saves, uic=True)
    return {"key": key, "name": "tx", "dir": d, "deck": deck, "saves": saves, "vdd": vdd,
            "start": "uic"}


SER_WORDS = 20               # ser deck: two quiet words, then 18 PRBS7 words (144 bits)
SER_T15 = 4 * T6_PS          # one 1.5 GHz period
SER_T0 = 240.0               # the lane's launch reference (tx_ser8's header) ...
SER_TRTL = 100.0             # ... and its launch 100 ps after it
SER_FROM = SER_T0 + 3 * SER_T15 + 800.0    # edges timed from here (the PRBS words at dout)


def ser_words(n_words=SER_WORDS, seed=DQ_SEED):
    """The ser deck's words: two of zeros, then PRBS7 from seed, 8 bits a word (d0 first)."""
    bits = prbs7(8 * (n_words - 2), seed)
    return [[0] * 8, [0] * 8] + [[int(b) for b in bits[8 * i: 8 * i + 8]]
                                 for i in range(n_words - 2)]


def ser_job(run_dir, key, header_path, netlist_path, vdd):
    d = os.path.join(run_dir, key)
    os.makedirs(d, exist_ok=True)
    words = ser_words()
    stim = [f"Vclk clk_src 0 PULSE(0 {vdd:.5g} {T_CLK0 - 7.5:.3f}p 15p 15p "
            f"{T6_PS / 2 - 15:.3f}p {T6_PS:.3f}p)\n"]
    for i in range(8):
        edges = [SER_T0 + (j - 1) * SER_T15 + SER_TRTL for j in range(1, len(words))
                 if words[j][i] != words[j - 1][i]]
        stim.append(pwl_ps(f"Vd{i}", f"dsrc{i}", edges, vdd))
    with open(os.path.join(d, "stim.sp"), "w") as f:
        f.writelines(stim)
    ic = " ".join(f"v({x}.{n})=0" for x in ("xsers", "xser")
                  for n in ("div2_q", "xdiv2.mq", "div4_q", "xdiv4.mq"))
    extra = [f".include {os.path.join(d, 'stim.sp')}", f".ic {ic}"]
    saves = ["v(clk6g)", "v(dout)", "v(douts)"]
    tstop = SER_T0 + (len(words) + 1) * SER_T15 + 400.0
    deck = _deck(d, "ser", header_path, netlist_path, "char_ser.sp", extra, tstop, saves)
    fb = _deck(os.path.join(d, "uic"), "ser", header_path, netlist_path, "char_ser.sp",
               [extra[0], f".ic {ic} v(vtx)={vdd:.4g} v(vtx_ss)=0 v(vref)={vdd * 0.165:.4f}"],
               tstop, saves, uic=True, kit_path=os.path.join(run_dir, "kit.spice"))
    return {"key": key, "name": "ser", "dir": d, "deck": deck, "saves": saves, "vdd": vdd,
            "fallback": fb, "words": words, "tstop": tstop}


def _subckt(text, name):
    m = re.search(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*", text, re.M | re.I | re.S)
    if not m:
        raise CharError(f"cell {name} not in the netlist")
    return m.group(0)


# The strobe deck's clock-pin loads (bench/char_strobe.sp): the data sampler on cki and on ckib
# (their data inputs static from a divider) and the detector on cki and ckq (its dq held low) load
# the strobe's clock pins only through their first stages. Each is simulated as that part of its
# cell (clock_load_cell): the devices kept by name, every device on an interior node among them,
# and the cell's own wire capacitors on the kept nodes; the rest of the cell sits behind those
# stages and does not reach the pins. rx_sa: its clock inverter and the StrongARM (Nci, Nt,
# N1..N10; the trim, the latch and its buffers left out: 13 of 61 devices); rx_pcpd: the two clock
# inputs' 10-fin inverters and the stages they drive (ia1 -> ia2 -> ia3, dl2; qa1 -> qa2, the dummy
# that gives qa1 ia1's load; 12 of 194 devices).
CKLOAD = {
    "rx_sa": (("Nci_p", "Nci_n", "Nt") + tuple(f"N{i}" for i in range(1, 11)),
              ("clk", "ckb", "tail")),
    "rx_pcpd": (("NIa1n", "NIa1p", "NIa2n", "NIa2p", "NIa3n", "NIa3p", "NLd2n", "NLd2p",
                 "NQa1n", "NQa1p", "NQa2n", "NQa2p"), ("dqs_i", "dqs_q", "ia1", "qa1", "ia2")),
}
CKLOAD_SUFFIX = "_ckload"
SUPPLY_NODES = {"vdd", "vss", "0"}


def clock_load_cell(text, name, keep, interior, extra=(), suffix=CKLOAD_SUFFIX, what=None):
    """The part of subcircuit `name` (in netlist text) that its pins in `interior` see, as
    subcircuit name + suffix with the same pins: the BSIM-CMG devices and subcircuit instances
    named in keep, the capacitors and resistors whose nodes all lie on kept elements or the
    supplies, and the lines in extra. Raises CharError if an element to keep is missing, if an
    element left out touches an interior node (those nodes must see their whole load), or if an
    interior node is not in the cell."""
    sub = _subckt(text, name).strip()
    lines = []
    for ln in sub.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.rstrip())
    head, body = lines[0], lines[1:-1]
    keep = {k.lower() for k in keep}
    inner = {n.lower() for n in interior}
    kept, nodes, others, seen = [], set(), [], set()
    for ln in body:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        kind = tok[0][0].lower()
        if kind == "n":
            if len(tok) < 6:
                raise CharError(f"{name}: device line garbled: {ln!r}")
            term = [t.lower() for t in tok[1:5]]
            touch = set(term[:3])
        elif kind == "x":
            term = [t.lower() for t in tok[1:-1] if "=" not in t]
            touch = set(term)
        elif kind in "cr":
            others.append(tok)
            continue
        else:
            continue
        seen.update(term)
        if tok[0].lower() in keep:
            kept.append(ln)
            nodes.update(term)
        elif touch & inner:
            raise CharError(f"{name}: {tok[0]} on an interior node {sorted(touch & inner)} "
                            "is not kept")
    got = {ln.split()[0].lower() for ln in kept}
    if got != keep:
        raise CharError(f"{name}: elements {sorted(keep - got)} to keep are not in the cell")
    if not inner <= seen:
        raise CharError(f"{name}: interior nodes {sorted(inner - seen)} not in the cell")
    ok = nodes | SUPPLY_NODES
    rest = [" ".join(t) for t in others if {t[1].lower(), t[2].lower()} <= ok]
    new = re.sub(rf"(^\s*\.subckt\s+){name}\b", lambda m: m.group(1) + name + suffix, head,
                 count=1, flags=re.I)
    n_dev = sum(1 for ln in kept if ln[0] in "Nn")
    return "\n".join([f"* {name}{suffix}: {what or 'the clock pins' + chr(39) + ' part'} of "
                      f"{name} (catrak.characterise.clock_load_cell; {n_dev} devices of its own "
                      f"and {len(kept) - n_dev} instances)", new] + kept + rest + list(extra) +
                     [f".ends {name}{suffix}"]) + "\n"


def _cell_lines(text, name):
    """Subcircuit `name` of the netlist text as lines, continuations joined."""
    lines = []
    for ln in _subckt(text, name).strip().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.rstrip())
    return lines


def _renamed(head, name, new):
    return re.sub(rf"(^\s*\.subckt\s+){name}\b", lambda m: m.group(1) + new, head, count=1,
                  flags=re.I)


def dline_code_cell(text, code, name="rx_dline", bits=7):
    """rx_dline for one fixed code. A unit load u<n>_<k> is a transmission gate (Nsu, gate en<b>;
    Ntu, gate eb<b>) from chain node d<n> to u<n>_<k>, a precharge NMOS Npu (gate eb<b>) from the
    node's shadow s<n> to u<n>_<k>, and u<n>_<k>'s capacitors Cuu and Cw_u; bit b is the one
    whose lines gate it. At a fixed code the units of one node that are on (en<b> high, eb<b>
    low) all sit between the same nodes with their gates at the same levels, and so do those
    that are off: each of the two groups becomes one unit of their summed fins (the group's
    unit with the most fins, on its own lines), with every capacitor of the group on its node,
    as the cell itself merges bit 6's two units on a node. So each chain node keeps its off
    gates' node side and its on units, each shadow its precharged loads, and the shadow
    inverters (whose inputs load the chain) and every other device stay as in the cell.
    (Tying an off unit's node to its shadow instead, with its precharge device and capacitors
    left out, moved the line's delay at code 69 by +1.06 ps at tt, against +0.03 ps merged: the
    shadows' loads set their inverters' input load on the chain.) Subcircuit rx_dline_c<code>.
    Raises CharError on a unit whose devices are not as expected or a group whose devices
    differ but in fins."""
    if not 0 <= code < 2 ** bits:
        raise CharError(f"rx_dline: no code {code}")
    lines = _cell_lines(text, name)
    unit = re.compile(r"^(N[stp]u|Cuu|Cw_u)(\d+)_(\d+)$", re.I)
    units = {}
    for ln in lines[1:-1]:
        tok = ln.split()
        m = unit.match(tok[0]) if tok else None
        if m:
            units.setdefault((int(m.group(2)), int(m.group(3))), {})[m.group(1).lower()] = tok
    if not units:
        raise CharError(f"{name}: no unit loads found")

    def fins(tok):
        f = [t for t in tok[5:] if t.lower().startswith("nfin=")]
        if len(f) != 1:
            raise CharError(f"{name}: {tok[0]} has no single nfin")
        return int(float(f[0].split("=", 1)[1]))
    groups = {}
    for (node, k), parts in sorted(units.items()):
        u = f"u{node}_{k}"
        if set(parts) != {"nsu", "ntu", "npu", "cuu", "cw_u"}:
            raise CharError(f"{name}: unit {node}_{k} has {sorted(parts)}")
        sides = {x: [t.lower() for t in parts[x][1:4]] for x in ("nsu", "ntu", "npu")}
        if sides["nsu"][::2] != [f"d{node}", u] or sides["ntu"][::2] != [f"d{node}", u] or \
                sides["npu"][::2] != [f"s{node}", u]:
            raise CharError(f"{name}: unit {node}_{k}'s devices do not meet at {u} from "
                            f"d{node} and s{node}")
        for x in ("cuu", "cw_u"):
            if parts[x][1].lower() != u:
                raise CharError(f"{name}: {parts[x][0]} is not on {u}")
        gates = [re.fullmatch(r"(en|eb)(\d)", sides[x][1]) for x in ("nsu", "ntu", "npu")]
        if not all(gates) or [g.group(1) for g in gates] != ["en", "eb", "eb"] or \
                len({g.group(2) for g in gates}) != 1:
            raise CharError(f"{name}: unit {node}_{k} is not gated by one bit's en and eb")
        b = int(gates[0].group(2))
        groups.setdefault((node, (code >> b) & 1), []).append((k, b, parts))
    new_dev, cap_node, drop = {}, {}, set()
    for (node, on), g in groups.items():
        g.sort(key=lambda x: (-fins(x[2]["nsu"]), -x[1]))
        k0, _, p0 = g[0]
        for x in ("nsu", "ntu", "npu"):
            same = {tuple(t.lower() for t in p[x][4:] if not t.lower().startswith("nfin="))
                    for _, _, p in g}
            if len(same) != 1:
                raise CharError(f"{name}: the units of d{node} that are "
                                f"{'on' if on else 'off'} differ in their {x} beyond fins")
            tok = [t if not t.lower().startswith("nfin=") else
                   f"nfin={sum(fins(p[x]) for _, _, p in g)}" for t in p0[x]]
            new_dev[p0[x][0].lower()] = " ".join(tok)
            drop.update(p[x][0].lower() for _, _, p in g[1:])
        for _, _, p in g:
            for x in ("cuu", "cw_u"):
                cap_node[p[x][0].lower()] = f"u{node}_{k0}"
    out = [_renamed(lines[0], name, f"{name}_c{code}")]
    for ln in lines[1:-1]:
        tok = ln.split()
        key = tok[0].lower() if tok else ""
        if key in drop:
            continue
        if key in new_dev:
            out.append(new_dev[key])
        elif key in cap_node:
            tok[1] = cap_node[key]
            out.append(" ".join(tok))
        else:
            out.append(ln)
    out.append(f".ends {name}_c{code}")
    n_off = sum(len(g) for (node, on), g in groups.items() if not on)
    return (f"* {name}_c{code}: {name} at code {code}, each node's units that are on and those "
            f"that are off each one unit ({len(units)} units in {len(groups)}, {n_off} off; "
            "catrak.characterise.dline_code_cell)\n" + "\n".join(out) + "\n")


def clock_load_cells(netlist_path, out_path, code=None):
    """Write CKLOAD's cells, reduced from the netlist's, to out_path (the strobe deck includes
    it); with a code, also rx_dline_c<code> (dline_code_cell) for the strobe receiver
    (strobe_path_deck)."""
    with open(netlist_path) as f:
        text = f.read()
    with open(out_path, "w") as f:
        for name, (keep, interior) in CKLOAD.items():
            f.write(clock_load_cell(text, name, keep, interior))
        if code is not None:
            f.write(dline_code_cell(text, code))
    return out_path


def strobe_path_deck(out_path, code):
    """bench/rx_dqs_path.sp (the lane's strobe receiver) for the strobe deck, written to out_path:
    its delay line as rx_dline_c<code> (its two dummy samplers stay the whole rx_sa)."""
    with open(os.path.join(BENCH, "rx_dqs_path.sp")) as f:
        text = f.read()
    text, n = re.subn(r"^(Xdl\s.*\s)rx_dline\s*$", lambda m: m.group(1) + f"rx_dline_c{code}",
                      text, flags=re.M)
    m = len(re.findall(r"^Xds[eo]\s.*\srx_sa\s*$", text, flags=re.M))
    if n != 1 or m != 2:
        raise CharError("bench/rx_dqs_path.sp: its delay line Xdl and dummy samplers Xdse, Xdso "
                        "not found")
    with open(out_path, "w") as f:
        f.write(text)
    return out_path


def bits16_job(run_dir, key, header_path, netlist_path, vdd):
    """catrak.strobe16's decks for the characterisation (part bits16): "bits16", the sixteen-bit
    deck with every deskew code at 32, or "dskw_table", the read deskew's table deck."""
    from . import strobe16
    d = os.path.join(run_dir, key)
    which = "bits16" if key == "bits16" else "dskw"
    deck, data, saves, used = strobe16.prepare(d, header_path, netlist_path, which, vdd,
                                               [strobe16.MID] * strobe16.NB)
    return {"key": key, "name": os.path.splitext(os.path.basename(data))[0], "dir": d,
            "deck": deck, "saves": saves, "vdd": vdd, "start": "uic", "standins": used,
            "timeout": strobe16.CPU_LIMIT_S}


def amp_job(run_dir, key, header_path, netlist_path, vdd, sigvt1):
    """rx_amp's DC transfer, and a copy (rx_amp_dvt) whose device N1 (the `in` input) has
    DELVTRAND = sigvt1/sqrt(nfin)."""
    d = os.path.join(run_dir, key)
    os.makedirs(d, exist_ok=True)
    with open(netlist_path) as f:
        sub = _subckt(f.read(), "rx_amp")
    lines = sub.splitlines()
    n1 = [i for i, ln in enumerate(lines) if re.match(r"^\s*N1\s", ln, re.I)]
    if len(n1) != 1:
        raise CharError("rx_amp: no single input device N1")
    mf = re.search(r"nfin\s*=\s*(\d+)", lines[n1[0]], re.I)
    if not mf:
        raise CharError("rx_amp: N1 has no nfin")
    nfin = int(mf.group(1))
    dvt = sigvt1 / math.sqrt(nfin)
    lines[n1[0]] = lines[n1[0]].rstrip() + f" delvtrand={dvt:.6g}"
    lines[0] = re.sub(r"rx_amp\b", "rx_amp_dvt", lines[0], count=1, flags=re.I)
    lines[-1] = re.sub(r"rx_amp\b", "rx_amp_dvt", lines[-1], flags=re.I)
    with open(os.path.join(d, "amp_dvt.spice"), "w") as f:
        f.write("\n".join(lines) + "\n")
    lo, hi = 0.0, 0.8 * vdd      # in = Vin/2: 0 to 0.4 vdd, past the pad's high level
    deck = [f"* catrak.characterise: amp", f".include {header_path}", f".include {netlist_path}",
            f".include {os.path.join(d, 'amp_dvt.spice')}",
            f".include {os.path.join(BENCH, 'char_amp.sp')}",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"dc Vin {lo:.6f} {hi:.6f} 0.0002",
            "wrdata amp.txt v(in) v(vref) v(outp) v(outn) v(outp2) v(outn2)",
            "rusage all", "quit", ".endc", ".end"]
    path = os.path.join(d, "amp.cir")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")
    saves = ["v(in)", "v(vref)", "v(outp)", "v(outn)", "v(outp2)", "v(outn2)"]
    return {"key": key, "name": "amp", "dir": d, "deck": path, "saves": saves, "nfin": nfin,
            "dvt": dvt}


# ------------------------------------------------------------------------------------------------
# analysis of each deck

def analyse_tx(d, vdd):
    t = d["t"]
    ckr = crossings(t, d["v(clk6g)"], vdd / 2, True)
    ckf = crossings(t, d["v(clk6g)"], vdd / 2, False)
    dr_e = crossings(t, d["v(douts)"], vdd / 2, True)
    df_e = crossings(t, d["v(douts)"], vdd / 2, False)
    sel = lambda x: x[x >= T_FROM]
    # a dout edge is taken from the latest clk6g edge of its own sense before it, within one
    # clock period: clk6g to dout passes 1 UI where the gates are slowest (86 ps at ss with every
    # wire load doubled and vdd - 35 mV; notes/lane-wl2-characterisation.md)
    dr = launched_delays(ckr, sel(dr_e), T6_PS)
    df = launched_delays(ckf, sel(df_e), T6_PS)
    th = launched_delays(ckr, sel(ckf), T6_PS)
    if dr.size < 3 or df.size < 3 or th.size < 3:
        raise CharError("tx: serialiser output 1010 not found after its clock edges "
                        f"({dr.size} rising, {df.size} falling)")
    m = t >= T_FROM
    pad = d["v(pads_tx)"][m]
    mid = 0.5 * (pad.max() + pad.min())
    pr = launched_delays(ckr, sel(crossings(t, d["v(pads_tx)"], mid, True)), T6_PS)
    pf = launched_delays(ckf, sel(crossings(t, d["v(pads_tx)"], mid, False)), T6_PS)
    if pr.size < 3 or pf.size < 3:
        raise CharError("tx: pad edges not found")
    out = {"clk_to_dout_ps": float(dr.mean()), "clk_to_dout_fall_ps": float(df.mean()),
           "clk_high_ps": float(th.mean()), "clk_to_pad_ps": float(pr.mean()),
           "clk_to_pad_fall_ps": float(pf.mean()), "pad_mid_mv": mid * 1e3,
           "spread_ps": float(max(np.ptp(dr), np.ptp(df), np.ptp(pr), np.ptp(pf)))}
    out["dq_grid_ps"] = 0.5 * (out["clk_to_dout_ps"] + out["clk_high_ps"] +
                               out["clk_to_dout_fall_ps"] - UI_PS)
    return out


def ser_edges(t, v, clk_rise, vdd, d_r, t_high, d_f, t_from, t_to):
    """The dout edges of a PRBS7 run by kind and polarity: each edge's delay from the latest
    clk6g rising edge before it, dx in [0, T6), is a kind-0 edge (launched by that rising edge)
    where it lies nearer d_r than t_high + d_f (the 1010 deck's delays, modulo the period), else
    a kind-1 edge (launched by the falling edge t_high after it). Returns dict with, for each of
    rise_on_rise, fall_on_rise (kind 0: delay from clk6g rising) and rise_on_fall, fall_on_fall
    (kind 1: from clk6g falling), the middle of the group's range (_ps: (min + max) / 2, so that
    every edge of it lies within half its peak to peak of it), the mean (_mean_ps), the count
    (n_) and the peak to peak (_pp_ps), and spread_ps, the largest of the four peak-to-peak. Raises CharError on a garbled input or
    fewer than three edges in a group."""
    t = np.asarray(t, float)
    clk_rise = np.sort(np.asarray(clk_rise, float))
    if clk_rise.size < 2:
        raise CharError("ser deck: clk6g edges missing")
    out, spread = {}, 0.0
    groups = {k: [] for k in ("rise_on_rise", "fall_on_rise", "rise_on_fall", "fall_on_fall")}
    for rising in (True, False):
        for x in crossings(t, v, vdd / 2, rising):
            if not t_from <= x <= t_to:
                continue
            prev = clk_rise[clk_rise < x]
            if prev.size == 0:
                continue
            dx = x - prev[-1]
            a0 = wrap(dx - d_r, T6_PS)
            a1 = wrap(dx - t_high - d_f, T6_PS)
            pol = "rise" if rising else "fall"
            if abs(a0) <= abs(a1):
                groups[f"{pol}_on_rise"].append(d_r + a0)
            else:
                groups[f"{pol}_on_fall"].append(d_f + a1)
    for k, xs in groups.items():
        if len(xs) < 3:
            raise CharError(f"ser deck: {len(xs)} dout edges of {k} (PRBS7 gives them all)")
        xs = np.asarray(xs)
        out[f"{k}_ps"] = float(0.5 * (xs.min() + xs.max()))
        out[f"{k}_mean_ps"] = float(xs.mean())
        out[f"n_{k}"] = int(xs.size)
        out[f"{k}_pp_ps"] = float(np.ptp(xs))
        spread = max(spread, float(np.ptp(xs)))
    out["spread_ps"] = spread
    return out


def analyse_ser(d, job, tx0):
    """The ser deck (PRBS7 words into the DQ's tx_ser8): the dout stream read at each bit's
    middle must be the words' bits (else the deck failed), then ser_edges against the 1010 deck's
    delays (tx0: analyse_tx)."""
    vdd = job["vdd"]
    t = d["t"]
    ckr = crossings(t, d["v(clk6g)"], vdd / 2, True)
    t_to = job["tstop"] - 300.0
    r = ser_edges(t, d["v(dout)"], ckr, vdd, tx0["clk_to_dout_ps"], tx0["clk_high_ps"],
                  tx0["clk_to_dout_fall_ps"], SER_FROM, t_to)
    # the bits at dout: read at the middle of each UI on the grid of the 1010 delays
    g = tx0["dq_grid_ps"]
    c0 = ckr[ckr >= SER_FROM][0]
    mids = c0 + g + UI_PS / 2 + UI_PS * np.arange(int((t_to - c0 - g) / UI_PS) - 1)
    got = (np.interp(mids, t, d["v(dout)"]) > vdd / 2).astype(np.uint8)
    # (the sources hold the last word after it, so the serialiser goes on sending it)
    words = list(job["words"]) + [job["words"][-1]] * 3
    sent = np.array([b for w in words for b in w], np.uint8)
    from . import bits as bitsmod
    try:
        cmp_ = bitsmod.align_and_count(got, sent)
    except bitsmod.AlignmentError as e:
        raise CharError(f"ser deck: dout bits not aligned with the words: {e}") from e
    if cmp_["errors"]:
        raise CharError(f"ser deck: dout differs from the words in {cmp_['errors']} of "
                        f"{cmp_['bits']} bits")
    r["bits_checked"] = int(cmp_["bits"])
    return r


def analyse_strobe(d, vdd):
    t = d["t"]
    # the reference: douts' rising edges (the strobe transmitter's output pin) once settled,
    # their circular mean modulo the period
    ds = crossings(t, d["v(douts)"], vdd / 2, True)
    ds = ds[ds >= S_FROM]
    if ds.size < 3:
        raise CharError("strobe: the strobe transmitter's output edges are missing")
    ref, _ = circ_mean(ds, T6_PS)
    out = {}
    for node in ("dqs_clk", "dqs_i", "dqs_q", "cki", "ckib", "ckq"):
        e = crossings(t, d[f"v({node})"], vdd / 2, True)
        e = e[e >= S_FROM]
        if e.size < 3:
            raise CharError(f"strobe: {node} has {e.size} rising edges after {S_FROM} ps")
        m, dev = circ_mean(e - ref, T6_PS)
        out[f"{node}_ps"] = m
        out[f"{node}_dev_ps"] = dev
    ck = crossings(t, d["v(cki)"], vdd / 2, True)
    ckf = crossings(t, d["v(cki)"], vdd / 2, False)
    ck = ck[ck >= S_FROM]
    hi = launched_delays(ck, ckf[ckf >= S_FROM], T6_PS)
    if hi.size < 2:
        raise CharError("strobe: cki high times not found")
    out["cki_duty_err_ps"] = float(hi.mean() - T6_PS / 2)
    out["cki_tie_pp_ps"] = float(np.ptp(wrap(ck - ck[0] - T6_PS * np.round((ck - ck[0]) / T6_PS),
                                              T6_PS)))
    # segments, modulo the period
    out["dqs_clk_minus_douts_ps"] = out["dqs_clk_ps"]
    out["dqs_i_minus_dqs_clk_ps"] = float(np.mod(out["dqs_i_ps"] - out["dqs_clk_ps"], T6_PS))
    out["cki_minus_dqs_i_ps"] = float(np.mod(out["cki_ps"] - out["dqs_i_ps"], T6_PS))
    out["ckq_minus_cki_ps"] = wrap(out["ckq_ps"] - out["cki_ps"], T6_PS)
    out["ckib_minus_cki_ps"] = float(np.mod(out["ckib_ps"] - out["cki_ps"], T6_PS))
    out["settle_ps"] = max(out[f"{n}_dev_ps"] for n in ("dqs_clk", "dqs_i", "cki", "ckib"))
    return out


# ---- the strobe between its shields (the quiet strobe deck strobe_v0)

def edge_slopes(t, v, edges, span=2.0):
    """|dv/dt| at each time in edges: the slope of a straight line fitted to v over +-span (same
    units as t) around it; at least three samples each."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    out = []
    for x in np.asarray(edges, float):
        m = (t >= x - span - 1e-9) & (t <= x + span + 1e-9)
        if m.sum() < 3:
            raise CharError(f"too few samples around the edge at {x:.1f}")
        out.append(abs(float(np.polyfit(t[m], v[m], 1)[0])))
    return np.array(out)


SX_END_PS = 40.0             # edges closer than this to the deck's end are not read
SHIELD_NODES = ("v(nbr3)", "v(nbr4)")     # the two shields at their RX pads (bench/char_strobe.sp)


def analyse_strobe_shields(dq, vdd):
    """The strobe line between its two quiet shields (bench/char_strobe.sp; the lane's triple 2):
    the deck that measures the strobe's crosstalk is the quiet strobe deck strobe_v0 itself, since
    no line beside the strobe carries bits. From it: the settled pad (pads_rx - vref) and rx_amp
    output (soutp - soutn) slopes at their crossings, each sense's mean over the edges from S_FROM
    to SX_END_PS before the end, and the shields' largest peak to peak at their RX pads from
    S_FROM on (shield_pp_mv: what the strobe's own edges leave on its shields, the same every
    period). driven_neighbours is 0: the strobe's crosstalk from coupled lines carrying bits,
    which model.strobe reads from this section, is none; the DQ lines beyond the shields are not
    in the three-line channel model (bench/ch_line3mm.sp). A vector missing or not finite, or
    fewer than two settled edges of a sense, fails."""
    need = ["t", "v(pads_rx)", "v(vref)", "v(soutp)", "v(soutn)"] + list(SHIELD_NODES)
    miss = [k for k in need if k not in dq]
    if miss:
        raise CharError(f"strobe_v0: vectors {miss} missing")
    t = np.asarray(dq["t"], float)
    for k in need[1:]:
        v = np.asarray(dq[k], float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise CharError(f"strobe_v0: {k} is not a finite waveform of the deck's length")
    t_end = float(t[-1]) - SX_END_PS
    sig = {"pad": (np.asarray(dq["v(pads_rx)"], float) - np.asarray(dq["v(vref)"], float)) * 1e3,
           "sout": (np.asarray(dq["v(soutp)"], float) - np.asarray(dq["v(soutn)"], float)) * 1e3}
    out = {"neighbours": "shields", "driven_neighbours": 0}
    for rising, tag in ((True, "rise"), (False, "fall")):
        for name, v in sig.items():
            e = crossings(t, v, 0.0, rising)
            e = e[(e >= S_FROM) & (e <= t_end)]
            if e.size < 2:
                raise CharError(f"strobe_v0: {name} has {e.size} settled {tag} edges")
            out[f"{name}_slope_{tag}_mv_per_ps"] = float(np.mean(edge_slopes(t, v, e)))
    m = t >= S_FROM
    out["shield_pp_mv"] = max(float(np.ptp(np.asarray(dq[k], float)[m])) * 1e3
                              for k in SHIELD_NODES)
    return out


def pulse_mid(pulse, dt, frac=0.5):
    """Middle of a pulse: halfway between its first rising crossing of frac * peak and the
    falling crossing after the peak (ps from the pulse's t = 0)."""
    p = np.asarray(pulse, float)
    if p.size < 3 or not np.all(np.isfinite(p)) or p.max() <= 0:
        raise CharError("pulse empty, not finite or without a positive peak")
    tp = dt * np.arange(p.size)
    lvl = frac * p.max()
    k = int(np.argmax(p))
    up = crossings(tp[:k + 1], p[:k + 1], lvl, True)
    dn = crossings(tp[k:], p[k:], lvl, False)
    if up.size == 0 or dn.size == 0:
        raise CharError("pulse does not cross its half peak on both sides")
    return 0.5 * (float(up[-1]) + float(dn[0]))


def kick_at_sampling(t, v, clk_edges, win):
    """Largest |v - mean(v)| within +-win of any clock edge inside [t[0], t[-1]] (one period of a
    quiet baseline)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    e = [x for x in np.asarray(clk_edges, float) if t[0] + win <= x <= t[-1] - win]
    if not e:
        raise CharError("no sampling clock edge inside the baseline period")
    dev = [np.max(np.abs(v[(t >= x - win) & (t <= x + win)] - v.mean())) for x in e]
    return float(max(dev))


def bit_grid(t, v, level, sent, t_first, ui):
    """Start of bit 0 of a launched pattern from its measured edges: each rising (falling) edge is
    matched to the bit index nearest to (time - t_first)/ui, which must be a 0 -> 1 (1 -> 0)
    transition of `sent`. Returns (grid of the rising edges, grid of the falling edges)."""
    sent = np.asarray(sent)
    prev = np.concatenate([[0], sent[:-1]])
    out = []
    for rising in (True, False):
        e = crossings(t, v, level, rising)
        e = e[e >= t_first - ui / 2]
        k = np.round((e - t_first) / ui).astype(int)
        ok = (k >= 0) & (k < sent.size)
        e, k = e[ok], k[ok]
        want = (sent[k] == 1) & (prev[k] == 0) if rising else (sent[k] == 0) & (prev[k] == 1)
        if e.size == 0 or not np.all(want):
            raise CharError("launched edges do not match the pattern")
        n_exp = int(np.sum((sent == 1) & (prev == 0))) if rising else \
            int(np.sum((sent == 0) & (prev == 1)))
        if e.size != n_exp:
            raise CharError(f"{e.size} launched edges found, {n_exp} expected")
        out.append(float(np.mean(e - k * ui)))
    return out[0], out[1]


def analyse_eye(d, job):
    """The eye deck: PRBS7 at outp - outn with the lane's measurement (catrak/eye.py) on one PRBS7
    period after a 12-bit lead-in, against the launch grid at dout (mean of the rising and falling
    edges' grids)."""
    from . import eye as eyemod
    vdd = job["vdd"]
    t = d["t"]
    sent = job["sent"]
    g_r, g_f = bit_grid(t, d["v(dout)"], vdd / 2, sent, job["windows"][0], UI_PS)
    g = 0.5 * (g_r + g_f)
    v = d["v(outp)"] - d["v(outn)"]
    win = ((g + 12 * UI_PS) * 1e-12, (g + (12 + 127) * UI_PS) * 1e-12)
    try:
        e = eyemod.eye(t * 1e-12, v, sent, g * 1e-12, UI_PS * 1e-12, win, 3 * UI_PS * 1e-12,
                       steps_per_ui=256)
    except eyemod.EyeError as err:
        raise CharError(f"eye deck: {err}") from err
    if e["width_ui"] <= 0:
        raise CharError("eye deck: the eye is closed")
    ck = crossings(t, d["v(cki)"], vdd / 2, True)
    return {"grid_ps": g, "grid_rise_minus_fall_ps": g_r - g_f, "centre_ps": e["centre_s"] * 1e12,
            "width_ui": e["width_ui"], "height_mv": e["height_v"] * 1e3,
            "cki_minus_grid_ps": float(np.mod(ck[ck > g][0] - g, T6_PS))}


def analyse_front(d, job):
    """The pulse decks: pulses against the quiet window, widths, levels, linearity."""
    vdd = job["vdd"]
    t = d["t"]
    tw = job["windows"]
    full = job["mode"] == "pulse"
    v = (d["v(outp)"] - d["v(outn)"]) * 1e3
    pad = d["v(pad_rx)"] * 1e3
    dt = 1.0

    def launch(node, tstart, rising=True):
        e = crossings(t, d[node], vdd / 2, rising)
        e = e[(e >= tstart - 30) & (e <= tstart + 60)]
        if e.size != 1:
            raise CharError(f"front: {node} has {e.size} edges near {tstart:.0f} ps")
        return float(e[0])

    # the quiet window must repeat with the clock period
    base_rep = window_difference(t, v, tw[0] + T6_PS, 2 * T6_PS, int(3 * T6_PS), dt)
    settle_mv = float(np.max(np.abs(base_rep)))
    tl = launch("v(dout)", tw[1])
    width = launch("v(dout)", tw[1] + UI_PS, rising=False) - tl
    p = window_difference(t, v, tl, tw[1] - tw[0], F_NPULSE, dt)
    pp = window_difference(t, pad, tl, tw[1] - tw[0], F_NPULSE, dt)
    step_w = 4 if full else 2
    ts = launch("v(dout)", tw[step_w])
    n_step = int(min(F_NPULSE, t[-1] - ts - 1))
    s = window_difference(t, v, ts, tw[step_w] - tw[0], n_step, dt)
    sp = window_difference(t, pad, ts, tw[step_w] - tw[0], n_step, dt)
    pc = width_corrected(p, s, width, UI_PS, dt)
    ppc = width_corrected(pp, sp, width, UI_PS, dt)
    low = settled_level(t, v, tw[1], T6_PS)
    high = settled_level(t, v, t[-1], T6_PS)
    out = {"t_launch_ps": tl, "width_ps": width, "victim": pc, "pad": ppc, "low_mv": low,
           "high_mv": high, "settle_mv": settle_mv, "mid_ps": pulse_mid(pc, dt),
           "start": d.get("start", "op"),
           "peak_ps": float(np.argmax(pc) * dt), "peak_mv": float(pc.max()),
           "pad_low_mv": settled_level(t, pad, tw[1], T6_PS),
           "pad_high_mv": settled_level(t, pad, t[-1], T6_PS)}
    # linearity: the pulse summed over every UI shift against the step between the settled levels
    tp = dt * np.arange(pc.size)
    for name, pulse, lo_, hi_ in (("", pc, low, high),
                                  ("pad_", ppc, out["pad_low_mv"], out["pad_high_mv"])):
        sums = [np.sum(np.interp(tau + UI_PS * np.arange(int(pulse.size / UI_PS) + 1), tp, pulse,
                                 left=0.0, right=0.0)) for tau in np.arange(0, UI_PS, 1.0)]
        out[f"{name}step_sum_mv"] = float(np.mean(sums))
        out[f"{name}linearity_pct"] = 100.0 * (out[f"{name}step_sum_mv"] / (hi_ - lo_) - 1.0)
    # kickback and clock feed-through in the quiet window (one clock period before window 1): its
    # peak-to-peak (the samplers' regeneration, after their decisions) and the largest departure
    # from its mean within +-KICK_WIN_PS of either sampler's clock crossing (what a sampler sees
    # while it decides)
    m = (t >= tw[1] - T6_PS) & (t < tw[1])
    out["baseline_pp_mv"] = float(np.ptp(v[m]))
    ck = crossings(t, d["v(cki)"], vdd / 2, True)
    ckb = crossings(t, d["v(ckib)"], vdd / 2, True)
    out["kickback_mv"] = kick_at_sampling(t[m], v[m], np.concatenate([ck, ckb]), KICK_WIN_PS)
    out["cki_minus_launch_ps"] = float(np.mod(ck[ck > tw[1]][0] - tl, T6_PS))
    if full:
        xt, xtp = [], []
        for node, w in (("v(nbd1)", 2), ("v(nbd2)", 3)):
            ta = launch(node, tw[w])
            xt.append(window_difference(t, v, ta, tw[w] - tw[0], F_NPULSE, dt))
            # the same neighbour bit's crosstalk at the victim's receiver pad (pad_rx), where the
            # line is linear (pulse.xtalk_pad_mv; no model term reads it since the strobe's
            # neighbours are its shields, fit.strobe_xt)
            xtp.append(window_difference(t, pad, ta, tw[w] - tw[0], F_NPULSE, dt))
            out[f"xtalk_width_ps_{w - 1}"] = launch(node, tw[w] + UI_PS, rising=False) - ta
        out["xtalk"] = xt
        out["xtalk_pad"] = xtp
    return out


def analyse_amp(d, job):
    vin = d["v(in)"] - d["v(vref)"]
    g, z = dc_gain_offset(vin, d["v(outp)"] - d["v(outn)"])
    g2, z2 = dc_gain_offset(vin, d["v(outp2)"] - d["v(outn2)"])
    one = abs(z2 - z)
    sig_in = math.sqrt(2.0) * one
    grid = np.arange(np.ceil(vin[0] * 500) / 500, vin[-1], 0.002)
    tr_out = np.interp(grid, vin, d["v(outp)"] - d["v(outn)"])
    return {"gain": g, "offset_sigma_in_mv": sig_in * 1e3, "offset_sigma_out_mv": g * sig_in * 1e3,
            "zero_in_mv": z * 1e3, "dvt_mv": job["dvt"] * 1e3, "shift_one_device_in_mv": one * 1e3,
            "nfin": job["nfin"], "vref_mv": float(np.mean(d["v(vref)"]) * 1e3),
            "transfer": {"in_minus_vref_mv": [round(x * 1e3, 3) for x in grid],
                         "out_mv": [round(x * 1e3, 3) for x in tr_out]}}


# ------------------------------------------------------------------------------------------------
# the other blocks' characterisation functions (catrak.dline, catrak.sampler_mc, catrak.pcpd)

def missing_parts(parts=None):
    """Names of the other modules' functions that are not in the project."""
    miss = []
    for key in (PARTS if parts is None else parts):
        mod, fn = PARTS[key]
        try:
            m = importlib.import_module(f"catrak.{mod}")
        except ImportError:
            miss.append(f"catrak.{mod}.{fn}")
            continue
        if not callable(getattr(m, fn, None)):
            miss.append(f"catrak.{mod}.{fn}")
    return miss


def _call(key, *args, **kw):
    """Call another block's characterisation function; any failure of it becomes a CharError naming it."""
    mod, fn = PARTS[key]
    try:
        return getattr(importlib.import_module(f"catrak.{mod}"), fn)(*args, **kw)
    except Exception as e:    # a failed block run fails the characterisation, named
        raise CharError(f"catrak.{mod}.{fn} failed: {type(e).__name__}: {e}") from e


def _finite_list(x, n, what):
    a = np.asarray(x, float)
    if a.shape != (n,) or not np.all(np.isfinite(a)):
        raise CharError(f"{what}: expected {n} finite numbers")
    return [float(v) for v in a]


def _num(x, what, allow_none=False):
    if x is None and allow_none:
        return None
    try:
        v = float(x)
    except (TypeError, ValueError) as e:
        raise CharError(f"{what}: not a number ({x!r})") from e
    if not math.isfinite(v):
        raise CharError(f"{what}: not finite")
    return v


# ------------------------------------------------------------------------------------------------

ALL = ("tx", "pulse", "timing", "amp", "dline", "sampler", "pcpd", "xstrobe", "bits16")
# bits16: the sixteen bits on one strobe (catrak.strobe16's decks: the sixteen-bit deck at code 32,
# bench/tb_strobe16.sp, and the read deskew's table deck, bench/tb_strobe16_dskw.sp): fit
# bit_arrival_ps, dskw_delay_ps, and dq_skew_ps (model.assumed's stated set), read by model.slice
# xstrobe: the strobe between its two quiet shields (the quiet strobe deck strobe_v0, which is its
# crosstalk deck: no coupled line beside the strobe carries bits): fit.strobe_xt, read by
# model.strobe for the strobe's crosstalk term of the timing budget and the BER estimate
# What reads timing.dqs_ps_per_mv (the strobe deck at vdd - 35 mV, supply_strobe): the model's
# drift of the sampling point under a supply ramp (model.slice.Slice.phase_ps, dv = 0 without a
# ramp), which the model bench's ramp runs use; the lane's training runs no ramp (catrak.train,
# --track-us 0) and no figure the lane prints reads it. model.fit.check takes a null there, and
# model.slice.Slice refuses a supply ramp on such a fit. The lane leaves the deck out
# (catrak/lane.py LANE_SUPPLY_STROBE); the model bench, whose ramp runs read it, runs it.
# the detector's figures kept in the fit beyond the schema's (catrak.pcpd.characterise gives them)
PCPD_EXTRA = ("gain_rise_mv_per_ps", "gain_fall_mv_per_ps", "sampler_offset_mv", "null_fall_ps",
              "even_rise_ps", "even_fall_ps", "odd_rise_ps", "odd_fall_ps")


def deck_keys(parts, eye=False, temp_alt=False, supply_strobe=True, ser=False):
    """The decks a characterisation of these parts runs, in the order they are started: the
    front, strobe and tx decks at vdd (_v0) and vdd - 35 mV (_v1), with temp_alt the three at the
    second temperature (_t1), with eye the PRBS7 eye deck, with ser the serialiser's PRBS7 deck,
    and amp."""
    want = set(parts)
    keys = []
    if temp_alt and "timing" in want:
        keys += ["strobe_t1", "front_t1", "tx_t1"]
    if want & {"pulse", "timing"}:
        keys.append("front_v0")
    # xstrobe reads the quiet strobe deck only: the strobe's neighbours are its quiet shields, so
    # its crosstalk deck is strobe_v0 (run once for both parts)
    if want & {"timing", "xstrobe"}:
        keys.append("strobe_v0")
    if "timing" in want:
        keys += (["eye_v0"] if eye else []) + \
            (["strobe_v1"] if supply_strobe else []) + ["front_v1"]
    if want & {"tx", "timing"}:
        keys += ["tx_v0"] + (["ser_v0"] if ser else [])
    if "timing" in want:
        keys.append("tx_v1")
    if "amp" in want:
        keys.append("amp")
    if "bits16" in want:
        keys += ["bits16", "dskw_table"]
    return keys


def characterise(run_dir, header_path, netlist_path, corner, jobs=None, parts=None, code=DLINE_C0,
                 out_name="fit.json", eye=False, temp_step=0.0, progress=None, supply_strobe=True,
                 ser=False):
    """Measure every block figure at the corner and write run_dir/fit.json. Returns the dict.
    progress: an optional callable given a line as each deck and part ends
    (catrak.spice.Progress). supply_strobe=False leaves out the strobe deck at vdd - 35 mV: the
    fit's timing.dqs_ps_per_mv is then null (the strobe path's change with the supply, which only
    a supply ramp reads; see the comment at ALL)."""
    jobs = spice.jobs() if jobs is None else int(jobs)
    parts = tuple(parts or ALL)
    bad = set(parts) - set(ALL)
    if bad:
        raise CharError(f"no such part: {sorted(bad)}")
    ext = [p for p in parts if p in PARTS]
    miss = missing_parts(ext)
    if miss:
        raise CharError("cannot characterise: missing " + ", ".join(miss) +
                        " (no figure is filled in for it)")
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    # the run records of an earlier characterisation in this folder would be counted again
    for d, _, files in os.walk(run_dir):
        if "spice_runs.jsonl" in files:
            os.remove(os.path.join(d, "spice_runs.jsonl"))
    t_start = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(header_path) as f:
        htext = f.read()
    facts = header_facts(htext)
    vdd = facts["vdd"]
    low_v = vdd - DV_MV * 1e-3
    h_low = os.path.join(run_dir, "header_vlow.spice")
    with open(h_low, "w") as f:
        f.write(header_variant(htext, vdd=low_v))
    with open(os.path.join(run_dir, "kit.spice"), "w") as f:
        f.write(kit.extract(KIT_CELLS, sp_cells=KIT_SP_CELLS))
    header_path = os.path.abspath(header_path)
    netlist_path = os.path.abspath(netlist_path)

    want = set(parts)
    # temperature runs (temp_step > 0): the tx, strobe and short front decks at a second temperature
    # inside 0..100 C (temp + step, or temp - step where that leaves the range)
    t_alt = h_t = None
    if temp_step and "timing" in want:
        t_alt = facts["temp"] + temp_step if facts["temp"] + temp_step <= 100 else \
            facts["temp"] - temp_step
        h_t = os.path.join(run_dir, "header_talt.spice")
        with open(h_t, "w") as f:
            f.write(header_variant(htext, temp=t_alt))
    makers = {
        "strobe_t1": lambda: strobe_job(run_dir, "strobe_t1", h_t, netlist_path, vdd, code),
        "front_t1": lambda: front_job(run_dir, "front_t1", h_t, netlist_path, vdd, "pulse_low"),
        "tx_t1": lambda: tx_job(run_dir, "tx_t1", h_t, netlist_path, vdd),
        "front_v0": lambda: front_job(run_dir, "front_v0", header_path, netlist_path, vdd,
                                      "pulse"),
        "eye_v0": lambda: front_job(run_dir, "eye_v0", header_path, netlist_path, vdd, "eye"),
        "strobe_v0": lambda: strobe_job(run_dir, "strobe_v0", header_path, netlist_path, vdd,
                                        code),
        "strobe_v1": lambda: strobe_job(run_dir, "strobe_v1", h_low, netlist_path, low_v, code),
        "front_v1": lambda: front_job(run_dir, "front_v1", h_low, netlist_path, low_v,
                                      "pulse_low"),
        "tx_v0": lambda: tx_job(run_dir, "tx_v0", header_path, netlist_path, vdd),
        "ser_v0": lambda: ser_job(run_dir, "ser_v0", header_path, netlist_path, vdd),
        "tx_v1": lambda: tx_job(run_dir, "tx_v1", h_low, netlist_path, low_v),
        "amp": lambda: amp_job(run_dir, "amp", header_path, netlist_path, vdd, facts["sigvt1"]),
        "bits16": lambda: bits16_job(run_dir, "bits16", header_path, netlist_path, vdd),
        "dskw_table": lambda: bits16_job(run_dir, "dskw_table", header_path, netlist_path, vdd)}
    job_list = [makers[k]() for k in deck_keys(parts, eye, t_alt is not None, supply_strobe, ser)]

    data, cost = {}, {}
    # The other blocks' parts (delay-line table, sampler trip table, detector) run beside the
    # decks, each on up to `jobs` ngspice; catrak.spice.run holds the whole process to
    # spice.jobs() simulations at once, so the parts and the decks share the bench's cores.
    # The delay line's part (its fixed-code runs, then its sweep) is started first.
    order = sorted(ext, key=lambda k: {"dline": 0, "pcpd": 1, "sampler": 2}[k])
    parts_pool = cf.ThreadPoolExecutor(max_workers=max(1, len(order)))

    def part(key):
        t0 = time.time()
        sub = os.path.join(run_dir, key)
        os.makedirs(sub, exist_ok=True)
        r = _call(key, sub, header_path, netlist_path, corner, jobs=jobs)
        if progress:
            progress(f"characterisation: {PARTS[key][0]} done")
        return r, round(time.time() - t0, 1)
    part_futs = {key: parts_pool.submit(part, key) for key in order}
    try:
        with cf.ThreadPoolExecutor(max_workers=max(1, int(jobs))) as ex:
            futs = [ex.submit(_run, j) for j in job_list]
            for fu in cf.as_completed(futs):
                key, d, cpu, wall = fu.result()
                data[key] = d
                cost[key] = {"analysis_s": None if cpu is None else round(cpu, 1),
                             "wall_s": round(wall, 1)}
                if progress:
                    progress(f"characterisation: deck {key} done ({len(data)} of "
                             f"{len(job_list)})")
        part_res = {key: fu.result() for key, fu in part_futs.items()}
    finally:
        parts_pool.shutdown(wait=True, cancel_futures=True)
    jobs_by_key = {j["key"]: j for j in job_list}

    with open(netlist_path, "rb") as f:
        net_sha = hashlib.sha1(f.read()).hexdigest()
    fit = {"corner": corner, "vdd": vdd, "temp": facts["temp"],
           "wirescale": facts.get("wirescale", 1.0), "ui_ps": round(UI_PS, 3),
           "source": f"transistors: catrak.characterise, corner {corner}",
           "netlist_sha1": net_sha}
    extra = {}
    if "tx_v0" in data:
        tx0 = analyse_tx(data["tx_v0"], vdd)
        fit["tx"] = {"clk_to_dout_ps": tx0["clk_to_dout_ps"], "clk_to_pad_ps": tx0["clk_to_pad_ps"],
                     "clk_to_dout_fall_ps": tx0["clk_to_dout_fall_ps"],
                     "clk_to_pad_fall_ps": tx0["clk_to_pad_fall_ps"],
                     "clk_high_ps": tx0["clk_high_ps"], "dq_grid_ps": tx0["dq_grid_ps"]}
        extra["tx"] = tx0
        if "ser_v0" in data:
            se = analyse_ser(data["ser_v0"], jobs_by_key["ser_v0"], tx0)
            fit["tx"]["dout_edge_ps"] = {f"{k}_ps": se[f"{k}_ps"] for k in
                                         ("rise_on_rise", "fall_on_rise", "rise_on_fall",
                                          "fall_on_fall")}
            fit["tx"]["dout_edge_ps"]["spread_ps"] = se["spread_ps"]
            extra["ser"] = se
    if "front_v0" in data:
        f0 = analyse_front(data["front_v0"], jobs_by_key["front_v0"])
        extra["front"] = {k: v for k, v in f0.items()
                          if k not in ("victim", "pad", "xtalk", "xtalk_pad")}
        fit["pulse"] = {"dt_ps": 1.0, "victim_mv": [round(float(x), 4) for x in f0["victim"]],
                        "xtalk_mv": [[round(float(x), 4) for x in xt] for xt in f0["xtalk"]],
                        "xtalk_pad_mv": [[round(float(x), 4) for x in xt]
                                         for xt in f0["xtalk_pad"]],
                        "low_mv": f0["low_mv"], "high_mv": f0["high_mv"],
                        "t_launch_ps": f0["t_launch_ps"],
                        "pad_mv": [round(float(x), 4) for x in f0["pad"]],
                        "pad_low_mv": f0["pad_low_mv"], "pad_high_mv": f0["pad_high_mv"],
                        "linearity_pct": f0["linearity_pct"],
                        "pad_linearity_pct": f0["pad_linearity_pct"],
                        "launch_width_ps": f0["width_ps"],
                        "notes": "t = 0: victim, the bit's rising mid-swing crossing at dout; xtalk, "
                                 "the neighbour bit's at its tx_drv input (xtalk_pad_mv: the same "
                                 "neighbour pulses at the victim's pad_rx). The victim pulse (and "
                                 "pad_mv, the same at the receiver's pad) is corrected to a bit of "
                                 "exactly 1 UI at dout with the measured step response. The "
                                 "receiver is nonlinear: linearity_pct is the pulse summed over "
                                 "every UI shift against high - low (0 if linear); pad_mv with "
                                 "amp.transfer (rx_amp's DC transfer) rebuilds outp - outn."}
    if "timing" in want:
        tx1 = analyse_tx(data["tx_v1"], low_v)
        s0 = analyse_strobe(data["strobe_v0"], vdd)
        s1 = analyse_strobe(data["strobe_v1"], low_v) if supply_strobe else None
        f1 = analyse_front(data["front_v1"], jobs_by_key["front_v1"])
        if eye:
            ey = analyse_eye(data["eye_v0"], jobs_by_key["eye_v0"])
            # the eye centre after the bit's start at dout, the copy nearest the pulse's middle
            e0 = ey["centre_ps"] + UI_PS * round((f0["mid_ps"] - ey["centre_ps"]) / UI_PS)
            ey["centre_minus_pulse_mid_ps"] = e0 - f0["mid_ps"]
        else:
            # the eye centre taken as the victim pulse's middle (at half its peak): the PRBS7 eye
            # deck (--eye) put the two within 0.15 ps of each other at tt and ss
            # (notes/char-timing.md)
            e0 = f0["mid_ps"]
            ey = {"centre_ps": None, "width_ui": None, "height_mv": None}
        dq0 = tx0["dq_grid_ps"] + e0
        # at vdd - 35 mV: the eye centre moves as the pulse's middle does
        dq1 = tx1["dq_grid_ps"] + e0 + (f1["mid_ps"] - f0["mid_ps"])
        dqs0 = tx0["clk_to_dout_ps"] + s0["cki_ps"]
        dqs1 = None if s1 is None else tx1["clk_to_dout_ps"] + s1["cki_ps"]
        ckib0 = tx0["clk_to_dout_ps"] + s0["ckib_ps"]
        dq_c = dqs_c = None
        if t_alt is not None:
            txt = analyse_tx(data["tx_t1"], vdd)
            st = analyse_strobe(data["strobe_t1"], vdd)
            # the short front deck's window 1 is the full deck's window 1
            ft0 = f0
            ft1 = analyse_front(data["front_t1"], jobs_by_key["front_t1"])
            dT = t_alt - facts["temp"]
            dq_c = wrap(txt["dq_grid_ps"] + ft1["mid_ps"] - tx0["dq_grid_ps"] - ft0["mid_ps"],
                        UI_PS) / dT
            dqs_c = wrap(txt["clk_to_dout_ps"] + st["cki_ps"] - dqs0, T6_PS) / dT
            extra.update({"strobe_talt": st, "tx_talt": txt, "temp_alt": t_alt,
                          "front_talt": {k: v for k, v in ft1.items() if k not in ("victim", "pad")}})
        value = wrap(dq0 - dqs0, UI_PS)
        v_ckib = wrap(dq0 - ckib0, UI_PS)
        both, _ = circ_mean(np.array([-value, -v_ckib]), UI_PS)
        fit["timing"] = {"eye_minus_cki_ps": {"code": int(code), "value": value},
                         # the same, unwrapped over the 6 GHz period: the eye centre of a bit
                         # launched on clk6g's rising edge (the serialiser's high-half bits)
                         # minus cki rising, in [0, T6)
                         "eye_minus_cki_t6_ps": float(np.mod(dq0 - dqs0, T6_PS)),
                         "dq_ps_per_mv": per_mv(dq0, dq1, DV_MV, UI_PS),
                         # tx_drv alone (the launch is timed at dout and the channel is
                         # passive): the pad pulse's middle, for the shared supply's droop
                         "drv_ps_per_mv": per_mv(pulse_mid(f0["pad"], 1.0),
                                                 pulse_mid(f1["pad"], 1.0), DV_MV),
                         "dqs_ps_per_mv": None if dqs1 is None else
                         per_mv(dqs0, dqs1, DV_MV, T6_PS),
                         "dq_ps_per_c": dq_c, "dqs_ps_per_c": dqs_c,
                         "eye_minus_ckib_ps": v_ckib,
                         "sample_offset_ps": wrap(both, UI_PS),
                         "dq_path_ps": dq0, "dqs_path_mod_t6_ps": float(np.mod(dqs0, T6_PS)),
                         "eye_centre_after_dout_ps": e0,
                         "eye_width_ui": ey["width_ui"], "eye_height_mv": ey["height_mv"],
                         "eye_centre_from": "PRBS7 eye deck" if eye else "victim pulse's middle",
                         "notes": "sample_offset_ps: the mean of cki's and ckib's rising edges "
                                  "minus the eye centre, as the lane prints it; eye figures (with "
                                  "the eye deck only) from PRBS7 with quiet neighbours"}
        if s1 is not None:
            extra["strobe_vlow"] = s1
        extra.update({"strobe": s0, "tx_vlow": tx1, "eye": ey,
                      "front_vlow": {k: v for k, v in f1.items() if k not in ("victim", "pad")}})
        fit["jitter"] = {"dq_rj_ps": None, "dqs_tie_pp_ps": s0["cki_tie_pp_ps"],
                         "duty_err_ps": s0["cki_duty_err_ps"], "xtalk_dj_ps": None,
                         "kickback_mv": f0["kickback_mv"],
                         "baseline_pp_mv": f0["baseline_pp_mv"],
                         "notes": "kickback_mv: the quiet baseline's largest departure from its "
                                  "mean within 3 ps of a sampler's clock crossing; "
                                  "baseline_pp_mv: its peak-to-peak over a period, reached "
                                  "during the samplers' regeneration after their decisions. "
                                  "dqs_tie_pp_ps and duty_err_ps: cki in the strobe deck "
                                  "(deterministic; the devices are noiseless)"}
    if "xstrobe" in want:
        sx = analyse_strobe_shields(data["strobe_v0"], vdd)
        fit["strobe_xt"] = dict(sx)
        fit["strobe_xt"]["notes"] = (
            "the strobe line between its two quiet shields (bench/char_strobe.sp, the lane's "
            "triple 2): its crosstalk deck is the quiet strobe deck strobe_v0, no coupled line "
            "beside it carries bits (driven_neighbours 0; the DQ lines beyond the shields are not "
            "in the three-line channel model). Slopes at the crossings in that deck (pad: "
            "pads_rx - vref through 0; sout: soutp - soutn), shield_pp_mv the shields' largest "
            "peak to peak at their RX pads (the same every period)")
        extra["strobe_xt"] = sx
    if "bits16" in want:
        from . import strobe16
        from model import assumed
        try:
            b16 = strobe16.arrivals(data["bits16"]["t"], data["bits16"], vdd, strobe16.LANE_BIT)
            tb = strobe16.dskw_table(data["dskw_table"]["t"], data["dskw_table"], vdd)
        except strobe16.Strobe16Error as e:
            raise CharError(f"bits16: {e}") from e
        if b16["settle_ps"] > strobe16.SETTLE_MAX_PS:
            raise CharError(f"bits16: the sixteen-bit deck's edges scatter by "
                            f"{b16['settle_ps']:.2f} ps: not settled")
        fit["bit_arrival_ps"] = b16["arrival_ps"]
        fit["dskw_delay_ps"] = tb["delay_ps"]
        fit["dq_skew_ps"] = assumed.dq_skew_ps(b16["lane_bit"])
        fit["lane_bit"] = b16["lane_bit"]
        extra["bits16"] = dict(b16, standins=jobs_by_key["bits16"]["standins"])
        extra["dskw_table"] = dict(tb, standins=jobs_by_key["dskw_table"]["standins"])
    if "amp" in want:
        a = analyse_amp(data["amp"], jobs_by_key["amp"])
        fit["amp"] = {"gain": a["gain"], "offset_sigma_in_mv": a["offset_sigma_in_mv"],
                      "offset_sigma_out_mv": a["offset_sigma_out_mv"],
                      "vref_mv": a["vref_mv"], "transfer": a["transfer"]}
        extra["amp"] = {k: v for k, v in a.items() if k != "transfer"}

    # the other blocks' figures (simulated beside the decks above)
    for key in ext:
        r, part_wall = part_res[key]
        if not isinstance(r, dict):
            raise CharError(f"{PARTS[key][0]}.{PARTS[key][1]} returned no dict")
        if key == "dline":
            fit["dline"] = {"delay_ps": _finite_list(r.get("delay_ps"), 128, "dline.delay_ps"),
                            "q_minus_i_ps": _num(r.get("q_minus_i_ps"), "dline.q_minus_i_ps"),
                            "step_max_ps": _num(r.get("step_max_ps"), "dline.step_max_ps")}
        elif key == "sampler":
            fit["sampler"] = {"trip_mv": _finite_list(r.get("trip_mv"), 32, "sampler.trip_mv"),
                              "clk_to_q_ps": _num(r.get("clk_to_q_ps"), "sampler.clk_to_q_ps"),
                              "aperture_ps": _num(r.get("aperture_ps"), "sampler.aperture_ps", True),
                              "noise_mv_rms": _num(r.get("noise_mv_rms"), "sampler.noise_mv_rms",
                                                   True),
                              "offset_sigma_mv": _num(r.get("offset_sigma_mv"),
                                                      "sampler.offset_sigma_mv", True)}
        else:
            cap = r.get("capture_ps")
            if cap is None or len(cap) != 2:
                raise CharError("pcpd.capture_ps: expected [lo, hi]")
            fit["pcpd"] = {"gain_mv_per_ps": _num(r.get("gain_mv_per_ps"), "pcpd.gain_mv_per_ps"),
                           "null_ps": _num(r.get("null_ps"), "pcpd.null_ps"),
                           "cal_ps": _finite_list(r.get("cal_ps"), 16, "pcpd.cal_ps"),
                           "offset_sigma_ps": _num(r.get("offset_sigma_ps"),
                                                   "pcpd.offset_sigma_ps", True),
                           "capture_ps": [_num(cap[0], "pcpd.capture_ps"),
                                          _num(cap[1], "pcpd.capture_ps")]}
            # beyond the schema: the per-polarity slopes and the detector sampler's own offset
            # (the lane's lock-point reading divides by them), and the data samplers' sampling
            # instants after their clock's crossing (the model and the lane take the sampling
            # point there, where the detector's null is placed)
            for k in PCPD_EXTRA:
                fit["pcpd"][k] = _num(r.get(k), f"pcpd.{k}")
        cost[key] = {"wall_s": part_wall}
    if "dline" in fit and "timing" in fit:
        # the strobe deck's own delay-line delay at c0 against the sweep's (a consistency figure)
        extra["dline_c0_strobe_minus_sweep_ps"] = wrap(
            extra["strobe"]["dqs_i_minus_dqs_clk_ps"] - fit["dline"]["delay_ps"][code], T6_PS)

    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    fit["cost"] = {"wall_s": round(time.time() - t_start, 1),
                   "cpu_s": round(ru1.ru_utime - ru0.ru_utime + ru1.ru_stime - ru0.ru_stime, 1),
                   "runs": cost, "ngspice": cost_by_part(run_dir)}
    with open(os.path.join(run_dir, out_name), "w") as f:
        json.dump(fit, f, indent=1)
    with open(os.path.join(run_dir, "char_details.json"), "w") as f:
        json.dump(_jsonable(extra), f, indent=1)
    return fit


def cost_by_part(run_dir):
    """ngspice's own counts of the characterisation's runs (catrak.spice.record_run), summed for
    each deck and part (the first folder under run_dir: front_v0, dline, pcpd, ...): analysis_s
    (CPU seconds of the analyses), iterations (Newton, the operating points' included),
    tran_iterations, tran_points and runs."""
    by = {}
    for r in spice.run_costs(run_dir):
        by.setdefault(r["where"].split(os.sep)[0], []).append(r)
    return {k: spice.sum_costs(v) for k, v in sorted(by.items())}


def _jsonable(x):
    if isinstance(x, dict):
        return {k: _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    if isinstance(x, np.ndarray):
        return [_jsonable(v) for v in x.tolist()]
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    return x


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=None, help="run folder (default build/char/CORNER)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="ngspice runs at once (default: catrak.spice.default_jobs(), the cores)")
    ap.add_argument("--wirescale", type=float, default=None)
    ap.add_argument("--code", type=int, default=DLINE_C0, help="delay-line code of the timing figure")
    ap.add_argument("--eye", action="store_true",
                    help="also run the PRBS7 eye deck and take the eye centre from it (about 2 CPU "
                         "minutes more at tt)")
    ap.add_argument("--temp-step", type=float, default=0.0,
                    help="also run the timing decks at a second temperature this many C away "
                         "(dq_ps_per_c, dqs_ps_per_c; about 2 CPU minutes more); 0: not run")
    ap.add_argument("--ser", action="store_true",
                    help="also run the serialiser's PRBS7 deck (tx.dout_edge_ps: the dout edges by "
                         "kind and polarity for the model's eye; about 650 CPU s at ss)")
    ap.add_argument("--no-supply-strobe", action="store_true",
                    help="leave out the strobe deck at vdd - 35 mV (timing.dqs_ps_per_mv null: a "
                         "fit for runs without a supply ramp)")
    ap.add_argument("--parts", default=None,
                    help="comma list of parts for a partial run while designing (writes "
                         "fit_partial.json, never fit.json)")
    args = ap.parse_args(argv)
    sig_dir = os.environ.get("SIGNOFF_DIR")
    run_dir, header_path, netlist_path, _ = spice.bench_inputs(
        args.corner, os.path.join(spice.ROOT, "build", "char", args.corner),
        out=args.out or (os.path.join(sig_dir, "char") if os.environ.get("SIGNOFF_HEADER") and
                         sig_dir else None),
        wirescale=args.wirescale)
    parts = [p for p in args.parts.split(",") if p] if args.parts else None
    args.jobs = spice.limit_jobs(args.jobs)
    fit = characterise(run_dir, header_path, netlist_path, args.corner, jobs=args.jobs,
                       parts=parts, code=args.code, eye=args.eye, temp_step=args.temp_step,
                       out_name="fit_partial.json" if parts else "fit.json",
                       supply_strobe=not args.no_supply_strobe, ser=args.ser)
    print(f"fit = {os.path.join(run_dir, 'fit_partial.json' if parts else 'fit.json')}")
    for sec in ("tx", "timing", "amp"):
        for k, v in fit.get(sec, {}).items():
            if isinstance(v, (int, float)) and not isinstance(v, bool):
                print(f"{sec}_{k} = {v:.4f}")
    if "timing" in fit:
        print(f"timing_eye_minus_cki_ps = {fit['timing']['eye_minus_cki_ps']['value']:.3f}")
    if "pulse" in fit:
        p = fit["pulse"]
        print(f"pulse_peak_mv = {max(p['victim_mv']):.3f}")
        print(f"pulse_high_mv = {p['high_mv']:.3f}")
        print(f"pulse_low_mv = {p['low_mv']:.3f}")
        print(f"pulse_linearity_pct = {p['linearity_pct']:.3f}")
    print(f"wall_s = {fit['cost']['wall_s']:.1f}")
    print(f"cpu_s = {fit['cost']['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharError, spice.SpiceError, kit.KitError) as err:
        print(f"characterise: {err}", file=sys.stderr)
        sys.exit(2)
