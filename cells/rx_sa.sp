* rx_sa: DRAFT header (being characterised)
.subckt rx_sa inp inn clk trim0 trim1 trim2 trim3 trim4 q qb VDD VSS
Nci_p ckb clk VDD VDD pmos_lvt nfin=4 l=21n
Nci_n ckb clk VSS VSS nmos_lvt nfin=6 l=21n
Nt tail ckb VDD VDD pmos_lvt nfin=16 l=21n
N1 dp inp tail VDD pmos_lvt nfin=24 l=21n
N2 dn inn tail VDD pmos_lvt nfin=24 l=21n
N3 lp ln dp VDD pmos_lvt nfin=12 l=21n
N4 ln lp dn VDD pmos_lvt nfin=12 l=21n
N5 lp ln VSS VSS nmos_lvt nfin=4 l=21n
N6 ln lp VSS VSS nmos_lvt nfin=4 l=21n
N7 dp ckb VSS VSS nmos_lvt nfin=2 l=21n
N8 dn ckb VSS VSS nmos_lvt nfin=2 l=21n
N9 lp ckb VSS VSS nmos_lvt nfin=2 l=21n
N10 ln ckb VSS VSS nmos_lvt nfin=2 l=21n
* trim DAC: NMOS varactors (drain = source = integration node) on dp and dn,
* gates driven by matched local inverters
Ni0a_p nb0 trim0 VDD VDD pmos_lvt nfin=1 l=21n
Ni0a_n nb0 trim0 VSS VSS nmos_lvt nfin=1 l=21n
Ni0b_p bb0 nb0 VDD VDD pmos_lvt nfin=1 l=21n
Ni0b_n bb0 nb0 VSS VSS nmos_lvt nfin=1 l=21n
Nvp0 dp bb0 dp VSS nmos_lvt nfin=1 l=21n
Nvn0 dn nb0 dn VSS nmos_lvt nfin=1 l=21n
Ni1a_p nb1 trim1 VDD VDD pmos_lvt nfin=1 l=21n
Ni1a_n nb1 trim1 VSS VSS nmos_lvt nfin=1 l=21n
Ni1b_p bb1 nb1 VDD VDD pmos_lvt nfin=1 l=21n
Ni1b_n bb1 nb1 VSS VSS nmos_lvt nfin=1 l=21n
Nvp1 dp bb1 dp VSS nmos_lvt nfin=2 l=21n
Nvn1 dn nb1 dn VSS nmos_lvt nfin=2 l=21n
Ni2a_p nb2 trim2 VDD VDD pmos_lvt nfin=2 l=21n
Ni2a_n nb2 trim2 VSS VSS nmos_lvt nfin=2 l=21n
Ni2b_p bb2 nb2 VDD VDD pmos_lvt nfin=2 l=21n
Ni2b_n bb2 nb2 VSS VSS nmos_lvt nfin=2 l=21n
Nvp2 dp bb2 dp VSS nmos_lvt nfin=4 l=21n
Nvn2 dn nb2 dn VSS nmos_lvt nfin=4 l=21n
Ni3a_p nb3 trim3 VDD VDD pmos_lvt nfin=4 l=21n
Ni3a_n nb3 trim3 VSS VSS nmos_lvt nfin=4 l=21n
Ni3b_p bb3 nb3 VDD VDD pmos_lvt nfin=4 l=21n
Ni3b_n bb3 nb3 VSS VSS nmos_lvt nfin=4 l=21n
Nvp3 dp bb3 dp VSS nmos_lvt nfin=8 l=21n
Nvn3 dn nb3 dn VSS nmos_lvt nfin=8 l=21n
Ni4a_p nb4 trim4 VDD VDD pmos_lvt nfin=8 l=21n
Ni4a_n nb4 trim4 VSS VSS nmos_lvt nfin=8 l=21n
Ni4b_p bb4 nb4 VDD VDD pmos_lvt nfin=8 l=21n
Ni4b_n bb4 nb4 VSS VSS nmos_lvt nfin=8 l=21n
Nvp4 dp bb4 dp VSS nmos_lvt nfin=16 l=21n
Nvn4 dn nb4 dn VSS nmos_lvt nfin=16 l=21n
* fixed one-fin varactor on dn (on): centres the code at 16
Nti_p tie1 VSS VDD VDD pmos_lvt nfin=1 l=21n
Nti_n tie1 VSS VSS VSS nmos_lvt nfin=1 l=21n
Nvfix dn tie1 dn VSS nmos_lvt nfin=1 l=21n
Nvfixd dp VSS dp VSS nmos_lvt nfin=1 l=21n
Nbp_p lpb lp VDD VDD pmos_slvt nfin=2 l=21n
Nbp_n lpb lp VSS VSS nmos_slvt nfin=3 l=21n
Nbn_p lnb ln VDD VDD pmos_slvt nfin=2 l=21n
Nbn_n lnb ln VSS VSS nmos_slvt nfin=3 l=21n
Nla_p1 q  lnb VDD VDD pmos_slvt nfin=3 l=21n
Nla_p2 q  qb  VDD VDD pmos_slvt nfin=3 l=21n
Nla_n1 q  lnb xa  VSS nmos_slvt nfin=3 l=21n
Nla_n2 xa qb  VSS VSS nmos_slvt nfin=3 l=21n
Nlb_p1 qb lpb VDD VDD pmos_slvt nfin=3 l=21n
Nlb_p2 qb q   VDD VDD pmos_slvt nfin=3 l=21n
Nlb_n1 qb lpb xb  VSS nmos_slvt nfin=3 l=21n
Nlb_n2 xb q   VSS VSS nmos_slvt nfin=3 l=21n
Cd_qb qb VSS {0.11f*cscale}
Cw_ckb ckb VSS {0.15f*cscale*wirescale}
Cw_tail tail VSS {0.15f*cscale*wirescale}
Cw_dp dp VSS {0.15f*cscale*wirescale}
Cw_dn dn VSS {0.15f*cscale*wirescale}
Cw_lp lp VSS {0.15f*cscale*wirescale}
Cw_ln ln VSS {0.15f*cscale*wirescale}
Cw_lpb lpb VSS {0.15f*cscale*wirescale}
Cw_lnb lnb VSS {0.15f*cscale*wirescale}
Cw_xa xa VSS {0.15f*cscale*wirescale}
Cw_xb xb VSS {0.15f*cscale*wirescale}
Cw_q q VSS {0.15f*cscale*wirescale}
Cw_qb qb VSS {0.15f*cscale*wirescale}
Cw_nb0 nb0 VSS {0.15f*cscale*wirescale}
Cw_bb0 bb0 VSS {0.15f*cscale*wirescale}
Cw_nb1 nb1 VSS {0.15f*cscale*wirescale}
Cw_bb1 bb1 VSS {0.15f*cscale*wirescale}
Cw_nb2 nb2 VSS {0.15f*cscale*wirescale}
Cw_bb2 bb2 VSS {0.15f*cscale*wirescale}
Cw_nb3 nb3 VSS {0.15f*cscale*wirescale}
Cw_bb3 bb3 VSS {0.15f*cscale*wirescale}
Cw_nb4 nb4 VSS {0.15f*cscale*wirescale}
Cw_bb4 bb4 VSS {0.15f*cscale*wirescale}
Cw_tie1 tie1 VSS {0.15f*cscale*wirescale}
.ends rx_sa

