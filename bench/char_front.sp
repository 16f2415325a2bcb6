* char_front -- the DQ front end for the pulse responses (catrak/characterise.py, "pulse").
*
* Included by catrak/characterise.py after the corner header, the cells, the kit buffers and the
* channel parts; the runner adds the stimulus (the three drivers' data and the samplers' clock source),
* the start state and the analysis.
*
*   DQ  : bench data -> kit BUFx2 -> dout (the serialiser's output pin) -> tx_drv -> ch_end |
*         ch_line3mm (victim) | ch_end -> rx_term -> rx_amp -> rx_sa (even, cki) / rx_sa (odd, ckib)
*                                                          -> dqs_buf (the slicer)
*   Neighbours a, b: bench data -> kit BUFx2 -> tx_drv -> the line's two coupled neighbours -> rx_term.
*   The three drivers sit on pdn_tx as in the lane. The samplers are clocked as in the lane by dqs_dist,
*   fed from a bench 6 GHz source behind 50 ohm and a kit BUFx4 (its two inputs tied: cki, ckib, ckq).
*
* Loads that stand in for blocks outside this deck (ideal C, scaled by cscale):
*   dq_sl   1.2 fF: rx_pcpd's dq input (one slvt 10n/10p inverter, 20 fins of gate) and wire
*   qe, qo  0.25 fF: rx_dmx4's d input (an lc_dff and an lc_latch input, 0.11 fF each) and wire
*   cki     1.3 fF: rx_pcpd's dqs_i input (slvt 10n/10p) and rx_dmx4's clock (a 1-fin inverter)
*   ckib    0.15 fF: rx_dmx4's clock;  ckq 1.2 fF: rx_pcpd's dqs_q input
* ckib also drives the lane's own rx_rstsync (the cell itself, arst held low: running, as after the
* lane's reset), whose clock load (0.335 / 0.443 fF at ss / ff, catrak/framing.py) is more than its
* clock inverter alone. Its rst and rstl outputs, low from the second ckib falling edge on (arst low), are left unloaded: they
* load nothing in this deck's paths.
* Trims at code 16 (no added offset) through 1 kohm, as in the lane.

.param vref_ratio = 0.165

* ---- supplies
Vtx      vtx_src   0 {vdd}
Xpdn     vtx_src 0 vtx vtx_ss pdn_tx
Vstim    vdd_stim  0 {vdd}
Vamp     vdd_amp   0 {vdd}
Vsa      vdd_sa    0 {vdd}
Vslc     vdd_slc   0 {vdd}
Vdist    vdd_dist  0 {vdd}
Vref     vdd_ref   0 {vdd}
Vcode    vdd_code  0 {vdd}

* ---- launch buffers (the bench data sources are in the stimulus: nodes vsrc, asrc, bsrc)
Xbv  vsrc vdd_stim 0 dout BUFx2_ASAP7_75t_R
Xba  asrc vdd_stim 0 nbd1 BUFx2_ASAP7_75t_R
Xbb  bsrc vdd_stim 0 nbd2 BUFx2_ASAP7_75t_R

* ---- drivers on the shared supply network
Xdrv  dout pad_tx vtx vtx_ss tx_drv
Xnv1  nbd1 nbp1   vtx vtx_ss tx_drv
Xnv2  nbd2 nbp2   vtx vtx_ss tx_drv

* ---- channel: nb1 | DQ | nb2, as the lane's first triple
Xe1a pad_tx  l1v  ch_end
Xe1b nbp1    l1a  ch_end
Xe1c nbp2    l1b  ch_end
Xl1  l1a l1v l1b r1a r1v r1b ch_line3mm
Xf1a pad_rx  r1v  ch_end
Xf1b nbr1    r1a  ch_end
Xf1c nbr2    r1b  ch_end
Xt_dq pad_rx 0 rx_term
Xt1   nbr1   0 rx_term
Xt2   nbr2   0 rx_term

* ---- the bench reference, as in the lane
Rref1 vdd_ref vref {2k*(1-vref_ratio)/vref_ratio*rscale}
Rref2 vref    0    {2k*rscale}
Cref  vref    0    {1p*cscale}

* ---- receiver
Xamp  pad_rx vref outp outn vdd_amp 0 rx_amp
Rt4   te4 vdd_code 1k
Rt3   te3 0 1k
Rt2   te2 0 1k
Rt1   te1 0 1k
Rt0   te0 0 1k
Xsae  outp outn cki  te0 te1 te2 te3 te4 qe qeb vdd_sa 0 rx_sa
Xsao  outp outn ckib te0 te1 te2 te3 te4 qo qob vdd_sa 0 rx_sa
Cqe   qe 0 {0.25f*cscale}
Cqo   qo 0 {0.25f*cscale}
Xslc  outp outn dq_sl vdd_slc 0 dqs_buf
Cdq   dq_sl 0 {1.2f*cscale}

* ---- the samplers' clock: bench source (ck_src, in the stimulus) behind 50 ohm, kit BUFx4, dqs_dist
Rck   ck_src ck_in 50
Xckb  ck_in vdd_stim 0 ck_i BUFx4_ASAP7_75t_R
Xdist ck_i ck_i cki ckib ckq vdd_dist 0 dqs_dist
Ccki  cki  0 {1.3f*cscale}
Cckib ckib 0 {0.15f*cscale}
Vrsa  rs_arst 0 0
Vrss  vdd_rss 0 {vdd}
Xrss  rs_arst ckib rs_rst rs_rstl vdd_rss 0 rx_rstsync
Cckq  ckq  0 {1.2f*cscale}
