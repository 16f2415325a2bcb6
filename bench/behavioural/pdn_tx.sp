* Behavioural stand-in for pdn_tx (bench only): 0.1 ohm and 20 pH in each rail, 100 pF decap.
.subckt pdn_tx vdd_src vss_src VDD VSS
R1 vdd_src a 0.1
L1 a VDD 20p
R2 vss_src b 0.1
L2 b VSS 20p
Cd VDD VSS 100p
.ends pdn_tx
