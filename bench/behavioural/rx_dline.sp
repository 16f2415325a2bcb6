* Behavioural stand-in for rx_dline (bench only). It ignores its code: the delay is the bench
* parameter bh_dline_td (a matched lossless line driven from a 100 ohm source), and dqs_q follows
* dqs_i by 0.5 UI.
.subckt rx_dline clk code0 code1 code2 code3 code4 code5 code6 dqs_i dqs_q VDD VSS
Bs s VSS V = 2*V(clk,VSS)
Rs s s1 100
T1 s1 VSS a VSS Z0=100 TD={bh_dline_td}
Ra a VSS 100
Xi a dqs_i VDD VSS bh_buf
Bq sq VSS V = 2*V(dqs_i,VSS)
Rsq sq sq1 100
T2 sq1 VSS b VSS Z0=100 TD=41.667p
Rb b VSS 100
Xq b dqs_q VDD VSS bh_buf
.ends rx_dline
