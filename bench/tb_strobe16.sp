* tb_strobe16 -- the sixteen bits' strobe arrivals: the strobe's distribution (rx_dqs_spine), sixteen
* rx_dskw (each at its own 6-bit code) and sixteen dqs_dist with the lane's clock-pin loads, in
* transistors.
*
* How to run: python3 -m catrak.strobe16 --corner C [--wirescale 2] (it writes header.spice with the
* corner's header, cells.spice with the cells, standins.spice (the i-phase cells of rx_dskw and
* dqs_dist cut from cells.spice; a cell cells.spice lacks fails the bench), codes.spice (the sixteen codes' static levels) and
* .spiceinit into the run folder, copies this deck there and runs it; the analysis and its figures
* are catrak/strobe16.py's). catrak.characterise runs the same deck at code 32 (its part bits16).
*
* Set-up:
*   strobe: two bench PULSE sources at 6 GHz (15 ps edges, 0 to vdd; dqs_i's first rising edge at
*     100 ps, dqs_q's a quarter period (41.67 ps) later), each behind 50 ohm into a copy of rx_dline's output
*     stage (pre-driver lvt 10n/13p, driver lvt 34n/38p: cells/rx_dline.sp's Npi2/Npi3) -> dqs_i,
*     dqs_q, with rx_dline's 0.15 fF x cscale x wirescale wire on the pre-driver's output. So the
*     spine's inputs see rx_dline's own output edges (the delay line itself is not in the deck).
*   Xsp: rx_dqs_spine (dqs_i, dqs_q -> taps ti<k>, tq<k>, its own wire).
*   each bit k: rx_dskw xk<k> (ti<k> -> oi<k>; code lines s<k>_0 .. s<k>_5 from codes.spice) ->
*     dqs_dist xd<k> -> cki<k>, ckib<k>, loaded by dqs_dist's design loads outside the cell, the
*     lane's clock pins (cells/dqs_dist.sp's header: cki 3.5 fF -- one rx_sa clock, one rx_dmx4
*     clock, rx_pcpd's dqs_i, wire --, ckib 2 fF; x cscale). Both cells are their i phase only
*     (rx_dskw_i1, dqs_dist_i1 in standins.spice: catrak.strobe16.phase_cell; each cell is two
*     copies of one circuit, one a phase, sharing only the supplies and rx_dskw's static code
*     lines): the deck times cki, and the spine's q taps carry its own stubs only. The whole cells
*     (both phases, ckq loaded 1.5 fF) gave the same arrivals within 0.0001 ps at tt (3,744 devices,
*     13.6 M device-iterations, against 1,984 and 6.97 M).
*   The deck starts from 0 V at every node (uic; the sources low at t = 0) and settles for two
*   strobe periods; its rising edges from 433 ps to 950 ps are read (three periods; read from
*   600 ps to 1.1 ns instead, every arrival moved by less than 0.0002 ps at tt). Its operating
*   point did not converge with the rx_dskw stand-in, whose disabled load nodes have no DC path.
* Output: strobe16.txt (wrdata): dqs_i and cki<k> for k = 0..15.

.include header.spice
.include cells.spice
.include standins.spice
.include codes.spice

Vdd vdd 0 {vdd}
* ---- the strobe, shaped by rx_dline's output stage
Vsi ssi 0 PULSE(0 {vdd} 92.5p 15p 15p 68.333p 166.667p)
Vsq ssq 0 PULSE(0 {vdd} 134.167p 15p 15p 68.333p 166.667p)
Rsi ssi si 50
Rsq ssq sq 50
Npi2i_p e2i si vdd vdd pmos_lvt nfin=13 l=21n
Npi2i_n e2i si 0 0 nmos_lvt nfin=10 l=21n
Npi3i_p dqs_i e2i vdd vdd pmos_lvt nfin=38 l=21n
Npi3i_n dqs_i e2i 0 0 nmos_lvt nfin=34 l=21n
Npi2q_p e2q sq vdd vdd pmos_lvt nfin=13 l=21n
Npi2q_n e2q sq 0 0 nmos_lvt nfin=10 l=21n
Npi3q_p dqs_q e2q vdd vdd pmos_lvt nfin=38 l=21n
Npi3q_n dqs_q e2q 0 0 nmos_lvt nfin=34 l=21n
Cw_e2i e2i 0 {0.15f*cscale*wirescale}
Cw_e2q e2q 0 {0.15f*cscale*wirescale}

Xsp dqs_i dqs_q ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ti8 ti9 ti10 ti11 ti12 ti13 ti14 ti15 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vdd 0 rx_dqs_spine
* ---- bit 0 (tap 75 um from the root)
Xk0 ti0 oi0 s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 vdd 0 rx_dskw_i1
Xd0 oi0 cki0 ckib0 vdd 0 dqs_dist_i1
Cck0 cki0 0 {3.5f*cscale}
Cckb0 ckib0 0 {2f*cscale}
* ---- bit 1 (tap 65 um from the root)
Xk1 ti1 oi1 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 vdd 0 rx_dskw_i1
Xd1 oi1 cki1 ckib1 vdd 0 dqs_dist_i1
Cck1 cki1 0 {3.5f*cscale}
Cckb1 ckib1 0 {2f*cscale}
* ---- bit 2 (tap 55 um from the root)
Xk2 ti2 oi2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 vdd 0 rx_dskw_i1
Xd2 oi2 cki2 ckib2 vdd 0 dqs_dist_i1
Cck2 cki2 0 {3.5f*cscale}
Cckb2 ckib2 0 {2f*cscale}
* ---- bit 3 (tap 45 um from the root)
Xk3 ti3 oi3 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 vdd 0 rx_dskw_i1
Xd3 oi3 cki3 ckib3 vdd 0 dqs_dist_i1
Cck3 cki3 0 {3.5f*cscale}
Cckb3 ckib3 0 {2f*cscale}
* ---- bit 4 (tap 35 um from the root)
Xk4 ti4 oi4 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 vdd 0 rx_dskw_i1
Xd4 oi4 cki4 ckib4 vdd 0 dqs_dist_i1
Cck4 cki4 0 {3.5f*cscale}
Cckb4 ckib4 0 {2f*cscale}
* ---- bit 5 (tap 25 um from the root)
Xk5 ti5 oi5 s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 vdd 0 rx_dskw_i1
Xd5 oi5 cki5 ckib5 vdd 0 dqs_dist_i1
Cck5 cki5 0 {3.5f*cscale}
Cckb5 ckib5 0 {2f*cscale}
* ---- bit 6 (tap 15 um from the root)
Xk6 ti6 oi6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 vdd 0 rx_dskw_i1
Xd6 oi6 cki6 ckib6 vdd 0 dqs_dist_i1
Cck6 cki6 0 {3.5f*cscale}
Cckb6 ckib6 0 {2f*cscale}
* ---- bit 7 (tap 5 um from the root)
Xk7 ti7 oi7 s7_0 s7_1 s7_2 s7_3 s7_4 s7_5 vdd 0 rx_dskw_i1
Xd7 oi7 cki7 ckib7 vdd 0 dqs_dist_i1
Cck7 cki7 0 {3.5f*cscale}
Cckb7 ckib7 0 {2f*cscale}
* ---- bit 8 (tap 5 um from the root)
Xk8 ti8 oi8 s8_0 s8_1 s8_2 s8_3 s8_4 s8_5 vdd 0 rx_dskw_i1
Xd8 oi8 cki8 ckib8 vdd 0 dqs_dist_i1
Cck8 cki8 0 {3.5f*cscale}
Cckb8 ckib8 0 {2f*cscale}
* ---- bit 9 (tap 15 um from the root)
Xk9 ti9 oi9 s9_0 s9_1 s9_2 s9_3 s9_4 s9_5 vdd 0 rx_dskw_i1
Xd9 oi9 cki9 ckib9 vdd 0 dqs_dist_i1
Cck9 cki9 0 {3.5f*cscale}
Cckb9 ckib9 0 {2f*cscale}
* ---- bit 10 (tap 25 um from the root)
Xk10 ti10 oi10 s10_0 s10_1 s10_2 s10_3 s10_4 s10_5 vdd 0 rx_dskw_i1
Xd10 oi10 cki10 ckib10 vdd 0 dqs_dist_i1
Cck10 cki10 0 {3.5f*cscale}
Cckb10 ckib10 0 {2f*cscale}
* ---- bit 11 (tap 35 um from the root)
Xk11 ti11 oi11 s11_0 s11_1 s11_2 s11_3 s11_4 s11_5 vdd 0 rx_dskw_i1
Xd11 oi11 cki11 ckib11 vdd 0 dqs_dist_i1
Cck11 cki11 0 {3.5f*cscale}
Cckb11 ckib11 0 {2f*cscale}
* ---- bit 12 (tap 45 um from the root)
Xk12 ti12 oi12 s12_0 s12_1 s12_2 s12_3 s12_4 s12_5 vdd 0 rx_dskw_i1
Xd12 oi12 cki12 ckib12 vdd 0 dqs_dist_i1
Cck12 cki12 0 {3.5f*cscale}
Cckb12 ckib12 0 {2f*cscale}
* ---- bit 13 (tap 55 um from the root)
Xk13 ti13 oi13 s13_0 s13_1 s13_2 s13_3 s13_4 s13_5 vdd 0 rx_dskw_i1
Xd13 oi13 cki13 ckib13 vdd 0 dqs_dist_i1
Cck13 cki13 0 {3.5f*cscale}
Cckb13 ckib13 0 {2f*cscale}
* ---- bit 14 (tap 65 um from the root)
Xk14 ti14 oi14 s14_0 s14_1 s14_2 s14_3 s14_4 s14_5 vdd 0 rx_dskw_i1
Xd14 oi14 cki14 ckib14 vdd 0 dqs_dist_i1
Cck14 cki14 0 {3.5f*cscale}
Cckb14 ckib14 0 {2f*cscale}
* ---- bit 15 (tap 75 um from the root)
Xk15 ti15 oi15 s15_0 s15_1 s15_2 s15_3 s15_4 s15_5 vdd 0 rx_dskw_i1
Xd15 oi15 cki15 ckib15 vdd 0 dqs_dist_i1
Cck15 cki15 0 {3.5f*cscale}
Cckb15 ckib15 0 {2f*cscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p 950p 0 1p uic
linearize
wrdata strobe16.txt v(dqs_i) v(cki0) v(cki1) v(cki2) v(cki3) v(cki4) v(cki5) v(cki6) v(cki7) v(cki8) v(cki9) v(cki10) v(cki11) v(cki12) v(cki13) v(cki14) v(cki15)
rusage all
quit
.endc
.end
