* tb_rx_rstfan -- the sixteen DQ bits' reset release: rx_rstfan's request into sixteen rx_rstsync,
* each releasing its bit's two rx_dmx4, on the strobe's distribution (rx_dqs_spine) with sixteen dqs_dist.
*
* How to run: python3 -m catrak.rstfan --corner ss [--wirescale 2] (it writes header.spice with the
* corner's header from catrak.spice.header_text, cells.spice with every cell of cells/, kit.spice with
* the kit's BUFx2 and BUFx4 and .spiceinit into the run folder, copies this deck there and runs it;
* the analysis and its figures are catrak/rstfan.py's).
*
* Set-up (the geometry is rx_rstfan's: sixteen DQ slices in one column at 10 um, the strobe's slice in
* the middle between bits 7 and 8; bit k's tap 5 + 10 (7 - k) um from the root for k <= 7 and
* 5 + 10 (k - 8) um for k >= 8):
*   strobe: a 6 GHz bench PULSE (15 ps edges, first rising edge at 100 ps) behind 50 ohm into a kit
*     BUFx4, then rx_dline's own output stage (its tap inverter 3n/4p, pre-driver 10n/13p and driver
*     34n/38p, lvt, on the bench supply) -> dqs_i at the root.
*   the strobe's distribution: cells/rx_dqs_spine.sp (xsp; its drivers and its wire, minimum-width
*     M6 beside rx_rstfan's M4 spine, in the cell) from dqs_i to the sixteen taps di<k>.  Its dqs_q
*     input is tied low (dz): its q half and its q taps dq<k> stand still, so each dqs_dist's q
*     splitter does too (ckq is rx_pcpd's only, and no figure here reads it); its supply is the
*     receiver's (vdd).
*   each bit k: dqs_dist on taps di<k>, dq<k> ->
*     ck<k> (cki), ckb<k> (ckib), ckq<k>; rx_rstsync xs<k> (arst = rq<k>, clock ckb<k>) -> rst<k>
*     (both demuxes' rst) and rstl<k> (0.6 fF, the RTL's reset pin); rx_dmx4 xe<k> (clk = ck<k>) and
*     xo<k> (clk = ckb<k>), d tied low (the data latches run on their clocks; d is not what is
*     measured), q loads 0.6 fF each and clkout 4 fF (as bench/rx_dq_path.sp); ck<k> carries 3 fF and
*     ckb<k> 1.5 fF more for the samplers and the detector (as the start-state bench,
*     catrak/framing.py), ckq<k> 1.5 fF (rx_pcpd's, dqs_dist's design load).
*   the request: rx_rstfan (at the strobe's slice) on bit 7's tap di7, 5 um from the root: its
*     replica of dqs_dist's ckib path then follows the distribution as the sixteen bits' ckib do
*     (with it on dqs_i at the root, ckr led every ckib by the distribution's delay, 31 ps at tt,
*     and the request's hold at the rx_rstsync fell from 36.8 to 7.3 ps at tt); arst from a PWL
*     through a kit BUFx2, high from t = 0, falling at 200 ps (asynchronous to the strobe).
*   start state (ic.spice, written by catrak/rstfan.py for the corner's vdd; `uic`, every other node
*     at 0 V): every synchroniser in reset, the request spines high, every divider held (divide-by-2
*     q = 1, divide-by-4 q = 0), dqs_i low at t = 0 and rx_dqs_spine's inverted nets high.
* Output: rstfan.txt (wrdata) with every net the analysis reads.

.include header.spice
.include cells.spice
.include kit.spice
.include ic.spice

* ---- supplies: the receiver's blocks on one source, the bench's drivers on another
Vdd vdd 0 {vdd}
Vstim vdd_stim 0 {vdd}
Vz dz 0 0
* ---- the strobe: PULSE -> 50 ohm -> BUFx4 -> rx_dline's output stage (its tap inverter 3n/4p,
* pre-driver 10n/13p, driver 34n/38p, on the bench supply) -> dqs_i at the root
Vck ck_src 0 PULSE(0 {vdd} 92.5p 15p 15p 68.333p 166.667p)
Rck ck_src ck_in 50
Xckb ck_in vdd_stim 0 ck_buf BUFx4_ASAP7_75t_R
Ntap_p ck_tp ck_buf vdd_stim vdd_stim pmos_lvt nfin=4 l=21n
Ntap_n ck_tp ck_buf 0 0 nmos_lvt nfin=3 l=21n
Npd_p ck_pd ck_tp vdd_stim vdd_stim pmos_lvt nfin=13 l=21n
Npd_n ck_pd ck_tp 0 0 nmos_lvt nfin=10 l=21n
Ndr_p dqs_i ck_pd vdd_stim vdd_stim pmos_lvt nfin=38 l=21n
Ndr_n dqs_i ck_pd 0 0 nmos_lvt nfin=34 l=21n
Cw_ck_tp ck_tp 0 {0.15f*cscale*wirescale}
Cw_ck_pd ck_pd 0 {0.15f*cscale*wirescale}
* ---- the strobe's distribution (cells/rx_dqs_spine.sp: its drivers and its wire): dqs_i -> di<k>,
* bit k's tap; its dqs_q input tied low (dz), so its q half and the taps dq<k> stand still
Xsp dqs_i dz di0 di1 di2 di3 di4 di5 di6 di7 di8 di9 di10 di11 di12 di13 di14 di15 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd 0 rx_dqs_spine
* ---- the request: rx_rstfan on bit 7's tap
Varst arst_src 0 PWL(0 {vdd} 190p {vdd} 210p 0)
Xab arst_src vdd_stim 0 arst BUFx2_ASAP7_75t_R
Xfan di7 arst rq0 rq1 rq2 rq3 rq4 rq5 rq6 rq7 rq8 rq9 rq10 rq11 rq12 rq13 rq14 rq15 vdd 0 rx_rstfan
* ---- bit 0 (tap 75 um from the root)
Xd0 di0 dq0 ck0 ckb0 ckq0 vdd 0 dqs_dist
Cck0 ck0 0 {3f*cscale}
Cckb0 ckb0 0 {1.5f*cscale}
Cckq0 ckq0 0 {1.5f*cscale}
Xs0 rq0 ckb0 rst0 rstl0 vdd 0 rx_rstsync
Clrl0 rstl0 0 {0.6f*cscale}
Xe0 dz ck0 rst0 e0q0 e0q1 e0q2 e0q3 clke0 vdd 0 rx_dmx4
Xo0 dz ckb0 rst0 o0q0 o0q1 o0q2 o0q3 clko0 vdd 0 rx_dmx4
Cle0q0 e0q0 0 {0.6f*cscale}
Cle0q1 e0q1 0 {0.6f*cscale}
Cle0q2 e0q2 0 {0.6f*cscale}
Cle0q3 e0q3 0 {0.6f*cscale}
Clo0q0 o0q0 0 {0.6f*cscale}
Clo0q1 o0q1 0 {0.6f*cscale}
Clo0q2 o0q2 0 {0.6f*cscale}
Clo0q3 o0q3 0 {0.6f*cscale}
Clce0 clke0 0 {4f*cscale}
Clco0 clko0 0 {4f*cscale}
* ---- bit 1 (tap 65 um from the root)
Xd1 di1 dq1 ck1 ckb1 ckq1 vdd 0 dqs_dist
Cck1 ck1 0 {3f*cscale}
Cckb1 ckb1 0 {1.5f*cscale}
Cckq1 ckq1 0 {1.5f*cscale}
Xs1 rq1 ckb1 rst1 rstl1 vdd 0 rx_rstsync
Clrl1 rstl1 0 {0.6f*cscale}
Xe1 dz ck1 rst1 e1q0 e1q1 e1q2 e1q3 clke1 vdd 0 rx_dmx4
Xo1 dz ckb1 rst1 o1q0 o1q1 o1q2 o1q3 clko1 vdd 0 rx_dmx4
Cle1q0 e1q0 0 {0.6f*cscale}
Cle1q1 e1q1 0 {0.6f*cscale}
Cle1q2 e1q2 0 {0.6f*cscale}
Cle1q3 e1q3 0 {0.6f*cscale}
Clo1q0 o1q0 0 {0.6f*cscale}
Clo1q1 o1q1 0 {0.6f*cscale}
Clo1q2 o1q2 0 {0.6f*cscale}
Clo1q3 o1q3 0 {0.6f*cscale}
Clce1 clke1 0 {4f*cscale}
Clco1 clko1 0 {4f*cscale}
* ---- bit 2 (tap 55 um from the root)
Xd2 di2 dq2 ck2 ckb2 ckq2 vdd 0 dqs_dist
Cck2 ck2 0 {3f*cscale}
Cckb2 ckb2 0 {1.5f*cscale}
Cckq2 ckq2 0 {1.5f*cscale}
Xs2 rq2 ckb2 rst2 rstl2 vdd 0 rx_rstsync
Clrl2 rstl2 0 {0.6f*cscale}
Xe2 dz ck2 rst2 e2q0 e2q1 e2q2 e2q3 clke2 vdd 0 rx_dmx4
Xo2 dz ckb2 rst2 o2q0 o2q1 o2q2 o2q3 clko2 vdd 0 rx_dmx4
Cle2q0 e2q0 0 {0.6f*cscale}
Cle2q1 e2q1 0 {0.6f*cscale}
Cle2q2 e2q2 0 {0.6f*cscale}
Cle2q3 e2q3 0 {0.6f*cscale}
Clo2q0 o2q0 0 {0.6f*cscale}
Clo2q1 o2q1 0 {0.6f*cscale}
Clo2q2 o2q2 0 {0.6f*cscale}
Clo2q3 o2q3 0 {0.6f*cscale}
Clce2 clke2 0 {4f*cscale}
Clco2 clko2 0 {4f*cscale}
* ---- bit 3 (tap 45 um from the root)
Xd3 di3 dq3 ck3 ckb3 ckq3 vdd 0 dqs_dist
Cck3 ck3 0 {3f*cscale}
Cckb3 ckb3 0 {1.5f*cscale}
Cckq3 ckq3 0 {1.5f*cscale}
Xs3 rq3 ckb3 rst3 rstl3 vdd 0 rx_rstsync
Clrl3 rstl3 0 {0.6f*cscale}
Xe3 dz ck3 rst3 e3q0 e3q1 e3q2 e3q3 clke3 vdd 0 rx_dmx4
Xo3 dz ckb3 rst3 o3q0 o3q1 o3q2 o3q3 clko3 vdd 0 rx_dmx4
Cle3q0 e3q0 0 {0.6f*cscale}
Cle3q1 e3q1 0 {0.6f*cscale}
Cle3q2 e3q2 0 {0.6f*cscale}
Cle3q3 e3q3 0 {0.6f*cscale}
Clo3q0 o3q0 0 {0.6f*cscale}
Clo3q1 o3q1 0 {0.6f*cscale}
Clo3q2 o3q2 0 {0.6f*cscale}
Clo3q3 o3q3 0 {0.6f*cscale}
Clce3 clke3 0 {4f*cscale}
Clco3 clko3 0 {4f*cscale}
* ---- bit 4 (tap 35 um from the root)
Xd4 di4 dq4 ck4 ckb4 ckq4 vdd 0 dqs_dist
Cck4 ck4 0 {3f*cscale}
Cckb4 ckb4 0 {1.5f*cscale}
Cckq4 ckq4 0 {1.5f*cscale}
Xs4 rq4 ckb4 rst4 rstl4 vdd 0 rx_rstsync
Clrl4 rstl4 0 {0.6f*cscale}
Xe4 dz ck4 rst4 e4q0 e4q1 e4q2 e4q3 clke4 vdd 0 rx_dmx4
Xo4 dz ckb4 rst4 o4q0 o4q1 o4q2 o4q3 clko4 vdd 0 rx_dmx4
Cle4q0 e4q0 0 {0.6f*cscale}
Cle4q1 e4q1 0 {0.6f*cscale}
Cle4q2 e4q2 0 {0.6f*cscale}
Cle4q3 e4q3 0 {0.6f*cscale}
Clo4q0 o4q0 0 {0.6f*cscale}
Clo4q1 o4q1 0 {0.6f*cscale}
Clo4q2 o4q2 0 {0.6f*cscale}
Clo4q3 o4q3 0 {0.6f*cscale}
Clce4 clke4 0 {4f*cscale}
Clco4 clko4 0 {4f*cscale}
* ---- bit 5 (tap 25 um from the root)
Xd5 di5 dq5 ck5 ckb5 ckq5 vdd 0 dqs_dist
Cck5 ck5 0 {3f*cscale}
Cckb5 ckb5 0 {1.5f*cscale}
Cckq5 ckq5 0 {1.5f*cscale}
Xs5 rq5 ckb5 rst5 rstl5 vdd 0 rx_rstsync
Clrl5 rstl5 0 {0.6f*cscale}
Xe5 dz ck5 rst5 e5q0 e5q1 e5q2 e5q3 clke5 vdd 0 rx_dmx4
Xo5 dz ckb5 rst5 o5q0 o5q1 o5q2 o5q3 clko5 vdd 0 rx_dmx4
Cle5q0 e5q0 0 {0.6f*cscale}
Cle5q1 e5q1 0 {0.6f*cscale}
Cle5q2 e5q2 0 {0.6f*cscale}
Cle5q3 e5q3 0 {0.6f*cscale}
Clo5q0 o5q0 0 {0.6f*cscale}
Clo5q1 o5q1 0 {0.6f*cscale}
Clo5q2 o5q2 0 {0.6f*cscale}
Clo5q3 o5q3 0 {0.6f*cscale}
Clce5 clke5 0 {4f*cscale}
Clco5 clko5 0 {4f*cscale}
* ---- bit 6 (tap 15 um from the root)
Xd6 di6 dq6 ck6 ckb6 ckq6 vdd 0 dqs_dist
Cck6 ck6 0 {3f*cscale}
Cckb6 ckb6 0 {1.5f*cscale}
Cckq6 ckq6 0 {1.5f*cscale}
Xs6 rq6 ckb6 rst6 rstl6 vdd 0 rx_rstsync
Clrl6 rstl6 0 {0.6f*cscale}
Xe6 dz ck6 rst6 e6q0 e6q1 e6q2 e6q3 clke6 vdd 0 rx_dmx4
Xo6 dz ckb6 rst6 o6q0 o6q1 o6q2 o6q3 clko6 vdd 0 rx_dmx4
Cle6q0 e6q0 0 {0.6f*cscale}
Cle6q1 e6q1 0 {0.6f*cscale}
Cle6q2 e6q2 0 {0.6f*cscale}
Cle6q3 e6q3 0 {0.6f*cscale}
Clo6q0 o6q0 0 {0.6f*cscale}
Clo6q1 o6q1 0 {0.6f*cscale}
Clo6q2 o6q2 0 {0.6f*cscale}
Clo6q3 o6q3 0 {0.6f*cscale}
Clce6 clke6 0 {4f*cscale}
Clco6 clko6 0 {4f*cscale}
* ---- bit 7 (tap 5 um from the root)
Xd7 di7 dq7 ck7 ckb7 ckq7 vdd 0 dqs_dist
Cck7 ck7 0 {3f*cscale}
Cckb7 ckb7 0 {1.5f*cscale}
Cckq7 ckq7 0 {1.5f*cscale}
Xs7 rq7 ckb7 rst7 rstl7 vdd 0 rx_rstsync
Clrl7 rstl7 0 {0.6f*cscale}
Xe7 dz ck7 rst7 e7q0 e7q1 e7q2 e7q3 clke7 vdd 0 rx_dmx4
Xo7 dz ckb7 rst7 o7q0 o7q1 o7q2 o7q3 clko7 vdd 0 rx_dmx4
Cle7q0 e7q0 0 {0.6f*cscale}
Cle7q1 e7q1 0 {0.6f*cscale}
Cle7q2 e7q2 0 {0.6f*cscale}
Cle7q3 e7q3 0 {0.6f*cscale}
Clo7q0 o7q0 0 {0.6f*cscale}
Clo7q1 o7q1 0 {0.6f*cscale}
Clo7q2 o7q2 0 {0.6f*cscale}
Clo7q3 o7q3 0 {0.6f*cscale}
Clce7 clke7 0 {4f*cscale}
Clco7 clko7 0 {4f*cscale}
* ---- bit 8 (tap 5 um from the root)
Xd8 di8 dq8 ck8 ckb8 ckq8 vdd 0 dqs_dist
Cck8 ck8 0 {3f*cscale}
Cckb8 ckb8 0 {1.5f*cscale}
Cckq8 ckq8 0 {1.5f*cscale}
Xs8 rq8 ckb8 rst8 rstl8 vdd 0 rx_rstsync
Clrl8 rstl8 0 {0.6f*cscale}
Xe8 dz ck8 rst8 e8q0 e8q1 e8q2 e8q3 clke8 vdd 0 rx_dmx4
Xo8 dz ckb8 rst8 o8q0 o8q1 o8q2 o8q3 clko8 vdd 0 rx_dmx4
Cle8q0 e8q0 0 {0.6f*cscale}
Cle8q1 e8q1 0 {0.6f*cscale}
Cle8q2 e8q2 0 {0.6f*cscale}
Cle8q3 e8q3 0 {0.6f*cscale}
Clo8q0 o8q0 0 {0.6f*cscale}
Clo8q1 o8q1 0 {0.6f*cscale}
Clo8q2 o8q2 0 {0.6f*cscale}
Clo8q3 o8q3 0 {0.6f*cscale}
Clce8 clke8 0 {4f*cscale}
Clco8 clko8 0 {4f*cscale}
* ---- bit 9 (tap 15 um from the root)
Xd9 di9 dq9 ck9 ckb9 ckq9 vdd 0 dqs_dist
Cck9 ck9 0 {3f*cscale}
Cckb9 ckb9 0 {1.5f*cscale}
Cckq9 ckq9 0 {1.5f*cscale}
Xs9 rq9 ckb9 rst9 rstl9 vdd 0 rx_rstsync
Clrl9 rstl9 0 {0.6f*cscale}
Xe9 dz ck9 rst9 e9q0 e9q1 e9q2 e9q3 clke9 vdd 0 rx_dmx4
Xo9 dz ckb9 rst9 o9q0 o9q1 o9q2 o9q3 clko9 vdd 0 rx_dmx4
Cle9q0 e9q0 0 {0.6f*cscale}
Cle9q1 e9q1 0 {0.6f*cscale}
Cle9q2 e9q2 0 {0.6f*cscale}
Cle9q3 e9q3 0 {0.6f*cscale}
Clo9q0 o9q0 0 {0.6f*cscale}
Clo9q1 o9q1 0 {0.6f*cscale}
Clo9q2 o9q2 0 {0.6f*cscale}
Clo9q3 o9q3 0 {0.6f*cscale}
Clce9 clke9 0 {4f*cscale}
Clco9 clko9 0 {4f*cscale}
* ---- bit 10 (tap 25 um from the root)
Xd10 di10 dq10 ck10 ckb10 ckq10 vdd 0 dqs_dist
Cck10 ck10 0 {3f*cscale}
Cckb10 ckb10 0 {1.5f*cscale}
Cckq10 ckq10 0 {1.5f*cscale}
Xs10 rq10 ckb10 rst10 rstl10 vdd 0 rx_rstsync
Clrl10 rstl10 0 {0.6f*cscale}
Xe10 dz ck10 rst10 e10q0 e10q1 e10q2 e10q3 clke10 vdd 0 rx_dmx4
Xo10 dz ckb10 rst10 o10q0 o10q1 o10q2 o10q3 clko10 vdd 0 rx_dmx4
Cle10q0 e10q0 0 {0.6f*cscale}
Cle10q1 e10q1 0 {0.6f*cscale}
Cle10q2 e10q2 0 {0.6f*cscale}
Cle10q3 e10q3 0 {0.6f*cscale}
Clo10q0 o10q0 0 {0.6f*cscale}
Clo10q1 o10q1 0 {0.6f*cscale}
Clo10q2 o10q2 0 {0.6f*cscale}
Clo10q3 o10q3 0 {0.6f*cscale}
Clce10 clke10 0 {4f*cscale}
Clco10 clko10 0 {4f*cscale}
* ---- bit 11 (tap 35 um from the root)
Xd11 di11 dq11 ck11 ckb11 ckq11 vdd 0 dqs_dist
Cck11 ck11 0 {3f*cscale}
Cckb11 ckb11 0 {1.5f*cscale}
Cckq11 ckq11 0 {1.5f*cscale}
Xs11 rq11 ckb11 rst11 rstl11 vdd 0 rx_rstsync
Clrl11 rstl11 0 {0.6f*cscale}
Xe11 dz ck11 rst11 e11q0 e11q1 e11q2 e11q3 clke11 vdd 0 rx_dmx4
Xo11 dz ckb11 rst11 o11q0 o11q1 o11q2 o11q3 clko11 vdd 0 rx_dmx4
Cle11q0 e11q0 0 {0.6f*cscale}
Cle11q1 e11q1 0 {0.6f*cscale}
Cle11q2 e11q2 0 {0.6f*cscale}
Cle11q3 e11q3 0 {0.6f*cscale}
Clo11q0 o11q0 0 {0.6f*cscale}
Clo11q1 o11q1 0 {0.6f*cscale}
Clo11q2 o11q2 0 {0.6f*cscale}
Clo11q3 o11q3 0 {0.6f*cscale}
Clce11 clke11 0 {4f*cscale}
Clco11 clko11 0 {4f*cscale}
* ---- bit 12 (tap 45 um from the root)
Xd12 di12 dq12 ck12 ckb12 ckq12 vdd 0 dqs_dist
Cck12 ck12 0 {3f*cscale}
Cckb12 ckb12 0 {1.5f*cscale}
Cckq12 ckq12 0 {1.5f*cscale}
Xs12 rq12 ckb12 rst12 rstl12 vdd 0 rx_rstsync
Clrl12 rstl12 0 {0.6f*cscale}
Xe12 dz ck12 rst12 e12q0 e12q1 e12q2 e12q3 clke12 vdd 0 rx_dmx4
Xo12 dz ckb12 rst12 o12q0 o12q1 o12q2 o12q3 clko12 vdd 0 rx_dmx4
Cle12q0 e12q0 0 {0.6f*cscale}
Cle12q1 e12q1 0 {0.6f*cscale}
Cle12q2 e12q2 0 {0.6f*cscale}
Cle12q3 e12q3 0 {0.6f*cscale}
Clo12q0 o12q0 0 {0.6f*cscale}
Clo12q1 o12q1 0 {0.6f*cscale}
Clo12q2 o12q2 0 {0.6f*cscale}
Clo12q3 o12q3 0 {0.6f*cscale}
Clce12 clke12 0 {4f*cscale}
Clco12 clko12 0 {4f*cscale}
* ---- bit 13 (tap 55 um from the root)
Xd13 di13 dq13 ck13 ckb13 ckq13 vdd 0 dqs_dist
Cck13 ck13 0 {3f*cscale}
Cckb13 ckb13 0 {1.5f*cscale}
Cckq13 ckq13 0 {1.5f*cscale}
Xs13 rq13 ckb13 rst13 rstl13 vdd 0 rx_rstsync
Clrl13 rstl13 0 {0.6f*cscale}
Xe13 dz ck13 rst13 e13q0 e13q1 e13q2 e13q3 clke13 vdd 0 rx_dmx4
Xo13 dz ckb13 rst13 o13q0 o13q1 o13q2 o13q3 clko13 vdd 0 rx_dmx4
Cle13q0 e13q0 0 {0.6f*cscale}
Cle13q1 e13q1 0 {0.6f*cscale}
Cle13q2 e13q2 0 {0.6f*cscale}
Cle13q3 e13q3 0 {0.6f*cscale}
Clo13q0 o13q0 0 {0.6f*cscale}
Clo13q1 o13q1 0 {0.6f*cscale}
Clo13q2 o13q2 0 {0.6f*cscale}
Clo13q3 o13q3 0 {0.6f*cscale}
Clce13 clke13 0 {4f*cscale}
Clco13 clko13 0 {4f*cscale}
* ---- bit 14 (tap 65 um from the root)
Xd14 di14 dq14 ck14 ckb14 ckq14 vdd 0 dqs_dist
Cck14 ck14 0 {3f*cscale}
Cckb14 ckb14 0 {1.5f*cscale}
Cckq14 ckq14 0 {1.5f*cscale}
Xs14 rq14 ckb14 rst14 rstl14 vdd 0 rx_rstsync
Clrl14 rstl14 0 {0.6f*cscale}
Xe14 dz ck14 rst14 e14q0 e14q1 e14q2 e14q3 clke14 vdd 0 rx_dmx4
Xo14 dz ckb14 rst14 o14q0 o14q1 o14q2 o14q3 clko14 vdd 0 rx_dmx4
Cle14q0 e14q0 0 {0.6f*cscale}
Cle14q1 e14q1 0 {0.6f*cscale}
Cle14q2 e14q2 0 {0.6f*cscale}
Cle14q3 e14q3 0 {0.6f*cscale}
Clo14q0 o14q0 0 {0.6f*cscale}
Clo14q1 o14q1 0 {0.6f*cscale}
Clo14q2 o14q2 0 {0.6f*cscale}
Clo14q3 o14q3 0 {0.6f*cscale}
Clce14 clke14 0 {4f*cscale}
Clco14 clko14 0 {4f*cscale}
* ---- bit 15 (tap 75 um from the root)
Xd15 di15 dq15 ck15 ckb15 ckq15 vdd 0 dqs_dist
Cck15 ck15 0 {3f*cscale}
Cckb15 ckb15 0 {1.5f*cscale}
Cckq15 ckq15 0 {1.5f*cscale}
Xs15 rq15 ckb15 rst15 rstl15 vdd 0 rx_rstsync
Clrl15 rstl15 0 {0.6f*cscale}
Xe15 dz ck15 rst15 e15q0 e15q1 e15q2 e15q3 clke15 vdd 0 rx_dmx4
Xo15 dz ckb15 rst15 o15q0 o15q1 o15q2 o15q3 clko15 vdd 0 rx_dmx4
Cle15q0 e15q0 0 {0.6f*cscale}
Cle15q1 e15q1 0 {0.6f*cscale}
Cle15q2 e15q2 0 {0.6f*cscale}
Cle15q3 e15q3 0 {0.6f*cscale}
Clo15q0 o15q0 0 {0.6f*cscale}
Clo15q1 o15q1 0 {0.6f*cscale}
Clo15q2 o15q2 0 {0.6f*cscale}
Clo15q3 o15q3 0 {0.6f*cscale}
Clce15 clke15 0 {4f*cscale}
Clco15 clko15 0 {4f*cscale}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
tran 1p 1.4n 0 1p uic
linearize
wrdata rstfan.txt v(dqs_i) v(arst) v(xfan.ckr) v(xfan.rqa) v(ck0) v(ckb0) v(rq0) v(rst0) v(xe0.ckn) v(xo0.ckn) v(xe0.c3) v(xo0.c3) v(clke0) v(clko0) v(ck1) v(ckb1) v(rq1) v(rst1) v(xe1.ckn) v(xo1.ckn) v(xe1.c3) v(xo1.c3) v(clke1) v(clko1) v(ck2) v(ckb2) v(rq2) v(rst2) v(xe2.ckn) v(xo2.ckn) v(xe2.c3) v(xo2.c3) v(clke2) v(clko2) v(ck3) v(ckb3) v(rq3) v(rst3) v(xe3.ckn) v(xo3.ckn) v(xe3.c3) v(xo3.c3) v(clke3) v(clko3) v(ck4) v(ckb4) v(rq4) v(rst4) v(xe4.ckn) v(xo4.ckn) v(xe4.c3) v(xo4.c3) v(clke4) v(clko4) v(ck5) v(ckb5) v(rq5) v(rst5) v(xe5.ckn) v(xo5.ckn) v(xe5.c3) v(xo5.c3) v(clke5) v(clko5) v(ck6) v(ckb6) v(rq6) v(rst6) v(xe6.ckn) v(xo6.ckn) v(xe6.c3) v(xo6.c3) v(clke6) v(clko6) v(ck7) v(ckb7) v(rq7) v(rst7) v(xe7.ckn) v(xo7.ckn) v(xe7.c3) v(xo7.c3) v(clke7) v(clko7) v(ck8) v(ckb8) v(rq8) v(rst8) v(xe8.ckn) v(xo8.ckn) v(xe8.c3) v(xo8.c3) v(clke8) v(clko8) v(ck9) v(ckb9) v(rq9) v(rst9) v(xe9.ckn) v(xo9.ckn) v(xe9.c3) v(xo9.c3) v(clke9) v(clko9) v(ck10) v(ckb10) v(rq10) v(rst10) v(xe10.ckn) v(xo10.ckn) v(xe10.c3) v(xo10.c3) v(clke10) v(clko10) v(ck11) v(ckb11) v(rq11) v(rst11) v(xe11.ckn) v(xo11.ckn) v(xe11.c3) v(xo11.c3) v(clke11) v(clko11) v(ck12) v(ckb12) v(rq12) v(rst12) v(xe12.ckn) v(xo12.ckn) v(xe12.c3) v(xo12.c3) v(clke12) v(clko12) v(ck13) v(ckb13) v(rq13) v(rst13) v(xe13.ckn) v(xo13.ckn) v(xe13.c3) v(xo13.c3) v(clke13) v(clko13) v(ck14) v(ckb14) v(rq14) v(rst14) v(xe14.ckn) v(xo14.ckn) v(xe14.c3) v(xo14.c3) v(clke14) v(clko14) v(ck15) v(ckb15) v(rq15) v(rst15) v(xe15.ckn) v(xo15.ckn) v(xe15.c3) v(xo15.c3) v(clke15) v(clko15)
rusage all
quit
.endc
.end
