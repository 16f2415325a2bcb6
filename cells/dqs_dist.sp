* dqs_dist: one bit's copies of the strobe. cki = dqs_i (same polarity), ckib = inverse of dqs_i,
* ckq = dqs_q (same polarity). The even sampler fires on cki rising, the odd on ckib rising (1 UI later);
* cki and ckib cross together; ckq has the same delay as cki, so ckq - cki = dqs_q - dqs_i.
*
* Topology (pre-layout, schematic): two identical splitters, one per input.
*   I splitter: dqs_i -> inverter A1 -> ai -> inverter A2 -> cki
*               dqs_i -> transmission gate (always on: NMOS gate VDD, PMOS gate VSS) -> bi -> inverter B2
*               -> ckib; weak cross-coupled inverter pairs ai <-> bi and cki <-> ckib pull the two
*               paths' crossings together. The transmission gate stands in for A1's delay without
*               inverting, so both outputs are two stages from the input.
*   Q splitter: the same circuit on dqs_q; its A2 output is ckq, its B2 output ckqb is internal and only
*               loaded (so ckq's path, cross-coupling included, is a copy of cki's).
*   Loads: dummy capacitors make every output see about the cki load of 3.5 fF (the lane's cki: one
*   rx_sa clock ~1.5 fF, one rx_dmx4 clock ~0.11 fF, rx_pcpd's dqs_i ~1.5 fF, wire): ckib 2 fF outside
*   + Cdib 1.6 fF (0.1 fF above cki's total, a trim for the crossing), ckq 1.5 fF outside + Cdq 2 fF,
*   ckqb Cdqb 3.6 fF (= ckib's total). These assume the loads above; other loads move the matching.
*
* Interface (as designed and simulated):
*   dqs_i, dqs_q: from rx_dline; input capacitance 1.59 fF each at tt (1.47 ss, 1.74 ff), the input
*     charge over one rising edge divided by vdd. Each bit's dqs_dist is driven by its read deskew
*     rx_dskw (cells/rx_dskw.sp), which sits on the bit's tap of rx_dqs_spine.
*   cki, ckib, ckq: full swing, designed for 3.5 fF, 2 fF and 1.5 fF outside.
*
* Sizes (target -> equation -> choice):
*   A2, B2 (outputs): ~15 ps 20-80 % at tt into 3.5 fF -> lvt 3n/4p; B2's NMOS has one more rvt fin
*     (3 lvt + 1 rvt): ckib's falling edge comes through the transmission gate's slower rising edge,
*     and 3 lvt fins left ckib falling 1.2 ps after cki rising at tt, 4 lvt fins put it 2.5 ps early
*     at ss; the rvt fin (~0.8 of an lvt fin) gives -0.6 ps at tt.
*   A1: drives A2 and the cross pair -> lvt 2n/3p (with 2p, cki's falling delay was 1.9 ps longer than
*     its rising delay at tt; with 3p they agree within 0.1 ps).
*   Transmission gate: lvt 2n/3p; input capacitance budget ~1.5 fF (B2's gate is seen through it).
*   Cross-coupled pairs: lvt 1n/1p. Doubling the output pair (tried on two drafts) moved the skews by
*     up to 1 ps, not always toward zero, and cost 1.5 to 3 ps of delay and 12 uA; kept at 1/1.
*
* Simulated (bench/tb_rx_dline.sp, behind rx_dline with dqs_i and dqs_q each loaded by 30 fF * cscale,
* outputs loaded 3.5 / 2 / 1.5 fF * cscale; ngspice, ASAP7 7nm cards). Delays from the dqs_i (dqs_q)
* mid-swing crossing that causes the edge, ps; the same within 0.03 ps for every rx_dline code run:
*                                tt       ff       ss
*   cki rising / falling         21.10/21.20  13.76/14.09  34.02/32.51
*   ckib falling / rising        20.52/20.95  13.33/13.61  32.81/33.25
*   ckq rising / falling         21.14/21.24  13.79/14.13  34.10/32.56
*   skew: ckib fall - cki rise   -0.58    -0.43    -1.21
*   skew: ckib rise - cki fall   -0.25    -0.48    +0.75
*   ckib rise delay - cki rise delay (added to the even/odd spacing; the rest is dqs_i's duty)
*                                -0.14    -0.15    -0.77
*   ckq - cki (rising)           +0.04    +0.03    +0.08
*   supply current (uA)          86       78       94.5     (0.060 mW at tt)
*   input capacitance (fF)       1.59     1.74     1.47
* Not done: layout, mismatch (the crossing skew will move with device mismatch), other loads than the
* ones above, supply noise.
* In a sign-off run: cki after dqs_i, ckib and ckq after cki and cki's duty error in the lane's
* characterisation (the lane's loads), at each corner with the run that printed them:
* docs/datasheet.md (per-block characterisation).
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
