# rx_dline: the characterisation's delay table from 16 codes

*This note is of the cell before notes/rx_dline-live-step.md, whose bits 0..4 sat on stretches of the chain. On today's cell (bits 0..4 interleaved) the table needs 32 codes: notes/rx_dline-interleaved-table.md.*

The characterisation's dline part (catrak.characterise -> catrak.dline.table) needs the whole
128-code table: the training's eye scan walks the codes through it, the lane reads it, and the
bathtub reads its largest step. Before this change it was the dline bench's sweep of every code
(two fixed-code runs, two sweep transients of 69 and 59 codes: 116,867 Newton iterations, 52.0 M
device-iterations at tt). The dline bench itself still sweeps every code for its rows.

## The structure it uses

The line is 32 identical stages (d1..d32) between an input inverter (c0) and a tap (e1). A code
enables unit fins on the nodes: bit 6 two on every node, bit 5 one on every node, bits 4..0 one
each on d1..d16, d17..d24, d25..d28, d29..d30 and d31 (read from the netlist by unit_map). An
edge's arrival at a node is the sum of the stage delays up to it, and a stage's delay follows
the enabled fins on its own node and, through its input edge's slope, on the nodes before it.
So a code's delay is the sum of 36 stage delays (clk -> c0, c0 -> d1, ..., d32 -> e1, e1 ->
dqs_i; and e1 -> dqs_q), each a function of the enabled fins on its node and the two before it.

For each setting of bits 5 and 6 (a uniform load on every node), four codes show every pair of
neighbouring stretches (bits 4..0) in each of its four states: all clear, alternating both ways
along the line (10101 and 01010) and all set. structure_codes() gives these 16 codes (0, 10, 21,
31, 63, 53, 42, 32, 64, 74, 85, 95, 127, 117, 106, 96, in sweep order); one sweep transient
measures them with every node saved, and stage_sum() builds every other code from the stage
delays of the measured codes whose enabled fins match on each stage's window, preferring the one
that matches over the widest stretch of the line around it (a measured code keeps its own
delay). A code's q_minus_i is its predicted dqs_q minus dqs_i the same way.

## Checks

Offline first: the dline bench's sweep with every node saved (the saves change no solution: the
same 116,867 iterations and the same table as the reference at tt), and stage_sum on its 16
codes against its own 128: largest difference 0.073 ps (tt), 0.088 (ss), 0.104 (ff). Leaving one
code out of 128 and predicting it from the other 127 leaves 0.077 ps at tt (0.025 rms): the
sweep's own scatter from code to code, which no table from other runs gets under.

Then `python3 -m catrak.characterise --corner C --parts dline --jobs 2` against the reference
characterisation's fit.json (a079c96, the 128-code sweep):

| corner | largest delay difference | rms | step_max_ps | q_minus_i_ps | device-iterations | of the reference |
|---|---:|---:|---:|---:|---:|---:|
| tt | 0.066 ps (code 28) | 0.031 | 1.9452 vs 1.9041 | 42.0926 vs 42.0915 | 16.12 M | 31.0 % |
| ss | 0.090 ps (code 98) | 0.029 | 2.8158 vs 2.8496 | 56.8844 vs 56.8841 | 17.96 M | 32.5 % |
| ff | 0.099 ps (code 22) | 0.034 | 1.3301 vs 1.3457 | 33.7921 vs 33.7972 | 15.30 M | 28.5 % |

The 16 measured codes themselves came within 0.022 (tt), 0.038 (ss) and 0.041 ps (ff) of the
reference sweep's figures. Training (catrak.train) on a copy of the reference fit with this dline
section gave the same codes.json as on the reference fit at tt and ss (every field). At ff
every field but one: the detector calibration code of bit 7 (10 against 9; bit 0, the lane's
own bit, 7 in both, and the delay-line code 57, trims and every step the same). That decision is
within 0.05 ps of its threshold on the reference fit itself: the reference fit with delay_ps[57]
alone raised by 0.05 ps gives bit 7 calibration code 10, lowered by 0.05 ps 9. The new table has
delay[57] - delay[69] (69 is the timing figure's code) 0.111 ps above the reference's.

## ss with doubled wires: every code

At ss with doubled wires (--wirescale 2) the line holds four edges at once at code 127, and the
16-code sweep's large steps move the edges inside the line: the step 117 -> 106 moved one by
86.6 ps and merged two pulses at d32, so the order of the output edges no longer told which clk
edge caused them (pair() failed; the measured edges are now paired by their expected delays,
pair_expected). Paired so, the measured codes after the large steps were off: code 127 0.43 ps
later than its fixed-code run (the sweep's check allows 0.1), 106 0.39 ps early, and with one
period more before each measured edge (tried: 37.6 % at tt instead of 31.0 %, no gain there)
still 0.14 ps (127) and 0.12 ps (96). The fixed-code runs show why: there the line settles from
its DC start only by edge 5 (edge 4 is 0.047 ps off), where the other corners settle by edge 2
to 4. So table() sweeps the 16 codes only where both fixed-code runs are settled within 0.02 ps
by clk edge 4 (from_16_codes, STRUCTURE_SETTLED) and otherwise sweeps every code, as the dline
bench does. Run so (`--corner ss --wirescale 2 --parts dline`): every delay within 0.0015 ps of
the reference (its sweep's first codes start at edge 5, the code-0 run is shorter, below),
step_max_ps 3.8507 against 3.8510, q_minus_i_ps equal to 4 decimals, the same repair of code 4
as the reference's; 62.06 M device-iterations (97.8 % of 63.43 M); training gave the same
codes.json (delay code 19, calibration 9).

Over the ten characterisations of a whole run (the four lanes, the three model benches and the
steering fault's three model reruns, whose cells change only rx_pcpd): 210 M device-iterations
of the delay line's part instead of 546 M (38.5 %).

## The dline bench's sweep

Its own cuts (they apply to the table's runs too):
- The fixed-code run at code 0 ends 0.4 ns after clk edge 6 (FIXED_TAIL_0) instead of 0.85 ns:
  its edge 6 reaches dqs_q 308 ps after clk edge 6 at ss with doubled wires (185 ps at tt). Its
  figures are the same to the last digit (every node's edges at tt).
- A sweep range's first code is measured at the first clk edge (2 or later) from which both
  fixed-code runs' dqs_i delays stay within 0.02 ps of their edge 6 (first_edge_from): edge 3
  at tt, 4 ss, 2 ff, 5 ss with doubled wires, instead of edge 6 everywhere.

`python3 -m catrak.dline --corner C --jobs 2` by hand, against the reference sweep (the same
decks as the reference characterisation's):

| corner | first edge | Newton iterations | device-iterations | step_max_ps | range_ps | reversals | largest delay difference |
|---|---:|---:|---:|---|---|---:|---:|
| tt | 3 | 111,447 (116,867) | 49.59 M (52.01, -4.6 %) | 1.9041 (1.9041) | 200.5449 (200.5449) | 0 | 0.0005 ps (code 69) |
| ss | 4 | 120,373 (124,157) | 53.57 M (55.25, -3.0 %) | 2.8496 (2.8496) | 317.1930 (317.1930) | 0 | 0.0002 ps (code 70) |
| ff | 2 | 113,484 (120,679) | 50.50 M (53.70, -6.0 %) | 1.3458 (1.3457) | 132.5196 (132.5196) | 0 | 0.0174 ps (code 67) |

The largest differences sit at the second range's first code, now measured earlier. With
tests/faults/rx_dline_swapped_bits.patch applied to a copy of the tree, the bench at tt gave 8
reversals and step_max_ps 8.762 (dline_monotonic and dline_step fail, as before).
