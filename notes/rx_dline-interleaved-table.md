# rx_dline with interleaved units: the dline bench, the table from fewer codes, the strobe deck's cell

The delay line's new netlist (cells/rx_dline.sp, provisional sizes) places bits 0..4 one unit on
each chain node but d16 (bit 4 on d1, d3 .. d15 and d18, d20 .. d32; bit 3 on d2, d6, d10, d14,
d19, d23, d27, d31; bit 2 on d4, d12, d21, d29; bit 1 on d8, d25; bit 0 on d17), bits 5 and 6 on
every node as before. A unit is a transmission gate from d<n> (Nsu, gate en<b>; Ntu, gate eb<b>)
and a precharge NMOS Npu (gate eb<b>) that holds a disabled unit at its node's shadow s<n> (an
inverter from d<n-1>). Each bit's lines: code<b> -> inverter -> eb<b> -> inverter -> en<b>. All
runs below: ngspice 45, one thread each, two at a time (CATRAK_JOBS=2), on that netlist.

## The bench

- `unit_map` reads each unit's devices (Nsu and Ntu from d<n>, Npu from s<n>, all meeting at
  u<n>_<k>, Cuu and Cw_u on it) and takes its bit from the lines that gate it, not from its name
  (so a crossed wiring reads as what it is); a unit whose devices do not match fails, and so does
  a device on an en/eb line that is no unit's or a line with no inverter driving it. It also
  returns each line's gate fins and its driver's PMOS and NMOS fins.
- The window check watches the changed bits' pin, eb<b> and en<b> (it watched cb<b>). SET_TOL is
  10 % of vdd (was 5 %): at a static code the edges passing the units couple into the lines, and
  eb<b> of a disabled bit (its precharge NMOS on, under its shadow's swing) bounces by 5.55 / 4.01
  / 6.69 % of vdd at tt / ss / ff (eb1, eb1, eb2 in the fixed-code run at code 0; en<b> at most
  3.5 %), so a line would never have counted as settled within 5 %. The fixed-code runs now save
  the lines and give that bounce (line_bounce_pct); a run fails where it reaches 80 % of SET_TOL.
- Settle times of the lines (from the switch's start to the last of pin, eb<b>, en<b> within
  10 %), from the 128-code sweeps: bits 0..5 turning off (the slower way) 20.3, 22.2, 29.6,
  25.1, 26.3, 27.5 ps at tt and 26.2, 28.5, 39.8, 30.5, 32.5, 33.4 ps at ss; turning on 18 to 23
  ps (tt), 21 to 29 ps (ss); bit 6 (on only, in every sweep) 21.5 / 25.5 ps. In stages of the
  code-0 line (4.49 / 6.03 ps) the two corners agree within 0.6 stage. The estimate is now 4 +
  0.14 x the sum over eb<b> and en<b> of (gate fins + 2.5 for the 0.15 fF wire) / the driver's
  weaker device's fins, read from the netlist: 5.4, 5.8, 6.8, 6.4, 6.8, 7.2, 7.8 stages for bits 0
  to 6, 0.2 to 1.1 stages above the slowest measured of bits 0..5 (24.2 to 35.1 ps at tt). The
  old fit (4 + 0.45 stages a fin on cb<b>, for 1-fin inverters) would have given 16 stages for
  bit 6 on these lines. The plan hardly depends on it (at tt 259 periods of sweep with the
  estimate, 263 with 30 ps for every bit, 237 with none): the holds follow from the placement.
- A sweep ends at least a quarter period after a rising clk source edge (clear_of_clk_edge; the
  fixed-code decks too): a sweep that ended 14 ps after one counted the edge at c0 (the input
  inverter is fast) but not at clk, and pair() failed on it (c0 is saved where bit 4, 5 or 6
  steps, which is now every such step).

The dline bench by hand (`python3 -m catrak.dline --corner C`, CATRAK_JOBS=2), against the old
cell's runs of notes/dline-table-from-16-codes.md:

| corner | step_max_ps | step_min_ps | range_ps | reversals | q_minus_i_ps | codes 0 / 127 (ps) | fixed - sweep at 0 / 127 (ps) | device-iterations | CPU s |
|---|---|---|---|---:|---|---|---|---|---:|
| tt | 1.9444 (1.9041) | 1.2388 | 207.8976 (200.5449) | 0 | 42.1024 | 162.86 / 370.76 | +0.0050 / -0.0014 | 102.10 M (49.59) | 482 |
| ss | 2.9772 (2.8496) | 1.9230 | 326.5829 (317.1930) | 0 | 56.8887 | 218.29 / 544.87 | +0.0021 / +0.0019 | 113.25 M (53.57) | 602 |
| ff | 1.3124 (1.3458) | 0.7916 | 138.2277 (132.5196) | 0 | 33.8041 | 131.15 / 269.38 | -0.0006 / +0.0003 | 94.46 M (50.50) | 410 |

The range at ff is 138.2 ps (>= 120 needed); no repair sweep at any corner; smallest margins 9.8
to 11.0 ps after e1 and 41 to 51 ps before the boundary node. The same decks with every node saved
(`--all-nodes`) gave the same figures to the last digit at tt and ff.

The cost is 2.1 times the old cell's. Every bit but bit 0 now has units within d1..d8, so nearly
every code switch must wait for the previous measured edge to leave the line (e1) and be done
before the next one reaches d7 or earlier: of the 126 steps, 11 / 97 / 18 are held one / two /
three periods at tt, 67 / 48 / 11 two / three / four at ss, 34 / 92 one / two at ff (the old
cell's bit-0 steps, half of all, switched while the edges were past d30); and the cell has 485
devices (407 before: the shadows and precharge devices). The switch rule is the bench's check
and stays as it was.

The sweep's figures depend on the plan by up to about 0.1 ps at some codes. Two 128-code sweeps at
ss whose plans differed (one with an earlier settle estimate) gave code 118 0.118 ps apart, and a
fixed-code run at 118 (static code, edge 6) sides with the other: the bench's 519.7206 ps is
+0.115 ps off it. There code 117 -> 118 was held three periods with its switch 23 ps after the
previous measured edge passed e1 and 75 ps before the new edge reached d7 (both checks passed);
the lines had settled (en1 within 2 % when the edge passed d8), so the measured edge carries the
switch's disturbance of the edge one period before it. At seven other codes at ss (106, 98, 10,
11, 121, 5, 111) the bench's sweep came within -0.022 .. +0.033 ps of fixed-code runs. Not
changed: a rule that also keeps the edge before the measured one clean would add a period to
most holds (about half the cost again).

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
(stage_sum on the tt sweep's own arrivals: 0.066 against 0.069 ps with CONTEXT = 2).

Checked as notes/dline-table-from-16-codes.md did: table() (the characterisation's dline part)
at each corner against the dline bench's 128-code sweep with every node saved, whose figures
equal the bench's above; the table's measured codes keep their own figures.

| corner | CONTEXT | codes | largest difference | rms | measured codes' largest | step_max_ps (sweep) | q_minus_i_ps (sweep) | device-iterations | CPU s |
|---|---:|---:|---|---:|---:|---|---|---:|---:|
| tt | 2 | 32 | 0.092 ps (code 58) | 0.023 | 0.043 | 1.9554 (1.9444) | 42.1017 (42.1024) | 36.07 M | 181 |
| tt | 1 | 16 | 0.119 ps (code 10) | 0.049 | 0.034 | 1.9757 | 42.0991 | 22.03 M | 96 |
| ss | 2 | 32 | 0.126 ps (code 118) | 0.032 | 0.061 | 2.9726 (2.9772) | 56.8893 (56.8887) | 39.57 M | 192 |
| ss | 1 | 16 | 0.190 ps (code 44) | 0.077 | 0.061 | 2.9694 | 56.8870 | 23.87 M | 115 |
| ff | 2 | 32 | 0.093 ps (code 13) | 0.024 | 0.033 | 1.3556 (1.3124) | 33.8063 (33.8041) | 33.57 M | 174 |
| ff | 1 | 16 | 0.091 ps (code 44) | 0.038 | 0.038 | 1.3558 | 33.8043 | 21.48 M | 147 |

Against the old cell's table (0.066 / 0.090 / 0.099 ps largest at tt / ss / ff, 16.1 / 18.0 /
15.3 M): CONTEXT = 1 is outside that at tt and ss, so CONTEXT stays 2, at 2.2 to 2.3 times the
old part's device-iterations (35 % of the bench's 128-code sweep). CONTEXT = 2 is outside it at tt
(0.092) and at ss, where the largest difference is the sweep's own error at code 118 above:
against the fixed-code runs at ss's eight codes the table with CONTEXT = 2 came within -0.078 ..
+0.069 ps (code 10, 106; with CONTEXT = 1 -0.022 .. +0.110). stage_sum on the sweeps' own
arrivals (no table sweep) left 0.069 / 0.103 / 0.078 ps with CONTEXT = 2 and 0.135 / 0.205 / 0.096
with CONTEXT = 1; each code from the other 127 (CONTEXT = 2) 0.054 / 0.047 / 0.068 ps: the rest
is the sweeps' own scatter from code to code. Every table is monotonic (0 reversals).
`python3 -m catrak.characterise --corner tt --parts dline` gave that tt table (36.07 M, 205 CPU s,
193 s wall). At ss with doubled wires the fixed-code runs settle from clk edge 5 (code 127: 697.49,
697.53, 697.51 ps at edges 4 to 6), so table() sweeps every code there (STRUCTURE_SETTLED, as
before); that table was not run.

## The strobe deck's delay line (dline_code_cell)

A fixed code's reduced cell first tied each disabled unit's node to its shadow s<n> (the TG's two
devices from d<n> to s<n>, Npu, Cuu and Cw_u left out), as the old cell's units were tied to VSS.
On the dline bench's fixed-code deck at code 69, tt, that made the line 2.305 ps slower (every
node up to 2.33 ps); with the disabled units' capacitors kept on s<n>, 1.111 ps faster; with only
the TG's far side on s<n> (Npu and the capacitors kept), 0.158 ps faster. The shadows' loads set
their inverters' input load on the chain (d<n-1>), so they stay. The reduced cell is now: on each
node the units that are on at the code, and those that are off, each one unit of their summed fins
(they sit between the same nodes with their gates at the same levels, as the cell's own bit 6
merges two units on a node), on the lines of the group's largest unit, every capacitor on its node.
Fixed-code deck against the whole cell at tt: code 69 +0.035 ps (every node within 0.040 ps), 127
+0.017, 0 +0.010; 454 / 358 / 358 devices instead of 547.

The characterisation's strobe deck (strobe_v0, code 69, tt) with that cell against the same deck
with the whole rx_dline: dqs_clk +0.0006 ps, dqs_i +0.0365, dqs_q +0.0360, cki +0.0364, ckib +0.0419,
ckq +0.0355 ps; cki_minus_dqs_i -0.0001 ps, ckib_minus_cki +0.0055, cki_duty_err +0.0053, cki_tie_pp
-0.0023; the pad and sout slopes within 0.0032 mV/ps, the shields' peak to peak within 0.0002 mV;
1,012 devices instead of 1,105, 7.51 M device-iterations instead of 8.21 M (44.0 against 47.2 CPU s).

Over a whole run (estimated from these runs, not a whole run): the dline bench +44 to +60 M
a corner at tt, ss and ff and in its fault's rerun at tt, and the characterisation's dline part
+18 to +22 M in each characterisation at tt, ss and ff; the one at ss with doubled wires sweeps
every code, about as much as the dline bench there (not run).

## The fault

tests/faults/rx_dline_swapped_bits.patch crosses bits 2 and 3 at their unit groups in this netlist
(bit 3's eight units on en2/eb2, bit 2's four on en3/eb3: 72 device lines). It applies with
`git apply` and `patch -p1` to a clean copy; the dline bench at tt on such a copy: reversals 8,
step_max_ps 9.0623 (code 115 -> 116), step_min_ps -12.3652, range 207.8956 ps, 103.1 M
device-iterations; unit_map reads the crossed units as bit 2's and 3's and plans from them.
