.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 VDD VSS
* ---- 6 GHz clock buffer: c6 (true), c6b (lags c6 by one inverter)
Nca_p c6n clk6g VDD VDD pmos_lvt nfin=2 l=21n
Nca_n c6n clk6g VSS VSS nmos_lvt nfin=2 l=21n
Ncb_p c6 c6n VDD VDD pmos_lvt nfin=4 l=21n
Ncb_n c6 c6n VSS VSS nmos_lvt nfin=4 l=21n
Ncc_p c6b c6 VDD VDD pmos_lvt nfin=2 l=21n
Ncc_n c6b c6 VSS VSS nmos_lvt nfin=2 l=21n
* ---- divide by 2 (3 GHz) and by 4 (1.5 GHz); no reset, start state by .ic on div2_q, div4_q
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
* ---- stage 1 (1.5 GHz select c1): retimed on c1 falling; first-out input through a latch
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
* ---- stage 2 (3 GHz select c3): retimed on c3 rising; first-out input through a latch open while c3 is low
Xs2lbe p0 c3b s2be VDD VSS lc_latch
Xs2fae p2 c3 s2ae s2abe VDD VSS lc_dff
Xs2me s2ae s2be c3 pe VDD VSS lc_mux2
Xs2lbo p1 c3b s2bo VDD VSS lc_latch
Xs2fao p3 c3 s2ao s2abo VDD VSS lc_dff
Xs2mo s2ao s2bo c3 po VDD VSS lc_mux2
* ---- stage 3 (6 GHz select c6): retimed on c6 rising; first-out (even) input through a latch open while c6 is low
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
