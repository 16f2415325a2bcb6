.subckt rx_dmx4 d clk q0 q1 q2 q3 clkout VDD VSS
* ---- clock input: one small inverter (the only load on the 6 GHz strobe)
Nci_p ckn clk VDD VDD pmos_lvt nfin=1 l=21n
Nci_n ckn clk VSS VSS nmos_lvt nfin=1 l=21n
* ---- divide by 2 on clk falling edges (3 GHz), no reset
Xdiv2 div2_qb ckn div2_q div2_qb VDD VSS lc_dff
Ncd_p c3 div2_qb VDD VDD pmos_lvt nfin=3 l=21n
Ncd_n c3 div2_qb VSS VSS nmos_lvt nfin=3 l=21n
Nce_p c3b c3 VDD VDD pmos_lvt nfin=2 l=21n
Nce_n c3b c3 VSS VSS nmos_lvt nfin=2 l=21n
* ---- divide by 4 on c3 falling edges (1.5 GHz), no reset
Xdiv4 div4_qb c3b div4_q div4_qb VDD VSS lc_dff
Ncf_p c1n div4_q VDD VDD pmos_lvt nfin=1 l=21n
Ncf_n c1n div4_q VSS VSS nmos_lvt nfin=1 l=21n
Ncg_p c1 c1n VDD VDD pmos_lvt nfin=3 l=21n
Ncg_n c1 c1n VSS VSS nmos_lvt nfin=3 l=21n
Nch_p c1b c1 VDD VDD pmos_lvt nfin=2 l=21n
Nch_n c1b c1 VSS VSS nmos_lvt nfin=2 l=21n
Nco_p clkout div4_qb VDD VDD pmos_lvt nfin=4 l=21n
Nco_n clkout div4_qb VSS VSS nmos_lvt nfin=4 l=21n
* ---- stage A (6 -> 3 Gb/s): d sampled on c3 rising (xa) and on c3 falling (ya, master-slave of two latches);
*      yb re-times ya to c3 rising
Xsax d c3 xa xab VDD VSS lc_dff
Xsaym d c3 yam VDD VSS lc_latch
Xsays yam c3b ya VDD VSS lc_latch
Xsayb ya c3 yb VDD VSS lc_latch
* ---- stage B (3 -> 1.5 Gb/s): each stream sampled on c1 rising (new) and on c1 falling re-timed to c1 rising (old)
Xsbxn xa c1 q3 xnb VDD VSS lc_dff
Xsbxf xa c1b xo xob VDD VSS lc_dff
Xsbxo xo c1 q1 VDD VSS lc_latch
Xsbyn yb c1 q2 ynb VDD VSS lc_dff
Xsbyf yb c1b yo yob VDD VSS lc_dff
Xsbyo yo c1 q0 VDD VSS lc_latch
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
