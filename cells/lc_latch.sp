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
