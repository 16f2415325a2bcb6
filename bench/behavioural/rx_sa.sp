* Behavioural stand-in for rx_sa (bench only): sign of inp - inn + trim offset, taken on clk rising
* edges. Trim is offset binary: offset = (code - 16) * 3 mV.
.subckt rx_sa inp inn clk trim0 trim1 trim2 trim3 trim4 q qb VDD VSS
Bc cmp VSS V = V(VDD,VSS)*(0.5+0.5*tanh((V(inp,VSS) - V(inn,VSS) + 3m*((V(trim0,VSS)>0.35) + 2*(V(trim1,VSS)>0.35) + 4*(V(trim2,VSS)>0.35) + 8*(V(trim3,VSS)>0.35) + 16*(V(trim4,VSS)>0.35) - 16))/1m))
Xf cmp clk q VDD VSS bh_dff
Xb q qb VDD VSS bh_inv
.ends rx_sa
