* Behavioural stand-in for dqs_dist (bench only).
.subckt dqs_dist dqs_i dqs_q cki ckib ckq VDD VSS
Xi dqs_i cki VDD VSS bh_buf
Xib dqs_i ckib VDD VSS bh_inv
Xq dqs_q ckq VDD VSS bh_buf
.ends dqs_dist
