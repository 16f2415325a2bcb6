# rx_sa: trim DAC moved the code-16 offset with the trim source impedance

## What failed
First trim DAC: NMOS varactors (drain = source = integration node) with their gates on the trim
pins directly: bits 0..4 (1, 2, 4, 8, 16 fins) on dp, and a fixed copy on dn with its gates tied to
the rails (16 fins to VDD, 15 fins to VSS), so that code 16 matches the two sides. In the bench the
trim pins were fed from DC sources through 1 kohm. At code 16 the trip point was +2.25 mV, and the
+-2 mV alternating decision test failed (q = 0 for +2 mV). The same cell without any varactor had
a trip point of -0.25..+0.25 mV; with the trim sources at 1 ohm instead of 1 kohm, -0.25 mV.

## Cause
The integration node swings ~0.3 V in ~10 ps while the sampler decides. Through the on-varactor's
gate capacitance (16 fins, ~0.8 fF) this pulls the gate node: with 1 kohm behind it the gate follows
with tau ~ 1 ps, which lowers the varactor's effective capacitance by several percent on the dp
side only (the dn copy was tied straight to the rails). The effective imbalance was about one unit
fin, i.e. a 2.3..2.5 mV offset, set by whatever drives the trim lines.

## Fix
Every varactor gate on both sides is now driven by a local inverter inside the cell: bit k drives
an inverter to nb_k (gates of the dn varactors of bit k) and a second one to bb_k (the dp varactors
of bit k); the fixed one-fin varactor on dn is driven by a tie inverter. The drivers are sized to
their loads (about two varactor fins per driver fin), so the gate impedances of the two sides
match at code 16 whatever drives the trim pins. The DAC also became differential (bit k switches
2^k fins on dp and the complementary 2^k fins on dn, two fins of imbalance a code): the total
on-capacitance no longer changes with the code and the step is 2.9 mV a code at tt. With this the
code-16 trip point is +0.16 mV at tt, ss and ff (search resolution 0.31 mV; an earlier tt run of the
same cell gave -0.16 mV) and all +-2 mV decisions are right at the three corners (bench/tb_rx_sa.sp).
