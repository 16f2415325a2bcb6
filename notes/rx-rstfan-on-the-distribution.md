# rx_rstfan's request hold on the strobe's distribution

**Failure.** When the rstfan bench first drove the spine with the designed distribution
(cells/rx_dqs_spine.sp) in place of its stand-in, rx_rstfan still took dqs_i at the spine's root.
Its replica clock ckr then led every bit's ckib by the distribution's own delay (about 31 ps at
tt: root inverter, trunk, branch and driver), and the request's hold at the sixteen rx_rstsync fell
from 36.79 to 7.33 ps at tt (`python3 -m catrak.rstfan --corner tt`).

**Cause.** rx_rstfan's timing (its header) assumes its clock is a copy of a near bit's ckib; on a
root-driven spine the root and the near taps were nearly one node, on the distribution they are
a driver stage apart.

**Fix.** rx_rstfan hangs on bit 7's tap (5 um from the root, after the distribution's drivers):
hold 42.86 / 61.41 / 32.46 ps at tt / ss / ff and 86.75 ps at ss with doubled wires, setup
112.40 / 89.00 / 126.69 / 47.79 ps, removal and recovery unchanged within 0.8 ps, rstfan_fail 0
(the rstfan bench by hand at each corner). Its small extra load on tap 7 (ckib skew 0.55 -> 0.71
ps at tt in the rstfan bench) is not in the lane's deck, whose bit is on tap 3.
