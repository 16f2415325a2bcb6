"""The strobe's distribution (cells/rx_dqs_spine.sp) on its own: the design bench of its header's
table, and the measurements of it.

    python3 -m catrak.spine --corner ss [--wirescale 2] [--topology a|b|c] [--vdd-delta-mv 20]
                            [--out DIR]

One transistor deck (deck_text): on each phase a 6 GHz bench PULSE (15 ps edges) behind 50 ohm into
a kit BUFx4, then rx_dline's output stage (its tap inverter 3n/4p, pre-driver 10n/13p, driver
34n/38p, lvt, on the bench supply), a 0 V meter (Vmi, Vmq) and the distribution's input; dqs_q's
source 41.67 ps after dqs_i's. The distribution on its own supply vdd_sp (vdd + --vdd-delta-mv),
and on each of its sixteen taps a dqs_dist in transistors (both inputs from the bit's taps) with the
rstfan bench's loads: cki 3 fF, ckib 1.5 fF, ckq 1.5 fF (x cscale). Topology c is the cell itself;
a and b are the alternatives its header compares (alternative_cell: a root-driven spine, and one
driver at each half-spine's centroid), written into the run folder, never into cells/.

Figures (measure), from the first rising dqs_i edge after 600 ps (the fifth strobe cycle) and the
edges it causes:
  cki_rise_ps<k> / cki_fall_ps<k>: dqs_i's mid-swing (vdd/2) to bit k's cki mid-swing, rising and
    the next falling edge; spread_rise_ps / spread_fall_ps their latest less earliest;
    spread_q_ps the same for ckq after dqs_q's rising edge; latest_bit the bit of the latest rising
    cki (the lowest index among equal values), earliest_bit the earliest's;
  tap_min_ps / tap_max_ps: dqs_i's mid-swing to the taps' (vdd_sp / 2) rising mid-swing;
  cki_mean_ps: the sixteen rising arrivals' mean (two runs at vdd_sp = vdd -+ 20 mV give the
    supply sensitivity: their difference over 40 mV);
  i_sp_ua / e_cycle_fj: the distribution's supply current over two whole strobe periods from that
    edge, and its energy per period (both phases);
  cin_i_ff / cin_q_ff: the charge through Vmi (Vmq) from 30 ps before to 50 ps after dqs_i's
    (dqs_q's) rising mid-swing, over vdd.
Prints `name = number` lines. Exits 2 on an ngspice error or a measurement that cannot be made (a
missing vector, an edge that is not there). Not a sign-off row: the cell's header carries its
figures.
"""
import argparse
import os
import sys

import numpy as np

from . import kit
from . import spice

NB = 16
T6 = 1.0 / 6e9
T_FROM = 600e-12
T_STOP = 1.2e-9
KIT = ["BUFx4_ASAP7_75t_R"]
CPU_LIMIT_S = 900
# bit k's tap, um from the root (cells/rx_rstfan.sp's geometry)
TAP_UM = [5 + 10 * (7 - k) if k < 8 else 5 + 10 * (k - 8) for k in range(NB)]
R_UM, C_UM = 11.9, 0.176        # minimum-width M6, ohm/um and fF/um
TOPOLOGIES = ("a", "b", "c")
SIZES = {"a": {"pn": 20, "pp": 24, "dn": 80, "dp": 90},
         "b": {"pn": 12, "pp": 14, "dn": 36, "dp": 42}}


class SpineError(RuntimeError):
    pass


def _ports():
    return " ".join([f"ti{k}" for k in range(NB)] + [f"tq{k}" for k in range(NB)])


def _wire(name, a, b, um, out):
    out.append(f"R{name} {a} {b} {{{R_UM}*{um:g}*rscale}}")
    out.append(f"C{name}a {a} VSS {{{C_UM}f*{um / 2:g}*cscale*wirescale}}")
    out.append(f"C{name}b {b} VSS {{{C_UM}f*{um / 2:g}*cscale*wirescale}}")


def _inv(name, o, i, n, p, out):
    out.append(f"N{name}_p {o} {i} VDD VDD pmos_lvt nfin={p} l=21n")
    out.append(f"N{name}_n {o} {i} VSS VSS nmos_lvt nfin={n} l=21n")


def _half_taps(ph, side):
    ks = range(7, -1, -1) if side == "l" else range(8, NB)
    return [(TAP_UM[k], f"t{ph}{k}") for k in ks]


def _spine(tag, nodes, out):
    for (p0, n0), (p1, n1) in zip(nodes, nodes[1:]):
        _wire(f"{tag}{p0:g}_{p1:g}", n0, n1, p1 - p0, out)


def alternative_cell(topology):
    """The subcircuit rx_dqs_spine (the cell's ports) of a compared alternative, with the same wire
    model and stubs as the cell: "a" a buffer at the root (pre-driver, driver) on both half-spines;
    "b" a root inverter a half -> 40 um trunk -> one driver at the half-spine's centroid (40 um)."""
    if topology not in SIZES:
        raise SpineError(f"no alternative topology {topology!r} (a or b; c is the cell)")
    s = SIZES[topology]
    out = [f".subckt rx_dqs_spine dqs_i dqs_q {_ports()} VDD VSS"]
    for ph in "iq":
        if topology == "a":
            _inv(f"{ph}p", f"{ph}pd", f"dqs_{ph}", s["pn"], s["pp"], out)
            _inv(f"{ph}d", f"{ph}root", f"{ph}pd", s["dn"], s["dp"], out)
            out.append(f"Cw_{ph}pd {ph}pd VSS {{0.15f*cscale*wirescale}}")
        for side in "lr":
            taps = _half_taps(ph, side)
            if topology == "a":
                _spine(f"{ph}{side}", [(0, f"{ph}root")] + taps, out)
            else:
                x = f"{ph}{side}"
                _inv(f"{x}p", f"{x}tr0", f"dqs_{ph}", s["pn"], s["pp"], out)
                _wire(f"{x}tr", f"{x}tr0", f"{x}tr1", 40, out)
                _inv(f"{x}d", f"{x}m40", f"{x}tr1", s["dn"], s["dp"], out)
                _spine(x, sorted(taps + [(40, f"{x}m40")]), out)
            for _, t in taps:
                out.append(f"Cst_{t} {t} VSS {{0.15f*cscale*wirescale}}")
    out.append(".ends rx_dqs_spine")
    return "\n".join(out) + "\n"


def vectors():
    """The vectors the deck writes, in its wrdata order."""
    return (["v(dqs_i)", "v(dqs_q)", "i(Vmi)", "i(Vmq)", "i(Vsp)"]
            + [f"v(ti{k})" for k in range(NB)] + [f"v(ck{k})" for k in range(NB)]
            + [f"v(ckq{k})" for k in range(NB)])


def deck_text(vdd_delta_mv=0.0):
    """The deck (see the module's docstring); it includes header.spice, cells.spice (dqs_dist),
    kit.spice and spine.spice (the distribution under test)."""
    o = ["* catrak.spine: rx_dqs_spine behind rx_dline's output stage, sixteen dqs_dist on its taps",
         ".include header.spice", ".include cells.spice", ".include kit.spice",
         ".include spine.spice",
         "Vdd vdd 0 {vdd}", "Vstim vdd_stim 0 {vdd}",
         f"Vsp vdd_sp 0 {{vdd+{vdd_delta_mv * 1e-3:g}}}"]
    for ph, dl in (("i", 0.0), ("q", 41.667)):
        o += [f"Vck{ph} cks{ph} 0 PULSE(0 {{vdd}} {92.5 + dl:g}p 15p 15p 68.333p 166.667p)",
              f"Rck{ph} cks{ph} ckin{ph} 50",
              f"Xb{ph} ckin{ph} vdd_stim 0 ckb{ph} BUFx4_ASAP7_75t_R",
              f"Ne1{ph}_p e1{ph} ckb{ph} vdd_stim vdd_stim pmos_lvt nfin=4 l=21n",
              f"Ne1{ph}_n e1{ph} ckb{ph} 0 0 nmos_lvt nfin=3 l=21n",
              f"Ne2{ph}_p e2{ph} e1{ph} vdd_stim vdd_stim pmos_lvt nfin=13 l=21n",
              f"Ne2{ph}_n e2{ph} e1{ph} 0 0 nmos_lvt nfin=10 l=21n",
              f"Ne3{ph}_p do{ph} e2{ph} vdd_stim vdd_stim pmos_lvt nfin=38 l=21n",
              f"Ne3{ph}_n do{ph} e2{ph} 0 0 nmos_lvt nfin=34 l=21n",
              f"Vm{ph} do{ph} dqs_{ph} 0"]
    o.append(f"Xsp dqs_i dqs_q {_ports()} vdd_sp 0 rx_dqs_spine")
    for k in range(NB):
        o += [f"Xd{k} ti{k} tq{k} ck{k} ckb{k} ckq{k} vdd 0 dqs_dist",
              f"Cck{k} ck{k} 0 {{3f*cscale}}", f"Cckb{k} ckb{k} 0 {{1.5f*cscale}}",
              f"Cckq{k} ckq{k} 0 {{1.5f*cscale}}"]
    o += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=7", "option klu", f"tran 1p {T_STOP * 1e12:g}p 0 1p", "linearize",
          "wrdata spine.txt " + " ".join(vectors()), "rusage all", "quit", ".endc", ".end"]
    return "\n".join(o) + "\n"


def crossings(t, v, level, rising, after):
    """Times after `after` where v crosses level (linear between samples), rising or falling."""
    s = np.sign(np.asarray(v) - level)
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    ts = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return ts[ts > after]


def _first(t, v, level, rising, after, what):
    ts = crossings(t, v, level, rising, after)
    if ts.size == 0:
        raise SpineError(f"{what}: no {'rising' if rising else 'falling'} edge after "
                         f"{after * 1e12:.1f} ps")
    return float(ts[0])


def measure(w, vdd, vdd_sp, t_from=T_FROM):
    """The figures (module docstring) from waveforms w (time and vectors()); SpineError if a
    vector is missing or garbled or an edge is not there."""
    try:
        t = np.asarray(w["time"], float)
        vals = {n: np.asarray(w[n], float) for n in vectors()}
    except KeyError as e:
        raise SpineError(f"vector {e} missing") from e
    if t.size < 3 or any(v.shape != t.shape or not np.all(np.isfinite(v)) for v in vals.values()):
        raise SpineError("waveforms garbled (lengths or non-finite values)")
    h = vdd / 2
    di_r = _first(t, vals["v(dqs_i)"], h, True, t_from, "dqs_i")
    di_f = _first(t, vals["v(dqs_i)"], h, False, di_r, "dqs_i")
    dq_r = _first(t, vals["v(dqs_q)"], h, True, t_from, "dqs_q")
    rise = np.array([_first(t, vals[f"v(ck{k})"], h, True, di_r, f"ck{k}") - di_r for k in range(NB)])
    fall = np.array([_first(t, vals[f"v(ck{k})"], h, False, di_f, f"ck{k}") - di_f for k in range(NB)])
    tap = np.array([_first(t, vals[f"v(ti{k})"], vdd_sp / 2, True, di_r, f"ti{k}") - di_r
                    for k in range(NB)])
    ckq = np.array([_first(t, vals[f"v(ckq{k})"], h, True, dq_r, f"ckq{k}") - dq_r for k in range(NB)])
    r = {}
    for k in range(NB):
        r[f"cki_rise_ps{k}"] = rise[k] * 1e12
        r[f"cki_fall_ps{k}"] = fall[k] * 1e12
    r["spread_rise_ps"] = float(np.ptp(rise) * 1e12)
    r["spread_fall_ps"] = float(np.ptp(fall) * 1e12)
    r["spread_q_ps"] = float(np.ptp(ckq) * 1e12)
    r["latest_bit"] = int(np.argmax(rise))
    r["earliest_bit"] = int(np.argmin(rise))
    r["tap_min_ps"] = float(tap.min() * 1e12)
    r["tap_max_ps"] = float(tap.max() * 1e12)
    r["cki_mean_ps"] = float(rise.mean() * 1e12)
    m = (t >= di_r) & (t <= di_r + 2 * T6)
    if m.sum() < 2 or t[-1] < di_r + 2 * T6:
        raise SpineError("the run ends before two whole strobe periods after the measured edge")
    q = float(np.trapezoid(-vals["i(Vsp)"][m], t[m])) / 2
    r["i_sp_ua"] = q / T6 * 1e6
    r["e_cycle_fj"] = q * vdd_sp * 1e15
    for ph, t_edge in (("i", di_r), ("q", dq_r)):
        m2 = (t >= t_edge - 30e-12) & (t <= t_edge + 50e-12)
        r[f"cin_{ph}_ff"] = float(np.trapezoid(vals[f"i(Vm{ph})"][m2], t[m2])) / vdd * 1e15
    return r


def run(corner, out=None, wirescale=None, topology="c", vdd_delta_mv=0.0):
    """Write and run the deck; returns (figures, CPU seconds)."""
    if topology not in TOPOLOGIES:
        raise SpineError(f"no topology {topology!r} ({', '.join(TOPOLOGIES)})")
    default = os.path.join(spice.ROOT, "build", "spine", f"{topology}_{corner}"
                           + ("" if wirescale is None else f"_wirescale_{wirescale:g}")
                           + (f"_{vdd_delta_mv:+g}mV" if vdd_delta_mv else ""))
    over = {} if wirescale is None else {"wirescale": wirescale}
    htext, c, _ = spice.header_text(corner, **over)
    run_dir = os.path.abspath(out or default)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, "header.spice"), "w") as f:
        f.write(htext)
    with open(os.path.join(run_dir, "cells.spice"), "w") as f:
        f.write(spice.cells_text(["dqs_dist"]))
    with open(os.path.join(run_dir, "spine.spice"), "w") as f:
        f.write(spice.cells_text(["rx_dqs_spine"]) if topology == "c" else alternative_cell(topology))
    with open(os.path.join(run_dir, "kit.spice"), "w") as f:
        f.write(kit.extract(KIT))
    deck = os.path.join(run_dir, "tb_rx_dqs_spine.sp")
    with open(deck, "w") as f:
        f.write(deck_text(vdd_delta_mv))
    data = os.path.join(run_dir, "spine.txt")
    if os.path.exists(data):
        os.remove(data)
    _, cpu = spice.run(deck, run_dir, CPU_LIMIT_S)
    vdd = float(c["vdd"])
    res = measure(spice.read_wrdata(data, vectors()), vdd, vdd + vdd_delta_mv * 1e-3)
    res["run_dir"] = run_dir
    return res, cpu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wirescale", type=float, default=None)
    ap.add_argument("--topology", default="c", choices=TOPOLOGIES)
    ap.add_argument("--vdd-delta-mv", type=float, default=0.0)
    ap.add_argument("--out", default=None)
    args = ap.parse_args(argv)
    try:
        res, cpu = run(args.corner, args.out, args.wirescale, args.topology, args.vdd_delta_mv)
    except (spice.SpiceError, kit.KitError, SpineError) as e:
        print(f"spine: {e}", file=sys.stderr)
        return 2
    for k, v in res.items():
        if k != "run_dir":
            print(f"{k} = {v:.2f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"# run folder: {res['run_dir']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
