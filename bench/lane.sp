* Catrak lane: one DQ bit and its strobe, transmitter die to receiver die, with fifteen more DQ
* drivers switching their own PRBS7 on the shared bump and grid network (pdn_tx).
*
* Included by the lane runner (catrak/lane.py) after the corner header, the cells, the kit buffers
* and the channel parts; the runner adds the stimulus (stim.sp: the RTL streams, the bench drivers'
* data, the 6 GHz TX clock, the static codes and the delay line's code dithering between the trained
* code and its neighbour), the start state (.ic) and the analysis.
*
* Sources and meters. Every block that counts in the energy per bit has its own supply source (or,
* on the shared TX network, its own 0 V meter), so that its energy is integral V*I of that source.
* The TX drivers sit on pdn_tx (bump and grid R, L and decap), fed from one bench supply. The RX die
* and the serialisers are fed directly: their blocks' supplies are separate nets of the same level.
*
*   DQ  : RTL streams -> kit BUFx2 -> tx_ser8 -> tx_drv -> ch_end | ch_line3mm | ch_end -> rx_term
*         -> rx_dq_path: rx_amp -> rx_sa (even, cki) / rx_sa (odd, ckib) -> rx_dmx4 -> (RTL last 2:1)
*                   -> dqs_buf as slicer -> rx_pcpd (cki, ckq) -> up
*   Reset: the runner's asynchronous reset (stim.sp: a PWL through a kit BUFx2 into arst, high from
*         t = 0, falling inside the first 2.5 ns that the comparison leaves out) -> rx_dq_path's
*         rx_rstsync on ckib -> rst_dmx (both rx_dmx4's dividers) and rstl (the RTL last 2:1's rst), so
*         the even and odd demuxes' frames are known by construction (cells/rx_rstsync.sp).
*   DQS : tx_dqs (tx_ser8's clock path and last stage, 1010) -> tx_drv -> same channel -> rx_term -> rx_dqs_path: rx_amp (loaded like
*         the DQ one: two dummy rx_sa) -> dqs_buf -> rx_dline -> dqs_i, dqs_q -> rx_dqs_spine (the
*         sixteen bits' distribution; fifteen taps loaded by the other bits) -> this bit's tap ->
*         dqs_dist -> cki, ckib, ckq
*   Neighbours: 15 bench tx_drv on pdn_tx (the other fifteen DQ bits), each fed its own seeded PRBS7
*   through a kit BUFx2. Two drive the DQ line's coupled neighbours, the other thirteen drive lines
*   of their own (three more coupled triples and two pairs beside a quiet line): the same channel,
*   so the same load.
*   Strobe shields: the strobe's line (triple 2) has grounded shields as its two coupled neighbours,
*   as interposer strobes are routed: quiet lines, each with the same pads and bumps as a signal
*   line, held at its TX end by 40 ohm (x rscale) to the TX ground vtx_ss (the lane's quiet line of
*   pair 6 is held so; a quiet tx_drv's pull-down is 40.5 / 51.6 / 32.0 ohm at tt / ss / ff,
*   cells/tx_drv.sp) and ended at its RX end by the RX die's termination rx_term (50 ohm to the RX
*   ground). The RX end is terminated rather than shorted so that the strobe's two neighbours end
*   as every other line does (40 ohm, line, 50 ohm), the strobe's coupled load being the one the
*   characterisation's strobe deck measures with its neighbours quiet (bench/char_strobe.sp), and
*   because a terminated shield is the noisier (safe) side of a shorted one. The two drivers that
*   drove the strobe's neighbours before (nb3, nb4) drive pair 7 (nb3 | nb4 | quiet line, as pair 6):
*   one more ch_line3mm with its six ch_end, one 40 ohm resistor and one rx_term, no device added.
*   Cost and limits of the shields: bench/ch_line3mm.sp, header (Strobe shields).
*
* Kit cells (catrak/kit.py). The TX clock's BUFx4 (Xclkb) is the kit's SPICE netlist (.sp, its
* layout's extraction: BUFx4_ASAP7_75t_R_sp, the .cdl's pin order), as signoff takes for benches of
* kind models and as the characterisation's TX decks (char_tx, char_strobe) take it: at ss it gives
* clk6g a high time 12 ps longer than its low time (about 6 ps with the .cdl cell), and the model
* learns that duty from the same cell. The BUFx2 buffers of the RTL streams and of the fifteen bench
* drivers stay on the kit's schematic netlist (.cdl): fifteen extracted copies stalled ngspice
* (notes/lane-kit-buffer-pex.md). They are bench stand-ins for the data's source, not the clock's.

.param vref_ratio = 0.165

* ---- supplies
Vtx      vtx_src   0 {vdd}
Xpdn     vtx_src 0 vtx vtx_ss pdn_tx
Vm_drv   vtx       vdd_drv   0
Vm_drvs  vtx       vdd_drvs  0
Vser     vdd_ser   0 {vdd}
Vsers    vdd_sers  0 {vdd}
Vstim    vdd_stim  0 {vdd}
Vamp     vdd_amp   0 {vdd}
Vamps    vdd_amps  0 {vdd}
Vsae     vdd_sae   0 {vdd}
Vsao     vdd_sao   0 {vdd}
Vdmxe    vdd_dmxe  0 {vdd}
Vdmxo    vdd_dmxo  0 {vdd}
Vslc     vdd_slc   0 {vdd}
Vpd      vdd_pd    0 {vdd}
Vdqsb    vdd_dqsb  0 {vdd}
Vdl      vdd_dl    0 {vdd}
Vdist    vdd_dist  0 {vdd}
Vdum     vdd_dum   0 {vdd}
Vsp      vdd_sp    0 {vdd}
Vref     vdd_ref   0 {vdd}

* ---- the 6 GHz TX clock: bench source behind 50 ohm into the kit's BUFx4 from its .sp (real edges)
Rclk     clk_src   clk_in  50
Xclkb    clk_in vdd_stim 0 clk6g BUFx4_ASAP7_75t_R_sp

* ---- DQ transmitter
Xser     d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 vdd_ser 0 tx_ser8
Cl_c15   clk1g5 0 {4f*cscale}
Xdrv     dout pad_tx vdd_drv vtx_ss tx_drv
* ---- DQS transmitter: the serialiser's clock path and last stage fed 1010 (cells/tx_dqs.sp)
Xsers    clk6g douts vdd_sers 0 tx_dqs
Xdrvs    douts pads_tx vdd_drvs vtx_ss tx_drv

* ---- bench drivers (neighbours): din from stim.sp through kit buffers
Xnd1  nbi1  vdd_stim 0 nbd1  BUFx2_ASAP7_75t_R
Xnd2  nbi2  vdd_stim 0 nbd2  BUFx2_ASAP7_75t_R
Xnd3  nbi3  vdd_stim 0 nbd3  BUFx2_ASAP7_75t_R
Xnd4  nbi4  vdd_stim 0 nbd4  BUFx2_ASAP7_75t_R
Xnd5  nbi5  vdd_stim 0 nbd5  BUFx2_ASAP7_75t_R
Xnd6  nbi6  vdd_stim 0 nbd6  BUFx2_ASAP7_75t_R
Xnd7  nbi7  vdd_stim 0 nbd7  BUFx2_ASAP7_75t_R
Xnd8  nbi8  vdd_stim 0 nbd8  BUFx2_ASAP7_75t_R
Xnd9  nbi9  vdd_stim 0 nbd9  BUFx2_ASAP7_75t_R
Xnd10 nbi10 vdd_stim 0 nbd10 BUFx2_ASAP7_75t_R
Xnd11 nbi11 vdd_stim 0 nbd11 BUFx2_ASAP7_75t_R
Xnd12 nbi12 vdd_stim 0 nbd12 BUFx2_ASAP7_75t_R
Xnd13 nbi13 vdd_stim 0 nbd13 BUFx2_ASAP7_75t_R
Xnd14 nbi14 vdd_stim 0 nbd14 BUFx2_ASAP7_75t_R
Xnd15 nbi15 vdd_stim 0 nbd15 BUFx2_ASAP7_75t_R
Xnv1  nbd1  nbp1  vtx vtx_ss tx_drv
Xnv2  nbd2  nbp2  vtx vtx_ss tx_drv
Xnv3  nbd3  nbp3  vtx vtx_ss tx_drv
Xnv4  nbd4  nbp4  vtx vtx_ss tx_drv
Xnv5  nbd5  nbp5  vtx vtx_ss tx_drv
Xnv6  nbd6  nbp6  vtx vtx_ss tx_drv
Xnv7  nbd7  nbp7  vtx vtx_ss tx_drv
Xnv8  nbd8  nbp8  vtx vtx_ss tx_drv
Xnv9  nbd9  nbp9  vtx vtx_ss tx_drv
Xnv10 nbd10 nbp10 vtx vtx_ss tx_drv
Xnv11 nbd11 nbp11 vtx vtx_ss tx_drv
Xnv12 nbd12 nbp12 vtx vtx_ss tx_drv
Xnv13 nbd13 nbp13 vtx vtx_ss tx_drv
Xnv14 nbd14 nbp14 vtx vtx_ss tx_drv
Xnv15 nbd15 nbp15 vtx vtx_ss tx_drv

* ---- channels: every line has a TX end, the 3 mm line, an RX end and a 50 ohm termination
* triple 1: nb1 | DQ | nb2
Xe1a pad_tx  l1v  ch_end
Xe1b nbp1    l1a  ch_end
Xe1c nbp2    l1b  ch_end
Xl1  l1a l1v l1b r1a r1v r1b ch_line3mm
Xf1a pad_rx  r1v  ch_end
Xf1b nbr1    r1a  ch_end
Xf1c nbr2    r1b  ch_end
* triple 2: shield | DQS | shield (each shield 40 ohm to the TX ground at its input, rx_term at its
* output)
Xe2a pads_tx l2v  ch_end
Xe2b sh3tx   l2a  ch_end
Xe2c sh4tx   l2b  ch_end
Rsh3 sh3tx vtx_ss {40*rscale}
Rsh4 sh4tx vtx_ss {40*rscale}
Xl2  l2a l2v l2b r2a r2v r2b ch_line3mm
Xf2a pads_rx r2v  ch_end
Xf2b sh3rx   r2a  ch_end
Xf2c sh4rx   r2b  ch_end
* triples 3 to 5: nb5..nb13
Xe3a nbp5  l3a ch_end
Xe3b nbp6  l3v ch_end
Xe3c nbp7  l3b ch_end
Xl3  l3a l3v l3b r3a r3v r3b ch_line3mm
Xf3a nbr5  r3a ch_end
Xf3b nbr6  r3v ch_end
Xf3c nbr7  r3b ch_end
Xe4a nbp8  l4a ch_end
Xe4b nbp9  l4v ch_end
Xe4c nbp10 l4b ch_end
Xl4  l4a l4v l4b r4a r4v r4b ch_line3mm
Xf4a nbr8  r4a ch_end
Xf4b nbr9  r4v ch_end
Xf4c nbr10 r4b ch_end
Xe5a nbp11 l5a ch_end
Xe5b nbp12 l5v ch_end
Xe5c nbp13 l5b ch_end
Xl5  l5a l5v l5b r5a r5v r5b ch_line3mm
Xf5a nbr11 r5a ch_end
Xf5b nbr12 r5v ch_end
Xf5c nbr13 r5b ch_end
* pair 6: nb14 | nb15 | quiet line (40 ohm to ground at its input, terminated at its output)
Xe6a nbp14 l6a ch_end
Xe6b nbp15 l6v ch_end
Xe6c qtx   l6b ch_end
Rq6  qtx vtx_ss {40*rscale}
Xl6  l6a l6v l6b r6a r6v r6b ch_line3mm
Xf6a nbr14 r6a ch_end
Xf6b nbr15 r6v ch_end
Xf6c qrx   r6b ch_end
* pair 7: nb3 | nb4 | quiet line (as pair 6): the two drivers beside the strobe's shields
Xe7a nbp3  l7a ch_end
Xe7b nbp4  l7v ch_end
Xe7c q7tx  l7b ch_end
Rq7  q7tx vtx_ss {40*rscale}
Xl7  l7a l7v l7b r7a r7v r7b ch_line3mm
Xf7a nbr3  r7a ch_end
Xf7b nbr4  r7v ch_end
Xf7c q7rx  r7b ch_end
* terminations on the RX die
Xt_dq  pad_rx  0 rx_term
Xt_dqs pads_rx 0 rx_term
Xt1  nbr1  0 rx_term
Xt2  nbr2  0 rx_term
Xt3  nbr3  0 rx_term
Xt4  nbr4  0 rx_term
Xt5  nbr5  0 rx_term
Xt6  nbr6  0 rx_term
Xt7  nbr7  0 rx_term
Xt8  nbr8  0 rx_term
Xt9  nbr9  0 rx_term
Xt10 nbr10 0 rx_term
Xt11 nbr11 0 rx_term
Xt12 nbr12 0 rx_term
Xt13 nbr13 0 rx_term
Xt14 nbr14 0 rx_term
Xt15 nbr15 0 rx_term
Xtq  qrx   0 rx_term
Xtq7 q7rx  0 rx_term
Xts3 sh3rx 0 rx_term
Xts4 sh4rx 0 rx_term

* ---- the bench reference: a divider from the RX supply, 1 pF decoupled (real source impedance)
Rref1 vdd_ref vref {2k*(1-vref_ratio)/vref_ratio*rscale}
Rref2 vref    0    {2k*rscale}
Cref  vref    0    {1p*cscale}

* ---- DQ receiver (bench/rx_dq_path.sp): rx_amp, the two rx_sa, the two rx_dmx4, their reset
* synchroniser rx_rstsync and their loads, the slicer dqs_buf and rx_pcpd
Xrxdq pad_rx vref cki ckib ckq te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 ca0 ca1 ca2 ca3
+ outp outn qe qeb qo qob e0 e1 e2 e3 clke o0 o1 o2 o3 clko dq_sl up arst rst_dmx rstl
+ vdd_amp vdd_sae vdd_sao vdd_dmxe vdd_dmxo vdd_slc vdd_pd 0 rx_dq_path

* ---- strobe receiver (bench/rx_dqs_path.sp): rx_amp with the DQ amplifier's load (two dummy
* rx_sa), dqs_buf, rx_dline, rx_dqs_spine (the fifteen other taps loaded), dqs_dist
Xrxdqs pads_rx vref dl0 dl1 dl2 dl3 dl4 dl5 dl6 dk0 dk1 dk2 dk3 dk4 dk5 soutp soutn dqs_clk dqs_i dqs_q cki ckib ckq
+ vdd_amps vdd_dqsb vdd_dl vdd_dist vdd_dum vdd_sp 0 rx_dqs_path
