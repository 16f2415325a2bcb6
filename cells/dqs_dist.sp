* dqs_dist: one bit's copies of the strobe: cki = dqs_i, ckib = not dqs_i, ckq = dqs_q.
*
* Topology: for each input, a two-inverter path (3p/2n then 4p/3n lvt) gives the true copy and a
* transmission gate (3p/2n lvt, gates tied on) plus one inverter (4p/3n, with a 1-fin rvt NMOS in
* parallel to balance its fall) gives the complement; the transmission gate's delay stands in for
* the first inverter so that the two copies cross together. Two weak 1-fin cross-coupled inverter
* pairs (between the first-stage outputs and between the outputs) pull the true and complement
* edges together. The q side is the same circuit; its complement ckqb is a dummy.
* Loads: cki drives rx_sa (about 1.5 fF), rx_dmx4 (0.12 fF) and rx_pcpd's dqs_i (1.3 fF);
* dummies bring ckib (1.5 fF added), ckq (2 fF) and ckqb (3.5 fF) to the same load, so that cki,
* ckib and ckq have equal delays.
* Simulated (scratch bench, not committed, behind rx_dline at code 64, tt): dqs_i to cki 21.1 ps rising,
* 21.4 ps falling; ckq after dqs_q 21.1/21.4 ps; cki/ckib crossing skew -0.8/-0.4 ps; ckib rising
* to cki rising spacing error -0.1 ps; input capacitance 1.6 fF on each input; 85 uA.
* Not run: ss and ff for this variant, mismatch.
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
Cdib ckib VSS {1.5f*cscale}
Cdq  ckq  VSS {2f*cscale}
Cdqb ckqb VSS {3.5f*cscale}
* estimated wire loads
Cw_ai ai VSS {0.15f*cscale*wirescale}
Cw_bi bi VSS {0.15f*cscale*wirescale}
Cw_aq aq VSS {0.15f*cscale*wirescale}
Cw_bq bq VSS {0.15f*cscale*wirescale}
Cw_ckqb ckqb VSS {0.15f*cscale*wirescale}
.ends dqs_dist
