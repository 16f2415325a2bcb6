.subckt lc_mux2 a b s y VDD VSS
* select splitter: sc = not s through an inverter, st = s through an always-on
* transmission gate of matching delay, so that st and sc cross together
Nscp sc s VDD VDD pmos_lvt nfin=1 l=21n
Nscn sc s VSS VSS nmos_lvt nfin=1 l=21n
Nstn st VDD s VSS nmos_lvt nfin=1 l=21n
Nstp st VSS s VDD pmos_lvt nfin=1 l=21n
* data inverters
Nap ai a VDD VDD pmos_lvt nfin=1 l=21n
Nan ai a VSS VSS nmos_lvt nfin=1 l=21n
Nbp bi b VDD VDD pmos_lvt nfin=1 l=21n
Nbn bi b VSS VSS nmos_lvt nfin=1 l=21n
* transmission gates: a while s = 0, b while s = 1
Ntan m sc ai VSS nmos_lvt nfin=1 l=21n
Ntap m st ai VDD pmos_lvt nfin=1 l=21n
Ntbn m st bi VSS nmos_lvt nfin=1 l=21n
Ntbp m sc bi VDD pmos_lvt nfin=1 l=21n
* output inverter
Nyp y m VDD VDD pmos_lvt nfin=1 l=21n
Nyn y m VSS VSS nmos_lvt nfin=1 l=21n
Cw_sc sc VSS {0.15f*cscale*wirescale}
Cw_st st VSS {0.15f*cscale*wirescale}
Cw_ai ai VSS {0.15f*cscale*wirescale}
Cw_bi bi VSS {0.15f*cscale*wirescale}
Cw_m m VSS {0.15f*cscale*wirescale}
Cw_y y VSS {0.15f*cscale*wirescale}
.ends lc_mux2
