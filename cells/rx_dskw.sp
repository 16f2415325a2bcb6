* rx_dskw: one bit's read deskew. Both strobe phases of the bit, dqs_i -> oi and dqs_q -> oq, are
* delayed alike by a 6-bit code s5..s0 (s0 = LSB; 64 codes, code 0 the shortest delay). Non-inverting
* (a rising dqs_i gives a rising oi). It sits between the bit's tap on the strobe spine and the bit's
* dqs_dist, so the bit's samplers and its detector move together; the DQ path is not touched.
*
* Topology (pre-layout, schematic), per phase (the q phase is a copy of the i phase):
*   dqs_x -> A0 -> d0 -> A1 -> d1 -> A2 -> d2 -> A3 -> d3 -> A4 -> d4 -> B -> ox     (6 inverters)
*   A0 is an input buffer (d0 carries no switched load); the steps are switched loads on the four
*   chain nodes d1..d4: 63 identical unit loads a phase, each a transmission gate (nmos_slvt 1 fin,
*   gate en<b>; pmos_slvt 1 fin, gate ds<b>) from a chain node to the unit's node, a reset NMOS (lvt
*   1 fin, gate ds<b>) that holds a disabled unit's node at VSS, and the unit's load: Cu = 0.02 fF *
*   cscale plus the unit node's wire estimate 0.05 fF * cscale * wirescale. Bit b owns 2^b units
*   (binary weights by unit count, so every weight is an exact multiple of one unit, wire load
*   included). As in rx_dline, the units of one bit on one node are merged into one unit of k fins
*   in each of its three devices with k Cu and k wire loads (identical units between the same nets
*   carry the same voltages, and BSIM-CMG's currents and charges scale with nfin). Placement:
*     bit5: 8 units on each of d1..d4   bit4: 4 on each   bit3: 2 on each   bit2: 1 on each
*     bit1: 1 on d3, 1 on d4            bit0: 1 on d4
*   so bits 2..5 load every node alike (the major carries 3->4, 7->8, 15->16, 31->32 move units
*   between identically loaded nodes: code 31 has 7, 7, 8, 9 units on d1..d4 and code 32 8 on each),
*   bits 1..5 have as many units on odd nodes (which fall when dqs_x rises) as on even ones, so
*   rising and falling edges see the same load, and bit0 shares d4 with bit1, so the step from
*   4k+1 to 4k+2 (bit0 off, bit1 on) is exactly one d3 unit. With bit0 on d1 instead (the
*   sign-off run of that draft, Cu 0.04 fF) a d1 unit moved the delay less than a d3 or d4 unit
*   at mid codes (about 0.72 against 0.89 ps at ss with doubled wires, falling edge), and the
*   steps 4k+1 -> 4k+2 were the largest: 1.047 ps at 21 -> 22 at ss with doubled wires (0.79 ss,
*   0.52 tt), over the 0.95 ps limit.
*   Why the input buffer A0: in a draft without it (A1 driven by the tap directly), a unit on d1
*   moved the delay by about 0.45 ps at tt against 0.30..0.37 ps on d2..d4 (the tap's slow edge
*   into the loaded A1), so the steps involving bit0 and bit1 ranged 0.15..0.45 ps at tt and
*   0.26..0.86 ps at ss with doubled wires; with A0 the steps run the figures below, and d1's
*   load no longer hangs on the tap's edge (which differs from tap to tap along the spine).
*   Why four loaded nodes: every node must swing fully within the half period (83 ps) at code 63 at
*   ss with doubled wires, where the range is about 48 ps. A draft with all 63 units on one node
*   (tt, 41 ps range) left that node swinging between 0.07 and 0.58 V and the delay moved by
*   2.8 ps from edge to edge; four nodes of about 12 ps each at ss with doubled wires settle from
*   the second edge on (edges 2 and 3 agree within 0.001 ps at every code, the bench's check;
*   with the codes stepped while the strobe runs, a code's second and third edges after its change
*   agree within 0.0004 ps at tt and ss with doubled wires, while its first edge, read, was 0.116
*   ps short of the settled delay after 31 -> 32 at tt).
*   Code lines: s<b> -> one 1n/1p inverter (sn<b>, shared) -> per phase en<x><b> (inverter) ->
*   ds<x><b> (inverter). Each phase has its own en/ds lines, sized with the bit's switch fins: a first
*   draft with the code inverters shared by both phases (1n/1p driving the PMOS and reset gates of
*   both phases) let the switches' channel charge kick the shared lines, which recovered in about
*   200 ps: the delay settled over several edges and oq - oi moved by up to 0.7 ps with the code.
*
* Interface (as designed and as simulated):
*   dqs_i, dqs_q: full-swing strobe phases from the bit's spine tap; input: A0's gates, lvt 3n/4p
*     (7 fins; about 0.4 fF by rx_dline's measured 0.06 fF a fin, not measured on this cell; below
*     dqs_dist's 1.59 fF).
*   s0..s5: static CMOS levels from the logic's register (s0 LSB); each drives one 1n/1p inverter.
*   oi, oq: each drives one dqs_dist (1.59 fF at tt) plus 0.3 fF * cscale * wirescale of wire.
*
* Sizes (target -> equation -> choice):
*   Unit: the smallest switch (TG 1+1 fin slvt, full swing both ways like rx_dline's units; an
*     NMOS-only switch made rx_dline's delay convex and history dependent) and reset (lvt 1 fin);
*     Cu: the step at ss with doubled wires (the largest) <= 0.95 ps with some margin, and the
*     largest range that leaves: without Cu the largest steps of 16 codes run were 0.38 tt and
*     0.68 ps ss with doubled wires (range 21.9 ps at tt); Cu = 0.04 fF gave range 27.7 ps at tt and
*     (with bit0 on d1) 1.047 ps at ss with doubled wires; Cu = 0.03 fF with bit0 on d4 0.956 ps
*     there (the falling edge's steps through a d4 unit, 4k -> 4k+1 and 4k+2 -> 4k+3; 0.723 ss,
*     range 38.2 ps ss); Cu = 0.02 fF gives the figures below (the unit load scaled by about 0.95:
*     the switch and reset diffusion, about 0.09 fF at ss from the runs with and without Cu, plus
*     Cu and wire). Cu does not follow wirescale, so it also lowers the steps' growth with doubled
*     wires.
*   A1..A4 lvt 6n/7p: the unit step is the chain driver's resistance times the unit load: 3n/4p
*     gave 0.6..0.7 ps at tt without Cu, 5n/6p up to 1.07 ps at ss with doubled wires (both without
*     A0); 6n/7p with Cu sets the steps. All four identical, each loaded by the next 6n/7p gate
*     (d4 by B's).
*   A0 lvt 3n/4p: small input load on the spine; fan-out about 2 into A1.
*   B lvt 2n/3p: oi's 20-80 % edge into dqs_dist + 0.3 fF about 12 / 13 ps at tt (rx_dline's dqs_i
*     into dqs_dist + 30 fF: 14.0 / 12.3 ps), so dqs_dist sees the edge it was designed for.
*   Code lines: sn<b> 1n/1p; en<x><b> nfin = max(1, 2^b / 8), ds<x><b> nfin = max(1, 2^b / 4) (n and
*     p alike): each line's driver grows with the switch fins it holds (ds holds twice en's gates).
*   Chain node wire estimates 0.1 fF * cscale * wirescale (d0..d4).
*   Devices: 198 a cell (2 x 93 a phase, 12 shared).
*
* Simulated: the dskw bench (catrak/dskw.py, bench/tb_rx_dskw.sp): all 64 codes. The figures below
* are from its first form: one copy a code (two decks of 32 codes and 2 supply copies), static
* codes through 1 kohm, transient from zero (uic), clock edge 2 measured, edge 3 checked against it.
* The bench now steps the static code lines through the codes while the strobe runs, in two decks
* of one copy (codes 0..31 and 32..63; a code's first clock edge after its change settles, the
* second is read, the third checked against it; the code lines change 1.05 periods after a check
* edge and must not move in a read window), and the supply copies in two short static decks of
* their own; at tt and ss with doubled wires every figure it prints and every table of its
* dskw.json came within 0.0011 ps of the first form's (reversals equal). Each phase driven by an
* inverter pair lvt 3n/4p then 1n/1p behind 50 ohm from ideal 6 GHz phases with 20 ps edges (dqs_q
* a quarter period after dqs_i), 0.15 fF wire on each driver node; oi / oq with 0.3 fF wire into
* dqs_dist with 3.5 / 2 / 1.5 fF * cscale on cki / ckib / ckq. Delays from the cell's input pin
* (vdd/2) to its output pin (vdd/2), rising / falling (ps), and the figures (steps over the four
* tables oi, oq rising and falling), from `signoff sim signoff/catrak.toml dskw --corner tt` (and
* ss, ff; ss with doubled wires is the ss run's wirescale = 2 row), first form:
*   code               tt              ss              ff          ss wl2
*      0     26.06/ 26.88    35.82/ 35.67    20.61/ 21.62    42.38/ 42.38
*      1     26.51/ 27.29    36.38/ 36.32    20.91/ 21.96    43.15/ 43.26
*      2     26.86/ 27.65    36.90/ 36.80    21.19/ 22.22    43.82/ 43.87
*      3     27.28/ 28.09    37.50/ 37.45    21.53/ 22.53    44.63/ 44.77
*      4     27.61/ 28.37    37.98/ 37.87    21.76/ 22.79    45.23/ 45.27
*      7     28.82/ 29.63    39.72/ 39.68    22.69/ 23.69    47.55/ 47.72
*      8     29.12/ 29.94    40.18/ 40.08    22.91/ 23.93    48.18/ 48.23
*     15     31.94/ 32.76    44.19/ 44.18    25.06/ 26.07    53.59/ 53.78
*     16     32.26/ 33.06    44.68/ 44.59    25.30/ 26.30    54.23/ 54.33
*     31     38.23/ 39.08    53.28/ 53.27    29.80/ 30.86    65.94/ 66.15
*     32     38.58/ 39.39    53.79/ 53.71    30.06/ 31.10    66.61/ 66.75
*     33     39.00/ 39.84    54.39/ 54.36    30.37/ 31.42    67.44/ 67.64
*     47     44.56/ 45.42    62.42/ 62.40    34.54/ 35.66    78.39/ 78.58
*     48     44.90/ 45.76    62.92/ 62.85    34.81/ 35.91    79.08/ 79.19
*     62     50.46/ 51.34    70.96/ 70.87    39.00/ 40.14    90.04/ 90.06
*     63     50.87/ 51.78    71.56/ 71.51    39.31/ 40.46    90.83/ 90.91
*   largest step                         0.458       0.676       0.361       0.909
*     at (ir, if)                        8, 14      24, 12      24, 16      16, 12
*   smallest step                        0.289       0.402       0.215       0.499
*   range 63 - 0 (oi rising)             24.82       35.74       18.70       48.45
*   reversals                                0           0           0           0
*   max |iq skew|                       0.0008      0.0052      0.0004      0.0272
*   ps/mV code 0                        0.0330      0.0518      0.0193      0.0651
*   ps/mV code 63                       0.0752      0.1212      0.0469      0.1602
*   oi 20-80 r/f code 0              12.1/13.3   17.7/17.4    9.4/11.0   23.3/22.9
*   oi 20-80 r/f code 63             13.7/14.8   20.2/19.8   10.7/12.2   26.5/26.1
*   dqs_i pin 20-80 r/f code 0         9.2/6.9    13.5/9.3     7.1/5.7   17.8/12.4
*   settle (edge 3 - edge 2)            0.0001      0.0001      0.0005      0.0001
*   (oq's delays equal oi's within the iq skew above; code 0 -> 63 at tt with doubled wires: largest
*   step 0.590 ps, range 32.19 ps.) ps/mV: the oi rising delay at vdd - 20 mV less that at
*   vdd + 20 mV (the cell's supply alone), over 40 mV. Every other code: the bench's dskw.json.
*
* Not done: layout and extracted wire loads (the 0.05 / 0.1 fF estimates stand in), mismatch (the
* unit steps and oq - oi will move with device mismatch), the input capacitance (not measured),
* supply noise and jitter beyond the +-20 mV static supply figures, the delay during a code change
* (the bench steps the codes while the strobe runs but reads only edges whose code lines hold
* still, from a code's second edge on), other tap edges than the bench driver's.
.subckt rx_dskw dqs_i dqs_q oi oq s0 s1 s2 s3 s4 s5 VDD VSS
* code inputs: sn<b> = inverted s<b>, one 1n/1p inverter a bit (the only load on the s pins)
Nsn0_p sn0 s0 VDD VDD pmos_lvt nfin=1 l=21n
Nsn0_n sn0 s0 VSS VSS nmos_lvt nfin=1 l=21n
Nsn1_p sn1 s1 VDD VDD pmos_lvt nfin=1 l=21n
Nsn1_n sn1 s1 VSS VSS nmos_lvt nfin=1 l=21n
Nsn2_p sn2 s2 VDD VDD pmos_lvt nfin=1 l=21n
Nsn2_n sn2 s2 VSS VSS nmos_lvt nfin=1 l=21n
Nsn3_p sn3 s3 VDD VDD pmos_lvt nfin=1 l=21n
Nsn3_n sn3 s3 VSS VSS nmos_lvt nfin=1 l=21n
Nsn4_p sn4 s4 VDD VDD pmos_lvt nfin=1 l=21n
Nsn4_n sn4 s4 VSS VSS nmos_lvt nfin=1 l=21n
Nsn5_p sn5 s5 VDD VDD pmos_lvt nfin=1 l=21n
Nsn5_n sn5 s5 VSS VSS nmos_lvt nfin=1 l=21n
* ---- phase i: dqs_i -> oi
* chain: input buffer A0 (d0i), A1..A4 drive the loaded nodes d1i..d4i, B the output oi
Na0i_p d0i dqs_i VDD VDD pmos_lvt nfin=4 l=21n
Na0i_n d0i dqs_i VSS VSS nmos_lvt nfin=3 l=21n
Na1i_p d1i d0i VDD VDD pmos_lvt nfin=7 l=21n
Na1i_n d1i d0i VSS VSS nmos_lvt nfin=6 l=21n
Na2i_p d2i d1i VDD VDD pmos_lvt nfin=7 l=21n
Na2i_n d2i d1i VSS VSS nmos_lvt nfin=6 l=21n
Na3i_p d3i d2i VDD VDD pmos_lvt nfin=7 l=21n
Na3i_n d3i d2i VSS VSS nmos_lvt nfin=6 l=21n
Na4i_p d4i d3i VDD VDD pmos_lvt nfin=7 l=21n
Na4i_n d4i d3i VSS VSS nmos_lvt nfin=6 l=21n
Nbi_p oi d4i VDD VDD pmos_lvt nfin=3 l=21n
Nbi_n oi d4i VSS VSS nmos_lvt nfin=2 l=21n
* estimated wire loads of the chain nodes
Cw0i d0i VSS {0.1f*cscale*wirescale}
Cw1i d1i VSS {0.1f*cscale*wirescale}
Cw2i d2i VSS {0.1f*cscale*wirescale}
Cw3i d3i VSS {0.1f*cscale*wirescale}
Cw4i d4i VSS {0.1f*cscale*wirescale}
* this phase's code lines: eni<b> = s<b> (NMOS switch gates), dsi<b> = inverted s<b> (PMOS switch and reset gates)
Nei0_p eni0 sn0 VDD VDD pmos_lvt nfin=1 l=21n
Nei0_n eni0 sn0 VSS VSS nmos_lvt nfin=1 l=21n
Ndi0_p dsi0 eni0 VDD VDD pmos_lvt nfin=1 l=21n
Ndi0_n dsi0 eni0 VSS VSS nmos_lvt nfin=1 l=21n
Nei1_p eni1 sn1 VDD VDD pmos_lvt nfin=1 l=21n
Nei1_n eni1 sn1 VSS VSS nmos_lvt nfin=1 l=21n
Ndi1_p dsi1 eni1 VDD VDD pmos_lvt nfin=1 l=21n
Ndi1_n dsi1 eni1 VSS VSS nmos_lvt nfin=1 l=21n
Nei2_p eni2 sn2 VDD VDD pmos_lvt nfin=1 l=21n
Nei2_n eni2 sn2 VSS VSS nmos_lvt nfin=1 l=21n
Ndi2_p dsi2 eni2 VDD VDD pmos_lvt nfin=1 l=21n
Ndi2_n dsi2 eni2 VSS VSS nmos_lvt nfin=1 l=21n
Nei3_p eni3 sn3 VDD VDD pmos_lvt nfin=1 l=21n
Nei3_n eni3 sn3 VSS VSS nmos_lvt nfin=1 l=21n
Ndi3_p dsi3 eni3 VDD VDD pmos_lvt nfin=2 l=21n
Ndi3_n dsi3 eni3 VSS VSS nmos_lvt nfin=2 l=21n
Nei4_p eni4 sn4 VDD VDD pmos_lvt nfin=2 l=21n
Nei4_n eni4 sn4 VSS VSS nmos_lvt nfin=2 l=21n
Ndi4_p dsi4 eni4 VDD VDD pmos_lvt nfin=4 l=21n
Ndi4_n dsi4 eni4 VSS VSS nmos_lvt nfin=4 l=21n
Nei5_p eni5 sn5 VDD VDD pmos_lvt nfin=4 l=21n
Nei5_n eni5 sn5 VSS VSS nmos_lvt nfin=4 l=21n
Ndi5_p dsi5 eni5 VDD VDD pmos_lvt nfin=8 l=21n
Ndi5_n dsi5 eni5 VSS VSS nmos_lvt nfin=8 l=21n
* bit 0: 1 unit(s), 1 on d4i
Nui0_4_tn ui0_4 eni0 d4i VSS nmos_slvt nfin=1 l=21n
Nui0_4_tp ui0_4 dsi0 d4i VDD pmos_slvt nfin=1 l=21n
Nui0_4_r ui0_4 dsi0 VSS VSS nmos_lvt nfin=1 l=21n
Cui0_4 ui0_4 VSS {1*0.02f*cscale}
Cwi0_4 ui0_4 VSS {1*0.05f*cscale*wirescale}
* bit 1: 2 unit(s), 1 on d3i, 1 on d4i
Nui1_3_tn ui1_3 eni1 d3i VSS nmos_slvt nfin=1 l=21n
Nui1_3_tp ui1_3 dsi1 d3i VDD pmos_slvt nfin=1 l=21n
Nui1_3_r ui1_3 dsi1 VSS VSS nmos_lvt nfin=1 l=21n
Cui1_3 ui1_3 VSS {1*0.02f*cscale}
Cwi1_3 ui1_3 VSS {1*0.05f*cscale*wirescale}
Nui1_4_tn ui1_4 eni1 d4i VSS nmos_slvt nfin=1 l=21n
Nui1_4_tp ui1_4 dsi1 d4i VDD pmos_slvt nfin=1 l=21n
Nui1_4_r ui1_4 dsi1 VSS VSS nmos_lvt nfin=1 l=21n
Cui1_4 ui1_4 VSS {1*0.02f*cscale}
Cwi1_4 ui1_4 VSS {1*0.05f*cscale*wirescale}
* bit 2: 4 unit(s), 1 on d1i, 1 on d2i, 1 on d3i, 1 on d4i
Nui2_1_tn ui2_1 eni2 d1i VSS nmos_slvt nfin=1 l=21n
Nui2_1_tp ui2_1 dsi2 d1i VDD pmos_slvt nfin=1 l=21n
Nui2_1_r ui2_1 dsi2 VSS VSS nmos_lvt nfin=1 l=21n
Cui2_1 ui2_1 VSS {1*0.02f*cscale}
Cwi2_1 ui2_1 VSS {1*0.05f*cscale*wirescale}
Nui2_2_tn ui2_2 eni2 d2i VSS nmos_slvt nfin=1 l=21n
Nui2_2_tp ui2_2 dsi2 d2i VDD pmos_slvt nfin=1 l=21n
Nui2_2_r ui2_2 dsi2 VSS VSS nmos_lvt nfin=1 l=21n
Cui2_2 ui2_2 VSS {1*0.02f*cscale}
Cwi2_2 ui2_2 VSS {1*0.05f*cscale*wirescale}
Nui2_3_tn ui2_3 eni2 d3i VSS nmos_slvt nfin=1 l=21n
Nui2_3_tp ui2_3 dsi2 d3i VDD pmos_slvt nfin=1 l=21n
Nui2_3_r ui2_3 dsi2 VSS VSS nmos_lvt nfin=1 l=21n
Cui2_3 ui2_3 VSS {1*0.02f*cscale}
Cwi2_3 ui2_3 VSS {1*0.05f*cscale*wirescale}
Nui2_4_tn ui2_4 eni2 d4i VSS nmos_slvt nfin=1 l=21n
Nui2_4_tp ui2_4 dsi2 d4i VDD pmos_slvt nfin=1 l=21n
Nui2_4_r ui2_4 dsi2 VSS VSS nmos_lvt nfin=1 l=21n
Cui2_4 ui2_4 VSS {1*0.02f*cscale}
Cwi2_4 ui2_4 VSS {1*0.05f*cscale*wirescale}
* bit 3: 8 unit(s), 2 on d1i, 2 on d2i, 2 on d3i, 2 on d4i
Nui3_1_tn ui3_1 eni3 d1i VSS nmos_slvt nfin=2 l=21n
Nui3_1_tp ui3_1 dsi3 d1i VDD pmos_slvt nfin=2 l=21n
Nui3_1_r ui3_1 dsi3 VSS VSS nmos_lvt nfin=2 l=21n
Cui3_1 ui3_1 VSS {2*0.02f*cscale}
Cwi3_1 ui3_1 VSS {2*0.05f*cscale*wirescale}
Nui3_2_tn ui3_2 eni3 d2i VSS nmos_slvt nfin=2 l=21n
Nui3_2_tp ui3_2 dsi3 d2i VDD pmos_slvt nfin=2 l=21n
Nui3_2_r ui3_2 dsi3 VSS VSS nmos_lvt nfin=2 l=21n
Cui3_2 ui3_2 VSS {2*0.02f*cscale}
Cwi3_2 ui3_2 VSS {2*0.05f*cscale*wirescale}
Nui3_3_tn ui3_3 eni3 d3i VSS nmos_slvt nfin=2 l=21n
Nui3_3_tp ui3_3 dsi3 d3i VDD pmos_slvt nfin=2 l=21n
Nui3_3_r ui3_3 dsi3 VSS VSS nmos_lvt nfin=2 l=21n
Cui3_3 ui3_3 VSS {2*0.02f*cscale}
Cwi3_3 ui3_3 VSS {2*0.05f*cscale*wirescale}
Nui3_4_tn ui3_4 eni3 d4i VSS nmos_slvt nfin=2 l=21n
Nui3_4_tp ui3_4 dsi3 d4i VDD pmos_slvt nfin=2 l=21n
Nui3_4_r ui3_4 dsi3 VSS VSS nmos_lvt nfin=2 l=21n
Cui3_4 ui3_4 VSS {2*0.02f*cscale}
Cwi3_4 ui3_4 VSS {2*0.05f*cscale*wirescale}
* bit 4: 16 unit(s), 4 on d1i, 4 on d2i, 4 on d3i, 4 on d4i
Nui4_1_tn ui4_1 eni4 d1i VSS nmos_slvt nfin=4 l=21n
Nui4_1_tp ui4_1 dsi4 d1i VDD pmos_slvt nfin=4 l=21n
Nui4_1_r ui4_1 dsi4 VSS VSS nmos_lvt nfin=4 l=21n
Cui4_1 ui4_1 VSS {4*0.02f*cscale}
Cwi4_1 ui4_1 VSS {4*0.05f*cscale*wirescale}
Nui4_2_tn ui4_2 eni4 d2i VSS nmos_slvt nfin=4 l=21n
Nui4_2_tp ui4_2 dsi4 d2i VDD pmos_slvt nfin=4 l=21n
Nui4_2_r ui4_2 dsi4 VSS VSS nmos_lvt nfin=4 l=21n
Cui4_2 ui4_2 VSS {4*0.02f*cscale}
Cwi4_2 ui4_2 VSS {4*0.05f*cscale*wirescale}
Nui4_3_tn ui4_3 eni4 d3i VSS nmos_slvt nfin=4 l=21n
Nui4_3_tp ui4_3 dsi4 d3i VDD pmos_slvt nfin=4 l=21n
Nui4_3_r ui4_3 dsi4 VSS VSS nmos_lvt nfin=4 l=21n
Cui4_3 ui4_3 VSS {4*0.02f*cscale}
Cwi4_3 ui4_3 VSS {4*0.05f*cscale*wirescale}
Nui4_4_tn ui4_4 eni4 d4i VSS nmos_slvt nfin=4 l=21n
Nui4_4_tp ui4_4 dsi4 d4i VDD pmos_slvt nfin=4 l=21n
Nui4_4_r ui4_4 dsi4 VSS VSS nmos_lvt nfin=4 l=21n
Cui4_4 ui4_4 VSS {4*0.02f*cscale}
Cwi4_4 ui4_4 VSS {4*0.05f*cscale*wirescale}
* bit 5: 32 unit(s), 8 on d1i, 8 on d2i, 8 on d3i, 8 on d4i
Nui5_1_tn ui5_1 eni5 d1i VSS nmos_slvt nfin=8 l=21n
Nui5_1_tp ui5_1 dsi5 d1i VDD pmos_slvt nfin=8 l=21n
Nui5_1_r ui5_1 dsi5 VSS VSS nmos_lvt nfin=8 l=21n
Cui5_1 ui5_1 VSS {8*0.02f*cscale}
Cwi5_1 ui5_1 VSS {8*0.05f*cscale*wirescale}
Nui5_2_tn ui5_2 eni5 d2i VSS nmos_slvt nfin=8 l=21n
Nui5_2_tp ui5_2 dsi5 d2i VDD pmos_slvt nfin=8 l=21n
Nui5_2_r ui5_2 dsi5 VSS VSS nmos_lvt nfin=8 l=21n
Cui5_2 ui5_2 VSS {8*0.02f*cscale}
Cwi5_2 ui5_2 VSS {8*0.05f*cscale*wirescale}
Nui5_3_tn ui5_3 eni5 d3i VSS nmos_slvt nfin=8 l=21n
Nui5_3_tp ui5_3 dsi5 d3i VDD pmos_slvt nfin=8 l=21n
Nui5_3_r ui5_3 dsi5 VSS VSS nmos_lvt nfin=8 l=21n
Cui5_3 ui5_3 VSS {8*0.02f*cscale}
Cwi5_3 ui5_3 VSS {8*0.05f*cscale*wirescale}
Nui5_4_tn ui5_4 eni5 d4i VSS nmos_slvt nfin=8 l=21n
Nui5_4_tp ui5_4 dsi5 d4i VDD pmos_slvt nfin=8 l=21n
Nui5_4_r ui5_4 dsi5 VSS VSS nmos_lvt nfin=8 l=21n
Cui5_4 ui5_4 VSS {8*0.02f*cscale}
Cwi5_4 ui5_4 VSS {8*0.05f*cscale*wirescale}
* ---- phase q: dqs_q -> oq (a copy of the i phase)
* chain: input buffer A0 (d0q), A1..A4 drive the loaded nodes d1q..d4q, B the output oq
Na0q_p d0q dqs_q VDD VDD pmos_lvt nfin=4 l=21n
Na0q_n d0q dqs_q VSS VSS nmos_lvt nfin=3 l=21n
Na1q_p d1q d0q VDD VDD pmos_lvt nfin=7 l=21n
Na1q_n d1q d0q VSS VSS nmos_lvt nfin=6 l=21n
Na2q_p d2q d1q VDD VDD pmos_lvt nfin=7 l=21n
Na2q_n d2q d1q VSS VSS nmos_lvt nfin=6 l=21n
Na3q_p d3q d2q VDD VDD pmos_lvt nfin=7 l=21n
Na3q_n d3q d2q VSS VSS nmos_lvt nfin=6 l=21n
Na4q_p d4q d3q VDD VDD pmos_lvt nfin=7 l=21n
Na4q_n d4q d3q VSS VSS nmos_lvt nfin=6 l=21n
Nbq_p oq d4q VDD VDD pmos_lvt nfin=3 l=21n
Nbq_n oq d4q VSS VSS nmos_lvt nfin=2 l=21n
* estimated wire loads of the chain nodes
Cw0q d0q VSS {0.1f*cscale*wirescale}
Cw1q d1q VSS {0.1f*cscale*wirescale}
Cw2q d2q VSS {0.1f*cscale*wirescale}
Cw3q d3q VSS {0.1f*cscale*wirescale}
Cw4q d4q VSS {0.1f*cscale*wirescale}
* this phase's code lines: enq<b> = s<b> (NMOS switch gates), dsq<b> = inverted s<b> (PMOS switch and reset gates)
Neq0_p enq0 sn0 VDD VDD pmos_lvt nfin=1 l=21n
Neq0_n enq0 sn0 VSS VSS nmos_lvt nfin=1 l=21n
Ndq0_p dsq0 enq0 VDD VDD pmos_lvt nfin=1 l=21n
Ndq0_n dsq0 enq0 VSS VSS nmos_lvt nfin=1 l=21n
Neq1_p enq1 sn1 VDD VDD pmos_lvt nfin=1 l=21n
Neq1_n enq1 sn1 VSS VSS nmos_lvt nfin=1 l=21n
Ndq1_p dsq1 enq1 VDD VDD pmos_lvt nfin=1 l=21n
Ndq1_n dsq1 enq1 VSS VSS nmos_lvt nfin=1 l=21n
Neq2_p enq2 sn2 VDD VDD pmos_lvt nfin=1 l=21n
Neq2_n enq2 sn2 VSS VSS nmos_lvt nfin=1 l=21n
Ndq2_p dsq2 enq2 VDD VDD pmos_lvt nfin=1 l=21n
Ndq2_n dsq2 enq2 VSS VSS nmos_lvt nfin=1 l=21n
Neq3_p enq3 sn3 VDD VDD pmos_lvt nfin=1 l=21n
Neq3_n enq3 sn3 VSS VSS nmos_lvt nfin=1 l=21n
Ndq3_p dsq3 enq3 VDD VDD pmos_lvt nfin=2 l=21n
Ndq3_n dsq3 enq3 VSS VSS nmos_lvt nfin=2 l=21n
Neq4_p enq4 sn4 VDD VDD pmos_lvt nfin=2 l=21n
Neq4_n enq4 sn4 VSS VSS nmos_lvt nfin=2 l=21n
Ndq4_p dsq4 enq4 VDD VDD pmos_lvt nfin=4 l=21n
Ndq4_n dsq4 enq4 VSS VSS nmos_lvt nfin=4 l=21n
Neq5_p enq5 sn5 VDD VDD pmos_lvt nfin=4 l=21n
Neq5_n enq5 sn5 VSS VSS nmos_lvt nfin=4 l=21n
Ndq5_p dsq5 enq5 VDD VDD pmos_lvt nfin=8 l=21n
Ndq5_n dsq5 enq5 VSS VSS nmos_lvt nfin=8 l=21n
* bit 0: 1 unit(s), 1 on d4q
Nuq0_4_tn uq0_4 enq0 d4q VSS nmos_slvt nfin=1 l=21n
Nuq0_4_tp uq0_4 dsq0 d4q VDD pmos_slvt nfin=1 l=21n
Nuq0_4_r uq0_4 dsq0 VSS VSS nmos_lvt nfin=1 l=21n
Cuq0_4 uq0_4 VSS {1*0.02f*cscale}
Cwq0_4 uq0_4 VSS {1*0.05f*cscale*wirescale}
* bit 1: 2 unit(s), 1 on d3q, 1 on d4q
Nuq1_3_tn uq1_3 enq1 d3q VSS nmos_slvt nfin=1 l=21n
Nuq1_3_tp uq1_3 dsq1 d3q VDD pmos_slvt nfin=1 l=21n
Nuq1_3_r uq1_3 dsq1 VSS VSS nmos_lvt nfin=1 l=21n
Cuq1_3 uq1_3 VSS {1*0.02f*cscale}
Cwq1_3 uq1_3 VSS {1*0.05f*cscale*wirescale}
Nuq1_4_tn uq1_4 enq1 d4q VSS nmos_slvt nfin=1 l=21n
Nuq1_4_tp uq1_4 dsq1 d4q VDD pmos_slvt nfin=1 l=21n
Nuq1_4_r uq1_4 dsq1 VSS VSS nmos_lvt nfin=1 l=21n
Cuq1_4 uq1_4 VSS {1*0.02f*cscale}
Cwq1_4 uq1_4 VSS {1*0.05f*cscale*wirescale}
* bit 2: 4 unit(s), 1 on d1q, 1 on d2q, 1 on d3q, 1 on d4q
Nuq2_1_tn uq2_1 enq2 d1q VSS nmos_slvt nfin=1 l=21n
Nuq2_1_tp uq2_1 dsq2 d1q VDD pmos_slvt nfin=1 l=21n
Nuq2_1_r uq2_1 dsq2 VSS VSS nmos_lvt nfin=1 l=21n
Cuq2_1 uq2_1 VSS {1*0.02f*cscale}
Cwq2_1 uq2_1 VSS {1*0.05f*cscale*wirescale}
Nuq2_2_tn uq2_2 enq2 d2q VSS nmos_slvt nfin=1 l=21n
Nuq2_2_tp uq2_2 dsq2 d2q VDD pmos_slvt nfin=1 l=21n
Nuq2_2_r uq2_2 dsq2 VSS VSS nmos_lvt nfin=1 l=21n
Cuq2_2 uq2_2 VSS {1*0.02f*cscale}
Cwq2_2 uq2_2 VSS {1*0.05f*cscale*wirescale}
Nuq2_3_tn uq2_3 enq2 d3q VSS nmos_slvt nfin=1 l=21n
Nuq2_3_tp uq2_3 dsq2 d3q VDD pmos_slvt nfin=1 l=21n
Nuq2_3_r uq2_3 dsq2 VSS VSS nmos_lvt nfin=1 l=21n
Cuq2_3 uq2_3 VSS {1*0.02f*cscale}
Cwq2_3 uq2_3 VSS {1*0.05f*cscale*wirescale}
Nuq2_4_tn uq2_4 enq2 d4q VSS nmos_slvt nfin=1 l=21n
Nuq2_4_tp uq2_4 dsq2 d4q VDD pmos_slvt nfin=1 l=21n
Nuq2_4_r uq2_4 dsq2 VSS VSS nmos_lvt nfin=1 l=21n
Cuq2_4 uq2_4 VSS {1*0.02f*cscale}
Cwq2_4 uq2_4 VSS {1*0.05f*cscale*wirescale}
* bit 3: 8 unit(s), 2 on d1q, 2 on d2q, 2 on d3q, 2 on d4q
Nuq3_1_tn uq3_1 enq3 d1q VSS nmos_slvt nfin=2 l=21n
Nuq3_1_tp uq3_1 dsq3 d1q VDD pmos_slvt nfin=2 l=21n
Nuq3_1_r uq3_1 dsq3 VSS VSS nmos_lvt nfin=2 l=21n
Cuq3_1 uq3_1 VSS {2*0.02f*cscale}
Cwq3_1 uq3_1 VSS {2*0.05f*cscale*wirescale}
Nuq3_2_tn uq3_2 enq3 d2q VSS nmos_slvt nfin=2 l=21n
Nuq3_2_tp uq3_2 dsq3 d2q VDD pmos_slvt nfin=2 l=21n
Nuq3_2_r uq3_2 dsq3 VSS VSS nmos_lvt nfin=2 l=21n
Cuq3_2 uq3_2 VSS {2*0.02f*cscale}
Cwq3_2 uq3_2 VSS {2*0.05f*cscale*wirescale}
Nuq3_3_tn uq3_3 enq3 d3q VSS nmos_slvt nfin=2 l=21n
Nuq3_3_tp uq3_3 dsq3 d3q VDD pmos_slvt nfin=2 l=21n
Nuq3_3_r uq3_3 dsq3 VSS VSS nmos_lvt nfin=2 l=21n
Cuq3_3 uq3_3 VSS {2*0.02f*cscale}
Cwq3_3 uq3_3 VSS {2*0.05f*cscale*wirescale}
Nuq3_4_tn uq3_4 enq3 d4q VSS nmos_slvt nfin=2 l=21n
Nuq3_4_tp uq3_4 dsq3 d4q VDD pmos_slvt nfin=2 l=21n
Nuq3_4_r uq3_4 dsq3 VSS VSS nmos_lvt nfin=2 l=21n
Cuq3_4 uq3_4 VSS {2*0.02f*cscale}
Cwq3_4 uq3_4 VSS {2*0.05f*cscale*wirescale}
* bit 4: 16 unit(s), 4 on d1q, 4 on d2q, 4 on d3q, 4 on d4q
Nuq4_1_tn uq4_1 enq4 d1q VSS nmos_slvt nfin=4 l=21n
Nuq4_1_tp uq4_1 dsq4 d1q VDD pmos_slvt nfin=4 l=21n
Nuq4_1_r uq4_1 dsq4 VSS VSS nmos_lvt nfin=4 l=21n
Cuq4_1 uq4_1 VSS {4*0.02f*cscale}
Cwq4_1 uq4_1 VSS {4*0.05f*cscale*wirescale}
Nuq4_2_tn uq4_2 enq4 d2q VSS nmos_slvt nfin=4 l=21n
Nuq4_2_tp uq4_2 dsq4 d2q VDD pmos_slvt nfin=4 l=21n
Nuq4_2_r uq4_2 dsq4 VSS VSS nmos_lvt nfin=4 l=21n
Cuq4_2 uq4_2 VSS {4*0.02f*cscale}
Cwq4_2 uq4_2 VSS {4*0.05f*cscale*wirescale}
Nuq4_3_tn uq4_3 enq4 d3q VSS nmos_slvt nfin=4 l=21n
Nuq4_3_tp uq4_3 dsq4 d3q VDD pmos_slvt nfin=4 l=21n
Nuq4_3_r uq4_3 dsq4 VSS VSS nmos_lvt nfin=4 l=21n
Cuq4_3 uq4_3 VSS {4*0.02f*cscale}
Cwq4_3 uq4_3 VSS {4*0.05f*cscale*wirescale}
Nuq4_4_tn uq4_4 enq4 d4q VSS nmos_slvt nfin=4 l=21n
Nuq4_4_tp uq4_4 dsq4 d4q VDD pmos_slvt nfin=4 l=21n
Nuq4_4_r uq4_4 dsq4 VSS VSS nmos_lvt nfin=4 l=21n
Cuq4_4 uq4_4 VSS {4*0.02f*cscale}
Cwq4_4 uq4_4 VSS {4*0.05f*cscale*wirescale}
* bit 5: 32 unit(s), 8 on d1q, 8 on d2q, 8 on d3q, 8 on d4q
Nuq5_1_tn uq5_1 enq5 d1q VSS nmos_slvt nfin=8 l=21n
Nuq5_1_tp uq5_1 dsq5 d1q VDD pmos_slvt nfin=8 l=21n
Nuq5_1_r uq5_1 dsq5 VSS VSS nmos_lvt nfin=8 l=21n
Cuq5_1 uq5_1 VSS {8*0.02f*cscale}
Cwq5_1 uq5_1 VSS {8*0.05f*cscale*wirescale}
Nuq5_2_tn uq5_2 enq5 d2q VSS nmos_slvt nfin=8 l=21n
Nuq5_2_tp uq5_2 dsq5 d2q VDD pmos_slvt nfin=8 l=21n
Nuq5_2_r uq5_2 dsq5 VSS VSS nmos_lvt nfin=8 l=21n
Cuq5_2 uq5_2 VSS {8*0.02f*cscale}
Cwq5_2 uq5_2 VSS {8*0.05f*cscale*wirescale}
Nuq5_3_tn uq5_3 enq5 d3q VSS nmos_slvt nfin=8 l=21n
Nuq5_3_tp uq5_3 dsq5 d3q VDD pmos_slvt nfin=8 l=21n
Nuq5_3_r uq5_3 dsq5 VSS VSS nmos_lvt nfin=8 l=21n
Cuq5_3 uq5_3 VSS {8*0.02f*cscale}
Cwq5_3 uq5_3 VSS {8*0.05f*cscale*wirescale}
Nuq5_4_tn uq5_4 enq5 d4q VSS nmos_slvt nfin=8 l=21n
Nuq5_4_tp uq5_4 dsq5 d4q VDD pmos_slvt nfin=8 l=21n
Nuq5_4_r uq5_4 dsq5 VSS VSS nmos_lvt nfin=8 l=21n
Cuq5_4 uq5_4 VSS {8*0.02f*cscale}
Cwq5_4 uq5_4 VSS {8*0.05f*cscale*wirescale}
.ends rx_dskw
