* A made-up two-cell schematic netlist in the kit's .cdl form (test input for catrak.kit)
.SUBCKT BUFx4_ASAP7_75t_R A VDD VSS Y
MM1 Y AN VDD VDD pmos_rvt w=324.00n l=20n nfin=12
MM0 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 Y AN VSS VSS nmos_rvt w=324.00n l=20n nfin=12
.ENDS

.SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y
MM0 Y AN VDD VDD pmos_rvt w=162.00n l=20n nfin=6
MM1 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
.ENDS

.SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM1 Y A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
.ENDS
