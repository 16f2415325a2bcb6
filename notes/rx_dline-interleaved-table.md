# rx_dline with interleaved units: the dline bench, the table from fewer codes, the strobe deck's cell

The delay line (cells/rx_dline.sp, the netlist with its final sizes of 6235c98) places bits 0..4
one unit on each chain node but d16 (bit 4 on d1, d3 .. d15 and d18, d20 .. d32; bit 3 on d2,
d6, d10, d14, d19, d23, d27, d31; bit 2 on d4, d12, d21, d29; bit 1 on d8, d25; bit 0 on d17),
bits 5 and 6 on every node as before. A unit is a transmission gate from d<n> (Nsu, gate en<b>;
Ntu, gate eb<b>) and a precharge NMOS Npu (gate eb<b>) that holds a disabled unit at its node's
shadow s<n> (an inverter from d<n-1>). Each bit's lines: code<b> -> inverter -> eb<b> ->
inverter -> en<b>. Every run below: ngspice 45, one thread each, two at a time (CATRAK_JOBS=2),
on that netlist unless said otherwise; the work first ran on the provisional sizes of 54e818e
(weaker code lines, 2n/2p shadows), whose figures are given only where they explain a choice.

## The bench

- `unit_map` reads each unit's devices (Nsu and Ntu from d<n>, Npu from s<n>, all meeting at
  u<n>_<k>, Cuu and Cw_u on it) and takes its bit from the lines that gate it, not from its name
  (so a crossed wiring reads as what it is); a unit whose devices do not match fails, and so does
  a device on an en/eb line that is no unit's or a line with no inverter driving it. It also
  returns each line's gate fins and its driver's PMOS and NMOS fins.
- The window check watches the changed bits' pin, eb<b> and en<b> (it watched cb<b>). SET_TOL is
  10 % of vdd (it was 5 %). At a static code the edges passing the units couple into the lines,
  eb<b> of a disabled bit most (its precharge NMOS is on, its channel under the shadow's swing):
  3.64 / 3.35 / 3.74 % of vdd at tt / ss / ff here (eb1 at code 0; at ff en0 at code 127), but
  5.55 / 4.01 / 6.69 % on the provisional sizes and 6.2 % with the swapped-bits fault's crossed
  lines there, where no line would have counted as settled within 5 %. The fixed-code runs now
  save the lines and give that bounce (line_bounce_pct); a run fails where it reaches 80 % of
  SET_TOL.
- Settle times of the lines (from the switch's start to the last of pin, eb<b>, en<b> within
  10 %), from the 128-code sweeps: bits 0..5 turning off (the slower way) 19.9, 23.7, 20.2, 21.9,
  20.5, 20.5 ps at tt and 25.6, 31.5, 25.2, 25.5, 23.5, 23.5 ps at ss; turning on 15.5 to 19.5
  ps (tt), 17.5 to 25.5 ps (ss); bit 6 (on only, in every sweep) 18.5 / 21.5 ps. The estimate
  (settle_estimates) is 4 + 0.14 x the sum over eb<b> and en<b> of (gate fins + 2.5 for the
  0.15 fF wire) / the fins of the line driver's weaker device, read from the netlist, in stages
  of the code-0 line (4.05 / 5.47 ps at tt / ss): 5.4, 6.0, 5.5, 5.7, 5.6, 5.7, 5.9 stages for
  bits 0..6, above the slowest measured (4.9, 5.9, 5.0, 5.4, 5.1, 5.1 and 4.6 stages, the larger
  of tt and ss). It was fitted on the provisional sizes (4.5 to 6.6 stages there, all under it).
  The old estimate (4 + 0.45 stages a fin on cb<b>, fitted to 1-fin inverters) would give 23 to
  320 ps here. The plan hardly depends on it: at tt 247 periods of sweep with the estimate, 255
  with 30 ps for every bit, 227 with none; the holds follow from the placement. The arrival
  estimate (class Arrival, LOAD_POWER unchanged) is within -1.2 .. +1.9 ps of the tt sweep at
  every node and code.
- A sweep ends at least a quarter period after a rising clk source edge (clear_of_clk_edge; the
  fixed-code decks too): a sweep that ended 14 ps after one counted the edge at c0 (the input
  inverter is fast) but not at clk, and pair() failed on it (c0 is saved where bit 4, 5 or 6
  steps, which is now every such step).
- Two rows of a data file with the same printed time (two time points closer than wrdata's seven
  digits, 10 fs at 13 ns; seen once, in the table's sweep at ss) are one: the later is kept
  (unique_times); before, the run failed on "time not increasing".

The dline bench by hand (`python3 -m catrak.dline --corner C`, CATRAK_JOBS=2) with the switch
rule that waited for e1 (today's rule and its figures: "The sweep's switch rule" below), against
the old cell's runs (notes/dline-table-from-16-codes.md, in brackets):

| corner | step_max_ps | step_min_ps | range_ps | reversals | q_minus_i_ps | codes 0 / 127 (ps) | fixed - sweep at 0 / 127 (ps) | device-iterations | CPU s |
|---|---|---|---|---:|---|---|---|---|---:|
| tt | 1.9441 (1.9041) | 1.1654 | 203.9419 (200.5449) | 0 | 42.1024 | 148.61 / 352.55 | +0.0031 / -0.0059 | 95.31 M (49.59) | 405 |
| ss | 2.9740 (2.8496) | 1.8418 | 321.5191 (317.1930) | 0 | 56.8885 | 200.21 / 521.73 | +0.0008 / +0.0096 | 106.90 M (53.57) | 456 |
| ff | 1.3198 (1.3458) | 0.7765 | 135.1163 (132.5196) | 0 | 33.8038 | 118.89 / 254.00 | -0.0011 / -0.0030 | 88.70 M (50.50) | 371 |

The range at ff is 135.1 ps (>= 120 needed); no repair sweep at any corner; smallest margins 9.7
to 11.5 ps after e1 and 39 to 43 ps before the boundary node; line bounce 3.64 / 3.35 / 3.74 %.
The same decks with every node saved (`--all-nodes`) gave the same figures to the last digit.

The cost is 1.8 to 2.0 times the old cell's. Every bit but bit 0 now has units within d1..d8,
so nearly every code switch must wait for the previous measured edge to leave the line (e1) and
be done before the next one reaches d7 or earlier: of the 126 steps, 17 / 97 / 12 are held one /
two / three periods at tt, 78 / 41 / 7 two / three / four at ss, 43 / 83 one / two at ff (the old
cell's bit-0 steps, half of all, switched while the edges were past d30); and the cell has 485
devices (407 before: the shadows and the precharge devices). The rule now waits only for the
nodes after the changed ones ("The sweep's switch rule" below).

Some of the sweep's figures are a little late where a switch comes close before its edge.
Fixed-code runs (static code, edge 6) at eight codes at ss, six of them the codes whose switches
came closest before their edges reached the boundary node (69 to 75 ps): the bench's sweep within
+0.017 ps at 32, 54, 36, 118 and 10, and +0.060, +0.074, +0.052 ps at 109, 126 and 107 (switches
73 to 75 ps before; 32 and 54, at 69 and 72 ps, were within 0.017). The lines had settled; the
measured edge carries the move of the edge half a period before it, which the switch caught on a
changed node (at 107 and 109 that edge was at d18 when the switch began, at 126 just past d8;
the cause and its size: "The sweep's switch rule" below). On the provisional sizes code 118 at
ss was +0.115 ps (hold 3, its switch 23 ps after the previous edge passed e1 and 75 ps before the
new one reached d7), where a sweep with another plan (hold 4) was within 0.003 ps.

## The sweep's switch rule

The rule above made every code switch wait until the previous measured edge had passed e1. It
now waits until that edge has passed the node SWITCH_MARGIN = 5 nodes after the last chain node
whose units the switch changes (catrak.dline.reach; past e1 the nodes are counted on both output
paths, the I path e2, dqs_i and the Q path q1 .. q8, f2, dqs_q, and the later of the two is
taken). The other half is unchanged: the changed bits' pin, eb<b> and en<b> settle within SET_TOL
before the next measured edge reaches the node before the first changed chain node. On this
placement the last changed node is d17 for a step of bit 0 alone (64 of the 127 steps), d25 for
bits 0..1 (32), d29 for bits 0..2 (16), d31 for bits 0..3 (8) and d32 for the rest (7), so the
edge must have passed d22, d30, e2 and q1, dqs_i and q3, or dqs_i and q4. A bit-0 step switches
while the previous edge is past d22 and the next one has not yet reached d16.

Why at least CONTEXT + 1 = 3 nodes: the switch reaches the previous edge only through the
changed nodes. The units it turns on or off load only their own nodes. The changed bits' lines
couple only into the nodes where their units sit: the switches' gates on d<n>, and the precharge
devices' gates on the shadow s<n>, which d<n-1> drives. A node's load sets its own stage delay
and, through its edge's slope, the delays of the CONTEXT nodes after it (the table's window).
One node more covers the rest of the edge's transition at the last of those: it is only half
done at its mid-swing crossing, and it sets the next stage's input slope.

Why 5: the measured edge also carries part of any move of the edge just before it, the opposite
edge half a period earlier. This was measured on the fixed-code deck at ss, code 127. Moving the
clock source's falling edge before clk edge 6 1.1 ps earlier made edge 6 0.109 ps late at dqs_i
(521.852 against 521.743 ps). Moving rising edge 5 1.1 ps earlier, a period before, moved edge 6
by -0.003 ps. With a margin of 3, a bit-0 step held one period switches while that falling edge
passes d17, and at the slow codes it is moved by about a ps. In the ss sweep with margin 3 at
code 127, that edge was 1.09 to 1.12 ps early from d20 on (-0.009 ps at d16). The measured edge
after it was +0.005 ps at d20, +0.031 at d28, +0.043 at d32 and +0.044 ps at dqs_i. The bit-0
steps at ss grew from about 0 at low codes to +0.033 .. +0.048 ps at codes 107 .. 127. With 5 the
bit-0 steps of codes 97 .. 127 at ss no longer fit in one period and are held two. Their edge
before the measured one then reaches d16 46 to 53 ps after the lines have settled (codes 97, 107, 113
and 127, read on the sweep's waveforms). Below code 97 that edge still crosses d16 during the
switch; the stages are faster there and the error is at most +0.030 ps (code 81).

Margins tried at ss, each sweep against fixed-code runs (the bench's fixed-code deck, static
code, edge 6) at all 128 codes at ss:

| rule at ss | holds 1 / 2 / 3 / 4 periods | periods | device-iterations | largest difference | rms | codes beyond 0.03 ps |
|---|---|---:|---:|---|---:|---:|
| previous edge past e1 | 0 / 78 / 41 / 7 | 307 | 106.90 M | +0.074 ps (code 126) | 0.013 | 5 |
| margin 3 | 64 / 29 / 27 / 6 | 227 | 82.40 M | +0.071 ps (code 108) | 0.017 | 14 |
| margin 4 | 58 / 32 / 29 / 7 | 237 | 85.50 M | +0.063 ps (code 113) | 0.015 | 7 |
| margin 5 (the bench's) | 48 / 41 / 30 / 7 | 248 | 88.77 M | +0.041 ps (code 100) | 0.010 | 1 |
| margin 6 | 38 / 48 / 31 / 9 | 263 | 93.35 M | +0.032 ps (code 80) | 0.008 | 2 |

Margins 3 and 4 are less accurate than the rule that waited for e1 (their rms is larger), so
the margin was raised. Margin 5 is the first that is at least as accurate on both counts, and 6
costs 4.6 M more. At tt, against fixed-code runs at all 128 codes: e1 rule 0.054 ps (code 106),
rms 0.009; margin 3 0.046 (code 49), rms 0.009; margin 5 0.040 (code 31), rms 0.008. At ff,
against fixed-code runs at all 128 codes:

| rule at ff | periods | device-iterations | largest difference | rms |
|---|---:|---:|---|---:|
| e1 | 209 | 88.70 M | -0.043 ps (code 125) | 0.010 |
| margin 3 | 176 | 76.68 M | -0.043 ps (code 71) | 0.012 |
| margin 5 | 179 | 77.87 M | -0.045 ps (code 63) | 0.012 |
| margin 6 | 180 | 78.23 M | -0.049 ps (code 73) | 0.011 |
| margin 7 | 182 | 79.02 M | -0.044 ps (code 69) | 0.012 |

At ff the margin makes no difference that follows it. The largest differences are already there
at d1 .. d7, before any node that a bit-0 step changes, and they stay the same along the line.
Margin 5 at code 63 is -0.041 ps at d1, -0.042 at d16 and -0.045 at dqs_i; at code 59 it is
+0.051 at d3, +0.039 at d16 and +0.038 at dqs_i. The e1 rule at code 125 is -0.045 at d1 and
-0.043 at dqs_i. These differences come from the two decks' time steps, not from the switch.
They move from code to code with the plan: code 73 is +0.010 ps with margin 5 and -0.049 with 6,
and code 59 is +0.038 and -0.031.

The bench before (previous edge past e1) and now (margin 5), `python3 -m catrak.dline --corner
C`, CATRAK_JOBS=2 (the CPU s are those of a shared machine and vary with its load; the
device-iterations do not):

| corner | rule | step_max_ps | step_min_ps | range_ps | reversals | q_minus_i_ps | codes 0 / 127 (ps) | fixed - sweep at 0 / 127 (ps) | periods | device-iterations | CPU s |
|---|---|---|---|---|---:|---|---|---|---:|---:|---:|
| tt | e1 | 1.9441 | 1.1654 | 203.9419 | 0 | 42.1024 | 148.6129 / 352.5547 | +0.0031 / -0.0059 | 247 | 95.31 M | 446 |
| tt | margin 5 | 1.9353 | 1.1950 | 203.9399 | 0 | 42.1031 | 148.6079 / 352.5478 | +0.0081 / +0.0010 | 199 | 79.26 M | 467 |
| ss | e1 | 2.9740 | 1.8418 | 321.5191 | 0 | 56.8885 | 200.2141 / 521.7332 | +0.0008 / +0.0096 | 307 | 106.90 M | 527 |
| ss | margin 5 | 2.8967 | 1.8189 | 321.5223 | 0 | 56.8900 | 200.2122 / 521.7345 | +0.0027 / +0.0083 | 248 | 88.77 M | 487 |
| ff | e1 | 1.3198 | 0.7765 | 135.1163 | 0 | 33.8038 | 118.8870 / 254.0033 | -0.0011 / -0.0030 | 209 | 88.70 M | 389 |
| ff | margin 5 | 1.3467 | 0.7708 | 135.1153 | 0 | 33.8074 | 118.8870 / 254.0023 | -0.0011 / -0.0021 | 179 | 77.87 M | 358 |

The bench's device-iterations fall by 17 % at tt and ss and 12 % at ff: 16.1 + 18.1 + 10.8 =
45.0 M fewer over the three corners. The sweep itself is now 199 / 248 / 179 periods, against 247
/ 307 / 209. The holds at tt are 64 / 51 / 11 of one, two and three periods (17 / 97 / 12
before), at ss 48 / 41 / 30 / 7 of one to four, and at ff 73 / 53 of one and two (43 / 83). The
cost does not halve: only bit-0 steps fit in one period. A step of bits 0..1 needs its previous
edge past d30 and its next edge short of d7, so 23 stages lie between the two edges. The
margin-3 runs at tt and ff took 78.15 M and 76.68 M. No repair sweep ran at any corner, and the
line bounce is unchanged (3.64 / 3.35 / 3.74 %). The smallest margins after the previous edge
are 8.5 / 10.9 / 11.3 ps (CHECK_GAP 8 ps). At tt that is code 2, whose window is only as wide as
its low end: the plan counts from the clock source's edge and the check from the clk pin's, about
10 ps later, as it did before. The smallest margins before the next edge's boundary node are 40.5
/ 43.5 / 42.7 ps.

The two sweeps code by code (margin 5 against e1): tt largest 0.045 ps (code 106), rms 0.009; ss
0.096 ps (code 126), rms 0.014; ff 0.049 ps (code 59), rms 0.013. At code 126 at ss the e1 rule's
figure was the +0.074 ps one above, and margin 5's is -0.022 ps from its fixed-code run. At ff
step_max_ps rose from 1.3198 to 1.3467 ps (63 -> 64), with code 63 0.039 ps lower (a bit-0 step
held one period there). The fixed-code runs give 1.3165 ps for that step, so margin 5's figure
is 0.030 ps high because code 63 is 0.045 ps low, and that error is there from d1 on.

The eight codes at ss whose steps change only bit 0 (11, 43, 107), only bits 0..1 (10, 42, 106)
or only bits 0..2 (12, 44), sweep minus fixed-code run (ps):

| rule | 10 | 11 | 12 | 42 | 43 | 44 | 106 | 107 |
|---|---|---|---|---|---|---|---|---|
| e1 | -0.0000 | +0.0002 | -0.0009 | +0.0054 | +0.0031 | +0.0029 | +0.0084 | +0.0519 |
| margin 3 | -0.0038 | +0.0263 | -0.0038 | +0.0016 | -0.0079 | +0.0241 | +0.0025 | +0.0334 |
| margin 5 | +0.0008 | +0.0077 | -0.0073 | +0.0026 | +0.0094 | -0.0014 | +0.0031 | +0.0090 |

Every one of the eight is within 0.01 ps with margin 5. At ff the same eight codes are within
0.015 ps (-0.0146 at 106).

The characterisation's table (table()) plans its structure sweep with the same rule. Its steps
change bits 3 and 4 mostly, and for those the new rule waits a little longer than e1 did: past
dqs_i and q4, and q4 comes 21 ps after e1 at tt and 28 ps at ss (dqs_i 10 and 14 ps). Its cost,
table() by hand with the e1 rule and with margin 5:

| corner | periods (e1 / margin 5) | device-iterations (e1 / margin 5) | table minus its corner's sweep (e1 / margin 5): largest, rms |
|---|---|---|---|
| tt | 72 / 75 | 33.39 / 34.38 M | 0.085 (code 4), 0.026 / 0.083 (code 4), 0.024 ps |
| ss | 93 / 96 | 37.87 / 38.77 M | 0.101 (code 126), 0.027 / 0.093 (code 13), 0.027 ps |
| ff | 62 / 62 | 32.28 / 32.27 M | 0.068 (code 35), 0.023 / 0.062 (code 10), 0.023 ps |

The two tables at tt differ by at most 0.038 ps (code 95), rms 0.006. Against the fixed-code
runs at all 128 codes the margin-5 table is within 0.085 ps at tt (code 4, rms 0.023; the e1
table 0.085, rms 0.025), 0.088 ps at ss (code 13, rms 0.027) and 0.065 ps at ff (code 106, rms
0.022; the e1 table 0.062, rms 0.021). The characterisation's dline part costs 1.0 M
more at tt, 0.9 M more at ss and the same at ff.

How these were run: each corner's bench as above, the e1 rule from a copy of the tree before
this change. The margins 4, 6 and 7 come from `python3 -m catrak.dline --switch-margin N` (an
option for trials). The fixed-code references are catrak.dline.run_fixed (the bench's own deck)
at each code, two at a time: 481.8 / 500.6 / 543.4 M device-iterations for the 128 codes at
ss / tt / ff. The tables are catrak.dline.table called
by hand. The deck with the moved clock edge is the fixed-code deck at code 127 with the two PWL
points of that edge shifted by -1.1 ps. Not run: the bench and the table with doubled wire loads
(where table() sweeps every code), the dline_live bench (it does not use this planner) and a
whole sign-off run.

## The table from fewer codes

structure_codes() now derives its codes from the placement: window_bits() lists, for each of the
36 stages, the bits other than the uniform ones (5, 6) with units on the stage's window (its node
and the CONTEXT nodes before it); covering_patterns() finds the fewest settings of those bits
such that every window sees every setting of its own bits (a search over covers, from the fewest
any window needs, falling back on a greedy cover after 200,000 steps), among them the one whose
shortest order changes the fewest bits; the codes are those settings at each setting of bits 5
and 6, the settings forward and backward in turn and bits 5 and 6 in Gray order (0, 32, 96, 64),
so a step between two uniform settings changes one bit. Every code's every stage window is then
matched by a measured code bit for bit (tests: on the cell, on a stretch placement, where it gives
the old 16 codes, and on random placements). On this cell a three-node window holds at most three
such bits (bit 3, bit 4 and one of 0, 1, 2; d16 has none): CONTEXT = 2 needs 8 settings (32 codes),
CONTEXT = 1 4 settings (0, 15, 16, 31: 16 codes). CONTEXT = 3 needs the same 8; it was not taken
(stage_sum on the provisional tt sweep's own arrivals: 0.066 against 0.069 ps with CONTEXT = 2).

Checked as notes/dline-table-from-16-codes.md did: table() (the characterisation's dline part)
at each corner against the dline bench's 128-code sweep with every node saved (the bench's
figures above); the table's measured codes keep their own figures.

| corner | CONTEXT | codes | largest difference | rms | measured codes' largest | step_max_ps (sweep) | q_minus_i_ps (sweep) | device-iterations | CPU s |
|---|---:|---:|---|---:|---:|---|---|---:|---:|
| tt | 2 | 32 | 0.085 ps (code 4) | 0.026 | 0.051 | 1.9274 (1.9441) | 42.1003 (42.1024) | 33.39 M | 179 |
| tt | 1 | 16 | 0.177 ps (code 22) | 0.050 | 0.051 | 1.9708 | 42.1011 | 20.79 M | 92 |
| ss | 2 | 32 | 0.101 ps (code 126) | 0.027 | 0.073 | 2.9145 (2.9740) | 56.8901 (56.8885) | 37.87 M | 168 |
| ss | 1 | 16 | 0.196 ps (code 12) | 0.068 | 0.050 | 2.9819 | 56.8913 | 23.07 M | 100 |
| ff | 2 | 32 | 0.068 ps (code 35) | 0.023 | 0.030 | 1.3127 (1.3198) | 33.8090 (33.8038) | 32.28 M | 134 |
| ff | 1 | 16 | 0.140 ps (code 35) | 0.044 | 0.029 | 1.3089 | 33.8079 | 20.39 M | 90 |

Against the old cell's table (0.066 / 0.090 / 0.099 ps largest at tt / ss / ff, 16.1 / 18.0 /
15.3 M): CONTEXT = 1 is outside that at every corner (0.177 / 0.196 / 0.140 ps), so CONTEXT stays
2, at 2.1 times the old part's device-iterations (35 % of the bench's sweep). With CONTEXT = 2 the
table is outside the old figure at tt (0.085 ps) and at ss, where code 126 is the sweep's own
+0.074 ps above: against the fixed-code runs at ss's eight codes the table with CONTEXT = 2 came
within -0.027 .. +0.041 ps (CONTEXT = 1: -0.029 .. +0.141, code 10), and its step_max_ps 2.9145
against the sweep's 2.9740, which is the step 125 -> 126. stage_sum on the sweeps' own arrivals
(no table sweep) left 0.066 / 0.076 / 0.067 ps with CONTEXT = 2 and 0.177 / 0.207 / 0.153 with
CONTEXT = 1; each code from the other 127 (CONTEXT = 2) 0.052 / 0.083 / 0.080 ps: the rest is the
sweeps' own scatter from code to code. Every table is monotonic (0 reversals).
`python3 -m catrak.characterise --corner tt --parts dline` gave that tt table to the last digit
(33.39 M, 136 CPU s, 125 s wall). At ss with doubled wires the fixed-code runs settle from clk
edge 5 (code 127: 676.59, 676.62, 676.63 ps at edges 4 to 6), so table() swept every code there
(STRUCTURE_SETTLED, as before); what it does now, and CONTEXT = 3: the section "Fewer codes,
CONTEXT = 3 and ss with doubled wires" below.

Over a whole run (estimated from these runs, not a whole run): the dline bench +38 to +53 M a
corner at tt, ss and ff and in its fault's rerun at tt, and the characterisation's dline part +17
to +20 M in each characterisation at tt, ss and ff; the one at ss with doubled wires swept every
code, as much as the dline bench there (120.74 M; now 61.26 M: below).

## Fewer codes, CONTEXT = 3 and ss with doubled wires

### A fitted table from 16 or 20 codes: not taken

The data: the dline bench's 128-code sweeps with every node saved (the bench's table above, same
figures), table()'s own 32- and 16-code sweeps of the table above (their data files read again),
and new sweeps run the way table() runs its sweep (the same plan, every node saved) of two other
code sets. Every figure is the largest |table - the bench's 128-code sweep| over the codes at
tt / ss / ff.

- Each stage's delay fitted by least squares as a polynomial in the enabled fins on its window's
  nodes (its node and the two before), fitted on all 128 codes of the bench's sweep and compared
  on those same codes: linear 6.28 / 11.18 / 3.39 ps; with the squares and the products
  1.51 / 3.04 / 0.73; with the cubes as well 0.53 / 1.01 / 0.26; every product up to degree 4
  0.105 / 0.157 / 0.076. A stage's own residual is small (every product up to degree 3: 0.003 to
  0.013 ps rms a stage at tt, 0.27 ps in the sums), but for a code it has the same sign along the
  line and 36 stages add it up. The delay grows faster than linearly with the load on every node
  (codes 0, 32, 64, 96 at tt: 148.6, 193.1, 244.6, 298.7 ps), and each unit's effect changes with
  the load of bits 5 and 6: written in the window's bits, it needs a separate value at each of the
  four settings of bits 5 and 6 (0.12 / 0.15 / 0.067 ps with every such term, fitted on all 128).
- From CONTEXT = 1's 16 codes no fit of a three-bit window is determined: its settings of bits
  0..4 (0, 15, 16, 31) lie in one plane (15 + 16 = 31) in every such window.
- Nearest: each stage's delay as an offset for its stage and setting of bits 5 and 6 plus a table
  shared by every stage of the same edge direction, indexed by the setting of bits 5 and 6 and the
  enabled fins of bits 0..4 on the stage's node and the three before it (d16, which has no unit of
  bits 0..4, read as a node whose unit is off). Fitted on all 128 codes: 0.062 / 0.071 / 0.070 ps.
  Sets of four settings of bits 0..4 at each setting of bits 5 and 6 (16 codes): of the 4,495
  sets that hold 0, 30 determine every code's stages; the best on the bench's own arrivals was
  0, 11, 17, 26 (0.093 / 0.093 / 0.072 ps). Five settings (20 codes; the 1,820 sets of 0 and
  four of 7, 8, 9, 11, 13, 15, 16, 17, 19, 21, 23, 24, 26, 28, 30, 31): best 0, 11, 17, 26, 31
  (0.083 / 0.093 / 0.063 ps).
- table()'s sweep of those codes:

| codes | table | largest (code) tt | ss | ff | rms tt / ss / ff | device-iterations tt / ss / ff |
|---|---|---|---|---|---|---|
| 16 (0, 11, 17, 26) | the fit | 0.102 (95) | 0.096 (105) | 0.103 (125) | 0.029 / 0.036 / 0.028 | 21.14 / 23.08 / 20.41 M |
| 20 (0, 11, 17, 26, 31) | the fit | 0.085 (106) | 0.097 (105) | 0.074 (125) | 0.025 / 0.038 / 0.023 | 24.20 / 26.73 / 23.35 M |
| 20 (0, 11, 17, 26, 31) | each stage from the best-matching measured code, plus the fit's difference | 0.069 (106) | 0.126 (104) | 0.066 (7) | 0.023 / 0.037 / 0.024 | the same |
| 32 (CONTEXT = 2, before) | stage_sum | 0.085 (4) | 0.101 (126) | 0.068 (35) | 0.026 / 0.027 / 0.023 | 33.39 / 37.87 / 32.28 M |

  The measured codes of the 16-code sweep came within 0.046 / 0.085 / 0.034 ps of the bench's
  figures. None of the fitted tables is within the 32-code table's figures at every corner, so
  table() keeps its 32 codes and stage_sum.

### CONTEXT = 3

structure_codes() gives the same 32 codes with CONTEXT = 3 (no window of four nodes holds more
than three of bits 0..4), and stage_sum's stages then match over the node and the three before it.
table() as now (`dline.table` at each corner, two ngspice, a run of its own each):

| corner | largest difference | rms | measured codes' largest | step_max_ps (sweep) | q_minus_i_ps (sweep) | device-iterations | CPU s |
|---|---|---:|---:|---|---|---:|---:|
| tt | 0.070 ps (code 106) | 0.022 | 0.051 | 1.9241 (1.9441) | 42.1003 (42.1024) | 33.39 M | 178 |
| ss | 0.092 ps (code 126) | 0.025 | 0.073 | 2.9194 (2.9740) | 56.8901 (56.8885) | 37.87 M | 186 |
| ff | 0.063 ps (code 125) | 0.020 | 0.030 | 1.3127 (1.3198) | 33.8090 (33.8038) | 32.28 M | 165 |

(CONTEXT = 2 from the same sweeps: 0.085 / 0.101 / 0.068 ps.) Against the eight fixed-code runs at
ss above: -0.019 .. +0.039 ps (CONTEXT = 2: -0.027 .. +0.041). The cost is unchanged.

### ss with doubled wires

The dline bench by hand (`python3 -m catrak.dline --corner ss --wirescale 2 --all-nodes`):
step_max_ps 4.7319 (code 124), step_min_ps 2.4480, range_ps 437.2792, 0 reversals, q_minus_i_ps
69.5836, codes 0 / 127 239.42 / 676.70 ps, fixed - sweep at 0 / 127 -0.0006 / -0.0727 ps, line
bounce 2.17 %, margins 10.5 ps after e1 and 42.9 ps before the boundary node, no repair; 120.74 M
device-iterations, 591 CPU s. Fixed-code runs (static code, edge 6) at every other code as well
(126 runs, 467.2 M): settled from edge 3 at 110 codes, from edge 4 at 110..125, from edge 5 at 126
and 127; edge 6 within 0.017 ps of edge 5 everywhere; their table has step_max_ps 3.9934 (code 87),
range 437.2071 ps, 0 reversals.

Against those fixed-code runs the bench's sweep is off by up to -1.148 ps (code 124; 120 -1.036,
126 -0.849, 122 -0.663, 118 -0.513, 96 +0.485), rms 0.190, 16 codes beyond 0.1 ps; its check at
codes 0 and 127 passed. Each of its codes is measured at the first edge after its switch, and on
this line a switch's disturbance lasts longer than that. Until this change table() swept every
code there with the bench's decks, so the characterisation's table had these errors.

table() with the structure codes forced there, each code measured 0, 1 or 2 periods after its
planned edge (code n still switches as long after code n-1's measured edge as planned):

| periods more | CONTEXT | vs fixed-code runs: largest (code) | rms | codes beyond 0.1 ps | measured codes' largest | code 127 | vs the bench's sweep | step_max_ps | device-iterations |
|---:|---:|---|---:|---:|---:|---:|---|---:|---:|
| 0 | 2 | -1.532 (127) | 0.327 | 41 | 1.532 | -1.532 | 1.605 | 4.3024 | 42.99 M |
| 0 | 3 | -1.532 (127) | 0.313 | 38 | | | | | |
| 1 | 2 | -0.208 (125) | 0.038 | 4 | 0.115 | -0.115 | 1.044 | 4.0055 | 52.12 M |
| 1 | 3 | -0.143 (126) | 0.028 | 4 | | | | | |
| 2 | 2 | -0.128 (125) | 0.029 | 1 | 0.023 | -0.016 | 1.060 | 3.9952 | 61.26 M |
| 2 | 3 | -0.050 (126) | 0.017 | 0 | | | 1.106 (124) | 3.9952 | 61.26 M |

(code 0 +0.0006 ps in every row.) So table() now sweeps the structure codes there too, each held
two periods more before its measured edge (STRUCTURE_SETTLED, SLOW_EXTRA, held_longer), with
CONTEXT = 3: within 0.050 ps of the fixed-code runs at every code, at 61.26 M device-iterations
(308 CPU s, 295 s wall) instead of the 120.74 M of the sweep of every code. A run of table() as it
is now gave that last row to the last digit. Over a whole run that is 59.5 M less in the
doubled-wire lane's characterisation (estimated from these runs); nothing else changes. Not run:
a whole characterisation or a sign-off run with it, the training on the new table at ss with
doubled wires, a line that settles from edge 6.

## The strobe deck's delay line (dline_code_cell)

Tying each disabled unit's node to its shadow s<n> (the TG's two devices from d<n> to s<n>, Npu,
Cuu and Cw_u left out), as the old cell's units were tied to VSS, made the line at code 69 1.064
ps slower on the dline bench's fixed-code deck at tt (2.305 ps on the provisional sizes; there,
with the capacitors kept on s<n> it was 1.111 ps faster, with only the TG's far side on s<n>
0.158 ps faster). The shadows' loads set their inverters' input load on the chain (d<n-1>), so
they stay. The reduced cell is now: on each node the units that are on at the code, and those that
are off, each one unit of their summed fins (they sit between the same nodes with their gates at
the same levels, as the cell's own bit 6 merges two units on a node), on the lines of the group's
largest unit, every capacitor on its node. Fixed-code deck against the whole cell at tt: code 69
+0.028 ps (every node within 0.032 ps), 127 -0.008 (0.023), 0 +0.010 (0.010); 454 / 358 / 358
devices instead of 547.

The characterisation's strobe deck (strobe_v0, code 69, tt) with that cell against the same deck
with the whole rx_dline: dqs_clk +0.0002 ps, dqs_i +0.0284, dqs_q +0.0287, cki +0.0282, ckib
+0.0380, ckq +0.0282 ps; cki_minus_dqs_i -0.0002 ps, ckib_minus_cki +0.0098, cki_duty_err
+0.0097, cki_tie_pp -0.0025; the pad and sout slopes within 0.0001 mV/ps, the shields' peak to
peak equal; 1,012 devices instead of 1,105, 7.33 M device-iterations instead of 8.01 M.

## The fault

tests/faults/rx_dline_swapped_bits.patch crosses bits 2 and 3 at their unit groups in this netlist
(bit 3's eight units on en2/eb2, bit 2's four on en3/eb3: 72 device lines). It applies with
`git apply` and `patch -p1` to a clean copy; the dline bench at tt on such a copy: reversals 8,
step_max_ps 9.0176 (code 123 -> 124), step_min_ps -12.3341, range 203.9454 ps, 96.36 M
device-iterations; unit_map reads the crossed units as bit 2's and 3's and plans from them.
