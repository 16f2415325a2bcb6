* standin_rx_dskw -- a BENCH STAND-IN for cells/rx_dskw.sp (a bit's read deskew), used by
* catrak/strobe16.py only while the project has no rx_dskw cell: the bench includes it when the
* netlist it simulates defines no subcircuit rx_dskw, and prints strobe16.standin_dskw = 1 then.
* Not a design and never a figure of the cell: per phase two inverters (lvt 4n/6p into the load
* node m, lvt 3n/4p out), m loaded by six binary-weighted switched capacitors (bit b: a
* transmission gate of 2^b fins each side, nmos_lvt gate s<b>, pmos_lvt gate sb<b> from a 1n/1p
* inverter in the cell, to 2^b x 0.12 fF x cscale: 2^b units of one fin and 0.12 fF); code 0 the
* shortest delay, non-inverting, both phases alike. (A first stand-in with NMOS switches only
* settled too slowly at ss with doubled wires: its enabled capacitors crept up below vdd - vt.)
* Ports as shared by the design: dqs_i dqs_q oi oq s0 s1 s2 s3 s4 s5 VDD VSS.
.subckt rx_dskw dqs_i dqs_q oi oq s0 s1 s2 s3 s4 s5 VDD VSS
Ncb0_p sb0 s0 VDD VDD pmos_lvt nfin=1 l=21n
Ncb0_n sb0 s0 VSS VSS nmos_lvt nfin=1 l=21n
Ncb1_p sb1 s1 VDD VDD pmos_lvt nfin=1 l=21n
Ncb1_n sb1 s1 VSS VSS nmos_lvt nfin=1 l=21n
Ncb2_p sb2 s2 VDD VDD pmos_lvt nfin=1 l=21n
Ncb2_n sb2 s2 VSS VSS nmos_lvt nfin=1 l=21n
Ncb3_p sb3 s3 VDD VDD pmos_lvt nfin=1 l=21n
Ncb3_n sb3 s3 VSS VSS nmos_lvt nfin=1 l=21n
Ncb4_p sb4 s4 VDD VDD pmos_lvt nfin=1 l=21n
Ncb4_n sb4 s4 VSS VSS nmos_lvt nfin=1 l=21n
Ncb5_p sb5 s5 VDD VDD pmos_lvt nfin=1 l=21n
Ncb5_n sb5 s5 VSS VSS nmos_lvt nfin=1 l=21n
* phase i
Nai_p mi dqs_i VDD VDD pmos_lvt nfin=6 l=21n
Nai_n mi dqs_i VSS VSS nmos_lvt nfin=4 l=21n
Nbi_p oi mi VDD VDD pmos_lvt nfin=4 l=21n
Nbi_n oi mi VSS VSS nmos_lvt nfin=3 l=21n
Cw_mi mi VSS {0.15f*cscale*wirescale}
Nswi0 mi s0 ui0 VSS nmos_lvt nfin=1 l=21n
Ntwi0 mi sb0 ui0 VDD pmos_lvt nfin=1 l=21n
Cui0 ui0 VSS {1*0.12f*cscale}
Nswi1 mi s1 ui1 VSS nmos_lvt nfin=2 l=21n
Ntwi1 mi sb1 ui1 VDD pmos_lvt nfin=2 l=21n
Cui1 ui1 VSS {2*0.12f*cscale}
Nswi2 mi s2 ui2 VSS nmos_lvt nfin=4 l=21n
Ntwi2 mi sb2 ui2 VDD pmos_lvt nfin=4 l=21n
Cui2 ui2 VSS {4*0.12f*cscale}
Nswi3 mi s3 ui3 VSS nmos_lvt nfin=8 l=21n
Ntwi3 mi sb3 ui3 VDD pmos_lvt nfin=8 l=21n
Cui3 ui3 VSS {8*0.12f*cscale}
Nswi4 mi s4 ui4 VSS nmos_lvt nfin=16 l=21n
Ntwi4 mi sb4 ui4 VDD pmos_lvt nfin=16 l=21n
Cui4 ui4 VSS {16*0.12f*cscale}
Nswi5 mi s5 ui5 VSS nmos_lvt nfin=32 l=21n
Ntwi5 mi sb5 ui5 VDD pmos_lvt nfin=32 l=21n
Cui5 ui5 VSS {32*0.12f*cscale}
* phase q
Naq_p mq dqs_q VDD VDD pmos_lvt nfin=6 l=21n
Naq_n mq dqs_q VSS VSS nmos_lvt nfin=4 l=21n
Nbq_p oq mq VDD VDD pmos_lvt nfin=4 l=21n
Nbq_n oq mq VSS VSS nmos_lvt nfin=3 l=21n
Cw_mq mq VSS {0.15f*cscale*wirescale}
Nswq0 mq s0 uq0 VSS nmos_lvt nfin=1 l=21n
Ntwq0 mq sb0 uq0 VDD pmos_lvt nfin=1 l=21n
Cuq0 uq0 VSS {1*0.12f*cscale}
Nswq1 mq s1 uq1 VSS nmos_lvt nfin=2 l=21n
Ntwq1 mq sb1 uq1 VDD pmos_lvt nfin=2 l=21n
Cuq1 uq1 VSS {2*0.12f*cscale}
Nswq2 mq s2 uq2 VSS nmos_lvt nfin=4 l=21n
Ntwq2 mq sb2 uq2 VDD pmos_lvt nfin=4 l=21n
Cuq2 uq2 VSS {4*0.12f*cscale}
Nswq3 mq s3 uq3 VSS nmos_lvt nfin=8 l=21n
Ntwq3 mq sb3 uq3 VDD pmos_lvt nfin=8 l=21n
Cuq3 uq3 VSS {8*0.12f*cscale}
Nswq4 mq s4 uq4 VSS nmos_lvt nfin=16 l=21n
Ntwq4 mq sb4 uq4 VDD pmos_lvt nfin=16 l=21n
Cuq4 uq4 VSS {16*0.12f*cscale}
Nswq5 mq s5 uq5 VSS nmos_lvt nfin=32 l=21n
Ntwq5 mq sb5 uq5 VDD pmos_lvt nfin=32 l=21n
Cuq5 uq5 VSS {32*0.12f*cscale}
.ends rx_dskw
