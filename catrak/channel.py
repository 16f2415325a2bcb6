"""Channel model checks for Catrak: the 3 mm line's loss, its RC-dominance and its pulse check.

Locked definition of the loss: loss_db = 20*log10(|H(0)| / |H(6 GHz)|), with H the voltage at a
50 ohm termination over an ideal source behind 40 ohm, for the line alone (bench/ch_line3mm.sp, no
bumps or pads), the two neighbours terminated the same way (40 ohm to ground at their inputs,
50 ohm at their outputs).  The terminations are the definition's, so they carry no rscale.

R/(omega L) is computed from the deck's element values: the victim's series branch of one section
(Rv_dc, Lv_ext and the skin branches Rv_skN || Lv_skN) evaluated at 6 GHz, Re(Z) over Im(Z).

Every function runs its own ngspice through catrak.spice.run (batch, num_threads=1, its own
.spiceinit in a fresh folder, temporary unless workdir is given) and raises on a failed run, a log
that reports an error, or a line it cannot parse (spice.SpiceError, a RuntimeError): it never
returns a zero or NaN in place of a figure.

Crosstalk at 6 GHz (crosstalk()): line a driven by an ideal source behind 40 ohm, every end as in the
lane (a ch_end at each of the six ends, 40 ohm to ground behind each other TX end, 50 ohm behind each
RX end); next_db and fext_db are the victim v's pad voltage at its TX end and at its RX end against
the source, 20*log10(|V| / |V_src|); thru_db is line a's own RX pad against the source.
These decks measure the line model itself, not one of the lane's channels: the loss deck's two
quiet neighbours are held as the strobe's shields are (40 ohm at the input, 50 ohm at the output,
without rscale, as the definition says), and the crosstalk deck drives a neighbour as the DQ's
triple does; the strobe's own channel with its shields is in bench/lane.sp and bench/char_strobe.sp.

Run as a script it prints name = number lines for the channel bench (loss_db, r_over_wl, r_dc_ohm,
pulse_mismatch_pct, next_db, fext_db, thru_db) and exits non-zero on any failure.
"""
import os
import re
import tempfile

import numpy as np

from . import spice

F_LOSS = 6e9                 # Nyquist frequency of 12 Gb/s
R_SRC, R_TERM = 40.0, 50.0   # locked terminations
LINE_MM = 3.0                # length of ch_line3mm

_DECK = """* catrak.channel: line alone between 40 ohm and 50 ohm, neighbours terminated the same way
.param rscale={rscale} cscale={cscale}
.include {line}
Vs src 0 {src}
Rs src v_in {rs}
Ra a_in 0 {rs}
Rb b_in 0 {rs}
Xline a_in v_in b_in a_out v_out b_out ch_line3mm
Rv v_out 0 {rt}
Rao a_out 0 {rt}
Rbo b_out 0 {rt}
.control
set wr_singlescale
set wr_vecnames
{analyses}
rusage all
.endc
.end
"""


def _run(deck_text, tables, workdir=None):
    """Run one ngspice deck in a fresh folder (under workdir, kept; else a temporary one, removed)
    and return {name: array} for the wrdata tables {name: columns}. Raises on any failure."""
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="catrak_ch_") as wd:
            return _run_in(deck_text, tables, wd)
    os.makedirs(workdir, exist_ok=True)
    return _run_in(deck_text, tables, tempfile.mkdtemp(prefix="catrak_ch_", dir=workdir))


def _run_in(deck_text, tables, wd):
    with open(os.path.join(wd, "deck.sp"), "w") as f:
        f.write(deck_text)
    spice.run(os.path.join(wd, "deck.sp"), wd, timeout_s=600)
    return {name: _read(os.path.join(wd, name), ncol) for name, ncol in tables.items()}


def _read(path, ncol):
    """Read a wrdata table (one header line of names, then ncol numbers a line)."""
    return spice.read_columns(path, ncol)


def _deck(line_deck, rscale, cscale, src, analyses):
    return _DECK.format(rscale=rscale, cscale=cscale, line=os.path.abspath(line_deck), src=src,
                        rs=R_SRC, rt=R_TERM, analyses=analyses)


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _value(tok):
    """'{4*rscale}' -> 4.0 ; '29.27p' -> 2.927e-11 (rscale/cscale taken as 1)."""
    m = re.fullmatch(r"\{?\s*([0-9.eE+-]+)(meg|[fpnumkg])?\s*(\*\s*[cr]scale)?\s*\}?", tok,
                     re.IGNORECASE)
    if not m:
        raise RuntimeError(f"cannot read element value {tok!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def series_impedance(line_deck, f=F_LOSS, rscale=1.0):
    """Victim series impedance per mm at f, from the section's element values (ohm/mm, complex)."""
    el = {}
    nsec = 0
    with open(line_deck) as fh:
        for ln in fh:
            t = ln.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].upper().startswith("X") and t[-1].lower() == "ch_line3mm_sec":
                nsec += 1
            elif re.fullmatch(r"[RL]v_(dc|ext|sk\d+)", t[0], re.IGNORECASE):
                el[t[0].lower()] = _value(t[3])
    if "rv_dc" not in el or "lv_ext" not in el or nsec == 0:
        raise RuntimeError(f"victim series elements or sections not found in {line_deck}")
    w = 2 * np.pi * f
    z = el["rv_dc"] * rscale + 1j * w * el["lv_ext"]
    k = 1
    while f"rv_sk{k}" in el:
        r, l_ = el[f"rv_sk{k}"] * rscale, el[f"lv_sk{k}"]
        z += r * 1j * w * l_ / (r + 1j * w * l_)
        k += 1
    return z / (LINE_MM / nsec)


def line_loss(line_deck, rscale=1.0, cscale=1.0, f_start=1e8, f_stop=20e9, per_decade=40,
              workdir=None):
    """Loss of the line alone at 6 GHz (locked definition) and its frequency response.

    Returns dict: loss_db, r_over_wl (at 6 GHz, from element values), r_per_mm, wl_per_mm,
    h0 (DC gain), f (Hz) and h (complex H(f), volts at the 50 ohm end per volt of source).
    """
    an = ("op\nwrdata dc.txt v(v_out)\n"
          f"ac lin 1 {F_LOSS:g} {F_LOSS:g}\nwrdata f6.txt v(v_out)\n"
          f"ac dec {per_decade} {f_start:g} {f_stop:g}\nwrdata resp.txt v(v_out)")
    out = _run(_deck(line_deck, rscale, cscale, "dc 1 ac 1", an),
               {"dc.txt": 2, "f6.txt": 3, "resp.txt": 3}, workdir)
    h0, r6, resp = out["dc.txt"][0, 1], out["f6.txt"][0], out["resp.txt"]
    h6 = r6[1] + 1j * r6[2]
    if not (h0 > 0 and abs(h6) > 0):
        raise RuntimeError(f"bad transfer values: H(0)={h0}, H(6G)={h6}")
    z = series_impedance(line_deck, F_LOSS, rscale)
    return dict(loss_db=20 * np.log10(abs(h0) / abs(h6)), r_over_wl=z.real / z.imag,
                r_per_mm=z.real, wl_per_mm=z.imag, r_dc=R_TERM / h0 - R_SRC - R_TERM,
                h0=h0, f=resp[:, 0], h=resp[:, 1] + 1j * resp[:, 2])


def pulse_check(line_deck, rscale=1.0, cscale=1.0, ui=83.333e-12, edge=5e-12, t0=20e-12,
                n=4096, dt=0.5e-12, workdir=None):
    """One-UI pulse (1 V, linear edges) through 40 ohm into the line and 50 ohm: the transient
    against the inverse FFT of the .ac transfer function times the pulse's spectrum, in the same
    ngspice run. Returns dict: mismatch_pct (largest error over the window as a share of the
    pulse's peak), peak, t, v_tran, v_fft."""
    T = n * dt
    df = 1.0 / T
    nf = n // 2
    pts = [(0.0, 0.0), (t0, 0.0), (t0 + edge, 1.0), (t0 + ui, 1.0), (t0 + ui + edge, 0.0)]
    pwl = " ".join(f"{t:.6g} {v:g}" for t, v in pts)
    an = ("ac lin 1 1 1\nwrdata dc.txt v(v_out)\n"
          f"ac lin {nf} {df:.10g} {nf * df:.10g}\nwrdata acp.txt v(v_out)\n"
          f"tran {dt / 5:g} {T:g} 0 {dt / 2:g}\nwrdata tr.txt v(v_out)")
    out = _run(_deck(line_deck, rscale, cscale, f"dc 0 ac 1 pwl({pwl})", an),
               {"dc.txt": 3, "acp.txt": 3, "tr.txt": 2}, workdir)
    h1, acp, tr = out["dc.txt"][0], out["acp.txt"], out["tr.txt"]   # H at 1 Hz stands for H(0)
    if len(acp) != nf or not np.allclose(acp[:, 0], df * np.arange(1, nf + 1), rtol=1e-6):
        raise RuntimeError("ac grid of the pulse deck is not the FFT grid")
    t = dt * np.arange(n)
    vin = np.interp(t, [p[0] for p in pts] + [T], [p[1] for p in pts] + [0.0])
    h = np.concatenate([[h1[1]], acp[:, 1] + 1j * acp[:, 2]])
    v_fft = np.fft.irfft(np.fft.rfft(vin) * h, n)
    v_tr = np.interp(t, tr[:, 0], tr[:, 1])
    peak = np.max(np.abs(v_tr))
    if peak <= 0:
        raise RuntimeError("pulse response is zero")
    return dict(mismatch_pct=100 * np.max(np.abs(v_tr - v_fft)) / peak, peak=peak, t=t,
                v_tran=v_tr, v_fft=v_fft)


_XT_DECK = """* catrak.channel: crosstalk, line a driven behind 40 ohm, ends as in the lane
.param rscale={rscale} cscale={cscale}
.include {line}
{end_inc}
Vs src 0 dc 0 ac 1
Rs src pa_t {rs}
Rvt pv_t 0 {rs}
Rbt pb_t 0 {rs}
{ends}
Xline a_in v_in b_in a_out v_out b_out ch_line3mm
Rar pa_r 0 {rt}
Rvr pv_r 0 {rt}
Rbr pb_r 0 {rt}
.control
set wr_singlescale
set wr_vecnames
ac lin 1 {f:g} {f:g}
wrdata xt.txt v(pv_t) v(pv_r) v(pa_r) v(pb_r)
rusage all
.endc
.end
"""


def crosstalk(line_deck, end_deck=None, f=F_LOSS, rscale=1.0, cscale=1.0, workdir=None):
    """Near- and far-end crosstalk on the victim v with line a driven (see the module's docstring).
    end_deck: the ch_end deck put at every end, or None for the line's own ports as the pads.
    Returns dict next_db, fext_db, thru_db, fext_b_db (line b's RX pad) and the complex ratios."""
    pairs = (("a_t", "a_in"), ("v_t", "v_in"), ("b_t", "b_in"),
             ("a_r", "a_out"), ("v_r", "v_out"), ("b_r", "b_out"))
    if end_deck is None:
        ends = "\n".join(f"R_{p} p{p} {n} 1e-6" for p, n in pairs)
        end_inc = ""
    else:
        ends = "\n".join(f"Xe_{p} p{p} {n} ch_end" for p, n in pairs)
        end_inc = f".include {os.path.abspath(end_deck)}"
    deck = _XT_DECK.format(rscale=rscale, cscale=cscale, line=os.path.abspath(line_deck),
                           end_inc=end_inc, ends=ends, rs=R_SRC, rt=R_TERM, f=f)
    out = _run(deck, {"xt.txt": 9}, workdir)["xt.txt"][0]
    # columns: f, then re/im pairs (wrdata writes the scale once per vector pair)
    vals = out[1:]
    z = [vals[2 * i] + 1j * vals[2 * i + 1] for i in range(4)]
    if any(not np.isfinite(abs(x)) for x in z) or any(abs(x) == 0 for x in z[:3]):
        raise RuntimeError(f"crosstalk deck gave a zero or non-finite voltage: {z}")
    db = [20 * np.log10(abs(x)) if abs(x) > 0 else -np.inf for x in z]
    return dict(next_db=db[0], fext_db=db[1], thru_db=db[2], fext_b_db=db[3], next=z[0],
                fext=z[1], thru=z[2], fext_b=z[3])


if __name__ == "__main__":
    # name = number lines; the corner's scales come from SIGNOFF_RSCALE / SIGNOFF_CSCALE if set
    import sys
    deck = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.path.dirname(os.path.abspath(__file__)), "..", "bench", "ch_line3mm.sp")
    spice.behind_flow()
    rs = float(os.environ.get("SIGNOFF_RSCALE", "1.0"))
    cs = float(os.environ.get("SIGNOFF_CSCALE", "1.0"))
    # the runs' folders: under the bench's run folder (signoff's), else temporary
    import tempfile
    sig = os.environ.get("SIGNOFF_DIR")
    wd = os.path.join(sig, "channel") if sig else tempfile.mkdtemp(prefix="catrak_channel_")
    r = line_loss(deck, rscale=rs, cscale=cs, workdir=wd)
    p = pulse_check(deck, rscale=rs, cscale=cs, workdir=wd)
    print(f"loss_db = {r['loss_db']:.4f}")
    print(f"r_over_wl = {r['r_over_wl']:.4f}")
    print(f"r_dc_ohm = {r['r_dc']:.3f}")
    print(f"pulse_mismatch_pct = {p['mismatch_pct']:.3f}")
    x = crosstalk(deck, os.path.join(os.path.dirname(os.path.abspath(deck)), "ch_end.sp"),
                  rscale=rs, cscale=cs, workdir=wd)
    print(f"next_db = {x['next_db']:.2f}")
    print(f"fext_db = {x['fext_db']:.2f}")
    print(f"thru_db = {x['thru_db']:.2f}")
    for ln in spice.cost_lines(wd):
        print(ln)
