* lc_dff -- rising-edge master-slave D flip-flop (static, no reset), leaf cell of tx_ser8 and rx_dmx4
* Ports: d clk q qb VDD VSS.  q takes d at each clk rising edge; qb is its complement.
*
* Topology (all devices lvt, 1 fin)
*   ckb = not clk (local inverter); di = not d (input inverter).
*   master: transmission gate (TG) di -> mx, on while clk is low; mq = not mx; keeper mfb = not mq
*           back onto mx through a TG on while clk is high.  While clk is low mq follows d.
*   slave:  TG mq -> sx, on while clk is high; qb = not sx; q = not qb; keeper TG q -> sx, on while
*           clk is low.  So q = mq = d sampled when clk rises.
*   Internal node used for a start state: mq (the master's output, = d while clk is low).  For an
*   .ic start state set q and mq to the same value: with clk high the slave passes mq, so q keeps it;
*   with clk low the master tracks d at once and the slave holds q (both cases ran in the block benches).
*
* Interface (estimated from fins, 0.055 fF a fin of gate): d 0.11 fF (one 1-fin inverter); clk 0.33 fF
*   (clock inverter, 2 fins, and four TG gates); q and qb are 1-fin inverter outputs, q also feeds the
*   slave keeper; used with up to about 1 fF on q.
*
* Sizes: every device 1 fin (minimum).  Target: toggle at 6 GHz at ss as a divide-by-2 (qb -> d) behind
*   the blocks' clock buffers; the loop (clk -> qb -> master settled) is about 4 gate delays (estimate: about
*   50 ps at ss against the 166.7 ps period).  lvt rather than rvt: the FO3 delay of a 1-fin inverter is
*   12.2 ps (lvt) against 15.7 ps (rvt) at ss, 8.7 against 10.8 ps at tt (scratch chain, same fins).
*
* Simulated (only inside the block benches bench/tb_tx_ser8.sp and bench/tb_rx_dmx4.sp, tt/ss/ff): as
*   the 6 GHz and 3 GHz dividers and the retiming flops of both blocks, 0 bit errors.  Seen in
*   tb_rx_dmx4: clk rising to q with about 0.4 fF on q 23.5-28.0 ps tt, 35.4-42.0 ps ss, 16.6-20.0 ps ff;
*   with 0.6 fF + 0.15 fF wire on q 27.1-31.9 ps tt, 42.1-49.8 ps ss, 18.3-21.6 ps ff.
* Not done: setup, hold and clock-to-q not characterised on their own; no mismatch run.

.subckt lc_dff d clk q qb VDD VSS
* clock complement
Nckp ckb clk VDD VDD pmos_lvt nfin=1 l=21n
Nckn ckb clk VSS VSS nmos_lvt nfin=1 l=21n
* input inverter di = not d
Nip di d VDD VDD pmos_lvt nfin=1 l=21n
Nin di d VSS VSS nmos_lvt nfin=1 l=21n
* master: transmission gate on while clk is low, storage mx = not d
Ntmn mx ckb di VSS nmos_lvt nfin=1 l=21n
Ntmp mx clk di VDD pmos_lvt nfin=1 l=21n
Nmp mq mx VDD VDD pmos_lvt nfin=1 l=21n
Nmn mq mx VSS VSS nmos_lvt nfin=1 l=21n
Nmfp mfb mq VDD VDD pmos_lvt nfin=1 l=21n
Nmfn mfb mq VSS VSS nmos_lvt nfin=1 l=21n
Ntmfn mx clk mfb VSS nmos_lvt nfin=1 l=21n
Ntmfp mx ckb mfb VDD pmos_lvt nfin=1 l=21n
* slave: transmission gate on while clk is high, storage sx = d
Ntsn sx clk mq VSS nmos_lvt nfin=1 l=21n
Ntsp sx ckb mq VDD pmos_lvt nfin=1 l=21n
Nsp qb sx VDD VDD pmos_lvt nfin=1 l=21n
Nsn qb sx VSS VSS nmos_lvt nfin=1 l=21n
Nsfp q qb VDD VDD pmos_lvt nfin=1 l=21n
Nsfn q qb VSS VSS nmos_lvt nfin=1 l=21n
Ntsfn sx ckb q VSS nmos_lvt nfin=1 l=21n
Ntsfp sx clk q VDD pmos_lvt nfin=1 l=21n
Cw_ckb ckb VSS {0.15f*cscale*wirescale}
Cw_di di VSS {0.15f*cscale*wirescale}
Cw_mx mx VSS {0.15f*cscale*wirescale}
Cw_mq mq VSS {0.15f*cscale*wirescale}
Cw_mfb mfb VSS {0.15f*cscale*wirescale}
Cw_sx sx VSS {0.15f*cscale*wirescale}
Cw_qb qb VSS {0.15f*cscale*wirescale}
Cw_q q VSS {0.15f*cscale*wirescale}
.ends lc_dff
