* A made-up extracted netlist in the kit's .sp form (test input for catrak.kit): ports in another
* order than the .cdl's, parasitic subcircuits before the cell, layout parameters on every line.
.subckt PM_BUFx4_ASAP7_75t_R%A vss 22 10 3
c1 3 vss 0.1f $X=0.072 $Y=0.135
r1 22 10 6.2 $w=1.4e-08 $l=3.1e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.198 $X2=0.027 $Y2=0.1665
r2 10 3 4.0 $w=1.4e-08
.ends

.subckt PM_BUFx4_ASAP7_75t_R%Y vss 35 24 25
r1 35 24 1.5 $layer=M1
r2 35 25 1.5 $layer=M1
.ends

.subckt BUFx4_ASAP7_75t_R VSS VDD A Y
M0 VSS N_M0_g N_AN VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N_Y_n N_AN VSS VSS nmos_rvt L=2e-08 W=3.24e-07 nfin=12 $X=0.125 $Y=0.027
M5 VDD N_M0_g N_AN VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M6 N_Y_p N_AN VDD VDD pmos_rvt L=2e-08 W=3.24e-07 nfin=12 $X=0.125 $Y=0.162
x_PM_BUFx4_ASAP7_75t_R%A vss A N_M0_g N_A_3 PM_BUFx4_ASAP7_75t_R%A
x_PM_BUFx4_ASAP7_75t_R%Y vss Y N_Y_n N_Y_p PM_BUFx4_ASAP7_75t_R%Y
.ends

.subckt INVx1_ASAP7_75t_R VSS VDD A Y B
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends
