# The flow on catrak_top with one FIFO: what stopped or missed, run by run

Runs of `python3 -m catrak.flow` (two threads) on the crossing of notes/flow-crossing-one-fifo.md,
each stopped once its clock tree's report showed a miss, and what was changed for the next.

1. **Synthesis stopped at once** (slang: unknown module `lock_chk`): catrak/flow.py's source list
   had not been given lock_chk.sv when catrak_logic began to use it. Fix: the list holds it, and
   tests/test_flow.py walks catrak_top's instances and fails on a module missing from the list.
2. **Half a period into the FIFO.** rx_last2to1's words and clk750 change on rck's falling edge;
   a FIFO written on the next rising edge left the words and the write enable 333 ps (setup
   -0.32 ns at the slow corner after the clock tree, no derate).
3. **One reset net across the die.** rst_sync's output drove all 2,170 reset pins of the rck side;
   after placement the resizer buffered it as a chain of about 55 repeaters, 2.0 ns at ss against a
   period of 667 ps (recovery -1.0 ns at the last 2:1's registers). Fix: rst_sync makes N copies of
   its second flop, all taking the first one on the same edge (kept apart through synthesis):
   one for each bit's last 2:1, one for each bit's FIFO columns, one for the write pointer.
4. **A falling-edge FIFO** (written a whole period after the words change) met that, but the kit
   has no falling-edge register with a reset, so each of its 1,550 registers got its own clock
   inverter (2,187 cloned clock inverters after the clock tree, with 2,200 tie cells for the reset
   flops' unused set pins), and its one write enable drove all 1,536 memory selects (-15.6 ps).
   Fix: the FIFO writes on rck's rising edges, a period after we_q takes the bit's clk750 (the word
   has stood 1000 ps; a two-period multicycle from the words to the memory in the SDC), with one
   write enable a bit for its 24 columns.
5. **clk750's load.** we_q took clk750 itself, which also drives its last 2:1's 24 enables:
   -14.9 ps on that half-period path. Fix: t_q, a copy of clk750 (same reset, same edges, no other
   load), feeds we_q.
6. **The derate.** After the clock tree the slowest logic path (the detectors' vote popcount into
   vsum_q) had +76 ps at ss without derate, about the derate's size. Fix: the SDC holds the same
   5 % derate as flow/sta_corner.tcl, and the clock tree's repair closes to a 40 ps setup margin.

The cocotb bench `cross` (tests/cocotb/tb_cross.py) runs the whole crossing at eight clk phases:
the sixteen bits' words and up bits in order, none lost, no gap, one word boundary for all bits.

**Result** (the whole run of 1397e9e, two threads): route_violations 0, derate 5 %, setup +0.0561 /
+0.2335 ns and hold +0.0458 / +0.0181 ns at ss / ff on the routed design with its SPEF, in 4,163 s
wall: synthesis 61 s, floorplan 56 s, placement 214 s, clock tree 85 s, routing 3,609 s (pin access
482 s in global routing's stage and 372 s again in detailed routing's; detailed routing's
iterations 0 and 1 1,116 s each, leaving 6,555 and 478 violations), finish 103 s, timing 34 s.
The time is the open part (signoff/pending, row flow).
