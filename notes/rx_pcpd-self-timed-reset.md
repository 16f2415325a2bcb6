# rx_pcpd: a self-timed capacitor reset and sampler reset (attempt 2 on the ss lock point)

**What was wrong.** In the transistor lane at ss the detector's lock point after calibration lay
7.76 ps from the eye centre (limit 7 ps; notes/rx_pcpd-lock-error-ss.md). Two parts of it were
the detector's own: its reset hung on the dqs_q tap, and its null at ss sat 3.4 ps from the data
samplers' instant with uneven cal steps.

**Cause.** The capacitor reset was rst = NOR(ib2, qb2), "dqs_i and dqs_q both low". dqs_q comes
from a fixed tap of rx_dline, 56.9 ps after dqs_i at ss (notes/rx_dline-dqs_q-tap.md), so in the
lane the ss reset was a runt. The characterisation drives dqs_q at exactly 0.5 UI and did not show
it. On the g1 deck at ss with dqs_q moved to 56.9 ps, the old cell's null moved by 3.0 ps (19.01
against 15.98 ps) and its reset shrank from 41 to 22 ps, peaking at 0.50 V. Second, the sampler's
reset (cks rising two stages after the window opened) kicked the floating capacitors in the
window. Its tail node s, left floating, kept falling through the input pair into the window and
took Cm and Cp below VSS.

**Fix (cells/rx_pcpd.sp).**
- A "decided" latch, dec = NAND3(oab, obb, decb) and decb = NAND(wb, dec). It is set when either
  skewed inverter of the StrongARM has switched and cleared while the window is open.
- rst = not (ib2 or (oab and obb and decb)). The reset runs from one gate after the decision to
  two stages before the next window, so its length no longer depends on dqs_q.
- cks = NAND(wb, decb). The sampler is reset 9 to 14 ps after the capacitor reset starts, and its
  kick lands while the capacitors are held.
- NAr5 holds s at VSS during the sampler's reset, so no node of the sampler moves in the window.
- The DAC plates are driven from a copy of dec (kkb). They fall one stage into the reset, so the
  reset takes their step, and rise four stages into the window.
- dqs_q keeps only its input inverter and a dummy, as a matched load. The dqs_q chain is gone. The
  output flip-flop is clocked by wb and wbc = not wb.
- catrak/pcpd.py: the sampler copy now accepts nodes that the rest of the cell reads only at a gate
  (oab and obb feed the new gates).

**Before / after** (`python3 -m catrak.pcpd --corner X --jobs 2`, the same front-end cells; cal 8):

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| gain rise / fall (mV/ps) | 8.17/8.24 → 8.68/8.73 | 4.83/4.72 → 5.27/4.95 | 14.21/14.37 → 14.64/14.45 |
| null rise / fall (ps) | 14.02/11.63 → 12.19/9.15 | 21.38/16.57 → 18.19/12.27 | 11.03/9.93 → 9.12/7.55 |
| null − samplers' instant (ps) | +0.24 → −1.91 | +3.39 → −0.35 | +0.36 → −1.79 |
| cal step min / max (ps a code) | 1.13/3.31 → 0.65/3.85 | −1.70/6.60 → −0.98/7.06 | 0.14/2.06 → 0.16/2.56 |
| reversals | 0 → 0 | 1 → 1 (code 7 to 8) | 0 → 0 |
| null offset sigma (ps) | 2.89 → 2.37 | 5.43 → 3.95 | 1.89 → 1.50 |
| cal range / sigma (−, +) | 5.4/6.1 → 6.9/7.6 | 4.7/3.5 → 7.4/6.5 | 3.9/5.3 → 6.3/7.2 |
| reset length (ps) / peak (of vdd) | 43.6..44.3 / 0.98 → 41.3..48.5 / 1.04 | 40.9..41.9 / 0.92 → 20.0..36.6 / 0.84 | 44.9..45.6 / 1.00 → 38.8..54.1 / 1.04 |
| decision to reset start (ps) | 11.0..15.4 → 11.2..14.0 | 0.0..7.9 → 15.2..18.3 | 12.5..19.2 → 9.6..14.0 |
| capture (ps) | −28.6..53.8 → −28.6..53.9 | −25.9..56.9 → −26.0..56.9 | −31.1..51.5 → −31.2..51.6 |
| energy per dqs cycle (fJ) | 17.5 → 20.6 | 15.5 → 18.0 | 21.6 → 25.5 |
| devices | 185 → 190 | | |

dqs_q tap check on the g1 deck at ss (56.9 ps against 41.67 ps): the null moves by 0.000 ps
(15.124 ps in both runs), and the reset is 26.2..36.8 ps in both.

**The cal steps (found after the change).** The uneven steps, with one pattern at every corner in
the old cell and the new one, were the characterisation's own: its cal groups changed the code pins
at a cycle's start and read that same cycle, so a bit turned off pulled its plate down inside the
window, and one turned on lifted it while the capacitors could still be held. catrak/pcpd.py now
leaves the first cycle at each new code out (a warm-up; a test checks the plan). Then the steps at
tt were 2.12 to 2.39 ps a code, and at ss only the code 7 to 8 step stayed reversed (+1.3 ps): the
MSB's plates (0.566 fF) take their charge through the bit's level buffers cb3 and calb3, 1-fin rvt
inverters, which had not recovered by the decision. Those buffers are now sized with the bit's
weight (1, 1, 2, 4 fins for bits 0..3). With both (one run a corner, `python3 -m catrak.pcpd
--corner X --jobs 2`): steps 2.13..2.39 / 2.27..4.91 / 1.31..1.39 ps a code at tt / ss / ff, no
reversal; offset sigma 2.35 / 4.35 / 1.51 ps; cal range 6.3 sigma or more on both sides.

**In the lane at ss.** With this cell and the codes the logic found on the model, the lane put the
lock point 8.38 ps from the eye centre (attempt 2), then 5.90 ps once the model placed the
detector's edges and window as the lane has them (attempt 3; notes/rx_pcpd-lock-error-ss.md,
notes/model-detector-edges.md).

**Not met.**
- The ss reset after the slowest decisions is 21 ps long, against about 30 ps.
- The null sits -2.2 / -1.9 / -1.7 ps from the samplers' instant at tt / ss / ff. The 2-fin ib2
  driver and the reset gate moved the window earlier; the cal code takes it.
- The reset starts before the output latch (upi, qb) has settled when its state changes, by up to
  about 7 ps at ss. It starts only after the StrongARM has resolved.
