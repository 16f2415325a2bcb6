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
- **Shadow precharge**: each node gets a shadow s<n>, a 1n/1p inverter from the node before it, and
  each unit's reset NMOS now holds a disabled capacitor at s<n> instead of VSS (gate eb<b>, as the
  PMOS switch). An enable connects a capacitor already at its node's level; where the precharge and
  the switch overlap, the node and its shadow carry the same level, so little current flows.
- **Code lines**: code<b> -> eb<b> -> en<b>, two inverters a bit sized with the bit's load, the
  turn-on devices stronger (a unit turns on about 3 to 6 ps before another turns off), bit5's
  lines not skewed.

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

## The cell's figures

dline_live (the final netlist, runs by hand, `python3 -m catrak.dline_live --corner C`): largest
move 2.22 / 3.25 / 1.79 ps at tt / ss / ff against a settled step of 1.95 / 2.90 / 1.33 ps; no runt,
missing or extra edge. The dline bench's sweep and the cell's per-code table: the cell's header.
