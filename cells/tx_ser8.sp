* tx_ser8 -- 8:1 serialiser of one Catrak lane: eight 1.5 Gb/s RTL streams d0..d7 to one 12 Gb/s NRZ
* stream dout (d0 first, d7 last, one bit per 83.33 ps UI), and the 6 GHz -> 1.5 GHz divider whose
* output clk1g5 launches the RTL streams.  The strobe uses the same cell fed 1010 (d0 = d2 = d4 = d6 = 1).
* Ports: d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 VDD VSS.
*
* Topology (three 2:1 stages in a tree, each re-timed so that a mux input changes only in the half
* period when it is not selected; dout's edges are then set by the 6 GHz clock's edges)
*   clocks: clk6g -> c6n (inv) -> c6 (inv) -> c6b (inv).
*     div2: lc_dff toggling on c6 rising (d = qb): div2_q at 3 GHz; c3 = not div2_qb, c3b = not c3.
*     div4: lc_dff toggling on div2_q rising (the flop's own lightly loaded q, not the loaded c3):
*       div4_q at 1.5 GHz; c1 = not div4_qb, c1b = not c1; clk1g5 = div4_q through c15n and a 4-fin
*       inverter (in phase with c1).  No reset: start state by .ic (below).
*   stage 1 (select c1, 1.5 GHz): the word is taken at c1 falling, d0..d3 through latches open while
*     c1 is high (a inputs, selected while c1 is low), d4..d7 through flops on c1b rising (b inputs,
*     selected while c1 is high): p0 = d0,d4; p2 = d2,d6; p1 = d1,d5; p3 = d3,d7.
*   stage 2 (select c3, 3 GHz): p0, p1 through latches open while c3 is low (selected while c3 is high),
*     p2, p3 through flops on c3 rising (selected while c3 is low): pe = d0 d2 d4 d6, po = d1 d3 d5 d7.
*   stage 3 (select c6, 6 GHz): pe through a latch open while c6 is low (s3b, selected while c6 is
*     high), po through a flop on c6 rising (two latches, s3a, selected while c6 is low) -> y3 -> two
*     inverters -> dout.
* Timing (R = a clk1g5 rising edge; figures at tt, simulated; the word W is launched at R + 40..200 ps)
*   R + 313 ps      c1 falls: the d0..d3 latches close on W; R + 326 ps c1b rises: the d4..d7 flops take W
*   stage 1 outputs p0..p3 carry the (d0..d3) then the (d4..d7) half of W, 333 ps each
*   stage 2 takes them at each c3 rising edge: pe, po carry d0|d1, d2|d3, d4|d5, d6|d7, 167 ps each
*   stage 3 takes pe, po at each c6 rising edge and sends pe in c6's high half, po in its low half:
*   dout = d0 d1 d2 d3 d4 d5 d6 d7, d0 leaving at R + 776 ps (= 5 clk6g periods + clk6g-to-dout 40 ps
*   - clk6g-to-clk1g5 97 ps), so 647 ps after a launch at R + 130 ps.
*
* Interface as designed and simulated
*   clk6g: full-swing 6 GHz from a kit BUFx4 (the lane: 50 ohm source, 15 ps edges, first source rising
*     edge at 100 ps); input 0.24 fF at tt (0.21 ss, 0.28 ff; charge of one edge / vdd).
*   d0..d7: from kit BUFx2 buffers; input 0.12 fF at tt (0.11 ss, 0.14 ff).  Sampled at c1 falling
*     (latches) and c1b rising (flops): R + 313/326 ps tt, R + 300/317 ps ss, R + 321/331 ps ff.  So d
*     must be stable at the pins from about R + 280 ps to about R + 350 ps (capture instants +- 20 ps
*     for the latch's own setup/hold, which is an estimate: not characterised); it may change anywhere
*     else in the word.  Launch lags simulated: 130 (tt), 80 (ss), 158 (ff) ps, and 240 ps at ss (d0
*     settled 48 ps before its latch closed, 0 errors); the lane's 40..200 ps lies inside.
*   clk1g5: to the RTL, 4 fF + wire; 20-80 % rise/fall 16.7/13.4 ps tt, 29.5/21.9 ss, 9.9/8.3 ff.
*     Each clk1g5 rising edge is 97.2 ps (tt), 143.9 (ss), 70.5 (ff) after a clk6g rising edge (mid-swing).
*   dout: to tx_drv's input (1.43 fF at tt); 20-80 % rise/fall 6.2/5.3 ps tt, 8.6/6.9 ss, 5.2/4.6 ff.
*     clk6g (pin) to dout: 40.0-41.2 ps tt, 57.0-58.8 ss, 30.0-31.2 ff.  Single-UI widths 81.3-85.5 ps
*     tt, 79.8-87.1 ss, 82.0-84.8 ff: the UIs alternate with clk6g's duty cycle from the kit BUFx4
*     (high/low 84.8/81.9 ps tt, 86.2/80.5 ss, 84.1/82.5 ff); 1010 pulses at dout are 83.1/83.5 ps at
*     tt, so the serialiser itself adds under 0.7 ps.
*   Start state (no reset): .ic v(X.div2_q)=0 v(X.xdiv2.mq)=0 v(X.div4_q)=0 v(X.xdiv4.mq)=0 for an
*     instance X (in the lane: xser and xsers).  With the lane's clock (low until its first rising edge
*     at 100 ps at the source) the first clk1g5 rising edge (mid-swing) is at 210.3 ps tt, 259.2 ps ss,
*     182.0 ps ff.  A launch reference t15_0 = 240 ps (word j at t15_0 + (j-1)*666.7 ps + 100 ps) puts
*     every launch 130 (tt), 80 (ss), 158 (ff) ps after the clk1g5 rising edge before it: inside the
*     lane's 40..200 ps with at least 40 ps to spare (simulated in bench/tb_tx_ser8.sp).
*   Energy: 4.14 fJ/bit at tt (49.6 uW at 12 Gb/s), 3.88 ss, 4.61 ff, over 64 bits of the bench's
*     pattern (it includes 0x55/0xAA words, the strobe's pattern); target <= 60 fJ/bit.
*
* Sizes (target -> equation -> choice).  Fan-out FO = fins of gate driven (a 0.15 fF wire counted as
* 2.7 fins, 0.055 fF a fin) / the driver's own fins of gate (p + n).
*   devices: lvt throughout (leaf cells too).  The first draft (all rvt) worked at tt/ss/ff but its
*     clk6g-to-clk1g5 delay (154 ps at tt) spread its first clk1g5 edge from 213 (ff) to 325 (ss) ps,
*     leaving only 48 ps for the lane's single launch reference; lvt (FO3 12.2 against 15.7 ps at ss)
*     plus the shorter clk1g5 path give 182-259 ps (83 ps of room), and more margin in the 6 GHz stage.
*   c6n 2 fins: clk6g load 0.24 fF; drives c6 (8 fins) + wire: FO 2.7.
*   c6 4 fins: div2 clock 6 + stage-3 latch clock 4 + mux select 2 + c6b 4 = 16 fins + wire: FO 2.3
*     (the 6 GHz capture and select clock: kept fast).
*   c6b 2 fins: two latch clocks, 8 fins + wire: FO 2.7 (the draft's 1 fin gave FO 5.4 on a capture clock).
*   c3 3 fins: two flop clocks 12 + two mux selects 4 + c3b 4 = 20 fins + wire: FO 3.8 (3 GHz).
*   c3b 2 fins: two latch clocks, 8 fins + wire: FO 2.7.
*   c1 3 fins: four latch clocks 16 + four mux selects 8 + c1b 4 = 28 fins + wire: FO 5.1 (1.5 GHz).
*   c1b 2 fins: four flop clocks, 24 fins + wire: FO 6.7 (1.5 GHz: its slower edges only move the d4..d7
*     capture, R + 317..331 ps over the corners).
*   c15n 2 fins (FO 2.7), clk1g5 4 fins: 4 fF + 0.15 fF wire, FO 9.4 -> rise 16.7 ps at tt; taken from
*     div4_q so the loaded c1 is not in the clk1g5 path.
*   y3b 2 fins (FO 2.7), dout 4 fins: 1.43 fF + 0.15 fF wire, FO 3.6 -> 6 ps 20-80 % at tt (target < 20 ps).
*   leaf cells: 1-fin devices (cells/lc_dff.sp, lc_latch.sp, lc_mux2.sp).
*   Wire loads: 0.15 fF x cscale x wirescale on every local net (below).
*
* Simulated (bench/tb_tx_ser8.sp; pre-layout, schematic; tt = TT 0.70 V 25 C, ss = SS 0.665 V 100 C,
* ff = FF 0.735 V 0 C, rscale = cscale 1.0/1.2/0.8): 64 bits of 8 words (01 80 FE 7F 55 AA 33 96) read
*   at mid-UI, 0 errors at tt, ss and ff; also ss with a 240 ps launch lag, 0 errors.  Internal capture
*   margins from the waveforms (data settled before / next change after the capturing edge):
*   stage 3 (pe, po at c6b falling) 119/43 ps tt, 97/63 ss, 132/31 ff; stage 2 (p0..p3 at c3b falling
*   or c3 rising) >= 245 ps before, >= 49 tt, 73 ss, 35 ff ps after.
* Lane: one run of catrak/lane.py at tt, 12 words, with tx_ser8 and rx_dmx4 at transistor level and
*   every other block and the channel behavioural (a scratch wrapper supplied the start state above
*   and t15_0 = 240 ps): first clk1g5 edge 210.9 ps, launches 129 ps after clk1g5 rising, 0 errors in
*   96 bits, tx_ser8 4.3 fJ per lane bit on PRBS7 (the strobe's instance 3.4 fJ before its 1/16).
* Not done: no mismatch or supply-noise run; no lane run with the other blocks at transistor level or
*   at ss/ff; layout wires are the flat 0.15 fF estimate; leaf setup/hold not characterised alone.
* In a sign-off run: clk6g to dout and clk6g's high time in the lane's characterisation (its TX
* deck), the lane's launch after clk1g5 and this block's energy, at each corner with the run that
* printed them: docs/datasheet.md (per-block characterisation, energy by block).

.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 VDD VSS
* ---- 6 GHz clock buffer: c6 (in phase with clk6g), c6b = not c6
Nca_p c6n clk6g VDD VDD pmos_lvt nfin=2 l=21n
Nca_n c6n clk6g VSS VSS nmos_lvt nfin=2 l=21n
Ncb_p c6 c6n VDD VDD pmos_lvt nfin=4 l=21n
Ncb_n c6 c6n VSS VSS nmos_lvt nfin=4 l=21n
Ncc_p c6b c6 VDD VDD pmos_lvt nfin=2 l=21n
Ncc_n c6b c6 VSS VSS nmos_lvt nfin=2 l=21n
* ---- divide by 2 (3 GHz: c3, c3b) and by 4 (1.5 GHz: c1, c1b, clk1g5); no reset, start state by .ic
*      on div2_q, xdiv2.mq, div4_q, xdiv4.mq; div4 is clocked by div2_q
Xdiv2 div2_qb c6 div2_q div2_qb VDD VSS lc_dff
Ncd_p c3 div2_qb VDD VDD pmos_lvt nfin=3 l=21n
Ncd_n c3 div2_qb VSS VSS nmos_lvt nfin=3 l=21n
Nce_p c3b c3 VDD VDD pmos_lvt nfin=2 l=21n
Nce_n c3b c3 VSS VSS nmos_lvt nfin=2 l=21n
Xdiv4 div4_qb div2_q div4_q div4_qb VDD VSS lc_dff
Ncf_p c1 div4_qb VDD VDD pmos_lvt nfin=3 l=21n
Ncf_n c1 div4_qb VSS VSS nmos_lvt nfin=3 l=21n
Ncg_p c1b c1 VDD VDD pmos_lvt nfin=2 l=21n
Ncg_n c1b c1 VSS VSS nmos_lvt nfin=2 l=21n
Nci_p c15n div4_q VDD VDD pmos_lvt nfin=2 l=21n
Nci_n c15n div4_q VSS VSS nmos_lvt nfin=2 l=21n
Nch_p clk1g5 c15n VDD VDD pmos_lvt nfin=4 l=21n
Nch_n clk1g5 c15n VSS VSS nmos_lvt nfin=4 l=21n
* ---- stage 1 (select c1): the word taken at c1 falling; d0..d3 (sent first) through latches open while
*      c1 is high, d4..d7 through flops on c1b rising; mux: a while c1 low, b while c1 high
Xs1la0 d0 c1 s1a0 VDD VSS lc_latch
Xs1fb0 d4 c1b s1b0 s1bb0 VDD VSS lc_dff
Xs1m0 s1a0 s1b0 c1 p0 VDD VSS lc_mux2
Xs1la2 d2 c1 s1a2 VDD VSS lc_latch
Xs1fb2 d6 c1b s1b2 s1bb2 VDD VSS lc_dff
Xs1m2 s1a2 s1b2 c1 p2 VDD VSS lc_mux2
Xs1la1 d1 c1 s1a1 VDD VSS lc_latch
Xs1fb1 d5 c1b s1b1 s1bb1 VDD VSS lc_dff
Xs1m1 s1a1 s1b1 c1 p1 VDD VSS lc_mux2
Xs1la3 d3 c1 s1a3 VDD VSS lc_latch
Xs1fb3 d7 c1b s1b3 s1bb3 VDD VSS lc_dff
Xs1m3 s1a3 s1b3 c1 p3 VDD VSS lc_mux2
* ---- stage 2 (select c3): p0..p3 taken at c3 rising; p0, p1 (sent first) through latches open while c3
*      is low (selected while c3 is high), p2, p3 through flops on c3 rising (selected while c3 is low)
Xs2lbe p0 c3b s2be VDD VSS lc_latch
Xs2fae p2 c3 s2ae s2abe VDD VSS lc_dff
Xs2me s2ae s2be c3 pe VDD VSS lc_mux2
Xs2lbo p1 c3b s2bo VDD VSS lc_latch
Xs2fao p3 c3 s2ao s2abo VDD VSS lc_dff
Xs2mo s2ao s2bo c3 po VDD VSS lc_mux2
* ---- stage 3 (select c6): pe, po taken at c6 rising; pe (sent first) through a latch open while c6 is low
*      (selected while c6 is high), po through a flop of two latches (selected while c6 is low)
Xs3lb pe c6b s3b VDD VSS lc_latch
Xs3lx po c6b s3x VDD VSS lc_latch
Xs3la s3x c6 s3a VDD VSS lc_latch
Xs3m s3a s3b c6 y3 VDD VSS lc_mux2
* ---- output buffer to the pre-driver
Noi_p y3b y3 VDD VDD pmos_lvt nfin=2 l=21n
Noi_n y3b y3 VSS VSS nmos_lvt nfin=2 l=21n
Noj_p dout y3b VDD VDD pmos_lvt nfin=4 l=21n
Noj_n dout y3b VSS VSS nmos_lvt nfin=4 l=21n
* ---- wire loads
Cw_c6n c6n VSS {0.15f*cscale*wirescale}
Cw_c6 c6 VSS {0.15f*cscale*wirescale}
Cw_c6b c6b VSS {0.15f*cscale*wirescale}
Cw_div2_q div2_q VSS {0.15f*cscale*wirescale}
Cw_div2_qb div2_qb VSS {0.15f*cscale*wirescale}
Cw_c3 c3 VSS {0.15f*cscale*wirescale}
Cw_c3b c3b VSS {0.15f*cscale*wirescale}
Cw_div4_q div4_q VSS {0.15f*cscale*wirescale}
Cw_div4_qb div4_qb VSS {0.15f*cscale*wirescale}
Cw_c1 c1 VSS {0.15f*cscale*wirescale}
Cw_c1b c1b VSS {0.15f*cscale*wirescale}
Cw_c15n c15n VSS {0.15f*cscale*wirescale}
Cw_clk1g5 clk1g5 VSS {0.15f*cscale*wirescale}
Cw_s1a0 s1a0 VSS {0.15f*cscale*wirescale}
Cw_s1b0 s1b0 VSS {0.15f*cscale*wirescale}
Cw_s1bb0 s1bb0 VSS {0.15f*cscale*wirescale}
Cw_p0 p0 VSS {0.15f*cscale*wirescale}
Cw_s1a2 s1a2 VSS {0.15f*cscale*wirescale}
Cw_s1b2 s1b2 VSS {0.15f*cscale*wirescale}
Cw_s1bb2 s1bb2 VSS {0.15f*cscale*wirescale}
Cw_p2 p2 VSS {0.15f*cscale*wirescale}
Cw_s1a1 s1a1 VSS {0.15f*cscale*wirescale}
Cw_s1b1 s1b1 VSS {0.15f*cscale*wirescale}
Cw_s1bb1 s1bb1 VSS {0.15f*cscale*wirescale}
Cw_p1 p1 VSS {0.15f*cscale*wirescale}
Cw_s1a3 s1a3 VSS {0.15f*cscale*wirescale}
Cw_s1b3 s1b3 VSS {0.15f*cscale*wirescale}
Cw_s1bb3 s1bb3 VSS {0.15f*cscale*wirescale}
Cw_p3 p3 VSS {0.15f*cscale*wirescale}
Cw_s2ae s2ae VSS {0.15f*cscale*wirescale}
Cw_s2be s2be VSS {0.15f*cscale*wirescale}
Cw_s2abe s2abe VSS {0.15f*cscale*wirescale}
Cw_pe pe VSS {0.15f*cscale*wirescale}
Cw_s2ao s2ao VSS {0.15f*cscale*wirescale}
Cw_s2bo s2bo VSS {0.15f*cscale*wirescale}
Cw_s2abo s2abo VSS {0.15f*cscale*wirescale}
Cw_po po VSS {0.15f*cscale*wirescale}
Cw_s3b s3b VSS {0.15f*cscale*wirescale}
Cw_s3a s3a VSS {0.15f*cscale*wirescale}
Cw_s3x s3x VSS {0.15f*cscale*wirescale}
Cw_y3 y3 VSS {0.15f*cscale*wirescale}
Cw_y3b y3b VSS {0.15f*cscale*wirescale}
Cw_dout dout VSS {0.15f*cscale*wirescale}
.ends tx_ser8
