* Behavioural stand-in for dqs_buf (bench only): full-swing copy of sign(inp - inn).
.subckt dqs_buf inp inn clk VDD VSS
Bc cmp VSS V = V(VDD,VSS)*(0.5+0.5*tanh((V(inp,VSS)-V(inn,VSS))/2m))
Xb cmp clk VDD VSS bh_buf
.ends dqs_buf
