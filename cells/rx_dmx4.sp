* rx_dmx4 -- 1:4 demux of one data sampler's output (the transistor part of the 1:8 demux; the last
* 2:1 at 1.5 GHz is RTL).  Two instances in a lane: the even sampler's (clk = cki) and the odd one's
* (clk = ckib, the inverse).
* Ports: d clk q0 q1 q2 q3 clkout VDD VSS.  d is sampled once per clk period, on both edges of the
* 3 GHz c3, i.e. just after each clk falling edge (half a period after the sampler fires); every four
* periods q0..q3 show the last four bits (q0 the oldest, q3 the newest) with clkout = clk / 4 (1.5 GHz).
*
* Topology
*   clock: ckn = not clk (one 1-fin inverter: the only load on the 6 GHz clock).
*     div2: lc_dff toggling on ckn rising (= clk falling): c3 = not div2_qb (3 GHz), c3b = not c3.
*     div4: lc_dff toggling on c3b rising (= c3 falling): c1n = not div4_q; c1 = not c1n, clkout =
*       not c1n (siblings, so q0..q3 and clkout move together); c1b = not c1.  No reset: .ic (below).
*   stage A (6 Gb/s -> two 3 Gb/s streams):
*     xa = lc_dff(d) on c3 rising; ya = d at c3 falling (latch yam open while c3 high, then latch ya
*     open while c3b high); yb = lc_dff(ya) on c3 rising.  xa and yb both change just after c3 rising
*     and hold 333 ps.
*   stage B (two 3 Gb/s -> four 1.5 Gb/s, all four outputs re-timed to c1 rising):
*     q3 = lc_dff(xa) on c1 rising, q2 = lc_dff(yb) on c1 rising;
*     xo = lc_dff(xa) on c1b rising (c1 falling), yo = lc_dff(yb) likewise;
*     q1 = lc_dff(xo) on c1 rising, q0 = lc_dff(yo) on c1 rising.
*   Bit order: c1 rises just after a c3 falling edge F; then q3 = d sampled at F - 1 clk period (xa),
*     q2 = at F - 2 (yb), q1 = at F - 3 (xo), q0 = at F - 4 (yo): q0 oldest.  The sample taken at F goes
*     into the next word.
*
* Interface as designed and simulated (bench/tb_rx_dmx4.sp)
*   clk: full-swing 6 GHz; input 0.12 fF at tt (0.11 ss, 0.14 ff; charge of one edge / vdd).
*   d: full swing; input 0.23 fF at tt (0.21 ss, 0.28 ff).  Sampled at the c3 edges, which come
*     33.7-36.7 ps (tt), 48.5-52.4 (ss), 25.4-27.7 (ff) after clk falling.  With d changing 21-23 ps
*     after clk rising (at the pins) and holding one period, d settled 96-99 ps before the capturing
*     edge and changed again 68-70 ps after it at tt (113-117 / 49-53 ss, 86-88 / 78-80 ff).  At ff
*     with d changing 81 ps after clk rising: 0 errors, d settled 28-30 ps before the capture.
*     So d may switch from about 20 ps before to about 100 ps after clk rising, less the latches' own
*     setup/hold (not characterised); the sampler's "within about 40 ps" fits.
*   q0..q3: 1-fin outputs of lc_dff, for 0.6 fF (an RTL flip-flop pin) + wire.  They change 18.6-23.4 ps
*     (tt), 26.1-33.8 (ss), 14.1-17.4 (ff) after clkout rising and hold until after the next one: stable
*     from clkout rising + 34 ps to the next clkout rising + 14 ps (worst over the corners), so the
*     lane's read at clkout rising + 333 ps has at least 299 ps before it and 348 ps after it.
*   latency: the bit on q3 was launched by the clk rising edge 343 ps (tt), 389 (ss), 318 (ff) before
*     the clkout rising edge that presents it; q0's bit three clk periods (500 ps) earlier.
*   clkout: 4 fF + wire; 20-80 % rise/fall 17.2/14.2 ps tt, 30.0/22.9 ss, 10.3/9.0 ff.
*   Start state (no reset): .ic v(X.div2_q)=0 v(X.xdiv2.mq)=0 v(X.div4_q)=0 v(X.xdiv4.mq)=0 for an
*     instance X (in the lane: xdmxe and xdmxo).  Each divider's q and master node equal: consistent
*     whether clk is low or high at t = 0 (cki and ckib start at opposite levels).  Simulated: clk low at
*     t = 0 (first source rising edge at 100 ps) at tt/ss/ff, first clkout rising edge 456 ps tt,
*     504 ps ss, 429 ps ff; clk high at t = 0 (first falling edge at 17 ps at the source) at ff, first
*     clkout rising edge 262 ps, 0 errors.  Which four bits a word holds depends on the start; the lane's
*     word alignment covers it.
*   Energy: 4.67 fJ per demuxed bit at tt (28.0 uW at 6 Gb/s), 4.45 ss, 5.08 ff; both instances
*     together 4.67 fJ per 12 Gb/s lane bit at tt; target <= 30 fJ/bit.
*
* Sizes (target -> equation -> choice).  Fan-out FO = fins of gate driven (a 0.15 fF wire counted as
* 2.7 fins) / the driver's own fins of gate (p + n).  lvt throughout, as in tx_ser8 (its div2 toggles
* at 6 GHz at ss).
*   ckn 1 fin: clk load 0.12 fF (the interface asks for one 1-fin inverter); drives the div2 clock 6 fins: FO 4.4.
*   c3 3 fins: clocks of xa 6, yam 4, yb 6, c3b 4 = 20 fins + wire: FO 3.8.
*   c3b 2 fins: div4 clock 6 + ya 4 = 10 fins + wire: FO 3.2.
*   c1n 2 fins: c1 8 + clkout 8 fins + wire: FO 4.7.
*   c1 4 fins: four flop clocks 24 + c1b 4 = 28 fins + wire: FO 3.8.
*   c1b 2 fins: two flop clocks 12 fins + wire: FO 3.7.
*   clkout 4 fins: 4 fF + 0.15 fF wire: FO 9.4 (rise 17.2 ps at tt).
*   leaf cells: 1-fin devices (cells/lc_dff.sp, lc_latch.sp).
*   Changes from the first draft: yb and the q0/q1 output stages were latches whose data changed 16 ps
*     (yb) and 21 ps (q0, q1) after they closed at ff; as flops they have 130 ps or more on both sides.
*     clkout moved from div4_qb (the divider's own loaded node) to c1n, beside c1.  rvt -> lvt.
*   Wire loads: 0.15 fF x cscale x wirescale on every local net and on the outputs (below).
*
* Simulated (bench/tb_rx_dmx4.sp; pre-layout, schematic; tt = TT 0.70 V 25 C, ss = SS 0.665 V 100 C,
* ff = FF 0.735 V 0 C, rscale = cscale 1.0/1.2/0.8): 10 words (40 bits of a seeded pattern) read at
*   clkout rising + 333 ps, 0 errors at tt, ss and ff; the ff variant above (late d, clk high at t = 0)
*   9 words, 0 errors.  Internal capture margins (settled before / next change after the capturing
*   edge): ya at c3 rising >= 135 / >= 181 ps; xa, yb at c1 or c1b rising >= 182 / >= 130 ps;
*   xo, yo at c1 rising >= 290 / >= 352 ps (all corners).
* Lane: one run of catrak/lane.py at tt, 12 words, with tx_ser8 and rx_dmx4 at transistor level and
*   every other block (rx_sa, dqs_dist included) and the channel behavioural: 0 errors in 96 bits;
*   q0..q3 of both instances crossed 18.5-23.7 ps after their clkout rising; 2.5 fJ per lane bit each
*   on PRBS7.
* Not done: no mismatch or supply-noise run; d not yet driven by the transistor rx_sa; no lane run at
*   ss/ff; layout wires are the flat 0.15 fF estimate.

.subckt rx_dmx4 d clk q0 q1 q2 q3 clkout VDD VSS
* ---- clock input: one 1-fin inverter (the only load on the 6 GHz clock)
Nci_p ckn clk VDD VDD pmos_lvt nfin=1 l=21n
Nci_n ckn clk VSS VSS nmos_lvt nfin=1 l=21n
* ---- divide by 2 on clk falling edges (3 GHz: c3, c3b), no reset; .ic on div2_q and xdiv2.mq
Xdiv2 div2_qb ckn div2_q div2_qb VDD VSS lc_dff
Ncd_p c3 div2_qb VDD VDD pmos_lvt nfin=3 l=21n
Ncd_n c3 div2_qb VSS VSS nmos_lvt nfin=3 l=21n
Nce_p c3b c3 VDD VDD pmos_lvt nfin=2 l=21n
Nce_n c3b c3 VSS VSS nmos_lvt nfin=2 l=21n
* ---- divide by 4 on c3 falling edges (1.5 GHz: c1, c1b, clkout), no reset; .ic on div4_q and xdiv4.mq
Xdiv4 div4_qb c3b div4_q div4_qb VDD VSS lc_dff
Ncf_p c1n div4_q VDD VDD pmos_lvt nfin=2 l=21n
Ncf_n c1n div4_q VSS VSS nmos_lvt nfin=2 l=21n
Ncg_p c1 c1n VDD VDD pmos_lvt nfin=4 l=21n
Ncg_n c1 c1n VSS VSS nmos_lvt nfin=4 l=21n
Nch_p c1b c1 VDD VDD pmos_lvt nfin=2 l=21n
Nch_n c1b c1 VSS VSS nmos_lvt nfin=2 l=21n
Nco_p clkout c1n VDD VDD pmos_lvt nfin=4 l=21n
Nco_n clkout c1n VSS VSS nmos_lvt nfin=4 l=21n
* ---- stage A (6 -> 2 x 3 Gb/s): d sampled on c3 rising (xa) and on c3 falling (ya, master-slave of two
*      latches); yb re-times ya to c3 rising (flop)
Xsax d c3 xa xab VDD VSS lc_dff
Xsaym d c3 yam VDD VSS lc_latch
Xsays yam c3b ya VDD VSS lc_latch
Xsayb ya c3 yb ybb VDD VSS lc_dff
* ---- stage B (2 x 3 -> 4 x 1.5 Gb/s): each stream taken on c1 rising (newer: q3, q2) and on c1 falling,
*      then re-timed to c1 rising by a flop (older: q1, q0)
Xsbxn xa c1 q3 xnb VDD VSS lc_dff
Xsbxf xa c1b xo xob VDD VSS lc_dff
Xsbxo xo c1 q1 q1b VDD VSS lc_dff
Xsbyn yb c1 q2 ynb VDD VSS lc_dff
Xsbyf yb c1b yo yob VDD VSS lc_dff
Xsbyo yo c1 q0 q0b VDD VSS lc_dff
* ---- wire loads
Cw_ckn ckn VSS {0.15f*cscale*wirescale}
Cw_div2_q div2_q VSS {0.15f*cscale*wirescale}
Cw_div2_qb div2_qb VSS {0.15f*cscale*wirescale}
Cw_c3 c3 VSS {0.15f*cscale*wirescale}
Cw_c3b c3b VSS {0.15f*cscale*wirescale}
Cw_div4_q div4_q VSS {0.15f*cscale*wirescale}
Cw_div4_qb div4_qb VSS {0.15f*cscale*wirescale}
Cw_c1n c1n VSS {0.15f*cscale*wirescale}
Cw_c1 c1 VSS {0.15f*cscale*wirescale}
Cw_c1b c1b VSS {0.15f*cscale*wirescale}
Cw_clkout clkout VSS {0.15f*cscale*wirescale}
Cw_xa xa VSS {0.15f*cscale*wirescale}
Cw_xab xab VSS {0.15f*cscale*wirescale}
Cw_yam yam VSS {0.15f*cscale*wirescale}
Cw_ya ya VSS {0.15f*cscale*wirescale}
Cw_yb yb VSS {0.15f*cscale*wirescale}
Cw_ybb ybb VSS {0.15f*cscale*wirescale}
Cw_q0b q0b VSS {0.15f*cscale*wirescale}
Cw_q1b q1b VSS {0.15f*cscale*wirescale}
Cw_xnb xnb VSS {0.15f*cscale*wirescale}
Cw_xo xo VSS {0.15f*cscale*wirescale}
Cw_xob xob VSS {0.15f*cscale*wirescale}
Cw_ynb ynb VSS {0.15f*cscale*wirescale}
Cw_yo yo VSS {0.15f*cscale*wirescale}
Cw_yob yob VSS {0.15f*cscale*wirescale}
Cw_q0 q0 VSS {0.15f*cscale*wirescale}
Cw_q1 q1 VSS {0.15f*cscale*wirescale}
Cw_q2 q2 VSS {0.15f*cscale*wirescale}
Cw_q3 q3 VSS {0.15f*cscale*wirescale}
.ends rx_dmx4
