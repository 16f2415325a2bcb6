# rx_dline: the unit load's switch (NMOS-only pass switch, floating capacitors)

*Today's unit (notes/rx_dline-live-step.md) keeps this note's transmission gate; its second NMOS no longer resets a disabled capacitor to VSS but holds it at its node's shadow.*

What failed (pre-layout, schematic, scratch benches, 16-node chain drafts at 6 GHz):

1. Operating point. The first draft switched each unit capacitor onto the chain node with one NMOS
   (gate = code bit) and nothing else on the capacitor. Five copies in one deck failed the operating
   point ("timestep too small", every node NaN); a single copy converged only through ngspice's
   last fallback (transient operating point). A disabled
   unit's capacitor node has only the off switch's leakage to define it.
2. Linearity and memory. With the NMOS-only switch the delay grew much faster at high codes:
   at ss, 2-fin switches and 0.19 fF units gave 151 ps for codes 0 -> 64 and 320 ps for 64 -> 127;
   at tt, 1-fin switches and 0.15 fF gave 64 ps for 0 -> 63 and 78 ps for 64 -> 127. The line also
   remembered its past: at ss, code 127, the first edge after a long pulse came out at 482 ps and
   the steady edges at 598 ps.

Cause: the NMOS passes a rising edge as a source follower. The unit capacitor charges only to about
VDD - Vt (0.56 V seen at tt) and slowly near the end, so the charge it takes, hence the delay it
adds, depends on the edge rate (slower edges at high codes see more capacitance) and, at ss, on
where it was left by the previous half period.

Fix: each unit is a transmission gate (nmos_slvt 1 fin, gate code; pmos_slvt 1 fin, gate the
inverted code) to the unit capacitor, plus a reset NMOS (gate the inverted code) that holds a
disabled capacitor at VSS. The capacitor now swings rail to rail in both directions and settles in
the half period: at ss a 16-node draft gave 151.5 ps for 0 -> 64 and 151.7 ps for 64 -> 127, and the
first-edge memory fell from 116 ps to 11 ps (the final 32-node line settles by the third edge). No
node floats; the operating point converges (through source stepping). Cost: one PMOS and one reset
NMOS a unit, and the code inverters inside the cell.
