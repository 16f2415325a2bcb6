"""The read deskew on the model: the per-bit step of the training as the logic does it, and the
figures of its result (each bit's residual against the lane's bit).

The step (the design's: every bit's 6-bit code, all sixteen in parallel, ratio-free):
  with every code at 32 the common eye scan gives [Lc, Rc], its first and last passing delay-line
  codes (every sampler of every bit passes: its error probability below pe_max); with the delay
  line at Rc each bit's code is searched upward for the largest code at which that bit still
  passes (cR_k), with the delay line at Lc downward for the smallest (cL_k); the bit's code is
  (cR_k + cL_k) // 2. A search that reaches code 0 or 63 is out of range. A bit passes at a code
  when both its samplers do; the searches here walk the codes one by one from 32 (the largest code
  of the unbroken passing run above 32, the smallest below), which is what a binary search finds
  where the passing codes form one run.
Residual of bit k: its sampling instant against its own eye centre less the lane's bit's (bit 0):
  Slice.bit_instant_ps(k) - Slice.bit_instant_ps(0) at the codes in force.
The clock skew the strobe path puts between the sixteen bits' demux clocks (the word crossing's
budget, rtl/catrak_crossing.sv; each bit's samplers and both its rx_dmx4 take their clocks from its
own dqs_dist, behind its own rx_dskw): bit k's clock stands at
  clock_k = arrival_k + dskw[code_k] - dskw[32]
(arrival_k: its cki rising arrival at code 32 less the lane bit's, the fit's bit_arrival_ps;
dskw: the deskew's delay by code, the fit's dskw_delay_ps), and the skew is the worst pair's,
max - min over the bits (clock_skew). The bound at the deskew range's ends (clock_skew_bound_ps)
is the largest skew any sixteen codes could give: the arrival spread plus the table's range
(the latest bit at code 63, the earliest at code 0).
"""
import numpy as np

from .slice import DSKW_CODES, DSKW_MID, SliceError

PE_MAX = 1e-3                 # a code passes below this error probability (the logic bench's)


class DeskewError(ValueError):
    pass


def common_eye(slc, trims, pe_max=PE_MAX):
    """The longest run of delay-line codes at which every sampler of every bit passes, at the
    deskew codes in force, a run cut by code 0 or 127 taken only when no whole run exists (as the
    logic's scan and its bench's reference, tests/cocotb/logic_env.py ref_eye): (first, last) or
    None."""
    ok = [all(slc.data_error_p(b, sd, c, trims[2 * b + sd]) < pe_max
              for b in range(slc.n_bits) for sd in (0, 1)) for c in range(128)]
    best, best_key, run = None, None, None
    for c in range(129):
        if c < 128 and ok[c]:
            run = (c, c) if run is None else (run[0], c)
        elif run is not None:
            key = (run[0] > 0 and c < 128, run[1] - run[0])
            if best is None or key > best_key:
                best, best_key = run, key
            run = None
    return best


def _passes(slc, b, line, code, trims, pe_max):
    return all(slc.data_error_p(b, sd, line, trims[2 * b + sd], dskw=code) < pe_max
               for sd in (0, 1))


def edge_code(passes, start, step, top=DSKW_CODES - 1):
    """The last code of the unbroken run of passing codes from start in direction step (+1 or
    -1): passes(code) -> bool, start must pass. Returns (code, hit): hit is True when the run
    reaches 0 or top (the search's end: out of range)."""
    if not passes(start):
        raise DeskewError(f"code {start} does not pass where the search starts")
    c = start
    while 0 < c < top and passes(c + step):
        c += step
    return c, c in (0, top)


def train_dskw(slc, trims, pe_max=PE_MAX):
    """The deskew step on a Slice (its codes in force are left at the result). trims: the 32
    samplers' trim codes (s = 2 bit + side). Returns dict(codes, cR, cL, out_of_range (bits),
    eye (Lc, Rc) before the step, eye_after)."""
    if len(trims) != 2 * slc.n_bits:
        raise DeskewError(f"need {2 * slc.n_bits} trims")
    slc.set_dskw_codes([DSKW_MID] * slc.n_bits)
    eye = common_eye(slc, trims, pe_max)
    if eye is None:
        raise DeskewError("no common eye with every code at 32")
    lc, rc = eye
    codes, cr, cl, bad = [], [], [], []
    for b in range(slc.n_bits):
        hi, hit_hi = edge_code(lambda c: _passes(slc, b, rc, c, trims, pe_max), DSKW_MID, +1)
        lo, hit_lo = edge_code(lambda c: _passes(slc, b, lc, c, trims, pe_max), DSKW_MID, -1)
        cr.append(hi)
        cl.append(lo)
        codes.append((hi + lo) // 2)
        if hit_hi or hit_lo:
            bad.append(b)
    slc.set_dskw_codes(codes)
    return {"codes": codes, "cR": cr, "cL": cl, "out_of_range": bad, "eye": eye,
            "eye_after": common_eye(slc, trims, pe_max)}


def residuals(slc, lane=0):
    """Each bit's residual at the codes in force: bit_instant_ps(k) - bit_instant_ps(lane).
    Returns dict(residual_ps, worst_ps (largest |residual|), worst_bit)."""
    try:
        off = np.array([slc.bit_instant_ps(b) for b in range(slc.n_bits)])
    except SliceError as e:
        raise DeskewError(str(e)) from e
    r = off - off[lane]
    k = int(np.argmax(np.abs(r)))
    return {"residual_ps": [float(x) for x in r], "worst_ps": float(abs(r[k])), "worst_bit": k}


def arrival_spread_ps(slc):
    """The sixteen bits' strobe arrival spread before the deskew: max - min of their arrivals
    (the fit's bit_arrival_ps; 0 without the fit's per-bit section)."""
    return float(np.ptp(np.asarray(slc.arrival_ps, float)))


def ref_trims(slc):
    """Each sampler's best trim (s = 2 bit + side): the code whose zero-input ones probability is
    nearest 0.5 (as the logic bench's reference, tests/cocotb/logic_env.py ref_trim)."""
    return [min(range(32), key=lambda k: abs(slc.sampler_p1(b, sd, k) - 0.5))
            for b in range(slc.n_bits) for sd in (0, 1)]


def worst_margin_ui(bathtub, residual_ps, ui_ps):
    """The worst bit's 1e-12 timing margin (UI): the lane's bit's 1e-12 opening less twice its
    placement error plus the bit's |residual| (model.ber.bathtub's margin with the bit's offset
    added to the placement)."""
    w = bathtub["opening_ps"][2]
    place = bathtub["placement_ps"] + abs(float(residual_ps))
    return max(0.0, w - 2 * place) / ui_ps


def _finite(x, what, n=None):
    try:
        a = np.asarray(x, float)
    except (TypeError, ValueError) as e:
        raise DeskewError(f"{what}: not numbers") from e
    if a.ndim != 1 or a.size < 2 or (n is not None and a.size != n) or not np.all(np.isfinite(a)):
        raise DeskewError(f"{what}: need {n or 'two or more'} finite numbers")
    return a


def clock_skew(arrival_ps, table_ps, codes, mid=DSKW_MID):
    """The bits' demux clock skew at their deskew codes (the module's docstring): dict(skew_ps
    (the worst pair: the latest clock less the earliest), late_bit, early_bit, clock_ps (each
    bit's)). arrival_ps: each bit's arrival at code 32 against the lane bit's; table_ps: the
    deskew's delay by code (DSKW_CODES); codes: each bit's code. DeskewError on a missing or
    garbled input."""
    arr = _finite(arrival_ps, "arrival_ps")
    tab = _finite(table_ps, "dskw table", DSKW_CODES)
    try:
        ok = len(codes) == arr.size and not any(
            isinstance(c, bool) or int(c) != c or not 0 <= c < DSKW_CODES for c in codes)
    except (TypeError, ValueError):
        ok = False
    if not ok:
        raise DeskewError(f"need {arr.size} deskew codes 0..{DSKW_CODES - 1}")
    clk = arr + tab[np.asarray(codes, int)] - tab[mid]
    late, early = int(np.argmax(clk)), int(np.argmin(clk))
    return {"skew_ps": float(clk[late] - clk[early]), "late_bit": late, "early_bit": early,
            "clock_ps": [float(x) for x in clk]}


def clock_skew_bound_ps(arrival_ps, table_ps):
    """The largest demux clock skew any deskew codes could give (the module's docstring): the
    arrival spread plus the deskew table's range, ps. DeskewError on a missing or garbled input."""
    arr = _finite(arrival_ps, "arrival_ps")
    tab = _finite(table_ps, "dskw table", DSKW_CODES)
    return float(np.ptp(arr) + np.ptp(tab))
