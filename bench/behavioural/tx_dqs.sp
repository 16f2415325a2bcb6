* Behavioural stand-in for tx_dqs (bench only): dout follows clk6g (the strobe's 1010, d0 = 1 while
* clk6g is high); c3 toggles on clk6g rising edges as the cell's divider does.
* Start state for the bench: .ic v(X.c3)=0.
.subckt tx_dqs clk6g dout VDD VSS
Xd3 clk6g c3 VDD VSS bh_tff
Xo clk6g dout VDD VSS bh_buf
.ends tx_dqs
