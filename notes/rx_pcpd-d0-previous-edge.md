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
| vote deck: d0 took the window's own edge (its own points; the band read 1 ps apart below) | 0 | 3 | 4 |
| vote deck: cal steps from up against v(cm) - v(cp), worst (ps) | 1.72 | 1.94 | 0.23 |
| detector energy per dqs cycle (fJ) | 21.7 (19.9 before) | 19.1 (17.4) | 26.8 (24.7) |

## d0's band, read again 1 ps apart

**Why.** The band above ("the first 1 to 4 ps of the samplers' UI", 0 / 3 / 4 windows) came from the
vote deck's own points: 8 ps apart away from each code's expected null and 2 ps apart about it, so
at tt and ff only one or two edges of each polarity fell in the UI's first 10 ps, and a band 1 ps
wide between them could not be seen. A sweep outside the project with 1010 data at ss had found d0
wrong for edges 9 to 10 ps after the even sampler's instant (2 of 57 windows, their votes right).

**What the bench reads now.** catrak.pcpd runs a band deck after the vote deck: the same front end
and one rx_pcpd at code 8 (group vd), 0101 walking up and 1010 walking down (each window's edge one
UI after another, as in the vote groups) through 22 edges 1 ps apart, placed from 3 ps before to 18
ps after the even sampler's instant (D0_EVEN_PLAN_PS, placement only). d0_band reads, per pattern,
over the vote groups and vd, the windows whose edge lies in the samplers' UI: d0_wrong_rise /
_fall (0101 / 1010: windows whose d0 in mid-window is not the level before the window's edge),
d0_wrong_first / _last_{rise,fall}_ps (their first and last edge, ps after the even sampler's
instant), d0_right_after_{rise,fall}_ps (the first read edge after the last of them with d0
right), d0_read_step_{rise,fall}_ps (the largest step between read edges over the UI's first
16 ps: how finely the band is read) and d0_wrong_vote_misses_{rise,fall} (wrong-d0 windows whose
vote is against their code's vote null). d0_missed (row pd_d0_level), d0_took and d0_checked stay
the vote groups' own. Tests: tests/test_pcpd.py (known answers, either pattern, the worst in each
code, rows in any order, garbled rows, a code without a null and a missing group fail).

**Results** (`CATRAK_JOBS=1 signoff sim signoff/catrak.toml pcpd --corner X` on d32f53b, one run
at each corner; every other figure of the bench the same as in the whole run of 3ffe42a):

| | tt | ss | ff |
|---|---|---|---|
| 0101 (rising): windows with d0 wrong | 3 | 6 | 4 |
| 0101: first .. last such edge (ps after the even sampler's instant) | 0.18 .. 2.14 | 0.29 .. 2.55 | 0.16 .. 1.87 |
| 0101: first read edge after them with d0 right (ps) | 3.10 | 3.53 | 2.84 |
| 1010 (falling): windows with d0 wrong | 2 | 0 | 5 |
| 1010: first .. last such edge (ps) | 0.03 .. 1.03 | none (d0 right from 0.67, the first read edge) | 0.06 .. 2.07 |
| 1010: first read edge after them with d0 right (ps) | 2.05 | - | 3.06 |
| largest step between read edges, first 16 ps, 0101 / 1010 (ps) | 1.01 / 1.01 | 0.99 / 1.00 | 1.01 / 1.01 |
| wrong-d0 windows voting against their null, 0101 / 1010 | 0 / 0 | 0 / 0 | 0 / 0 |
| d0_missed (pd_d0_level, later half, vote groups) | 0 of 102 | 0 of 97 | 0 of 106 |
| pd_vote_cal (ps, limit 2) | 1.72 | 1.94 | 0.23 |
| bench CPU s (the whole run of 3ffe42a) | 697 (534) | 579 (501) | 559 (528) |
| bench wall s (catrak.pcpd's own wall_s) | 729 | 585 | 563 |

So d0 takes the window's own edge for edges up to 1.0 to 2.6 ps into the samplers' UI, by corner
and polarity, and is right from 2.0 to 3.5 ps on; nothing wrong was read between there and the
later half. The band deck's falling edges at ss lie 1 ps apart from -3.32 to 17.78 ps; d0 is right
at every one from 0.67 ps on (9.65 and 10.64 ps among them), and so at every falling edge of the
vote groups inside the UI: the outside sweep's 9 to 10 ps is not seen in the project's deck. What
differs in that sweep (its stimulus, front end or frame) is not known here.

A wrong-d0 window votes early, as its edge is, but its v(cm) - v(cp) is not the edge's: d0 then
steers the part after the edge to Cm, and the difference is the mirror of an edge at the window's
start (band deck, 0101, inside the UI: tt +278 to +296 mV where the edge at 3.10 ps gives -309;
ss +134 to +148 against -165; ff +495 to +501 against -515).

**Found on the way.** A first try put the band points into the vote groups themselves (each code
every third point; commit 20c55ff, run at tt, ss, ff with the same command). It read the same
band (0101: tt 0.11 .. 1.97, ss 0.29 .. 2.27, ff 0.93 .. 1.95; 1010: tt 0.07 .. 1.01, ss none, ff
0.29 .. 1.92), but the vote nulls moved: pd_vote_cal read 3.01 ps at ss (code 0's falling step
25.87 ps from up against 28.88 from v(cm) - v(cp), code 15's falling 2.03 ps off; 1.72 at tt,
0.24 at ff). Code 0's falling points about its null were planned as before and came within 0.2 ps
of where they came before; their v(cm) - v(cp) agreed within 0 to 2.4 mV, except at the two
windows about the null and the one after them in the walk: 12.7 mV apart at 35 ps (-23.4 and
-10.8 mV), 6.8 mV at 37 ps, so the vote null moved by 1.9 ps (code 0's rising walk had one such
window 19.6 mV apart, at 44.8 ps). Code 15's falling step moved by 1.5 ps because a band point
fell between the old 2 ps points about its null. Why windows next to a near-zero decision differ
between the two decks was not found (one candidate, not checked: a slow decision that gives no
capacitor reset before the next window, as the cell's header describes). So pd_vote_cal's ss
figure (1.94 ps against a limit of 2) moves by about 1 ps with the deck's other cycles. The same
run had one wrong-d0 window whose vote was wrong: ss, code
0, a rising edge 2.22 ps into the UI, up late, v(cm) - v(cp) -7.8 mV (d0 changed during the
window). The band deck runs at code 8, where no wrong-d0 window voted wrong; code 0 in the first
3 ps of the UI is read only at the vote group's own points. The band deck of its own leaves the
vote deck as it was: the runs on d32f53b print every figure of 3ffe42a again.

**Cost.** The bench's CPU rose by 163 / 78 / 31 s at tt / ss / ff against the whole run of
3ffe42a (the table; the two were not run on an equally loaded machine), 272 s over the three
corners, of the order of 1 % of a whole run's CPU (notes/ci-cost.md). A band to 12 ps instead of 18
would leave out about a quarter of the band deck's edges.

