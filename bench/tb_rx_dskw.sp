* tb_rx_dskw -- one copy of the deskew bench's set-up: a bit's read deskew rx_dskw (cells/rx_dskw.sp)
* between a spine-tap-like driver and the bit's dqs_dist (cells/dqs_dist.sp) with its lane loads.
* catrak/dskw.py writes the decks that instantiate it and measures them: two stepping decks of one
* copy each whose code levels c0..c5 step through codes 0..31 and 32..63 while the strobe runs (a
* code's first clock edge settles, the second is read, the third checked), and two short static
* decks of two copies (codes 0 and 63, the cell's supply vcell at vdd - 20 / + 20 mV). This file
* holds the copy only (.subckt tb_dskw_copy), so every deck uses one set-up.
*
* Per copy, per phase (i and q alike):
*   pi (pq): a shared ideal 6 GHz square wave (20 ps edges) of the deck, behind 50 ohm, into a driver
*     inverter pair: lvt 3n/4p, then lvt 1n/1p (a weak tap driver; its 20-80 % edge at rx_dskw's
*     input, rising / falling, is printed by catrak.dskw, e.g. 13.5 / 9.3 ps at ss; rx_dline's
*     dqs_i edge is 14.0 / 12.3 ps at tt), 0.15 fF * cscale *
*     wirescale wire on each driver node (the second one the spine tap's stub), a 0 V meter, then
*     rx_dskw's dqs_i (dqs_q).
*   oi, oq: 0.3 fF * cscale * wirescale wire each, into one dqs_dist whose cki, ckib, ckq carry
*     3.5 / 2 / 1.5 fF * cscale (one rx_sa clock, one rx_dmx4 clock and rx_pcpd's inputs, as in
*     bench/tb_rx_dline.sp).
*   s0..s5: each through 1 kohm to the copy's code levels c0..c5 (the deck's vdd or 0: static in a
*     supply deck; in a stepping deck 0 / vdd sources that change with 20 ps ramps 1.05 periods
*     after a code's check edge), as the logic's register sets them.
*   Supplies: vdrv feeds the driver pair and dqs_dist, vcell rx_dskw alone (so a deck can move the
*     cell's supply by itself).
.subckt tb_dskw_copy pi pq c0 c1 c2 c3 c4 c5 di dq oi oq vdrv vcell VSS
Rsi pi ri 50
Ndai_p ai ri vdrv vdrv pmos_lvt nfin=4 l=21n
Ndai_n ai ri VSS VSS nmos_lvt nfin=3 l=21n
Ndbi_p ti ai vdrv vdrv pmos_lvt nfin=1 l=21n
Ndbi_n ti ai VSS VSS nmos_lvt nfin=1 l=21n
Cwai ai VSS {0.15f*cscale*wirescale}
Cwti ti VSS {0.15f*cscale*wirescale}
Vmi ti di 0
Rsq pq rq 50
Ndaq_p aq rq vdrv vdrv pmos_lvt nfin=4 l=21n
Ndaq_n aq rq VSS VSS nmos_lvt nfin=3 l=21n
Ndbq_p tq aq vdrv vdrv pmos_lvt nfin=1 l=21n
Ndbq_n tq aq VSS VSS nmos_lvt nfin=1 l=21n
Cwaq aq VSS {0.15f*cscale*wirescale}
Cwtq tq VSS {0.15f*cscale*wirescale}
Vmq tq dq 0
Rc0 s0 c0 1k
Rc1 s1 c1 1k
Rc2 s2 c2 1k
Rc3 s3 c3 1k
Rc4 s4 c4 1k
Rc5 s5 c5 1k
Xdskw di dq oi oq s0 s1 s2 s3 s4 s5 vcell VSS rx_dskw
Cwoi oi VSS {0.3f*cscale*wirescale}
Cwoq oq VSS {0.3f*cscale*wirescale}
Xdist oi oq cki ckib ckq vdrv VSS dqs_dist
Clki cki VSS {3.5f*cscale}
Clkib ckib VSS {2f*cscale}
Clkq ckq VSS {1.5f*cscale}
.ends tb_dskw_copy
