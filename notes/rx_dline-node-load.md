# rx_dline: load per chain node at the slow corner

What failed (pre-layout, schematic, scratch benches at 6 GHz, transmission-gate units):

- 16 chain nodes, 0.18 fF units (about 8 units a node at code 127): at ss, codes 126 and 127 passed
  only the first (wide) clock pulse; after it no edge reached dqs_i. The same chain with 0.12 fF units
  passed (about 19 ps added a node).
- 24 nodes, 0.12 fF units, with every wire load doubled (the wirescale = 2 variant, emulated in a
  scratch copy of the cell): at ss, code 127, dqs_i came out at 715 ps with a 66 % duty cycle and its first edge 140 ps
  away from the steady ones: on the edge of the same failure.
- 24 nodes also put the bits on unequal sets of nodes, so the 63 -> 64 step at ss was 2.5 to 2.6 ps
  against a mean of 2.1 to 2.4 ps.

Cause (an estimate from the figures above; node waveforms were not examined at ss): a loaded node
needs roughly twice its added delay to swing fully; at about 25 ps added a node that approaches the
83 ps half period, so the node no longer reaches the rail and pulses shrink along the chain until
they vanish.

Fix: 32 identical nodes, 3 or 4 units each at code 127 (bit6 2 a node, bit5 1 a node, bits 4..0 on
16, 8, 4, 2 and 1 nodes), so the full ss range (317 ps) adds about 10 ps a node. With doubled wire
loads a draft with the final chain and units still works at ss, code 127 (673 ps, 52 % duty,
settled by the third edge). The major carries now move units between identical nodes (code 63:
2 units on d1..d31 and 1 on d32; code 64: 2 on each). Cost: 16 more inverters than the first
draft, about 50 ps more delay at code 0 at tt, and 0.04 to 0.06 mW more at tt.
