* dqs_dist (draft)
.subckt dqs_dist dqs_i dqs_q cki ckib ckq VDD VSS
* i splitter: dqs_i -> inverter -> ai -> inverter -> cki; dqs_i -> transmission gate -> bi -> inverter -> ckib
Nia1_p ai dqs_i VDD VDD pmos_lvt nfin=3 l=21n
Nia1_n ai dqs_i VSS VSS nmos_lvt nfin=2 l=21n
Nitg_n bi VDD dqs_i VSS nmos_lvt nfin=2 l=21n
Nitg_p bi VSS dqs_i VDD pmos_lvt nfin=3 l=21n
Nia2_p cki ai VDD VDD pmos_lvt nfin=4 l=21n
Nia2_n cki ai VSS VSS nmos_lvt nfin=3 l=21n
Nib2_p ckib bi VDD VDD pmos_lvt nfin=4 l=21n
Nib2_n ckib bi VSS VSS nmos_lvt nfin=3 l=21n
Nib2x0_n ckib bi VSS VSS nmos_rvt nfin=1 l=21n
Nix1a_p bi ai VDD VDD pmos_lvt nfin=1 l=21n
Nix1a_n bi ai VSS VSS nmos_lvt nfin=1 l=21n
Nix1b_p ai bi VDD VDD pmos_lvt nfin=1 l=21n
Nix1b_n ai bi VSS VSS nmos_lvt nfin=1 l=21n
Nix2a_p ckib cki VDD VDD pmos_lvt nfin=1 l=21n
Nix2a_n ckib cki VSS VSS nmos_lvt nfin=1 l=21n
Nix2b_p cki ckib VDD VDD pmos_lvt nfin=1 l=21n
Nix2b_n cki ckib VSS VSS nmos_lvt nfin=1 l=21n
* q splitter: dqs_q -> inverter -> aq -> inverter -> ckq; dqs_q -> transmission gate -> bq -> inverter -> ckqb
Nqa1_p aq dqs_q VDD VDD pmos_lvt nfin=3 l=21n
Nqa1_n aq dqs_q VSS VSS nmos_lvt nfin=2 l=21n
Nqtg_n bq VDD dqs_q VSS nmos_lvt nfin=2 l=21n
Nqtg_p bq VSS dqs_q VDD pmos_lvt nfin=3 l=21n
Nqa2_p ckq aq VDD VDD pmos_lvt nfin=4 l=21n
Nqa2_n ckq aq VSS VSS nmos_lvt nfin=3 l=21n
Nqb2_p ckqb bq VDD VDD pmos_lvt nfin=4 l=21n
Nqb2_n ckqb bq VSS VSS nmos_lvt nfin=3 l=21n
Nqb2x0_n ckqb bq VSS VSS nmos_rvt nfin=1 l=21n
Nqx1a_p bq aq VDD VDD pmos_lvt nfin=1 l=21n
Nqx1a_n bq aq VSS VSS nmos_lvt nfin=1 l=21n
Nqx1b_p aq bq VDD VDD pmos_lvt nfin=1 l=21n
Nqx1b_n aq bq VSS VSS nmos_lvt nfin=1 l=21n
Nqx2a_p ckqb ckq VDD VDD pmos_lvt nfin=1 l=21n
Nqx2a_n ckqb ckq VSS VSS nmos_lvt nfin=1 l=21n
Nqx2b_p ckq ckqb VDD VDD pmos_lvt nfin=1 l=21n
Nqx2b_n ckq ckqb VSS VSS nmos_lvt nfin=1 l=21n
* dummy loads: every output sees the cki load (3.5 fF)
Cdib ckib VSS {1.6f*cscale}
Cdq  ckq  VSS {2f*cscale}
Cdqb ckqb VSS {3.6f*cscale}
* estimated wire loads
Cw_ai ai VSS {0.15f*cscale*wirescale}
Cw_bi bi VSS {0.15f*cscale*wirescale}
Cw_aq aq VSS {0.15f*cscale*wirescale}
Cw_bq bq VSS {0.15f*cscale*wirescale}
Cw_ckqb ckqb VSS {0.15f*cscale*wirescale}
.ends dqs_dist
