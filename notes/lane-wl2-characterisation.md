# Lane: the doubled-wire run at ss stopped in its characterisation (twice)

**First stop.** In `.ci/run` on commit 399dae7 the lane at ss with every wire load doubled
(wirescale = 2, the stretch rows wl2_*) stopped in catrak.characterise: "tx: serialiser output 1010
not found after its clock edges (0 rising, 0 falling)", in the TX deck at vdd - 35 mV (0.63 V, the
point of the supply sensitivity), although dout toggled rail to rail.

*Cause.* The TX analysis paired each dout edge with the latest clk6g edge of its sense within one
UI before it. There clk6g to dout is 86 ps (57 ps at wirescale 1 and the corner's vdd): past one
UI, so no edge was paired. *Fix.* The pairing window is one clock period (the edge still comes
from the latest clock edge of its sense); a test has a delay of 88 ps.

**Second stop.** With that mended, catrak.pcpd's gain fit found "0 points within 14 ps of the null".

*Cause.* With doubled wires at ss the detector's null sits about 14 ps later (rising edges 29.6 ps
after dqs_q, falling 23.2 ps, against 16.4 and 10.3 at wirescale 1), near the late end of the g1
sweep, and the fit started its search at 0 ps. Besides, up changed up to 2.73 UI after its
window's dqs_i edge, after the analysis read it (2.6 UI), and a decision near the null took up to
35 ps, so some capacitor resets never reached vdd/2 before the next window (runts).

*Fix (the measurement; the design's margin is below).* The fit starts at the sweep's own zero
crossing; where it still finds too few points the main deck runs once more with the sweeps moved
towards that null by at most 4 ps; a runt reset is counted (reset_runts) instead of stopping the
analysis; up is read at 3.1 UI, inside the time it holds at every corner and wire scale (it changes
1.65 to 2.73 UI after its window and holds until the next decision, 2 UI later). At wirescale 1
the first pass finds the null as before. By hand at ss with wirescale = 2 the characterisation
then gave gain 5.85 / 5.06 mV/ps (rising / falling), null 29.6 / 23.2 ps, offset sigma 3.3 ps.

**Margin lost.** rx_pcpd is the block that loses margin first when the wires double at ss: its
decision, its up output and its reset must fit in the half period while dqs_i is low, and with
doubled wires a decision near the null (tens of mV of input) can take the whole of it. A reset
driver with a stronger hold (NRp4 2 to 6 fins) was tried at ss, wirescale = 2: the reset peaked at
0.41 to 0.88 of vdd, against 0.45 to 0.90, so it was taken out again. `make wireload` has the
figures at both wire scales.

**With the d0 latch** (notes/rx_pcpd-d0-previous-edge.md; the lane bench with every wire load
doubled in the whole run of 05aef7a, ss): the training chose delay code 19 and cal 9, the lane
kept 0 errors in 256 bits, 204.25 mV and 0.750 UI, and its votes balance 1.41 ps from the eye
centre (2.03 ps from the capacitor differences), every vote on the side of its difference. The
figures above are of the cell with the d0 flip-flop and its capacitor-difference reading.

**The cal table at wirescale 2.** In the whole .ci/run of 98d6a54 this corner's fit read cal
codes 11..15 as -44 to -62 ps: their early cal points fell in the d0 band, which is wider with
doubled wires. The calibration by search then failed (notes/lane-wl2-cal-table.md).
