* Behavioural stand-in for tx_drv (bench only): a sliced copy of din between the rails behind 40 ohm.
.subckt tx_drv din pad VDD VSS
Xb din dd VDD VSS bh_buf
Bs src VSS V = V(dd,VSS)
Rs src pad 40
.ends tx_drv
