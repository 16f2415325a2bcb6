# Characterisation: the strobe deck's window held two edges of ckib

**What.** In the whole `.ci/run` of e084b23 the doubled-wire lane at ss stopped in its
characterisation: `CharError: strobe: ckib has 2 rising edges after 1300.0 ps` (the low-supply
strobe deck, strobe_v1). Its wirescale-2 rows, met before, printed nothing.

**Cause.** The strobe deck ran to 1800 ps and its edges were read after 1300 ps: a window of
500 ps, exactly three periods of the 6 GHz strobe. In that run ckib's rising edge fell at 1299.7 ps,
just before the window, so the next three were at 1466, 1633 and about 1800 ps, and the last one
came with the deck's final sample and was not found. The window held three edges or two by the
nodes' phase alone: the strobe's delay had moved with rx_rstsync's load on ckib and the kit's .sp
clock buffer in the same deck.

**Fix.** The deck runs to 1900 ps (S_STOP), so the window after 1300 ps holds 3.5 periods and so at
least three rising edges of every node at any phase; the edges already read are the same, so the
figures change only where a fourth edge now enters their circular means. A test walks the
nodes' phase over a whole period and checks that a three-period window ending before the fourth
edge fails.
