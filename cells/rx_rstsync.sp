* rx_rstsync -- reset synchroniser of the RX demuxes' dividers, in the strobe's domain (DQS_I = cki).
* Ports: arst cki rst rstl VDD VSS.
*   arst: asynchronous reset request, active high (from the logic or a bench source, any edge time).
*   cki:  the even sampler's clock (DQS_I after dqs_dist, 6 GHz, full swing).
*   rst:  to both rx_dmx4 rst pins (active high); falls a fixed delay after a cki rising edge.
*   rstl: to the RTL last 2:1's rst pin (active high, the same edge one inverter later).
*
* Why a reset (and not a word slip found by training): with the dividers of both rx_dmx4 held and
*   released on known strobe edges, the even and odd demuxes' 4-bit frames stand in one relation by
*   construction, so rx_last2to1 pairs e[m] with o[m] right from the first word without any training
*   step; the transistor lane compares only 16 words a run after 2.5 ns of settling, far too short for
*   an ALIGN step to find a slip.
*
* Topology (44 devices)
*   ckn = not cki: one 1-fin inverter, the only load on the 6 GHz clock (like rx_dmx4's clock input).
*   s1, s2: two lc_dff clocked by ckn, so they take their input on cki FALLING edges; s1 takes arst
*     (the metastable stage: a whole cki period to resolve before s2 takes it), s2 gives rst.
*   rstl = not s2's qb (a 1-fin inverter), so the RTL's pin does not load rst's edge.
*   Assertion is synchronous: rst rises on the second cki falling edge after arst rises, so the strobe
*   must run while arst is high (the demuxes need a running strobe anyway, cells/rx_dmx4.sp).  In the
*   lane s1 and s2 start in reset (.ic q = mq = vdd) with arst high from t = 0.
*
* Timing (why cki falling).  The even rx_dmx4 (clk = cki) moves its divide-by-2 on cki falling edges,
*   the odd one (clk = ckib) on ckib falling edges, i.e. about cki rising.  rst must fall away from both:
*   cki falling + ckn + s2's clock-to-q + the dividers' NOR puts it after the even demux's edge of the
*   same cki falling (hold side) and well before the odd demux's next edge half a period later (setup
*   side); the even demux's first toggle is the next cki falling edge after that, one whole period
*   after the launching edge.  So after rst falls the odd demux's divider toggles first (at the next
*   ckib falling edge) and the even one half a cki period later: clko leads clke by half a cki period
*   plus the clocks' skew, at every start state.  Margins (rst at the demuxes' pins against their
*   divide-by-2 clock ckn, measured by catrak.framing at each start state): see "Simulated" below.
*
* Sizes (target -> choice)
*   ckn 1 fin: cki's load one 1-fin inverter (0.12 fF at tt, as rx_dmx4's clk), against two lc_dff clock
*     pins (0.66 fF) had they taken cki directly; it drives two lc_dff clock pins (12 fins) + wire, FO 7:
*     slower edges that only move the release later, where the setup side has room (see margins).
*   s1, s2: lc_dff, every device 1 fin (the leaf cell as it is): s2's q drives the four NOR inputs of
*     the two demuxes (10 fins) + wire.
*   rstl inverter 1 fin: the RTL's reset pin (0.6 fF) and wire; its edge has no timing of its own (the
*     demuxes' clkout stands still while rst is high).
*   Wire loads: 0.15 fF x cscale x wirescale on every net of the cell.
*
* Simulated: see catrak/framing.py (the start-state bench: both rx_dmx4 and this cell, four start
*   states of the odd demux's dividers) and the lane (bench/lane.sp).  Figures there and in the
*   start-state bench's notes; not characterised on its own.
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
