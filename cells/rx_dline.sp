* rx_dline (draft)
.subckt rx_dline clk code0 code1 code2 code3 code4 code5 code6 dqs_i dqs_q VDD VSS
* input inverter
Nin_p c0 clk VDD VDD pmos_lvt nfin=13 l=21n
Nin_n c0 clk VSS VSS nmos_lvt nfin=11 l=21n
* variable part: 32 identical inverters driving d1..d32, each node with its switched unit loads
Nl1_p d1 c0 VDD VDD pmos_lvt nfin=4 l=21n
Nl1_n d1 c0 VSS VSS nmos_lvt nfin=3 l=21n
Nl2_p d2 d1 VDD VDD pmos_lvt nfin=4 l=21n
Nl2_n d2 d1 VSS VSS nmos_lvt nfin=3 l=21n
Nl3_p d3 d2 VDD VDD pmos_lvt nfin=4 l=21n
Nl3_n d3 d2 VSS VSS nmos_lvt nfin=3 l=21n
Nl4_p d4 d3 VDD VDD pmos_lvt nfin=4 l=21n
Nl4_n d4 d3 VSS VSS nmos_lvt nfin=3 l=21n
Nl5_p d5 d4 VDD VDD pmos_lvt nfin=4 l=21n
Nl5_n d5 d4 VSS VSS nmos_lvt nfin=3 l=21n
Nl6_p d6 d5 VDD VDD pmos_lvt nfin=4 l=21n
Nl6_n d6 d5 VSS VSS nmos_lvt nfin=3 l=21n
Nl7_p d7 d6 VDD VDD pmos_lvt nfin=4 l=21n
Nl7_n d7 d6 VSS VSS nmos_lvt nfin=3 l=21n
Nl8_p d8 d7 VDD VDD pmos_lvt nfin=4 l=21n
Nl8_n d8 d7 VSS VSS nmos_lvt nfin=3 l=21n
Nl9_p d9 d8 VDD VDD pmos_lvt nfin=4 l=21n
Nl9_n d9 d8 VSS VSS nmos_lvt nfin=3 l=21n
Nl10_p d10 d9 VDD VDD pmos_lvt nfin=4 l=21n
Nl10_n d10 d9 VSS VSS nmos_lvt nfin=3 l=21n
Nl11_p d11 d10 VDD VDD pmos_lvt nfin=4 l=21n
Nl11_n d11 d10 VSS VSS nmos_lvt nfin=3 l=21n
Nl12_p d12 d11 VDD VDD pmos_lvt nfin=4 l=21n
Nl12_n d12 d11 VSS VSS nmos_lvt nfin=3 l=21n
Nl13_p d13 d12 VDD VDD pmos_lvt nfin=4 l=21n
Nl13_n d13 d12 VSS VSS nmos_lvt nfin=3 l=21n
Nl14_p d14 d13 VDD VDD pmos_lvt nfin=4 l=21n
Nl14_n d14 d13 VSS VSS nmos_lvt nfin=3 l=21n
Nl15_p d15 d14 VDD VDD pmos_lvt nfin=4 l=21n
Nl15_n d15 d14 VSS VSS nmos_lvt nfin=3 l=21n
Nl16_p d16 d15 VDD VDD pmos_lvt nfin=4 l=21n
Nl16_n d16 d15 VSS VSS nmos_lvt nfin=3 l=21n
Nl17_p d17 d16 VDD VDD pmos_lvt nfin=4 l=21n
Nl17_n d17 d16 VSS VSS nmos_lvt nfin=3 l=21n
Nl18_p d18 d17 VDD VDD pmos_lvt nfin=4 l=21n
Nl18_n d18 d17 VSS VSS nmos_lvt nfin=3 l=21n
Nl19_p d19 d18 VDD VDD pmos_lvt nfin=4 l=21n
Nl19_n d19 d18 VSS VSS nmos_lvt nfin=3 l=21n
Nl20_p d20 d19 VDD VDD pmos_lvt nfin=4 l=21n
Nl20_n d20 d19 VSS VSS nmos_lvt nfin=3 l=21n
Nl21_p d21 d20 VDD VDD pmos_lvt nfin=4 l=21n
Nl21_n d21 d20 VSS VSS nmos_lvt nfin=3 l=21n
Nl22_p d22 d21 VDD VDD pmos_lvt nfin=4 l=21n
Nl22_n d22 d21 VSS VSS nmos_lvt nfin=3 l=21n
Nl23_p d23 d22 VDD VDD pmos_lvt nfin=4 l=21n
Nl23_n d23 d22 VSS VSS nmos_lvt nfin=3 l=21n
Nl24_p d24 d23 VDD VDD pmos_lvt nfin=4 l=21n
Nl24_n d24 d23 VSS VSS nmos_lvt nfin=3 l=21n
Nl25_p d25 d24 VDD VDD pmos_lvt nfin=4 l=21n
Nl25_n d25 d24 VSS VSS nmos_lvt nfin=3 l=21n
Nl26_p d26 d25 VDD VDD pmos_lvt nfin=4 l=21n
Nl26_n d26 d25 VSS VSS nmos_lvt nfin=3 l=21n
Nl27_p d27 d26 VDD VDD pmos_lvt nfin=4 l=21n
Nl27_n d27 d26 VSS VSS nmos_lvt nfin=3 l=21n
Nl28_p d28 d27 VDD VDD pmos_lvt nfin=4 l=21n
Nl28_n d28 d27 VSS VSS nmos_lvt nfin=3 l=21n
Nl29_p d29 d28 VDD VDD pmos_lvt nfin=4 l=21n
Nl29_n d29 d28 VSS VSS nmos_lvt nfin=3 l=21n
Nl30_p d30 d29 VDD VDD pmos_lvt nfin=4 l=21n
Nl30_n d30 d29 VSS VSS nmos_lvt nfin=3 l=21n
Nl31_p d31 d30 VDD VDD pmos_lvt nfin=4 l=21n
Nl31_n d31 d30 VSS VSS nmos_lvt nfin=3 l=21n
Nl32_p d32 d31 VDD VDD pmos_lvt nfin=4 l=21n
Nl32_n d32 d31 VSS VSS nmos_lvt nfin=3 l=21n
* code inverters: codeb<b> drives the reset devices of bit b's units
Nci0_p cb0 code0 VDD VDD pmos_lvt nfin=1 l=21n
Nci0_n cb0 code0 VSS VSS nmos_lvt nfin=1 l=21n
Nci1_p cb1 code1 VDD VDD pmos_lvt nfin=1 l=21n
Nci1_n cb1 code1 VSS VSS nmos_lvt nfin=1 l=21n
Nci2_p cb2 code2 VDD VDD pmos_lvt nfin=1 l=21n
Nci2_n cb2 code2 VSS VSS nmos_lvt nfin=1 l=21n
Nci3_p cb3 code3 VDD VDD pmos_lvt nfin=1 l=21n
Nci3_n cb3 code3 VSS VSS nmos_lvt nfin=1 l=21n
Nci4_p cb4 code4 VDD VDD pmos_lvt nfin=1 l=21n
Nci4_n cb4 code4 VSS VSS nmos_lvt nfin=1 l=21n
Nci5_p cb5 code5 VDD VDD pmos_lvt nfin=1 l=21n
Nci5_n cb5 code5 VSS VSS nmos_lvt nfin=1 l=21n
Nci6_p cb6 code6 VDD VDD pmos_lvt nfin=1 l=21n
Nci6_n cb6 code6 VSS VSS nmos_lvt nfin=1 l=21n
* unit loads u<node>_<bit>_<k>: a transmission gate (NMOS gate = code bit, PMOS gate = inverted bit)
* from the chain node to the unit capacitor; a reset NMOS (gate = inverted bit) holds a disabled
* unit's capacitor at VSS
Nsu1_6_0 d1 code6 u1_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu1_6_0 d1 cb6 u1_6_0 VDD pmos_slvt nfin=1 l=21n
Nru1_6_0 u1_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu1_6_0 u1_6_0 VSS {0.14f*cscale}
Nsu1_6_1 d1 code6 u1_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu1_6_1 d1 cb6 u1_6_1 VDD pmos_slvt nfin=1 l=21n
Nru1_6_1 u1_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu1_6_1 u1_6_1 VSS {0.14f*cscale}
Nsu2_6_0 d2 code6 u2_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu2_6_0 d2 cb6 u2_6_0 VDD pmos_slvt nfin=1 l=21n
Nru2_6_0 u2_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu2_6_0 u2_6_0 VSS {0.14f*cscale}
Nsu2_6_1 d2 code6 u2_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu2_6_1 d2 cb6 u2_6_1 VDD pmos_slvt nfin=1 l=21n
Nru2_6_1 u2_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu2_6_1 u2_6_1 VSS {0.14f*cscale}
Nsu3_6_0 d3 code6 u3_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu3_6_0 d3 cb6 u3_6_0 VDD pmos_slvt nfin=1 l=21n
Nru3_6_0 u3_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu3_6_0 u3_6_0 VSS {0.14f*cscale}
Nsu3_6_1 d3 code6 u3_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu3_6_1 d3 cb6 u3_6_1 VDD pmos_slvt nfin=1 l=21n
Nru3_6_1 u3_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu3_6_1 u3_6_1 VSS {0.14f*cscale}
Nsu4_6_0 d4 code6 u4_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu4_6_0 d4 cb6 u4_6_0 VDD pmos_slvt nfin=1 l=21n
Nru4_6_0 u4_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu4_6_0 u4_6_0 VSS {0.14f*cscale}
Nsu4_6_1 d4 code6 u4_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu4_6_1 d4 cb6 u4_6_1 VDD pmos_slvt nfin=1 l=21n
Nru4_6_1 u4_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu4_6_1 u4_6_1 VSS {0.14f*cscale}
Nsu5_6_0 d5 code6 u5_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu5_6_0 d5 cb6 u5_6_0 VDD pmos_slvt nfin=1 l=21n
Nru5_6_0 u5_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu5_6_0 u5_6_0 VSS {0.14f*cscale}
Nsu5_6_1 d5 code6 u5_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu5_6_1 d5 cb6 u5_6_1 VDD pmos_slvt nfin=1 l=21n
Nru5_6_1 u5_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu5_6_1 u5_6_1 VSS {0.14f*cscale}
Nsu6_6_0 d6 code6 u6_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu6_6_0 d6 cb6 u6_6_0 VDD pmos_slvt nfin=1 l=21n
Nru6_6_0 u6_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu6_6_0 u6_6_0 VSS {0.14f*cscale}
Nsu6_6_1 d6 code6 u6_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu6_6_1 d6 cb6 u6_6_1 VDD pmos_slvt nfin=1 l=21n
Nru6_6_1 u6_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu6_6_1 u6_6_1 VSS {0.14f*cscale}
Nsu7_6_0 d7 code6 u7_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu7_6_0 d7 cb6 u7_6_0 VDD pmos_slvt nfin=1 l=21n
Nru7_6_0 u7_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu7_6_0 u7_6_0 VSS {0.14f*cscale}
Nsu7_6_1 d7 code6 u7_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu7_6_1 d7 cb6 u7_6_1 VDD pmos_slvt nfin=1 l=21n
Nru7_6_1 u7_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu7_6_1 u7_6_1 VSS {0.14f*cscale}
Nsu8_6_0 d8 code6 u8_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu8_6_0 d8 cb6 u8_6_0 VDD pmos_slvt nfin=1 l=21n
Nru8_6_0 u8_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu8_6_0 u8_6_0 VSS {0.14f*cscale}
Nsu8_6_1 d8 code6 u8_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu8_6_1 d8 cb6 u8_6_1 VDD pmos_slvt nfin=1 l=21n
Nru8_6_1 u8_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu8_6_1 u8_6_1 VSS {0.14f*cscale}
Nsu9_6_0 d9 code6 u9_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu9_6_0 d9 cb6 u9_6_0 VDD pmos_slvt nfin=1 l=21n
Nru9_6_0 u9_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu9_6_0 u9_6_0 VSS {0.14f*cscale}
Nsu9_6_1 d9 code6 u9_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu9_6_1 d9 cb6 u9_6_1 VDD pmos_slvt nfin=1 l=21n
Nru9_6_1 u9_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu9_6_1 u9_6_1 VSS {0.14f*cscale}
Nsu10_6_0 d10 code6 u10_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu10_6_0 d10 cb6 u10_6_0 VDD pmos_slvt nfin=1 l=21n
Nru10_6_0 u10_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu10_6_0 u10_6_0 VSS {0.14f*cscale}
Nsu10_6_1 d10 code6 u10_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu10_6_1 d10 cb6 u10_6_1 VDD pmos_slvt nfin=1 l=21n
Nru10_6_1 u10_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu10_6_1 u10_6_1 VSS {0.14f*cscale}
Nsu11_6_0 d11 code6 u11_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu11_6_0 d11 cb6 u11_6_0 VDD pmos_slvt nfin=1 l=21n
Nru11_6_0 u11_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu11_6_0 u11_6_0 VSS {0.14f*cscale}
Nsu11_6_1 d11 code6 u11_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu11_6_1 d11 cb6 u11_6_1 VDD pmos_slvt nfin=1 l=21n
Nru11_6_1 u11_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu11_6_1 u11_6_1 VSS {0.14f*cscale}
Nsu12_6_0 d12 code6 u12_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu12_6_0 d12 cb6 u12_6_0 VDD pmos_slvt nfin=1 l=21n
Nru12_6_0 u12_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu12_6_0 u12_6_0 VSS {0.14f*cscale}
Nsu12_6_1 d12 code6 u12_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu12_6_1 d12 cb6 u12_6_1 VDD pmos_slvt nfin=1 l=21n
Nru12_6_1 u12_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu12_6_1 u12_6_1 VSS {0.14f*cscale}
Nsu13_6_0 d13 code6 u13_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu13_6_0 d13 cb6 u13_6_0 VDD pmos_slvt nfin=1 l=21n
Nru13_6_0 u13_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu13_6_0 u13_6_0 VSS {0.14f*cscale}
Nsu13_6_1 d13 code6 u13_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu13_6_1 d13 cb6 u13_6_1 VDD pmos_slvt nfin=1 l=21n
Nru13_6_1 u13_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu13_6_1 u13_6_1 VSS {0.14f*cscale}
Nsu14_6_0 d14 code6 u14_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu14_6_0 d14 cb6 u14_6_0 VDD pmos_slvt nfin=1 l=21n
Nru14_6_0 u14_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu14_6_0 u14_6_0 VSS {0.14f*cscale}
Nsu14_6_1 d14 code6 u14_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu14_6_1 d14 cb6 u14_6_1 VDD pmos_slvt nfin=1 l=21n
Nru14_6_1 u14_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu14_6_1 u14_6_1 VSS {0.14f*cscale}
Nsu15_6_0 d15 code6 u15_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu15_6_0 d15 cb6 u15_6_0 VDD pmos_slvt nfin=1 l=21n
Nru15_6_0 u15_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu15_6_0 u15_6_0 VSS {0.14f*cscale}
Nsu15_6_1 d15 code6 u15_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu15_6_1 d15 cb6 u15_6_1 VDD pmos_slvt nfin=1 l=21n
Nru15_6_1 u15_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu15_6_1 u15_6_1 VSS {0.14f*cscale}
Nsu16_6_0 d16 code6 u16_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu16_6_0 d16 cb6 u16_6_0 VDD pmos_slvt nfin=1 l=21n
Nru16_6_0 u16_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu16_6_0 u16_6_0 VSS {0.14f*cscale}
Nsu16_6_1 d16 code6 u16_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu16_6_1 d16 cb6 u16_6_1 VDD pmos_slvt nfin=1 l=21n
Nru16_6_1 u16_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu16_6_1 u16_6_1 VSS {0.14f*cscale}
Nsu17_6_0 d17 code6 u17_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu17_6_0 d17 cb6 u17_6_0 VDD pmos_slvt nfin=1 l=21n
Nru17_6_0 u17_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu17_6_0 u17_6_0 VSS {0.14f*cscale}
Nsu17_6_1 d17 code6 u17_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu17_6_1 d17 cb6 u17_6_1 VDD pmos_slvt nfin=1 l=21n
Nru17_6_1 u17_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu17_6_1 u17_6_1 VSS {0.14f*cscale}
Nsu18_6_0 d18 code6 u18_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu18_6_0 d18 cb6 u18_6_0 VDD pmos_slvt nfin=1 l=21n
Nru18_6_0 u18_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu18_6_0 u18_6_0 VSS {0.14f*cscale}
Nsu18_6_1 d18 code6 u18_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu18_6_1 d18 cb6 u18_6_1 VDD pmos_slvt nfin=1 l=21n
Nru18_6_1 u18_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu18_6_1 u18_6_1 VSS {0.14f*cscale}
Nsu19_6_0 d19 code6 u19_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu19_6_0 d19 cb6 u19_6_0 VDD pmos_slvt nfin=1 l=21n
Nru19_6_0 u19_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu19_6_0 u19_6_0 VSS {0.14f*cscale}
Nsu19_6_1 d19 code6 u19_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu19_6_1 d19 cb6 u19_6_1 VDD pmos_slvt nfin=1 l=21n
Nru19_6_1 u19_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu19_6_1 u19_6_1 VSS {0.14f*cscale}
Nsu20_6_0 d20 code6 u20_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu20_6_0 d20 cb6 u20_6_0 VDD pmos_slvt nfin=1 l=21n
Nru20_6_0 u20_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu20_6_0 u20_6_0 VSS {0.14f*cscale}
Nsu20_6_1 d20 code6 u20_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu20_6_1 d20 cb6 u20_6_1 VDD pmos_slvt nfin=1 l=21n
Nru20_6_1 u20_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu20_6_1 u20_6_1 VSS {0.14f*cscale}
Nsu21_6_0 d21 code6 u21_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu21_6_0 d21 cb6 u21_6_0 VDD pmos_slvt nfin=1 l=21n
Nru21_6_0 u21_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu21_6_0 u21_6_0 VSS {0.14f*cscale}
Nsu21_6_1 d21 code6 u21_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu21_6_1 d21 cb6 u21_6_1 VDD pmos_slvt nfin=1 l=21n
Nru21_6_1 u21_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu21_6_1 u21_6_1 VSS {0.14f*cscale}
Nsu22_6_0 d22 code6 u22_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu22_6_0 d22 cb6 u22_6_0 VDD pmos_slvt nfin=1 l=21n
Nru22_6_0 u22_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu22_6_0 u22_6_0 VSS {0.14f*cscale}
Nsu22_6_1 d22 code6 u22_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu22_6_1 d22 cb6 u22_6_1 VDD pmos_slvt nfin=1 l=21n
Nru22_6_1 u22_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu22_6_1 u22_6_1 VSS {0.14f*cscale}
Nsu23_6_0 d23 code6 u23_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu23_6_0 d23 cb6 u23_6_0 VDD pmos_slvt nfin=1 l=21n
Nru23_6_0 u23_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu23_6_0 u23_6_0 VSS {0.14f*cscale}
Nsu23_6_1 d23 code6 u23_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu23_6_1 d23 cb6 u23_6_1 VDD pmos_slvt nfin=1 l=21n
Nru23_6_1 u23_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu23_6_1 u23_6_1 VSS {0.14f*cscale}
Nsu24_6_0 d24 code6 u24_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu24_6_0 d24 cb6 u24_6_0 VDD pmos_slvt nfin=1 l=21n
Nru24_6_0 u24_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu24_6_0 u24_6_0 VSS {0.14f*cscale}
Nsu24_6_1 d24 code6 u24_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu24_6_1 d24 cb6 u24_6_1 VDD pmos_slvt nfin=1 l=21n
Nru24_6_1 u24_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu24_6_1 u24_6_1 VSS {0.14f*cscale}
Nsu25_6_0 d25 code6 u25_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu25_6_0 d25 cb6 u25_6_0 VDD pmos_slvt nfin=1 l=21n
Nru25_6_0 u25_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu25_6_0 u25_6_0 VSS {0.14f*cscale}
Nsu25_6_1 d25 code6 u25_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu25_6_1 d25 cb6 u25_6_1 VDD pmos_slvt nfin=1 l=21n
Nru25_6_1 u25_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu25_6_1 u25_6_1 VSS {0.14f*cscale}
Nsu26_6_0 d26 code6 u26_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu26_6_0 d26 cb6 u26_6_0 VDD pmos_slvt nfin=1 l=21n
Nru26_6_0 u26_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu26_6_0 u26_6_0 VSS {0.14f*cscale}
Nsu26_6_1 d26 code6 u26_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu26_6_1 d26 cb6 u26_6_1 VDD pmos_slvt nfin=1 l=21n
Nru26_6_1 u26_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu26_6_1 u26_6_1 VSS {0.14f*cscale}
Nsu27_6_0 d27 code6 u27_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu27_6_0 d27 cb6 u27_6_0 VDD pmos_slvt nfin=1 l=21n
Nru27_6_0 u27_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu27_6_0 u27_6_0 VSS {0.14f*cscale}
Nsu27_6_1 d27 code6 u27_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu27_6_1 d27 cb6 u27_6_1 VDD pmos_slvt nfin=1 l=21n
Nru27_6_1 u27_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu27_6_1 u27_6_1 VSS {0.14f*cscale}
Nsu28_6_0 d28 code6 u28_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu28_6_0 d28 cb6 u28_6_0 VDD pmos_slvt nfin=1 l=21n
Nru28_6_0 u28_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu28_6_0 u28_6_0 VSS {0.14f*cscale}
Nsu28_6_1 d28 code6 u28_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu28_6_1 d28 cb6 u28_6_1 VDD pmos_slvt nfin=1 l=21n
Nru28_6_1 u28_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu28_6_1 u28_6_1 VSS {0.14f*cscale}
Nsu29_6_0 d29 code6 u29_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu29_6_0 d29 cb6 u29_6_0 VDD pmos_slvt nfin=1 l=21n
Nru29_6_0 u29_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu29_6_0 u29_6_0 VSS {0.14f*cscale}
Nsu29_6_1 d29 code6 u29_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu29_6_1 d29 cb6 u29_6_1 VDD pmos_slvt nfin=1 l=21n
Nru29_6_1 u29_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu29_6_1 u29_6_1 VSS {0.14f*cscale}
Nsu30_6_0 d30 code6 u30_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu30_6_0 d30 cb6 u30_6_0 VDD pmos_slvt nfin=1 l=21n
Nru30_6_0 u30_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu30_6_0 u30_6_0 VSS {0.14f*cscale}
Nsu30_6_1 d30 code6 u30_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu30_6_1 d30 cb6 u30_6_1 VDD pmos_slvt nfin=1 l=21n
Nru30_6_1 u30_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu30_6_1 u30_6_1 VSS {0.14f*cscale}
Nsu31_6_0 d31 code6 u31_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu31_6_0 d31 cb6 u31_6_0 VDD pmos_slvt nfin=1 l=21n
Nru31_6_0 u31_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu31_6_0 u31_6_0 VSS {0.14f*cscale}
Nsu31_6_1 d31 code6 u31_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu31_6_1 d31 cb6 u31_6_1 VDD pmos_slvt nfin=1 l=21n
Nru31_6_1 u31_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu31_6_1 u31_6_1 VSS {0.14f*cscale}
Nsu32_6_0 d32 code6 u32_6_0 VSS nmos_slvt nfin=1 l=21n
Ntu32_6_0 d32 cb6 u32_6_0 VDD pmos_slvt nfin=1 l=21n
Nru32_6_0 u32_6_0 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu32_6_0 u32_6_0 VSS {0.14f*cscale}
Nsu32_6_1 d32 code6 u32_6_1 VSS nmos_slvt nfin=1 l=21n
Ntu32_6_1 d32 cb6 u32_6_1 VDD pmos_slvt nfin=1 l=21n
Nru32_6_1 u32_6_1 cb6 VSS VSS nmos_lvt nfin=1 l=21n
Cuu32_6_1 u32_6_1 VSS {0.14f*cscale}
Nsu1_5_0 d1 code5 u1_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu1_5_0 d1 cb5 u1_5_0 VDD pmos_slvt nfin=1 l=21n
Nru1_5_0 u1_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu1_5_0 u1_5_0 VSS {0.14f*cscale}
Nsu2_5_0 d2 code5 u2_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu2_5_0 d2 cb5 u2_5_0 VDD pmos_slvt nfin=1 l=21n
Nru2_5_0 u2_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu2_5_0 u2_5_0 VSS {0.14f*cscale}
Nsu3_5_0 d3 code5 u3_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu3_5_0 d3 cb5 u3_5_0 VDD pmos_slvt nfin=1 l=21n
Nru3_5_0 u3_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu3_5_0 u3_5_0 VSS {0.14f*cscale}
Nsu4_5_0 d4 code5 u4_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu4_5_0 d4 cb5 u4_5_0 VDD pmos_slvt nfin=1 l=21n
Nru4_5_0 u4_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu4_5_0 u4_5_0 VSS {0.14f*cscale}
Nsu5_5_0 d5 code5 u5_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu5_5_0 d5 cb5 u5_5_0 VDD pmos_slvt nfin=1 l=21n
Nru5_5_0 u5_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu5_5_0 u5_5_0 VSS {0.14f*cscale}
Nsu6_5_0 d6 code5 u6_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu6_5_0 d6 cb5 u6_5_0 VDD pmos_slvt nfin=1 l=21n
Nru6_5_0 u6_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu6_5_0 u6_5_0 VSS {0.14f*cscale}
Nsu7_5_0 d7 code5 u7_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu7_5_0 d7 cb5 u7_5_0 VDD pmos_slvt nfin=1 l=21n
Nru7_5_0 u7_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu7_5_0 u7_5_0 VSS {0.14f*cscale}
Nsu8_5_0 d8 code5 u8_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu8_5_0 d8 cb5 u8_5_0 VDD pmos_slvt nfin=1 l=21n
Nru8_5_0 u8_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu8_5_0 u8_5_0 VSS {0.14f*cscale}
Nsu9_5_0 d9 code5 u9_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu9_5_0 d9 cb5 u9_5_0 VDD pmos_slvt nfin=1 l=21n
Nru9_5_0 u9_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu9_5_0 u9_5_0 VSS {0.14f*cscale}
Nsu10_5_0 d10 code5 u10_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu10_5_0 d10 cb5 u10_5_0 VDD pmos_slvt nfin=1 l=21n
Nru10_5_0 u10_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu10_5_0 u10_5_0 VSS {0.14f*cscale}
Nsu11_5_0 d11 code5 u11_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu11_5_0 d11 cb5 u11_5_0 VDD pmos_slvt nfin=1 l=21n
Nru11_5_0 u11_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu11_5_0 u11_5_0 VSS {0.14f*cscale}
Nsu12_5_0 d12 code5 u12_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu12_5_0 d12 cb5 u12_5_0 VDD pmos_slvt nfin=1 l=21n
Nru12_5_0 u12_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu12_5_0 u12_5_0 VSS {0.14f*cscale}
Nsu13_5_0 d13 code5 u13_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu13_5_0 d13 cb5 u13_5_0 VDD pmos_slvt nfin=1 l=21n
Nru13_5_0 u13_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu13_5_0 u13_5_0 VSS {0.14f*cscale}
Nsu14_5_0 d14 code5 u14_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu14_5_0 d14 cb5 u14_5_0 VDD pmos_slvt nfin=1 l=21n
Nru14_5_0 u14_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu14_5_0 u14_5_0 VSS {0.14f*cscale}
Nsu15_5_0 d15 code5 u15_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu15_5_0 d15 cb5 u15_5_0 VDD pmos_slvt nfin=1 l=21n
Nru15_5_0 u15_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu15_5_0 u15_5_0 VSS {0.14f*cscale}
Nsu16_5_0 d16 code5 u16_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu16_5_0 d16 cb5 u16_5_0 VDD pmos_slvt nfin=1 l=21n
Nru16_5_0 u16_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu16_5_0 u16_5_0 VSS {0.14f*cscale}
Nsu17_5_0 d17 code5 u17_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu17_5_0 d17 cb5 u17_5_0 VDD pmos_slvt nfin=1 l=21n
Nru17_5_0 u17_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu17_5_0 u17_5_0 VSS {0.14f*cscale}
Nsu18_5_0 d18 code5 u18_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu18_5_0 d18 cb5 u18_5_0 VDD pmos_slvt nfin=1 l=21n
Nru18_5_0 u18_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu18_5_0 u18_5_0 VSS {0.14f*cscale}
Nsu19_5_0 d19 code5 u19_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu19_5_0 d19 cb5 u19_5_0 VDD pmos_slvt nfin=1 l=21n
Nru19_5_0 u19_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu19_5_0 u19_5_0 VSS {0.14f*cscale}
Nsu20_5_0 d20 code5 u20_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu20_5_0 d20 cb5 u20_5_0 VDD pmos_slvt nfin=1 l=21n
Nru20_5_0 u20_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu20_5_0 u20_5_0 VSS {0.14f*cscale}
Nsu21_5_0 d21 code5 u21_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu21_5_0 d21 cb5 u21_5_0 VDD pmos_slvt nfin=1 l=21n
Nru21_5_0 u21_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu21_5_0 u21_5_0 VSS {0.14f*cscale}
Nsu22_5_0 d22 code5 u22_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu22_5_0 d22 cb5 u22_5_0 VDD pmos_slvt nfin=1 l=21n
Nru22_5_0 u22_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu22_5_0 u22_5_0 VSS {0.14f*cscale}
Nsu23_5_0 d23 code5 u23_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu23_5_0 d23 cb5 u23_5_0 VDD pmos_slvt nfin=1 l=21n
Nru23_5_0 u23_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu23_5_0 u23_5_0 VSS {0.14f*cscale}
Nsu24_5_0 d24 code5 u24_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu24_5_0 d24 cb5 u24_5_0 VDD pmos_slvt nfin=1 l=21n
Nru24_5_0 u24_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu24_5_0 u24_5_0 VSS {0.14f*cscale}
Nsu25_5_0 d25 code5 u25_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu25_5_0 d25 cb5 u25_5_0 VDD pmos_slvt nfin=1 l=21n
Nru25_5_0 u25_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu25_5_0 u25_5_0 VSS {0.14f*cscale}
Nsu26_5_0 d26 code5 u26_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu26_5_0 d26 cb5 u26_5_0 VDD pmos_slvt nfin=1 l=21n
Nru26_5_0 u26_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu26_5_0 u26_5_0 VSS {0.14f*cscale}
Nsu27_5_0 d27 code5 u27_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu27_5_0 d27 cb5 u27_5_0 VDD pmos_slvt nfin=1 l=21n
Nru27_5_0 u27_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu27_5_0 u27_5_0 VSS {0.14f*cscale}
Nsu28_5_0 d28 code5 u28_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu28_5_0 d28 cb5 u28_5_0 VDD pmos_slvt nfin=1 l=21n
Nru28_5_0 u28_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu28_5_0 u28_5_0 VSS {0.14f*cscale}
Nsu29_5_0 d29 code5 u29_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu29_5_0 d29 cb5 u29_5_0 VDD pmos_slvt nfin=1 l=21n
Nru29_5_0 u29_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu29_5_0 u29_5_0 VSS {0.14f*cscale}
Nsu30_5_0 d30 code5 u30_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu30_5_0 d30 cb5 u30_5_0 VDD pmos_slvt nfin=1 l=21n
Nru30_5_0 u30_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu30_5_0 u30_5_0 VSS {0.14f*cscale}
Nsu31_5_0 d31 code5 u31_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu31_5_0 d31 cb5 u31_5_0 VDD pmos_slvt nfin=1 l=21n
Nru31_5_0 u31_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu31_5_0 u31_5_0 VSS {0.14f*cscale}
Nsu32_5_0 d32 code5 u32_5_0 VSS nmos_slvt nfin=1 l=21n
Ntu32_5_0 d32 cb5 u32_5_0 VDD pmos_slvt nfin=1 l=21n
Nru32_5_0 u32_5_0 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu32_5_0 u32_5_0 VSS {0.14f*cscale}
Nsu1_4_0 d1 code4 u1_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu1_4_0 d1 cb4 u1_4_0 VDD pmos_slvt nfin=1 l=21n
Nru1_4_0 u1_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu1_4_0 u1_4_0 VSS {0.14f*cscale}
Nsu2_4_0 d2 code4 u2_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu2_4_0 d2 cb4 u2_4_0 VDD pmos_slvt nfin=1 l=21n
Nru2_4_0 u2_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu2_4_0 u2_4_0 VSS {0.14f*cscale}
Nsu3_4_0 d3 code4 u3_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu3_4_0 d3 cb4 u3_4_0 VDD pmos_slvt nfin=1 l=21n
Nru3_4_0 u3_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu3_4_0 u3_4_0 VSS {0.14f*cscale}
Nsu4_4_0 d4 code4 u4_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu4_4_0 d4 cb4 u4_4_0 VDD pmos_slvt nfin=1 l=21n
Nru4_4_0 u4_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu4_4_0 u4_4_0 VSS {0.14f*cscale}
Nsu5_4_0 d5 code4 u5_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu5_4_0 d5 cb4 u5_4_0 VDD pmos_slvt nfin=1 l=21n
Nru5_4_0 u5_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu5_4_0 u5_4_0 VSS {0.14f*cscale}
Nsu6_4_0 d6 code4 u6_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu6_4_0 d6 cb4 u6_4_0 VDD pmos_slvt nfin=1 l=21n
Nru6_4_0 u6_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu6_4_0 u6_4_0 VSS {0.14f*cscale}
Nsu7_4_0 d7 code4 u7_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu7_4_0 d7 cb4 u7_4_0 VDD pmos_slvt nfin=1 l=21n
Nru7_4_0 u7_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu7_4_0 u7_4_0 VSS {0.14f*cscale}
Nsu8_4_0 d8 code4 u8_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu8_4_0 d8 cb4 u8_4_0 VDD pmos_slvt nfin=1 l=21n
Nru8_4_0 u8_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu8_4_0 u8_4_0 VSS {0.14f*cscale}
Nsu9_4_0 d9 code4 u9_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu9_4_0 d9 cb4 u9_4_0 VDD pmos_slvt nfin=1 l=21n
Nru9_4_0 u9_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu9_4_0 u9_4_0 VSS {0.14f*cscale}
Nsu10_4_0 d10 code4 u10_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu10_4_0 d10 cb4 u10_4_0 VDD pmos_slvt nfin=1 l=21n
Nru10_4_0 u10_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu10_4_0 u10_4_0 VSS {0.14f*cscale}
Nsu11_4_0 d11 code4 u11_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu11_4_0 d11 cb4 u11_4_0 VDD pmos_slvt nfin=1 l=21n
Nru11_4_0 u11_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu11_4_0 u11_4_0 VSS {0.14f*cscale}
Nsu12_4_0 d12 code4 u12_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu12_4_0 d12 cb4 u12_4_0 VDD pmos_slvt nfin=1 l=21n
Nru12_4_0 u12_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu12_4_0 u12_4_0 VSS {0.14f*cscale}
Nsu13_4_0 d13 code4 u13_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu13_4_0 d13 cb4 u13_4_0 VDD pmos_slvt nfin=1 l=21n
Nru13_4_0 u13_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu13_4_0 u13_4_0 VSS {0.14f*cscale}
Nsu14_4_0 d14 code4 u14_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu14_4_0 d14 cb4 u14_4_0 VDD pmos_slvt nfin=1 l=21n
Nru14_4_0 u14_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu14_4_0 u14_4_0 VSS {0.14f*cscale}
Nsu15_4_0 d15 code4 u15_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu15_4_0 d15 cb4 u15_4_0 VDD pmos_slvt nfin=1 l=21n
Nru15_4_0 u15_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu15_4_0 u15_4_0 VSS {0.14f*cscale}
Nsu16_4_0 d16 code4 u16_4_0 VSS nmos_slvt nfin=1 l=21n
Ntu16_4_0 d16 cb4 u16_4_0 VDD pmos_slvt nfin=1 l=21n
Nru16_4_0 u16_4_0 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu16_4_0 u16_4_0 VSS {0.14f*cscale}
Nsu17_3_0 d17 code3 u17_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu17_3_0 d17 cb3 u17_3_0 VDD pmos_slvt nfin=1 l=21n
Nru17_3_0 u17_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu17_3_0 u17_3_0 VSS {0.14f*cscale}
Nsu18_3_0 d18 code3 u18_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu18_3_0 d18 cb3 u18_3_0 VDD pmos_slvt nfin=1 l=21n
Nru18_3_0 u18_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu18_3_0 u18_3_0 VSS {0.14f*cscale}
Nsu19_3_0 d19 code3 u19_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu19_3_0 d19 cb3 u19_3_0 VDD pmos_slvt nfin=1 l=21n
Nru19_3_0 u19_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu19_3_0 u19_3_0 VSS {0.14f*cscale}
Nsu20_3_0 d20 code3 u20_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu20_3_0 d20 cb3 u20_3_0 VDD pmos_slvt nfin=1 l=21n
Nru20_3_0 u20_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu20_3_0 u20_3_0 VSS {0.14f*cscale}
Nsu21_3_0 d21 code3 u21_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu21_3_0 d21 cb3 u21_3_0 VDD pmos_slvt nfin=1 l=21n
Nru21_3_0 u21_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu21_3_0 u21_3_0 VSS {0.14f*cscale}
Nsu22_3_0 d22 code3 u22_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu22_3_0 d22 cb3 u22_3_0 VDD pmos_slvt nfin=1 l=21n
Nru22_3_0 u22_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu22_3_0 u22_3_0 VSS {0.14f*cscale}
Nsu23_3_0 d23 code3 u23_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu23_3_0 d23 cb3 u23_3_0 VDD pmos_slvt nfin=1 l=21n
Nru23_3_0 u23_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu23_3_0 u23_3_0 VSS {0.14f*cscale}
Nsu24_3_0 d24 code3 u24_3_0 VSS nmos_slvt nfin=1 l=21n
Ntu24_3_0 d24 cb3 u24_3_0 VDD pmos_slvt nfin=1 l=21n
Nru24_3_0 u24_3_0 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu24_3_0 u24_3_0 VSS {0.14f*cscale}
Nsu25_2_0 d25 code2 u25_2_0 VSS nmos_slvt nfin=1 l=21n
Ntu25_2_0 d25 cb2 u25_2_0 VDD pmos_slvt nfin=1 l=21n
Nru25_2_0 u25_2_0 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu25_2_0 u25_2_0 VSS {0.14f*cscale}
Nsu26_2_0 d26 code2 u26_2_0 VSS nmos_slvt nfin=1 l=21n
Ntu26_2_0 d26 cb2 u26_2_0 VDD pmos_slvt nfin=1 l=21n
Nru26_2_0 u26_2_0 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu26_2_0 u26_2_0 VSS {0.14f*cscale}
Nsu27_2_0 d27 code2 u27_2_0 VSS nmos_slvt nfin=1 l=21n
Ntu27_2_0 d27 cb2 u27_2_0 VDD pmos_slvt nfin=1 l=21n
Nru27_2_0 u27_2_0 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu27_2_0 u27_2_0 VSS {0.14f*cscale}
Nsu28_2_0 d28 code2 u28_2_0 VSS nmos_slvt nfin=1 l=21n
Ntu28_2_0 d28 cb2 u28_2_0 VDD pmos_slvt nfin=1 l=21n
Nru28_2_0 u28_2_0 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu28_2_0 u28_2_0 VSS {0.14f*cscale}
Nsu29_1_0 d29 code1 u29_1_0 VSS nmos_slvt nfin=1 l=21n
Ntu29_1_0 d29 cb1 u29_1_0 VDD pmos_slvt nfin=1 l=21n
Nru29_1_0 u29_1_0 cb1 VSS VSS nmos_lvt nfin=1 l=21n
Cuu29_1_0 u29_1_0 VSS {0.14f*cscale}
Nsu30_1_0 d30 code1 u30_1_0 VSS nmos_slvt nfin=1 l=21n
Ntu30_1_0 d30 cb1 u30_1_0 VDD pmos_slvt nfin=1 l=21n
Nru30_1_0 u30_1_0 cb1 VSS VSS nmos_lvt nfin=1 l=21n
Cuu30_1_0 u30_1_0 VSS {0.14f*cscale}
Nsu31_0_0 d31 code0 u31_0_0 VSS nmos_slvt nfin=1 l=21n
Ntu31_0_0 d31 cb0 u31_0_0 VDD pmos_slvt nfin=1 l=21n
Nru31_0_0 u31_0_0 cb0 VSS VSS nmos_lvt nfin=1 l=21n
Cuu31_0_0 u31_0_0 VSS {0.14f*cscale}
* I path: tap inverter, pre-driver, driver
Npi1_p e1 d32 VDD VDD pmos_lvt nfin=4 l=21n
Npi1_n e1 d32 VSS VSS nmos_lvt nfin=3 l=21n
Npi2_p e2 e1 VDD VDD pmos_lvt nfin=13 l=21n
Npi2_n e2 e1 VSS VSS nmos_lvt nfin=10 l=21n
Npi3_p dqs_i e2 VDD VDD pmos_lvt nfin=38 l=21n
Npi3_n dqs_i e2 VSS VSS nmos_lvt nfin=34 l=21n
* Q path: fixed delay inverters from e1, then the same pre-driver and driver
Nqd1_p q1 e1 VDD VDD pmos_lvt nfin=3 l=21n
Nqd1_n q1 e1 VSS VSS nmos_lvt nfin=2 l=21n
Nql1_p ql1 q1 VDD VDD pmos_lvt nfin=2 l=21n
Nql1_n ql1 q1 VSS VSS nmos_lvt nfin=2 l=21n
Nqd2_p q2 q1 VDD VDD pmos_lvt nfin=3 l=21n
Nqd2_n q2 q1 VSS VSS nmos_lvt nfin=2 l=21n
Nql2_p ql2 q2 VDD VDD pmos_lvt nfin=2 l=21n
Nql2_n ql2 q2 VSS VSS nmos_lvt nfin=2 l=21n
Nqd3_p q3 q2 VDD VDD pmos_lvt nfin=3 l=21n
Nqd3_n q3 q2 VSS VSS nmos_lvt nfin=2 l=21n
Nql3_p ql3 q3 VDD VDD pmos_lvt nfin=2 l=21n
Nql3_n ql3 q3 VSS VSS nmos_lvt nfin=2 l=21n
Nqd4_p q4 q3 VDD VDD pmos_lvt nfin=3 l=21n
Nqd4_n q4 q3 VSS VSS nmos_lvt nfin=2 l=21n
Nql4_p ql4 q4 VDD VDD pmos_lvt nfin=2 l=21n
Nql4_n ql4 q4 VSS VSS nmos_lvt nfin=2 l=21n
Nqd5_p q5 q4 VDD VDD pmos_lvt nfin=3 l=21n
Nqd5_n q5 q4 VSS VSS nmos_lvt nfin=2 l=21n
Nql5_p ql5 q5 VDD VDD pmos_lvt nfin=2 l=21n
Nql5_n ql5 q5 VSS VSS nmos_lvt nfin=2 l=21n
Nqd6_p q6 q5 VDD VDD pmos_lvt nfin=3 l=21n
Nqd6_n q6 q5 VSS VSS nmos_lvt nfin=2 l=21n
Nql6_p ql6 q6 VDD VDD pmos_lvt nfin=1 l=21n
Nql6_n ql6 q6 VSS VSS nmos_lvt nfin=1 l=21n
Nqd7_p q7 q6 VDD VDD pmos_lvt nfin=3 l=21n
Nqd7_n q7 q6 VSS VSS nmos_lvt nfin=2 l=21n
Nql7_p ql7 q7 VDD VDD pmos_lvt nfin=1 l=21n
Nql7_n ql7 q7 VSS VSS nmos_lvt nfin=1 l=21n
Nqd8_p q8 q7 VDD VDD pmos_lvt nfin=4 l=21n
Nqd8_n q8 q7 VSS VSS nmos_lvt nfin=3 l=21n
* dummy on q8: the same load as e1 sees from the Q path's first inverter
Nqx_p qx q8 VDD VDD pmos_lvt nfin=3 l=21n
Nqx_n qx q8 VSS VSS nmos_lvt nfin=2 l=21n
Npq2_p f2 q8 VDD VDD pmos_lvt nfin=13 l=21n
Npq2_n f2 q8 VSS VSS nmos_lvt nfin=10 l=21n
Npq3_p dqs_q f2 VDD VDD pmos_lvt nfin=38 l=21n
Npq3_n dqs_q f2 VSS VSS nmos_lvt nfin=34 l=21n
* estimated wire loads
Cw_c0 c0 VSS {0.15f*cscale*wirescale}
Cw_cb0 cb0 VSS {0.15f*cscale*wirescale}
Cw_cb1 cb1 VSS {0.15f*cscale*wirescale}
Cw_cb2 cb2 VSS {0.15f*cscale*wirescale}
Cw_cb3 cb3 VSS {0.15f*cscale*wirescale}
Cw_cb4 cb4 VSS {0.15f*cscale*wirescale}
Cw_cb5 cb5 VSS {0.15f*cscale*wirescale}
Cw_cb6 cb6 VSS {0.15f*cscale*wirescale}
Cw_d1 d1 VSS {0.15f*cscale*wirescale}
Cw_d2 d2 VSS {0.15f*cscale*wirescale}
Cw_d3 d3 VSS {0.15f*cscale*wirescale}
Cw_d4 d4 VSS {0.15f*cscale*wirescale}
Cw_d5 d5 VSS {0.15f*cscale*wirescale}
Cw_d6 d6 VSS {0.15f*cscale*wirescale}
Cw_d7 d7 VSS {0.15f*cscale*wirescale}
Cw_d8 d8 VSS {0.15f*cscale*wirescale}
Cw_d9 d9 VSS {0.15f*cscale*wirescale}
Cw_d10 d10 VSS {0.15f*cscale*wirescale}
Cw_d11 d11 VSS {0.15f*cscale*wirescale}
Cw_d12 d12 VSS {0.15f*cscale*wirescale}
Cw_d13 d13 VSS {0.15f*cscale*wirescale}
Cw_d14 d14 VSS {0.15f*cscale*wirescale}
Cw_d15 d15 VSS {0.15f*cscale*wirescale}
Cw_d16 d16 VSS {0.15f*cscale*wirescale}
Cw_d17 d17 VSS {0.15f*cscale*wirescale}
Cw_d18 d18 VSS {0.15f*cscale*wirescale}
Cw_d19 d19 VSS {0.15f*cscale*wirescale}
Cw_d20 d20 VSS {0.15f*cscale*wirescale}
Cw_d21 d21 VSS {0.15f*cscale*wirescale}
Cw_d22 d22 VSS {0.15f*cscale*wirescale}
Cw_d23 d23 VSS {0.15f*cscale*wirescale}
Cw_d24 d24 VSS {0.15f*cscale*wirescale}
Cw_d25 d25 VSS {0.15f*cscale*wirescale}
Cw_d26 d26 VSS {0.15f*cscale*wirescale}
Cw_d27 d27 VSS {0.15f*cscale*wirescale}
Cw_d28 d28 VSS {0.15f*cscale*wirescale}
Cw_d29 d29 VSS {0.15f*cscale*wirescale}
Cw_d30 d30 VSS {0.15f*cscale*wirescale}
Cw_d31 d31 VSS {0.15f*cscale*wirescale}
Cw_d32 d32 VSS {0.15f*cscale*wirescale}
Cw_e1 e1 VSS {0.15f*cscale*wirescale}
Cw_e2 e2 VSS {0.15f*cscale*wirescale}
Cw_ql1 ql1 VSS {0.15f*cscale*wirescale}
Cw_q1 q1 VSS {0.15f*cscale*wirescale}
Cw_ql2 ql2 VSS {0.15f*cscale*wirescale}
Cw_q2 q2 VSS {0.15f*cscale*wirescale}
Cw_ql3 ql3 VSS {0.15f*cscale*wirescale}
Cw_q3 q3 VSS {0.15f*cscale*wirescale}
Cw_ql4 ql4 VSS {0.15f*cscale*wirescale}
Cw_q4 q4 VSS {0.15f*cscale*wirescale}
Cw_ql5 ql5 VSS {0.15f*cscale*wirescale}
Cw_q5 q5 VSS {0.15f*cscale*wirescale}
Cw_ql6 ql6 VSS {0.15f*cscale*wirescale}
Cw_q6 q6 VSS {0.15f*cscale*wirescale}
Cw_ql7 ql7 VSS {0.15f*cscale*wirescale}
Cw_q7 q7 VSS {0.15f*cscale*wirescale}
Cw_q8 q8 VSS {0.15f*cscale*wirescale}
Cw_qx qx VSS {0.15f*cscale*wirescale}
Cw_f2 f2 VSS {0.15f*cscale*wirescale}
Cw_u1_6_0 u1_6_0 VSS {0.15f*cscale*wirescale}
Cw_u1_6_1 u1_6_1 VSS {0.15f*cscale*wirescale}
Cw_u2_6_0 u2_6_0 VSS {0.15f*cscale*wirescale}
Cw_u2_6_1 u2_6_1 VSS {0.15f*cscale*wirescale}
Cw_u3_6_0 u3_6_0 VSS {0.15f*cscale*wirescale}
Cw_u3_6_1 u3_6_1 VSS {0.15f*cscale*wirescale}
Cw_u4_6_0 u4_6_0 VSS {0.15f*cscale*wirescale}
Cw_u4_6_1 u4_6_1 VSS {0.15f*cscale*wirescale}
Cw_u5_6_0 u5_6_0 VSS {0.15f*cscale*wirescale}
Cw_u5_6_1 u5_6_1 VSS {0.15f*cscale*wirescale}
Cw_u6_6_0 u6_6_0 VSS {0.15f*cscale*wirescale}
Cw_u6_6_1 u6_6_1 VSS {0.15f*cscale*wirescale}
Cw_u7_6_0 u7_6_0 VSS {0.15f*cscale*wirescale}
Cw_u7_6_1 u7_6_1 VSS {0.15f*cscale*wirescale}
Cw_u8_6_0 u8_6_0 VSS {0.15f*cscale*wirescale}
Cw_u8_6_1 u8_6_1 VSS {0.15f*cscale*wirescale}
Cw_u9_6_0 u9_6_0 VSS {0.15f*cscale*wirescale}
Cw_u9_6_1 u9_6_1 VSS {0.15f*cscale*wirescale}
Cw_u10_6_0 u10_6_0 VSS {0.15f*cscale*wirescale}
Cw_u10_6_1 u10_6_1 VSS {0.15f*cscale*wirescale}
Cw_u11_6_0 u11_6_0 VSS {0.15f*cscale*wirescale}
Cw_u11_6_1 u11_6_1 VSS {0.15f*cscale*wirescale}
Cw_u12_6_0 u12_6_0 VSS {0.15f*cscale*wirescale}
Cw_u12_6_1 u12_6_1 VSS {0.15f*cscale*wirescale}
Cw_u13_6_0 u13_6_0 VSS {0.15f*cscale*wirescale}
Cw_u13_6_1 u13_6_1 VSS {0.15f*cscale*wirescale}
Cw_u14_6_0 u14_6_0 VSS {0.15f*cscale*wirescale}
Cw_u14_6_1 u14_6_1 VSS {0.15f*cscale*wirescale}
Cw_u15_6_0 u15_6_0 VSS {0.15f*cscale*wirescale}
Cw_u15_6_1 u15_6_1 VSS {0.15f*cscale*wirescale}
Cw_u16_6_0 u16_6_0 VSS {0.15f*cscale*wirescale}
Cw_u16_6_1 u16_6_1 VSS {0.15f*cscale*wirescale}
Cw_u17_6_0 u17_6_0 VSS {0.15f*cscale*wirescale}
Cw_u17_6_1 u17_6_1 VSS {0.15f*cscale*wirescale}
Cw_u18_6_0 u18_6_0 VSS {0.15f*cscale*wirescale}
Cw_u18_6_1 u18_6_1 VSS {0.15f*cscale*wirescale}
Cw_u19_6_0 u19_6_0 VSS {0.15f*cscale*wirescale}
Cw_u19_6_1 u19_6_1 VSS {0.15f*cscale*wirescale}
Cw_u20_6_0 u20_6_0 VSS {0.15f*cscale*wirescale}
Cw_u20_6_1 u20_6_1 VSS {0.15f*cscale*wirescale}
Cw_u21_6_0 u21_6_0 VSS {0.15f*cscale*wirescale}
Cw_u21_6_1 u21_6_1 VSS {0.15f*cscale*wirescale}
Cw_u22_6_0 u22_6_0 VSS {0.15f*cscale*wirescale}
Cw_u22_6_1 u22_6_1 VSS {0.15f*cscale*wirescale}
Cw_u23_6_0 u23_6_0 VSS {0.15f*cscale*wirescale}
Cw_u23_6_1 u23_6_1 VSS {0.15f*cscale*wirescale}
Cw_u24_6_0 u24_6_0 VSS {0.15f*cscale*wirescale}
Cw_u24_6_1 u24_6_1 VSS {0.15f*cscale*wirescale}
Cw_u25_6_0 u25_6_0 VSS {0.15f*cscale*wirescale}
Cw_u25_6_1 u25_6_1 VSS {0.15f*cscale*wirescale}
Cw_u26_6_0 u26_6_0 VSS {0.15f*cscale*wirescale}
Cw_u26_6_1 u26_6_1 VSS {0.15f*cscale*wirescale}
Cw_u27_6_0 u27_6_0 VSS {0.15f*cscale*wirescale}
Cw_u27_6_1 u27_6_1 VSS {0.15f*cscale*wirescale}
Cw_u28_6_0 u28_6_0 VSS {0.15f*cscale*wirescale}
Cw_u28_6_1 u28_6_1 VSS {0.15f*cscale*wirescale}
Cw_u29_6_0 u29_6_0 VSS {0.15f*cscale*wirescale}
Cw_u29_6_1 u29_6_1 VSS {0.15f*cscale*wirescale}
Cw_u30_6_0 u30_6_0 VSS {0.15f*cscale*wirescale}
Cw_u30_6_1 u30_6_1 VSS {0.15f*cscale*wirescale}
Cw_u31_6_0 u31_6_0 VSS {0.15f*cscale*wirescale}
Cw_u31_6_1 u31_6_1 VSS {0.15f*cscale*wirescale}
Cw_u32_6_0 u32_6_0 VSS {0.15f*cscale*wirescale}
Cw_u32_6_1 u32_6_1 VSS {0.15f*cscale*wirescale}
Cw_u1_5_0 u1_5_0 VSS {0.15f*cscale*wirescale}
Cw_u2_5_0 u2_5_0 VSS {0.15f*cscale*wirescale}
Cw_u3_5_0 u3_5_0 VSS {0.15f*cscale*wirescale}
Cw_u4_5_0 u4_5_0 VSS {0.15f*cscale*wirescale}
Cw_u5_5_0 u5_5_0 VSS {0.15f*cscale*wirescale}
Cw_u6_5_0 u6_5_0 VSS {0.15f*cscale*wirescale}
Cw_u7_5_0 u7_5_0 VSS {0.15f*cscale*wirescale}
Cw_u8_5_0 u8_5_0 VSS {0.15f*cscale*wirescale}
Cw_u9_5_0 u9_5_0 VSS {0.15f*cscale*wirescale}
Cw_u10_5_0 u10_5_0 VSS {0.15f*cscale*wirescale}
Cw_u11_5_0 u11_5_0 VSS {0.15f*cscale*wirescale}
Cw_u12_5_0 u12_5_0 VSS {0.15f*cscale*wirescale}
Cw_u13_5_0 u13_5_0 VSS {0.15f*cscale*wirescale}
Cw_u14_5_0 u14_5_0 VSS {0.15f*cscale*wirescale}
Cw_u15_5_0 u15_5_0 VSS {0.15f*cscale*wirescale}
Cw_u16_5_0 u16_5_0 VSS {0.15f*cscale*wirescale}
Cw_u17_5_0 u17_5_0 VSS {0.15f*cscale*wirescale}
Cw_u18_5_0 u18_5_0 VSS {0.15f*cscale*wirescale}
Cw_u19_5_0 u19_5_0 VSS {0.15f*cscale*wirescale}
Cw_u20_5_0 u20_5_0 VSS {0.15f*cscale*wirescale}
Cw_u21_5_0 u21_5_0 VSS {0.15f*cscale*wirescale}
Cw_u22_5_0 u22_5_0 VSS {0.15f*cscale*wirescale}
Cw_u23_5_0 u23_5_0 VSS {0.15f*cscale*wirescale}
Cw_u24_5_0 u24_5_0 VSS {0.15f*cscale*wirescale}
Cw_u25_5_0 u25_5_0 VSS {0.15f*cscale*wirescale}
Cw_u26_5_0 u26_5_0 VSS {0.15f*cscale*wirescale}
Cw_u27_5_0 u27_5_0 VSS {0.15f*cscale*wirescale}
Cw_u28_5_0 u28_5_0 VSS {0.15f*cscale*wirescale}
Cw_u29_5_0 u29_5_0 VSS {0.15f*cscale*wirescale}
Cw_u30_5_0 u30_5_0 VSS {0.15f*cscale*wirescale}
Cw_u31_5_0 u31_5_0 VSS {0.15f*cscale*wirescale}
Cw_u32_5_0 u32_5_0 VSS {0.15f*cscale*wirescale}
Cw_u1_4_0 u1_4_0 VSS {0.15f*cscale*wirescale}
Cw_u2_4_0 u2_4_0 VSS {0.15f*cscale*wirescale}
Cw_u3_4_0 u3_4_0 VSS {0.15f*cscale*wirescale}
Cw_u4_4_0 u4_4_0 VSS {0.15f*cscale*wirescale}
Cw_u5_4_0 u5_4_0 VSS {0.15f*cscale*wirescale}
Cw_u6_4_0 u6_4_0 VSS {0.15f*cscale*wirescale}
Cw_u7_4_0 u7_4_0 VSS {0.15f*cscale*wirescale}
Cw_u8_4_0 u8_4_0 VSS {0.15f*cscale*wirescale}
Cw_u9_4_0 u9_4_0 VSS {0.15f*cscale*wirescale}
Cw_u10_4_0 u10_4_0 VSS {0.15f*cscale*wirescale}
Cw_u11_4_0 u11_4_0 VSS {0.15f*cscale*wirescale}
Cw_u12_4_0 u12_4_0 VSS {0.15f*cscale*wirescale}
Cw_u13_4_0 u13_4_0 VSS {0.15f*cscale*wirescale}
Cw_u14_4_0 u14_4_0 VSS {0.15f*cscale*wirescale}
Cw_u15_4_0 u15_4_0 VSS {0.15f*cscale*wirescale}
Cw_u16_4_0 u16_4_0 VSS {0.15f*cscale*wirescale}
Cw_u17_3_0 u17_3_0 VSS {0.15f*cscale*wirescale}
Cw_u18_3_0 u18_3_0 VSS {0.15f*cscale*wirescale}
Cw_u19_3_0 u19_3_0 VSS {0.15f*cscale*wirescale}
Cw_u20_3_0 u20_3_0 VSS {0.15f*cscale*wirescale}
Cw_u21_3_0 u21_3_0 VSS {0.15f*cscale*wirescale}
Cw_u22_3_0 u22_3_0 VSS {0.15f*cscale*wirescale}
Cw_u23_3_0 u23_3_0 VSS {0.15f*cscale*wirescale}
Cw_u24_3_0 u24_3_0 VSS {0.15f*cscale*wirescale}
Cw_u25_2_0 u25_2_0 VSS {0.15f*cscale*wirescale}
Cw_u26_2_0 u26_2_0 VSS {0.15f*cscale*wirescale}
Cw_u27_2_0 u27_2_0 VSS {0.15f*cscale*wirescale}
Cw_u28_2_0 u28_2_0 VSS {0.15f*cscale*wirescale}
Cw_u29_1_0 u29_1_0 VSS {0.15f*cscale*wirescale}
Cw_u30_1_0 u30_1_0 VSS {0.15f*cscale*wirescale}
Cw_u31_0_0 u31_0_0 VSS {0.15f*cscale*wirescale}
.ends rx_dline
