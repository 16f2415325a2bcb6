"""The plant that the logic's benches close their loops around: model.slice.Slice probabilities
turned into words, detector decisions and votes with a fixed-seed numpy RNG.

Each 750 MHz cycle, for each of the sixteen DQ bits b, the plant gives the logic the 16-bit word
(word[2k] the even sampler's decision, word[2k+1] the odd one's, word[0] the oldest) and the
detector's eight `up` bits (up[k] on the edge between word[2k] and word[2k+1]), from the codes the
logic drove `latency` cycles before (the delay line, the demux and the word register; the codes
are the trims, the delay line's, the cals, zero_in and each bit's read deskew code dskw_code,
which moves that bit's samplers and detector alike through Slice.bit_offset_ps):
  zero_in high: each sampler decides 1 with Slice.sampler_p1(b, side, trim); up is a coin toss;
  zero_in low: the memory side sends PRBS7 (bit b from its own seed); each decision is wrong with
    Slice.data_error_p(b, side, code, trim, t, dskw); where the sent even and odd bits differ the
    detector votes +1 with Slice.pd_p_plus(b, code, cal, t, dskw) (up = o for +1, not o for -1, the
    project's vote convention, rtl/pd_vote8.sv); where they don't, up is a coin toss.
Each bit's words start at a random bit of its stream (fixed seed): its own word boundary.
Probabilities are cached by code, trim and deskew code (and by t in steps of 0.01 us when a supply ramp is in
force). Nothing here reads the logic's insides: only its code outputs.
"""
import numpy as np

from model.prbs import prbs7

CYCLE_US = 1.0 / 750.0
NB = 16
DSKW_MID = 32               # the read deskew's reset and start code (rtl/dskw_search.sv)


def stream_seed(b):
    """PRBS7 seed of DQ bit b (distinct, non-zero)."""
    return (37 * b + 11) % 127 + 1


class Plant:
    def __init__(self, slc, seed=1, latency=2):
        self.s = slc
        self.rng = np.random.default_rng(seed)
        self.latency = int(latency)
        self.per = [np.tile(prbs7(127, stream_seed(b)), 3) for b in range(NB)]
        # each bit's own framing: its words start at a random bit of its stream (the word boundary,
        # which the logic's self-synchronising PRBS checker finds by itself); a generator of its
        # own, so that the decisions' draws from self.rng stay as they were
        self.pos = np.random.default_rng([int(seed), 0xF2]).integers(0, 127, NB)
        self.hist = []            # codes driven, newest last
        self.ramp = False
        self._c = {}
        self.valid = True
        self.votes = 0            # vote sum of the last cycle's words (as pd_vote8 counts them)
        self.qualified = 0

    # cached model calls
    def _p1(self, b, side, trim):
        k = ("p1", b, side, trim)
        if k not in self._c:
            self._c[k] = self.s.sampler_p1(b, side, trim)
        return self._c[k]

    def _tq(self, t_us):
        return round(t_us / 0.01) if self.ramp else 0

    def _pe(self, b, side, code, trim, t_us, dk=DSKW_MID):
        tq = self._tq(t_us)
        k = ("pe", b, side, code, trim, tq, dk)
        if k not in self._c:
            self._c[k] = self.s.data_error_p(b, side, code, trim, tq * 0.01 if self.ramp else 0.0,
                                             dskw=dk)
        return self._c[k]

    def _pp(self, b, code, cal, t_us, dk=DSKW_MID):
        tq = self._tq(t_us)
        k = ("pp", b, code, cal, tq, dk)
        if k not in self._c:
            self._c[k] = self.s.pd_p_plus(b, code, cal, tq * 0.01 if self.ramp else 0.0, dskw=dk)
        return self._c[k]

    def step(self, trim, dline, cal, zero_in, t_us, dskw=None):
        """Take this cycle's code outputs (trim: 32 ints indexed 2 b + side; dline; cal: 16 ints;
        zero_in; dskw: 16 ints, None for every bit at 32) and return (word int of 256 bits, up int
        of 128 bits) for this cycle, made from the codes of `latency` cycles before."""
        dskw = (DSKW_MID,) * NB if dskw is None else tuple(int(v) for v in dskw)
        self.hist.append((tuple(trim), int(dline), tuple(cal), bool(zero_in), dskw))
        if len(self.hist) > self.latency + 1:
            self.hist.pop(0)
        trim, code, cal, zin, dsk = self.hist[0]
        rng = self.rng
        wbits = np.zeros((NB, 16), dtype=np.uint8)
        ubits = np.zeros((NB, 8), dtype=np.uint8)
        u = rng.random((NB, 4, 8))
        for b in range(NB):
            p = self.pos[b]
            sent = self.per[b][p:p + 16]
            self.pos[b] = (p + 16) % 127
            e, o = sent[0::2], sent[1::2]
            if zin:
                re = (u[b, 0] < self._p1(b, 0, trim[2 * b])).astype(np.uint8)
                ro = (u[b, 1] < self._p1(b, 1, trim[2 * b + 1])).astype(np.uint8)
                up = (u[b, 2] < 0.5).astype(np.uint8)
            else:
                re = e ^ (u[b, 0] < self._pe(b, 0, code, trim[2 * b], t_us, dsk[b])).astype(np.uint8)
                ro = o ^ (u[b, 1] < self._pe(b, 1, code, trim[2 * b + 1], t_us, dsk[b])).astype(np.uint8)
                plus = u[b, 2] < self._pp(b, code, cal[b], t_us, dsk[b])
                coin = (u[b, 3] < 0.5).astype(np.uint8)
                up = np.where(e != o, np.where(plus, o, 1 - o), coin).astype(np.uint8)
            wbits[b, 0::2] = re
            wbits[b, 1::2] = ro
            ubits[b] = up
        q = wbits[:, 0::2] != wbits[:, 1::2]
        v = np.where(ubits == wbits[:, 1::2], 1, -1)
        self.votes = int((v * q).sum())
        self.qualified = int(q.sum())
        word = int.from_bytes(np.packbits(wbits.ravel(), bitorder="little").tobytes(), "little")
        upi = int.from_bytes(np.packbits(ubits.ravel(), bitorder="little").tobytes(), "little")
        return word, upi


def unpack(value, width, n):
    """Split an int into n fields of `width` bits, field 0 the lowest."""
    m = (1 << width) - 1
    return [(value >> (width * i)) & m for i in range(n)]
