* rx_dq_path: the lane's DQ receiver as one bench subcircuit, so that the lane (bench/lane.sp) and
* any other deck (block characterisation, timing) load and time these blocks exactly alike.
*
*   pad -> rx_amp -> outp/outn -> rx_sa even (clk = cki)  -> qe -> rx_dmx4 (clk = cki)  -> e0..e3, clke
*                              -> rx_sa odd  (clk = ckib) -> qo -> rx_dmx4 (clk = ckib) -> o0..o3, clko
*                              -> dqs_buf (the DQ slicer) -> dq_sl -> rx_pcpd (dqs_i = cki, dqs_q = ckq) -> up
*   arst -> rx_rstsync (clk = ckib) -> rst (both rx_dmx4's rst), rstl (the RTL last 2:1's rst)
*
* Loads (the next stage of each output, as in the lane):
*   outp/outn: two rx_sa inputs and one dqs_buf input (about 3.8 fF an output at tt while the
*     samplers evaluate, from the cells' headers), plus rx_amp's own wire load.
*   e0..e3, o0..o3: 0.6 fF*cscale each (one RTL flip-flop pin of the last 2:1); clke, clko: 4 fF*cscale
*     (the RTL's clock tree input); up: 0.6 fF*cscale (the logic's input pin); rstl: 0.6 fF*cscale (the
*     RTL's reset pin); rst: the two demuxes' rst pins (the cells' own wire loads); arst: rx_rstsync's
*     input (its driver is the bench's).
*   qe, qo: the demuxes' d inputs (the cells' own wire loads on top); qeb, qob: rx_sa's own dummy.
* Supplies: one pin a block (vdd_amp, vdd_sae, vdd_sao, vdd_dmxe, vdd_dmxo, vdd_slc, vdd_pd) so that the
* energy per block is integral V*I of its own source; VSS common. rx_rstsync, part of the demux, takes
* the even demux's supply vdd_dmxe (its energy counts with the demux's).
* Internal instance names (for start states): xamp, xsae, xsao, xdmxe, xdmxo, xslc, xpd, xrs. Under an
* instance X the demuxes' dividers are X.xdmxe.div2_q, X.xdmxe.xdiv2.mq, X.xdmxe.div4_q,
* X.xdmxe.xdiv4.mq (and xdmxo), the detector's latch X.xpd.qb; the samplers' latches are the ports
* qe/qeb and qo/qob; the reset synchroniser's flip-flops X.xrs.xs1 (q: X.xrs.s1q) and X.xrs.xs2 (q: the
* port rst), each with its master node mq.
* The strobe's receiver (bench/rx_dqs_path.sp) carries the same rx_amp load: two rx_sa clocked by the
* same cki/ckib and loaded like these, and its own dqs_buf in the slicer's place.
* No figure is measured on this subcircuit alone: the lane's figures (catrak/lane.py) are its figures.
*
.subckt rx_dq_path pad vref cki ckib ckq te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 ca0 ca1 ca2 ca3
+ outp outn qe qeb qo qob e0 e1 e2 e3 clke o0 o1 o2 o3 clko dq_sl up arst rst rstl
+ vdd_amp vdd_sae vdd_sao vdd_dmxe vdd_dmxo vdd_slc vdd_pd VSS
Xamp  pad vref outp outn vdd_amp VSS rx_amp
Xsae  outp outn cki  te0 te1 te2 te3 te4 qe qeb vdd_sae VSS rx_sa
Xsao  outp outn ckib to0 to1 to2 to3 to4 qo qob vdd_sao VSS rx_sa
Xdmxe qe cki  rst e0 e1 e2 e3 clke vdd_dmxe VSS rx_dmx4
Xdmxo qo ckib rst o0 o1 o2 o3 clko vdd_dmxo VSS rx_dmx4
* the dividers' reset, released on a ckib falling edge (cells/rx_rstsync.sp)
Xrs   arst ckib rst rstl vdd_dmxe VSS rx_rstsync
Clrl  rstl VSS {0.6f*cscale}
* the RTL's flip-flop pins load the demux outputs
Cle0 e0 VSS {0.6f*cscale}
Cle1 e1 VSS {0.6f*cscale}
Cle2 e2 VSS {0.6f*cscale}
Cle3 e3 VSS {0.6f*cscale}
Clce clke VSS {4f*cscale}
Clo0 o0 VSS {0.6f*cscale}
Clo1 o1 VSS {0.6f*cscale}
Clo2 o2 VSS {0.6f*cscale}
Clo3 o3 VSS {0.6f*cscale}
Clco clko VSS {4f*cscale}
* slicer and phase detector
Xslc  outp outn dq_sl vdd_slc VSS dqs_buf
Xpd   dq_sl cki ckq ca0 ca1 ca2 ca3 up vdd_pd VSS rx_pcpd
Clup  up VSS {0.6f*cscale}
.ends rx_dq_path
