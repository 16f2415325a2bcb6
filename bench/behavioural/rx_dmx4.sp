* Behavioural stand-in for rx_dmx4 (bench only): d is shifted in on clk falling edges (s0 newest);
* at each clkout rising edge (clk divided by 4) q0..q3 take s3..s0 (q0 oldest).
* Start state: .ic v(X.c2)=0 v(X.c4)=0.  rst (the cell's divider reset) is taken and not used: the
* stand-in's words are framed by its start state only.
.subckt rx_dmx4 d clk rst q0 q1 q2 q3 clkout VDD VSS
Xi clk clkb VDD VSS bh_inv
Xs0 d clkb s0 VDD VSS bh_dff
Xs1 s0 clkb s1 VDD VSS bh_dff
Xs2 s1 clkb s2 VDD VSS bh_dff
Xs3 s2 clkb s3 VDD VSS bh_dff
Xd2 clk c2 VDD VSS bh_tff
Xd4 c2 c4 VDD VSS bh_tff
Xq0 s3 c4 q0 VDD VSS bh_dff
Xq1 s2 c4 q1 VDD VSS bh_dff
Xq2 s1 c4 q2 VDD VSS bh_dff
Xq3 s0 c4 q3 VDD VSS bh_dff
Xc c4 clkout VDD VSS bh_buf
.ends rx_dmx4
