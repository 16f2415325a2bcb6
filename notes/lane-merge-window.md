# The lane's interleave diagnostic: the window's start cut the two demuxes a word apart

**Seen.** In the whole .ci/run of fcb6526 every lane at tt, ss and ff printed merge_errors = 55,
56 and 55 of 250 bits (26 to 29 a run), while its compared bits (the RTL last 2:1's words, the
rows' figure) had 0 errors in 256 and the doubled-wire lane had 0 merge errors. The ss lane of
ae1549f's run, with static codes, had printed 56 already (notes/lane-dither.md, merge_errors). merge_errors is a
diagnostic of the samplers and demuxes apart from the RTL: the even and the odd demux's bits,
interleaved by the analysis with a search over which stream leads and a shift of up to three
bits. About a quarter of the bits wrong is one stream a whole word off the other.

**Cause.** demux_stream reads each demux's words from the first clkout edge whose read time (half
a word period after the edge) falls inside the compared window. In those runs the odd demux's
first read came 21 ps after the window's start (2,500 ps) and the even demux's first 585 ps later:
its previous word's read, at about 2,440 ps, fell just before the start. So the odd stream began
one word (four bits) ahead, which the shift search (up to three bits) does not reach. Where the
window's start falls against the two demuxes' clocks follows the strobe's delay at the trained
codes; with the doubled wires the two first reads came 76 ps apart and nothing was cut.

**Fix** (catrak/lane.py, pair_streams): the two streams start from their first words read within
half a word period of each other; the leading words of the earlier stream are dropped. Tests:
tests/test_lane_measure.py (the odd or the even stream a word ahead, both give 0 errors after the
pairing and over 20 before it; half a word less and more than a ps; garbled, empty and disjoint
streams fail). The same run's waveforms analysed again with it (`python3 -m catrak.lane --reanalyse`
on copies of the run folders): merge_errors 0 in 256 bits at tt, ss and ff, 0 in 136 with doubled
wires, and every other figure the same as printed in that run.
