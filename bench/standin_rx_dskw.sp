* standin_rx_dskw -- a BENCH STAND-IN for cells/rx_dskw.sp (a bit's read deskew), used by
* catrak/strobe16.py only while the project has no rx_dskw cell: the bench includes it when the
* netlist it simulates defines no subcircuit rx_dskw, and prints strobe16.standin_dskw = 1 then.
* Not a design and never a figure of the cell: per phase two inverters (lvt 2n/3p into the load
* node m, lvt 3n/4p out), m loaded by six binary-weighted switched capacitors (bit b: an nmos_lvt
* switch of 2^b fins, gate s<b>, to 2^b x 0.16 fF x cscale: 2^b units of one fin and 0.16 fF); code 0 the shortest delay,
* non-inverting, both phases alike. Ports as shared by the design:
* dqs_i dqs_q oi oq s0 s1 s2 s3 s4 s5 VDD VSS.
.subckt rx_dskw dqs_i dqs_q oi oq s0 s1 s2 s3 s4 s5 VDD VSS
* phase i
Nai_p mi dqs_i VDD VDD pmos_lvt nfin=3 l=21n
Nai_n mi dqs_i VSS VSS nmos_lvt nfin=2 l=21n
Nbi_p oi mi VDD VDD pmos_lvt nfin=4 l=21n
Nbi_n oi mi VSS VSS nmos_lvt nfin=3 l=21n
Cw_mi mi VSS {0.15f*cscale*wirescale}
Nswi0 mi s0 ui0 VSS nmos_lvt nfin=1 l=21n
Cui0 ui0 VSS {1*0.16f*cscale}
Nswi1 mi s1 ui1 VSS nmos_lvt nfin=2 l=21n
Cui1 ui1 VSS {2*0.16f*cscale}
Nswi2 mi s2 ui2 VSS nmos_lvt nfin=4 l=21n
Cui2 ui2 VSS {4*0.16f*cscale}
Nswi3 mi s3 ui3 VSS nmos_lvt nfin=8 l=21n
Cui3 ui3 VSS {8*0.16f*cscale}
Nswi4 mi s4 ui4 VSS nmos_lvt nfin=16 l=21n
Cui4 ui4 VSS {16*0.16f*cscale}
Nswi5 mi s5 ui5 VSS nmos_lvt nfin=32 l=21n
Cui5 ui5 VSS {32*0.16f*cscale}
* phase q
Naq_p mq dqs_q VDD VDD pmos_lvt nfin=3 l=21n
Naq_n mq dqs_q VSS VSS nmos_lvt nfin=2 l=21n
Nbq_p oq mq VDD VDD pmos_lvt nfin=4 l=21n
Nbq_n oq mq VSS VSS nmos_lvt nfin=3 l=21n
Cw_mq mq VSS {0.15f*cscale*wirescale}
Nswq0 mq s0 uq0 VSS nmos_lvt nfin=1 l=21n
Cuq0 uq0 VSS {1*0.16f*cscale}
Nswq1 mq s1 uq1 VSS nmos_lvt nfin=2 l=21n
Cuq1 uq1 VSS {2*0.16f*cscale}
Nswq2 mq s2 uq2 VSS nmos_lvt nfin=4 l=21n
Cuq2 uq2 VSS {4*0.16f*cscale}
Nswq3 mq s3 uq3 VSS nmos_lvt nfin=8 l=21n
Cuq3 uq3 VSS {8*0.16f*cscale}
Nswq4 mq s4 uq4 VSS nmos_lvt nfin=16 l=21n
Cuq4 uq4 VSS {16*0.16f*cscale}
Nswq5 mq s5 uq5 VSS nmos_lvt nfin=32 l=21n
Cuq5 uq5 VSS {32*0.16f*cscale}
.ends rx_dskw
