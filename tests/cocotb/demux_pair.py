"""A behavioural pair of rx_dmx4 with their divider reset (cells/rx_dmx4.sp, cells/rx_rstsync.sp), in
steps of half a DQS_I period, for the logic's framing bench (tb_framing.py).

Step k is a cki rising edge for even k (ckib falling) and a cki falling edge for odd k.
  Line: even bit E_j = b[2j] (sampled at cki rising j), odd bit O_j = b[2j + 1] (at cki falling j).
  Synchroniser: s1 and s2 take arst and s1 on ckib falling (even steps); rst = s2.
  Even demux (clk = cki): at each cki falling edge (odd step) it samples E_j (the even sampler's
    decision of cki rising j); its divide-by-2 toggles there, or loads 1 while rst is high (rst as
    it stood after the last even step: the synchroniser changes rst after the odd demux's edge and
    half a period before the even one's); its divide-by-4 toggles when the divide-by-2 falls, and is
    0 while rst is high (a level reset); when it rises (clkout rising) q0..q3 take the four samples
    before this edge's (q0 the oldest).
  Odd demux (clk = ckib): the same at each ckib falling edge (even step), sampling O_{j-1} at cki
    rising j, with rst as it stood before this step's synchroniser update.
A start state gives each demux's divide-by-2 and divide-by-4 state at step 0 (they run freely from
it until the reset). Nothing here reads the RTL.
"""


class DemuxPair:
    def __init__(self, bits, even_state=(0, 0), odd_state=(0, 0), sync_state=0):
        self.b = [int(x) for x in bits]
        self.q2 = {"e": int(even_state[0]), "o": int(odd_state[0])}
        self.q4 = {"e": int(even_state[1]), "o": int(odd_state[1])}
        self.samples = {"e": [], "o": []}
        self.word = {"e": [0, 0, 0, 0], "o": [0, 0, 0, 0]}
        self.s1 = self.s2 = int(sync_state)
        self.k = 0

    @property
    def rst(self):
        return self.s2

    def clkout(self, side):
        return self.q4[side]

    def _edge(self, side, sample, rst):
        """One divide-by-2 clock edge of a demux: sample, dividers, word on clkout rising."""
        prev = self.samples[side][-4:]
        self.samples[side].append(sample)
        q2_old = self.q2[side]
        self.q2[side] = 1 if rst else 1 - q2_old
        if rst:
            self.q4[side] = 0
        elif q2_old == 1 and self.q2[side] == 0:          # c3 falls: the divide-by-4 toggles
            self.q4[side] ^= 1
            if self.q4[side] == 1 and len(prev) == 4:       # clkout rises
                self.word[side] = list(prev)

    def step(self, arst):
        """Advance one half period with the asynchronous reset request arst as seen at this step."""
        k = self.k
        if k % 2 == 0:
            j = k // 2
            rst_old = self.s2
            self._edge("o", self.b[2 * (j - 1) + 1] if j >= 1 else 0, rst_old)
            self.s2, self.s1 = self.s1, int(arst)
        else:
            j = (k - 1) // 2
            self._edge("e", self.b[2 * j], self.s2)
            if self.s2:
                self.q4["e"] = 0
        if self.s2:                                        # the level reset of both divide-by-4
            self.q4["e"] = self.q4["o"] = 0
        self.k += 1
