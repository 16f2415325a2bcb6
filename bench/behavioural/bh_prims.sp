* Behavioural primitives for the stand-ins under bench/behavioural/ (never in cells/, never in the
* signed-off lane). Each pulls an internal node towards a target with 1 mS into 5 fF (tau = 5 ps);
* thresholds are smooth (tanh over 10 mV) so that the simulator's steps stay long.
*
* bh_latch: q follows d (sliced at VDD/2) while en is above VDD/2, holds otherwise.
.subckt bh_latch d en q VDD VSS
Bq VSS q I = 1m * (0.5+0.5*tanh((V(en,VSS)-0.5*V(VDD,VSS))/0.01)) * ((0.5+0.5*tanh((V(d,VSS)-0.5*V(VDD,VSS))/0.01))*V(VDD,VSS) - V(q,VSS))
Cq q VSS 5f
Rq q VSS 1G
.ends bh_latch

* bh_buf: slicing buffer; bh_inv: slicing inverter.
.subckt bh_buf a y VDD VSS
By VSS y I = 1m * ((0.5+0.5*tanh((V(a,VSS)-0.5*V(VDD,VSS))/0.01))*V(VDD,VSS) - V(y,VSS))
Cy y VSS 5f
.ends bh_buf
.subckt bh_inv a y VDD VSS
By VSS y I = 1m * ((1-(0.5+0.5*tanh((V(a,VSS)-0.5*V(VDD,VSS))/0.01)))*V(VDD,VSS) - V(y,VSS))
Cy y VSS 5f
.ends bh_inv

* bh_dff: positive-edge flip-flop made of two bh_latch (master open while clk is low).
.subckt bh_dff d clk q VDD VSS
Xn clk clkb VDD VSS bh_inv
Xm d clkb m VDD VSS bh_latch
Xs m clk q VDD VSS bh_latch
.ends bh_dff

* bh_tff: divide by two on rising clk edges.
.subckt bh_tff clk q VDD VSS
Xi q qb VDD VSS bh_inv
Xf qb clk q VDD VSS bh_dff
.ends bh_tff
