# tx_ser8: the first clk1g5 edge moved too far over the corners for one launch reference

What: the first draft of tx_ser8 (all rvt; clk1g5 = c1 -> c1b -> a 4-fin inverter, div4 clocked by
the loaded c3) passed its bench with 0 bit errors at tt, ss and ff, but its first clk1g5 rising
edge (mid-swing, clock source first rising at 100 ps) came at 254 ps (tt), 325 ps (ss) and
213 ps (ff). The lane uses one launch reference t15_0 for every corner and stops unless each RTL
launch (t15_0 + (j-1)*666.7 ps + 100 ps) falls 40..200 ps after a simulated clk1g5 rising edge.
Taking t15_0 from tt (254 ps) puts the ss launch 29 ps after clk1g5 rising: the lane would stop.
Only t15_0 = 265..313 ps fits all three corners, 24 ps from each limit.

Cause: clk6g to clk1g5 was about 12 gate delays (kit BUFx4, c6n, c6, div2, c3, div4, c1, c1b,
clk1g5), 154 ps at tt; gate delay grows about 1.45 times at ss and shrinks to about 0.73 at ff,
so the edge spread over 112 ps. The c1 stage, which drives 28 fins, sat in the clk1g5 path.

Fix: lvt throughout (FO3 12.2 ps against 15.7 ps for rvt at ss), div4 clocked by div2_q (the
flop's own lightly loaded q) instead of c3, and clk1g5 taken from div4_q through two light
inverters (c15n 2 fins, clk1g5 4 fins) instead of through c1 and c1b. clk6g to clk1g5 is now
97 ps (tt), 144 ps (ss), 70.5 ps (ff); the first clk1g5 edge 210, 259, 182 ps. With t15_0 =
240 ps the launches fall 130 (tt), 80 (ss) and 158 (ff) ps after clk1g5 rising, at least 40 ps
inside the lane's window (bench/tb_tx_ser8.sp, 0 errors at all three corners; pre-layout).
