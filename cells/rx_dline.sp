* rx_dline: the strobe's delay line. It places DQS_I (dqs_i) by a 7-bit code and gives a second tap
* DQS_Q (dqs_q) a fixed 0.5 UI (41.67 ps at tt) later. Both outputs have the same polarity as clk (a
* rising clk edge gives a rising dqs_i and dqs_q edge).
*
* Topology (pre-layout, schematic):
*   clk -> input inverter -> 32 identical inverters (nodes d1..d32) -> tap inverter (e1)
*          -> I path: pre-driver, driver -> dqs_i
*          -> Q path: 8 fixed inverters (q1..q8) -> the same pre-driver and driver -> dqs_q
*   Fine steps are switched loads: 127 identical unit loads, each a transmission gate (nmos_slvt 1 fin,
*   gate code<b>; pmos_slvt 1 fin, gate cb<b>) from a chain node to a unit capacitor Cu, and a reset
*   NMOS (gate cb<b>) that holds a disabled unit's capacitor at VSS. Bit b owns 2^b units (binary
*   weights by unit count, so every weight is an exact multiple of one unit, wire load included).
*   cb<b> is the inverted code<b> from a small inverter in the cell. Placement on the 32 nodes:
*   In this netlist the units of one bit on one node are merged: k identical units in parallel on
*   the same chain node and the same code<b>/cb<b> lines are one unit u<node>_<bit> of k fins in
*   each of its three devices, with k Cu and k wire loads (0.15 fF * cscale * wirescale each). Every
*   unit capacitor node of such a group sits between the same three nets through identical devices,
*   so the k nodes carry the same voltage at every instant and tying them together changes no
*   current (BSIM-CMG's currents and charges scale with nfin). Only bit6 has 2 units on a node, so
*   its 64 units become 32 of 2 fins: 95 merged units, 285 devices instead of 381 (407 in the cell
*   instead of 503). Old and new netlists gave equal delays (see "Merge check" below).
*     bit6: 2 units on every node        bit5: 1 unit on every node
*     bit4: 1 unit on each of d1..d16    bit3: d17..d24    bit2: d25..d28    bit1: d29, d30    bit0: d31
*   so every node holds 3 or 4 units at code 127, the bits' units sit equally on odd and even nodes
*   (bit0 excepted: rising and falling clk edges see the same load), and the major carries
*   (31 -> 32, 63 -> 64) move units between identical nodes: code 63 has 2 units on d1..d31 and 1 on
*   d32, code 64 has 2 on every node. Code 0 = shortest delay; the delay rose at every code step run
*   (step check below).
*   The Q path's delay is made of inverters and their gate loads only (no ideal C), so it does not
*   follow cscale; it is not calibrated and moves with the corner (figures below; what the tap's
*   spread does to rx_pcpd's capacitor reset, which starts from dqs_q's fall: notes/rx_dline-dqs_q-tap.md).
*
* Interface (as designed and as simulated):
*   clk:    full-swing 6 GHz strobe from dqs_buf; input capacitance 1.43 fF at tt (1.26 ss, 1.67 ff),
*           measured as the input charge over one rising edge divided by vdd (dqs_buf is designed
*           for about 1.5 fF).
*   code0..code6: static CMOS levels, code0 = LSB. code<b> drives the NMOS gates of bit b's 2^b units
*           (1 fin each) and one 1n/1p inverter; the lane sets them through 1 kohm.
*   dqs_i, dqs_q: sized to drive one dqs_dist (1.59 fF at tt) plus 30 fF * cscale, the load of the
*           sixteen bits before their distribution was a block; the lane now loads each with
*           rx_dqs_spine's input (3.6 / 3.1 / 4.3 fF at tt / ss / ff, cells/rx_dqs_spine.sp), and the
*           dline bench with that cell and one dqs_dist (the tables below are of the 30 fF runs).
*           The two drivers are identical.
*
* Sizes (target -> equation -> choice):
*   Nin (input inverter): clk load about 1.5 fF -> ~0.06 fF a fin measured -> lvt 11n/13p (1.43 fF).
*   Nl1..Nl32 (chain): the added delay per node at ss, code 127, must stay far below the half period
*     (83 ps) so that every node swings fully at 6 GHz: range(ss) ~317 ps / 32 nodes ~ 10 ps a node.
*     16 nodes (about 20 ps a node) passed, but a slightly heavier 16-node draft stopped passing pulses
*     at ss, and 24 nodes with doubled wire loads came near it (notes/rx_dline-node-load.md).
*     P/N 4/3 lvt: gave the smallest change of duty over the code range at ss (5/3 drifted 1.5 ps).
*   Units: TG 1+1 fin slvt: full swing, so the unit capacitor takes the same charge on rising and
*     falling edges and settles within the half period (an NMOS-only switch made the delay convex
*     and history dependent: notes/rx_dline-unit-switch.md). Reset NMOS lvt 1 fin: no floating node.
*   Cu: range at ff >= 120 ps with ~10 % margin while the step at ss stays <= 4 ps: the ss/ff ratio of
*     the unit step is ~2.4 (cscale 1.2/0.8 times the drive) -> step(ss) ~ 2.4 x 132/127 ~ 2.5 ps
*     -> Cu = 0.14 fF * cscale (each unit's net also carries its 0.15 fF wire estimate).
*   Npi1 (tap): the same 3n/4p as a chain stage. Npi2/Npi3 (pre-driver, driver): 20-80 % under
*     ~15 ps at tt into 31.5 fF -> 0.6*C*V/15 ps ~ 0.9 mA -> driver lvt 34n/38p (fan-out ~7 into
*     31.5 fF), pre-driver 10n/13p (~3 per stage from the tap); N/P of the pair trimmed so that dqs_i's
*     high time follows clk's (36n with a 13p pre-driver gave -2.3 ps at ss, 32n with 12p +1.3 ps at tt).
*   Q path: 41.67 ps at tt -> 8 inverters of ~5.2 ps: q1..q7 lvt 2n/3p, each loaded by a dummy
*     inverter gate (2n/2p on q1..q5, 1n/1p on q6, q7, trimmed); q8 3n/4p like Npi1 with a dummy
*     (Nqx, = q1's gate) so that the Q pre-driver sees the same drive and load as the I pre-driver.
*   Code inverters Nci: 1n/1p (static).
*
* Simulated (bench/tb_rx_dline.sp: clk from an inverter pair behind 50 ohm, 6 GHz, 20 ps source
* edges; dqs_i and dqs_q each loaded by 30 fF * cscale and a dqs_dist; ngspice, ASAP7 7nm cards, one
* run per corner). Delays from clk's mid-swing crossing to the output's (ps), rising / falling edge:
*   code     tt dqs_i       tt dqs_q   ff dqs_i       ff dqs_q   ss dqs_i       ss dqs_q
*      0     143.32/143.44  185.42     111.82/112.39  145.63     198.00/196.51  254.89
*      1     144.46/144.71  186.56     112.57/113.29  146.36     199.83/198.33  256.72
*     31     184.68/185.11  226.78     140.04/140.87  173.84     262.18/260.82  319.07
*     32     186.48/186.61  228.58     141.29/141.92  175.09     264.75/263.33  321.63
*     40     199.15/199.32  241.24     149.64/150.28  183.44     284.86/283.48  341.75
*     63     235.62/236.00  277.71     173.59/174.46  207.40     342.95/341.57  399.84
*     64     237.46/237.65  279.55     174.93/175.52  208.72     345.71/344.24  402.60
*     65     238.98/239.37  281.08     175.90/176.66  209.69     348.26/346.86  405.14
*     96     291.06/291.34  333.15     209.96/210.67  243.76     431.18/429.74  488.07
*    127     343.87/344.20  385.96     244.33/245.23  278.13     515.15/513.89  572.04
*   dqs_q - dqs_i (rising / falling)    42.09/41.47 tt   33.80/33.39 ff   56.89/55.77 ss (every code)
*   dqs_i high time - clk high time     +0.1..+0.5 ps tt, +0.6..+0.9 ps ff, -1.5..-1.3 ps ss
*   dqs_i 20-80 % rise / fall           14.0/12.3 ps tt, 8.5/7.9 ps ff, 24.2/19.8 ps ss
*   supply current (6 GHz)              491 (code 0) .. 698 (code 127) uA tt, i.e. 0.34..0.49 mW;
*                                       556 uA at code 40, 595 uA at code 64; ff 488..685, ss 502..725
* Merge check (the units of a bit on a node merged, see Topology): catrak.dline's fixed-code deck
* (one line, clk from the driver above, dqs_i and dqs_q loaded as above, static codes, clock edges
* 4 to 6) run on the netlist with 127 separate units and on this one, at tt and ss, codes 0, 1, 63,
* 64 and 127: every dqs_i delay and every dqs_q - dqs_i agreed within 0.0001 ps (tt 143.320,
* 144.452, 235.626, 237.465, 343.875 ps; ss 197.995, 199.834, 342.954, 345.713, 515.166 ps at
* edge 6). The figures above and below were run on the separate units; they stand for this netlist.
* Sweep (the dline bench, catrak.dline, under signoff at each corner on this netlist: all 128 codes,
* one measured dqs_i rising edge a code, delay from the clk pin's rising mid-swing crossing; set-up as
* above; against fixed-code runs at 14 codes (tt, ss) the sweep agreed within 0.043 ps): its delays at
* codes 0 and 127, range, largest and smallest step, reversals and dqs_q - dqs_i at each corner, with
* the sign-off run that printed them: docs/datasheet.md (per-block characterisation, rx_dline).
* Step check (scratch decks, the same set-up and cells, 28 codes a corner, one to three runs a corner):
* every kind of carry (bit0 alone, and carries into bits 1..6) at low and high settings of the upper
* bits; a step's size depends on which bits change and only weakly on the others. Steps (ps), dqs_i
* rising / falling edge:
*   step        tt           ff           ss
*     0->  1   1.13/1.27   0.75/0.90   1.84/1.82
*     1->  2   1.39/1.27   0.97/0.82   2.03/2.08
*     2->  3   1.27/1.40   0.84/0.99   2.10/2.07
*     3->  4   1.42/1.30   1.00/0.87   2.08/2.11
*     7->  8   1.44/1.30   0.98/0.89   2.08/2.11
*    15-> 16   1.35/1.28   0.99/0.86   2.03/2.04
*    31-> 32   1.80/1.50   1.25/1.05   2.57/2.51
*    47-> 48   1.61/1.44   1.09/0.98   2.44/2.35
*    63-> 64   1.84/1.65   1.34/1.06   2.76/2.67
*    64-> 65   1.52/1.72   0.97/1.14   2.54/2.63
*    95-> 96   1.85/1.65   1.29/1.10   2.77/2.67
*   111->112   1.74/1.53   1.16/1.03   2.64/2.52
*   119->120   1.89/1.70   1.20/1.10   2.81/2.80
*   123->124   1.86/1.66   1.24/1.08   2.85/2.75
*   124->125   1.56/1.75   1.00/1.17   2.60/2.69
*   125->126   1.84/1.65   1.23/1.05   2.81/2.74
*   126->127   1.61/1.79   1.03/1.19   2.66/2.75
*   largest step 1.89 tt, 1.34 ff, 2.85 ss (dqs_q's steps equal dqs_i's within 0.02 ps);
*   smallest 1.13 tt, 0.75 ff, 1.82 ss; the delay rose at every step and between all 28 codes run.
*   The other 100 codes: the Sweep (docs/datasheet.md).
* Not done: layout and extracted wire loads (the 0.15 fF estimates stand in), mismatch, supply noise
* and jitter, dqs_q calibration over corners (the tap is fixed). Doubled wire
* loads were run only on a draft with the final chain and units (code 127: 301 ps ff, 673 ps ss,
* still settled), not on this file.
* Operating point: direct Newton and gmin stepping fail; ngspice's source stepping converged in every
* deck run with this cell (1 to 14 copies, all corners) except two ff decks (14 and 28 copies), which
* failed the operating point. Single-copy op tests at ff: without the unit loads gmin stepping
* converges; with NMOS-only units it converges at code 0 and fails at code 127 (source stepping then
* converges): the pass devices of enabled units are what makes it hard. A .nodeset of the chain
* nodes (one copy, tt) did not avoid source stepping; .ic was not tried.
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
* code inverters: cb<b> = inverted code<b>, for the transmission gates and resets of bit b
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
* unit loads u<node>_<bit> (the bit's units on that node merged, nfin = units): a transmission gate
* (NMOS gate = code bit, PMOS gate = inverted bit) from the chain node to the unit capacitor; a reset
* NMOS (gate = inverted bit) holds a disabled unit's capacitor at VSS
Nsu1_6 d1 code6 u1_6 VSS nmos_slvt nfin=2 l=21n
Ntu1_6 d1 cb6 u1_6 VDD pmos_slvt nfin=2 l=21n
Nru1_6 u1_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu1_6 u1_6 VSS {2*0.14f*cscale}
Nsu2_6 d2 code6 u2_6 VSS nmos_slvt nfin=2 l=21n
Ntu2_6 d2 cb6 u2_6 VDD pmos_slvt nfin=2 l=21n
Nru2_6 u2_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu2_6 u2_6 VSS {2*0.14f*cscale}
Nsu3_6 d3 code6 u3_6 VSS nmos_slvt nfin=2 l=21n
Ntu3_6 d3 cb6 u3_6 VDD pmos_slvt nfin=2 l=21n
Nru3_6 u3_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu3_6 u3_6 VSS {2*0.14f*cscale}
Nsu4_6 d4 code6 u4_6 VSS nmos_slvt nfin=2 l=21n
Ntu4_6 d4 cb6 u4_6 VDD pmos_slvt nfin=2 l=21n
Nru4_6 u4_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu4_6 u4_6 VSS {2*0.14f*cscale}
Nsu5_6 d5 code6 u5_6 VSS nmos_slvt nfin=2 l=21n
Ntu5_6 d5 cb6 u5_6 VDD pmos_slvt nfin=2 l=21n
Nru5_6 u5_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu5_6 u5_6 VSS {2*0.14f*cscale}
Nsu6_6 d6 code6 u6_6 VSS nmos_slvt nfin=2 l=21n
Ntu6_6 d6 cb6 u6_6 VDD pmos_slvt nfin=2 l=21n
Nru6_6 u6_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu6_6 u6_6 VSS {2*0.14f*cscale}
Nsu7_6 d7 code6 u7_6 VSS nmos_slvt nfin=2 l=21n
Ntu7_6 d7 cb6 u7_6 VDD pmos_slvt nfin=2 l=21n
Nru7_6 u7_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu7_6 u7_6 VSS {2*0.14f*cscale}
Nsu8_6 d8 code6 u8_6 VSS nmos_slvt nfin=2 l=21n
Ntu8_6 d8 cb6 u8_6 VDD pmos_slvt nfin=2 l=21n
Nru8_6 u8_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu8_6 u8_6 VSS {2*0.14f*cscale}
Nsu9_6 d9 code6 u9_6 VSS nmos_slvt nfin=2 l=21n
Ntu9_6 d9 cb6 u9_6 VDD pmos_slvt nfin=2 l=21n
Nru9_6 u9_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu9_6 u9_6 VSS {2*0.14f*cscale}
Nsu10_6 d10 code6 u10_6 VSS nmos_slvt nfin=2 l=21n
Ntu10_6 d10 cb6 u10_6 VDD pmos_slvt nfin=2 l=21n
Nru10_6 u10_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu10_6 u10_6 VSS {2*0.14f*cscale}
Nsu11_6 d11 code6 u11_6 VSS nmos_slvt nfin=2 l=21n
Ntu11_6 d11 cb6 u11_6 VDD pmos_slvt nfin=2 l=21n
Nru11_6 u11_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu11_6 u11_6 VSS {2*0.14f*cscale}
Nsu12_6 d12 code6 u12_6 VSS nmos_slvt nfin=2 l=21n
Ntu12_6 d12 cb6 u12_6 VDD pmos_slvt nfin=2 l=21n
Nru12_6 u12_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu12_6 u12_6 VSS {2*0.14f*cscale}
Nsu13_6 d13 code6 u13_6 VSS nmos_slvt nfin=2 l=21n
Ntu13_6 d13 cb6 u13_6 VDD pmos_slvt nfin=2 l=21n
Nru13_6 u13_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu13_6 u13_6 VSS {2*0.14f*cscale}
Nsu14_6 d14 code6 u14_6 VSS nmos_slvt nfin=2 l=21n
Ntu14_6 d14 cb6 u14_6 VDD pmos_slvt nfin=2 l=21n
Nru14_6 u14_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu14_6 u14_6 VSS {2*0.14f*cscale}
Nsu15_6 d15 code6 u15_6 VSS nmos_slvt nfin=2 l=21n
Ntu15_6 d15 cb6 u15_6 VDD pmos_slvt nfin=2 l=21n
Nru15_6 u15_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu15_6 u15_6 VSS {2*0.14f*cscale}
Nsu16_6 d16 code6 u16_6 VSS nmos_slvt nfin=2 l=21n
Ntu16_6 d16 cb6 u16_6 VDD pmos_slvt nfin=2 l=21n
Nru16_6 u16_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu16_6 u16_6 VSS {2*0.14f*cscale}
Nsu17_6 d17 code6 u17_6 VSS nmos_slvt nfin=2 l=21n
Ntu17_6 d17 cb6 u17_6 VDD pmos_slvt nfin=2 l=21n
Nru17_6 u17_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu17_6 u17_6 VSS {2*0.14f*cscale}
Nsu18_6 d18 code6 u18_6 VSS nmos_slvt nfin=2 l=21n
Ntu18_6 d18 cb6 u18_6 VDD pmos_slvt nfin=2 l=21n
Nru18_6 u18_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu18_6 u18_6 VSS {2*0.14f*cscale}
Nsu19_6 d19 code6 u19_6 VSS nmos_slvt nfin=2 l=21n
Ntu19_6 d19 cb6 u19_6 VDD pmos_slvt nfin=2 l=21n
Nru19_6 u19_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu19_6 u19_6 VSS {2*0.14f*cscale}
Nsu20_6 d20 code6 u20_6 VSS nmos_slvt nfin=2 l=21n
Ntu20_6 d20 cb6 u20_6 VDD pmos_slvt nfin=2 l=21n
Nru20_6 u20_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu20_6 u20_6 VSS {2*0.14f*cscale}
Nsu21_6 d21 code6 u21_6 VSS nmos_slvt nfin=2 l=21n
Ntu21_6 d21 cb6 u21_6 VDD pmos_slvt nfin=2 l=21n
Nru21_6 u21_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu21_6 u21_6 VSS {2*0.14f*cscale}
Nsu22_6 d22 code6 u22_6 VSS nmos_slvt nfin=2 l=21n
Ntu22_6 d22 cb6 u22_6 VDD pmos_slvt nfin=2 l=21n
Nru22_6 u22_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu22_6 u22_6 VSS {2*0.14f*cscale}
Nsu23_6 d23 code6 u23_6 VSS nmos_slvt nfin=2 l=21n
Ntu23_6 d23 cb6 u23_6 VDD pmos_slvt nfin=2 l=21n
Nru23_6 u23_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu23_6 u23_6 VSS {2*0.14f*cscale}
Nsu24_6 d24 code6 u24_6 VSS nmos_slvt nfin=2 l=21n
Ntu24_6 d24 cb6 u24_6 VDD pmos_slvt nfin=2 l=21n
Nru24_6 u24_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu24_6 u24_6 VSS {2*0.14f*cscale}
Nsu25_6 d25 code6 u25_6 VSS nmos_slvt nfin=2 l=21n
Ntu25_6 d25 cb6 u25_6 VDD pmos_slvt nfin=2 l=21n
Nru25_6 u25_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu25_6 u25_6 VSS {2*0.14f*cscale}
Nsu26_6 d26 code6 u26_6 VSS nmos_slvt nfin=2 l=21n
Ntu26_6 d26 cb6 u26_6 VDD pmos_slvt nfin=2 l=21n
Nru26_6 u26_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu26_6 u26_6 VSS {2*0.14f*cscale}
Nsu27_6 d27 code6 u27_6 VSS nmos_slvt nfin=2 l=21n
Ntu27_6 d27 cb6 u27_6 VDD pmos_slvt nfin=2 l=21n
Nru27_6 u27_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu27_6 u27_6 VSS {2*0.14f*cscale}
Nsu28_6 d28 code6 u28_6 VSS nmos_slvt nfin=2 l=21n
Ntu28_6 d28 cb6 u28_6 VDD pmos_slvt nfin=2 l=21n
Nru28_6 u28_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu28_6 u28_6 VSS {2*0.14f*cscale}
Nsu29_6 d29 code6 u29_6 VSS nmos_slvt nfin=2 l=21n
Ntu29_6 d29 cb6 u29_6 VDD pmos_slvt nfin=2 l=21n
Nru29_6 u29_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu29_6 u29_6 VSS {2*0.14f*cscale}
Nsu30_6 d30 code6 u30_6 VSS nmos_slvt nfin=2 l=21n
Ntu30_6 d30 cb6 u30_6 VDD pmos_slvt nfin=2 l=21n
Nru30_6 u30_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu30_6 u30_6 VSS {2*0.14f*cscale}
Nsu31_6 d31 code6 u31_6 VSS nmos_slvt nfin=2 l=21n
Ntu31_6 d31 cb6 u31_6 VDD pmos_slvt nfin=2 l=21n
Nru31_6 u31_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu31_6 u31_6 VSS {2*0.14f*cscale}
Nsu32_6 d32 code6 u32_6 VSS nmos_slvt nfin=2 l=21n
Ntu32_6 d32 cb6 u32_6 VDD pmos_slvt nfin=2 l=21n
Nru32_6 u32_6 cb6 VSS VSS nmos_lvt nfin=2 l=21n
Cuu32_6 u32_6 VSS {2*0.14f*cscale}
Nsu1_5 d1 code5 u1_5 VSS nmos_slvt nfin=1 l=21n
Ntu1_5 d1 cb5 u1_5 VDD pmos_slvt nfin=1 l=21n
Nru1_5 u1_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu1_5 u1_5 VSS {0.14f*cscale}
Nsu2_5 d2 code5 u2_5 VSS nmos_slvt nfin=1 l=21n
Ntu2_5 d2 cb5 u2_5 VDD pmos_slvt nfin=1 l=21n
Nru2_5 u2_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu2_5 u2_5 VSS {0.14f*cscale}
Nsu3_5 d3 code5 u3_5 VSS nmos_slvt nfin=1 l=21n
Ntu3_5 d3 cb5 u3_5 VDD pmos_slvt nfin=1 l=21n
Nru3_5 u3_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu3_5 u3_5 VSS {0.14f*cscale}
Nsu4_5 d4 code5 u4_5 VSS nmos_slvt nfin=1 l=21n
Ntu4_5 d4 cb5 u4_5 VDD pmos_slvt nfin=1 l=21n
Nru4_5 u4_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu4_5 u4_5 VSS {0.14f*cscale}
Nsu5_5 d5 code5 u5_5 VSS nmos_slvt nfin=1 l=21n
Ntu5_5 d5 cb5 u5_5 VDD pmos_slvt nfin=1 l=21n
Nru5_5 u5_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu5_5 u5_5 VSS {0.14f*cscale}
Nsu6_5 d6 code5 u6_5 VSS nmos_slvt nfin=1 l=21n
Ntu6_5 d6 cb5 u6_5 VDD pmos_slvt nfin=1 l=21n
Nru6_5 u6_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu6_5 u6_5 VSS {0.14f*cscale}
Nsu7_5 d7 code5 u7_5 VSS nmos_slvt nfin=1 l=21n
Ntu7_5 d7 cb5 u7_5 VDD pmos_slvt nfin=1 l=21n
Nru7_5 u7_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu7_5 u7_5 VSS {0.14f*cscale}
Nsu8_5 d8 code5 u8_5 VSS nmos_slvt nfin=1 l=21n
Ntu8_5 d8 cb5 u8_5 VDD pmos_slvt nfin=1 l=21n
Nru8_5 u8_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu8_5 u8_5 VSS {0.14f*cscale}
Nsu9_5 d9 code5 u9_5 VSS nmos_slvt nfin=1 l=21n
Ntu9_5 d9 cb5 u9_5 VDD pmos_slvt nfin=1 l=21n
Nru9_5 u9_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu9_5 u9_5 VSS {0.14f*cscale}
Nsu10_5 d10 code5 u10_5 VSS nmos_slvt nfin=1 l=21n
Ntu10_5 d10 cb5 u10_5 VDD pmos_slvt nfin=1 l=21n
Nru10_5 u10_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu10_5 u10_5 VSS {0.14f*cscale}
Nsu11_5 d11 code5 u11_5 VSS nmos_slvt nfin=1 l=21n
Ntu11_5 d11 cb5 u11_5 VDD pmos_slvt nfin=1 l=21n
Nru11_5 u11_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu11_5 u11_5 VSS {0.14f*cscale}
Nsu12_5 d12 code5 u12_5 VSS nmos_slvt nfin=1 l=21n
Ntu12_5 d12 cb5 u12_5 VDD pmos_slvt nfin=1 l=21n
Nru12_5 u12_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu12_5 u12_5 VSS {0.14f*cscale}
Nsu13_5 d13 code5 u13_5 VSS nmos_slvt nfin=1 l=21n
Ntu13_5 d13 cb5 u13_5 VDD pmos_slvt nfin=1 l=21n
Nru13_5 u13_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu13_5 u13_5 VSS {0.14f*cscale}
Nsu14_5 d14 code5 u14_5 VSS nmos_slvt nfin=1 l=21n
Ntu14_5 d14 cb5 u14_5 VDD pmos_slvt nfin=1 l=21n
Nru14_5 u14_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu14_5 u14_5 VSS {0.14f*cscale}
Nsu15_5 d15 code5 u15_5 VSS nmos_slvt nfin=1 l=21n
Ntu15_5 d15 cb5 u15_5 VDD pmos_slvt nfin=1 l=21n
Nru15_5 u15_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu15_5 u15_5 VSS {0.14f*cscale}
Nsu16_5 d16 code5 u16_5 VSS nmos_slvt nfin=1 l=21n
Ntu16_5 d16 cb5 u16_5 VDD pmos_slvt nfin=1 l=21n
Nru16_5 u16_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu16_5 u16_5 VSS {0.14f*cscale}
Nsu17_5 d17 code5 u17_5 VSS nmos_slvt nfin=1 l=21n
Ntu17_5 d17 cb5 u17_5 VDD pmos_slvt nfin=1 l=21n
Nru17_5 u17_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu17_5 u17_5 VSS {0.14f*cscale}
Nsu18_5 d18 code5 u18_5 VSS nmos_slvt nfin=1 l=21n
Ntu18_5 d18 cb5 u18_5 VDD pmos_slvt nfin=1 l=21n
Nru18_5 u18_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu18_5 u18_5 VSS {0.14f*cscale}
Nsu19_5 d19 code5 u19_5 VSS nmos_slvt nfin=1 l=21n
Ntu19_5 d19 cb5 u19_5 VDD pmos_slvt nfin=1 l=21n
Nru19_5 u19_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu19_5 u19_5 VSS {0.14f*cscale}
Nsu20_5 d20 code5 u20_5 VSS nmos_slvt nfin=1 l=21n
Ntu20_5 d20 cb5 u20_5 VDD pmos_slvt nfin=1 l=21n
Nru20_5 u20_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu20_5 u20_5 VSS {0.14f*cscale}
Nsu21_5 d21 code5 u21_5 VSS nmos_slvt nfin=1 l=21n
Ntu21_5 d21 cb5 u21_5 VDD pmos_slvt nfin=1 l=21n
Nru21_5 u21_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu21_5 u21_5 VSS {0.14f*cscale}
Nsu22_5 d22 code5 u22_5 VSS nmos_slvt nfin=1 l=21n
Ntu22_5 d22 cb5 u22_5 VDD pmos_slvt nfin=1 l=21n
Nru22_5 u22_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu22_5 u22_5 VSS {0.14f*cscale}
Nsu23_5 d23 code5 u23_5 VSS nmos_slvt nfin=1 l=21n
Ntu23_5 d23 cb5 u23_5 VDD pmos_slvt nfin=1 l=21n
Nru23_5 u23_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu23_5 u23_5 VSS {0.14f*cscale}
Nsu24_5 d24 code5 u24_5 VSS nmos_slvt nfin=1 l=21n
Ntu24_5 d24 cb5 u24_5 VDD pmos_slvt nfin=1 l=21n
Nru24_5 u24_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu24_5 u24_5 VSS {0.14f*cscale}
Nsu25_5 d25 code5 u25_5 VSS nmos_slvt nfin=1 l=21n
Ntu25_5 d25 cb5 u25_5 VDD pmos_slvt nfin=1 l=21n
Nru25_5 u25_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu25_5 u25_5 VSS {0.14f*cscale}
Nsu26_5 d26 code5 u26_5 VSS nmos_slvt nfin=1 l=21n
Ntu26_5 d26 cb5 u26_5 VDD pmos_slvt nfin=1 l=21n
Nru26_5 u26_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu26_5 u26_5 VSS {0.14f*cscale}
Nsu27_5 d27 code5 u27_5 VSS nmos_slvt nfin=1 l=21n
Ntu27_5 d27 cb5 u27_5 VDD pmos_slvt nfin=1 l=21n
Nru27_5 u27_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu27_5 u27_5 VSS {0.14f*cscale}
Nsu28_5 d28 code5 u28_5 VSS nmos_slvt nfin=1 l=21n
Ntu28_5 d28 cb5 u28_5 VDD pmos_slvt nfin=1 l=21n
Nru28_5 u28_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu28_5 u28_5 VSS {0.14f*cscale}
Nsu29_5 d29 code5 u29_5 VSS nmos_slvt nfin=1 l=21n
Ntu29_5 d29 cb5 u29_5 VDD pmos_slvt nfin=1 l=21n
Nru29_5 u29_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu29_5 u29_5 VSS {0.14f*cscale}
Nsu30_5 d30 code5 u30_5 VSS nmos_slvt nfin=1 l=21n
Ntu30_5 d30 cb5 u30_5 VDD pmos_slvt nfin=1 l=21n
Nru30_5 u30_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu30_5 u30_5 VSS {0.14f*cscale}
Nsu31_5 d31 code5 u31_5 VSS nmos_slvt nfin=1 l=21n
Ntu31_5 d31 cb5 u31_5 VDD pmos_slvt nfin=1 l=21n
Nru31_5 u31_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu31_5 u31_5 VSS {0.14f*cscale}
Nsu32_5 d32 code5 u32_5 VSS nmos_slvt nfin=1 l=21n
Ntu32_5 d32 cb5 u32_5 VDD pmos_slvt nfin=1 l=21n
Nru32_5 u32_5 cb5 VSS VSS nmos_lvt nfin=1 l=21n
Cuu32_5 u32_5 VSS {0.14f*cscale}
Nsu1_4 d1 code4 u1_4 VSS nmos_slvt nfin=1 l=21n
Ntu1_4 d1 cb4 u1_4 VDD pmos_slvt nfin=1 l=21n
Nru1_4 u1_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu1_4 u1_4 VSS {0.14f*cscale}
Nsu2_4 d2 code4 u2_4 VSS nmos_slvt nfin=1 l=21n
Ntu2_4 d2 cb4 u2_4 VDD pmos_slvt nfin=1 l=21n
Nru2_4 u2_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu2_4 u2_4 VSS {0.14f*cscale}
Nsu3_4 d3 code4 u3_4 VSS nmos_slvt nfin=1 l=21n
Ntu3_4 d3 cb4 u3_4 VDD pmos_slvt nfin=1 l=21n
Nru3_4 u3_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu3_4 u3_4 VSS {0.14f*cscale}
Nsu4_4 d4 code4 u4_4 VSS nmos_slvt nfin=1 l=21n
Ntu4_4 d4 cb4 u4_4 VDD pmos_slvt nfin=1 l=21n
Nru4_4 u4_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu4_4 u4_4 VSS {0.14f*cscale}
Nsu5_4 d5 code4 u5_4 VSS nmos_slvt nfin=1 l=21n
Ntu5_4 d5 cb4 u5_4 VDD pmos_slvt nfin=1 l=21n
Nru5_4 u5_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu5_4 u5_4 VSS {0.14f*cscale}
Nsu6_4 d6 code4 u6_4 VSS nmos_slvt nfin=1 l=21n
Ntu6_4 d6 cb4 u6_4 VDD pmos_slvt nfin=1 l=21n
Nru6_4 u6_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu6_4 u6_4 VSS {0.14f*cscale}
Nsu7_4 d7 code4 u7_4 VSS nmos_slvt nfin=1 l=21n
Ntu7_4 d7 cb4 u7_4 VDD pmos_slvt nfin=1 l=21n
Nru7_4 u7_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu7_4 u7_4 VSS {0.14f*cscale}
Nsu8_4 d8 code4 u8_4 VSS nmos_slvt nfin=1 l=21n
Ntu8_4 d8 cb4 u8_4 VDD pmos_slvt nfin=1 l=21n
Nru8_4 u8_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu8_4 u8_4 VSS {0.14f*cscale}
Nsu9_4 d9 code4 u9_4 VSS nmos_slvt nfin=1 l=21n
Ntu9_4 d9 cb4 u9_4 VDD pmos_slvt nfin=1 l=21n
Nru9_4 u9_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu9_4 u9_4 VSS {0.14f*cscale}
Nsu10_4 d10 code4 u10_4 VSS nmos_slvt nfin=1 l=21n
Ntu10_4 d10 cb4 u10_4 VDD pmos_slvt nfin=1 l=21n
Nru10_4 u10_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu10_4 u10_4 VSS {0.14f*cscale}
Nsu11_4 d11 code4 u11_4 VSS nmos_slvt nfin=1 l=21n
Ntu11_4 d11 cb4 u11_4 VDD pmos_slvt nfin=1 l=21n
Nru11_4 u11_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu11_4 u11_4 VSS {0.14f*cscale}
Nsu12_4 d12 code4 u12_4 VSS nmos_slvt nfin=1 l=21n
Ntu12_4 d12 cb4 u12_4 VDD pmos_slvt nfin=1 l=21n
Nru12_4 u12_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu12_4 u12_4 VSS {0.14f*cscale}
Nsu13_4 d13 code4 u13_4 VSS nmos_slvt nfin=1 l=21n
Ntu13_4 d13 cb4 u13_4 VDD pmos_slvt nfin=1 l=21n
Nru13_4 u13_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu13_4 u13_4 VSS {0.14f*cscale}
Nsu14_4 d14 code4 u14_4 VSS nmos_slvt nfin=1 l=21n
Ntu14_4 d14 cb4 u14_4 VDD pmos_slvt nfin=1 l=21n
Nru14_4 u14_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu14_4 u14_4 VSS {0.14f*cscale}
Nsu15_4 d15 code4 u15_4 VSS nmos_slvt nfin=1 l=21n
Ntu15_4 d15 cb4 u15_4 VDD pmos_slvt nfin=1 l=21n
Nru15_4 u15_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu15_4 u15_4 VSS {0.14f*cscale}
Nsu16_4 d16 code4 u16_4 VSS nmos_slvt nfin=1 l=21n
Ntu16_4 d16 cb4 u16_4 VDD pmos_slvt nfin=1 l=21n
Nru16_4 u16_4 cb4 VSS VSS nmos_lvt nfin=1 l=21n
Cuu16_4 u16_4 VSS {0.14f*cscale}
Nsu17_3 d17 code3 u17_3 VSS nmos_slvt nfin=1 l=21n
Ntu17_3 d17 cb3 u17_3 VDD pmos_slvt nfin=1 l=21n
Nru17_3 u17_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu17_3 u17_3 VSS {0.14f*cscale}
Nsu18_3 d18 code3 u18_3 VSS nmos_slvt nfin=1 l=21n
Ntu18_3 d18 cb3 u18_3 VDD pmos_slvt nfin=1 l=21n
Nru18_3 u18_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu18_3 u18_3 VSS {0.14f*cscale}
Nsu19_3 d19 code3 u19_3 VSS nmos_slvt nfin=1 l=21n
Ntu19_3 d19 cb3 u19_3 VDD pmos_slvt nfin=1 l=21n
Nru19_3 u19_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu19_3 u19_3 VSS {0.14f*cscale}
Nsu20_3 d20 code3 u20_3 VSS nmos_slvt nfin=1 l=21n
Ntu20_3 d20 cb3 u20_3 VDD pmos_slvt nfin=1 l=21n
Nru20_3 u20_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu20_3 u20_3 VSS {0.14f*cscale}
Nsu21_3 d21 code3 u21_3 VSS nmos_slvt nfin=1 l=21n
Ntu21_3 d21 cb3 u21_3 VDD pmos_slvt nfin=1 l=21n
Nru21_3 u21_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu21_3 u21_3 VSS {0.14f*cscale}
Nsu22_3 d22 code3 u22_3 VSS nmos_slvt nfin=1 l=21n
Ntu22_3 d22 cb3 u22_3 VDD pmos_slvt nfin=1 l=21n
Nru22_3 u22_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu22_3 u22_3 VSS {0.14f*cscale}
Nsu23_3 d23 code3 u23_3 VSS nmos_slvt nfin=1 l=21n
Ntu23_3 d23 cb3 u23_3 VDD pmos_slvt nfin=1 l=21n
Nru23_3 u23_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu23_3 u23_3 VSS {0.14f*cscale}
Nsu24_3 d24 code3 u24_3 VSS nmos_slvt nfin=1 l=21n
Ntu24_3 d24 cb3 u24_3 VDD pmos_slvt nfin=1 l=21n
Nru24_3 u24_3 cb3 VSS VSS nmos_lvt nfin=1 l=21n
Cuu24_3 u24_3 VSS {0.14f*cscale}
Nsu25_2 d25 code2 u25_2 VSS nmos_slvt nfin=1 l=21n
Ntu25_2 d25 cb2 u25_2 VDD pmos_slvt nfin=1 l=21n
Nru25_2 u25_2 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu25_2 u25_2 VSS {0.14f*cscale}
Nsu26_2 d26 code2 u26_2 VSS nmos_slvt nfin=1 l=21n
Ntu26_2 d26 cb2 u26_2 VDD pmos_slvt nfin=1 l=21n
Nru26_2 u26_2 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu26_2 u26_2 VSS {0.14f*cscale}
Nsu27_2 d27 code2 u27_2 VSS nmos_slvt nfin=1 l=21n
Ntu27_2 d27 cb2 u27_2 VDD pmos_slvt nfin=1 l=21n
Nru27_2 u27_2 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu27_2 u27_2 VSS {0.14f*cscale}
Nsu28_2 d28 code2 u28_2 VSS nmos_slvt nfin=1 l=21n
Ntu28_2 d28 cb2 u28_2 VDD pmos_slvt nfin=1 l=21n
Nru28_2 u28_2 cb2 VSS VSS nmos_lvt nfin=1 l=21n
Cuu28_2 u28_2 VSS {0.14f*cscale}
Nsu29_1 d29 code1 u29_1 VSS nmos_slvt nfin=1 l=21n
Ntu29_1 d29 cb1 u29_1 VDD pmos_slvt nfin=1 l=21n
Nru29_1 u29_1 cb1 VSS VSS nmos_lvt nfin=1 l=21n
Cuu29_1 u29_1 VSS {0.14f*cscale}
Nsu30_1 d30 code1 u30_1 VSS nmos_slvt nfin=1 l=21n
Ntu30_1 d30 cb1 u30_1 VDD pmos_slvt nfin=1 l=21n
Nru30_1 u30_1 cb1 VSS VSS nmos_lvt nfin=1 l=21n
Cuu30_1 u30_1 VSS {0.14f*cscale}
Nsu31_0 d31 code0 u31_0 VSS nmos_slvt nfin=1 l=21n
Ntu31_0 d31 cb0 u31_0 VDD pmos_slvt nfin=1 l=21n
Nru31_0 u31_0 cb0 VSS VSS nmos_lvt nfin=1 l=21n
Cuu31_0 u31_0 VSS {0.14f*cscale}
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
Cw_u2_4 u2_4 VSS {0.15f*cscale*wirescale}
Cw_u3_4 u3_4 VSS {0.15f*cscale*wirescale}
Cw_u4_4 u4_4 VSS {0.15f*cscale*wirescale}
Cw_u5_4 u5_4 VSS {0.15f*cscale*wirescale}
Cw_u6_4 u6_4 VSS {0.15f*cscale*wirescale}
Cw_u7_4 u7_4 VSS {0.15f*cscale*wirescale}
Cw_u8_4 u8_4 VSS {0.15f*cscale*wirescale}
Cw_u9_4 u9_4 VSS {0.15f*cscale*wirescale}
Cw_u10_4 u10_4 VSS {0.15f*cscale*wirescale}
Cw_u11_4 u11_4 VSS {0.15f*cscale*wirescale}
Cw_u12_4 u12_4 VSS {0.15f*cscale*wirescale}
Cw_u13_4 u13_4 VSS {0.15f*cscale*wirescale}
Cw_u14_4 u14_4 VSS {0.15f*cscale*wirescale}
Cw_u15_4 u15_4 VSS {0.15f*cscale*wirescale}
Cw_u16_4 u16_4 VSS {0.15f*cscale*wirescale}
Cw_u17_3 u17_3 VSS {0.15f*cscale*wirescale}
Cw_u18_3 u18_3 VSS {0.15f*cscale*wirescale}
Cw_u19_3 u19_3 VSS {0.15f*cscale*wirescale}
Cw_u20_3 u20_3 VSS {0.15f*cscale*wirescale}
Cw_u21_3 u21_3 VSS {0.15f*cscale*wirescale}
Cw_u22_3 u22_3 VSS {0.15f*cscale*wirescale}
Cw_u23_3 u23_3 VSS {0.15f*cscale*wirescale}
Cw_u24_3 u24_3 VSS {0.15f*cscale*wirescale}
Cw_u25_2 u25_2 VSS {0.15f*cscale*wirescale}
Cw_u26_2 u26_2 VSS {0.15f*cscale*wirescale}
Cw_u27_2 u27_2 VSS {0.15f*cscale*wirescale}
Cw_u28_2 u28_2 VSS {0.15f*cscale*wirescale}
Cw_u29_1 u29_1 VSS {0.15f*cscale*wirescale}
Cw_u30_1 u30_1 VSS {0.15f*cscale*wirescale}
Cw_u31_0 u31_0 VSS {0.15f*cscale*wirescale}
.ends rx_dline
