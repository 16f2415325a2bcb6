* char_tx -- the serialiser's clock-to-output and clock-to-pad delays (catrak/characterise.py, "tx").
*
* Included by catrak/characterise.py after the corner header, the cells, the kit buffers and the
* channel parts; the runner adds the start state and the analysis.
*
*   clk6g: bench 6 GHz source (15 ps edges, first rising edge at 100 ps) behind 50 ohm into the kit's
*          BUFx4 from its SPICE netlist (.sp, BUFx4_ASAP7_75t_R_sp, catrak/kit.py), as in the lane.
*          In the lane clk6g also drives the DQ serialiser: its clock pin is stood in for by a copy
*          of tx_ser8's first two clock inverters (lvt 2n/2p driving lvt 4n/4p, whose output carries
*          the rest of c6's load, 16 fins of gate, as an ideal C of 0.9 fF * cscale).
*   tx_ser8 fed 1010 (d0 = d2 = d4 = d6 = 1), as the lane's strobe serialiser, simulated as the part
*          of it that the word runs through at 6 GHz, tx_ser8_1010 (catrak/characterise.py
*          ser_1010_cell: the clock tree, div2 and stage 3, stage 2's outputs held at the word's
*          levels; stages 1 and 2 only carry the static word) -> douts -> tx_drv ->
*          ch_end | ch_line3mm (victim; neighbours driven low by tx_drv: the strobe's two grounded
*          shields, held at their TX ends by a quiet driver as in bench/char_strobe.sp) | ch_end -> rx_term and the
*          strobe's rx_amp input; clk1g5 loaded by 4 fF * cscale as in the lane (tx_ser8_1010 holds it at
*          VSS: its divider is not in that part of the cell).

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
* the DQ serialiser's clock input (copy of its c6n and c6 inverters)
Nrc1_p   rc6n clk6g vdd_sers vdd_sers pmos_lvt nfin=2 l=21n
Nrc1_n   rc6n clk6g 0 0 nmos_lvt nfin=2 l=21n
Nrc2_p   rc6 rc6n vdd_sers vdd_sers pmos_lvt nfin=4 l=21n
Nrc2_n   rc6 rc6n 0 0 nmos_lvt nfin=4 l=21n
Crc6n    rc6n 0 {0.15f*cscale*wirescale}
Crc6     rc6 0 {0.9f*cscale}

* ---- the strobe serialiser and its driver
Xsers    vdd_sers 0 vdd_sers 0 vdd_sers 0 vdd_sers 0 clk6g douts clk1g5s vdd_sers 0 tx_ser8_1010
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
