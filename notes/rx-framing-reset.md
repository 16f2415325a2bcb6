# RX framing: the demuxes' divider reset, its release edge, and the RTL's pairing

**What was wrong.** rx_dmx4 had no reset, so each demux's divide-by-4 woke in any of four states.
rx_last2to1 paired e[m] with o[m] and could shift by a whole 4-bit word only (EVEN_DELAY, a
compile-time parameter), so one build paired right in one relative phase of the two demuxes out of
four; the lane built both variants and kept the better one after the run, and its PRBS rows counted
Python's own interleave of the two demuxes' bits (merge_and_count). In the whole run of d5ecad8
the RTL's words had 108 / 2 / 109 of 256 bits wrong at tt / ss / ff.

**Fix.** Both rx_dmx4's dividers take a reset (port rst: the divide-by-2's input inverter a NOR2,
a synchronous reset to q = 1; the divide-by-4's output inverter a NOR2, q = 0 at once while c3b is
low), released by a small synchroniser on the strobe (cells/rx_rstsync.sp). The even demux then
toggles first and the odd one half a DQS_I period later in every start state, so e[m] and o[m]
hold the even bit and the odd bit after it. rx_last2to1 is one design (no EVEN_DELAY) and takes
both words on clkout's falling edge. The lane counts the RTL's words (only the bit latency
searched).

## Attempts on the way (each a design failure, cause and fix)

1. **Released on cki falling: the odd demux first.** s1 and s2 as lc_dff behind a 1-fin inverter
   on cki. The start-state bench (catrak/framing.py, ss) gave 6 errors in 32 bits in all four
   states, all with the same latency: the release fell after the even demux's edge and before
   the odd one's, so the odd demux toggled first, its words holding O_j while the even word held
   E_(j+1): one DQS cycle apart, which no whole-word pairing fixes. *Fix:* clocked on ckib
   (falling edges): the release falls after the odd demux's edge and before the even one's.
2. **The even demux's recovery too short at ss in the lane.** With s1 and s2 lc_dff behind a
   2-fin inverter on ckib and rst from a 2-fin inverter of s2's qb, the start-state bench passed
   at ss (recovery 48.7 ps to the even demux, removal 38.3 ps after the odd one), but in the
   lane's first 1.8 ns at ss (the transistor strobe path; fixed codes, dline 46) the recovery was
   35.2 ps and the even divide-by-2 missed that edge: clke rose 300 ps after it instead of 125 ps
   (a whole cki period late), which would have framed the words one DQS cycle apart again. The
   lane's cki and ckib come from dqs_dist with their own skew and duty error (cki's high time less
   its low time -5.7 ps at ss), 13.5 ps less window on this side than the bench's ideal
   complementary sources. *Cause:* the release came about 45 ps after the ckib edge (ckn, s2's
   clock inverter, TG, two inverters, rst's driver), while the recovery the released NOR2 needs
   (rst's edge, the NOR2's two series pmos, the master TG and mq) is more than 35 ps at ss.
   *Fix:* s2 a falling-edge flip-flop on ckib itself (no clock inverter in its path) whose slave
   inverter (3 fins) is rst, and the divide-by-2's NOR2 pmos 2 fins: release about 20 ps earlier.
   Lane's first 1.8 ns at ss: recovery 55.7 ps, removal 18.0 ps, clke rising 124 ps after the
   even demux's first edge and clko 96 ps after clke. Start-state bench: recovery 69.6 / 75.5 ps,
   removal 17.6 / 9.3 ps at ss / ff, 0 errors in every state at both corners.
3. **The start-state bench's states did not take.** With .ic on each divider's q and master node
   only (as the lane starts) and `uic`, all four states gave the same clko phase before the reset:
   the slave's storage node and qb started at 0 V and the flip-flops settled into one state.
   *Fix:* demux_ic gives every storage node of both dividers and the clock nets they drive, for
   the clock level at t = 0; the bench checks that the four states give four clko phases.
4. **The framing cocotb bench counted words from before the reset.** Its first version took every
   word after the RTL's power-on reset, including those of the free-running start (framed by the
   start state), and failed every state. *Fix:* only words after the reset that arst starts count
   (the first of them holds bits from before it and is left out, as in the lane).

## The first word after the reset, and where the lane releases it

While rst is high c3 and c1 stand still, so the demuxes' data latches hold what they had; the
first clkout after the release still presents bits from before it, and rx_last2to1's first word
({half, 8'h00}) is not a word of the line. The lane's bench reset must fall late enough that the
first word counted holds no sampler decision from before the receiver's bias settles, and early
enough that the RTL's first word is read before the 2.5 ns that the comparison leaves out.

5. **Released too early for tt.** With the bench reset falling at 0.8 ns (T_ARST) the lane at ss
   (`signoff sim ... lane --corner ss --at wirescale=1`) gave 0 errors in 256 bits; at tt 2 errors
   in 256 bits, one a run, each bit 0 of the first word counted, while the demuxes' bits read by
   the analysis's interleave had none (merge_errors 0). At tt the strobe runs earlier, the release
   came at 1.028 ns, and the first word counted held the even sampler's decision of 1.005 ns, which
   was wrong (the samplers' decisions from 0.8 ns on: one error in 151, that one). *Fix:* the bench
   reset falls at 1.0 ns: at ss (the strobe's waveforms of the lane's first 1.8 ns) the release then
   comes one ckib period later, at about 1.33 ns, and the RTL's first word is read at about 2.28 ns,
   still before 2.5 ns; at tt the first word counted holds decisions from about 1.14 ns on. The lane
   at ss was not run again with 1.0 ns.

## The odd word's capture

Captured on clke rising (as before), the odd word changed only about 50 ps before the edge in one
start state at ss (a reading of the lane's waveforms), and the even word changes 14 to 34 ps after
its own clkout (cells/rx_dmx4.sp), which a clock tree's insertion delay would eat. On clke falling
both words are mid-way: at ss odd setup / hold 215 / 444 ps, even 295 / 365 ps; at ff odd 233 / 431 ps,
even 315 / 349 ps (start-state bench, catrak.framing.capture_margins; the lane prints the same
figures from its own waveforms).

## The characterisation's clock load of rx_rstsync

The characterisation's strobe and front decks stood rx_rstsync in with 0.25 fF on ckib, an
estimate from its clock inverter alone, while its start-state bench (catrak/framing.py) measures
0.335 / 0.443 fF at ss / ff (its falling-edge flop's transmission gates sit on ckib too). Both
decks now drive the cell itself (arst low, on its own supply), with rx_dmx4's 0.15 fF beside it.
At ss (`python3 -m catrak.characterise --corner ss` on 88c301a with the change): eye_minus_ckib
35.43 -> 35.48 ps, eye_minus_cki 39.15 -> 39.16 ps, the strobe's TIE 0.357 -> 0.357 ps, the pulses
within 0.06 mV, and `python3 -m catrak.train` on that fit gave the run of 98d6a54's ss codes.json
exactly (delay code 46, cal 6 for bit 0).
