# rx_pcpd: d0 missed a DQ edge one UI before the window's edge

**What.** At ss the transistor lane (trained codes dline 46, cal 7) gave lock_error 5.90 ps from
the capacitor differences, but the loop acts on the votes: read where they balance, the same
waveforms lock 7.14 ps from the eye centre (limit 7). Of the windows whose previous bit also
changed, some voted against their capacitor difference (pd_sign_agree 0.88). The vote deck
(catrak.pcpd, windows in 0101 and 1010 walked over the samplers' UI) showed why, at every corner:
d0, the level before the window's edge that steers Cm and Cp, was wrong for edges later than
+2 / -2 / +22 ps against the samplers' midpoint at tt / ss / ff (27 / 36 / 19 windows of the
sweeps), and there the cal code moved the votes' null the other way: code 0's rising null from
up lay 4.8 ps after code 8's at ss, against 29.3 ps from v(cm) - v(cp).

**Why the benches passed.** The characterisation's groups were built from 0110 (no edge one UI
before a window's edge) and read the null and the cal steps from v(cm) - v(cp); the lane's
lock_error averaged v(cm) - v(cp) too. Neither read the votes a loop counts.

**Cause.** d0 was a master-slave flip-flop that sampled dqh on ib2's rise, two stages before the
window opens, and at ss it needed about 19 ps between the edge at dqh and that sample. An edge
one UI before a late window edge comes just before the window opens, after the sample: d0 then
held the level before that edge, Cm and Cp swapped, and e0 swapped the output back, so the vote
kept its sense but the cal code's and the sampler's offsets went the other way.

**Fix.** d0 is now a latch that follows dn1 (one stage before dqh) between windows and closes at
about the even sampler's instant, the start of the samplers' UI; l1 holds on its own capacitance
while the window is open. Tries, each read with 1 ps sweeps of the edge at both ends of the
samplers' UI (scratch decks of catrak.pcpd's vote groups, code 8):
1. A latch closing on ib2 through NOR(ib2, wbc), with a keeper: an edge within about 14 ps of the
   close was lost, because the keeper's loop (through d0 and f2) restored the old level.
2. Closing on ia6 instead: the latch closed up to 15 ps into the window and took the window's own
   edge for the first 15 ps of the samplers' UI.
3. The latch fed from the dq pin: no better, the keeper's loop set the limit.
4. No keeper, the NMOS side on phb: the rising side closed late, the falling side 8 to 14 ps early.
5. The NMOS side on phn (ph through one inverter): both sides about the even sampler's instant,
   within 1 to 3 ps.
6. Sizes of ph's load and of the NMOS side's two inverters, to bias both sides to close a little
   after the even sampler's instant: an edge one UI before the window's edge is then never lost
   (the harmful side), and an edge in the first 1 to 4 ps of the UI may be taken as the window's
   own (it then reads as an edge at the window's start and votes early, as it should).

A latch decides within its own aperture, about 1 ps here, and the previous edge at the end of the
samplers' UI comes at the same instant as the window's edge at its start: no latch holds both
ends exactly, so the sizes put the uncertain band at the start.

The benches. catrak.pcpd's cal groups read each code's null from two points 8 ps either side of
where it was expected; at ss, codes 14 and 15 put the first point in the first few ps of the
samplers' UI (the edge after the warm-up cycle comes about 6 ps early), where the new latch may
take the window's own edge, and code 15's step read -64.9 ps. Where the first point would lie
before centre - 27 ps, both points now lie at and after the expected null (cal_points).

Rows of the project's own guard it: pd_d0_level (d0 missed no edge one UI before the window's, in
the later half of the samplers' UI, codes 0, 8 and 15) and pd_vote_cal (the cal steps from up
within 2 ps of those from v(cm) - v(cp)), both from the vote deck (bench pcpd) at every corner,
and the lane's lock_error, now read where the votes balance.

**Results** (`python3 -m catrak.lane --corner C` of this cell: characterisation, training,
transistor lane; the vote deck's figures from catrak.pcpd.characterise(votes=True) on the same
netlist, at ss also by `signoff sim signoff/catrak.toml pcpd --corner ss`, the same figures):

| | tt | ss | ff |
|---|---|---|---|
| trained dline / cal | 65 / 8 | 46 / 7 | 57 / 7 |
| lane: PRBS7 errors | 0 in 272 | 0 in 256 | 0 in 256 |
| lane: lock point where the votes balance (ps) | -0.19 | +4.93 | -1.88 (every vote of one sense: read through the differences) |
| lane: lock point from v(cm) - v(cp) (ps) | -0.29 | +5.72 | -1.90 |
| lane: votes agreeing with their difference | 1.00 | 1.00 (0.88 before) | 1.00 |
| vote deck: d0 missed the edge one UI before | 0 of 102 | 0 of 97 | 0 of 106 |
| vote deck: d0 took the window's own edge (first 1 to 4 ps of the UI) | 0 | 3 | 4 |
| vote deck: cal steps from up against v(cm) - v(cp), worst (ps) | 1.72 | 1.94 | 0.23 |
| detector energy per dqs cycle (fJ) | 21.7 (19.9 before) | 19.1 (17.4) | 26.8 (24.7) |

