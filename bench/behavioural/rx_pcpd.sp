* Behavioural stand-in for rx_pcpd (bench only). While dqs_i is high, cm charges while dq is low and
* cp while dq is high (10 uA into 10 fF); both reset while dqs_i and dqs_q are low; up = (cm > cp)
* is taken on dqs_q falling edges: for a rising DQ edge, up = 1 when the edge came after the null
* (mid dqs_i high), that is when DQS is early and the delay code should go up.
.subckt rx_pcpd dq dqs_i dqs_q cal0 cal1 cal2 cal3 up VDD VSS
Bm VSS cm I = 10u*(0.5+0.5*tanh((V(dqs_i,VSS)-0.5*V(VDD,VSS))/0.01))*(1-(0.5+0.5*tanh((V(dq,VSS)-0.5*V(VDD,VSS))/0.01))) - 1m*(1-(0.5+0.5*tanh((V(dqs_i,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(0.5+0.5*tanh((V(dqs_q,VSS)-0.5*V(VDD,VSS))/0.01)))*V(cm,VSS)
Bp VSS cp I = 10u*(0.5+0.5*tanh((V(dqs_i,VSS)-0.5*V(VDD,VSS))/0.01))*(0.5+0.5*tanh((V(dq,VSS)-0.5*V(VDD,VSS))/0.01)) - 1m*(1-(0.5+0.5*tanh((V(dqs_i,VSS)-0.5*V(VDD,VSS))/0.01)))*(1-(0.5+0.5*tanh((V(dqs_q,VSS)-0.5*V(VDD,VSS))/0.01)))*V(cp,VSS)
Cm cm VSS 10f
Cp cp VSS 10f
Bc cmp VSS V = V(VDD,VSS)*(0.5+0.5*tanh((V(cm,VSS)-V(cp,VSS))/1m))
Rm cm VSS 1G
Rp cp VSS 1G
Xn dqs_q qn VDD VSS bh_inv
Xf cmp qn up VDD VSS bh_dff
.ends rx_pcpd
