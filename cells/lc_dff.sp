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
