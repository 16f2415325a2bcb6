"""Python twins of two training steps on the plant's own noise, for the spread of their results:
how far from the model's exact best (logic_env.ref_eye, logic_env.ref_cal) a step that follows
the logic's rules lands when its counts are drawn as the plant draws them. The logic's result is
one such draw, so its distance from the exact best can be held to the twins' largest distance
over many seeds and no looser.

scan_centres(slc, trims, seeds, win, dskw)  the eye scan (rtl/eye_scan.sv, rtl/train_seq.sv): at each
    code 0..127 the sixteen bits' WIN checked words; a word fails its PRBS check when any of its
    16 bits or the 7 before it (the previous word's, at the same code after the settle) is wrong,
    each decision wrong with Slice.data_error_p as in the plant, so a code passes with
    prod over bits and sides (1 - pe)^n, n = 8 WIN + 3 (even) or + 4 (odd). Best run: a whole
    one (failing codes on both sides) before a cut one, then the longer, the first of equal
    ones; centre = start + (len - 1) // 2. Returns the centres (None for no eye), one a seed.
    dskw: the sixteen bits' read deskew codes (None: the Slice's codes in force, as after a
    training's deskew step: the scan the centre comes from is the one after it).
cal_codes(slc, code, seeds, nvotes, dskw)  the calibration by search (rtl/catrak_cal.sv's rules) of each
    bit at delay code `code`: trials 8, 4, 2, 1 kept iff the vote sum < 0, then A at c and B at
    n = c + 1 (14 at 15), n taken iff A points to it and |B| < |A|. A count takes whole cycles
    until NVOTES qualified decisions: a cycle's qualified pairs are the bit's PRBS7 stream's
    even/odd pairs that differ (at a random start, 16 bits a cycle, as the plant sends), each
    voting +1 with Slice.pd_p_plus. Returns an array [seed, bit] of codes.
"""
import numpy as np

from model.prbs import prbs7

NB = 16


def _dskw(dskw):
    if dskw is None:
        return [None] * NB
    if len(dskw) != NB or not all(0 <= int(v) <= 63 for v in dskw):
        raise ValueError(f"deskew codes {dskw}: 16 codes 0..63 needed")
    return [int(v) for v in dskw]


def scan_pass_p(slc, trims, win, dskw=None):
    """Probability that each code 0..127 passes the scan (no failed check in any bit)."""
    if len(trims) != 2 * NB or int(win) < 1:
        raise ValueError(f"{len(trims)} trims (32 needed), WIN {win}")
    dk = _dskw(dskw)
    out = np.empty(128)
    for c in range(128):
        logp = 0.0
        for b in range(NB):
            for side, extra in ((0, 3), (1, 4)):
                pe = slc.data_error_p(b, side, c, trims[2 * b + side], dskw=dk[b])
                logp += (8 * win + extra) * np.log1p(-min(pe, 1 - 1e-15))
        out[c] = np.exp(logp)
    return out


def best_run(ok):
    """(start, len, whole) of eye_scan's best run over 128 pass flags, or None."""
    best, key, run = None, None, None
    for c in range(129):
        if c < 128 and ok[c]:
            run = (c, c) if run is None else (run[0], c)
        elif run is not None:
            whole = run[0] > 0 and c < 128
            k = (whole, run[1] - run[0])
            if best is None or k > key:
                best, key = (run[0], run[1] - run[0] + 1, whole), k
            run = None
    return best


def scan_centres(slc, trims, seeds, win=16, dskw=None):
    p = scan_pass_p(slc, trims, win, dskw)
    out = []
    for s in seeds:
        rng = np.random.default_rng([int(s), 0x5CA])
        br = best_run(rng.random(128) < p)
        out.append(None if br is None else br[0] + (br[1] - 1) // 2)
    return out


def cal_codes(slc, code, seeds, nvotes=256, dskw=None):
    if not 0 <= int(code) <= 127:
        raise ValueError(f"delay code {code} outside 0..127")
    dk = _dskw(dskw)
    streams = [np.tile(prbs7(127, (37 * b + 11) % 127 + 1), 2) for b in range(NB)]
    pp = np.array([[slc.pd_p_plus(b, code, k, dskw=dk[b]) for k in range(16)] for b in range(NB)])
    res = np.empty((len(seeds), NB), int)
    for i, s in enumerate(seeds):
        rng = np.random.default_rng([int(s), 0xCA1])
        for b in range(NB):
            pos = int(rng.integers(0, 127))

            def count(k):
                nonlocal pos
                n = tot = 0
                while n < max(1, nvotes):
                    w = streams[b][pos:pos + 16]
                    pos = (pos + 16) % 127
                    q = int(np.count_nonzero(w[0::2] != w[1::2]))
                    plus = int(rng.binomial(q, pp[b, k]))
                    n += q
                    tot += 2 * plus - q
                return tot

            c = 0
            for ph in range(4):
                t = c | (8 >> ph)
                if count(t) < 0:
                    c = t
            a = count(c)
            nxt = 14 if c == 15 else c + 1
            bb = count(nxt)
            towards = a > 0 if c == 15 else a < 0
            res[i, b] = nxt if (towards and abs(bb) < abs(a)) else c
    return res
