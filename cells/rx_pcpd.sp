* rx_pcpd draft (scratch)
.subckt rx_pcpd dq dqs_i dqs_q cal0 cal1 cal2 cal3 up VDD VSS
* ---- dqs_i replica chain
NIa1n ia1 dqs_i VSS VSS nmos_slvt nfin=10 l=21n
NIa1p ia1 dqs_i VDD VDD pmos_slvt nfin=10 l=21n
NIa2n ia2 ia1 VSS VSS nmos_slvt nfin=1 l=21n
NIa2p ia2 ia1 VDD VDD pmos_slvt nfin=1 l=21n
NIa3n ia3 ia2 VSS VSS nmos_slvt nfin=1 l=21n
NIa3p ia3 ia2 VDD VDD pmos_slvt nfin=1 l=21n
NIa4n ia4 ia3 VSS VSS nmos_slvt nfin=1 l=21n
NIa4p ia4 ia3 VDD VDD pmos_slvt nfin=1 l=21n
NIa5n ia5 ia4 VSS VSS nmos_slvt nfin=1 l=21n
NIa5p ia5 ia4 VDD VDD pmos_slvt nfin=1 l=21n
NIa6n ia6 ia5 VSS VSS nmos_slvt nfin=2 l=21n
NIa6p ia6 ia5 VDD VDD pmos_slvt nfin=2 l=21n
* fan-out loads that trim the chain delay (dummy inverters)
NLd2n dl2 ia2 VSS VSS nmos_slvt nfin=1 l=21n
NLd2p dl2 ia2 VDD VDD pmos_slvt nfin=1 l=21n
NLd6n dl6 ia6 VSS VSS nmos_slvt nfin=1 l=21n
NLd6p dl6 ia6 VDD VDD pmos_slvt nfin=1 l=21n
* SA clock: cks = ia6 delayed two stages (wb carries a dummy load: about 3 ps after the window closes)
NIa7n wb ia6 VSS VSS nmos_slvt nfin=1 l=21n
NIa7p wb ia6 VDD VDD pmos_slvt nfin=1 l=21n
NLdwn dlw wb VSS VSS nmos_slvt nfin=1 l=21n
NLdwp dlw wb VDD VDD pmos_slvt nfin=1 l=21n
NCkn cks wb VSS VSS nmos_slvt nfin=2 l=21n
NCkp cks wb VDD VDD pmos_slvt nfin=2 l=21n
* ---- dqs_q chain (reset start)
NQa1n qa1 dqs_q VSS VSS nmos_slvt nfin=10 l=21n
NQa1p qa1 dqs_q VDD VDD pmos_slvt nfin=10 l=21n
NQa2n qa2 qa1 VSS VSS nmos_slvt nfin=1 l=21n
NQa2p qa2 qa1 VDD VDD pmos_slvt nfin=1 l=21n
NQa3n qa3 qa2 VSS VSS nmos_slvt nfin=1 l=21n
NQa3p qa3 qa2 VDD VDD pmos_slvt nfin=1 l=21n
NQa4n qa4 qa3 VSS VSS nmos_slvt nfin=1 l=21n
NQa4p qa4 qa3 VDD VDD pmos_slvt nfin=1 l=21n
NQa5n qa5 qa4 VSS VSS nmos_slvt nfin=1 l=21n
NQa5p qa5 qa4 VDD VDD pmos_slvt nfin=1 l=21n
NQa6n qa6 qa5 VSS VSS nmos_slvt nfin=1 l=21n
NQa6p qa6 qa5 VDD VDD pmos_slvt nfin=1 l=21n
* reset = NOR(ia4, qa6)
NRp1 r1  ia4 VDD VDD pmos_slvt nfin=3 l=21n
NRp2 rst qa6 r1  VDD pmos_slvt nfin=3 l=21n
NRn1 rst ia4 VSS VSS nmos_slvt nfin=2 l=21n
NRn2 rst qa6 VSS VSS nmos_slvt nfin=2 l=21n
* ---- dq path
NDa1n dn1 dq VSS VSS nmos_slvt nfin=10 l=21n
NDa1p dn1 dq VDD VDD pmos_slvt nfin=10 l=21n
NDsn dqh dn1 VSS VSS nmos_slvt nfin=2 l=21n
NDsp dqh dn1 VDD VDD pmos_slvt nfin=2 l=21n
NDtn dql VDD dn1 VSS nmos_slvt nfin=2 l=21n
NDtp dql VSS dn1 VDD pmos_slvt nfin=2 l=21n
* ---- window gating: gm = NAND(ia6, dql), gp = NAND(ia6, dqh), dump gd = NAND(gm, gp)
NGm1 gm  dql VDD VDD pmos_slvt nfin=1 l=21n
NGm2 gm  ia6 VDD VDD pmos_slvt nfin=1 l=21n
NGm3 gm  dql gm_n VSS nmos_slvt nfin=2 l=21n
NGm4 gm_n ia6 VSS VSS nmos_slvt nfin=2 l=21n
NGp1 gp  dqh VDD VDD pmos_slvt nfin=1 l=21n
NGp2 gp  ia6 VDD VDD pmos_slvt nfin=1 l=21n
NGp3 gp  dqh gp_n VSS nmos_slvt nfin=2 l=21n
NGp4 gp_n ia6 VSS VSS nmos_slvt nfin=2 l=21n
NGd1 gd  gm  VDD VDD pmos_slvt nfin=1 l=21n
NGd2 gd  gp  VDD VDD pmos_slvt nfin=1 l=21n
NGd3 gd  gm  gd_n VSS nmos_slvt nfin=2 l=21n
NGd4 gd_n gp VSS VSS nmos_slvt nfin=2 l=21n
* ---- tail (always on) and three-way steering
NTl  t   VSS  VDD VDD pmos_rvt nfin=1 l=21n
NSd  VSS gd  t   VDD pmos_lvt nfin=2 l=21n
NSm  cm  gm  t   VDD pmos_lvt nfin=2 l=21n
NSp  cp  gp  t   VDD pmos_lvt nfin=2 l=21n
* ---- capacitors and DAC
C0m cm VSS {2.35f*cscale}
C0p cp VSS {2.35f*cscale}
CUm0 cm bm0 {0.307f*cscale}
CUm1 cm bm1 {0.307f*cscale}
CUm2 cm bm2 {0.533f*cscale}
CUm3 cm bm3 {0.966f*cscale}
CUm4 cm bm4 {1.818f*cscale}
NWm0 bm0 VDD   VSS VSS nmos_lvt nfin=1 l=21n
NWm1 bm1 calb0 VSS VSS nmos_lvt nfin=1 l=21n
NWm2 bm2 calb1 VSS VSS nmos_lvt nfin=1 l=21n
NWm3 bm3 calb2 VSS VSS nmos_lvt nfin=2 l=21n
NWm4 bm4 calb3 VSS VSS nmos_lvt nfin=4 l=21n
CUp0 cp bp0 {0.307f*cscale}
CUp1 cp bp1 {0.307f*cscale}
CUp2 cp bp2 {0.533f*cscale}
CUp3 cp bp3 {0.966f*cscale}
CUp4 cp bp4 {1.818f*cscale}
NWp0 bp0 VSS   VSS VSS nmos_lvt nfin=1 l=21n
NWp1 bp1 cal0  VSS VSS nmos_lvt nfin=1 l=21n
NWp2 bp2 cal1  VSS VSS nmos_lvt nfin=1 l=21n
NWp3 bp3 cal2  VSS VSS nmos_lvt nfin=2 l=21n
NWp4 bp4 cal3  VSS VSS nmos_lvt nfin=4 l=21n
NBi0n calb0 cal0 VSS VSS nmos_rvt nfin=1 l=21n
NBi0p calb0 cal0 VDD VDD pmos_rvt nfin=1 l=21n
NBi1n calb1 cal1 VSS VSS nmos_rvt nfin=1 l=21n
NBi1p calb1 cal1 VDD VDD pmos_rvt nfin=1 l=21n
NBi2n calb2 cal2 VSS VSS nmos_rvt nfin=1 l=21n
NBi2p calb2 cal2 VDD VDD pmos_rvt nfin=1 l=21n
NBi3n calb3 cal3 VSS VSS nmos_rvt nfin=1 l=21n
NBi3p calb3 cal3 VDD VDD pmos_rvt nfin=1 l=21n
* ---- reset
NXm cm rst VSS VSS nmos_slvt nfin=10 l=21n
NXp cp rst VSS VSS nmos_slvt nfin=10 l=21n
* ---- PMOS-input StrongARM
NAt  s   cks VDD VDD pmos_slvt nfin=6 l=21n
NAi1 x1  cm  s   VDD pmos_slvt nfin=4 l=21n
NAi2 x2  cp  s   VDD pmos_slvt nfin=4 l=21n
NAp1 oa  ob  x1  VDD pmos_slvt nfin=3 l=21n
NAp2 ob  oa  x2  VDD pmos_slvt nfin=3 l=21n
NAn1 oa  ob  VSS VSS nmos_slvt nfin=2 l=21n
NAn2 ob  oa  VSS VSS nmos_slvt nfin=2 l=21n
NAr1 oa  cks VSS VSS nmos_slvt nfin=1 l=21n
NAr2 ob  cks VSS VSS nmos_slvt nfin=1 l=21n
NAr3 x1  cks VSS VSS nmos_slvt nfin=1 l=21n
NAr4 x2  cks VSS VSS nmos_slvt nfin=1 l=21n
* ---- output latch: skewed inverters (threshold above the sampler's ~0.3 V common-mode rise)
* then a NAND set/reset latch whose output is up (set by ob, reset by oa)
NUan oab oa  VSS VSS nmos_lvt nfin=2 l=21n
NUap oab oa  VDD VDD pmos_slvt nfin=3 l=21n
NUbn obb ob  VSS VSS nmos_lvt nfin=2 l=21n
NUbp obb ob  VDD VDD pmos_slvt nfin=3 l=21n
NQ1  up  obb VDD VDD pmos_slvt nfin=3 l=21n
NQ2  up  qb  VDD VDD pmos_slvt nfin=2 l=21n
NQ3  up  obb nq  VSS nmos_slvt nfin=4 l=21n
NQ4  nq  qb  VSS VSS nmos_slvt nfin=4 l=21n
NQ5  qb  oab VDD VDD pmos_slvt nfin=2 l=21n
NQ6  qb  up  VDD VDD pmos_slvt nfin=2 l=21n
NQ7  qb  oab nqb VSS nmos_slvt nfin=2 l=21n
NQ8  nqb up  VSS VSS nmos_slvt nfin=2 l=21n
* ---- wire loads
Cw_ia1 ia1 VSS {0.15f*cscale*wirescale}
Cw_ia2 ia2 VSS {0.15f*cscale*wirescale}
Cw_ia3 ia3 VSS {0.15f*cscale*wirescale}
Cw_ia4 ia4 VSS {0.15f*cscale*wirescale}
Cw_ia5 ia5 VSS {0.15f*cscale*wirescale}
Cw_ia6 ia6 VSS {0.15f*cscale*wirescale}
Cw_wb  wb  VSS {0.15f*cscale*wirescale}
Cw_dlw dlw VSS {0.15f*cscale*wirescale}
Cw_dl2 dl2 VSS {0.15f*cscale*wirescale}
Cw_dl6 dl6 VSS {0.15f*cscale*wirescale}
Cw_cks cks VSS {0.15f*cscale*wirescale}
Cw_qa1 qa1 VSS {0.15f*cscale*wirescale}
Cw_qa2 qa2 VSS {0.15f*cscale*wirescale}
Cw_qa3 qa3 VSS {0.15f*cscale*wirescale}
Cw_qa4 qa4 VSS {0.15f*cscale*wirescale}
Cw_qa5 qa5 VSS {0.15f*cscale*wirescale}
Cw_qa6 qa6 VSS {0.15f*cscale*wirescale}
Cw_r1  r1  VSS {0.15f*cscale*wirescale}
Cw_rst rst VSS {0.15f*cscale*wirescale}
Cw_dn1 dn1 VSS {0.15f*cscale*wirescale}
Cw_dqh dqh VSS {0.15f*cscale*wirescale}
Cw_dql dql VSS {0.15f*cscale*wirescale}
Cw_gm  gm  VSS {0.15f*cscale*wirescale}
Cw_gp  gp  VSS {0.15f*cscale*wirescale}
Cw_gm_n gm_n VSS {0.15f*cscale*wirescale}
Cw_gp_n gp_n VSS {0.15f*cscale*wirescale}
Cw_gd  gd  VSS {0.15f*cscale*wirescale}
Cw_gd_n gd_n VSS {0.15f*cscale*wirescale}
Cw_t   t   VSS {0.15f*cscale*wirescale}
Cw_cm  cm  VSS {0.15f*cscale*wirescale}
Cw_cp  cp  VSS {0.15f*cscale*wirescale}
Cw_bm0 bm0 VSS {0.15f*cscale*wirescale}
Cw_bm1 bm1 VSS {0.15f*cscale*wirescale}
Cw_bm2 bm2 VSS {0.15f*cscale*wirescale}
Cw_bm3 bm3 VSS {0.15f*cscale*wirescale}
Cw_bm4 bm4 VSS {0.15f*cscale*wirescale}
Cw_bp0 bp0 VSS {0.15f*cscale*wirescale}
Cw_bp1 bp1 VSS {0.15f*cscale*wirescale}
Cw_bp2 bp2 VSS {0.15f*cscale*wirescale}
Cw_bp3 bp3 VSS {0.15f*cscale*wirescale}
Cw_bp4 bp4 VSS {0.15f*cscale*wirescale}
Cw_calb0 calb0 VSS {0.15f*cscale*wirescale}
Cw_calb1 calb1 VSS {0.15f*cscale*wirescale}
Cw_calb2 calb2 VSS {0.15f*cscale*wirescale}
Cw_calb3 calb3 VSS {0.15f*cscale*wirescale}
Cw_s   s   VSS {0.15f*cscale*wirescale}
Cw_x1  x1  VSS {0.15f*cscale*wirescale}
Cw_x2  x2  VSS {0.15f*cscale*wirescale}
Cw_oa  oa  VSS {0.15f*cscale*wirescale}
Cw_ob  ob  VSS {0.15f*cscale*wirescale}
Cw_oab oab VSS {0.15f*cscale*wirescale}
Cw_obb obb VSS {0.15f*cscale*wirescale}
Cw_qb  qb  VSS {0.15f*cscale*wirescale}
Cw_nq  nq  VSS {0.15f*cscale*wirescale}
Cw_nqb nqb VSS {0.15f*cscale*wirescale}
.ends rx_pcpd
