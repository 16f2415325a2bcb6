# rx_dmx4: 238 -> 144 devices

**Why.** The whole transistor lane costs about 8 CPU s a simulated bit, 90 % of it in device
evaluation, and the two rx_dmx4 instances were 476 of its about 2400 BSIM-CMG devices: ten lc_dff
(20 devices each) and two lc_latch (12) an instance. Each lc_dff carried its own clock inverter,
its own input inverter and a clocked keeper in the master, although the block already buffers both
phases of both its clocks (c3/c3b, c1/c1b) for its own use.

**What changed.** Same ports, function, flip-flop structure and start-state nodes (Xdiv2, Xdiv4
stay lc_dff, so the lane's `.ic` on div2_q, xdiv2.mq, div4_q, xdiv4.mq is unchanged). The data
path is now built in the cell from latches that take both clock phases from the shared buffers:
fourteen dynamic latches (TG + inverter, 4 devices) and four static output latches for q0..q3
(TG, two inverters, feedback TG: 8 devices, the slave of lc_dff without its clock inverter); one
input inverter serves both sampling latches. The old yb master was in series with ya on the same
phase and is gone as a separate stage (yr takes its place at the same capture edge). The output
latches' inverters are rvt and c1 is 3 fins so that q0..q3 change after clkout rising within 0.4 ps
of the earlier cell (with lvt they came 3.5-9.2 ps earlier). No new leaf file: the new latches are
devices in rx_dmx4.sp, so the sign-off cell lists need no new entry. lc_dff, lc_latch and lc_mux2
are unchanged.

**Figures** (bench/tb_rx_dmx4.sp, old cell = the committed one on the same bench; ffv = a copy of
the deck at ff with d 80 ps after clk rising, clk high at t = 0, 8.0 ns):

| | tt old | tt new | ss old | ss new | ff old | ff new | ffv old | ffv new |
|---|---|---|---|---|---|---|---|---|
| bit errors (words) | 0 (10) | 0 (10) | 0 (10) | 0 (10) | 0 (10) | 0 (10) | 0 (10) | 0 (10) |
| d settled / next change at the c3 edge, ps | 96.0 / 67.5 | 94.5 / 69.1 | 113.1 / 49.2 | 111.4 / 51.2 | 86.4 / 77.8 | 85.0 / 79.3 | 28.3 / 136.0 | 27.0 / 137.3 |
| ya at c3 rising, ps | 145.0 / 185.9 | 152.9 / 178.9 | 134.6 / 194.8 | 146.3 / 185.2 | 150.7 / 180.9 | 156.7 / 175.5 | 150.7 / 180.7 | 156.7 / 175.5 |
| xa, yb at c1 edges, ps | 182.5 / 143.1 | 192.8 / 135.2 | 187.9 / 134.1 | 204.2 / 121.6 | 179.7 / 148.0 | 186.5 / 142.8 | 179.7 / 147.6 | 186.6 / 143.0 |
| xo, yo at c1 rising, ps | 303.6 / 358.6 | 320.5 / 344.6 | 289.5 / 370.8 | 315.1 / 350.0 | 311.8 / 351.6 | 323.8 / 341.6 | 312.2 / 351.5 | 323.8 / 341.4 |
| q0..q3 change after clkout rising, ps | 18.6-23.4 | 18.4-23.0 | 26.1-33.8 | 25.8-33.5 | 14.1-17.4 | 13.9-17.0 | 14.1-17.6 | 13.9-17.1 |
| clkout rise / fall 20-80 %, ps | 17.2 / 14.2 | 17.0 / 14.0 | 30.0 / 22.9 | 29.8 / 22.6 | 10.3 / 9.0 | 10.2 / 8.8 | 10.3 / 9.0 | 10.2 / 8.8 |
| latency clk rising -> clkout (q3), ps | 343.0 | 340.1 | 388.4 | 384.8 | 317.4 | 314.7 | 317.4 | 314.7 |
| first clkout rising, ps | 456.1 | 453.0 | 503.8 | 500.1 | 428.8 | 426.0 | 262.4 | 259.5 |
| c3 edges after clk falling, ps | 33.7-36.8 | 31.2-34.6 | 48.5-52.5 | 45.5-49.9 | 25.4-27.9 | 23.2-25.8 | 25.4-27.9 | 23.2-25.8 |
| input clk / d, fF | 0.124 / 0.235 | 0.123 / 0.117 | 0.105 / 0.209 | 0.105 / 0.104 | 0.144 / 0.278 | 0.144 / 0.142 | | |
| energy, fJ per demuxed bit | 4.67 | 3.34 | 4.45 | 3.19 | 5.08 | 3.60 | 5.19 | 3.65 |
| CPU s of the bench run | 16.6 | 10.4 | 16.7 | 10.5 | 16.8 | 11.2 | 17.0 | 11.3 |

Margins are "settled before / next change after" the capturing edge, minimum over the edges.
The sampling c3 edges come 2.2-3.0 ps earlier (c3 has lighter load), so at the ffv stress d has
1.3 ps less before the edge; moving d_lag on copies of the deck shows the window itself is no
narrower: at ff both cells pass with d 97 ps after clk rising, at 102 ps the new cell drops 5 of 40
bits and the old one 15; at ss both pass with d 34 ps before clk rising and both fail at 49 ps.

**Dynamic nodes.** In the bench at ss and ff every storage node stays within 49 mV of its rail
through every hold (longest 339 ps, half a c1 period). One latch alone with its clock stopped and
its input at the opposite level, at ss 100 C: a stored 1 is 0.677 V after 340 ps, 0.630 V after
5 ns (vdd 0.665 V); a stored 0 is 0.045 V after 5 ns. At ff 0 C both move less than 14 mV in 20 ns.

**Not done.** No lane run with the new cell; no mismatch or supply-noise run; no run with a
stopped clk (the dynamic nodes then drift after tens of ns at ss).
