* lc_latch -- static D latch, transparent while clk is high, leaf cell of tx_ser8 and rx_dmx4
* Ports: d clk q VDD VSS.  q follows d while clk is high and holds the value d had when clk fell.
*
* Topology (all devices lvt, 1 fin)
*   ckb = not clk (local inverter); di = not d (input inverter); TG di -> x, on while clk is high;
*   q = not x (output inverter, also the first inverter of the keeper); keeper fb = not q back onto x
*   through a TG on while clk is low.  Driven from an inverted clock it is "transparent while low".
*
* Interface (estimated from fins, 0.055 fF a fin of gate): d 0.11 fF; clk 0.22 fF (clock inverter,
*   2 fins, and two TG gates); q a 1-fin inverter output that also drives the keeper.
*
* Sizes: every device 1 fin (minimum): the latches re-time 1.5, 3 and 6 Gb/s streams into a few tenths
*   of a fF; lvt for speed at ss at the same fins (see lc_dff).
*
* Simulated (only inside bench/tb_tx_ser8.sp and bench/tb_rx_dmx4.sp, tt/ss/ff): 0 bit errors.  Seen in
*   tb_rx_dmx4 (its slave latch ya opening on its clk rising): clk rising to q 15.8-18.3 ps tt,
*   23.4-27.3 ps ss, 11.5-13.2 ps ff.
* Not done: setup, hold and d-to-q not characterised on their own; no mismatch run.

.subckt lc_latch d clk q VDD VSS
* clock complement
Nckp ckb clk VDD VDD pmos_lvt nfin=1 l=21n
Nckn ckb clk VSS VSS nmos_lvt nfin=1 l=21n
* input inverter di = not d
Nip di d VDD VDD pmos_lvt nfin=1 l=21n
Nin di d VSS VSS nmos_lvt nfin=1 l=21n
* input transmission gate, on while clk is high
Ntin x clk di VSS nmos_lvt nfin=1 l=21n
Ntip x ckb di VDD pmos_lvt nfin=1 l=21n
* output inverter q = not x (also the first inverter of the keeper loop)
Nop q x VDD VDD pmos_lvt nfin=1 l=21n
Non q x VSS VSS nmos_lvt nfin=1 l=21n
* keeper: fb = not q, back to x through a transmission gate on while clk is low
Nfp fb q VDD VDD pmos_lvt nfin=1 l=21n
Nfn fb q VSS VSS nmos_lvt nfin=1 l=21n
Ntfn x ckb fb VSS nmos_lvt nfin=1 l=21n
Ntfp x clk fb VDD pmos_lvt nfin=1 l=21n
Cw_ckb ckb VSS {0.15f*cscale*wirescale}
Cw_di di VSS {0.15f*cscale*wirescale}
Cw_x x VSS {0.15f*cscale*wirescale}
Cw_fb fb VSS {0.15f*cscale*wirescale}
Cw_q q VSS {0.15f*cscale*wirescale}
.ends lc_latch
