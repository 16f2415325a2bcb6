* Behavioural stand-in for rx_rstsync (bench only): arst through two flip-flops on ckib falling edges
* into rst, rstl a buffered copy.
.subckt rx_rstsync arst ckib rst rstl VDD VSS
Xi ckib ckn VDD VSS bh_inv
Xs1 arst ckn s1 VDD VSS bh_dff
Xs2 s1 ckn rst VDD VSS bh_dff
Xb rst rstl VDD VSS bh_buf
.ends rx_rstsync
