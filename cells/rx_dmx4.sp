* rx_dmx4 -- 1:4 demux of one data sampler's output (the transistor part of the 1:8 demux; the last
* 2:1 at 1.5 GHz is RTL).  Two instances in a lane: the even sampler's (clk = cki) and the odd one's
* (clk = ckib, the inverse).
* Ports: d clk rst q0 q1 q2 q3 clkout VDD VSS.  d is sampled once per clk period, on both edges of the
* 3 GHz c3, i.e. just after each clk falling edge (half a period after the sampler fires); every four
* periods q0..q3 show the last four bits (q0 the oldest, q3 the newest) with clkout = clk / 4 (1.5 GHz).
* rst (active high; a port added for the framing, blocks.md): the dividers' reset from rx_rstsync
*   (cells/rx_rstsync.sp), shared by the even and the odd instance.  While rst is high the divide-by-2
*   loads q = 1 at each clk falling edge (c3 high) and the divide-by-4 holds q = 0 (clkout low), so
*   clkout stands still; after rst falls the first clk falling edge moves the divide-by-2 (c3 falls)
*   and with it the divide-by-4: clkout rises at that edge.  rst must fall clear of the clk falling
*   edges: rx_rstsync releases it just after a ckib falling edge, i.e. just after the odd instance's
*   edge and before the even instance's (Reset, below), so the even instance's clkout rises half a
*   DQS_I period before the odd one's in every start state and rx_last2to1 pairs e[m] with o[m] by
*   construction.  Why a reset and no word slip found by training: it needs no training step, and the
*   transistor lane, 16 words a run, could not run an ALIGN step.
*
* Topology (148 devices: 7 clock inverters, 2 divider flip-flops (rx_dmx4_dv2, rx_dmx4_dv4, below:
* lc_dff with one inverter made a NOR2 with rst), 1 input inverter, 14 dynamic latches, 4 static
* output latches)
*   clock: ckn = not clk (one 1-fin inverter: the only load on the 6 GHz clock).
*     div2: rx_dmx4_dv2 toggling on ckn rising (= clk falling): c3 = not div2_qb (3 GHz), c3b = not
*       c3; its input inverter is NOR2(d, rst) (a synchronous reset to q = 1).
*     div4: rx_dmx4_dv4 toggling on c3b rising (= c3 falling): c1n = not div4_q; c1 = not c1n, clkout =
*       not c1n (siblings, so q0..q3 and clkout move together); c1b = not c1; its q inverter is
*       NOR2(qb, rst) (q = 0 at once; with c3b low during the reset its slave is opaque and keeps it).
*     Every data latch takes both clock phases from these shared buffers (c3/c3b, c1/c1b): no latch
*     has a clock inverter of its own.
*   data latches, all devices 1 fin:
*     dynamic latch: transmission gate (TG) in -> s (the storage node, an inverter's gate), out =
*       not s; 4 devices.  Opaque, s floats for at most half a c1 period (339 ps).
*     static output latch (q0..q3): TG in -> s, qb = not s, q = not qb, feedback TG q -> s while
*       opaque; 8 devices (the slave of lc_dff without its clock inverter).
*     "open while c3 low" = TG nmos on c3b, pmos on c3; "open while c3 high" the other way round.
*   input: di = not d (one 1-fin inverter shared by the two sampling latches xm and yam, which are
*     open on opposite phases, so di charges one storage node at a time).
*   stage A (6 Gb/s -> two 3 Gb/s streams):
*     x: xm (open c3 low; takes d at c3 rising) -> xa (open c3 high).  xa = not the sample, changes
*       just after c3 rising and holds 333 ps (a rising-edge flip-flop on c3).
*     y: yam (open c3 high; takes d at c3 falling) -> ya (open c3 low) -> yr (open c3 low; takes ya
*       at c3 rising) -> yb (open c3 high).  yb = not the sample, changes just after c3 rising.  ya
*       changes at c3 falling and yr samples it at c3 rising, so yr's capture has half a c3 period on
*       each side (ya and yr on the same phase in series, as ya and lc_dff's master were before).
*   stage B (two 3 Gb/s -> four 1.5 Gb/s, all four outputs re-timed to c1 rising); for x (from xa):
*     q3: n3 (open c1 low; takes xa at c1 rising) -> static q3 (open c1 high).
*     q1: xom (open c1 high; takes xa at c1 falling) -> xo (open c1 low) -> n1 (open c1 low; takes xo
*       at c1 rising) -> static q1 (open c1 high).
*     q2 and q0 the same from yb (n2; yom, yo, n0).  Each q is then d's sample (two inversions per
*     flip-flop pair, one for di).
*   Bit order: c1 rises just after a c3 falling edge F; then q3 = d sampled at F - 1 clk period (xa),
*     q2 = at F - 2 (yb), q1 = at F - 3 (xo), q0 = at F - 4 (yo): q0 oldest.  The sample taken at F goes
*     into the next word.  The same flip-flop structure as the earlier cell (eight rising- or
*     falling-edge flip-flops and the yam/ya pair), so every capture keeps its half-period margins;
*     what changed is the leaf: no clock inverter, no input inverter and no master keeper in a flop.
*   Polarity of the inner nets (for probes): yam = the sample; xa, ya, yb, xo, yo = its complement.
*
* Interface as simulated (bench/tb_rx_dmx4.sp; figures tt, ss, ff)
*   clk: full-swing 6 GHz; input 0.123 fF at tt (0.105 ss, 0.144 ff; charge of one edge / vdd).
*   d: full swing; input 0.117 fF at tt (0.104 ss, 0.142 ff): one inverter (it was two, 0.235 fF).
*     Sampled at the c3 edges, which come 31.2-34.6 ps (tt), 45.5-49.9 (ss), 23.2-25.8 (ff) after clk
*     falling.  With d changing 20-22 ps after clk rising (at the pins) and holding one period, d
*     settled 94.5-97.1 ps before the capturing edge and changed again 69.1-71.3 ps after it at tt
*     (111.4-114.9 / 51.2-54.2 ss, 85.0-86.9 / 79.3-80.8 ff).  At ff with d changing 80 ps after clk
*     rising and clk high at t = 0: 0 errors, d settled 27.0-29.0 ps before the capture.
*     d window (the bench's d_lag moved, same cell at both ends): 0 errors with d changing up to 97 ps
*     after clk rising at ff (errors at 102 ps: 5 of 40 bits) and from 34 ps before clk rising at ss
*     (errors at 49 ps before); the sampler's "within about 40 ps" fits.
*   q0..q3: 1-fin outputs (rvt, see sizes), for 0.6 fF (an RTL flip-flop pin) + wire.  They change
*     18.4-23.0 ps (tt), 25.8-33.5 (ss), 13.9-17.0 (ff) after clkout rising and hold until after the
*     next one: stable from clkout rising + 33.5 ps to the next clkout rising + 13.9 ps (worst over the
*     corners), so the lane's read at clkout rising + 333 ps has at least 299 ps before it and 347 ps
*     after it.
*   latency: the bit on q3 was launched by the clk rising edge 340 ps (tt), 385 (ss), 315 (ff) before
*     the clkout rising edge that presents it; q0's bit three clk periods (500 ps) earlier.
*   clkout: 4 fF + wire; 20-80 % rise/fall 17.0/14.0 ps tt, 29.8/22.6 ss, 10.2/8.8 ff.
*   Start state: the dividers wake in any of four states; the reset sets them.  For a run's start
*     (ngspice) .ic v(X.div2_q)=0 v(X.xdiv2.mq)=0 v(X.div4_q)=0 v(X.xdiv4.mq)=0 for an instance X (in the
*     lane: xdmxe and xdmxo, then the reset from t = 0); the start-state bench (catrak/framing.py,
*     demux_ic) gives each divider's every storage node for each of the four states.  The data latches
*     need no start state: they are written within two clkout periods (the first word after the reset
*     still holds bits from before it: the data latches stand still while c3 and c1 do).
*   Reset (catrak/framing.py: both instances and rx_rstsync, the odd instance's dividers started in
*     each of the four states, reset, then 2 words (32 bits) checked with the RTL's pairing; ss and
*     ff, wirescale 1): 0 errors in every state, the same bit latency in all four, the four states seen
*     as four different clko phases before the reset.  rst at the pins against each instance's ckn
*     rising edges: even instance 69.6 ps before its first edge (recovery) at ss, 75.5 at ff; odd
*     instance 17.6 ps after its last edge in reset (removal) at ss, 9.3 at ff (the other two sides
*     97 to 158 ps).  In the lane's first 1.8 ns at ss (fixed codes, dline 46): recovery 55.7 ps,
*     removal 18.0 ps.  A recovery of 35 ps (an earlier rx_rstsync) was too little at ss: the even
*     divide-by-2 missed that edge (notes/rx-framing-reset.md).  After the reset clko follows clke by
*     79.8 ps (ss) / 82.2 ps (ff) in the bench.
*   Energy: 3.40 fJ per demuxed bit at tt (20.4 uW at 6 Gb/s), 3.24 ss, 3.68 ff (with the reset's
*     NOR2s, rst held low; 3.34 / 3.19 / 3.60 before them); both instances together 3.40 fJ per
*     12 Gb/s lane bit at tt; target <= 30 fJ/bit.
*   Re-measured with the reset's NOR2s (bench/tb_rx_dmx4.sp, rst held low, tt / ss / ff): 0 errors in
*     10 words; clk input 0.123 / 0.105 / 0.144 fF, q0..q3 18.4-22.9 / 25.8-33.5 / 13.9-17.0 ps after
*     clkout rising, clkout 20-80 % 17.1/14.0, 29.9/22.6, 10.2/8.8 ps, first clkout rising edge 454.0 /
*     501.2 / 427.1 ps: the figures above within 1.2 ps.  rst's load: the two NOR2 inputs (5 fins)
*     and wire.
*   Needs a running clk: a dynamic latch holds its level for far longer than its 339 ps (below), but a
*     clk stopped for tens of ns lets the floating nodes drift (no run with a stopped clock).
*
* Sizes (target -> equation -> choice).  Fan-out FO = fins of gate driven (a 0.15 fF wire counted as
* 2.7 fins) / the driver's own fins of gate (p + n).  lvt, except the output latches' inverters.
*   ckn 1 fin: clk load 0.12 fF (the interface asks for one 1-fin inverter); drives the div2 clock 6 fins: FO 4.4.
*   c3 2 fins: six latch TG gates 6 + c3b 4 = 10 fins + wire: FO 3.2 (3 fins gave the same c3 edges:
*     the heavier load on div2_qb ate the gain).
*   c3b 2 fins: six TG gates 6 + div4 clock 6 = 12 fins + wire: FO 3.7.
*   c1n 2 fins: c1 6 + clkout 8 fins + wire: FO 4.2.
*   c1 3 fins: sixteen TG gates 16 + c1b 6 = 22 fins + wire: FO 4.1.  With 4 fins (FO 3.1) q0..q3
*     changed 1.4-2.6 ps earlier after clkout than before; 3 fins brings them within 0.4 ps.
*   c1b 3 fins: sixteen TG gates + wire: FO 3.1, so c1b trails c1 by about one FO3 delay (the TG
*     hand-over skew, as the local clock inverter of lc_dff gave).
*   clkout 4 fins: 4 fF + 0.15 fF wire: FO 9.4 (rise 17.0 ps at tt).
*   di 1 fin: two TG diffusions and one storage node (2 fins) + wire.
*   latches: 1 fin (minimum): they move 1.5-3 Gb/s streams into one 1-fin gate each.
*   output latches' two inverters rvt (1 fin): with lvt (and c1 at 4 fins) q0..q3 changed 5.6 (tt),
*     9.2 (ss), 3.5 (ff) ps earlier after clkout rising than the lc_dff outputs did (the shared c1b and
*     a master without a keeper are faster), i.e. less hold after the next clkout rising for the
*     flip-flops that take q; rvt and c1 at 3 fins bring the window back to within 0.4 ps of the
*     earlier cell's at every corner.
*   Wire loads: 0.15 fF x cscale x wirescale on every net of the cell (below).
*
* Simulated (bench/tb_rx_dmx4.sp; pre-layout, schematic; tt = TT 0.70 V 25 C, ss = SS 0.665 V 100 C,
* ff = FF 0.735 V 0 C, rscale = cscale 1.0/1.2/0.8): 10 words (40 bits of a seeded pattern) read at
*   clkout rising + 333 ps, 0 errors at tt, ss and ff; the ff variant above (a copy of the deck with
*   d_lag 88 ps, clk starting high, the expected-bit rule moved with d_lag, 8.0 ns so that all 10 words
*   are read): 10 words, 0 errors.  Internal capture margins (settled before / next change after the
*   capturing edge, worst over tt/ss/ff): ya at c3 rising >= 146 / >= 175 ps; xa, yb at c1 rising or
*   falling >= 186 / >= 121 ps (ss); xo, yo at c1 rising >= 315 / >= 341 ps.
*   Dynamic nodes (a copy of the deck that also writes the 14 storage nodes, ss and ff): every storage
*   node stays within 49 mV of its rail through every hold (longest 339 ps), including the hand-over
*   edges where a slave closes as its master opens (<= 28 mV there).  Hold test (one latch alone,
*   input driven to the opposite level, clock stopped): ss 100 C, stored 1 0.677 V after 340 ps,
*   0.667 V after 1 ns, 0.630 V after 5 ns (vdd 0.665); stored 0 -0.007, 0.001, 0.045 V (after 20 ns 0.560 and 0.176 V);
*   ff 0 C both moved less than 14 mV in 20 ns.
*   Cost: 144 devices against 238 before; tb_rx_dmx4 takes 10.4-11.3 CPU s against 16.6-17.0 s.
* Lane (the whole transistor lane, d from the transistor rx_sa, `.ci/run` on 82f147d and
*   `make wireload` at tt / ss / ff, before the reset): 0 errors in 272 / 256 / 256 bits at both wire
*   scales, counted on the analysis's own interleave of the two demuxes' bits.  With the reset
*   (`signoff sim ... lane --corner ss --at wirescale=1`, trained codes, the bench's reset falling at
*   0.8 ns): 0 errors in 256 bits (16 of
*   the RTL rx_last2to1's words, only the word boundary searched); rst 59.1 ps before the even
*   instance's first edge, 18.0 ps after the odd one's last edge in reset; at clke falling the odd
*   word's setup / hold 197.3 / 446.5 ps, the even word's 289.5 / 355.4 ps.  At tt (python3 -m
*   catrak.lane --corner tt with the fit and codes of its signoff sim run, the reset falling at 1.0 ns):
*   0 errors in 256 bits (16 words); rst 71.8 / 12.6 ps; odd 218.1 / 434.2 ps, even 301.3 / 350.1 ps.
*   With the reset at 0.8 ns the tt lane had 2 errors in 256 bits (notes/rx-framing-reset.md).
* Not done: no mismatch or supply-noise run; no run with a stopped clk; layout wires are the flat 0.15 fF estimate (the
*   dynamic nodes' coupling to neighbouring wires is not modelled).

.subckt rx_dmx4 d clk rst q0 q1 q2 q3 clkout VDD VSS
* ---- clock input: one 1-fin inverter (the only load on the 6 GHz clock)
Nci_p ckn clk VDD VDD pmos_lvt nfin=1 l=21n
Nci_n ckn clk VSS VSS nmos_lvt nfin=1 l=21n
* ---- divide by 2 on clk falling edges (3 GHz: c3, c3b); rst: q = 1 at the next ckn rising edge
Xdiv2 div2_qb ckn rst div2_q div2_qb VDD VSS rx_dmx4_dv2
Nc3_p c3 div2_qb VDD VDD pmos_lvt nfin=2 l=21n
Nc3_n c3 div2_qb VSS VSS nmos_lvt nfin=2 l=21n
Nc3b_p c3b c3 VDD VDD pmos_lvt nfin=2 l=21n
Nc3b_n c3b c3 VSS VSS nmos_lvt nfin=2 l=21n
* ---- divide by 4 on c3 falling edges (1.5 GHz: c1, c1b, clkout); rst: q = 0 at once (c3b is low)
Xdiv4 div4_qb c3b rst div4_q div4_qb VDD VSS rx_dmx4_dv4
Nc1n_p c1n div4_q VDD VDD pmos_lvt nfin=2 l=21n
Nc1n_n c1n div4_q VSS VSS nmos_lvt nfin=2 l=21n
Nc1_p c1 c1n VDD VDD pmos_lvt nfin=3 l=21n
Nc1_n c1 c1n VSS VSS nmos_lvt nfin=3 l=21n
Nc1b_p c1b c1 VDD VDD pmos_lvt nfin=3 l=21n
Nc1b_n c1b c1 VSS VSS nmos_lvt nfin=3 l=21n
Nco_p clkout c1n VDD VDD pmos_lvt nfin=4 l=21n
Nco_n clkout c1n VSS VSS nmos_lvt nfin=4 l=21n
* ---- data input: one 1-fin inverter, di = not d, shared by the two sampling latches
Ndi_p di d VDD VDD pmos_lvt nfin=1 l=21n
Ndi_n di d VSS VSS nmos_lvt nfin=1 l=21n
* ---- stage A (6 -> 2 x 3 Gb/s) on c3 / c3b.  Latch = TG (storage node *_s) + inverter, dynamic.
*      x: xm open while c3 low (takes d at c3 rising), xa open while c3 high: xa = not the sample
Nxm_tn xm_s c3b di VSS nmos_lvt nfin=1 l=21n
Nxm_tp xm_s c3 di VDD pmos_lvt nfin=1 l=21n
Nxm_p xm xm_s VDD VDD pmos_lvt nfin=1 l=21n
Nxm_n xm xm_s VSS VSS nmos_lvt nfin=1 l=21n
Nxs_tn xa_s c3 xm VSS nmos_lvt nfin=1 l=21n
Nxs_tp xa_s c3b xm VDD pmos_lvt nfin=1 l=21n
Nxs_p xa xa_s VDD VDD pmos_lvt nfin=1 l=21n
Nxs_n xa xa_s VSS VSS nmos_lvt nfin=1 l=21n
*      y: yam open while c3 high (takes d at c3 falling), ya open while c3 low; yr open while c3 low
*      (takes ya at c3 rising), yb open while c3 high: yb = not the sample
Nym_tn yam_s c3 di VSS nmos_lvt nfin=1 l=21n
Nym_tp yam_s c3b di VDD pmos_lvt nfin=1 l=21n
Nym_p yam yam_s VDD VDD pmos_lvt nfin=1 l=21n
Nym_n yam yam_s VSS VSS nmos_lvt nfin=1 l=21n
Nys_tn ya_s c3b yam VSS nmos_lvt nfin=1 l=21n
Nys_tp ya_s c3 yam VDD pmos_lvt nfin=1 l=21n
Nys_p ya ya_s VDD VDD pmos_lvt nfin=1 l=21n
Nys_n ya ya_s VSS VSS nmos_lvt nfin=1 l=21n
Nyr_tn yr_s c3b ya VSS nmos_lvt nfin=1 l=21n
Nyr_tp yr_s c3 ya VDD pmos_lvt nfin=1 l=21n
Nyr_p yr yr_s VDD VDD pmos_lvt nfin=1 l=21n
Nyr_n yr yr_s VSS VSS nmos_lvt nfin=1 l=21n
Nyt_tn yb_s c3 yr VSS nmos_lvt nfin=1 l=21n
Nyt_tp yb_s c3b yr VDD pmos_lvt nfin=1 l=21n
Nyt_p yb yb_s VDD VDD pmos_lvt nfin=1 l=21n
Nyt_n yb yb_s VSS VSS nmos_lvt nfin=1 l=21n
* ---- stage B (2 x 3 -> 4 x 1.5 Gb/s) on c1 / c1b.  Masters dynamic; the four output latches static
*      (TG, two rvt inverters, feedback TG from q while c1 is low): q follows its master from c1 rising
*      q3: n3 open while c1 low (takes xa at c1 rising) -> q3
Nn3_tn n3_s c1b xa VSS nmos_lvt nfin=1 l=21n
Nn3_tp n3_s c1 xa VDD pmos_lvt nfin=1 l=21n
Nn3_p n3 n3_s VDD VDD pmos_lvt nfin=1 l=21n
Nn3_n n3 n3_s VSS VSS nmos_lvt nfin=1 l=21n
Nq3_tn q3_s c1 n3 VSS nmos_lvt nfin=1 l=21n
Nq3_tp q3_s c1b n3 VDD pmos_lvt nfin=1 l=21n
Nq3a_p q3b q3_s VDD VDD pmos_rvt nfin=1 l=21n
Nq3a_n q3b q3_s VSS VSS nmos_rvt nfin=1 l=21n
Nq3b_p q3 q3b VDD VDD pmos_rvt nfin=1 l=21n
Nq3b_n q3 q3b VSS VSS nmos_rvt nfin=1 l=21n
Nq3f_tn q3_s c1b q3 VSS nmos_lvt nfin=1 l=21n
Nq3f_tp q3_s c1 q3 VDD pmos_lvt nfin=1 l=21n
*      q1: xom open while c1 high (takes xa at c1 falling), xo open while c1 low; n1 open while c1 low
*      (takes xo at c1 rising) -> q1
Nxom_tn xom_s c1 xa VSS nmos_lvt nfin=1 l=21n
Nxom_tp xom_s c1b xa VDD pmos_lvt nfin=1 l=21n
Nxom_p xom xom_s VDD VDD pmos_lvt nfin=1 l=21n
Nxom_n xom xom_s VSS VSS nmos_lvt nfin=1 l=21n
Nxos_tn xo_s c1b xom VSS nmos_lvt nfin=1 l=21n
Nxos_tp xo_s c1 xom VDD pmos_lvt nfin=1 l=21n
Nxos_p xo xo_s VDD VDD pmos_lvt nfin=1 l=21n
Nxos_n xo xo_s VSS VSS nmos_lvt nfin=1 l=21n
Nn1_tn n1_s c1b xo VSS nmos_lvt nfin=1 l=21n
Nn1_tp n1_s c1 xo VDD pmos_lvt nfin=1 l=21n
Nn1_p n1 n1_s VDD VDD pmos_lvt nfin=1 l=21n
Nn1_n n1 n1_s VSS VSS nmos_lvt nfin=1 l=21n
Nq1_tn q1_s c1 n1 VSS nmos_lvt nfin=1 l=21n
Nq1_tp q1_s c1b n1 VDD pmos_lvt nfin=1 l=21n
Nq1a_p q1b q1_s VDD VDD pmos_rvt nfin=1 l=21n
Nq1a_n q1b q1_s VSS VSS nmos_rvt nfin=1 l=21n
Nq1b_p q1 q1b VDD VDD pmos_rvt nfin=1 l=21n
Nq1b_n q1 q1b VSS VSS nmos_rvt nfin=1 l=21n
Nq1f_tn q1_s c1b q1 VSS nmos_lvt nfin=1 l=21n
Nq1f_tp q1_s c1 q1 VDD pmos_lvt nfin=1 l=21n
*      q2, q0: the same from yb
Nn2_tn n2_s c1b yb VSS nmos_lvt nfin=1 l=21n
Nn2_tp n2_s c1 yb VDD pmos_lvt nfin=1 l=21n
Nn2_p n2 n2_s VDD VDD pmos_lvt nfin=1 l=21n
Nn2_n n2 n2_s VSS VSS nmos_lvt nfin=1 l=21n
Nq2_tn q2_s c1 n2 VSS nmos_lvt nfin=1 l=21n
Nq2_tp q2_s c1b n2 VDD pmos_lvt nfin=1 l=21n
Nq2a_p q2b q2_s VDD VDD pmos_rvt nfin=1 l=21n
Nq2a_n q2b q2_s VSS VSS nmos_rvt nfin=1 l=21n
Nq2b_p q2 q2b VDD VDD pmos_rvt nfin=1 l=21n
Nq2b_n q2 q2b VSS VSS nmos_rvt nfin=1 l=21n
Nq2f_tn q2_s c1b q2 VSS nmos_lvt nfin=1 l=21n
Nq2f_tp q2_s c1 q2 VDD pmos_lvt nfin=1 l=21n
Nyom_tn yom_s c1 yb VSS nmos_lvt nfin=1 l=21n
Nyom_tp yom_s c1b yb VDD pmos_lvt nfin=1 l=21n
Nyom_p yom yom_s VDD VDD pmos_lvt nfin=1 l=21n
Nyom_n yom yom_s VSS VSS nmos_lvt nfin=1 l=21n
Nyos_tn yo_s c1b yom VSS nmos_lvt nfin=1 l=21n
Nyos_tp yo_s c1 yom VDD pmos_lvt nfin=1 l=21n
Nyos_p yo yo_s VDD VDD pmos_lvt nfin=1 l=21n
Nyos_n yo yo_s VSS VSS nmos_lvt nfin=1 l=21n
Nn0_tn n0_s c1b yo VSS nmos_lvt nfin=1 l=21n
Nn0_tp n0_s c1 yo VDD pmos_lvt nfin=1 l=21n
Nn0_p n0 n0_s VDD VDD pmos_lvt nfin=1 l=21n
Nn0_n n0 n0_s VSS VSS nmos_lvt nfin=1 l=21n
Nq0_tn q0_s c1 n0 VSS nmos_lvt nfin=1 l=21n
Nq0_tp q0_s c1b n0 VDD pmos_lvt nfin=1 l=21n
Nq0a_p q0b q0_s VDD VDD pmos_rvt nfin=1 l=21n
Nq0a_n q0b q0_s VSS VSS nmos_rvt nfin=1 l=21n
Nq0b_p q0 q0b VDD VDD pmos_rvt nfin=1 l=21n
Nq0b_n q0 q0b VSS VSS nmos_rvt nfin=1 l=21n
Nq0f_tn q0_s c1b q0 VSS nmos_lvt nfin=1 l=21n
Nq0f_tp q0_s c1 q0 VDD pmos_lvt nfin=1 l=21n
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
Cw_di di VSS {0.15f*cscale*wirescale}
Cw_xm_s xm_s VSS {0.15f*cscale*wirescale}
Cw_xm xm VSS {0.15f*cscale*wirescale}
Cw_xa_s xa_s VSS {0.15f*cscale*wirescale}
Cw_xa xa VSS {0.15f*cscale*wirescale}
Cw_yam_s yam_s VSS {0.15f*cscale*wirescale}
Cw_yam yam VSS {0.15f*cscale*wirescale}
Cw_ya_s ya_s VSS {0.15f*cscale*wirescale}
Cw_ya ya VSS {0.15f*cscale*wirescale}
Cw_yr_s yr_s VSS {0.15f*cscale*wirescale}
Cw_yr yr VSS {0.15f*cscale*wirescale}
Cw_yb_s yb_s VSS {0.15f*cscale*wirescale}
Cw_yb yb VSS {0.15f*cscale*wirescale}
Cw_n3_s n3_s VSS {0.15f*cscale*wirescale}
Cw_n3 n3 VSS {0.15f*cscale*wirescale}
Cw_q3_s q3_s VSS {0.15f*cscale*wirescale}
Cw_q3b q3b VSS {0.15f*cscale*wirescale}
Cw_q3 q3 VSS {0.15f*cscale*wirescale}
Cw_xom_s xom_s VSS {0.15f*cscale*wirescale}
Cw_xom xom VSS {0.15f*cscale*wirescale}
Cw_xo_s xo_s VSS {0.15f*cscale*wirescale}
Cw_xo xo VSS {0.15f*cscale*wirescale}
Cw_n1_s n1_s VSS {0.15f*cscale*wirescale}
Cw_n1 n1 VSS {0.15f*cscale*wirescale}
Cw_q1_s q1_s VSS {0.15f*cscale*wirescale}
Cw_q1b q1b VSS {0.15f*cscale*wirescale}
Cw_q1 q1 VSS {0.15f*cscale*wirescale}
Cw_n2_s n2_s VSS {0.15f*cscale*wirescale}
Cw_n2 n2 VSS {0.15f*cscale*wirescale}
Cw_q2_s q2_s VSS {0.15f*cscale*wirescale}
Cw_q2b q2b VSS {0.15f*cscale*wirescale}
Cw_q2 q2 VSS {0.15f*cscale*wirescale}
Cw_yom_s yom_s VSS {0.15f*cscale*wirescale}
Cw_yom yom VSS {0.15f*cscale*wirescale}
Cw_yo_s yo_s VSS {0.15f*cscale*wirescale}
Cw_yo yo VSS {0.15f*cscale*wirescale}
Cw_n0_s n0_s VSS {0.15f*cscale*wirescale}
Cw_n0 n0 VSS {0.15f*cscale*wirescale}
Cw_q0_s q0_s VSS {0.15f*cscale*wirescale}
Cw_q0b q0b VSS {0.15f*cscale*wirescale}
Cw_q0 q0 VSS {0.15f*cscale*wirescale}
Cw_rst rst VSS {0.15f*cscale*wirescale}
.ends rx_dmx4

* rx_dmx4_dv2 -- rx_dmx4's divide-by-2 flip-flop: lc_dff with its input inverter made a NOR2 with rst
* (di = not (d or rst)), so while rst is high each clk rising edge loads q = 1 (a synchronous reset).
* Ports: d clk rst q qb VDD VSS.  Nodes as lc_dff (mq the master's output, for start states).
* Sizes: every device 1 fin as lc_dff but the NOR2's two series pmos, 2 fins each: di rises when rst
*   falls, and that edge must reach mq before the next clk rising edge (the reset's recovery).
.subckt rx_dmx4_dv2 d clk rst q qb VDD VSS
Nckp ckb clk VDD VDD pmos_lvt nfin=1 l=21n
Nckn ckb clk VSS VSS nmos_lvt nfin=1 l=21n
Nip1 dia d VDD VDD pmos_lvt nfin=2 l=21n
Nip2 di rst dia VDD pmos_lvt nfin=2 l=21n
Nin1 di d VSS VSS nmos_lvt nfin=1 l=21n
Nin2 di rst VSS VSS nmos_lvt nfin=1 l=21n
Ntmn mx ckb di VSS nmos_lvt nfin=1 l=21n
Ntmp mx clk di VDD pmos_lvt nfin=1 l=21n
Nmp mq mx VDD VDD pmos_lvt nfin=1 l=21n
Nmn mq mx VSS VSS nmos_lvt nfin=1 l=21n
Nmfp mfb mq VDD VDD pmos_lvt nfin=1 l=21n
Nmfn mfb mq VSS VSS nmos_lvt nfin=1 l=21n
Ntmfn mx clk mfb VSS nmos_lvt nfin=1 l=21n
Ntmfp mx ckb mfb VDD pmos_lvt nfin=1 l=21n
Ntsn sx clk mq VSS nmos_lvt nfin=1 l=21n
Ntsp sx ckb mq VDD pmos_lvt nfin=1 l=21n
Nsp qb sx VDD VDD pmos_lvt nfin=1 l=21n
Nsn qb sx VSS VSS nmos_lvt nfin=1 l=21n
Nsfp q qb VDD VDD pmos_lvt nfin=1 l=21n
Nsfn q qb VSS VSS nmos_lvt nfin=1 l=21n
Ntsfn sx ckb q VSS nmos_lvt nfin=1 l=21n
Ntsfp sx clk q VDD pmos_lvt nfin=1 l=21n
Cw_ckb ckb VSS {0.15f*cscale*wirescale}
Cw_di di VSS {0.15f*cscale*wirescale}
Cw_mx mx VSS {0.15f*cscale*wirescale}
Cw_mq mq VSS {0.15f*cscale*wirescale}
Cw_mfb mfb VSS {0.15f*cscale*wirescale}
Cw_sx sx VSS {0.15f*cscale*wirescale}
Cw_qb qb VSS {0.15f*cscale*wirescale}
Cw_q q VSS {0.15f*cscale*wirescale}
.ends rx_dmx4_dv2

* rx_dmx4_dv4 -- rx_dmx4's divide-by-4 flip-flop: lc_dff with its output inverter made a NOR2 with rst
* (q = not (qb or rst)), so q is 0 at once while rst is high.  Used with clk low during the reset (c3b,
* while rx_dmx4_dv2 holds c3 high): the slave is then opaque and its keeper writes q = 0 into it, the
* master follows d = qb = 1, and rst falling changes nothing until the next clk rising edge, which
* loads q = 1.  Ports: d clk rst q qb VDD VSS.  Nodes as lc_dff (mq for start states).
* Sizes: 1 fin as lc_dff, but the NOR2's series pmos 2 fins each, so that q rises as fast as
*   lc_dff's 1-fin q inverter did (q drives c1n, 2 fins, the slave keeper and wire).
.subckt rx_dmx4_dv4 d clk rst q qb VDD VSS
Nckp ckb clk VDD VDD pmos_lvt nfin=1 l=21n
Nckn ckb clk VSS VSS nmos_lvt nfin=1 l=21n
Nip di d VDD VDD pmos_lvt nfin=1 l=21n
Nin di d VSS VSS nmos_lvt nfin=1 l=21n
Ntmn mx ckb di VSS nmos_lvt nfin=1 l=21n
Ntmp mx clk di VDD pmos_lvt nfin=1 l=21n
Nmp mq mx VDD VDD pmos_lvt nfin=1 l=21n
Nmn mq mx VSS VSS nmos_lvt nfin=1 l=21n
Nmfp mfb mq VDD VDD pmos_lvt nfin=1 l=21n
Nmfn mfb mq VSS VSS nmos_lvt nfin=1 l=21n
Ntmfn mx clk mfb VSS nmos_lvt nfin=1 l=21n
Ntmfp mx ckb mfb VDD pmos_lvt nfin=1 l=21n
Ntsn sx clk mq VSS nmos_lvt nfin=1 l=21n
Ntsp sx ckb mq VDD pmos_lvt nfin=1 l=21n
Nsp qb sx VDD VDD pmos_lvt nfin=1 l=21n
Nsn qb sx VSS VSS nmos_lvt nfin=1 l=21n
Nsfp1 qa rst VDD VDD pmos_lvt nfin=2 l=21n
Nsfp2 q qb qa VDD pmos_lvt nfin=2 l=21n
Nsfn1 q qb VSS VSS nmos_lvt nfin=1 l=21n
Nsfn2 q rst VSS VSS nmos_lvt nfin=1 l=21n
Ntsfn sx ckb q VSS nmos_lvt nfin=1 l=21n
Ntsfp sx clk q VDD pmos_lvt nfin=1 l=21n
Cw_ckb ckb VSS {0.15f*cscale*wirescale}
Cw_di di VSS {0.15f*cscale*wirescale}
Cw_mx mx VSS {0.15f*cscale*wirescale}
Cw_mq mq VSS {0.15f*cscale*wirescale}
Cw_mfb mfb VSS {0.15f*cscale*wirescale}
Cw_sx sx VSS {0.15f*cscale*wirescale}
Cw_qb qb VSS {0.15f*cscale*wirescale}
Cw_q q VSS {0.15f*cscale*wirescale}
.ends rx_dmx4_dv4
