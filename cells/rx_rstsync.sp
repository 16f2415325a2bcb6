* rx_rstsync -- reset synchroniser of the RX demuxes' dividers, in the strobe's domain (ckib = DQS_I's
* inverse from dqs_dist, the odd sampler's clock).
* Ports: arst ckib rst rstl VDD VSS.
*   arst: asynchronous reset request, active high (from the logic or a bench source, any edge time).
*   ckib: the odd sampler's clock (6 GHz, full swing).
*   rst:  to both rx_dmx4's rst pins (active high); falls a fixed delay after a ckib falling edge.
*   rstl: to the RTL last 2:1's rst pin (active high; the same edge two inverters later).
*
* Why a reset (and not a word slip found by training): with the dividers of both rx_dmx4 held and
*   released on one known strobe edge, the even and odd demuxes' 4-bit frames stand in one relation by
*   construction, so rx_last2to1 pairs e[m] with o[m] right from the first word without any training
*   step; the transistor lane compares only 16 words a run after 2.5 ns of settling, far too short for
*   an ALIGN step to find a slip.
*
* Topology (42 devices)
*   ckn = not ckib: one 2-fin inverter.
*   s1: lc_dff clocked by ckn (takes arst on ckib falling edges): the metastable stage, with a whole
*     period to resolve before s2 takes it.
*   s2: a falling-edge flip-flop on ckib itself (master TG open while ckib high, slave TG open while
*     ckib low, the other phase from ckn), d = s1's qb; its slave's inverter (3 fins) is rst, so rst =
*     arst two ckib falling edges later, one TG and one inverter after the edge.  s2q = not rst (1 fin)
*     feeds its keeper and rstl = not s2q (1 fin).
*   Assertion is synchronous: rst rises on the second ckib falling edge after arst rises, so the strobe
*   must run while arst is high (the demuxes need a running strobe anyway, cells/rx_dmx4.sp).  In the
*   lane s1 and s2 start in reset (.ic, catrak/framing.py sync_ic) with arst high from t = 0.
*
* Timing (why ckib falling, and why s2 on ckib itself).  The odd rx_dmx4 (clk = ckib) moves its
*   divide-by-2 on ckib falling edges (through its own 1-fin clock inverter), the even one (clk = cki)
*   on cki falling edges, half a period later.  rst must fall after the odd demux's edge (removal: that
*   edge still sees the reset) and early enough before the even demux's next edge that the released
*   NOR2 input has reached the divider's master node (recovery).  The even demux then toggles first
*   and the odd one half a period later, in every start state: the pairing rx_last2to1 needs.  The
*   window is about 74 ps at ss in the lane; released from a flip-flop on cki falling the odd demux
*   toggled first and the words paired one DQS cycle apart, and behind ckn and an lc_dff's full
*   clock-to-q the even demux's recovery was 35 ps at ss, too little (notes/rx-framing-reset.md).
*   Margins (rst at the demuxes' pins against their ckn rising edges; catrak/framing.py, its
*   start-state bench at wirescale 1): recovery to the even demux 69.6 ps at ss, 75.5 ps at ff;
*   removal after the odd demux's edge 17.6 ps at ss, 9.3 ps at ff; in the lane's first 1.8 ns at ss
*   55.7 / 18.0 ps.  The removal needs only that rst's NOR2 output moves after the odd divider's master
*   TG has closed (its own clock inverter later): it may be close to 0.
*
* Sizes (target -> choice)
*   ckn 2 fins: with s2's TGs ckib's load 0.34-0.44 fF (measured, below) against about 0.66 fF had s1
*     and s2 been lc_dff on ckib; it drives s1's clock pin (6 fins) and s2's other
*     phase (4 TG gates) + wire: FO 3.2, so that s2's TGs switch within one FO3 delay of ckib.
*   s2's four TGs on ckib: 1 fin each (4 fins on ckib); rst inverter 3 fins: rst drives the two
*     demuxes' NOR2 inputs (10 fins) + wires (3 x 0.15 fF): FO 3.3.  The rest 1 fin (minimum).
*   s1: lc_dff as it is (1 fin).  rstl 1 fin: the RTL's reset pin (0.6 fF) and wire; its edge has no
*     timing of its own (the demuxes' clkout stands still while rst is high).
*   Wire loads: 0.15 fF x cscale x wirescale on every net of the cell.
*   Clock load on ckib, measured (charge of ckib's rising edges into the cell over vdd, catrak/framing.py):
*     0.335 fF at ss, 0.443 fF at ff (ckn and s2's four TG gates); cki none.  The characterisation's
*     decks (bench/char_strobe.sp, char_front.sp) stand it in with 0.25 fF (an estimate from ckn alone).
*
* Sixteen bits: each bit has its own rx_rstsync on its own ckib, its arst the synchronous request
*   rq<k> of cells/rx_rstfan.sp (one synchroniser for the sixteen, on a replica of dqs_dist's ckib
*   path), so that all sixteen take it on the same ckib edge and all 32 dividers leave reset on one
*   strobe edge; s1 is then a retiming stage, not a metastable one.  In the one-bit lane and the
*   start-state bench arst comes straight from a bench source (asynchronous), as before.
* Simulated: only with both rx_dmx4 (catrak/framing.py's start-state bench at ss and ff; the lane,
*   bench/lane.sp); sixteen of them with 32 rx_dmx4 in catrak/rstfan.py's bench.  Not characterised
*   on its own.
* Not done: no metastability figure of s1 (ngspice's devices are silent); no mismatch run.

.subckt rx_rstsync arst ckib rst rstl VDD VSS
* ---- clock: one 2-fin inverter on ckib (s1's clock and s2's second phase)
Nck_p ckn ckib VDD VDD pmos_lvt nfin=2 l=21n
Nck_n ckn ckib VSS VSS nmos_lvt nfin=2 l=21n
* ---- s1: lc_dff on ckn rising (ckib falling), takes arst
Xs1 arst ckn s1q s1qb VDD VSS lc_dff
* ---- s2: falling-edge flip-flop on ckib/ckn (master open while ckib high, slave while ckib low),
*      d = s1qb, rst = its slave's inverter (3 fins), so rst = arst two ckib falling edges later
Ns2i_p s2di s1qb VDD VDD pmos_lvt nfin=1 l=21n
Ns2i_n s2di s1qb VSS VSS nmos_lvt nfin=1 l=21n
Ns2m_tn s2mx ckib s2di VSS nmos_lvt nfin=1 l=21n
Ns2m_tp s2mx ckn s2di VDD pmos_lvt nfin=1 l=21n
Ns2mq_p s2mq s2mx VDD VDD pmos_lvt nfin=1 l=21n
Ns2mq_n s2mq s2mx VSS VSS nmos_lvt nfin=1 l=21n
Ns2mf_p s2mfb s2mq VDD VDD pmos_lvt nfin=1 l=21n
Ns2mf_n s2mfb s2mq VSS VSS nmos_lvt nfin=1 l=21n
Ns2mk_tn s2mx ckn s2mfb VSS nmos_lvt nfin=1 l=21n
Ns2mk_tp s2mx ckib s2mfb VDD pmos_lvt nfin=1 l=21n
Ns2s_tn s2sx ckn s2mq VSS nmos_lvt nfin=1 l=21n
Ns2s_tp s2sx ckib s2mq VDD pmos_lvt nfin=1 l=21n
Ns2r_p rst s2sx VDD VDD pmos_lvt nfin=3 l=21n
Ns2r_n rst s2sx VSS VSS nmos_lvt nfin=3 l=21n
Ns2q_p s2q rst VDD VDD pmos_lvt nfin=1 l=21n
Ns2q_n s2q rst VSS VSS nmos_lvt nfin=1 l=21n
Ns2sk_tn s2sx ckib s2q VSS nmos_lvt nfin=1 l=21n
Ns2sk_tp s2sx ckn s2q VDD pmos_lvt nfin=1 l=21n
* ---- the RTL's reset: a 1-fin inverter from s2q
Nrl_p rstl s2q VDD VDD pmos_lvt nfin=1 l=21n
Nrl_n rstl s2q VSS VSS nmos_lvt nfin=1 l=21n
Cw_ckn ckn VSS {0.15f*cscale*wirescale}
Cw_s1q s1q VSS {0.15f*cscale*wirescale}
Cw_s1qb s1qb VSS {0.15f*cscale*wirescale}
Cw_s2di s2di VSS {0.15f*cscale*wirescale}
Cw_s2mx s2mx VSS {0.15f*cscale*wirescale}
Cw_s2mq s2mq VSS {0.15f*cscale*wirescale}
Cw_s2mfb s2mfb VSS {0.15f*cscale*wirescale}
Cw_s2sx s2sx VSS {0.15f*cscale*wirescale}
Cw_s2q s2q VSS {0.15f*cscale*wirescale}
Cw_rst rst VSS {0.15f*cscale*wirescale}
Cw_rstl rstl VSS {0.15f*cscale*wirescale}
.ends rx_rstsync
