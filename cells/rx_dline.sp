* rx_dline: the strobe's delay line. It places DQS_I (dqs_i) by a 7-bit code and gives a second tap
* DQS_Q (dqs_q) a fixed 0.5 UI (41.67 ps at tt) later. Both outputs have the same polarity as clk (a
* rising clk edge gives a rising dqs_i and dqs_q edge). The code may step while the strobe runs: the
* tracking loop steps it by one at any phase of the strobe, while the line holds one to three strobe
* edges, and such a step moves the edges in the line by about one step (figures below).
*
* Topology (pre-layout, schematic):
*   clk -> input inverter -> 32 identical inverters (nodes d1..d32) -> tap inverter (e1)
*          -> I path: pre-driver, driver -> dqs_i
*          -> Q path: 8 fixed inverters (q1..q8) -> the same pre-driver and driver -> dqs_q
*   Fine steps are switched loads: 127 identical unit loads; bit b owns 2^b of them (binary weights
*   by unit count, so that every weight is an exact multiple of one unit, wire load included). A
*   unit is a transmission gate (nmos_slvt 1 fin, gate en<b>; pmos_slvt 1 fin, gate eb<b>) from a
*   chain node d<n> to the unit's capacitor Cu (node u<n>_<b>) and a precharge NMOS (nmos_slvt
*   1 fin, gate eb<b>) from the node's shadow s<n> to the same capacitor. The shadow s<n> is an
*   inverter driven by d<n-1> (c0 for n = 1), so it carries d<n>'s level: a disabled unit's
*   capacitor follows its node through it, and enabling a unit connects a capacitor that is already
*   at its node's level.
*   Code lines: code<b> -> inverter Neb<b> -> eb<b> (the PMOS switches' and the precharge gates)
*   -> inverter Nen<b> -> en<b> (the NMOS switches' gates). No other device sits on a code pin.
*   In this netlist the units of one bit on one node are merged: k identical units in parallel on
*   the same chain node, the same shadow and the same en<b>/eb<b> lines are one unit u<n>_<b> of k
*   fins in each of its three devices, with k Cu and k wire loads (0.15 fF * cscale * wirescale
*   each); identical units between the same nets carry the same voltages, and BSIM-CMG's currents
*   and charges scale with nfin. Only bit6 has 2 units on a node: 95 merged units, 285 devices.
*   Placement: bit6 2 units and bit5 1 unit on every node; bits 0..4 one unit a node on every node
*   but d16:
*     bit4: d1, d3, .., d15 and d18, d20, .., d32        bit3: d2, d6, d10, d14, d19, d23, d27, d31
*     bit2: d4, d12, d21, d29        bit1: d8, d25        bit0: d17
*   Why (see "Code steps" below): an edge that is in the line when the code changes crosses the
*   part of the line ahead of it under the new code and the part behind under the old one. At
*   every carry (code 2^b - 1 + m 2^(b+1) to the next, and back) the units that turn on and those
*   that turn off alternate along the line in this placement, so for every place of the edge the
*   mixed load lies between the old code's and the new one's (counted for every one-code step, up
*   and down, and every node the edge can be at): from the placement alone the edge moves by no
*   more than the step. (With each of bits 0..4 on its own stretch of the line, bit4 on d1..d16 and bits 3..0 on
*   d17..d31, a step 47 <-> 48 moved such edges by up to 38 ps at ss.) Each of bits 1..4 has as many
*   units on odd nodes (which fall when clk rises) as on even ones, so rising and falling clk edges
*   see the same load (bit0, one unit, excepted); the units of bits 0..3 sit in the gaps between
*   bit4's, bit3's between bits 0..2's, and so on (a ruler order), with the empty place at d16,
*   where bit4 changes from odd to even nodes. Code 0 = shortest delay; the delay rises at every
*   code step (the sweep below).
*   The Q path's delay is made of inverters and their gate loads only (no ideal C), so it does not
*   follow cscale; it is not calibrated and moves with the corner (figures below; what the tap's
*   spread does to rx_pcpd's capacitor reset, which starts from dqs_q's fall: notes/rx_dline-dqs_q-tap.md).
*
* Interface (as designed and as simulated):
*   clk:    full-swing 6 GHz strobe from dqs_buf; input capacitance 1.43 fF at tt (1.26 ss, 1.67 ff), measured as the input
*           charge over one rising edge divided by vdd (dqs_buf is designed for about 1.5 fF).
*   code0..code6: CMOS levels, code0 = LSB; the line is designed for all seven bits changing at
*           the same instant (the lane and the benches drive each pin through 1 kohm from a source
*           with 10 ps edges). code<b> drives only Neb<b>'s gates: 2 / 3 / 5 / 8 / 15 / 20 / 39 fins
*           on code0 .. code6 (about 0.06 fF a fin). The bits' lines are sized to switch together
*           behind that drive; a code driver of another strength or bits that arrive apart move
*           the edges in the line more at a step (see "Not done").
*   dqs_i, dqs_q: sized to drive one dqs_dist (1.59 fF at tt) plus 30 fF * cscale, the load of the
*           sixteen bits before their distribution was a block; the lane now loads each with
*           rx_dqs_spine's input (3.6 / 3.1 / 4.3 fF at tt / ss / ff, cells/rx_dqs_spine.sp), and the
*           dline bench with that cell and one dqs_dist (the tables below are of the 30 fF runs).
*           The two drivers are identical.
*
* Sizes (target -> equation -> choice):
*   Nin (input inverter): clk load about 1.5 fF -> ~0.06 fF a fin measured -> lvt 11n/13p.
*   Nl1..Nl32 (chain): the added delay per node at ss, code 127, must stay far below the half period
*     (83 ps) so that every node swings fully at 6 GHz: range(ss) ~320 ps / 32 nodes ~ 10 ps a node.
*     16 nodes (about 20 ps a node) passed, but a slightly heavier 16-node draft stopped passing pulses
*     at ss, and 24 nodes with doubled wire loads came near it (notes/rx_dline-node-load.md).
*     P/N 4/3 lvt: gave the smallest change of duty over the code range at ss (5/3 drifted 1.5 ps).
*   Units: TG 1+1 fin slvt: full swing, so the unit capacitor takes the same charge on rising and
*     falling edges and settles within the half period (an NMOS-only switch made the delay convex
*     and history dependent: notes/rx_dline-unit-switch.md). Precharge NMOS slvt 1 fin: it pulls a
*     disabled capacitor to its shadow's low level fully and to its high level within the device's
*     threshold; a full transmission gate there (one more device a unit, 95 in all) moved the
*     edges at a step within 0.6 ps of what this device gave, in a design run at ss with the same
*     code lines (notes/rx_dline-live-step.md).
*   Cu: range at ff >= 120 ps with ~10 % margin while the step at ss stays <= 4 ps: the ss/ff ratio of
*     the unit step is ~2.4 (cscale 1.2/0.8 times the drive) -> step(ss) ~ 2.4 x 132/127 ~ 2.5 ps
*     -> Cu = 0.14 fF * cscale (each unit's net also carries its 0.15 fF wire estimate).
*   Nsh1..Nsh32 (shadows): lvt 1n/1p, the smallest: its gate is a load on the chain node before it,
*     which lengthens every code's delay (2n/2p shadows added 35 ps at ss to code 0's delay, which
*     1n/1p halves); it still brings its node's disabled units to the node's level within the half
*     period (the edge moves below).
*   Neb<b>, Nen<b> (code lines): each sized with its bit's load (2^b switch fins on en<b>, 2^b PMOS
*     and 2^b precharge fins on eb<b>), so that the seven bits' lines switch within a few ps of each
*     other (a carry that turns bit6 on a few ps before bits 0..5 turn off, or after, moves the edges
*     in the line by several ps), and skewed: eb<b>'s NMOS and en<b>'s PMOS, which turn a unit on,
*     are the strong devices, so that a unit turns on about 3 to 6 ps before another turns off.
*     Why the skew: with all seven lines switched at the same instant (ideal sources on en<b> and
*     eb<b>, a design run at ss) a step still moved the edges in the line early, by up to 5.9 ps
*     more than the step at 63 -> 64: while the gates cross, both sets of switches conduct weakly
*     and the node sees less of either set's load; a few ps of overlap fills that gap, and much more
*     (3:1 skew) moved edges late by up to 6 ps more than the step. Bit5 is not skewed (its own
*     units sit on every node beside bits 0..4's, and a skew there moved the edges at 31 -> 32 late
*     by up to 0.9 ps more than the step at ss).
*     Sizes (eb<b>: n/p, en<b>: n/p): b0 1/1, 1/1; b1 2/1, 1/2; b2 3/2, 2/3; b3 5/3, 3/5; b4 9/6, 6/9;
*     b5 10/10, 10/10; b6 22/17, 17/22 (lvt).
*   Npi1 (tap): the same 3n/4p as a chain stage. Npi2/Npi3 (pre-driver, driver): 20-80 % under
*     ~15 ps at tt into 31.5 fF -> 0.6*C*V/15 ps ~ 0.9 mA -> driver lvt 34n/38p (fan-out ~7 into
*     31.5 fF), pre-driver 10n/13p (~3 per stage from the tap); N/P of the pair trimmed so that dqs_i's
*     high time follows clk's (36n with a 13p pre-driver gave -2.3 ps at ss, 32n with 12p +1.3 ps at tt).
*   Q path: 41.67 ps at tt -> 8 inverters of ~5.2 ps: q1..q7 lvt 2n/3p, each loaded by a dummy
*     inverter gate (2n/2p on q1..q5, 1n/1p on q6, q7, trimmed); q8 3n/4p like Npi1 with a dummy
*     (Nqx, = q1's gate) so that the Q pre-driver sees the same drive and load as the I pre-driver.
*
* Simulated (bench/tb_rx_dline.sp: clk from an inverter pair behind 50 ohm, 6 GHz, 20 ps source
* edges; dqs_i and dqs_q each loaded by 30 fF * cscale and a dqs_dist; static codes; ngspice, ASAP7
* 7nm cards, one run per corner, `python3 -m catrak.blockbench tb_rx_dline --corner C` on this
* netlist). Delays from clk's mid-swing crossing to the output's (ps), rising / falling edge:
*   code     tt dqs_i       tt dqs_q   ff dqs_i       ff dqs_q   ss dqs_i       ss dqs_q
*      0     156.86/157.01  198.94     123.52/124.17  157.32     214.90/213.46  271.79
*      1     158.06/158.32  200.15     124.30/125.10  158.11     216.84/215.33  273.73
*     31     199.73/200.01  241.83     152.76/153.54  186.55     281.27/279.76  338.16
*     32     201.38/201.53  243.47     153.94/154.58  187.74     283.70/282.23  340.59
*     40     213.68/213.84  255.78     162.11/162.73  195.91     303.09/301.64  359.98
*     63     250.98/251.27  293.07     186.57/187.42  220.38     362.58/361.06  419.47
*     64     252.80/252.95  294.90     187.90/188.53  221.69     365.27/363.77  422.16
*     65     254.36/254.68  296.45     188.89/189.67  222.68     367.86/366.40  424.75
*     96     306.97/307.13  349.06     223.35/224.04  257.14     451.43/449.93  508.32
*    127     360.79/361.07  402.88     258.63/259.46  292.43     536.42/535.16  593.31
*   dqs_q - dqs_i (rising / falling)    42.09/41.47 tt   33.80/33.39 ff   56.89/55.77 ss (every code)
*   dqs_i high time - clk high time     +0.15..+0.32 ps tt, +0.65..+0.85 ps ff, -1.52..-1.26 ps ss
*   dqs_i 20-80 % rise / fall           14.0/12.3 ps tt, 8.5/7.9 ps ff, 24.2/19.8 ps ss
*   supply current (6 GHz)              693 (code 0) .. 747 (code 127) uA tt, i.e. 0.49..0.52 mW;
*                                       706 uA at code 32, 720 uA at code 64; ff 685..736, ss 705..774
*                                       (the shadows swing the disabled units' capacitors, so the
*                                       current follows the code much less than the node loads do)
*   clk input capacitance               1.43 fF tt, 1.67 ff, 1.26 ss
* Code lines (the step deck below, steps 63 -> 64 and 64 -> 63, all seven pins' sources at once):
*   each eb<b> and en<b> crosses mid-swing 5 to 15 ps (tt) and 6 to 20 ps (ss) after its pin's
*   source and is within 5 % of its rail 10 to 22 ps (tt) and 12 to 28 ps (ss) after it; the lines
*   that turn units on cross 3 to 6 ps before those that turn units off.
* Code steps while the strobe runs (the dline_live bench, `python3 -m catrak.dline_live --corner C`
* on this netlist: rx_dline behind the clock driver, the strobe's distribution and one dqs_dist on
* tap 3; the pairs 7/8, 8/9, 15/16, 25/26, 31/32, 47/48, 63/64, 91/92, 95/96, each stepped
* a -> a+1 -> a -> a+1 -> a, 36 steps on 29 of the period's 32 phases T/32 apart; every cki and ckib
* edge from a step to the next against the settled edges of its kind before the step):
*   largest move     2.22 ps tt (48 -> 47), 3.25 ps ss (92 -> 91), 1.79 ps ff (48 -> 47)
*   settled step     at most 1.95 ps tt, 2.90 ps ss, 1.33 ps ff (at the same steps)
*   runts, missing and extra edges: none at any corner.
*   each move exceeds its own settled step by at most 0.50 ps tt, 0.68 ps ss (31 -> 32), 0.58 ps ff.
* Merge check (the units of a bit on a node merged, see Topology): run on the cell before this one
*   (127 separate units against 95 merged ones, codes 0, 1, 63, 64 and 127 at tt and ss: every
*   dqs_i delay and dqs_q - dqs_i within 0.0001 ps); the same argument holds here, not rerun.
* Sweep (the dline bench, catrak.dline, under signoff at each corner: all 128 codes, one measured
* dqs_i rising edge a code, delay from the clk pin's rising mid-swing crossing, the lane's loads):
* its delays at codes 0 and 127, range, largest and smallest step, reversals and dqs_q - dqs_i at
* each corner, with the sign-off run that printed them: docs/datasheet.md (per-block
* characterisation, rx_dline).
* Not done: layout and extracted wire loads (the 0.15 fF estimates stand in), mismatch (the bits'
* code lines' timing, which the edge moves at a step depend on, will spread with it), supply noise
* and jitter, dqs_q calibration over corners (the tap is fixed), code steps with doubled wire loads
* or with the code pins driven otherwise than through 1 kohm with the seven bits together.
* Operating point: direct Newton and gmin stepping fail; ngspice's source stepping converged in every
* deck run with this cell (the dline_live pilots and step decks and tb_rx_dline at tt, ss and ff).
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
* code lines: eb<b> = inverted code<b> (PMOS switch and precharge gates), en<b> = inverted eb<b>
* (NMOS switch gates); the strong devices are the ones that turn a unit on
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
Neb5_n eb5 code5 VSS VSS nmos_lvt nfin=10 l=21n
Nen5_p en5 eb5 VDD VDD pmos_lvt nfin=10 l=21n
Nen5_n en5 eb5 VSS VSS nmos_lvt nfin=10 l=21n
Neb6_p eb6 code6 VDD VDD pmos_lvt nfin=17 l=21n
Neb6_n eb6 code6 VSS VSS nmos_lvt nfin=22 l=21n
Nen6_p en6 eb6 VDD VDD pmos_lvt nfin=22 l=21n
Nen6_n en6 eb6 VSS VSS nmos_lvt nfin=17 l=21n
* shadows: s<n> = inverted d<n-1> (c0 for n = 1), d<n>'s level, for the disabled units' capacitors
Nsh1_p s1 c0 VDD VDD pmos_lvt nfin=1 l=21n
Nsh1_n s1 c0 VSS VSS nmos_lvt nfin=1 l=21n
Nsh2_p s2 d1 VDD VDD pmos_lvt nfin=1 l=21n
Nsh2_n s2 d1 VSS VSS nmos_lvt nfin=1 l=21n
Nsh3_p s3 d2 VDD VDD pmos_lvt nfin=1 l=21n
Nsh3_n s3 d2 VSS VSS nmos_lvt nfin=1 l=21n
Nsh4_p s4 d3 VDD VDD pmos_lvt nfin=1 l=21n
Nsh4_n s4 d3 VSS VSS nmos_lvt nfin=1 l=21n
Nsh5_p s5 d4 VDD VDD pmos_lvt nfin=1 l=21n
Nsh5_n s5 d4 VSS VSS nmos_lvt nfin=1 l=21n
Nsh6_p s6 d5 VDD VDD pmos_lvt nfin=1 l=21n
Nsh6_n s6 d5 VSS VSS nmos_lvt nfin=1 l=21n
Nsh7_p s7 d6 VDD VDD pmos_lvt nfin=1 l=21n
Nsh7_n s7 d6 VSS VSS nmos_lvt nfin=1 l=21n
Nsh8_p s8 d7 VDD VDD pmos_lvt nfin=1 l=21n
Nsh8_n s8 d7 VSS VSS nmos_lvt nfin=1 l=21n
Nsh9_p s9 d8 VDD VDD pmos_lvt nfin=1 l=21n
Nsh9_n s9 d8 VSS VSS nmos_lvt nfin=1 l=21n
Nsh10_p s10 d9 VDD VDD pmos_lvt nfin=1 l=21n
Nsh10_n s10 d9 VSS VSS nmos_lvt nfin=1 l=21n
Nsh11_p s11 d10 VDD VDD pmos_lvt nfin=1 l=21n
Nsh11_n s11 d10 VSS VSS nmos_lvt nfin=1 l=21n
Nsh12_p s12 d11 VDD VDD pmos_lvt nfin=1 l=21n
Nsh12_n s12 d11 VSS VSS nmos_lvt nfin=1 l=21n
Nsh13_p s13 d12 VDD VDD pmos_lvt nfin=1 l=21n
Nsh13_n s13 d12 VSS VSS nmos_lvt nfin=1 l=21n
Nsh14_p s14 d13 VDD VDD pmos_lvt nfin=1 l=21n
Nsh14_n s14 d13 VSS VSS nmos_lvt nfin=1 l=21n
Nsh15_p s15 d14 VDD VDD pmos_lvt nfin=1 l=21n
Nsh15_n s15 d14 VSS VSS nmos_lvt nfin=1 l=21n
Nsh16_p s16 d15 VDD VDD pmos_lvt nfin=1 l=21n
Nsh16_n s16 d15 VSS VSS nmos_lvt nfin=1 l=21n
Nsh17_p s17 d16 VDD VDD pmos_lvt nfin=1 l=21n
Nsh17_n s17 d16 VSS VSS nmos_lvt nfin=1 l=21n
Nsh18_p s18 d17 VDD VDD pmos_lvt nfin=1 l=21n
Nsh18_n s18 d17 VSS VSS nmos_lvt nfin=1 l=21n
Nsh19_p s19 d18 VDD VDD pmos_lvt nfin=1 l=21n
Nsh19_n s19 d18 VSS VSS nmos_lvt nfin=1 l=21n
Nsh20_p s20 d19 VDD VDD pmos_lvt nfin=1 l=21n
Nsh20_n s20 d19 VSS VSS nmos_lvt nfin=1 l=21n
Nsh21_p s21 d20 VDD VDD pmos_lvt nfin=1 l=21n
Nsh21_n s21 d20 VSS VSS nmos_lvt nfin=1 l=21n
Nsh22_p s22 d21 VDD VDD pmos_lvt nfin=1 l=21n
Nsh22_n s22 d21 VSS VSS nmos_lvt nfin=1 l=21n
Nsh23_p s23 d22 VDD VDD pmos_lvt nfin=1 l=21n
Nsh23_n s23 d22 VSS VSS nmos_lvt nfin=1 l=21n
Nsh24_p s24 d23 VDD VDD pmos_lvt nfin=1 l=21n
Nsh24_n s24 d23 VSS VSS nmos_lvt nfin=1 l=21n
Nsh25_p s25 d24 VDD VDD pmos_lvt nfin=1 l=21n
Nsh25_n s25 d24 VSS VSS nmos_lvt nfin=1 l=21n
Nsh26_p s26 d25 VDD VDD pmos_lvt nfin=1 l=21n
Nsh26_n s26 d25 VSS VSS nmos_lvt nfin=1 l=21n
Nsh27_p s27 d26 VDD VDD pmos_lvt nfin=1 l=21n
Nsh27_n s27 d26 VSS VSS nmos_lvt nfin=1 l=21n
Nsh28_p s28 d27 VDD VDD pmos_lvt nfin=1 l=21n
Nsh28_n s28 d27 VSS VSS nmos_lvt nfin=1 l=21n
Nsh29_p s29 d28 VDD VDD pmos_lvt nfin=1 l=21n
Nsh29_n s29 d28 VSS VSS nmos_lvt nfin=1 l=21n
Nsh30_p s30 d29 VDD VDD pmos_lvt nfin=1 l=21n
Nsh30_n s30 d29 VSS VSS nmos_lvt nfin=1 l=21n
Nsh31_p s31 d30 VDD VDD pmos_lvt nfin=1 l=21n
Nsh31_n s31 d30 VSS VSS nmos_lvt nfin=1 l=21n
Nsh32_p s32 d31 VDD VDD pmos_lvt nfin=1 l=21n
Nsh32_n s32 d31 VSS VSS nmos_lvt nfin=1 l=21n
* unit loads u<node>_<bit> (the bit's units on that node merged, nfin = units): a transmission gate
* (NMOS gate en<b>, PMOS gate eb<b>) from the chain node to the unit capacitor; a precharge NMOS
* (gate eb<b>) holds a disabled unit's capacitor at the node's shadow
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
