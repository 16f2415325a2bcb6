* rx_rstfan -- the sixteen DQ bits' reset request: one synchroniser on the strobe and its fan-out to
* the sixteen bits' rx_rstsync (cells/rx_rstsync.sp), so that all 32 rx_dmx4 dividers leave reset on
* one strobe edge.
* Ports: dqs_i arst rq0 rq1 ... rq15 VDD VSS.
*   dqs_i: the strobe from rx_dline (6 GHz, full swing) at the root of its distribution, where the
*     sixteen bits' dqs_dist hang on it.  With the distribution cells/rx_dqs_spine.sp in between,
*     this pin takes bit 7's tap (5 um from the root; the rstfan bench): there ckr follows the
*     distribution's delay as the sixteen bits' ckib do (on dqs_i ahead of it, ckr led every ckib
*     by that delay, 31 ps at tt, and the request's hold at the rx_rstsync fell to 7.3 ps at tt).
*   arst:  asynchronous reset request, active high (from the logic; any edge time).
*   rq<k>: bit k's synchronous request, active high: the arst pin of bit k's rx_rstsync.  rq0..rq15
*     are the taps of two wire spines (below), one port a bit.
*
* Why one request and sixteen synchronisers (and not one synchroniser driving the 32 resets).  Each
*   bit's rx_rstsync releases its own two demuxes on its own ckib (its own dqs_dist's copy of the
*   strobe), with the removal and recovery its header gives (one bit, local wires); a tree from one
*   synchroniser to the 32 NOR2 reset inputs would add its own delay (about 30 to 60 ps at ss) to a
*   release that must fall inside a window of about half a DQS_I period at every divider (after the
*   odd divider's edge, at least about 40 ps before the even one's at ss: cells/rx_rstsync.sp), and the
*   32 dividers' clocks come from sixteen dqs_dist at sixteen points of the strobe's spine.  Sixteen
*   asynchronous inputs, on the other hand, may each resolve on a different strobe edge, which puts
*   a bit's clkout a whole DQS_I period off the others (the crossing, rtl/catrak_crossing.sv, takes
*   all sixteen on one word clock).  So the asynchronous arst is synchronised once (here) and the
*   sixteen rx_rstsync take the synchronous request rq on the same ckib falling edge: its window is a
*   whole DQS_I period (166.7 ps) at each bit's first flip-flop, not half of one at the dividers.
*   Each bit's rx_rstsync then works exactly as in the one-bit lane (its s1 no longer a metastable
*   stage: its d is synchronous); the release comes four ckib falling edges after arst falls.
*
* Topology (10 devices here, and the 42 of the synchroniser's rx_rstsync)
*   ckr: a replica of dqs_dist's ckib path (the always-on transmission gate, then an inverter), so
*     that the synchroniser's clock tracks the sixteen bits' ckib over the corners: ckr = not dqs_i
*     at the root, about one dqs_dist delay later.
*   xgen: rx_rstsync clocked by ckr (s1 takes arst on ckr falling edges and resolves for a period,
*     s2 one period later): rqa falls two ckr falling edges after arst falls, one TG and an inverter
*     after the edge.
*   rqb = not rqa (inverter A); two drivers B_l and B_r (rq = not rqb), one a spine.
*   Spines (geometry, an estimate; pre-layout): the sixteen DQ slices in one column at a pitch of
*     P = 10 um, the strobe's slice (rx_amp, dqs_buf, rx_dline, this cell) in the middle between bits
*     7 and 8.  The left spine runs from the root past bits 7, 6, ..., 0 (taps 5, 15, ..., 75 um from
*     the root), the right one past bits 8, ..., 15; each spine is 75 um of minimum-width M4 (20.3
*     ohm/um, 0.189 fF/um: the kit flow's layer RC table), a pi section a segment (R = 20.3 ohm/um x
*     length x rscale, C = 0.189 fF/um x length x cscale x wirescale, half at each end), and each tap
*     carries a local stub of 0.15 fF x cscale x wirescale to its rx_rstsync's arst pin.  Routed
*     beside the strobe's own spine (dqs_i to the sixteen dqs_dist), so that a tap further out is
*     reached later by both.
*
* Timing (why this topology holds).  At bit k the request must change after bit k's ckib falling
*   edge N (hold at its s1) and settle before edge N + 1 (setup).  With the synchroniser on ckr, rq's
*   fall at tap k comes D_k = (ckr less ckib_k) + t_cq(xgen) + t(A) + t(B, spine to k) after bit k's
*   edge N.  ckr tracks a near bit's ckib (the replica); a far bit's ckib is later by the strobe
*   spine's delay, and its rq by this spine's, which is routed beside it.  So D_k lies between about
*   t_cq + t(A) + t(B) (hold side, near bits, fast corner) and that plus the spine (setup side, far
*   bits, slow corner, doubled wires), both far inside 166.7 ps.
*
* Sizes (target -> equation -> choice)
*   Replica: TG 1n/1p (the minimum; dqs_dist's is 2n/3p into its B2), inverter 1n/1p into xgen's clock
*     pin (0.34-0.44 fF, rx_rstsync's header) + 0.15 fF wire + Cdr 0.35 fF x cscale: about 0.45 fF a
*     fin of the inverter, as dqs_dist's B2 sees (3.6 fF on 8 fins), so that the replica's delay per
*     stage is about dqs_dist's.  It adds one TG's diffusion and a 2-fin gate to dqs_i (~0.1 fF).
*   A 3n/3p: xgen's rst inverter (3 fins) drives A's 6 fins, its s2q (2 fins) and wire: FO 2.7.
*   B_l, B_r 12n/12p each: a spine is 75 um (14.2 fF x cscale) and 8 taps of 0.15 fF wire plus a
*     1-fin inverter (rx_rstsync's arst: lc_dff's d, about 0.11 fF) = 16.3 fF at tt.  About 11 kohm a
*     fin (rx_dline's 72-fin driver gives 14 ps 20-80 % into 31.5 fF) -> 0.95 kohm for 12 fins ->
*     0.69 x 0.95 k x 16.3 fF = 11 ps, plus the spine's own 0.38 x R C (1.5 kohm x 14.2 fF) = 8 ps to
*     the far tap: about 20 ps at tt, twice that at ss with doubled wires, against the 166.7 ps window.
*     A drives the two B's 48 fins: FO 8 (the request has a period; A was kept small).  Measured
*     (the rstfan bench with its earlier stand-in driver on a bare strobe wire; with rx_dqs_spine,
*     that bench's own figures) from rqa's fall (A, B and the spine) to the near / far tap:
*     37.7 / 53.5 ps at ss, 19.2 / 26.4 ps at ff, 51.1 / 82.8 ps at ss with doubled wires (the estimate
*     was low by about 2 at the far tap: A's FO 8 and rqa's own slow edge); rqa falls 27.8 / 14.8 /
*     36.1 ps after ckr's falling edge; ckr leads bit 7's ckib by 8.1 / 3.5 / 6.0 ps.  So the request
*     reaches the sixteen rx_rstsync 80 to 81 ps after their ckib edge at ss with doubled wires, about
*     the middle of the period (hold 79.9, setup 85.4 ps at the worst pins).
*   rq's edge rate needs no more: it drives flip-flop inputs only.
*   Wire loads: 0.15 fF x cscale x wirescale on every local net of the cell (bir, ckr, rqa, rqb and
*   xgen's unused rstl output rstlg), and at each tap's stub; the spines as above.
*
* Figures: the rstfan bench (python3 -m catrak.rstfan, bench/tb_rx_rstfan.sp: the strobe's spine
*   with sixteen dqs_dist, this cell, sixteen rx_rstsync and 32 rx_dmx4, all real cells; its rows in
*   signoff/catrak.toml) prints removal and recovery at every divider, the request's hold and setup
*   at every rx_rstsync and the release edge; the datasheet's rx_rstfan section gives them from a
*   sign-off run, notes/rx-rstfan-sixteen-bit-release.md the design's runs and the start-state bench
*   with this cell in front of its bit (python3 -m catrak.framing --tree).
*   Not done: no metastability figure of xgen's s1 (ngspice's devices are silent); no mismatch run;
*   no layout (the spines are the estimate above).

.subckt rx_rstfan dqs_i arst rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15
+ VDD VSS
* ---- ckr: replica of dqs_dist's ckib path (always-on TG, then an inverter)
Nrtg_n bir VDD dqs_i VSS nmos_lvt nfin=1 l=21n
Nrtg_p bir VSS dqs_i VDD pmos_lvt nfin=1 l=21n
Nrb_p ckr bir VDD VDD pmos_lvt nfin=1 l=21n
Nrb_n ckr bir VSS VSS nmos_lvt nfin=1 l=21n
Cdr ckr VSS {0.35f*cscale}
* ---- the synchroniser: rqa = arst two ckr falling edges later
Xgen arst ckr rqa rstlg VDD VSS rx_rstsync
* ---- drivers: A, then one B a spine
Na_p rqb rqa VDD VDD pmos_lvt nfin=3 l=21n
Na_n rqb rqa VSS VSS nmos_lvt nfin=3 l=21n
Nbl_p sl0 rqb VDD VDD pmos_lvt nfin=12 l=21n
Nbl_n sl0 rqb VSS VSS nmos_lvt nfin=12 l=21n
Nbr_p sr0 rqb VDD VDD pmos_lvt nfin=12 l=21n
Nbr_n sr0 rqb VSS VSS nmos_lvt nfin=12 l=21n
* ---- left spine: sl0 (root) -5 um- rq7 -10 um- rq6 ... rq0 (75 um); pi sections
Rl1 sl0 rq7 {20.3*5*rscale}
Cl1a sl0 VSS {0.189f*2.5*cscale*wirescale}
Cl1b rq7 VSS {0.189f*2.5*cscale*wirescale}
Rl2 rq7 rq6 {20.3*10*rscale}
Cl2a rq7 VSS {0.189f*5*cscale*wirescale}
Cl2b rq6 VSS {0.189f*5*cscale*wirescale}
Rl3 rq6 rq5 {20.3*10*rscale}
Cl3a rq6 VSS {0.189f*5*cscale*wirescale}
Cl3b rq5 VSS {0.189f*5*cscale*wirescale}
Rl4 rq5 rq4 {20.3*10*rscale}
Cl4a rq5 VSS {0.189f*5*cscale*wirescale}
Cl4b rq4 VSS {0.189f*5*cscale*wirescale}
Rl5 rq4 rq3 {20.3*10*rscale}
Cl5a rq4 VSS {0.189f*5*cscale*wirescale}
Cl5b rq3 VSS {0.189f*5*cscale*wirescale}
Rl6 rq3 rq2 {20.3*10*rscale}
Cl6a rq3 VSS {0.189f*5*cscale*wirescale}
Cl6b rq2 VSS {0.189f*5*cscale*wirescale}
Rl7 rq2 rq1 {20.3*10*rscale}
Cl7a rq2 VSS {0.189f*5*cscale*wirescale}
Cl7b rq1 VSS {0.189f*5*cscale*wirescale}
Rl8 rq1 rq0 {20.3*10*rscale}
Cl8a rq1 VSS {0.189f*5*cscale*wirescale}
Cl8b rq0 VSS {0.189f*5*cscale*wirescale}
* ---- right spine: sr0 (root) -5 um- rq8 -10 um- rq9 ... rq15 (75 um)
Rr1 sr0 rq8 {20.3*5*rscale}
Cr1a sr0 VSS {0.189f*2.5*cscale*wirescale}
Cr1b rq8 VSS {0.189f*2.5*cscale*wirescale}
Rr2 rq8 rq9 {20.3*10*rscale}
Cr2a rq8 VSS {0.189f*5*cscale*wirescale}
Cr2b rq9 VSS {0.189f*5*cscale*wirescale}
Rr3 rq9 rq10 {20.3*10*rscale}
Cr3a rq9 VSS {0.189f*5*cscale*wirescale}
Cr3b rq10 VSS {0.189f*5*cscale*wirescale}
Rr4 rq10 rq11 {20.3*10*rscale}
Cr4a rq10 VSS {0.189f*5*cscale*wirescale}
Cr4b rq11 VSS {0.189f*5*cscale*wirescale}
Rr5 rq11 rq12 {20.3*10*rscale}
Cr5a rq11 VSS {0.189f*5*cscale*wirescale}
Cr5b rq12 VSS {0.189f*5*cscale*wirescale}
Rr6 rq12 rq13 {20.3*10*rscale}
Cr6a rq12 VSS {0.189f*5*cscale*wirescale}
Cr6b rq13 VSS {0.189f*5*cscale*wirescale}
Rr7 rq13 rq14 {20.3*10*rscale}
Cr7a rq13 VSS {0.189f*5*cscale*wirescale}
Cr7b rq14 VSS {0.189f*5*cscale*wirescale}
Rr8 rq14 rq15 {20.3*10*rscale}
Cr8a rq14 VSS {0.189f*5*cscale*wirescale}
Cr8b rq15 VSS {0.189f*5*cscale*wirescale}
* ---- local wire loads (each tap's stub to its rx_rstsync, and the cell's own nets)
Cw_rq0 rq0 VSS {0.15f*cscale*wirescale}
Cw_rq1 rq1 VSS {0.15f*cscale*wirescale}
Cw_rq2 rq2 VSS {0.15f*cscale*wirescale}
Cw_rq3 rq3 VSS {0.15f*cscale*wirescale}
Cw_rq4 rq4 VSS {0.15f*cscale*wirescale}
Cw_rq5 rq5 VSS {0.15f*cscale*wirescale}
Cw_rq6 rq6 VSS {0.15f*cscale*wirescale}
Cw_rq7 rq7 VSS {0.15f*cscale*wirescale}
Cw_rq8 rq8 VSS {0.15f*cscale*wirescale}
Cw_rq9 rq9 VSS {0.15f*cscale*wirescale}
Cw_rq10 rq10 VSS {0.15f*cscale*wirescale}
Cw_rq11 rq11 VSS {0.15f*cscale*wirescale}
Cw_rq12 rq12 VSS {0.15f*cscale*wirescale}
Cw_rq13 rq13 VSS {0.15f*cscale*wirescale}
Cw_rq14 rq14 VSS {0.15f*cscale*wirescale}
Cw_rq15 rq15 VSS {0.15f*cscale*wirescale}
Cw_bir bir VSS {0.15f*cscale*wirescale}
Cw_ckr ckr VSS {0.15f*cscale*wirescale}
Cw_rqb rqb VSS {0.15f*cscale*wirescale}
Cw_rqa rqa VSS {0.15f*cscale*wirescale}
Cw_rstlg rstlg VSS {0.15f*cscale*wirescale}
.ends rx_rstfan
