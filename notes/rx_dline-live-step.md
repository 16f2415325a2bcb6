# rx_dline: a one-code step while the strobe runs

## What failed

The tracking loop steps the delay line's code by one while data flows, at any phase of the strobe
(the logic's 750 MHz clock is not the strobe's), and the line always holds one to three strobe
edges (143 to 515 ps of delay against a 167 ps period). Such a step should move the strobe by one
step (1 to 3 ps). On the cell of 99c7829 it moved single edges by tens of ps:

- the dline_live bench (notes/dline-live-bench.md; rx_dline, the strobe's distribution and one
  dqs_dist, nine code pairs stepped four times each): the largest cki or ckib edge move 44.3 /
  55.9 / 36.9 ps at tt / ss / ff, all at 63 -> 64; at ss one step lost a whole strobe pulse at cki
  and ckib;
- the lane at ss with its code dithering between the trained code 47 and 48, one step a logic
  cycle plus an eighth of a strobe period (notes/lane-dither.md): 1 error in 256 bits (an even
  sampler decision whose cki edge came 41.2 ps early, 258.5 ps after a 47 -> 48 step), the strobe's
  TIE 76.3 ps peak to peak, no lock point (the wrong bit made a detector window look like it held
  a DQ edge); with the code held, the same lane had no error.

The project's benches had held every code static, or (the dline bench's sweep, the
characterisation's table) measured only edges launched after a code had settled.

## Causes

Found on a scratch deck (the dline_live circuit with the lane's rx_dskw at code 32 between the
spine's tap 3 and dqs_dist, code pins through 1 kohm with 10 ps edges, one step at a time at
phases T/8 apart; ss unless said) and then on the dline_live bench. Four, one behind the other:

1. **Bits 0..4 on separate stretches of the chain** (bit4 on d1..d16, bits 3..0 on d17..d31). An
   edge in the line at the step crosses the part ahead of it under the new code and the part
   behind under the old one; at 47 <-> 48 it saw 15 or 16 units more or fewer than either code
   (38 ps at ss).
2. **The reset and the switch conducting together.** cb<b> came from a 1n/1p inverter inside the
   cell (bit6's drove 128 fins) and lagged code<b> by up to 22 ps at ss; meanwhile a switching
   unit's transmission gate and its reset NMOS were both on and pulled chain nodes towards VSS.
   63 <-> 64 switches all 127 units: 61 ps and the lost pulse.
3. **Charge shared at an enable.** With the units interleaved and the reset driven apart from the
   switch (a non-overlapping NOR pair a bit, 491 devices), 63 -> 64 still moved edges by 18.6 ps:
   a unit's capacitor held at VSS, enabled on a high node, pulls that node towards mid-swing, and
   an edge arriving within a few ps of that crosses those nodes early. Without any reset (the
   capacitor floating, which leakage brings near vdd/2 when it has been off a while) the same, on
   high and low nodes: 23.6 ps at 63 -> 64; the node waveforms of one such step showed the nodes
   ahead of an edge at d14 pushed about 10 % of vdd towards mid-swing and that edge crossing them
   at 4 to 5 ps a stage instead of 8 to 9.
   Slower enables (1n/1p code inverters on every bit) made it worse (43 ps), because the bits then
   switched tens of ps apart.
4. **The bits' lines switching apart, and the gates' crossing.** Once the capacitors were
   precharged (below), the steps moved edges by up to 5.3 ps at 64 -> 63: the bits' lines,
   driven with the same shape but different loads, switched a few ps apart. With ideal sources on
   every en<b>/eb<b>, all switching together, 63 -> 64 still moved edges 5.9 ps early against the
   step: while the gates cross, the turning-on and the turning-off switches both conduct weakly,
   and the node sees less of either set's capacitors.

## Fix (cells/rx_dline.sp)

- **Placement**: every bit's units spread along the line so that, at every carry, the units that
  turn on and those that turn off alternate (a ruler order): bits 5 and 6 on every node as before,
  bits 0..4 one unit a node, bit4 on odd nodes to d15 and even ones from d18, bits 0..3 in the
  gaps; each of bits 1..4 as many units on odd nodes as on even ones.
- **Shadow precharge**: each node gets a shadow s<n>, a 1n/1p inverter from the node before it (2n/2p
  since the phase sweep below), and
  each unit's reset NMOS now holds a disabled capacitor at s<n> instead of VSS (gate eb<b>, as the
  PMOS switch). An enable connects a capacitor already at its node's level; where the precharge and
  the switch overlap, the node and its shadow carry the same level, so little current flows.
- **Code lines**: code<b> -> eb<b> -> en<b>, two inverters a bit sized with the bit's load, the
  turn-on devices stronger (a unit turns on about 3 to 6 ps before another turns off), bit5's
  lines not skewed (bit6's turn-off weaker since the phase sweep below).

Design runs at ss on the dline_live bench, largest move (ps) at the named steps, with the settled
step beside it:

| variant (devices) | 31 -> 32 | 63 -> 64 | 64 -> 63 | whole bench |
|---|---:|---:|---:|---:|
| cell of 99c7829 (407) | 17.5 | 55.9 | | 55.9, a lost pulse |
| interleaved, 2n/2p shadows, lines unskewed (485; scratch deck, 3 pairs) | 2.70 | 2.94 | 5.15 | |
| the same, lines skewed (485) | 3.95 | 3.57 | 3.02 | 3.95 (31 -> 32) |
| the same, lines twice as strong | 3.03 | 3.24 | 2.92 | 3.45 (96 -> 95) |
| the same, a milder skew | 2.74 | 2.80 | 2.91 | 3.60 (96 -> 95) |
| 1n/1p shadows, bit5's lines skewed (485) | 3.38 | 3.06 | 2.85 | 3.38 (31 -> 32) |
| this cell: 1n/1p shadows, bit5's lines not skewed (485) | 3.16 | 3.00 | 2.84 | 3.25 (92 -> 91) |

Cost: 78 devices more than the cell of 99c7829 (32 shadows, seven more code-line inverters, the
old reset devices kept as the precharge ones); every code's delay 17 ps longer at ss (the
shadows' gates; 2n/2p shadows added 35 ps); the precharge devices' junctions make each unit
slightly heavier (range at ss 321.5 against 317.2 ps with 30 fF loads).

## The full phase sweep at 63 <-> 64: a fifth cause, and the fix of the code lines and shadows

The cell above was checked on nine pairs at two phases each (36 steps on 29 of the period's 32
phases). The dline_live bench with two steps a pair (18 steps on 18 phases) then found 3.89 ps at
ss (64 -> 63 at phase 18/32), beside 3.25 ps before. A sweep by hand of the pair 63 <-> 64 over all
32 phases, both ways (64 steps; the bench's circuit and rules, `catrak.dline_live` with that one
pair 32 times and four decks), gave 4.13 ps at ss (63 -> 64 at phase 17/32, ckib falling): over the
specification's 4 ps step. Every other one of its 64 steps stayed within 4.0 ps.

**Cause.** At 63 <-> 64 every node swaps bit6's two units for bit5's and one of bits 0..4's (the
loads are equal but for d16's, which is the step itself), so any mismatch in time between the
units turning on and those turning off is a transient load on every node. The edge in flight takes
it at whatever node it crosses then. The effect depends on the edge's kind (rising or falling
node: the gates' coupling into the node does not cancel where the lines cross apart) and is worst
for an edge that enters the line within a few ps of the lines' crossing: on a cell with stronger
shadows, an edge entering at c0 8 ps after the step's mid-point came out 4.15 ps early against a
settled step of 2.79 ps, 1.36 ps of it gained on d1..d4 (per-node arrivals against fixed-code
runs at both codes). 

Design runs at ss, each the 64-step sweep (the move less the settled step, over every edge and kind
of the up steps 63 -> 64 and of the down steps 64 -> 63, ps; the largest |move| of all 64 steps;
sizes eb<b> n/p and en<b> p/n of bit6 unless said; the other bits' lines as in the cell above
unless said):

| variant | up: extra min / max | down: extra min / max | largest move |
|---|---:|---:|---:|
| the cell above: shadows 1n/1p, bit6 22/17, 22/17 | 0 / +1.44 | -1.26 / +6.00 | 4.13 |
| every line sized for the same on and off times at mid-swing (bit6 24/26, 22/24) | -5.76 / +0.24 | -2.33 / 0 | 5.01 |
| half way between the two | 0 / +1.09 | -1.73 / 0 | 4.43 |
| a quarter of the way from the first | -5.59 / +0.24 | -1.94 / 0 | 4.64 |
| half way, bit6's lines 0.8 times as strong | -5.43 / +0.50 | -1.48 / 0 | 4.18 |
| half way, bit6's lines 0.65 times as strong | -5.96 / +0.24 | -1.30 / +5.94 | 4.00 |
| half way, bit6's turn-off weaker (23/19, 22/18) | 0 / +1.26 | -1.52 / 0 | 4.22 |
| half way, bits 0..5's turn-on stronger | 0 / +1.24 | -1.61 / +5.71 | 4.31 |
| bit6's turn-off weaker, each shadow loaded by 0.5 fF | 0 / +2.08 | -1.82 / +6.56 | 4.76 |
| the same with 1 fF | -5.71 / +1.79 | -2.26 / +6.41 | 4.94 |
| bit6's turn-off weaker, shadows 2n/2p | 0 / +0.20 | -1.52 / 0 | 4.32 |
| the same, shadows 3n/3p | 0 / +0.20 | -1.48 / 0 | 4.31 |
| the balanced lines, shadows 2n/2p | 0 / +0.26 | -2.11 / 0 | 4.91 |
| half way to them, shadows 2n/2p | 0 / +0.22 | -1.83 / 0 | 4.63 |
| the cell above's lines, shadows 2n/2p | 0 / +0.33 | -1.23 / 0 | 4.02 |
| the same, bits 0..5's turn-on stronger | 0 / +0.20 | -1.54 / 0 | 4.33 |
| **the cell's lines, bit6's turn-off 14/14 (22/14, 22/14), shadows 2n/2p (this cell)** | 0 / +0.50 | -1.01 / +5.70 | **3.80** |
| the same, bit6's turn-off 12/12 | 0 / +0.60 | -0.86 / +6.11 | 3.65 |

The variants ran from a scratch script (the bench's circuit, plan and measurement with the pair 32
times in four decks, each variant's netlist in place of the cell); the tree's `python3 -m
catrak.dline_live --corner C --phase-sweep 63` is the same schedule, and on the kept cell it gave
3.7979 ps at ss and 1.3317 ps at ff, the scratch runs' figures to the last digit.

Read together: the up steps (bit6 on, bits 0..5 off) want shadows that bring a disabled unit's
capacitor to its node's level fast (with 1n/1p shadows bit6's two capacitors on a node, enabled as
an edge passes, came late to its level and delayed it by up to 1.4 ps; slower shadows made it
worse); the down steps (bit6 off, bits 0..5 on) want bit6's units to turn off a few ps after
bits 0..5's turn on. A mismatch the other way shows as edges 5 to 6 ps early against the step;
much more overlap as an edge 5.7 to 6.1 ps late against it, at one phase. The kept variant's
largest extra, +5.70 ps at phase 15/32, is an edge 2.9 ps late on a step of -2.8 ps: within the
4 ps as a move. Bit6 turns off only at 64 -> 63 of the one-code steps, so its weaker turn-off
changes no other step. At 12/12 the late edge grows to +3.3 ps; 14/14 keeps both sides under 3.8.

The cost of the 2n/2p shadows: each node's delay carries their gates, every code's delay about
22 ps longer at ss (443.0 against 421.3 ps from the clk pin to cki at code 63, the dline_live pilot)
and a settled step of 2.79 against 2.71 ps there; the previous design choice of 1n/1p (above) was
made on runs at eight phases, where it looked as good.

## The cell's figures

dline_live (the final netlist, runs by hand, `python3 -m catrak.dline_live --corner C`, 18 steps):
largest move 1.92 / 3.59 / 1.30 ps at tt / ss / ff against a settled step of 1.90 / 2.91 / 1.28
ps; 63 <-> 64 at all 32 phases both ways 2.23 / 3.80 / 1.33 ps; no runt, missing or extra edge.
The dline bench's sweep and the cell's per-code table: the cell's header.
