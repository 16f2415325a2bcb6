* tb_rx_dline -- bench of the delay line rx_dline (cells/rx_dline.sp) with the DQS distribution
* dqs_dist (cells/dqs_dist.sp) behind it, as the lane arranges them, at one corner.
*
* How to run: from a run folder that holds
*   header.spice  the corner header (python3 -c "from catrak import spice; print(spice.header_text('tt')[0])"
*                 from the project root, with 'ss' or 'ff' for the other corners)
*   .spiceinit    one thread and the kit's OSDI model (catrak.spice.write_spiceinit)
* run `ngspice -b <project>/bench/tb_rx_dline.sp`; the cells are included relative to this deck.
* It prints two lines per code, RESULT (rx_dline) and RESULT_DIST (dqs_dist); nothing else is written.
* Run at tt, ff and ss (one run each, about 35 minutes for the three here); the figures it gave are in the
* headers of cells/rx_dline.sp and cells/dqs_dist.sp.
*
* Set-up: ten independent copies, one per code (0 1 31 32 40 63 64 65 96 127), each with
*   - clk: a shared ideal PWL source (20 ps edges) behind 50 ohm into an inverter pair like dqs_buf's
*     output stage (lvt 3n/4p, then 3n/5p, each node 0.15 fF wire), a 0 V meter, then rx_dline's clk.
*     The first clock pulse is 2.5 periods wide (then low 0.5 period), and a regular 6 GHz square wave
*     follows from 30 ps + 3 T on: the line starts from its DC state with every enabled unit capacitor
*     charged fully, and a normal-width first pulse can be swallowed at the slow corner; the wide one cannot,
*     so the k-th output edge always belongs to the k-th clock edge. Figures use clock edge 4 (the third
*     regular one; the line is settled by then: later edges agree within 0.1 ps in the scratch runs).
*   - codes: static, each bit through 1 kohm to vdd or 0 (as the lane sets them).
*   - dqs_i, dqs_q: each loaded by C15 = 30 fF * cscale (the lane's "fifteen more bits" load) and by one
*     dqs_dist (through 0 V meters); cki 3.5 fF, ckib 2 fF, ckq 1.5 fF (* cscale): one rx_sa clock, one
*     rx_dmx4 clock and rx_pcpd's inputs, as blocks.md's interface and the cells' headers give them.
*   - rx_dline and dqs_dist of each copy have their own supply sources (currents).
* Figures (delays from clk's mid-swing crossing of edge 4; vh = vdd/2):
*   di_r, di_f   clk -> dqs_i, rising and falling edges;  dq_r, dq_f  clk -> dqs_q
*   tap_r, tap_f dqs_q - dqs_i;  duty_i  dqs_i high time over its period (%), duty_ck the same for clk
*   sl_i_r, sl_i_f  dqs_i 20-80 % rise and fall times
*   cki_r, cki_f, ckib_f, ckib_r, ckq_r, ckq_f  dqs_dist delays from the dqs_i (dqs_q) edge that causes them
*   skew_r = ckib falling - cki rising, skew_f = ckib rising - cki falling (crossing skews);
*   space = (ckib rising - cki rising) - (dqs_i falling - dqs_i rising): what dqs_dist adds to the even/odd
*           sampler spacing (the rest is dqs_i's duty)
*   i_dl, i_ds  mean supply current of rx_dline and of dqs_dist over the last two periods (uA)
*   c_clk, c_di, c_dq  input charge over one rising edge (+-40 ps) divided by vdd: rx_dline clk, dqs_dist
*           dqs_i and dqs_q (fF)
.include header.spice
.include ../cells/rx_dline.sp
.include ../cells/dqs_dist.sp
.csparam vddc = {vdd}

Vsrc vdd_src 0 {vdd}
Vcode hi 0 {vdd}
* clock: wide first pulse, then 6 GHz from 30p + 3T (20 ps edges)
Vclk ck_src 0 PWL(0.000p 0 30.000p 0 50.000p {vdd} 446.667p {vdd} 466.667p 0 530.000p 0 
+ 550.000p {vdd} 613.333p {vdd} 633.333p 0 696.667p 0 716.667p {vdd} 780.000p {vdd} 800.000p 0 
+ 863.333p 0 883.333p {vdd} 946.667p {vdd} 966.667p 0 1030.000p 0 1050.000p {vdd} 1113.333p {vdd} 
+ 1133.333p 0 1196.667p 0 1216.667p {vdd} 1280.000p {vdd} 1300.000p 0 1363.333p 0 1383.333p {vdd} 
+ 1446.667p {vdd} 1466.667p 0 1530.000p 0 1550.000p {vdd} 1613.333p {vdd} 1633.333p 0 1696.667p 0 
+ 1716.667p {vdd} 1780.000p {vdd} 1800.000p 0 1863.333p 0 1883.333p {vdd} 1946.667p {vdd} 
+ 1966.667p 0 2030.000p 0 2050.000p {vdd} 2113.333p {vdd} 2133.333p 0 2196.667p 0 2216.667p {vdd} 
+ 2280.000p {vdd} 2300.000p 0 2363.333p 0 2383.333p {vdd} 2446.667p {vdd} 2466.667p 0 2530.000p 0 
+ 2550.000p {vdd} 2613.333p {vdd} 2633.333p 0)

* ---- copy 0: code 0
Rs_0 ck_src ckr_0 50
Nsa_p_0 cka_0 ckr_0 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_0 cka_0 ckr_0 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_0 ckb_0 cka_0 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_0 ckb_0 cka_0 0 0 nmos_lvt nfin=3 l=21n
Cwa_0 cka_0 0 {0.15f*cscale*wirescale}
Cwb_0 ckb_0 0 {0.15f*cscale*wirescale}
Vmc_0 ckb_0 ck_0 0
Vdl_0 vdl_0 0 {vdd}
Vds_0 vds_0 0 {vdd}
Rc0_0 c0_0 0 1k
Rc1_0 c1_0 0 1k
Rc2_0 c2_0 0 1k
Rc3_0 c3_0 0 1k
Rc4_0 c4_0 0 1k
Rc5_0 c5_0 0 1k
Rc6_0 c6_0 0 1k
Xdl_0 ck_0 c0_0 c1_0 c2_0 c3_0 c4_0 c5_0 c6_0 i_0 q_0 vdl_0 0 rx_dline
C15i_0 i_0 0 {30f*cscale}
C15q_0 q_0 0 {30f*cscale}
Vmi_0 i_0 ii_0 0
Vmq_0 q_0 qq_0 0
Xds_0 ii_0 qq_0 cki_0 ckib_0 ckq_0 vds_0 0 dqs_dist
Clki_0 cki_0 0 {3.5f*cscale}
Clkib_0 ckib_0 0 {2f*cscale}
Clkq_0 ckq_0 0 {1.5f*cscale}

* ---- copy 1: code 1
Rs_1 ck_src ckr_1 50
Nsa_p_1 cka_1 ckr_1 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_1 cka_1 ckr_1 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_1 ckb_1 cka_1 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_1 ckb_1 cka_1 0 0 nmos_lvt nfin=3 l=21n
Cwa_1 cka_1 0 {0.15f*cscale*wirescale}
Cwb_1 ckb_1 0 {0.15f*cscale*wirescale}
Vmc_1 ckb_1 ck_1 0
Vdl_1 vdl_1 0 {vdd}
Vds_1 vds_1 0 {vdd}
Rc0_1 c0_1 hi 1k
Rc1_1 c1_1 0 1k
Rc2_1 c2_1 0 1k
Rc3_1 c3_1 0 1k
Rc4_1 c4_1 0 1k
Rc5_1 c5_1 0 1k
Rc6_1 c6_1 0 1k
Xdl_1 ck_1 c0_1 c1_1 c2_1 c3_1 c4_1 c5_1 c6_1 i_1 q_1 vdl_1 0 rx_dline
C15i_1 i_1 0 {30f*cscale}
C15q_1 q_1 0 {30f*cscale}
Vmi_1 i_1 ii_1 0
Vmq_1 q_1 qq_1 0
Xds_1 ii_1 qq_1 cki_1 ckib_1 ckq_1 vds_1 0 dqs_dist
Clki_1 cki_1 0 {3.5f*cscale}
Clkib_1 ckib_1 0 {2f*cscale}
Clkq_1 ckq_1 0 {1.5f*cscale}

* ---- copy 2: code 31
Rs_2 ck_src ckr_2 50
Nsa_p_2 cka_2 ckr_2 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_2 cka_2 ckr_2 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_2 ckb_2 cka_2 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_2 ckb_2 cka_2 0 0 nmos_lvt nfin=3 l=21n
Cwa_2 cka_2 0 {0.15f*cscale*wirescale}
Cwb_2 ckb_2 0 {0.15f*cscale*wirescale}
Vmc_2 ckb_2 ck_2 0
Vdl_2 vdl_2 0 {vdd}
Vds_2 vds_2 0 {vdd}
Rc0_2 c0_2 hi 1k
Rc1_2 c1_2 hi 1k
Rc2_2 c2_2 hi 1k
Rc3_2 c3_2 hi 1k
Rc4_2 c4_2 hi 1k
Rc5_2 c5_2 0 1k
Rc6_2 c6_2 0 1k
Xdl_2 ck_2 c0_2 c1_2 c2_2 c3_2 c4_2 c5_2 c6_2 i_2 q_2 vdl_2 0 rx_dline
C15i_2 i_2 0 {30f*cscale}
C15q_2 q_2 0 {30f*cscale}
Vmi_2 i_2 ii_2 0
Vmq_2 q_2 qq_2 0
Xds_2 ii_2 qq_2 cki_2 ckib_2 ckq_2 vds_2 0 dqs_dist
Clki_2 cki_2 0 {3.5f*cscale}
Clkib_2 ckib_2 0 {2f*cscale}
Clkq_2 ckq_2 0 {1.5f*cscale}

* ---- copy 3: code 32
Rs_3 ck_src ckr_3 50
Nsa_p_3 cka_3 ckr_3 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_3 cka_3 ckr_3 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_3 ckb_3 cka_3 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_3 ckb_3 cka_3 0 0 nmos_lvt nfin=3 l=21n
Cwa_3 cka_3 0 {0.15f*cscale*wirescale}
Cwb_3 ckb_3 0 {0.15f*cscale*wirescale}
Vmc_3 ckb_3 ck_3 0
Vdl_3 vdl_3 0 {vdd}
Vds_3 vds_3 0 {vdd}
Rc0_3 c0_3 0 1k
Rc1_3 c1_3 0 1k
Rc2_3 c2_3 0 1k
Rc3_3 c3_3 0 1k
Rc4_3 c4_3 0 1k
Rc5_3 c5_3 hi 1k
Rc6_3 c6_3 0 1k
Xdl_3 ck_3 c0_3 c1_3 c2_3 c3_3 c4_3 c5_3 c6_3 i_3 q_3 vdl_3 0 rx_dline
C15i_3 i_3 0 {30f*cscale}
C15q_3 q_3 0 {30f*cscale}
Vmi_3 i_3 ii_3 0
Vmq_3 q_3 qq_3 0
Xds_3 ii_3 qq_3 cki_3 ckib_3 ckq_3 vds_3 0 dqs_dist
Clki_3 cki_3 0 {3.5f*cscale}
Clkib_3 ckib_3 0 {2f*cscale}
Clkq_3 ckq_3 0 {1.5f*cscale}

* ---- copy 4: code 40
Rs_4 ck_src ckr_4 50
Nsa_p_4 cka_4 ckr_4 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_4 cka_4 ckr_4 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_4 ckb_4 cka_4 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_4 ckb_4 cka_4 0 0 nmos_lvt nfin=3 l=21n
Cwa_4 cka_4 0 {0.15f*cscale*wirescale}
Cwb_4 ckb_4 0 {0.15f*cscale*wirescale}
Vmc_4 ckb_4 ck_4 0
Vdl_4 vdl_4 0 {vdd}
Vds_4 vds_4 0 {vdd}
Rc0_4 c0_4 0 1k
Rc1_4 c1_4 0 1k
Rc2_4 c2_4 0 1k
Rc3_4 c3_4 hi 1k
Rc4_4 c4_4 0 1k
Rc5_4 c5_4 hi 1k
Rc6_4 c6_4 0 1k
Xdl_4 ck_4 c0_4 c1_4 c2_4 c3_4 c4_4 c5_4 c6_4 i_4 q_4 vdl_4 0 rx_dline
C15i_4 i_4 0 {30f*cscale}
C15q_4 q_4 0 {30f*cscale}
Vmi_4 i_4 ii_4 0
Vmq_4 q_4 qq_4 0
Xds_4 ii_4 qq_4 cki_4 ckib_4 ckq_4 vds_4 0 dqs_dist
Clki_4 cki_4 0 {3.5f*cscale}
Clkib_4 ckib_4 0 {2f*cscale}
Clkq_4 ckq_4 0 {1.5f*cscale}

* ---- copy 5: code 63
Rs_5 ck_src ckr_5 50
Nsa_p_5 cka_5 ckr_5 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_5 cka_5 ckr_5 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_5 ckb_5 cka_5 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_5 ckb_5 cka_5 0 0 nmos_lvt nfin=3 l=21n
Cwa_5 cka_5 0 {0.15f*cscale*wirescale}
Cwb_5 ckb_5 0 {0.15f*cscale*wirescale}
Vmc_5 ckb_5 ck_5 0
Vdl_5 vdl_5 0 {vdd}
Vds_5 vds_5 0 {vdd}
Rc0_5 c0_5 hi 1k
Rc1_5 c1_5 hi 1k
Rc2_5 c2_5 hi 1k
Rc3_5 c3_5 hi 1k
Rc4_5 c4_5 hi 1k
Rc5_5 c5_5 hi 1k
Rc6_5 c6_5 0 1k
Xdl_5 ck_5 c0_5 c1_5 c2_5 c3_5 c4_5 c5_5 c6_5 i_5 q_5 vdl_5 0 rx_dline
C15i_5 i_5 0 {30f*cscale}
C15q_5 q_5 0 {30f*cscale}
Vmi_5 i_5 ii_5 0
Vmq_5 q_5 qq_5 0
Xds_5 ii_5 qq_5 cki_5 ckib_5 ckq_5 vds_5 0 dqs_dist
Clki_5 cki_5 0 {3.5f*cscale}
Clkib_5 ckib_5 0 {2f*cscale}
Clkq_5 ckq_5 0 {1.5f*cscale}

* ---- copy 6: code 64
Rs_6 ck_src ckr_6 50
Nsa_p_6 cka_6 ckr_6 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_6 cka_6 ckr_6 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_6 ckb_6 cka_6 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_6 ckb_6 cka_6 0 0 nmos_lvt nfin=3 l=21n
Cwa_6 cka_6 0 {0.15f*cscale*wirescale}
Cwb_6 ckb_6 0 {0.15f*cscale*wirescale}
Vmc_6 ckb_6 ck_6 0
Vdl_6 vdl_6 0 {vdd}
Vds_6 vds_6 0 {vdd}
Rc0_6 c0_6 0 1k
Rc1_6 c1_6 0 1k
Rc2_6 c2_6 0 1k
Rc3_6 c3_6 0 1k
Rc4_6 c4_6 0 1k
Rc5_6 c5_6 0 1k
Rc6_6 c6_6 hi 1k
Xdl_6 ck_6 c0_6 c1_6 c2_6 c3_6 c4_6 c5_6 c6_6 i_6 q_6 vdl_6 0 rx_dline
C15i_6 i_6 0 {30f*cscale}
C15q_6 q_6 0 {30f*cscale}
Vmi_6 i_6 ii_6 0
Vmq_6 q_6 qq_6 0
Xds_6 ii_6 qq_6 cki_6 ckib_6 ckq_6 vds_6 0 dqs_dist
Clki_6 cki_6 0 {3.5f*cscale}
Clkib_6 ckib_6 0 {2f*cscale}
Clkq_6 ckq_6 0 {1.5f*cscale}

* ---- copy 7: code 65
Rs_7 ck_src ckr_7 50
Nsa_p_7 cka_7 ckr_7 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_7 cka_7 ckr_7 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_7 ckb_7 cka_7 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_7 ckb_7 cka_7 0 0 nmos_lvt nfin=3 l=21n
Cwa_7 cka_7 0 {0.15f*cscale*wirescale}
Cwb_7 ckb_7 0 {0.15f*cscale*wirescale}
Vmc_7 ckb_7 ck_7 0
Vdl_7 vdl_7 0 {vdd}
Vds_7 vds_7 0 {vdd}
Rc0_7 c0_7 hi 1k
Rc1_7 c1_7 0 1k
Rc2_7 c2_7 0 1k
Rc3_7 c3_7 0 1k
Rc4_7 c4_7 0 1k
Rc5_7 c5_7 0 1k
Rc6_7 c6_7 hi 1k
Xdl_7 ck_7 c0_7 c1_7 c2_7 c3_7 c4_7 c5_7 c6_7 i_7 q_7 vdl_7 0 rx_dline
C15i_7 i_7 0 {30f*cscale}
C15q_7 q_7 0 {30f*cscale}
Vmi_7 i_7 ii_7 0
Vmq_7 q_7 qq_7 0
Xds_7 ii_7 qq_7 cki_7 ckib_7 ckq_7 vds_7 0 dqs_dist
Clki_7 cki_7 0 {3.5f*cscale}
Clkib_7 ckib_7 0 {2f*cscale}
Clkq_7 ckq_7 0 {1.5f*cscale}

* ---- copy 8: code 96
Rs_8 ck_src ckr_8 50
Nsa_p_8 cka_8 ckr_8 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_8 cka_8 ckr_8 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_8 ckb_8 cka_8 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_8 ckb_8 cka_8 0 0 nmos_lvt nfin=3 l=21n
Cwa_8 cka_8 0 {0.15f*cscale*wirescale}
Cwb_8 ckb_8 0 {0.15f*cscale*wirescale}
Vmc_8 ckb_8 ck_8 0
Vdl_8 vdl_8 0 {vdd}
Vds_8 vds_8 0 {vdd}
Rc0_8 c0_8 0 1k
Rc1_8 c1_8 0 1k
Rc2_8 c2_8 0 1k
Rc3_8 c3_8 0 1k
Rc4_8 c4_8 0 1k
Rc5_8 c5_8 hi 1k
Rc6_8 c6_8 hi 1k
Xdl_8 ck_8 c0_8 c1_8 c2_8 c3_8 c4_8 c5_8 c6_8 i_8 q_8 vdl_8 0 rx_dline
C15i_8 i_8 0 {30f*cscale}
C15q_8 q_8 0 {30f*cscale}
Vmi_8 i_8 ii_8 0
Vmq_8 q_8 qq_8 0
Xds_8 ii_8 qq_8 cki_8 ckib_8 ckq_8 vds_8 0 dqs_dist
Clki_8 cki_8 0 {3.5f*cscale}
Clkib_8 ckib_8 0 {2f*cscale}
Clkq_8 ckq_8 0 {1.5f*cscale}

* ---- copy 9: code 127
Rs_9 ck_src ckr_9 50
Nsa_p_9 cka_9 ckr_9 vdd_src vdd_src pmos_lvt nfin=4 l=21n
Nsa_n_9 cka_9 ckr_9 0 0 nmos_lvt nfin=3 l=21n
Nsb_p_9 ckb_9 cka_9 vdd_src vdd_src pmos_lvt nfin=5 l=21n
Nsb_n_9 ckb_9 cka_9 0 0 nmos_lvt nfin=3 l=21n
Cwa_9 cka_9 0 {0.15f*cscale*wirescale}
Cwb_9 ckb_9 0 {0.15f*cscale*wirescale}
Vmc_9 ckb_9 ck_9 0
Vdl_9 vdl_9 0 {vdd}
Vds_9 vds_9 0 {vdd}
Rc0_9 c0_9 hi 1k
Rc1_9 c1_9 hi 1k
Rc2_9 c2_9 hi 1k
Rc3_9 c3_9 hi 1k
Rc4_9 c4_9 hi 1k
Rc5_9 c5_9 hi 1k
Rc6_9 c6_9 hi 1k
Xdl_9 ck_9 c0_9 c1_9 c2_9 c3_9 c4_9 c5_9 c6_9 i_9 q_9 vdl_9 0 rx_dline
C15i_9 i_9 0 {30f*cscale}
C15q_9 q_9 0 {30f*cscale}
Vmi_9 i_9 ii_9 0
Vmq_9 q_9 qq_9 0
Xds_9 ii_9 qq_9 cki_9 ckib_9 ckq_9 vds_9 0 dqs_dist
Clki_9 cki_9 0 {3.5f*cscale}
Clkib_9 ckib_9 0 {2f*cscale}
Clkq_9 ckq_9 0 {1.5f*cscale}

.options klu
.control
set num_threads=1
tran 1p 2.2n
let vh = vddc/2
let v20 = 0.2*vddc
let v80 = 0.8*vddc
let tend = 2.15e-9
let tbeg = tend - 2/6e9
* code 0
meas tran a_cr when v(ck_0)=$&vh rise=4
meas tran a_cf when v(ck_0)=$&vh fall=4
meas tran a_cr2 when v(ck_0)=$&vh rise=5
meas tran a_ir when v(i_0)=$&vh rise=4
meas tran a_if when v(i_0)=$&vh fall=4
meas tran a_ir2 when v(i_0)=$&vh rise=5
meas tran a_qr when v(q_0)=$&vh rise=4
meas tran a_qf when v(q_0)=$&vh fall=4
meas tran a_i20 when v(i_0)=$&v20 rise=4
meas tran a_i80 when v(i_0)=$&v80 rise=4
meas tran a_j80 when v(i_0)=$&v80 fall=4
meas tran a_j20 when v(i_0)=$&v20 fall=4
meas tran a_kr when v(cki_0)=$&vh rise=4
meas tran a_kf when v(cki_0)=$&vh fall=4
meas tran a_bf when v(ckib_0)=$&vh fall=4
meas tran a_br when v(ckib_0)=$&vh rise=4
meas tran a_kqr when v(ckq_0)=$&vh rise=4
meas tran a_kqf when v(ckq_0)=$&vh fall=4
meas tran a_idl avg i(vdl_0) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_0) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_0) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_0) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_0) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=0 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=0 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 1
meas tran a_cr when v(ck_1)=$&vh rise=4
meas tran a_cf when v(ck_1)=$&vh fall=4
meas tran a_cr2 when v(ck_1)=$&vh rise=5
meas tran a_ir when v(i_1)=$&vh rise=4
meas tran a_if when v(i_1)=$&vh fall=4
meas tran a_ir2 when v(i_1)=$&vh rise=5
meas tran a_qr when v(q_1)=$&vh rise=4
meas tran a_qf when v(q_1)=$&vh fall=4
meas tran a_i20 when v(i_1)=$&v20 rise=4
meas tran a_i80 when v(i_1)=$&v80 rise=4
meas tran a_j80 when v(i_1)=$&v80 fall=4
meas tran a_j20 when v(i_1)=$&v20 fall=4
meas tran a_kr when v(cki_1)=$&vh rise=4
meas tran a_kf when v(cki_1)=$&vh fall=4
meas tran a_bf when v(ckib_1)=$&vh fall=4
meas tran a_br when v(ckib_1)=$&vh rise=4
meas tran a_kqr when v(ckq_1)=$&vh rise=4
meas tran a_kqf when v(ckq_1)=$&vh fall=4
meas tran a_idl avg i(vdl_1) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_1) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_1) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_1) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_1) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=1 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=1 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 31
meas tran a_cr when v(ck_2)=$&vh rise=4
meas tran a_cf when v(ck_2)=$&vh fall=4
meas tran a_cr2 when v(ck_2)=$&vh rise=5
meas tran a_ir when v(i_2)=$&vh rise=4
meas tran a_if when v(i_2)=$&vh fall=4
meas tran a_ir2 when v(i_2)=$&vh rise=5
meas tran a_qr when v(q_2)=$&vh rise=4
meas tran a_qf when v(q_2)=$&vh fall=4
meas tran a_i20 when v(i_2)=$&v20 rise=4
meas tran a_i80 when v(i_2)=$&v80 rise=4
meas tran a_j80 when v(i_2)=$&v80 fall=4
meas tran a_j20 when v(i_2)=$&v20 fall=4
meas tran a_kr when v(cki_2)=$&vh rise=4
meas tran a_kf when v(cki_2)=$&vh fall=4
meas tran a_bf when v(ckib_2)=$&vh fall=4
meas tran a_br when v(ckib_2)=$&vh rise=4
meas tran a_kqr when v(ckq_2)=$&vh rise=4
meas tran a_kqf when v(ckq_2)=$&vh fall=4
meas tran a_idl avg i(vdl_2) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_2) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_2) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_2) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_2) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=31 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=31 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 32
meas tran a_cr when v(ck_3)=$&vh rise=4
meas tran a_cf when v(ck_3)=$&vh fall=4
meas tran a_cr2 when v(ck_3)=$&vh rise=5
meas tran a_ir when v(i_3)=$&vh rise=4
meas tran a_if when v(i_3)=$&vh fall=4
meas tran a_ir2 when v(i_3)=$&vh rise=5
meas tran a_qr when v(q_3)=$&vh rise=4
meas tran a_qf when v(q_3)=$&vh fall=4
meas tran a_i20 when v(i_3)=$&v20 rise=4
meas tran a_i80 when v(i_3)=$&v80 rise=4
meas tran a_j80 when v(i_3)=$&v80 fall=4
meas tran a_j20 when v(i_3)=$&v20 fall=4
meas tran a_kr when v(cki_3)=$&vh rise=4
meas tran a_kf when v(cki_3)=$&vh fall=4
meas tran a_bf when v(ckib_3)=$&vh fall=4
meas tran a_br when v(ckib_3)=$&vh rise=4
meas tran a_kqr when v(ckq_3)=$&vh rise=4
meas tran a_kqf when v(ckq_3)=$&vh fall=4
meas tran a_idl avg i(vdl_3) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_3) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_3) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_3) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_3) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=32 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=32 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 40
meas tran a_cr when v(ck_4)=$&vh rise=4
meas tran a_cf when v(ck_4)=$&vh fall=4
meas tran a_cr2 when v(ck_4)=$&vh rise=5
meas tran a_ir when v(i_4)=$&vh rise=4
meas tran a_if when v(i_4)=$&vh fall=4
meas tran a_ir2 when v(i_4)=$&vh rise=5
meas tran a_qr when v(q_4)=$&vh rise=4
meas tran a_qf when v(q_4)=$&vh fall=4
meas tran a_i20 when v(i_4)=$&v20 rise=4
meas tran a_i80 when v(i_4)=$&v80 rise=4
meas tran a_j80 when v(i_4)=$&v80 fall=4
meas tran a_j20 when v(i_4)=$&v20 fall=4
meas tran a_kr when v(cki_4)=$&vh rise=4
meas tran a_kf when v(cki_4)=$&vh fall=4
meas tran a_bf when v(ckib_4)=$&vh fall=4
meas tran a_br when v(ckib_4)=$&vh rise=4
meas tran a_kqr when v(ckq_4)=$&vh rise=4
meas tran a_kqf when v(ckq_4)=$&vh fall=4
meas tran a_idl avg i(vdl_4) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_4) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_4) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_4) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_4) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=40 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=40 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 63
meas tran a_cr when v(ck_5)=$&vh rise=4
meas tran a_cf when v(ck_5)=$&vh fall=4
meas tran a_cr2 when v(ck_5)=$&vh rise=5
meas tran a_ir when v(i_5)=$&vh rise=4
meas tran a_if when v(i_5)=$&vh fall=4
meas tran a_ir2 when v(i_5)=$&vh rise=5
meas tran a_qr when v(q_5)=$&vh rise=4
meas tran a_qf when v(q_5)=$&vh fall=4
meas tran a_i20 when v(i_5)=$&v20 rise=4
meas tran a_i80 when v(i_5)=$&v80 rise=4
meas tran a_j80 when v(i_5)=$&v80 fall=4
meas tran a_j20 when v(i_5)=$&v20 fall=4
meas tran a_kr when v(cki_5)=$&vh rise=4
meas tran a_kf when v(cki_5)=$&vh fall=4
meas tran a_bf when v(ckib_5)=$&vh fall=4
meas tran a_br when v(ckib_5)=$&vh rise=4
meas tran a_kqr when v(ckq_5)=$&vh rise=4
meas tran a_kqf when v(ckq_5)=$&vh fall=4
meas tran a_idl avg i(vdl_5) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_5) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_5) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_5) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_5) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=63 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=63 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 64
meas tran a_cr when v(ck_6)=$&vh rise=4
meas tran a_cf when v(ck_6)=$&vh fall=4
meas tran a_cr2 when v(ck_6)=$&vh rise=5
meas tran a_ir when v(i_6)=$&vh rise=4
meas tran a_if when v(i_6)=$&vh fall=4
meas tran a_ir2 when v(i_6)=$&vh rise=5
meas tran a_qr when v(q_6)=$&vh rise=4
meas tran a_qf when v(q_6)=$&vh fall=4
meas tran a_i20 when v(i_6)=$&v20 rise=4
meas tran a_i80 when v(i_6)=$&v80 rise=4
meas tran a_j80 when v(i_6)=$&v80 fall=4
meas tran a_j20 when v(i_6)=$&v20 fall=4
meas tran a_kr when v(cki_6)=$&vh rise=4
meas tran a_kf when v(cki_6)=$&vh fall=4
meas tran a_bf when v(ckib_6)=$&vh fall=4
meas tran a_br when v(ckib_6)=$&vh rise=4
meas tran a_kqr when v(ckq_6)=$&vh rise=4
meas tran a_kqf when v(ckq_6)=$&vh fall=4
meas tran a_idl avg i(vdl_6) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_6) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_6) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_6) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_6) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=64 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=64 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 65
meas tran a_cr when v(ck_7)=$&vh rise=4
meas tran a_cf when v(ck_7)=$&vh fall=4
meas tran a_cr2 when v(ck_7)=$&vh rise=5
meas tran a_ir when v(i_7)=$&vh rise=4
meas tran a_if when v(i_7)=$&vh fall=4
meas tran a_ir2 when v(i_7)=$&vh rise=5
meas tran a_qr when v(q_7)=$&vh rise=4
meas tran a_qf when v(q_7)=$&vh fall=4
meas tran a_i20 when v(i_7)=$&v20 rise=4
meas tran a_i80 when v(i_7)=$&v80 rise=4
meas tran a_j80 when v(i_7)=$&v80 fall=4
meas tran a_j20 when v(i_7)=$&v20 fall=4
meas tran a_kr when v(cki_7)=$&vh rise=4
meas tran a_kf when v(cki_7)=$&vh fall=4
meas tran a_bf when v(ckib_7)=$&vh fall=4
meas tran a_br when v(ckib_7)=$&vh rise=4
meas tran a_kqr when v(ckq_7)=$&vh rise=4
meas tran a_kqf when v(ckq_7)=$&vh fall=4
meas tran a_idl avg i(vdl_7) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_7) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_7) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_7) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_7) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=65 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=65 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 96
meas tran a_cr when v(ck_8)=$&vh rise=4
meas tran a_cf when v(ck_8)=$&vh fall=4
meas tran a_cr2 when v(ck_8)=$&vh rise=5
meas tran a_ir when v(i_8)=$&vh rise=4
meas tran a_if when v(i_8)=$&vh fall=4
meas tran a_ir2 when v(i_8)=$&vh rise=5
meas tran a_qr when v(q_8)=$&vh rise=4
meas tran a_qf when v(q_8)=$&vh fall=4
meas tran a_i20 when v(i_8)=$&v20 rise=4
meas tran a_i80 when v(i_8)=$&v80 rise=4
meas tran a_j80 when v(i_8)=$&v80 fall=4
meas tran a_j20 when v(i_8)=$&v20 fall=4
meas tran a_kr when v(cki_8)=$&vh rise=4
meas tran a_kf when v(cki_8)=$&vh fall=4
meas tran a_bf when v(ckib_8)=$&vh fall=4
meas tran a_br when v(ckib_8)=$&vh rise=4
meas tran a_kqr when v(ckq_8)=$&vh rise=4
meas tran a_kqf when v(ckq_8)=$&vh fall=4
meas tran a_idl avg i(vdl_8) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_8) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_8) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_8) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_8) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=96 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=96 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
* code 127
meas tran a_cr when v(ck_9)=$&vh rise=4
meas tran a_cf when v(ck_9)=$&vh fall=4
meas tran a_cr2 when v(ck_9)=$&vh rise=5
meas tran a_ir when v(i_9)=$&vh rise=4
meas tran a_if when v(i_9)=$&vh fall=4
meas tran a_ir2 when v(i_9)=$&vh rise=5
meas tran a_qr when v(q_9)=$&vh rise=4
meas tran a_qf when v(q_9)=$&vh fall=4
meas tran a_i20 when v(i_9)=$&v20 rise=4
meas tran a_i80 when v(i_9)=$&v80 rise=4
meas tran a_j80 when v(i_9)=$&v80 fall=4
meas tran a_j20 when v(i_9)=$&v20 fall=4
meas tran a_kr when v(cki_9)=$&vh rise=4
meas tran a_kf when v(cki_9)=$&vh fall=4
meas tran a_bf when v(ckib_9)=$&vh fall=4
meas tran a_br when v(ckib_9)=$&vh rise=4
meas tran a_kqr when v(ckq_9)=$&vh rise=4
meas tran a_kqf when v(ckq_9)=$&vh fall=4
meas tran a_idl avg i(vdl_9) from=$&tbeg to=$&tend
meas tran a_ids avg i(vds_9) from=$&tbeg to=$&tend
let t1 = a_cr - 40e-12
let t2 = a_cr + 40e-12
meas tran a_qck integ i(vmc_9) from=$&t1 to=$&t2
let t1 = a_ir - 40e-12
let t2 = a_ir + 40e-12
meas tran a_qdi integ i(vmi_9) from=$&t1 to=$&t2
let t1 = a_qr - 40e-12
let t2 = a_qr + 40e-12
meas tran a_qdq integ i(vmq_9) from=$&t1 to=$&t2
let di_r = (a_ir - a_cr)*1e12
let di_f = (a_if - a_cf)*1e12
let dq_r = (a_qr - a_cr)*1e12
let dq_f = (a_qf - a_cf)*1e12
let tap_r = dq_r - di_r
let tap_f = dq_f - di_f
let duty_i = (a_if - a_ir)/(a_ir2 - a_ir)*100
let duty_ck = (a_cf - a_cr)/(a_cr2 - a_cr)*100
let sl_i_r = (a_i80 - a_i20)*1e12
let sl_i_f = (a_j20 - a_j80)*1e12
let cki_r = (a_kr - a_ir)*1e12
let cki_f = (a_kf - a_if)*1e12
let ckib_f = (a_bf - a_ir)*1e12
let ckib_r = (a_br - a_if)*1e12
let ckq_r = (a_kqr - a_qr)*1e12
let ckq_f = (a_kqf - a_qf)*1e12
let skew_r = ckib_f - cki_r
let skew_f = ckib_r - cki_f
let space = ckib_r - cki_r
let i_dl = -a_idl*1e6
let i_ds = -a_ids*1e6
let c_clk = a_qck/vddc*1e15
let c_di = a_qdi/vddc*1e15
let c_dq = a_qdq/vddc*1e15
echo RESULT code=127 di_r=$&di_r di_f=$&di_f dq_r=$&dq_r dq_f=$&dq_f tap_r=$&tap_r tap_f=$&tap_f duty_i=$&duty_i duty_ck=$&duty_ck sl_i_r=$&sl_i_r sl_i_f=$&sl_i_f i_dl=$&i_dl c_clk=$&c_clk
echo RESULT_DIST code=127 cki_r=$&cki_r cki_f=$&cki_f ckib_f=$&ckib_f ckib_r=$&ckib_r ckq_r=$&ckq_r ckq_f=$&ckq_f skew_r=$&skew_r skew_f=$&skew_f space=$&space i_ds=$&i_ds c_di=$&c_di c_dq=$&c_dq
.endc
.end
