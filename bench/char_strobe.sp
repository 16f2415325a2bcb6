* char_strobe -- the strobe path from the serialiser's output pin to the samplers' clocks
* (catrak/characterise.py, "timing").
*
* Included by catrak/characterise.py after the corner header, the cells, the kit buffers and the
* channel parts; the runner adds the 1010 source (node ssrc), the delay-line code levels (dl0..dl6
* through 1 kohm), the start state and the analysis.
*
*   DQS : bench 6 GHz clock behind 50 ohm -> the kit's BUFx4 from its .sp -> clk6g (the lane's TX
*         clock, with the DQ serialiser's clock input as a load) -> tx_dqs (the lane's strobe
*         transmitter, so the strobe carries clk6g's own duty cycle) -> douts -> tx_drv -> ch_end |
*         ch_line3mm (victim) | ch_end -> rx_term -> the lane's strobe receiver bench/rx_dqs_path.sp
*         (rx_amp with two dummy rx_sa, dqs_buf, rx_dline at the code given, rx_dqs_spine with the
*         fifteen other bits' loads on its taps, dqs_dist on this bit's tap) -> cki, ckib, ckq -> the clock pins of the lane's DQ receiver
*   The strobe's line has the lane's grounded shields as its two coupled neighbours (bench/lane.sp,
*   triple 2): quiet lines with the signal lines' pads and bumps, each held at its TX end to the TX
*   ground vtx_ss and ended at its RX end by rx_term. Here a quiet tx_drv holds each shield's TX
*   end (Xnv3, Xnv4, their inputs nbd3 and nbd4 tied to 0 V by the runner's stimulus; all three
*   drivers on pdn_tx): its pull-down is 40.5 / 51.6 / 32.0 ohm at tt / ss / ff (cells/tx_drv.sp),
*   the lane's shield resistor 40 ohm x rscale (40 / 48 / 32 ohm). Nothing beside the strobe
*   carries bits, so this deck (strobe_v0) is also the strobe's crosstalk deck (the part xstrobe
*   of catrak/characterise.py reads it; no second deck runs for it).
*   cki drives an rx_sa, ckib a second rx_sa (their data inputs held at a static +20 mV from a divider)
*   and ckq and cki the rx_pcpd (dq held low, cal 8): the clock loads of bench/rx_dq_path.sp, whose
*   two rx_dmx4 clock inputs are stood in for as below. These three are the parts of their cells that
*   the clock pins see, rx_sa_ckload and rx_pcpd_ckload, which catrak/characterise.py
*   (clock_load_cell, CKLOAD) writes from the cells for each deck: rx_sa's clock inverter and
*   StrongARM (its trim, latch and latch buffers left out), rx_pcpd's two clock-input inverters and
*   the stages they drive. The strobe receiver's own two dummy rx_sa (bench/rx_dqs_path.sp) stay
*   whole (as clock-load cells they moved dqs_clk by -0.04 ps and the sout slopes by up to 1 %),
*   and its delay line is rx_dline_c<code> (on each chain node the units that are on at the
*   code, and those that are off, each one unit of their summed fins; catrak.characterise's
*   dline_code_cell): catrak/characterise.py writes that copy of
*   bench/rx_dqs_path.sp for each deck (strobe_path_deck).
*
* Loads that stand in for blocks outside this deck (ideal C, scaled by cscale):
*   cki 0.15 fF: rx_dmx4's clock input (one 1-fin inverter) and wire
*   ckib 0.15 fF: rx_dmx4's clock input and wire
*   qe, qo    0.25 fF: rx_dmx4's d input;  up 0.6 fF: the logic's input, as in the lane
* ckib also drives the lane's own rx_rstsync (the cell itself, arst held low: running, as after the
* lane's reset), since its clock load (0.335 / 0.443 fF at ss / ff in catrak/framing.py) is more
* than its clock inverter alone. Its rst and rstl outputs, low from the second ckib falling edge on (arst low), are left
* unloaded: they load nothing in this deck's paths.

.param vref_ratio = 0.165

* ---- supplies
Vtx      vtx_src   0 {vdd}
Xpdn     vtx_src 0 vtx vtx_ss pdn_tx
Vstim    vdd_stim  0 {vdd}
Vamps    vdd_amps  0 {vdd}
Vdqsb    vdd_dqsb  0 {vdd}
Vdl      vdd_dl    0 {vdd}
Vdist    vdd_dist  0 {vdd}
Vdum     vdd_dum   0 {vdd}
Vsp      vdd_sp    0 {vdd}
Vsa      vdd_sa    0 {vdd}
Vpd      vdd_pd    0 {vdd}
Vref     vdd_ref   0 {vdd}
Vcode    vdd_code  0 {vdd}

* ---- the TX clock (source in the stimulus: node ssrc), as in the lane, and the strobe transmitter
Vsers vdd_sers  0 {vdd}
Rclk  ssrc      clk_in  50
Xclkb clk_in vdd_stim 0 clk6g BUFx4_ASAP7_75t_R_sp
* the DQ serialiser's clock input (copy of tx_ser8's c6n and c6 inverters, as in char_tx.sp)
Nrc1_p rc6n clk6g vdd_sers vdd_sers pmos_lvt nfin=2 l=21n
Nrc1_n rc6n clk6g 0 0 nmos_lvt nfin=2 l=21n
Nrc2_p rc6 rc6n vdd_sers vdd_sers pmos_lvt nfin=4 l=21n
Nrc2_n rc6 rc6n 0 0 nmos_lvt nfin=4 l=21n
Crc6n  rc6n 0 {0.15f*cscale*wirescale}
Crc6   rc6 0 {0.9f*cscale}
Xsers clk6g douts vdd_sers 0 tx_dqs
* ---- drivers
Xdrvs douts pads_tx vtx vtx_ss tx_drv
Xnv3  nbd3  nbp3    vtx vtx_ss tx_drv
Xnv4  nbd4  nbp4    vtx vtx_ss tx_drv

* ---- channel: shield | DQS | shield, as the lane's second triple (the shields held as above)
Xe2a pads_tx l2v  ch_end
Xe2b nbp3    l2a  ch_end
Xe2c nbp4    l2b  ch_end
Xl2  l2a l2v l2b r2a r2v r2b ch_line3mm
Xf2a pads_rx r2v  ch_end
Xf2b nbr3    r2a  ch_end
Xf2c nbr4    r2b  ch_end
Xt_dqs pads_rx 0 rx_term
Xt3    nbr3    0 rx_term
Xt4    nbr4    0 rx_term

* ---- the bench reference, as in the lane
Rref1 vdd_ref vref {2k*(1-vref_ratio)/vref_ratio*rscale}
Rref2 vref    0    {2k*rscale}
Cref  vref    0    {1p*cscale}

* ---- strobe receiver, delay line, distribution (as the lane's)
Xrxdqs pads_rx vref dl0 dl1 dl2 dl3 dl4 dl5 dl6 dk0 dk1 dk2 dk3 dk4 dk5 soutp soutn dqs_clk dqs_i dqs_q cki ckib ckq
+ vdd_amps vdd_dqsb vdd_dl vdd_dist vdd_dum vdd_sp 0 rx_dqs_path

* ---- the clock pins' blocks
Rsp1  vdd_sa sa_p 3.0k
Rsp2  sa_p 0 1.2k
Rsn1  vdd_sa sa_n 3.0k
Rsn2  sa_n 0 1.1k
Rt4   te4 vdd_code 1k
Rt3   te3 0 1k
Rt2   te2 0 1k
Rt1   te1 0 1k
Rt0   te0 0 1k
Xsae  sa_p sa_n cki  te0 te1 te2 te3 te4 qe qeb vdd_sa 0 rx_sa_ckload
Xsao  sa_p sa_n ckib te0 te1 te2 te3 te4 qo qob vdd_sa 0 rx_sa_ckload
Cqe   qe 0 {0.25f*cscale}
Cqo   qo 0 {0.25f*cscale}
Rca3  ca3 vdd_code 1k
Rca2  ca2 0 1k
Rca1  ca1 0 1k
Rca0  ca0 0 1k
Xpd   0 cki ckq ca0 ca1 ca2 ca3 up vdd_pd 0 rx_pcpd_ckload
Clup  up 0 {0.6f*cscale}
Cdmxe cki  0 {0.15f*cscale}
Cdmxo ckib 0 {0.15f*cscale}
Vrsa  rs_arst 0 0
Vrss  vdd_rss 0 {vdd}
Xrss  rs_arst ckib rs_rst rs_rstl vdd_rss 0 rx_rstsync
