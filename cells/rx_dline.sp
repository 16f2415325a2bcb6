* rx_dline: the strobe's delay line (PROVISIONAL netlist while its sizes are tuned; the header is
* rewritten with the final figures). It places DQS_I (dqs_i) by a 7-bit code and gives a second tap
* DQS_Q (dqs_q) a fixed 0.5 UI later. Both outputs have clk's polarity.
* Topology: clk -> input inverter (c0) -> 32 inverters (d1..d32) -> tap (e1) -> I and Q output paths
*   (unchanged). Fine steps: 127 unit loads (bit b owns 2^b), each a transmission gate (nmos_slvt
*   gate en<b>, pmos_slvt gate eb<b>) from chain node d<n> to the unit node u<n>_<b> with Cu =
*   0.14 fF*cscale, and a precharge NMOS (nmos_slvt, gate eb<b>) that holds a disabled unit at its
*   node's shadow s<n>: s<n> is a small inverter (2n/2p lvt) driven by d<n-1> (c0 for n = 1), a copy
*   of d<n>'s level, so that enabling a unit connects a capacitor already at its node's level.
*   Code lines: code<b> -> eb<b> (inverter, strong NMOS) -> en<b> (inverter, strong PMOS): a unit
*   turns on faster than it turns off; sizes follow each bit's load.
*   Placement (one unit of bits 0..4 on each node but d16; bit 5 one and bit 6 two on every node):
*     bit4: d1,3,..,15 and d18,20,..,32   bit3: d2,6,10,14,19,23,27,31   bit2: d4,12,21,29
*     bit1: d8,25   bit0: d17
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
* code drivers
Neb0_p eb0 code0 VDD VDD pmos_lvt nfin=1 l=21n
Neb0_n eb0 code0 VSS VSS nmos_lvt nfin=1 l=21n
Nen0_p en0 eb0 VDD VDD pmos_lvt nfin=1 l=21n
Nen0_n en0 eb0 VSS VSS nmos_lvt nfin=1 l=21n
Neb1_p eb1 code1 VDD VDD pmos_lvt nfin=1 l=21n
Neb1_n eb1 code1 VSS VSS nmos_lvt nfin=2 l=21n
Nen1_p en1 eb1 VDD VDD pmos_lvt nfin=2 l=21n
Nen1_n en1 eb1 VSS VSS nmos_lvt nfin=1 l=21n
Neb2_p eb2 code2 VDD VDD pmos_lvt nfin=2 l=21n
Neb2_n eb2 code2 VSS VSS nmos_lvt nfin=3 l=21n
Nen2_p en2 eb2 VDD VDD pmos_lvt nfin=3 l=21n
Nen2_n en2 eb2 VSS VSS nmos_lvt nfin=2 l=21n
Neb3_p eb3 code3 VDD VDD pmos_lvt nfin=3 l=21n
Neb3_n eb3 code3 VSS VSS nmos_lvt nfin=5 l=21n
Nen3_p en3 eb3 VDD VDD pmos_lvt nfin=5 l=21n
Nen3_n en3 eb3 VSS VSS nmos_lvt nfin=3 l=21n
Neb4_p eb4 code4 VDD VDD pmos_lvt nfin=6 l=21n
Neb4_n eb4 code4 VSS VSS nmos_lvt nfin=9 l=21n
Nen4_p en4 eb4 VDD VDD pmos_lvt nfin=9 l=21n
Nen4_n en4 eb4 VSS VSS nmos_lvt nfin=6 l=21n
Neb5_p eb5 code5 VDD VDD pmos_lvt nfin=10 l=21n
Neb5_n eb5 code5 VSS VSS nmos_lvt nfin=13 l=21n
Nen5_p en5 eb5 VDD VDD pmos_lvt nfin=13 l=21n
Nen5_n en5 eb5 VSS VSS nmos_lvt nfin=10 l=21n
Neb6_p eb6 code6 VDD VDD pmos_lvt nfin=17 l=21n
Neb6_n eb6 code6 VSS VSS nmos_lvt nfin=22 l=21n
Nen6_p en6 eb6 VDD VDD pmos_lvt nfin=22 l=21n
Nen6_n en6 eb6 VSS VSS nmos_lvt nfin=17 l=21n
Nsh1_p s1 c0 VDD VDD pmos_lvt nfin=2 l=21n
Nsh1_n s1 c0 VSS VSS nmos_lvt nfin=2 l=21n
Nsh2_p s2 d1 VDD VDD pmos_lvt nfin=2 l=21n
Nsh2_n s2 d1 VSS VSS nmos_lvt nfin=2 l=21n
Nsh3_p s3 d2 VDD VDD pmos_lvt nfin=2 l=21n
Nsh3_n s3 d2 VSS VSS nmos_lvt nfin=2 l=21n
Nsh4_p s4 d3 VDD VDD pmos_lvt nfin=2 l=21n
Nsh4_n s4 d3 VSS VSS nmos_lvt nfin=2 l=21n
Nsh5_p s5 d4 VDD VDD pmos_lvt nfin=2 l=21n
Nsh5_n s5 d4 VSS VSS nmos_lvt nfin=2 l=21n
Nsh6_p s6 d5 VDD VDD pmos_lvt nfin=2 l=21n
Nsh6_n s6 d5 VSS VSS nmos_lvt nfin=2 l=21n
Nsh7_p s7 d6 VDD VDD pmos_lvt nfin=2 l=21n
Nsh7_n s7 d6 VSS VSS nmos_lvt nfin=2 l=21n
Nsh8_p s8 d7 VDD VDD pmos_lvt nfin=2 l=21n
Nsh8_n s8 d7 VSS VSS nmos_lvt nfin=2 l=21n
Nsh9_p s9 d8 VDD VDD pmos_lvt nfin=2 l=21n
Nsh9_n s9 d8 VSS VSS nmos_lvt nfin=2 l=21n
Nsh10_p s10 d9 VDD VDD pmos_lvt nfin=2 l=21n
Nsh10_n s10 d9 VSS VSS nmos_lvt nfin=2 l=21n
Nsh11_p s11 d10 VDD VDD pmos_lvt nfin=2 l=21n
Nsh11_n s11 d10 VSS VSS nmos_lvt nfin=2 l=21n
Nsh12_p s12 d11 VDD VDD pmos_lvt nfin=2 l=21n
Nsh12_n s12 d11 VSS VSS nmos_lvt nfin=2 l=21n
Nsh13_p s13 d12 VDD VDD pmos_lvt nfin=2 l=21n
Nsh13_n s13 d12 VSS VSS nmos_lvt nfin=2 l=21n
Nsh14_p s14 d13 VDD VDD pmos_lvt nfin=2 l=21n
Nsh14_n s14 d13 VSS VSS nmos_lvt nfin=2 l=21n
Nsh15_p s15 d14 VDD VDD pmos_lvt nfin=2 l=21n
Nsh15_n s15 d14 VSS VSS nmos_lvt nfin=2 l=21n
Nsh16_p s16 d15 VDD VDD pmos_lvt nfin=2 l=21n
Nsh16_n s16 d15 VSS VSS nmos_lvt nfin=2 l=21n
Nsh17_p s17 d16 VDD VDD pmos_lvt nfin=2 l=21n
Nsh17_n s17 d16 VSS VSS nmos_lvt nfin=2 l=21n
Nsh18_p s18 d17 VDD VDD pmos_lvt nfin=2 l=21n
Nsh18_n s18 d17 VSS VSS nmos_lvt nfin=2 l=21n
Nsh19_p s19 d18 VDD VDD pmos_lvt nfin=2 l=21n
Nsh19_n s19 d18 VSS VSS nmos_lvt nfin=2 l=21n
Nsh20_p s20 d19 VDD VDD pmos_lvt nfin=2 l=21n
Nsh20_n s20 d19 VSS VSS nmos_lvt nfin=2 l=21n
Nsh21_p s21 d20 VDD VDD pmos_lvt nfin=2 l=21n
Nsh21_n s21 d20 VSS VSS nmos_lvt nfin=2 l=21n
Nsh22_p s22 d21 VDD VDD pmos_lvt nfin=2 l=21n
Nsh22_n s22 d21 VSS VSS nmos_lvt nfin=2 l=21n
Nsh23_p s23 d22 VDD VDD pmos_lvt nfin=2 l=21n
Nsh23_n s23 d22 VSS VSS nmos_lvt nfin=2 l=21n
Nsh24_p s24 d23 VDD VDD pmos_lvt nfin=2 l=21n
Nsh24_n s24 d23 VSS VSS nmos_lvt nfin=2 l=21n
Nsh25_p s25 d24 VDD VDD pmos_lvt nfin=2 l=21n
Nsh25_n s25 d24 VSS VSS nmos_lvt nfin=2 l=21n
Nsh26_p s26 d25 VDD VDD pmos_lvt nfin=2 l=21n
Nsh26_n s26 d25 VSS VSS nmos_lvt nfin=2 l=21n
Nsh27_p s27 d26 VDD VDD pmos_lvt nfin=2 l=21n
Nsh27_n s27 d26 VSS VSS nmos_lvt nfin=2 l=21n
Nsh28_p s28 d27 VDD VDD pmos_lvt nfin=2 l=21n
Nsh28_n s28 d27 VSS VSS nmos_lvt nfin=2 l=21n
Nsh29_p s29 d28 VDD VDD pmos_lvt nfin=2 l=21n
Nsh29_n s29 d28 VSS VSS nmos_lvt nfin=2 l=21n
Nsh30_p s30 d29 VDD VDD pmos_lvt nfin=2 l=21n
Nsh30_n s30 d29 VSS VSS nmos_lvt nfin=2 l=21n
Nsh31_p s31 d30 VDD VDD pmos_lvt nfin=2 l=21n
Nsh31_n s31 d30 VSS VSS nmos_lvt nfin=2 l=21n
Nsh32_p s32 d31 VDD VDD pmos_lvt nfin=2 l=21n
Nsh32_n s32 d31 VSS VSS nmos_lvt nfin=2 l=21n
* units
Nsu1_6 d1 en6 u1_6 VSS nmos_slvt nfin=2 l=21n
Ntu1_6 d1 eb6 u1_6 VDD pmos_slvt nfin=2 l=21n
Npu1_6 s1 eb6 u1_6 VSS nmos_slvt nfin=2 l=21n
Cuu1_6 u1_6 VSS {2*0.14f*cscale}
Nsu2_6 d2 en6 u2_6 VSS nmos_slvt nfin=2 l=21n
Ntu2_6 d2 eb6 u2_6 VDD pmos_slvt nfin=2 l=21n
Npu2_6 s2 eb6 u2_6 VSS nmos_slvt nfin=2 l=21n
Cuu2_6 u2_6 VSS {2*0.14f*cscale}
Nsu3_6 d3 en6 u3_6 VSS nmos_slvt nfin=2 l=21n
Ntu3_6 d3 eb6 u3_6 VDD pmos_slvt nfin=2 l=21n
Npu3_6 s3 eb6 u3_6 VSS nmos_slvt nfin=2 l=21n
Cuu3_6 u3_6 VSS {2*0.14f*cscale}
Nsu4_6 d4 en6 u4_6 VSS nmos_slvt nfin=2 l=21n
Ntu4_6 d4 eb6 u4_6 VDD pmos_slvt nfin=2 l=21n
Npu4_6 s4 eb6 u4_6 VSS nmos_slvt nfin=2 l=21n
Cuu4_6 u4_6 VSS {2*0.14f*cscale}
Nsu5_6 d5 en6 u5_6 VSS nmos_slvt nfin=2 l=21n
Ntu5_6 d5 eb6 u5_6 VDD pmos_slvt nfin=2 l=21n
Npu5_6 s5 eb6 u5_6 VSS nmos_slvt nfin=2 l=21n
Cuu5_6 u5_6 VSS {2*0.14f*cscale}
Nsu6_6 d6 en6 u6_6 VSS nmos_slvt nfin=2 l=21n
Ntu6_6 d6 eb6 u6_6 VDD pmos_slvt nfin=2 l=21n
Npu6_6 s6 eb6 u6_6 VSS nmos_slvt nfin=2 l=21n
Cuu6_6 u6_6 VSS {2*0.14f*cscale}
Nsu7_6 d7 en6 u7_6 VSS nmos_slvt nfin=2 l=21n
Ntu7_6 d7 eb6 u7_6 VDD pmos_slvt nfin=2 l=21n
Npu7_6 s7 eb6 u7_6 VSS nmos_slvt nfin=2 l=21n
Cuu7_6 u7_6 VSS {2*0.14f*cscale}
Nsu8_6 d8 en6 u8_6 VSS nmos_slvt nfin=2 l=21n
Ntu8_6 d8 eb6 u8_6 VDD pmos_slvt nfin=2 l=21n
Npu8_6 s8 eb6 u8_6 VSS nmos_slvt nfin=2 l=21n
Cuu8_6 u8_6 VSS {2*0.14f*cscale}
Nsu9_6 d9 en6 u9_6 VSS nmos_slvt nfin=2 l=21n
Ntu9_6 d9 eb6 u9_6 VDD pmos_slvt nfin=2 l=21n
Npu9_6 s9 eb6 u9_6 VSS nmos_slvt nfin=2 l=21n
Cuu9_6 u9_6 VSS {2*0.14f*cscale}
Nsu10_6 d10 en6 u10_6 VSS nmos_slvt nfin=2 l=21n
Ntu10_6 d10 eb6 u10_6 VDD pmos_slvt nfin=2 l=21n
Npu10_6 s10 eb6 u10_6 VSS nmos_slvt nfin=2 l=21n
Cuu10_6 u10_6 VSS {2*0.14f*cscale}
Nsu11_6 d11 en6 u11_6 VSS nmos_slvt nfin=2 l=21n
Ntu11_6 d11 eb6 u11_6 VDD pmos_slvt nfin=2 l=21n
Npu11_6 s11 eb6 u11_6 VSS nmos_slvt nfin=2 l=21n
Cuu11_6 u11_6 VSS {2*0.14f*cscale}
Nsu12_6 d12 en6 u12_6 VSS nmos_slvt nfin=2 l=21n
Ntu12_6 d12 eb6 u12_6 VDD pmos_slvt nfin=2 l=21n
Npu12_6 s12 eb6 u12_6 VSS nmos_slvt nfin=2 l=21n
Cuu12_6 u12_6 VSS {2*0.14f*cscale}
Nsu13_6 d13 en6 u13_6 VSS nmos_slvt nfin=2 l=21n
Ntu13_6 d13 eb6 u13_6 VDD pmos_slvt nfin=2 l=21n
Npu13_6 s13 eb6 u13_6 VSS nmos_slvt nfin=2 l=21n
Cuu13_6 u13_6 VSS {2*0.14f*cscale}
Nsu14_6 d14 en6 u14_6 VSS nmos_slvt nfin=2 l=21n
Ntu14_6 d14 eb6 u14_6 VDD pmos_slvt nfin=2 l=21n
Npu14_6 s14 eb6 u14_6 VSS nmos_slvt nfin=2 l=21n
Cuu14_6 u14_6 VSS {2*0.14f*cscale}
Nsu15_6 d15 en6 u15_6 VSS nmos_slvt nfin=2 l=21n
Ntu15_6 d15 eb6 u15_6 VDD pmos_slvt nfin=2 l=21n
Npu15_6 s15 eb6 u15_6 VSS nmos_slvt nfin=2 l=21n
Cuu15_6 u15_6 VSS {2*0.14f*cscale}
Nsu16_6 d16 en6 u16_6 VSS nmos_slvt nfin=2 l=21n
Ntu16_6 d16 eb6 u16_6 VDD pmos_slvt nfin=2 l=21n
Npu16_6 s16 eb6 u16_6 VSS nmos_slvt nfin=2 l=21n
Cuu16_6 u16_6 VSS {2*0.14f*cscale}
Nsu17_6 d17 en6 u17_6 VSS nmos_slvt nfin=2 l=21n
Ntu17_6 d17 eb6 u17_6 VDD pmos_slvt nfin=2 l=21n
Npu17_6 s17 eb6 u17_6 VSS nmos_slvt nfin=2 l=21n
Cuu17_6 u17_6 VSS {2*0.14f*cscale}
Nsu18_6 d18 en6 u18_6 VSS nmos_slvt nfin=2 l=21n
Ntu18_6 d18 eb6 u18_6 VDD pmos_slvt nfin=2 l=21n
Npu18_6 s18 eb6 u18_6 VSS nmos_slvt nfin=2 l=21n
Cuu18_6 u18_6 VSS {2*0.14f*cscale}
Nsu19_6 d19 en6 u19_6 VSS nmos_slvt nfin=2 l=21n
Ntu19_6 d19 eb6 u19_6 VDD pmos_slvt nfin=2 l=21n
Npu19_6 s19 eb6 u19_6 VSS nmos_slvt nfin=2 l=21n
Cuu19_6 u19_6 VSS {2*0.14f*cscale}
Nsu20_6 d20 en6 u20_6 VSS nmos_slvt nfin=2 l=21n
Ntu20_6 d20 eb6 u20_6 VDD pmos_slvt nfin=2 l=21n
Npu20_6 s20 eb6 u20_6 VSS nmos_slvt nfin=2 l=21n
Cuu20_6 u20_6 VSS {2*0.14f*cscale}
Nsu21_6 d21 en6 u21_6 VSS nmos_slvt nfin=2 l=21n
Ntu21_6 d21 eb6 u21_6 VDD pmos_slvt nfin=2 l=21n
Npu21_6 s21 eb6 u21_6 VSS nmos_slvt nfin=2 l=21n
Cuu21_6 u21_6 VSS {2*0.14f*cscale}
Nsu22_6 d22 en6 u22_6 VSS nmos_slvt nfin=2 l=21n
Ntu22_6 d22 eb6 u22_6 VDD pmos_slvt nfin=2 l=21n
Npu22_6 s22 eb6 u22_6 VSS nmos_slvt nfin=2 l=21n
Cuu22_6 u22_6 VSS {2*0.14f*cscale}
Nsu23_6 d23 en6 u23_6 VSS nmos_slvt nfin=2 l=21n
Ntu23_6 d23 eb6 u23_6 VDD pmos_slvt nfin=2 l=21n
Npu23_6 s23 eb6 u23_6 VSS nmos_slvt nfin=2 l=21n
Cuu23_6 u23_6 VSS {2*0.14f*cscale}
Nsu24_6 d24 en6 u24_6 VSS nmos_slvt nfin=2 l=21n
Ntu24_6 d24 eb6 u24_6 VDD pmos_slvt nfin=2 l=21n
Npu24_6 s24 eb6 u24_6 VSS nmos_slvt nfin=2 l=21n
Cuu24_6 u24_6 VSS {2*0.14f*cscale}
Nsu25_6 d25 en6 u25_6 VSS nmos_slvt nfin=2 l=21n
Ntu25_6 d25 eb6 u25_6 VDD pmos_slvt nfin=2 l=21n
Npu25_6 s25 eb6 u25_6 VSS nmos_slvt nfin=2 l=21n
Cuu25_6 u25_6 VSS {2*0.14f*cscale}
Nsu26_6 d26 en6 u26_6 VSS nmos_slvt nfin=2 l=21n
Ntu26_6 d26 eb6 u26_6 VDD pmos_slvt nfin=2 l=21n
Npu26_6 s26 eb6 u26_6 VSS nmos_slvt nfin=2 l=21n
Cuu26_6 u26_6 VSS {2*0.14f*cscale}
Nsu27_6 d27 en6 u27_6 VSS nmos_slvt nfin=2 l=21n
Ntu27_6 d27 eb6 u27_6 VDD pmos_slvt nfin=2 l=21n
Npu27_6 s27 eb6 u27_6 VSS nmos_slvt nfin=2 l=21n
Cuu27_6 u27_6 VSS {2*0.14f*cscale}
Nsu28_6 d28 en6 u28_6 VSS nmos_slvt nfin=2 l=21n
Ntu28_6 d28 eb6 u28_6 VDD pmos_slvt nfin=2 l=21n
Npu28_6 s28 eb6 u28_6 VSS nmos_slvt nfin=2 l=21n
Cuu28_6 u28_6 VSS {2*0.14f*cscale}
Nsu29_6 d29 en6 u29_6 VSS nmos_slvt nfin=2 l=21n
Ntu29_6 d29 eb6 u29_6 VDD pmos_slvt nfin=2 l=21n
Npu29_6 s29 eb6 u29_6 VSS nmos_slvt nfin=2 l=21n
Cuu29_6 u29_6 VSS {2*0.14f*cscale}
Nsu30_6 d30 en6 u30_6 VSS nmos_slvt nfin=2 l=21n
Ntu30_6 d30 eb6 u30_6 VDD pmos_slvt nfin=2 l=21n
Npu30_6 s30 eb6 u30_6 VSS nmos_slvt nfin=2 l=21n
Cuu30_6 u30_6 VSS {2*0.14f*cscale}
Nsu31_6 d31 en6 u31_6 VSS nmos_slvt nfin=2 l=21n
Ntu31_6 d31 eb6 u31_6 VDD pmos_slvt nfin=2 l=21n
Npu31_6 s31 eb6 u31_6 VSS nmos_slvt nfin=2 l=21n
Cuu31_6 u31_6 VSS {2*0.14f*cscale}
Nsu32_6 d32 en6 u32_6 VSS nmos_slvt nfin=2 l=21n
Ntu32_6 d32 eb6 u32_6 VDD pmos_slvt nfin=2 l=21n
Npu32_6 s32 eb6 u32_6 VSS nmos_slvt nfin=2 l=21n
Cuu32_6 u32_6 VSS {2*0.14f*cscale}
Nsu1_5 d1 en5 u1_5 VSS nmos_slvt nfin=1 l=21n
Ntu1_5 d1 eb5 u1_5 VDD pmos_slvt nfin=1 l=21n
Npu1_5 s1 eb5 u1_5 VSS nmos_slvt nfin=1 l=21n
Cuu1_5 u1_5 VSS {0.14f*cscale}
Nsu2_5 d2 en5 u2_5 VSS nmos_slvt nfin=1 l=21n
Ntu2_5 d2 eb5 u2_5 VDD pmos_slvt nfin=1 l=21n
Npu2_5 s2 eb5 u2_5 VSS nmos_slvt nfin=1 l=21n
Cuu2_5 u2_5 VSS {0.14f*cscale}
Nsu3_5 d3 en5 u3_5 VSS nmos_slvt nfin=1 l=21n
Ntu3_5 d3 eb5 u3_5 VDD pmos_slvt nfin=1 l=21n
Npu3_5 s3 eb5 u3_5 VSS nmos_slvt nfin=1 l=21n
Cuu3_5 u3_5 VSS {0.14f*cscale}
Nsu4_5 d4 en5 u4_5 VSS nmos_slvt nfin=1 l=21n
Ntu4_5 d4 eb5 u4_5 VDD pmos_slvt nfin=1 l=21n
Npu4_5 s4 eb5 u4_5 VSS nmos_slvt nfin=1 l=21n
Cuu4_5 u4_5 VSS {0.14f*cscale}
Nsu5_5 d5 en5 u5_5 VSS nmos_slvt nfin=1 l=21n
Ntu5_5 d5 eb5 u5_5 VDD pmos_slvt nfin=1 l=21n
Npu5_5 s5 eb5 u5_5 VSS nmos_slvt nfin=1 l=21n
Cuu5_5 u5_5 VSS {0.14f*cscale}
Nsu6_5 d6 en5 u6_5 VSS nmos_slvt nfin=1 l=21n
Ntu6_5 d6 eb5 u6_5 VDD pmos_slvt nfin=1 l=21n
Npu6_5 s6 eb5 u6_5 VSS nmos_slvt nfin=1 l=21n
Cuu6_5 u6_5 VSS {0.14f*cscale}
Nsu7_5 d7 en5 u7_5 VSS nmos_slvt nfin=1 l=21n
Ntu7_5 d7 eb5 u7_5 VDD pmos_slvt nfin=1 l=21n
Npu7_5 s7 eb5 u7_5 VSS nmos_slvt nfin=1 l=21n
Cuu7_5 u7_5 VSS {0.14f*cscale}
Nsu8_5 d8 en5 u8_5 VSS nmos_slvt nfin=1 l=21n
Ntu8_5 d8 eb5 u8_5 VDD pmos_slvt nfin=1 l=21n
Npu8_5 s8 eb5 u8_5 VSS nmos_slvt nfin=1 l=21n
Cuu8_5 u8_5 VSS {0.14f*cscale}
Nsu9_5 d9 en5 u9_5 VSS nmos_slvt nfin=1 l=21n
Ntu9_5 d9 eb5 u9_5 VDD pmos_slvt nfin=1 l=21n
Npu9_5 s9 eb5 u9_5 VSS nmos_slvt nfin=1 l=21n
Cuu9_5 u9_5 VSS {0.14f*cscale}
Nsu10_5 d10 en5 u10_5 VSS nmos_slvt nfin=1 l=21n
Ntu10_5 d10 eb5 u10_5 VDD pmos_slvt nfin=1 l=21n
Npu10_5 s10 eb5 u10_5 VSS nmos_slvt nfin=1 l=21n
Cuu10_5 u10_5 VSS {0.14f*cscale}
Nsu11_5 d11 en5 u11_5 VSS nmos_slvt nfin=1 l=21n
Ntu11_5 d11 eb5 u11_5 VDD pmos_slvt nfin=1 l=21n
Npu11_5 s11 eb5 u11_5 VSS nmos_slvt nfin=1 l=21n
Cuu11_5 u11_5 VSS {0.14f*cscale}
Nsu12_5 d12 en5 u12_5 VSS nmos_slvt nfin=1 l=21n
Ntu12_5 d12 eb5 u12_5 VDD pmos_slvt nfin=1 l=21n
Npu12_5 s12 eb5 u12_5 VSS nmos_slvt nfin=1 l=21n
Cuu12_5 u12_5 VSS {0.14f*cscale}
Nsu13_5 d13 en5 u13_5 VSS nmos_slvt nfin=1 l=21n
Ntu13_5 d13 eb5 u13_5 VDD pmos_slvt nfin=1 l=21n
Npu13_5 s13 eb5 u13_5 VSS nmos_slvt nfin=1 l=21n
Cuu13_5 u13_5 VSS {0.14f*cscale}
Nsu14_5 d14 en5 u14_5 VSS nmos_slvt nfin=1 l=21n
Ntu14_5 d14 eb5 u14_5 VDD pmos_slvt nfin=1 l=21n
Npu14_5 s14 eb5 u14_5 VSS nmos_slvt nfin=1 l=21n
Cuu14_5 u14_5 VSS {0.14f*cscale}
Nsu15_5 d15 en5 u15_5 VSS nmos_slvt nfin=1 l=21n
Ntu15_5 d15 eb5 u15_5 VDD pmos_slvt nfin=1 l=21n
Npu15_5 s15 eb5 u15_5 VSS nmos_slvt nfin=1 l=21n
Cuu15_5 u15_5 VSS {0.14f*cscale}
Nsu16_5 d16 en5 u16_5 VSS nmos_slvt nfin=1 l=21n
Ntu16_5 d16 eb5 u16_5 VDD pmos_slvt nfin=1 l=21n
Npu16_5 s16 eb5 u16_5 VSS nmos_slvt nfin=1 l=21n
Cuu16_5 u16_5 VSS {0.14f*cscale}
Nsu17_5 d17 en5 u17_5 VSS nmos_slvt nfin=1 l=21n
Ntu17_5 d17 eb5 u17_5 VDD pmos_slvt nfin=1 l=21n
Npu17_5 s17 eb5 u17_5 VSS nmos_slvt nfin=1 l=21n
Cuu17_5 u17_5 VSS {0.14f*cscale}
Nsu18_5 d18 en5 u18_5 VSS nmos_slvt nfin=1 l=21n
Ntu18_5 d18 eb5 u18_5 VDD pmos_slvt nfin=1 l=21n
Npu18_5 s18 eb5 u18_5 VSS nmos_slvt nfin=1 l=21n
Cuu18_5 u18_5 VSS {0.14f*cscale}
Nsu19_5 d19 en5 u19_5 VSS nmos_slvt nfin=1 l=21n
Ntu19_5 d19 eb5 u19_5 VDD pmos_slvt nfin=1 l=21n
Npu19_5 s19 eb5 u19_5 VSS nmos_slvt nfin=1 l=21n
Cuu19_5 u19_5 VSS {0.14f*cscale}
Nsu20_5 d20 en5 u20_5 VSS nmos_slvt nfin=1 l=21n
Ntu20_5 d20 eb5 u20_5 VDD pmos_slvt nfin=1 l=21n
Npu20_5 s20 eb5 u20_5 VSS nmos_slvt nfin=1 l=21n
Cuu20_5 u20_5 VSS {0.14f*cscale}
Nsu21_5 d21 en5 u21_5 VSS nmos_slvt nfin=1 l=21n
Ntu21_5 d21 eb5 u21_5 VDD pmos_slvt nfin=1 l=21n
Npu21_5 s21 eb5 u21_5 VSS nmos_slvt nfin=1 l=21n
Cuu21_5 u21_5 VSS {0.14f*cscale}
Nsu22_5 d22 en5 u22_5 VSS nmos_slvt nfin=1 l=21n
Ntu22_5 d22 eb5 u22_5 VDD pmos_slvt nfin=1 l=21n
Npu22_5 s22 eb5 u22_5 VSS nmos_slvt nfin=1 l=21n
Cuu22_5 u22_5 VSS {0.14f*cscale}
Nsu23_5 d23 en5 u23_5 VSS nmos_slvt nfin=1 l=21n
Ntu23_5 d23 eb5 u23_5 VDD pmos_slvt nfin=1 l=21n
Npu23_5 s23 eb5 u23_5 VSS nmos_slvt nfin=1 l=21n
Cuu23_5 u23_5 VSS {0.14f*cscale}
Nsu24_5 d24 en5 u24_5 VSS nmos_slvt nfin=1 l=21n
Ntu24_5 d24 eb5 u24_5 VDD pmos_slvt nfin=1 l=21n
Npu24_5 s24 eb5 u24_5 VSS nmos_slvt nfin=1 l=21n
Cuu24_5 u24_5 VSS {0.14f*cscale}
Nsu25_5 d25 en5 u25_5 VSS nmos_slvt nfin=1 l=21n
Ntu25_5 d25 eb5 u25_5 VDD pmos_slvt nfin=1 l=21n
Npu25_5 s25 eb5 u25_5 VSS nmos_slvt nfin=1 l=21n
Cuu25_5 u25_5 VSS {0.14f*cscale}
Nsu26_5 d26 en5 u26_5 VSS nmos_slvt nfin=1 l=21n
Ntu26_5 d26 eb5 u26_5 VDD pmos_slvt nfin=1 l=21n
Npu26_5 s26 eb5 u26_5 VSS nmos_slvt nfin=1 l=21n
Cuu26_5 u26_5 VSS {0.14f*cscale}
Nsu27_5 d27 en5 u27_5 VSS nmos_slvt nfin=1 l=21n
Ntu27_5 d27 eb5 u27_5 VDD pmos_slvt nfin=1 l=21n
Npu27_5 s27 eb5 u27_5 VSS nmos_slvt nfin=1 l=21n
Cuu27_5 u27_5 VSS {0.14f*cscale}
Nsu28_5 d28 en5 u28_5 VSS nmos_slvt nfin=1 l=21n
Ntu28_5 d28 eb5 u28_5 VDD pmos_slvt nfin=1 l=21n
Npu28_5 s28 eb5 u28_5 VSS nmos_slvt nfin=1 l=21n
Cuu28_5 u28_5 VSS {0.14f*cscale}
Nsu29_5 d29 en5 u29_5 VSS nmos_slvt nfin=1 l=21n
Ntu29_5 d29 eb5 u29_5 VDD pmos_slvt nfin=1 l=21n
Npu29_5 s29 eb5 u29_5 VSS nmos_slvt nfin=1 l=21n
Cuu29_5 u29_5 VSS {0.14f*cscale}
Nsu30_5 d30 en5 u30_5 VSS nmos_slvt nfin=1 l=21n
Ntu30_5 d30 eb5 u30_5 VDD pmos_slvt nfin=1 l=21n
Npu30_5 s30 eb5 u30_5 VSS nmos_slvt nfin=1 l=21n
Cuu30_5 u30_5 VSS {0.14f*cscale}
Nsu31_5 d31 en5 u31_5 VSS nmos_slvt nfin=1 l=21n
Ntu31_5 d31 eb5 u31_5 VDD pmos_slvt nfin=1 l=21n
Npu31_5 s31 eb5 u31_5 VSS nmos_slvt nfin=1 l=21n
Cuu31_5 u31_5 VSS {0.14f*cscale}
Nsu32_5 d32 en5 u32_5 VSS nmos_slvt nfin=1 l=21n
Ntu32_5 d32 eb5 u32_5 VDD pmos_slvt nfin=1 l=21n
Npu32_5 s32 eb5 u32_5 VSS nmos_slvt nfin=1 l=21n
Cuu32_5 u32_5 VSS {0.14f*cscale}
Nsu1_4 d1 en4 u1_4 VSS nmos_slvt nfin=1 l=21n
Ntu1_4 d1 eb4 u1_4 VDD pmos_slvt nfin=1 l=21n
Npu1_4 s1 eb4 u1_4 VSS nmos_slvt nfin=1 l=21n
Cuu1_4 u1_4 VSS {0.14f*cscale}
Nsu3_4 d3 en4 u3_4 VSS nmos_slvt nfin=1 l=21n
Ntu3_4 d3 eb4 u3_4 VDD pmos_slvt nfin=1 l=21n
Npu3_4 s3 eb4 u3_4 VSS nmos_slvt nfin=1 l=21n
Cuu3_4 u3_4 VSS {0.14f*cscale}
Nsu5_4 d5 en4 u5_4 VSS nmos_slvt nfin=1 l=21n
Ntu5_4 d5 eb4 u5_4 VDD pmos_slvt nfin=1 l=21n
Npu5_4 s5 eb4 u5_4 VSS nmos_slvt nfin=1 l=21n
Cuu5_4 u5_4 VSS {0.14f*cscale}
Nsu7_4 d7 en4 u7_4 VSS nmos_slvt nfin=1 l=21n
Ntu7_4 d7 eb4 u7_4 VDD pmos_slvt nfin=1 l=21n
Npu7_4 s7 eb4 u7_4 VSS nmos_slvt nfin=1 l=21n
Cuu7_4 u7_4 VSS {0.14f*cscale}
Nsu9_4 d9 en4 u9_4 VSS nmos_slvt nfin=1 l=21n
Ntu9_4 d9 eb4 u9_4 VDD pmos_slvt nfin=1 l=21n
Npu9_4 s9 eb4 u9_4 VSS nmos_slvt nfin=1 l=21n
Cuu9_4 u9_4 VSS {0.14f*cscale}
Nsu11_4 d11 en4 u11_4 VSS nmos_slvt nfin=1 l=21n
Ntu11_4 d11 eb4 u11_4 VDD pmos_slvt nfin=1 l=21n
Npu11_4 s11 eb4 u11_4 VSS nmos_slvt nfin=1 l=21n
Cuu11_4 u11_4 VSS {0.14f*cscale}
Nsu13_4 d13 en4 u13_4 VSS nmos_slvt nfin=1 l=21n
Ntu13_4 d13 eb4 u13_4 VDD pmos_slvt nfin=1 l=21n
Npu13_4 s13 eb4 u13_4 VSS nmos_slvt nfin=1 l=21n
Cuu13_4 u13_4 VSS {0.14f*cscale}
Nsu15_4 d15 en4 u15_4 VSS nmos_slvt nfin=1 l=21n
Ntu15_4 d15 eb4 u15_4 VDD pmos_slvt nfin=1 l=21n
Npu15_4 s15 eb4 u15_4 VSS nmos_slvt nfin=1 l=21n
Cuu15_4 u15_4 VSS {0.14f*cscale}
Nsu18_4 d18 en4 u18_4 VSS nmos_slvt nfin=1 l=21n
Ntu18_4 d18 eb4 u18_4 VDD pmos_slvt nfin=1 l=21n
Npu18_4 s18 eb4 u18_4 VSS nmos_slvt nfin=1 l=21n
Cuu18_4 u18_4 VSS {0.14f*cscale}
Nsu20_4 d20 en4 u20_4 VSS nmos_slvt nfin=1 l=21n
Ntu20_4 d20 eb4 u20_4 VDD pmos_slvt nfin=1 l=21n
Npu20_4 s20 eb4 u20_4 VSS nmos_slvt nfin=1 l=21n
Cuu20_4 u20_4 VSS {0.14f*cscale}
Nsu22_4 d22 en4 u22_4 VSS nmos_slvt nfin=1 l=21n
Ntu22_4 d22 eb4 u22_4 VDD pmos_slvt nfin=1 l=21n
Npu22_4 s22 eb4 u22_4 VSS nmos_slvt nfin=1 l=21n
Cuu22_4 u22_4 VSS {0.14f*cscale}
Nsu24_4 d24 en4 u24_4 VSS nmos_slvt nfin=1 l=21n
Ntu24_4 d24 eb4 u24_4 VDD pmos_slvt nfin=1 l=21n
Npu24_4 s24 eb4 u24_4 VSS nmos_slvt nfin=1 l=21n
Cuu24_4 u24_4 VSS {0.14f*cscale}
Nsu26_4 d26 en4 u26_4 VSS nmos_slvt nfin=1 l=21n
Ntu26_4 d26 eb4 u26_4 VDD pmos_slvt nfin=1 l=21n
Npu26_4 s26 eb4 u26_4 VSS nmos_slvt nfin=1 l=21n
Cuu26_4 u26_4 VSS {0.14f*cscale}
Nsu28_4 d28 en4 u28_4 VSS nmos_slvt nfin=1 l=21n
Ntu28_4 d28 eb4 u28_4 VDD pmos_slvt nfin=1 l=21n
Npu28_4 s28 eb4 u28_4 VSS nmos_slvt nfin=1 l=21n
Cuu28_4 u28_4 VSS {0.14f*cscale}
Nsu30_4 d30 en4 u30_4 VSS nmos_slvt nfin=1 l=21n
Ntu30_4 d30 eb4 u30_4 VDD pmos_slvt nfin=1 l=21n
Npu30_4 s30 eb4 u30_4 VSS nmos_slvt nfin=1 l=21n
Cuu30_4 u30_4 VSS {0.14f*cscale}
Nsu32_4 d32 en4 u32_4 VSS nmos_slvt nfin=1 l=21n
Ntu32_4 d32 eb4 u32_4 VDD pmos_slvt nfin=1 l=21n
Npu32_4 s32 eb4 u32_4 VSS nmos_slvt nfin=1 l=21n
Cuu32_4 u32_4 VSS {0.14f*cscale}
Nsu2_3 d2 en3 u2_3 VSS nmos_slvt nfin=1 l=21n
Ntu2_3 d2 eb3 u2_3 VDD pmos_slvt nfin=1 l=21n
Npu2_3 s2 eb3 u2_3 VSS nmos_slvt nfin=1 l=21n
Cuu2_3 u2_3 VSS {0.14f*cscale}
Nsu6_3 d6 en3 u6_3 VSS nmos_slvt nfin=1 l=21n
Ntu6_3 d6 eb3 u6_3 VDD pmos_slvt nfin=1 l=21n
Npu6_3 s6 eb3 u6_3 VSS nmos_slvt nfin=1 l=21n
Cuu6_3 u6_3 VSS {0.14f*cscale}
Nsu10_3 d10 en3 u10_3 VSS nmos_slvt nfin=1 l=21n
Ntu10_3 d10 eb3 u10_3 VDD pmos_slvt nfin=1 l=21n
Npu10_3 s10 eb3 u10_3 VSS nmos_slvt nfin=1 l=21n
Cuu10_3 u10_3 VSS {0.14f*cscale}
Nsu14_3 d14 en3 u14_3 VSS nmos_slvt nfin=1 l=21n
Ntu14_3 d14 eb3 u14_3 VDD pmos_slvt nfin=1 l=21n
Npu14_3 s14 eb3 u14_3 VSS nmos_slvt nfin=1 l=21n
Cuu14_3 u14_3 VSS {0.14f*cscale}
Nsu19_3 d19 en3 u19_3 VSS nmos_slvt nfin=1 l=21n
Ntu19_3 d19 eb3 u19_3 VDD pmos_slvt nfin=1 l=21n
Npu19_3 s19 eb3 u19_3 VSS nmos_slvt nfin=1 l=21n
Cuu19_3 u19_3 VSS {0.14f*cscale}
Nsu23_3 d23 en3 u23_3 VSS nmos_slvt nfin=1 l=21n
Ntu23_3 d23 eb3 u23_3 VDD pmos_slvt nfin=1 l=21n
Npu23_3 s23 eb3 u23_3 VSS nmos_slvt nfin=1 l=21n
Cuu23_3 u23_3 VSS {0.14f*cscale}
Nsu27_3 d27 en3 u27_3 VSS nmos_slvt nfin=1 l=21n
Ntu27_3 d27 eb3 u27_3 VDD pmos_slvt nfin=1 l=21n
Npu27_3 s27 eb3 u27_3 VSS nmos_slvt nfin=1 l=21n
Cuu27_3 u27_3 VSS {0.14f*cscale}
Nsu31_3 d31 en3 u31_3 VSS nmos_slvt nfin=1 l=21n
Ntu31_3 d31 eb3 u31_3 VDD pmos_slvt nfin=1 l=21n
Npu31_3 s31 eb3 u31_3 VSS nmos_slvt nfin=1 l=21n
Cuu31_3 u31_3 VSS {0.14f*cscale}
Nsu4_2 d4 en2 u4_2 VSS nmos_slvt nfin=1 l=21n
Ntu4_2 d4 eb2 u4_2 VDD pmos_slvt nfin=1 l=21n
Npu4_2 s4 eb2 u4_2 VSS nmos_slvt nfin=1 l=21n
Cuu4_2 u4_2 VSS {0.14f*cscale}
Nsu12_2 d12 en2 u12_2 VSS nmos_slvt nfin=1 l=21n
Ntu12_2 d12 eb2 u12_2 VDD pmos_slvt nfin=1 l=21n
Npu12_2 s12 eb2 u12_2 VSS nmos_slvt nfin=1 l=21n
Cuu12_2 u12_2 VSS {0.14f*cscale}
Nsu21_2 d21 en2 u21_2 VSS nmos_slvt nfin=1 l=21n
Ntu21_2 d21 eb2 u21_2 VDD pmos_slvt nfin=1 l=21n
Npu21_2 s21 eb2 u21_2 VSS nmos_slvt nfin=1 l=21n
Cuu21_2 u21_2 VSS {0.14f*cscale}
Nsu29_2 d29 en2 u29_2 VSS nmos_slvt nfin=1 l=21n
Ntu29_2 d29 eb2 u29_2 VDD pmos_slvt nfin=1 l=21n
Npu29_2 s29 eb2 u29_2 VSS nmos_slvt nfin=1 l=21n
Cuu29_2 u29_2 VSS {0.14f*cscale}
Nsu8_1 d8 en1 u8_1 VSS nmos_slvt nfin=1 l=21n
Ntu8_1 d8 eb1 u8_1 VDD pmos_slvt nfin=1 l=21n
Npu8_1 s8 eb1 u8_1 VSS nmos_slvt nfin=1 l=21n
Cuu8_1 u8_1 VSS {0.14f*cscale}
Nsu25_1 d25 en1 u25_1 VSS nmos_slvt nfin=1 l=21n
Ntu25_1 d25 eb1 u25_1 VDD pmos_slvt nfin=1 l=21n
Npu25_1 s25 eb1 u25_1 VSS nmos_slvt nfin=1 l=21n
Cuu25_1 u25_1 VSS {0.14f*cscale}
Nsu17_0 d17 en0 u17_0 VSS nmos_slvt nfin=1 l=21n
Ntu17_0 d17 eb0 u17_0 VDD pmos_slvt nfin=1 l=21n
Npu17_0 s17 eb0 u17_0 VSS nmos_slvt nfin=1 l=21n
Cuu17_0 u17_0 VSS {0.14f*cscale}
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
Cw_en0 en0 VSS {0.15f*cscale*wirescale}
Cw_eb0 eb0 VSS {0.15f*cscale*wirescale}
Cw_en1 en1 VSS {0.15f*cscale*wirescale}
Cw_eb1 eb1 VSS {0.15f*cscale*wirescale}
Cw_en2 en2 VSS {0.15f*cscale*wirescale}
Cw_eb2 eb2 VSS {0.15f*cscale*wirescale}
Cw_en3 en3 VSS {0.15f*cscale*wirescale}
Cw_eb3 eb3 VSS {0.15f*cscale*wirescale}
Cw_en4 en4 VSS {0.15f*cscale*wirescale}
Cw_eb4 eb4 VSS {0.15f*cscale*wirescale}
Cw_en5 en5 VSS {0.15f*cscale*wirescale}
Cw_eb5 eb5 VSS {0.15f*cscale*wirescale}
Cw_en6 en6 VSS {0.15f*cscale*wirescale}
Cw_eb6 eb6 VSS {0.15f*cscale*wirescale}
Cw_s1 s1 VSS {0.15f*cscale*wirescale}
Cw_s2 s2 VSS {0.15f*cscale*wirescale}
Cw_s3 s3 VSS {0.15f*cscale*wirescale}
Cw_s4 s4 VSS {0.15f*cscale*wirescale}
Cw_s5 s5 VSS {0.15f*cscale*wirescale}
Cw_s6 s6 VSS {0.15f*cscale*wirescale}
Cw_s7 s7 VSS {0.15f*cscale*wirescale}
Cw_s8 s8 VSS {0.15f*cscale*wirescale}
Cw_s9 s9 VSS {0.15f*cscale*wirescale}
Cw_s10 s10 VSS {0.15f*cscale*wirescale}
Cw_s11 s11 VSS {0.15f*cscale*wirescale}
Cw_s12 s12 VSS {0.15f*cscale*wirescale}
Cw_s13 s13 VSS {0.15f*cscale*wirescale}
Cw_s14 s14 VSS {0.15f*cscale*wirescale}
Cw_s15 s15 VSS {0.15f*cscale*wirescale}
Cw_s16 s16 VSS {0.15f*cscale*wirescale}
Cw_s17 s17 VSS {0.15f*cscale*wirescale}
Cw_s18 s18 VSS {0.15f*cscale*wirescale}
Cw_s19 s19 VSS {0.15f*cscale*wirescale}
Cw_s20 s20 VSS {0.15f*cscale*wirescale}
Cw_s21 s21 VSS {0.15f*cscale*wirescale}
Cw_s22 s22 VSS {0.15f*cscale*wirescale}
Cw_s23 s23 VSS {0.15f*cscale*wirescale}
Cw_s24 s24 VSS {0.15f*cscale*wirescale}
Cw_s25 s25 VSS {0.15f*cscale*wirescale}
Cw_s26 s26 VSS {0.15f*cscale*wirescale}
Cw_s27 s27 VSS {0.15f*cscale*wirescale}
Cw_s28 s28 VSS {0.15f*cscale*wirescale}
Cw_s29 s29 VSS {0.15f*cscale*wirescale}
Cw_s30 s30 VSS {0.15f*cscale*wirescale}
Cw_s31 s31 VSS {0.15f*cscale*wirescale}
Cw_s32 s32 VSS {0.15f*cscale*wirescale}
Cw_u1_6 u1_6 VSS {2*0.15f*cscale*wirescale}
Cw_u2_6 u2_6 VSS {2*0.15f*cscale*wirescale}
Cw_u3_6 u3_6 VSS {2*0.15f*cscale*wirescale}
Cw_u4_6 u4_6 VSS {2*0.15f*cscale*wirescale}
Cw_u5_6 u5_6 VSS {2*0.15f*cscale*wirescale}
Cw_u6_6 u6_6 VSS {2*0.15f*cscale*wirescale}
Cw_u7_6 u7_6 VSS {2*0.15f*cscale*wirescale}
Cw_u8_6 u8_6 VSS {2*0.15f*cscale*wirescale}
Cw_u9_6 u9_6 VSS {2*0.15f*cscale*wirescale}
Cw_u10_6 u10_6 VSS {2*0.15f*cscale*wirescale}
Cw_u11_6 u11_6 VSS {2*0.15f*cscale*wirescale}
Cw_u12_6 u12_6 VSS {2*0.15f*cscale*wirescale}
Cw_u13_6 u13_6 VSS {2*0.15f*cscale*wirescale}
Cw_u14_6 u14_6 VSS {2*0.15f*cscale*wirescale}
Cw_u15_6 u15_6 VSS {2*0.15f*cscale*wirescale}
Cw_u16_6 u16_6 VSS {2*0.15f*cscale*wirescale}
Cw_u17_6 u17_6 VSS {2*0.15f*cscale*wirescale}
Cw_u18_6 u18_6 VSS {2*0.15f*cscale*wirescale}
Cw_u19_6 u19_6 VSS {2*0.15f*cscale*wirescale}
Cw_u20_6 u20_6 VSS {2*0.15f*cscale*wirescale}
Cw_u21_6 u21_6 VSS {2*0.15f*cscale*wirescale}
Cw_u22_6 u22_6 VSS {2*0.15f*cscale*wirescale}
Cw_u23_6 u23_6 VSS {2*0.15f*cscale*wirescale}
Cw_u24_6 u24_6 VSS {2*0.15f*cscale*wirescale}
Cw_u25_6 u25_6 VSS {2*0.15f*cscale*wirescale}
Cw_u26_6 u26_6 VSS {2*0.15f*cscale*wirescale}
Cw_u27_6 u27_6 VSS {2*0.15f*cscale*wirescale}
Cw_u28_6 u28_6 VSS {2*0.15f*cscale*wirescale}
Cw_u29_6 u29_6 VSS {2*0.15f*cscale*wirescale}
Cw_u30_6 u30_6 VSS {2*0.15f*cscale*wirescale}
Cw_u31_6 u31_6 VSS {2*0.15f*cscale*wirescale}
Cw_u32_6 u32_6 VSS {2*0.15f*cscale*wirescale}
Cw_u1_5 u1_5 VSS {0.15f*cscale*wirescale}
Cw_u2_5 u2_5 VSS {0.15f*cscale*wirescale}
Cw_u3_5 u3_5 VSS {0.15f*cscale*wirescale}
Cw_u4_5 u4_5 VSS {0.15f*cscale*wirescale}
Cw_u5_5 u5_5 VSS {0.15f*cscale*wirescale}
Cw_u6_5 u6_5 VSS {0.15f*cscale*wirescale}
Cw_u7_5 u7_5 VSS {0.15f*cscale*wirescale}
Cw_u8_5 u8_5 VSS {0.15f*cscale*wirescale}
Cw_u9_5 u9_5 VSS {0.15f*cscale*wirescale}
Cw_u10_5 u10_5 VSS {0.15f*cscale*wirescale}
Cw_u11_5 u11_5 VSS {0.15f*cscale*wirescale}
Cw_u12_5 u12_5 VSS {0.15f*cscale*wirescale}
Cw_u13_5 u13_5 VSS {0.15f*cscale*wirescale}
Cw_u14_5 u14_5 VSS {0.15f*cscale*wirescale}
Cw_u15_5 u15_5 VSS {0.15f*cscale*wirescale}
Cw_u16_5 u16_5 VSS {0.15f*cscale*wirescale}
Cw_u17_5 u17_5 VSS {0.15f*cscale*wirescale}
Cw_u18_5 u18_5 VSS {0.15f*cscale*wirescale}
Cw_u19_5 u19_5 VSS {0.15f*cscale*wirescale}
Cw_u20_5 u20_5 VSS {0.15f*cscale*wirescale}
Cw_u21_5 u21_5 VSS {0.15f*cscale*wirescale}
Cw_u22_5 u22_5 VSS {0.15f*cscale*wirescale}
Cw_u23_5 u23_5 VSS {0.15f*cscale*wirescale}
Cw_u24_5 u24_5 VSS {0.15f*cscale*wirescale}
Cw_u25_5 u25_5 VSS {0.15f*cscale*wirescale}
Cw_u26_5 u26_5 VSS {0.15f*cscale*wirescale}
Cw_u27_5 u27_5 VSS {0.15f*cscale*wirescale}
Cw_u28_5 u28_5 VSS {0.15f*cscale*wirescale}
Cw_u29_5 u29_5 VSS {0.15f*cscale*wirescale}
Cw_u30_5 u30_5 VSS {0.15f*cscale*wirescale}
Cw_u31_5 u31_5 VSS {0.15f*cscale*wirescale}
Cw_u32_5 u32_5 VSS {0.15f*cscale*wirescale}
Cw_u1_4 u1_4 VSS {0.15f*cscale*wirescale}
Cw_u3_4 u3_4 VSS {0.15f*cscale*wirescale}
Cw_u5_4 u5_4 VSS {0.15f*cscale*wirescale}
Cw_u7_4 u7_4 VSS {0.15f*cscale*wirescale}
Cw_u9_4 u9_4 VSS {0.15f*cscale*wirescale}
Cw_u11_4 u11_4 VSS {0.15f*cscale*wirescale}
Cw_u13_4 u13_4 VSS {0.15f*cscale*wirescale}
Cw_u15_4 u15_4 VSS {0.15f*cscale*wirescale}
Cw_u18_4 u18_4 VSS {0.15f*cscale*wirescale}
Cw_u20_4 u20_4 VSS {0.15f*cscale*wirescale}
Cw_u22_4 u22_4 VSS {0.15f*cscale*wirescale}
Cw_u24_4 u24_4 VSS {0.15f*cscale*wirescale}
Cw_u26_4 u26_4 VSS {0.15f*cscale*wirescale}
Cw_u28_4 u28_4 VSS {0.15f*cscale*wirescale}
Cw_u30_4 u30_4 VSS {0.15f*cscale*wirescale}
Cw_u32_4 u32_4 VSS {0.15f*cscale*wirescale}
Cw_u2_3 u2_3 VSS {0.15f*cscale*wirescale}
Cw_u6_3 u6_3 VSS {0.15f*cscale*wirescale}
Cw_u10_3 u10_3 VSS {0.15f*cscale*wirescale}
Cw_u14_3 u14_3 VSS {0.15f*cscale*wirescale}
Cw_u19_3 u19_3 VSS {0.15f*cscale*wirescale}
Cw_u23_3 u23_3 VSS {0.15f*cscale*wirescale}
Cw_u27_3 u27_3 VSS {0.15f*cscale*wirescale}
Cw_u31_3 u31_3 VSS {0.15f*cscale*wirescale}
Cw_u4_2 u4_2 VSS {0.15f*cscale*wirescale}
Cw_u12_2 u12_2 VSS {0.15f*cscale*wirescale}
Cw_u21_2 u21_2 VSS {0.15f*cscale*wirescale}
Cw_u29_2 u29_2 VSS {0.15f*cscale*wirescale}
Cw_u8_1 u8_1 VSS {0.15f*cscale*wirescale}
Cw_u25_1 u25_1 VSS {0.15f*cscale*wirescale}
Cw_u17_0 u17_0 VSS {0.15f*cscale*wirescale}
.ends rx_dline
