* Behavioural stand-in for tx_ser8 (bench only). Dividers toggle on clk6g rising edges (c3), and on
* c3 rising edges (c15 = clk1g5). The word d0..d7 is held at each clk1g5 rising edge and sent in the
* next eight UIs, d0 first: UI index m = 4*(c15 low) + 2*(c3 low) + (clk6g low).
* Start state for the bench: .ic v(X.c3)=0 v(X.c15)=0 (both low).
.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 clk6g dout clk1g5 VDD VSS
Xd3 clk6g c3 VDD VSS bh_tff
Xd15 c3 c15 VDD VSS bh_tff
Xh0 d0 c15 h0 VDD VSS bh_dff
Xh1 d1 c15 h1 VDD VSS bh_dff
Xh2 d2 c15 h2 VDD VSS bh_dff
Xh3 d3 c15 h3 VDD VSS bh_dff
Xh4 d4 c15 h4 VDD VSS bh_dff
Xh5 d5 c15 h5 VDD VSS bh_dff
Xh6 d6 c15 h6 VDD VSS bh_dff
Xh7 d7 c15 h7 VDD VSS bh_dff
Bmux mx VSS V = V(h0,VSS)*(1-(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01)))) + V(h1,VSS)*(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01)))) + V(h2,VSS)*(1-(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01)))) + V(h3,VSS)*(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01)))) + V(h4,VSS)*(1-(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01))) + V(h5,VSS)*(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01))) + V(h6,VSS)*(1-(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01))))*(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01))) + V(h7,VSS)*(1-(0.5+0.5*tanh((V(clk6g,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(0.5+0.5*tanh((V(c3,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(0.5+0.5*tanh((V(c15,VSS)-0.5*V(VDD,VSS))/0.01)))
Xo mx dout VDD VSS bh_buf
Xc c15 clk1g5 VDD VSS bh_buf
.ends tx_ser8
