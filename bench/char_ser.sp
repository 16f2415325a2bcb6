* char_ser -- the DQ serialiser's dout edges with PRBS7 words (catrak/characterise.py, "ser").
*
* Included by catrak/characterise.py after the corner header, the cells, the kit buffers and the
* channel parts; the runner adds the stimulus (the TX clock source and the eight words' PWL sources
* dsrc0..dsrc7), the start state and the analysis.
*
*   clk6g: as in char_tx.sp (bench 6 GHz source behind 50 ohm, the kit's BUFx4 from its .sp), here
*          driving both serialisers as in the lane: the DQ's tx_ser8 fed PRBS7 words and the
*          strobe's tx_ser8 fed 1010.
*   DQ:    words from PWL sources (10 ps edges) through kit BUFx2 buffers into d0..d7 (the lane's
*          RTL streams come the same way, launched 100 ps after its launch reference) -> tx_ser8
*          -> dout -> tx_drv -> ch_end | ch_line3mm (neighbours driven low) | ch_end -> rx_term:
*          dout carries its lane load. Why: the 1010 deck (char_tx.sp) times one kind of dout edge
*          per polarity (rising on clk6g rising, falling on clk6g falling); with PRBS7 every dout
*          edge comes in both polarities on both clock edges and after every data history, which
*          is what the lane's eye reads.
*   Strobe: as in char_tx.sp (tx_ser8 fed 1010 -> tx_drv -> its channel between its two grounded
*          shields, held at their TX ends by a quiet tx_drv -> rx_term, rx_amp).

.param vref_ratio = 0.165

Vtx      vtx_src   0 {vdd}
Xpdn     vtx_src 0 vtx vtx_ss pdn_tx
Vsers    vdd_sers  0 {vdd}
Vstim    vdd_stim  0 {vdd}
Vamps    vdd_amps  0 {vdd}
Vref     vdd_ref   0 {vdd}

* ---- the 6 GHz TX clock (source in the stimulus: node clk_src)
Rclk     clk_src   clk_in  50
Xclkb    clk_in vdd_stim 0 clk6g BUFx4_ASAP7_75t_R_sp
* the DQ serialiser fed the words (sources dsrc0..dsrc7 in the stimulus)
Xdb0     dsrc0 vdd_stim 0 d0 BUFx2_ASAP7_75t_R
Xdb1     dsrc1 vdd_stim 0 d1 BUFx2_ASAP7_75t_R
Xdb2     dsrc2 vdd_stim 0 d2 BUFx2_ASAP7_75t_R
Xdb3     dsrc3 vdd_stim 0 d3 BUFx2_ASAP7_75t_R
Xdb4     dsrc4 vdd_stim 0 d4 BUFx2_ASAP7_75t_R
Xdb5     dsrc5 vdd_stim 0 d5 BUFx2_ASAP7_75t_R
Xdb6     dsrc6 vdd_stim 0 d6 BUFx2_ASAP7_75t_R
Xdb7     dsrc7 vdd_stim 0 d7 BUFx2_ASAP7_75t_R
Xser     d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 vdd_sers 0 tx_ser8
Cl_c15   clk1g5 0 {4f*cscale}
Xdrv     dout pad_tx vtx vtx_ss tx_drv
Xnv1     0     nbp1    vtx vtx_ss tx_drv
Xnv2     0     nbp2    vtx vtx_ss tx_drv
Xe1a pad_tx  l1v  ch_end
Xe1b nbp1    l1a  ch_end
Xe1c nbp2    l1b  ch_end
Xl1  l1a l1v l1b r1a r1v r1b ch_line3mm
Xf1a pad_rx  r1v  ch_end
Xf1b nbr1    r1a  ch_end
Xf1c nbr2    r1b  ch_end
Xt_dq  pad_rx 0 rx_term
Xt1    nbr1   0 rx_term
Xt2    nbr2   0 rx_term

* ---- the strobe serialiser and its driver
Xsers    vdd_sers 0 vdd_sers 0 vdd_sers 0 vdd_sers 0 clk6g douts clk1g5s vdd_sers 0 tx_ser8
Cl_c15s  clk1g5s 0 {4f*cscale}
Xdrvs    douts pads_tx vtx vtx_ss tx_drv
Xnv3     0     nbp3    vtx vtx_ss tx_drv
Xnv4     0     nbp4    vtx vtx_ss tx_drv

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

Rref1 vdd_ref vref {2k*(1-vref_ratio)/vref_ratio*rscale}
Rref2 vref    0    {2k*rscale}
Cref  vref    0    {1p*cscale}
Xamps pads_rx vref soutp soutn vdd_amps 0 rx_amp
Cso   soutp 0 {2f*cscale}
Csn   soutn 0 {2f*cscale}
