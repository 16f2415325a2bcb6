"""Framing of the RX words: the start-state bench of both rx_dmx4 with their reset, and the
measurements that the lane and this bench share.

Start-state bench (`python3 -m catrak.framing --corner ss`; the pytest tests/test_framing_spice.py
runs it at ss). One deck a start state, run side by side (at most CATRAK_JOBS ngspice at once):
  cki, ckib: complementary 6 GHz bench sources (15 ps edges, first cki rising edge at T_CLK0) behind
    50 ohm into a kit BUFx4 each; cki also carries 3 fF and ckib 1.5 fF for the samplers and the
    detector (bench/rx_dq_path.sp's other clock loads).
  de, do: the samplers' outputs: line bit 2j (even) launched D_LAG after the j-th cki source rising
    edge, bit 2j+1 (odd) D_LAG after the j-th ckib source rising edge (PWL, 10 ps edges, through a
    2-fin rvt inverter each, as bench/tb_rx_dmx4.sp drives d); the line bits are PRBS7 from SEED.
  arst: a PWL through a kit BUFx2 (real edges), low from t = 0, high from T_ON, low again from T_OFF
    (asynchronous: its edges are not tied to the clock's).
  blocks: rx_rstsync (cki) and two rx_dmx4 (even: d = de, clk = cki; odd: do, ckib), both rst pins on
    the synchroniser's rst; q loads 0.6 fF, clkout loads 4 fF, rstl 0.6 fF (as bench/rx_dq_path.sp).
  start state (`uic` from .ic, every other node at 0 V, as the lane starts): the synchroniser out of
    reset (both flip-flops' q and mq low) and the even demux's dividers with q = mq = 0; the odd
    demux's divide-by-2 and divide-by-4 each with q = mq = 0 or 1 (STATES: the four relative states).
    The dividers run from that state until the reset (the bench checks that the four states give
    four different phases of clko against clke before it: pre_phase_ps).
Checks, from each run's waveforms: after rst falls, at each clke falling edge (where rx_last2to1
takes e and o) the eight bits half = {o3, e3, ..., o0, e0} are read; the RTL's words are made from
them as rx_last2to1 makes them (rtl_words: the first half after the reset is presented with a zero
older half, then each word is {newer half, older half}); every word after the first is compared with
the line bits with one bit latency (only the word boundary is searched, as the logic's PRBS checker
does). A state passes when it has at least MIN_WORDS words, no error, and the same latency as every
other state (the framing is fixed by the reset, not found). Figures a state: errors, words, latency,
the reset's margins (reset_margins) and the odd and even words' setup and hold at the capturing clke
falling edge (capture_margins). Exits non-zero on any failure, missing waveform or measurement.
"""
import argparse
import concurrent.futures as cf
import json
import os
import sys

import numpy as np

from . import bits as bitsmod
from . import kit
from . import spice
from model.prbs import prbs7

T6 = 1.0 / 6e9          # DQS period
T15 = 4 * T6            # demux word period (1.5 GHz)
T_CLK0 = 100e-12        # first cki source rising edge
D_LAG = 30e-12          # sampler output after its clock source's rising edge
T_ON = 1.0e-9           # arst rises (the dividers have run from their start state until then)
T_OFF = 1.6e-9          # arst falls
T_STOP = 5.3e-9
T_STOP_TREE = 6.0e-9    # with the sixteen bits' request the release comes two ckib edges later
SEED = 0x35
MIN_WORDS = 2
# (odd demux's divide-by-2 q, its divide-by-4 q) at t = 0; the even demux starts at (0, 0)
STATES = [(0, 0), (1, 0), (0, 1), (1, 1)]
KIT = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]


class FramingError(RuntimeError):
    pass


_trapz = getattr(np, "trapezoid", None) or np.trapz     # numpy 2 renamed it


# ---------------------------------------------------------------- measurements (lane and bench)
def crossings(t, v, level, rising=None):
    """Times where v crosses level (linear interpolation): rising=True, False, or None for both."""
    t = np.asarray(t, float)
    a = np.asarray(v, float) - level
    up = np.where((a[:-1] < 0) & (a[1:] >= 0))[0]
    dn = np.where((a[:-1] > 0) & (a[1:] <= 0))[0]
    idx = up if rising is True else dn if rising is False else np.sort(np.concatenate([up, dn]))
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (a[idx + 1] - a[idx])


def reset_release(t, rst, vdd):
    """The time rst last falls through vdd/2 (the release). FramingError where it never falls or
    is high at the end."""
    f = crossings(t, rst, vdd / 2, False)
    if f.size == 0:
        raise FramingError("the reset never falls")
    if np.asarray(rst)[-1] > vdd / 2:
        raise FramingError("the reset is high at the end of the run")
    return float(f[-1])


def reset_margins(t, rst, clocks, vdd):
    """The reset's release against each demux's divide-by-2 clock (its ckn, whose rising edges move
    the divider). clocks: dict name -> waveform. For each: removal_ps = release less the last ckn
    rising edge before it (that edge still saw the reset), recovery_ps = the first ckn rising edge
    after it less the release (the divider's first toggle). Returns dict(release_s, name: dict(
    removal_ps, recovery_ps, first_edge_s)), and min_ps, the smallest of all. FramingError where a
    clock has no edge on either side of the release."""
    tr = reset_release(t, rst, vdd)
    out = {"release_s": tr}
    worst = None
    for name, v in clocks.items():
        e = crossings(t, v, vdd / 2, True)
        before, after = e[e <= tr], e[e > tr]
        if before.size == 0 or after.size == 0:
            raise FramingError(f"{name}: no divider clock edge on both sides of the reset's release")
        rem, rec = (tr - before[-1]) * 1e12, (after[0] - tr) * 1e12
        out[name] = {"removal_ps": float(rem), "recovery_ps": float(rec),
                     "first_edge_s": float(after[0])}
        m = min(rem, rec)
        worst = m if worst is None else min(worst, m)
    out["min_ps"] = float(worst)
    return out


def capture_margins(t, clk, qs, vdd, t_from, t_to, rising=False):
    """Setup and hold of the words qs (waveforms) at the capturing edges of clk (falling edges, or
    rising with rising=True) in [t_from, t_to]: at each edge, setup = the edge less the last
    crossing of any q before it, hold = the first crossing of any q after it less the edge; a q
    that does not change between two edges does not count there. Returns dict(setup_ps, hold_ps
    (the smallest over the edges), edges). FramingError where no edge lies in the window or no
    q crosses on one side of every edge."""
    t = np.asarray(t, float)
    edges = crossings(t, clk, vdd / 2, rising)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size == 0:
        raise FramingError("no capturing clock edge in the window")
    ch = np.sort(np.concatenate([crossings(t, q, vdd / 2) for q in qs]))
    su, ho = [], []
    for te in edges:
        b, a = ch[ch < te], ch[ch > te]
        if b.size:
            su.append(te - b[-1])
        if a.size:
            ho.append(a[0] - te)
    if not su or not ho:
        raise FramingError("the words do not change on both sides of the capturing edges")
    return {"setup_ps": float(min(su)) * 1e12, "hold_ps": float(min(ho)) * 1e12,
            "edges": int(edges.size)}


def halves(t, clk, e, o, vdd, t_from, t_to, rising=False):
    """The eight-bit halves rx_last2to1 takes: at each clk falling edge (rising with rising=True) in
    [t_from, t_to], e[m] and o[m] (lists of four waveforms, q0 first) read at the edge, as
    half[2m] = e[m], half[2m+1] = o[m]. Returns an (n, 8) uint8 array."""
    t = np.asarray(t, float)
    edges = crossings(t, clk, vdd / 2, rising)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(e) != 4 or len(o) != 4:
        raise FramingError("a half needs four even and four odd outputs")
    out = np.zeros((edges.size, 8), dtype=np.uint8)
    for i, te in enumerate(edges):
        for m in range(4):
            out[i, 2 * m] = np.interp(te, t, e[m]) > vdd / 2
            out[i, 2 * m + 1] = np.interp(te, t, o[m]) > vdd / 2
    return out


def rtl_words(hs):
    """The words rx_last2to1 presents from the halves it takes after its reset (hs: (n, 8), the
    first taken at the first clk edge after rst falls): word 0 = {hs[0], zeros} (bits 8..15 the
    newer half), then word k = {hs[2k], hs[2k-1]}. Returns an (m, 16) uint8 array, word[:, 0] the
    oldest bit."""
    hs = np.asarray(hs)
    if hs.ndim != 2 or hs.shape[1] != 8:
        raise FramingError(f"halves must be an (n, 8) array, not {hs.shape}")
    words = [np.concatenate([np.zeros(8, np.uint8), hs[0]])] if len(hs) else []
    for k in range(1, (len(hs) + 1) // 2):
        words.append(np.concatenate([hs[2 * k - 1], hs[2 * k]]))
    return np.array(words, dtype=np.uint8).reshape(-1, 16)


def count_words(words, sent, max_latency=None):
    """The PRBS count on 16-bit words: words an (n, 16) array of 0/1 (word[0] the oldest bit), its
    rows one after the other against the bits sent, searching only the bit latency (the word
    boundary), as a PRBS checker in the logic does. Returns dict(errors, bits, latency, words).
    FramingError on a partial word or an empty list; catrak.bits.AlignmentError on bits that are
    not 0 or 1 or a sent stream too short."""
    w = np.asarray(words)
    if w.ndim != 2 or w.shape[1] != 16:
        raise FramingError(f"words must be whole 16-bit words, not an array of shape {w.shape}")
    if w.shape[0] == 0:
        raise FramingError("no words to count")
    r = bitsmod.align_and_count(w.reshape(-1), sent, max_latency)
    return dict(r, words=int(w.shape[0]))


def clock_charge_ff(t, clk, i_pin, vdd, t_from, t_to, before=40e-12, after=60e-12):
    """A clock input's capacitance in fF: the charge into the pin (i_pin, a 0 V meter's current)
    over each rising edge of clk in the window (from `before` to `after` it), over vdd; the mean
    over the edges. FramingError where no edge lies in the window."""
    t = np.asarray(t, float)
    i = np.asarray(i_pin, float)
    e = crossings(t, clk, vdd / 2, True)
    e = e[(e - before >= t_from) & (e + after <= t_to)]
    if e.size == 0:
        raise FramingError("no clock edge to measure the input charge on")
    q = []
    for te in e:
        m = (t >= te - before) & (t <= te + after)
        q.append(_trapz(i[m], t[m]))
    return float(np.mean(q) / vdd * 1e15)


# ---------------------------------------------------------------- the start-state bench
def line_bits(n, seed=SEED):
    return prbs7(n, seed)


def pwl_bits(name, node, bits, t0, period, vdd, inverse=True, edge=10e-12):
    """PWL source: bits[j] from t0 + j*period on (its complement with inverse, for a driving
    inverter), 10 ps edges; before t0 the first bit."""
    v = [(1 - int(b)) if inverse else int(b) for b in bits]
    pts = [(0.0, v[0])]
    for j in range(1, len(v)):
        if v[j] != v[j - 1]:
            tj = t0 + j * period
            pts += [(tj - edge / 2, v[j - 1]), (tj + edge / 2, v[j])]
    return f"{name} {node} 0 PWL(" + " ".join(f"{t * 1e12:.3f}p {x * vdd:.4g}" for t, x in pts) + ")\n"


def flop_ic(x, q, qb, s, ck, vdd):
    """.ic items for one of rx_dmx4's divider flip-flops (instance path x, its q and qb nets) in
    state s with its clock at level ck at t = 0 (a state the flip-flop holds: with the clock high
    the slave passes the master's mq = s; with it low the master follows d = qb)."""
    v = lambda b: f"{int(b) * vdd:.4g}"
    mq = s if ck else 1 - s
    return [f"v({q})={v(s)}", f"v({qb})={v(1 - s)}", f"v({x}.sx)={v(s)}", f"v({x}.ckb)={v(1 - ck)}",
            f"v({x}.mq)={v(mq)}", f"v({x}.mx)={v(1 - mq)}", f"v({x}.mfb)={v(1 - mq)}",
            f"v({x}.di)={v(s)}"]


def demux_ic(x, s2, s4, clk_high, vdd):
    """A whole consistent start state of rx_dmx4 instance x: its divide-by-2 in state s2, its
    divide-by-4 in s4, its clk at t = 0 high (clk_high) or low, and the clock nets they drive."""
    v = lambda b: f"{int(b) * vdd:.4g}"
    ckn = 0 if clk_high else 1
    return (flop_ic(f"{x}.xdiv2", f"{x}.div2_q", f"{x}.div2_qb", s2, ckn, vdd)
            + flop_ic(f"{x}.xdiv4", f"{x}.div4_q", f"{x}.div4_qb", s4, 1 - s2, vdd)
            + [f"v({x}.ckn)={v(ckn)}", f"v({x}.c3)={v(s2)}", f"v({x}.c3b)={v(1 - s2)}",
               f"v({x}.c1n)={v(1 - s4)}", f"v({x}.c1)={v(s4)}", f"v({x}.c1b)={v(1 - s4)}"])


def sync_ic(x, s, ckib_high, vdd, top_rst="rst", top_rstl="rstl"):
    """rx_rstsync instance x with both flip-flops in state s (1: in reset) and its clock ckib high
    (ckib_high) or low at t = 0 (.ic items; top_rst and top_rstl: the nets on its rst and rstl)."""
    v = lambda b: f"{int(b) * vdd:.4g}"
    ck = 0 if ckib_high else 1            # ckn
    out = [f"v({x}.ckn)={v(ck)}", f"v({top_rst})={v(s)}", f"v({top_rstl})={v(s)}",
           f"v({x}.s1q)={v(s)}", f"v({x}.s1qb)={v(1 - s)}", f"v({x}.xs1.sx)={v(s)}",
           f"v({x}.xs1.mq)={v(s)}", f"v({x}.xs1.mx)={v(1 - s)}", f"v({x}.xs1.mfb)={v(1 - s)}",
           f"v({x}.xs1.ckb)={v(1 - ck)}",
           # s2 holds s1qb's complement: mq = s1qb = 1 - s, sx = mq, rst = not sx = s
           f"v({x}.s2di)={v(s)}", f"v({x}.s2mx)={v(s)}", f"v({x}.s2mq)={v(1 - s)}",
           f"v({x}.s2mfb)={v(s)}", f"v({x}.s2sx)={v(1 - s)}", f"v({x}.s2q)={v(1 - s)}"]
    return out


def tree_lines():
    """The sixteen bits' request (cells/rx_rstfan.sp) in front of this bit's rx_rstsync (tree=True):
    rx_rstfan takes arst, its dqs_i pin the cki source behind its 50 ohm (ck_in, the strobe before
    this bench's stand-in of its distribution, so that rx_rstfan's replica of dqs_dist's ckib path
    gives ckr about as the bench's BUFx4 gives ckib), and this bit's rx_rstsync takes the far tap
    rq0 (75 um out); the other fifteen taps each carry the pin they drive in the sixteen-bit
    design, one rx_rstsync's arst: lc_dff's 1-fin input inverter, with 0.15 fF on its output."""
    out = ["Xfan ck_in arst " + " ".join(f"rq{k}" for k in range(16)) + " vdd_dmxe 0 rx_rstfan"]
    for k in range(1, 16):
        out += [f"Nrqd{k}_p rqd{k} rq{k} vdd_dmxe vdd_dmxe pmos_lvt nfin=1 l=21n",
                f"Nrqd{k}_n rqd{k} rq{k} 0 0 nmos_lvt nfin=1 l=21n",
                f"Cw_rqd{k} rqd{k} 0 {{0.15f*cscale*wirescale}}"]
    return out


def tree_ic(vdd):
    """rx_rstfan out of reset at t = 0 (its synchroniser released, the request low), ckr high."""
    v = f"{vdd:.4g}"
    return sync_ic("xfan.xgen", 0, True, vdd, top_rst="xfan.rqa", top_rstl="xfan.rstlg") + \
        [f"v(xfan.ckr)={v}", "v(xfan.bir)=0", f"v(xfan.rqb)={v}", "v(xfan.sl0)=0", "v(xfan.sr0)=0"] + \
        [f"v(rq{k})=0" for k in range(16)] + [f"v(rqd{k})={v}" for k in range(1, 16)]


def deck(header_path, netlist_path, kit_path, state, vdd, t_stop=T_STOP, tree=False):
    """The start-state deck for one state (odd demux's (div2 q, div4 q) at t = 0); with tree, the
    reset comes through the sixteen bits' request (tree_lines) instead of arst straight."""
    nb = int(t_stop / T6) + 4
    b = line_bits(2 * nb)
    s2, s4 = state
    ic = demux_ic("xdmxe", 0, 0, False, vdd) + demux_ic("xdmxo", s2, s4, True, vdd) + \
        sync_ic("xrs", 0, True, vdd) + (tree_ic(vdd) if tree else [])
    saves = ["cki", "ckib", "rst", "rstl", "arst", "clke", "clko", "xdmxe.ckn", "xdmxo.ckn"] + \
        [f"e{m}" for m in range(4)] + [f"o{m}" for m in range(4)]
    lines = [f"* start-state bench: both rx_dmx4 and rx_rstsync, odd dividers at {state}",
             f".include {header_path}", f".include {netlist_path}", f".include {kit_path}",
             f"Vdmxe vdd_dmxe 0 {vdd}", f"Vdmxo vdd_dmxo 0 {vdd}", f"Vstim vdd_stim 0 {vdd}",
             f"Vck ck_src 0 PULSE(0 {vdd} {(T_CLK0 - 7.5e-12) * 1e12:.3f}p 15p 15p "
             f"{(T6 / 2 - 15e-12) * 1e12:.3f}p {T6 * 1e12:.3f}p)",
             f"Vckb ckb_src 0 PULSE({vdd} 0 {(T_CLK0 - 7.5e-12) * 1e12:.3f}p 15p 15p "
             f"{(T6 / 2 - 15e-12) * 1e12:.3f}p {T6 * 1e12:.3f}p)",
             "Rck ck_src ck_in 50", "Rckb ckb_src ckb_in 50",
             "Xckb1 ck_in vdd_stim 0 cki BUFx4_ASAP7_75t_R",
             "Xckb2 ckb_in vdd_stim 0 ckib BUFx4_ASAP7_75t_R",
             "Ccki cki 0 {3f*cscale}", "Cckib ckib 0 {1.5f*cscale}",
             pwl_bits("Vde", "de_src", b[0::2][:nb], T_CLK0 + D_LAG, T6, vdd).strip(),
             pwl_bits("Vdo", "do_src", b[1::2][:nb], T_CLK0 + T6 / 2 + D_LAG, T6, vdd).strip(),
             "Ndep de de_src vdd_stim vdd_stim pmos_rvt nfin=2 l=21n",
             "Nden de de_src 0 0 nmos_rvt nfin=2 l=21n",
             "Ndop do do_src vdd_stim vdd_stim pmos_rvt nfin=2 l=21n",
             "Ndon do do_src 0 0 nmos_rvt nfin=2 l=21n",
             "Cw_de de 0 {0.15f*cscale*wirescale}", "Cw_do do 0 {0.15f*cscale*wirescale}",
             f"Varst arst_src 0 PWL(0 0 {(T_ON - 10e-12) * 1e12:.1f}p 0 {(T_ON + 10e-12) * 1e12:.1f}p "
             f"{vdd} {(T_OFF - 10e-12) * 1e12:.1f}p {vdd} {(T_OFF + 10e-12) * 1e12:.1f}p 0)",
             "Xab arst_src vdd_stim 0 arst BUFx2_ASAP7_75t_R",
             "Vm_rs ckib ckib_rs 0",
             *(tree_lines() if tree else []),
             f"Xrs {'rq0' if tree else 'arst'} ckib_rs rst rstl vdd_dmxe 0 rx_rstsync",
             "Xdmxe de cki rst e0 e1 e2 e3 clke vdd_dmxe 0 rx_dmx4",
             "Xdmxo do ckib rst o0 o1 o2 o3 clko vdd_dmxo 0 rx_dmx4"]
    for n in [f"e{m}" for m in range(4)] + [f"o{m}" for m in range(4)] + ["rstl"]:
        lines.append(f"Cl_{n} {n} 0 {{0.6f*cscale}}")
    lines += ["Cl_clke clke 0 {4f*cscale}", "Cl_clko clko 0 {4f*cscale}",
              ".ic " + " ".join(ic),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "option klu",
              f"tran 1p {t_stop:.4e} 0 1p uic", "linearize",
              "wrdata framing.txt " + " ".join(f"v({n})" for n in saves) + " i(vm_rs)",
              "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def analyse(path, vdd, sent):
    """One start state's waveforms -> its figures (see the module's docstring)."""
    _, saves = deck("h", "n", "k", (0, 0), vdd)
    raw = spice.read_wrdata(path, [f"v({n})" for n in saves] + ["i(vm_rs)"])
    t = raw["time"]
    w = {n: raw[f"v({n})"] for n in saves}
    # the phase of clko against clke before the reset (the start state seen)
    ce = crossings(t, w["clke"], vdd / 2, True)
    co = crossings(t, w["clko"], vdd / 2, True)
    pre_e, pre_o = ce[(ce > 0.3e-9) & (ce < T_ON)], co[(co > 0.3e-9) & (co < T_ON)]
    if pre_e.size == 0 or pre_o.size == 0:
        raise FramingError(f"{path}: the demuxes gave no clkout edge before the reset")
    pre = float(((pre_o[-1] - pre_e[-1]) % T15) * 1e12)
    rm = reset_margins(t, w["rst"], {"even": w["xdmxe.ckn"], "odd": w["xdmxo.ckn"]}, vdd)
    tr = rm["release_s"]
    t_to = t[-1] - 10e-12
    hs = halves(t, w["clke"], [w[f"e{m}"] for m in range(4)], [w[f"o{m}"] for m in range(4)],
                vdd, tr, t_to)
    words = rtl_words(hs)
    if len(words) < MIN_WORDS + 1:
        raise FramingError(f"{path}: {len(words)} words after the reset, fewer than {MIN_WORDS + 1}")
    cnt = count_words(words[1:], sent)
    # the words' capture at clke falling, from the second edge after the release on
    fe = crossings(t, w["clke"], vdd / 2, False)
    fe = fe[fe > tr]
    if fe.size < 3:
        raise FramingError(f"{path}: fewer than three clke falling edges after the reset")
    t_cap = fe[1] - 1e-12
    odd = capture_margins(t, w["clke"], [w[f"o{m}"] for m in range(4)], vdd, t_cap, t_to)
    even = capture_margins(t, w["clke"], [w[f"e{m}"] for m in range(4)], vdd, t_cap, t_to)
    # rx_rstsync's clock input: the charge of ckib's rising edges after the reset, over vdd
    cin = clock_charge_ff(t, w["ckib"], raw["i(vm_rs)"], vdd, tr, t_to)
    post = crossings(t, w["clko"], vdd / 2, True)
    post_e = ce[ce > tr]
    post = post[post > tr]
    if post.size == 0 or post_e.size == 0:
        raise FramingError(f"{path}: no clkout edge after the reset")
    return {"errors": cnt["errors"], "bits": cnt["bits"], "words": cnt["words"],
            "latency": cnt["latency"], "pre_phase_ps": pre,
            "post_phase_ps": float(((post[0] - post_e[0]) % T15) * 1e12),
            "release_s": tr, "margins": rm, "odd_capture": odd, "even_capture": even,
            "ckib_sync_cin_ff": cin}


def run(corner, out_dir, jobs=None, states=STATES, tree=False):
    """Write and run the four start-state decks at `corner` into out_dir/sN; returns the list of
    each state's figures (analyse) in the order of `states`. tree: the reset through the sixteen
    bits' request (cells/rx_rstfan.sp, tree_lines)."""
    htext, c, _ = spice.header_text(corner)
    vdd = float(c["vdd"])
    os.makedirs(out_dir, exist_ok=True)
    hp, np_, kp = (os.path.join(out_dir, f) for f in ("header.spice", "cells.spice", "kit.spice"))
    with open(hp, "w") as f:
        f.write(htext)
    with open(np_, "w") as f:
        f.write(spice.cells_text())
    with open(kp, "w") as f:
        f.write(kit.extract(KIT))
    dirs = []
    for i, st in enumerate(states):
        d = os.path.join(out_dir, f"s{i}")
        os.makedirs(d, exist_ok=True)
        text, _ = deck(hp, np_, kp, st, vdd, t_stop=T_STOP_TREE if tree else T_STOP, tree=tree)
        with open(os.path.join(d, "framing.cir"), "w") as f:
            f.write(text)
        dirs.append(d)
    if jobs is not None:
        spice.limit_jobs(jobs)
    with cf.ThreadPoolExecutor(max_workers=len(dirs)) as pool:
        for fu in [pool.submit(spice.run, os.path.join(d, "framing.cir"), d, 1200) for d in dirs]:
            fu.result()
    sent = line_bits(2 * (int((T_STOP_TREE if tree else T_STOP) / T6) + 4))
    return [analyse(os.path.join(d, "framing.txt"), vdd, sent) for d in dirs]


def verdict(results):
    """Failures of the start-state results (a list of messages; empty when every state passes):
    a state with an error or fewer than MIN_WORDS compared words, latencies that differ between
    states, or start states that were not four different phases before the reset."""
    bad = []
    if not results:
        return ["no start state was run"]
    for i, r in enumerate(results):
        if r["errors"] != 0:
            bad.append(f"state {i}: {r['errors']} errors in {r['bits']} bits")
        if r["words"] < MIN_WORDS:
            bad.append(f"state {i}: {r['words']} words compared, fewer than {MIN_WORDS}")
    lats = {r["latency"] for r in results}
    if len(lats) != 1:
        bad.append(f"the word latency differs between start states: {sorted(lats)}")
    ph = [round(r["pre_phase_ps"] / (T6 * 1e12 / 2)) % 8 for r in results]
    if len(results) == len(STATES) and len(set(ph)) != len(STATES):
        bad.append(f"the start states did not give four phases before the reset: {ph}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--out", default=None)
    ap.add_argument("--tree", action="store_true",
                    help="the reset through the sixteen bits' request (cells/rx_rstfan.sp)")
    args = ap.parse_args(argv)
    out = args.out or os.path.join(spice.ROOT, "build", "framing",
                                   args.corner + ("_tree" if args.tree else ""))
    try:
        res = run(args.corner, out, tree=args.tree)
    except (spice.SpiceError, kit.KitError, FramingError, bitsmod.AlignmentError) as e:
        print(f"framing: {e}", file=sys.stderr)
        return 2
    for i, r in enumerate(res):
        m = r["margins"]
        print(f"state{i} = {STATES[i]}: errors {r['errors']} bits {r['bits']} words {r['words']} "
              f"latency {r['latency']} pre_phase_ps {r['pre_phase_ps']:.1f} "
              f"post_phase_ps {r['post_phase_ps']:.1f} release_ns {r['release_s'] * 1e9:.3f} "
              f"even removal/recovery {m['even']['removal_ps']:.1f}/{m['even']['recovery_ps']:.1f} ps "
              f"odd removal/recovery {m['odd']['removal_ps']:.1f}/{m['odd']['recovery_ps']:.1f} ps "
              f"odd setup/hold {r['odd_capture']['setup_ps']:.1f}/{r['odd_capture']['hold_ps']:.1f} ps "
              f"even setup/hold {r['even_capture']['setup_ps']:.1f}/"
              f"{r['even_capture']['hold_ps']:.1f} ps ckib_sync_cin_ff {r['ckib_sync_cin_ff']:.3f}")
    with open(os.path.join(out, "framing.json"), "w") as f:
        json.dump(res, f, indent=1)
    bad = verdict(res)
    for b in bad:
        print(f"framing: {b}", file=sys.stderr)
    print(f"framing_fail = {len(bad)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
