* tb_rx_sa: bench for rx_sa, the PMOS-input StrongARM sampler with trim DAC and SR latch
* (plain ngspice).
*
* How to run: in a run folder outside the project (for example under build/) write
*   .spiceinit : set num_threads=1 / set ng_nomodcheck / set norefvalue / osdi <bsimcmg.osdi>
*   header.spice : the corner header, python3 -c "from catrak import spice; print(spice.header_text('tt')[0])"
* then  ngspice -b <project>/bench/tb_rx_sa.sp  (the cells are included relative to this deck).
* Results are printed as lines starting with "RES"; waveforms go to rx_sa_tb.dat in the run folder.
* clk_to_q_ps: clk pin rising 50 % to q 50 %, where q changes; -1 where q keeps its level. Decision 1
* starts from the DC state (the SR latch at its metastable point): its delay is not a figure.
* Charges (energy, clk load, input capacitance) are read from the charge meters at the end of the
* netlist.
* Runs about 12 minutes (one core).
*
* Clock: one PULSE (6 GHz, 15 ps ramps) per phase, each DUT clocked through its own bench inverter
* 4n/4p lvt (the distribution buffer's size), clk pin loaded with 0.3 fF more (the demux and
* detector clock inputs and wire). The sampler decides on the rising edge of its clk pin.
* Instances (each with its own supply source, so its energy is the integral of V*I):
*   A  decision test and clk-to-q delay, code 16: 2.7 kohm source per input (rx_amp's RL) with
*      common mode cm, 1.5 fF per input node (rx_amp's drain and wire plus the slicer); data changes
*      between decisions with 20 ps ramps. Differential input per decision (mV):
*      +50 -50 +50 -50 +2 -2 +2 -2 +2 -2 +2 -2 +2 +2 -2 -2 +50 +50 -50 -50
*      q loaded by a 1-fin inverter (rx_dmx4's input) with 0.2 fF on its output.
*      Also: the charge into the clk pin over one rising edge (0 V meter Vmcka), over VDD, gives the
*      clk load.
*   C  input capacitance, code 16: ideal sources (no resistor) on inp and inn, differential +50 mV;
*      first the common mode is ramped by +100 mV over 7 clock periods (C = charge / 100 mV), then
*      the differential by +100 mV (inp +50 mV, inn -50 mV; C = charge / 50 mV), each taken between
*      the same clock phase at both ends (the periodic kickback charge cancels): once with both ends
*      40 ps before a rising edge (reset phase: input pair nearly off, tail floating) and once 70 ps
*      after it (evaluation, decided and settled: pair on with source and drain near VDD, the largest
*      gate charge).
*   K  kickback from a 2.7 kohm source, code 16, static differential +10 mV: inp/inn excursions.
*   R  kickback with rx_amp itself: one rx_amp driving two rx_sa (even on cki, odd on its inverse
*      ckib) and 0.8 fF per output (the slicer); a second rx_amp with fixed loads only (2 x 1.5 fF
*      + 0.8 fF per output) is the kickback-free reference. Pad at vref + 8 mV (x vdd/0.7).
*   T0..T7  offset of trim codes 0, 7, 8, 15, 16, 23, 24, 31 (one instance each, in parallel):
*      binary search on a static differential input through 2.7 kohm, 9 halvings of +-80 mV
*      (0.31 mV resolution); each step is a 3-cycle transient from the DC start (clk low = reset);
*      q read 80 ps after the 3rd decision.
*
.include header.spice
.include ../cells/rx_amp.sp
.include ../cells/rx_sa.sp
.param tck=166.6667p t0=50.0p tr=15p cm=0.21
.param vref_ratio=0.165
Vb   vdd_b 0 {vdd}
Vck  ck0 0 PULSE({vdd} 0 {t0} {tr} {tr} {tck/2-tr} {tck})
Vckb ck1 0 PULSE(0 {vdd} {t0} {tr} {tr} {tck/2-tr} {tck})
* ---- A: decision test, delay, energy, clk load
Vsa vsa 0 {vdd}
Nda_p clkda ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Nda_n clkda ck0 0 0 nmos_lvt nfin=4 l=21n
Cclka clkda 0 {0.3f*cscale}
Vmcka clkda clka 0
Vap ap_s 0 PWL(0 {cm+25.0m} 123.33p {cm+25.0m} 143.33p {cm-25.0m} 290.00p {cm-25.0m} 310.00p {cm+25.0m} 456.67p {cm+25.0m} 476.67p {cm-25.0m} 623.33p {cm-25.0m} 643.33p {cm+1.0m} 790.00p {cm+1.0m} 810.00p {cm-1.0m} 956.67p {cm-1.0m} 976.67p {cm+1.0m} 1123.33p {cm+1.0m} 1143.33p {cm-1.0m} 1290.00p {cm-1.0m} 1310.00p {cm+1.0m} 1456.67p {cm+1.0m} 1476.67p {cm-1.0m} 1623.33p {cm-1.0m} 1643.33p {cm+1.0m} 1790.00p {cm+1.0m} 1810.00p {cm-1.0m} 1956.67p {cm-1.0m} 1976.67p {cm+1.0m} 2123.33p {cm+1.0m} 2143.33p {cm+1.0m} 2290.00p {cm+1.0m} 2310.00p {cm-1.0m} 2456.67p {cm-1.0m} 2476.67p {cm-1.0m} 2623.33p {cm-1.0m} 2643.33p {cm+25.0m} 2790.00p {cm+25.0m} 2810.00p {cm+25.0m} 2956.67p {cm+25.0m} 2976.67p {cm-25.0m} 3123.33p {cm-25.0m} 3143.33p {cm-25.0m})
Van an_s 0 PWL(0 {cm-25.0m} 123.33p {cm-25.0m} 143.33p {cm+25.0m} 290.00p {cm+25.0m} 310.00p {cm-25.0m} 456.67p {cm-25.0m} 476.67p {cm+25.0m} 623.33p {cm+25.0m} 643.33p {cm-1.0m} 790.00p {cm-1.0m} 810.00p {cm+1.0m} 956.67p {cm+1.0m} 976.67p {cm-1.0m} 1123.33p {cm-1.0m} 1143.33p {cm+1.0m} 1290.00p {cm+1.0m} 1310.00p {cm-1.0m} 1456.67p {cm-1.0m} 1476.67p {cm+1.0m} 1623.33p {cm+1.0m} 1643.33p {cm-1.0m} 1790.00p {cm-1.0m} 1810.00p {cm+1.0m} 1956.67p {cm+1.0m} 1976.67p {cm-1.0m} 2123.33p {cm-1.0m} 2143.33p {cm-1.0m} 2290.00p {cm-1.0m} 2310.00p {cm+1.0m} 2456.67p {cm+1.0m} 2476.67p {cm+1.0m} 2623.33p {cm+1.0m} 2643.33p {cm-25.0m} 2790.00p {cm-25.0m} 2810.00p {cm-25.0m} 2956.67p {cm-25.0m} 2976.67p {cm+25.0m} 3123.33p {cm+25.0m} 3143.33p {cm+25.0m})
Rap ap_s ina_p {2.7k*rscale}
Ran an_s ina_n {2.7k*rscale}
Cap ina_p 0 {1.5f*cscale}
Can ina_n 0 {1.5f*cscale}
Vta0 ta0s 0 {vdd*0}
Rta0 ta0s ta0 1k
Vta1 ta1s 0 {vdd*0}
Rta1 ta1s ta1 1k
Vta2 ta2s 0 {vdd*0}
Rta2 ta2s ta2 1k
Vta3 ta3s 0 {vdd*0}
Rta3 ta3s ta3 1k
Vta4 ta4s 0 {vdd*1}
Rta4 ta4s ta4 1k
Xa ina_p ina_n clka ta0 ta1 ta2 ta3 ta4 qa qba vsa 0 rx_sa
Nlqa_p qla qa vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqa_n qla qa 0 0 nmos_lvt nfin=1 l=21n
Clqa qla 0 {0.2f*cscale}
* ---- C: input capacitance
Vsc vsc 0 {vdd}
Ndc_p clkdc ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndc_n clkdc ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkc clkdc 0 {0.3f*cscale}
Vtc0 tc0s 0 {vdd*0}
Rtc0 tc0s tc0 1k
Vtc1 tc1s 0 {vdd*0}
Rtc1 tc1s tc1 1k
Vtc2 tc2s 0 {vdd*0}
Rtc2 tc2s tc2 1k
Vtc3 tc3s 0 {vdd*0}
Rtc3 tc3s tc3 1k
Vtc4 tc4s 0 {vdd*1}
Rtc4 tc4s tc4 1k
Vcp inc_p 0 PWL(0 {cm-0.05+0.025} 343.33p {cm-0.05+0.025} 1510.00p {cm+0.05+0.025} 1843.33p {cm+0.05+0.025} 3010.00p {cm+0.05+0.075})
Vcn inc_n 0 PWL(0 {cm-0.05-0.025} 343.33p {cm-0.05-0.025} 1510.00p {cm+0.05-0.025} 1843.33p {cm+0.05-0.025} 3010.00p {cm+0.05-0.075})
Xc inc_p inc_n clkdc tc0 tc1 tc2 tc3 tc4 qc qbc vsc 0 rx_sa
Nlqc_p qlc qc vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqc_n qlc qc 0 0 nmos_lvt nfin=1 l=21n
Clqc qlc 0 {0.2f*cscale}
* ---- K: kickback from a 2.7 kohm source
Vsk vsk 0 {vdd}
Ndk_p clkdk ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndk_n clkdk ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkk clkdk 0 {0.3f*cscale}
Vtk0 tk0s 0 {vdd*0}
Rtk0 tk0s tk0 1k
Vtk1 tk1s 0 {vdd*0}
Rtk1 tk1s tk1 1k
Vtk2 tk2s 0 {vdd*0}
Rtk2 tk2s tk2 1k
Vtk3 tk3s 0 {vdd*0}
Rtk3 tk3s tk3 1k
Vtk4 tk4s 0 {vdd*1}
Rtk4 tk4s tk4 1k
Vkp kp_s 0 {cm+5m}
Vkn kn_s 0 {cm-5m}
Rkp kp_s ink_p {2.7k*rscale}
Rkn kn_s ink_n {2.7k*rscale}
Ckp ink_p 0 {1.5f*cscale}
Ckn ink_n 0 {1.5f*cscale}
Xk ink_p ink_n clkdk tk0 tk1 tk2 tk3 tk4 qk qbk vsk 0 rx_sa
Nlqk_p qlk qk vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqk_n qlk qk 0 0 nmos_lvt nfin=1 l=21n
Clqk qlk 0 {0.2f*cscale}
* ---- R: rx_amp driving two samplers and the slicer load; reference amp with fixed loads
Vsamp vsamp 0 {vdd}
Vrefs vref_s 0 {vdd*vref_ratio}
Rref vref_s vref {1k*rscale}
Cref vref 0 {1p*cscale}
Vpad pad_s 0 {vdd*vref_ratio+8m*vdd/0.7}
Rpad pad_s pad {25*rscale}
Cpad pad 0 {160f*cscale}
Xamp pad vref ao_p ao_n vsamp 0 rx_amp
Xampr pad vref ar_p ar_n vsamp 0 rx_amp
Csl_p ao_p 0 {0.8f*cscale}
Csl_n ao_n 0 {0.8f*cscale}
Cr_p ar_p 0 {3.8f*cscale}
Cr_n ar_n 0 {3.8f*cscale}
Vse vse 0 {vdd}
Vso vso 0 {vdd}
Nde_p clkde ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Nde_n clkde ck0 0 0 nmos_lvt nfin=4 l=21n
Cclke clkde 0 {0.3f*cscale}
Ndo_p clkdo ck1 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndo_n clkdo ck1 0 0 nmos_lvt nfin=4 l=21n
Cclko clkdo 0 {0.3f*cscale}
Vte0 te0s 0 {vdd*0}
Rte0 te0s te0 1k
Vte1 te1s 0 {vdd*0}
Rte1 te1s te1 1k
Vte2 te2s 0 {vdd*0}
Rte2 te2s te2 1k
Vte3 te3s 0 {vdd*0}
Rte3 te3s te3 1k
Vte4 te4s 0 {vdd*1}
Rte4 te4s te4 1k
Vto0 to0s 0 {vdd*0}
Rto0 to0s to0 1k
Vto1 to1s 0 {vdd*0}
Rto1 to1s to1 1k
Vto2 to2s 0 {vdd*0}
Rto2 to2s to2 1k
Vto3 to3s 0 {vdd*0}
Rto3 to3s to3 1k
Vto4 to4s 0 {vdd*1}
Rto4 to4s to4 1k
Xe ao_p ao_n clkde te0 te1 te2 te3 te4 qe qbe vse 0 rx_sa
Xo ao_p ao_n clkdo to0 to1 to2 to3 to4 qo qbo vso 0 rx_sa
Nlqe_p qle qe vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqe_n qle qe 0 0 nmos_lvt nfin=1 l=21n
Clqe qle 0 {0.2f*cscale}
Nlqo_p qlo qo vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqo_n qlo qo 0 0 nmos_lvt nfin=1 l=21n
Clqo qlo 0 {0.2f*cscale}
* ---- T: offset search, one instance per code (input sources altered by the control section)
Vst0 vst0 0 {vdd}
Ndt0_p clkdt0 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt0_n clkdt0 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt0 clkdt0 0 {0.3f*cscale}
Vtt00 tt00s 0 {vdd*0}
Rtt00 tt00s tt00 1k
Vtt01 tt01s 0 {vdd*0}
Rtt01 tt01s tt01 1k
Vtt02 tt02s 0 {vdd*0}
Rtt02 tt02s tt02 1k
Vtt03 tt03s 0 {vdd*0}
Rtt03 tt03s tt03 1k
Vtt04 tt04s 0 {vdd*0}
Rtt04 tt04s tt04 1k
Vt0p t0p_s 0 {cm}
Vt0n t0n_s 0 {cm}
Rt0p t0p_s int0_p {2.7k*rscale}
Rt0n t0n_s int0_n {2.7k*rscale}
Ct0p int0_p 0 {1.5f*cscale}
Ct0n int0_n 0 {1.5f*cscale}
Xt0 int0_p int0_n clkdt0 tt00 tt01 tt02 tt03 tt04 qt0 qbt0 vst0 0 rx_sa
Nlqt0_p qlt0 qt0 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt0_n qlt0 qt0 0 0 nmos_lvt nfin=1 l=21n
Clqt0 qlt0 0 {0.2f*cscale}
Vst1 vst1 0 {vdd}
Ndt1_p clkdt1 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt1_n clkdt1 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt1 clkdt1 0 {0.3f*cscale}
Vtt10 tt10s 0 {vdd*1}
Rtt10 tt10s tt10 1k
Vtt11 tt11s 0 {vdd*1}
Rtt11 tt11s tt11 1k
Vtt12 tt12s 0 {vdd*1}
Rtt12 tt12s tt12 1k
Vtt13 tt13s 0 {vdd*0}
Rtt13 tt13s tt13 1k
Vtt14 tt14s 0 {vdd*0}
Rtt14 tt14s tt14 1k
Vt1p t1p_s 0 {cm}
Vt1n t1n_s 0 {cm}
Rt1p t1p_s int1_p {2.7k*rscale}
Rt1n t1n_s int1_n {2.7k*rscale}
Ct1p int1_p 0 {1.5f*cscale}
Ct1n int1_n 0 {1.5f*cscale}
Xt1 int1_p int1_n clkdt1 tt10 tt11 tt12 tt13 tt14 qt1 qbt1 vst1 0 rx_sa
Nlqt1_p qlt1 qt1 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt1_n qlt1 qt1 0 0 nmos_lvt nfin=1 l=21n
Clqt1 qlt1 0 {0.2f*cscale}
Vst2 vst2 0 {vdd}
Ndt2_p clkdt2 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt2_n clkdt2 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt2 clkdt2 0 {0.3f*cscale}
Vtt20 tt20s 0 {vdd*0}
Rtt20 tt20s tt20 1k
Vtt21 tt21s 0 {vdd*0}
Rtt21 tt21s tt21 1k
Vtt22 tt22s 0 {vdd*0}
Rtt22 tt22s tt22 1k
Vtt23 tt23s 0 {vdd*1}
Rtt23 tt23s tt23 1k
Vtt24 tt24s 0 {vdd*0}
Rtt24 tt24s tt24 1k
Vt2p t2p_s 0 {cm}
Vt2n t2n_s 0 {cm}
Rt2p t2p_s int2_p {2.7k*rscale}
Rt2n t2n_s int2_n {2.7k*rscale}
Ct2p int2_p 0 {1.5f*cscale}
Ct2n int2_n 0 {1.5f*cscale}
Xt2 int2_p int2_n clkdt2 tt20 tt21 tt22 tt23 tt24 qt2 qbt2 vst2 0 rx_sa
Nlqt2_p qlt2 qt2 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt2_n qlt2 qt2 0 0 nmos_lvt nfin=1 l=21n
Clqt2 qlt2 0 {0.2f*cscale}
Vst3 vst3 0 {vdd}
Ndt3_p clkdt3 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt3_n clkdt3 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt3 clkdt3 0 {0.3f*cscale}
Vtt30 tt30s 0 {vdd*1}
Rtt30 tt30s tt30 1k
Vtt31 tt31s 0 {vdd*1}
Rtt31 tt31s tt31 1k
Vtt32 tt32s 0 {vdd*1}
Rtt32 tt32s tt32 1k
Vtt33 tt33s 0 {vdd*1}
Rtt33 tt33s tt33 1k
Vtt34 tt34s 0 {vdd*0}
Rtt34 tt34s tt34 1k
Vt3p t3p_s 0 {cm}
Vt3n t3n_s 0 {cm}
Rt3p t3p_s int3_p {2.7k*rscale}
Rt3n t3n_s int3_n {2.7k*rscale}
Ct3p int3_p 0 {1.5f*cscale}
Ct3n int3_n 0 {1.5f*cscale}
Xt3 int3_p int3_n clkdt3 tt30 tt31 tt32 tt33 tt34 qt3 qbt3 vst3 0 rx_sa
Nlqt3_p qlt3 qt3 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt3_n qlt3 qt3 0 0 nmos_lvt nfin=1 l=21n
Clqt3 qlt3 0 {0.2f*cscale}
Vst4 vst4 0 {vdd}
Ndt4_p clkdt4 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt4_n clkdt4 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt4 clkdt4 0 {0.3f*cscale}
Vtt40 tt40s 0 {vdd*0}
Rtt40 tt40s tt40 1k
Vtt41 tt41s 0 {vdd*0}
Rtt41 tt41s tt41 1k
Vtt42 tt42s 0 {vdd*0}
Rtt42 tt42s tt42 1k
Vtt43 tt43s 0 {vdd*0}
Rtt43 tt43s tt43 1k
Vtt44 tt44s 0 {vdd*1}
Rtt44 tt44s tt44 1k
Vt4p t4p_s 0 {cm}
Vt4n t4n_s 0 {cm}
Rt4p t4p_s int4_p {2.7k*rscale}
Rt4n t4n_s int4_n {2.7k*rscale}
Ct4p int4_p 0 {1.5f*cscale}
Ct4n int4_n 0 {1.5f*cscale}
Xt4 int4_p int4_n clkdt4 tt40 tt41 tt42 tt43 tt44 qt4 qbt4 vst4 0 rx_sa
Nlqt4_p qlt4 qt4 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt4_n qlt4 qt4 0 0 nmos_lvt nfin=1 l=21n
Clqt4 qlt4 0 {0.2f*cscale}
Vst5 vst5 0 {vdd}
Ndt5_p clkdt5 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt5_n clkdt5 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt5 clkdt5 0 {0.3f*cscale}
Vtt50 tt50s 0 {vdd*1}
Rtt50 tt50s tt50 1k
Vtt51 tt51s 0 {vdd*1}
Rtt51 tt51s tt51 1k
Vtt52 tt52s 0 {vdd*1}
Rtt52 tt52s tt52 1k
Vtt53 tt53s 0 {vdd*0}
Rtt53 tt53s tt53 1k
Vtt54 tt54s 0 {vdd*1}
Rtt54 tt54s tt54 1k
Vt5p t5p_s 0 {cm}
Vt5n t5n_s 0 {cm}
Rt5p t5p_s int5_p {2.7k*rscale}
Rt5n t5n_s int5_n {2.7k*rscale}
Ct5p int5_p 0 {1.5f*cscale}
Ct5n int5_n 0 {1.5f*cscale}
Xt5 int5_p int5_n clkdt5 tt50 tt51 tt52 tt53 tt54 qt5 qbt5 vst5 0 rx_sa
Nlqt5_p qlt5 qt5 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt5_n qlt5 qt5 0 0 nmos_lvt nfin=1 l=21n
Clqt5 qlt5 0 {0.2f*cscale}
Vst6 vst6 0 {vdd}
Ndt6_p clkdt6 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt6_n clkdt6 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt6 clkdt6 0 {0.3f*cscale}
Vtt60 tt60s 0 {vdd*0}
Rtt60 tt60s tt60 1k
Vtt61 tt61s 0 {vdd*0}
Rtt61 tt61s tt61 1k
Vtt62 tt62s 0 {vdd*0}
Rtt62 tt62s tt62 1k
Vtt63 tt63s 0 {vdd*1}
Rtt63 tt63s tt63 1k
Vtt64 tt64s 0 {vdd*1}
Rtt64 tt64s tt64 1k
Vt6p t6p_s 0 {cm}
Vt6n t6n_s 0 {cm}
Rt6p t6p_s int6_p {2.7k*rscale}
Rt6n t6n_s int6_n {2.7k*rscale}
Ct6p int6_p 0 {1.5f*cscale}
Ct6n int6_n 0 {1.5f*cscale}
Xt6 int6_p int6_n clkdt6 tt60 tt61 tt62 tt63 tt64 qt6 qbt6 vst6 0 rx_sa
Nlqt6_p qlt6 qt6 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt6_n qlt6 qt6 0 0 nmos_lvt nfin=1 l=21n
Clqt6 qlt6 0 {0.2f*cscale}
Vst7 vst7 0 {vdd}
Ndt7_p clkdt7 ck0 vdd_b vdd_b pmos_lvt nfin=4 l=21n
Ndt7_n clkdt7 ck0 0 0 nmos_lvt nfin=4 l=21n
Cclkt7 clkdt7 0 {0.3f*cscale}
Vtt70 tt70s 0 {vdd*1}
Rtt70 tt70s tt70 1k
Vtt71 tt71s 0 {vdd*1}
Rtt71 tt71s tt71 1k
Vtt72 tt72s 0 {vdd*1}
Rtt72 tt72s tt72 1k
Vtt73 tt73s 0 {vdd*1}
Rtt73 tt73s tt73 1k
Vtt74 tt74s 0 {vdd*1}
Rtt74 tt74s tt74 1k
Vt7p t7p_s 0 {cm}
Vt7n t7n_s 0 {cm}
Rt7p t7p_s int7_p {2.7k*rscale}
Rt7n t7n_s int7_n {2.7k*rscale}
Ct7p int7_p 0 {1.5f*cscale}
Ct7n int7_n 0 {1.5f*cscale}
Xt7 int7_p int7_n clkdt7 tt70 tt71 tt72 tt73 tt74 qt7 qbt7 vst7 0 rx_sa
Nlqt7_p qlt7 qt7 vdd_b vdd_b pmos_lvt nfin=1 l=21n
Nlqt7_n qlt7 qt7 0 0 nmos_lvt nfin=1 l=21n
Clqt7 qlt7 0 {0.2f*cscale}
* ---- charge meters (bench instruments, not circuit loads: no cscale): a unity current-controlled
*      current source copies the current of a 0 V meter or supply source into an ideal capacitor, so
*      v(qm_x) = -(integral of that current)/C with the simulator's own charge bookkeeping
Fm_sa qm_sa 0 vsa 1
Cm_sa qm_sa 0 1p
Rm_sa qm_sa 0 1e12
Fm_ck qm_ck 0 vmcka 1
Cm_ck qm_ck 0 10f
Rm_ck qm_ck 0 1e12
Fm_cp qm_cp 0 vcp 1
Cm_cp qm_cp 0 10f
Rm_cp qm_cp 0 1e12
Fm_cn qm_cn 0 vcn 1
Cm_cn qm_cn 0 10f
Rm_cn qm_cn 0 1e12
* the meters start at 0 (the DC point would otherwise put the DC current times 1 Tohm on them)
.ic v(qm_sa)=0 v(qm_ck)=0 v(qm_cp)=0 v(qm_cn)=0

.control
set num_threads=1
tran 0.5p 3483.3p
let vddv = v(vsa)[0]
let vth = vddv/2
echo RES vdd $&vddv
* ---- A: decisions, delays
let k = 1
let pat = vector(20)
let pat[0] = 50
let pat[1] = -50
let pat[2] = 50
let pat[3] = -50
let pat[4] = 2
let pat[5] = -2
let pat[6] = 2
let pat[7] = -2
let pat[8] = 2
let pat[9] = -2
let pat[10] = 2
let pat[11] = -2
let pat[12] = 2
let pat[13] = 2
let pat[14] = -2
let pat[15] = -2
let pat[16] = 50
let pat[17] = 50
let pat[18] = -50
let pat[19] = -50
let nerr = 0
let prev = -1
while k <= 20
  meas tran te when v(clka)=$&vth rise=$&k
  let tread = te + 80p
  meas tran qr find v(qa) at=$&tread
  let pk = pat[k-1]
  let want = pk gt 0
  let got = qr gt vth
  let dly = -1
  if want ne prev
    if want = 1
      meas tran tq when v(qa)=$&vth rise=1 td=$&te
    else
      meas tran tq when v(qa)=$&vth fall=1 td=$&te
    end
    let dly = (tq - te)*1e12
  end
  if got ne want
    let nerr = nerr + 1
  end
  echo RES A edge $&k in_mV $&pk q $&got want $&want clk_to_q_ps $&dly
  let prev = got
  let k = k + 1
end
echo RES A errors $&nerr of 20
meas tran te1 when v(clka)=$&vth rise=2
meas tran te5 when v(clka)=$&vth rise=5
meas tran te13 when v(clka)=$&vth rise=13
meas tran te17 when v(clka)=$&vth rise=17
meas tran te21 when v(clka)=$&vth rise=20
let t1 = te1 - 40p
let t5 = te5 - 40p
let t13 = te13 - 40p
let t17 = te17 - 40p
let t20 = te21 - 40p
meas tran qs1_a find v(qm_sa) at=$&t1
meas tran qs1_b find v(qm_sa) at=$&t5
let qs1 = -(qs1_b - qs1_a)*1p
meas tran qs2_a find v(qm_sa) at=$&t5
meas tran qs2_b find v(qm_sa) at=$&t13
let qs2 = -(qs2_b - qs2_a)*1p
meas tran qs3_a find v(qm_sa) at=$&t17
meas tran qs3_b find v(qm_sa) at=$&t20
let qs3 = -(qs3_b - qs3_a)*1p
let e1 = -qs1*vddv/3*1e15
let e2 = -qs2*vddv/8*1e15
let e3 = -qs3*vddv/3*1e15
echo RES A energy_fJ_per_decision (decisions 2-4, 5-12, 17-19) pm50_alternating $&e1 pm2_alternating $&e2 pm50_repeated $&e3
let tc1 = te5 - 40p
let tc2 = te5 + 40p
meas tran qck_a find v(qm_ck) at=$&tc1
meas tran qck_b find v(qm_ck) at=$&tc2
let qck = -(qck_b - qck_a)*10f
let cck = qck/vddv*1e15
echo RES A clk_pin_charge_per_rising_edge_over_vdd_fF $&cck
* ---- C: input capacitance
let ta = 343.33p
let tb = 1510.00p
let tc = 1843.33p
let td = 3010.00p
meas tran qcp_a find v(qm_cp) at=$&ta
meas tran qcp_b find v(qm_cp) at=$&tb
let qcp = -(qcp_b - qcp_a)*10f
meas tran qcn_a find v(qm_cn) at=$&ta
meas tran qcn_b find v(qm_cn) at=$&tb
let qcn = -(qcn_b - qcn_a)*10f
meas tran qdp_a find v(qm_cp) at=$&tc
meas tran qdp_b find v(qm_cp) at=$&td
let qdp = -(qdp_b - qdp_a)*10f
meas tran qdn_a find v(qm_cn) at=$&tc
meas tran qdn_b find v(qm_cn) at=$&td
let qdn = -(qdn_b - qdn_a)*10f
let ta2 = ta + 110p
let tb2 = tb + 110p
let tc2 = tc + 110p
let td2 = td + 110p
meas tran qcp2_a find v(qm_cp) at=$&ta2
meas tran qcp2_b find v(qm_cp) at=$&tb2
let qcp2 = -(qcp2_b - qcp2_a)*10f
meas tran qcn2_a find v(qm_cn) at=$&ta2
meas tran qcn2_b find v(qm_cn) at=$&tb2
let qcn2 = -(qcn2_b - qcn2_a)*10f
meas tran qdp2_a find v(qm_cp) at=$&tc2
meas tran qdp2_b find v(qm_cp) at=$&td2
let qdp2 = -(qdp2_b - qdp2_a)*10f
meas tran qdn2_a find v(qm_cn) at=$&tc2
meas tran qdn2_b find v(qm_cn) at=$&td2
let qdn2 = -(qdn2_b - qdn2_a)*10f
let cinp2 = -qcp2/0.1*1e15
let cinn2 = -qcn2/0.1*1e15
let cdp2 = -qdp2/0.05*1e15
let cdn2 = qdn2/0.05*1e15
let cinp = -qcp/0.1*1e15
let cinn = -qcn/0.1*1e15
let cdp = -qdp/0.05*1e15
let cdn = qdn/0.05*1e15
echo RES C input_cap_fF reset_phase common_mode_ramp inp $&cinp inn $&cinn differential_ramp inp $&cdp inn $&cdn
echo RES C input_cap_fF evaluation_phase common_mode_ramp inp $&cinp2 inn $&cinn2 differential_ramp inp $&cdp2 inn $&cdn2
* ---- K: kickback from 2.7 kohm, over decisions 10..11
meas tran tk10 when v(clkdk)=$&vth rise=10
meas tran tk11 when v(clkdk)=$&vth rise=11
let tkb = tk10 - 20p
let tke = tk11 - 20p
let kd = v(ink_p) - v(ink_n)
let kc = (v(ink_p) + v(ink_n))/2
meas tran kdmax max kd from=$&tkb to=$&tke
meas tran kdmin min kd from=$&tkb to=$&tke
meas tran kcmax max kc from=$&tkb to=$&tke
meas tran kcmin min kc from=$&tkb to=$&tke
meas tran kd0 find kd at=$&tk10
meas tran kc0 find kc at=$&tk10
meas tran kd1 find kd at=$&tk11
let kdp = (kdmax - 10m)*1e3
let kdn = (kdmin - 10m)*1e3
echo RES K diff_kick_mV max $&kdp min $&kdn at_edge10 $&kd0 at_edge11 $&kd1 (static 10 mV)
echo RES K cm_V max $&kcmax min $&kcmin at_edge $&kc0
* ---- R: kickback with rx_amp (two samplers) against the reference amp
meas tran tr10 when v(clkde)=$&vth rise=10
meas tran tr11 when v(clkde)=$&vth rise=11
let trb = tr10 - 20p
let tre = tr11 - 20p
let rd = (v(ao_p) - v(ao_n)) - (v(ar_p) - v(ar_n))
let rc = (v(ao_p) + v(ao_n))/2 - (v(ar_p) + v(ar_n))/2
meas tran rdmax max rd from=$&trb to=$&tre
meas tran rdmin min rd from=$&trb to=$&tre
meas tran rcmax max rc from=$&trb to=$&tre
meas tran rcmin min rc from=$&trb to=$&tre
meas tran rd0 find rd at=$&tr10
meas tran rd1 find rd at=$&tr11
meas tran rc0 find rc at=$&tr10
let refdv = v(ar_p) - v(ar_n)
let refcv = (v(ar_p) + v(ar_n))/2
meas tran refd find refdv at=$&tr10
meas tran refc find refcv at=$&tr10
echo RES R diff_kick_V max $&rdmax min $&rdmin at_even_edge $&rd0 at_next_even_edge $&rd1
echo RES R cm_kick_V max $&rcmax min $&rcmin at_even_edge $&rc0
echo RES R reference_amp_out diff $&refd cm $&refc
wrdata rx_sa_tb.dat v(clka) v(qa) v(qba) v(ina_p) v(ina_n) v(ink_p) v(ink_n) v(ao_p) v(ao_n) v(ar_p) v(ar_n) v(clkde) v(clkdo) v(xa.dp) v(xa.dn) v(xa.lp) v(xa.ln) i(vsa)
* ---- T: offset search, the codes in parallel (loop state in shell variables: each tran makes a
*      new plot). 9 halvings of +-80 mV; q read 80 ps after the third decision.
set vth = "$&vth"
set lo0 = -0.08
set hi0 = 0.08
set lo1 = -0.08
set hi1 = 0.08
set lo2 = -0.08
set hi2 = 0.08
set lo3 = -0.08
set hi3 = 0.08
set lo4 = -0.08
set hi4 = 0.08
set lo5 = -0.08
set hi5 = 0.08
set lo6 = -0.08
set hi6 = 0.08
set lo7 = -0.08
set hi7 = 0.08
foreach it 1 2 3 4 5 6 7 8 9
  let mid0 = ($lo0 + $hi0)/2
  let vp0 = 0.21 + mid0/2
  let vn0 = 0.21 - mid0/2
  alter vt0p dc = vp0
  alter vt0n dc = vn0
  set mid0v = "$&mid0"
  let mid1 = ($lo1 + $hi1)/2
  let vp1 = 0.21 + mid1/2
  let vn1 = 0.21 - mid1/2
  alter vt1p dc = vp1
  alter vt1n dc = vn1
  set mid1v = "$&mid1"
  let mid2 = ($lo2 + $hi2)/2
  let vp2 = 0.21 + mid2/2
  let vn2 = 0.21 - mid2/2
  alter vt2p dc = vp2
  alter vt2n dc = vn2
  set mid2v = "$&mid2"
  let mid3 = ($lo3 + $hi3)/2
  let vp3 = 0.21 + mid3/2
  let vn3 = 0.21 - mid3/2
  alter vt3p dc = vp3
  alter vt3n dc = vn3
  set mid3v = "$&mid3"
  let mid4 = ($lo4 + $hi4)/2
  let vp4 = 0.21 + mid4/2
  let vn4 = 0.21 - mid4/2
  alter vt4p dc = vp4
  alter vt4n dc = vn4
  set mid4v = "$&mid4"
  let mid5 = ($lo5 + $hi5)/2
  let vp5 = 0.21 + mid5/2
  let vn5 = 0.21 - mid5/2
  alter vt5p dc = vp5
  alter vt5n dc = vn5
  set mid5v = "$&mid5"
  let mid6 = ($lo6 + $hi6)/2
  let vp6 = 0.21 + mid6/2
  let vn6 = 0.21 - mid6/2
  alter vt6p dc = vp6
  alter vt6n dc = vn6
  set mid6v = "$&mid6"
  let mid7 = ($lo7 + $hi7)/2
  let vp7 = 0.21 + mid7/2
  let vn7 = 0.21 - mid7/2
  alter vt7p dc = vp7
  alter vt7n dc = vn7
  set mid7v = "$&mid7"
  tran 0.5p 488.3p
  meas tran qt0 find v(qt0) at=468.3p
  if qt0 gt $vth
    set hi0 = "$mid0v"
  else
    set lo0 = "$mid0v"
  end
  meas tran qt1 find v(qt1) at=468.3p
  if qt1 gt $vth
    set hi1 = "$mid1v"
  else
    set lo1 = "$mid1v"
  end
  meas tran qt2 find v(qt2) at=468.3p
  if qt2 gt $vth
    set hi2 = "$mid2v"
  else
    set lo2 = "$mid2v"
  end
  meas tran qt3 find v(qt3) at=468.3p
  if qt3 gt $vth
    set hi3 = "$mid3v"
  else
    set lo3 = "$mid3v"
  end
  meas tran qt4 find v(qt4) at=468.3p
  if qt4 gt $vth
    set hi4 = "$mid4v"
  else
    set lo4 = "$mid4v"
  end
  meas tran qt5 find v(qt5) at=468.3p
  if qt5 gt $vth
    set hi5 = "$mid5v"
  else
    set lo5 = "$mid5v"
  end
  meas tran qt6 find v(qt6) at=468.3p
  if qt6 gt $vth
    set hi6 = "$mid6v"
  else
    set lo6 = "$mid6v"
  end
  meas tran qt7 find v(qt7) at=468.3p
  if qt7 gt $vth
    set hi7 = "$mid7v"
  else
    set lo7 = "$mid7v"
  end
end
let trip0 = ($lo0 + $hi0)/2*1e3
echo RES T code 0 trip_mV $&trip0 (q = 1 above it)
let trip1 = ($lo1 + $hi1)/2*1e3
echo RES T code 7 trip_mV $&trip1 (q = 1 above it)
let trip2 = ($lo2 + $hi2)/2*1e3
echo RES T code 8 trip_mV $&trip2 (q = 1 above it)
let trip3 = ($lo3 + $hi3)/2*1e3
echo RES T code 15 trip_mV $&trip3 (q = 1 above it)
let trip4 = ($lo4 + $hi4)/2*1e3
echo RES T code 16 trip_mV $&trip4 (q = 1 above it)
let trip5 = ($lo5 + $hi5)/2*1e3
echo RES T code 23 trip_mV $&trip5 (q = 1 above it)
let trip6 = ($lo6 + $hi6)/2*1e3
echo RES T code 24 trip_mV $&trip6 (q = 1 above it)
let trip7 = ($lo7 + $hi7)/2*1e3
echo RES T code 31 trip_mV $&trip7 (q = 1 above it)
rusage all
quit
.endc
.end
