* rx_pcpd: pulse-to-charge baud-rate phase detector of the DQ lane, with its 4-bit offset DAC.
* After "Design of High-Density Power-Efficient Transceiver for Next-Generation HBM", Section 4.3.1
* (operation: a DQ edge between two strobe edges splits a charging window in two, one capacitor takes
* the part before the edge and the other the part after it, and a sampler compares them), Section
* 4.3.2 (offset calibration: a 4-bit code found by a binary search against the trained sampling
* point) and Section 4.4 (Fig. 4.14: a PMOS-input StrongARM for inputs below an NMOS threshold,
* then an RS latch; here a NAND set/reset latch). The reference's Fig. 4.16 calibrates with a
* capacitor DAC; this cell adds charge instead (below), and it assigns the capacitors by the edge.
*
* Ports: dq (received DQ, full swing, from dqs_buf used as a slicer), dqs_i, dqs_q (6 GHz clocks,
* dqs_q nominally 0.5 UI after dqs_i; only a matched load, see below), cal0..cal3 (offset code, cal0 = LSB, static CMOS levels), up (output),
* VDD, VSS.
*
* Function and polarity contract (simulated at tt, ss and ff):
*   The charging window is "dqs_i high" (1 UI), delayed inside the cell by a replica of the
*   slicer's delay and of the data samplers' own sampling delay. Cm charges while dq equals its
*   level before the window (d0: the part of the window before the edge), Cp while it differs (the
*   part after the edge); the sampler compares them after the window closes. upi (internal) = 1 when
*   v(cm) > v(cp) at the decision: the edge came late, for either polarity.
*   up = upi for a rising edge and not upi for a falling one (a second flip-flop holds d0 of the
*   decided window), so that:
*   RISING DQ edge (even bit 0, odd bit 1): up = 1 when the edge at the samplers' input came AFTER
*     the null (DQS early: the delay code should go up), up = 0 when it came before.
*   FALLING DQ edge (even bit 1, odd bit 0): the inverted answer (up = 1 when the edge came before).
*   No edge in the window (even bit = odd bit): Cm takes the whole window, so up = the bit's
*     complement (1 for 00, 0 for 11). This is a don't-care, and the logic must skip it.
*   For every pattern up is the same function of the edges as with capacitors assigned by dq's
*   level (the first draft); what changed is that every offset (the sampler's, a capacitor
*   mismatch, the cal code) now moves the null of both polarities the same way
*   (notes/rx_pcpd-offset-polarity.md). The capacitor difference v(cm) - v(cp) rises with a later
*   edge for BOTH polarities (the first draft's fell for falling edges).
*
* Topology:
*   - Three identical input inverters (slvt 10n/10p), one each on dq, dqs_i and dqs_q, so the input
*     stages cancel in the null. dqs_q's inverter (and a 1-fin dummy on its output, the load ia1
*     has) is only a matched load now: nothing in the cell reads dqs_q, so the lock point and the
*     reset do not depend on the tap that drives it.
*   - Replica delay: dqs_i -> ia1..ia4 -> ib1, ib2 -> ia5, ia6 (slvt; dummy fan-out on ia2) is the
*     window tap. ib1/ib2 place the null on the data samplers' own sampling instant (rx_sa decides
*     as if it sampled about 10.6 ps after its clock pin's crossing at tt;
*     notes/rx_pcpd-null-sampling-instant.md). The dq path is dq -> inverter -> dqh (inverter) /
*     dql (transmission gate) -> the steering multiplexers. slvt because its chain delay tracks the
*     slicer best over corners (8-stage chains, ss/tt and ff/tt: slvt 1.44 / 0.748, lvt
*     1.475 / 0.726, rvt 1.525 / 0.70).
*   - d0 latch: d0 is dq's level before the window's edge. A transmission gate passes dn1 (dq
*     inverted, one stage before dqh and dql) onto l1 while the latch is open; d0 = not l1 and
*     f2 = not d0 drive the multiplexers. It is open between windows and closes at about the even
*     sampler's instant (the samplers' UI starts there): phb = NOR(ib2, wbc) falls one gate after
*     ib2 rises, the PMOS side closes on ph = not phb and the NMOS side on phn (phb through two
*     inverters), and it opens again one gate after wbc falls, two stages after the window closes
*     and after e0 has taken d0. l1 holds on its own capacitance while the latch is closed (about
*     one window; no keeper: a keeper's loop through d0 and f2 restored the old level when an edge
*     came within about 14 ps of the close at ss, in a scratch copy). d0 follows dq as dqh does (the gate's delay
*     behind it), so an edge one UI before the window's edge is held for every edge of the
*     samplers' UI (0 of 102 / 97 / 106 windows missed it at tt / ss / ff); an edge up to 1.0
*     to 2.6 ps into that UI (by corner and polarity; d0 is right from 2.0 to 3.5 ps on) is
*     taken as the window's own: it then counts as an edge at the window's start and votes
*     early, as the edge is, but its v(cm) - v(cp) is the mirror of the edge's (rising at tt:
*     +278 to +296 mV, where the edge 1 ps after the last of them, d0 right, gives -309 mV).
*     d0's band as measured (catrak.pcpd's band deck, edges 1 ps apart, and its vote groups;
*     ps after the even sampler's instant: first .. last edge with d0 wrong (their count), then
*     the first read edge after them with d0 right; `signoff sim signoff/catrak.toml pcpd
*     --corner X` on d32f53b, one run a corner; no wrong-d0 window voted against its null):
*                        tt                    ss                    ff
*       0101 (rising)    0.18..2.14 (3), 3.10  0.29..2.55 (6), 3.53  0.16..1.87 (4), 2.84
*       1010 (falling)   0.03..1.03 (2), 2.05  none (right from 0.67) 0.06..2.07 (5), 3.06
*     (notes/rx_pcpd-d0-previous-edge.md).
*     Multiplexers (2-fin slvt transmission gates) give same = d0 ? dqh : dql and
*     diff = d0 ? dql : dqh.
*   - Window logic: gm = NAND(ia6, same), gp = NAND(ia6, diff), gd = NAND(gm, gp).
*   - Charge pump: one always-on pmos_rvt tail (gate at VSS, about 26 uA at tt) steered three ways
*     by pmos_lvt switches of equal size: to Cm (gm), to Cp (gp), or to VSS (dump, gd). The tail's
*     drain node then stays at one Vsg whichever branch conducts (notes/rx_pcpd-tail-node.md).
*   - Capacitors: Cm = Cp = 3.0 fF plus the DAC (1.13 fF a side) plus device loads.
*   - Cal DAC (charge): binary kick units 0.0704 / 0.142 / 0.283 / 0.566 fF on each capacitor. A
*     unit's plate is driven from kkb, high while the sampler's decision is held (below): where
*     its bit is set the plate falls one stage after the capacitor reset starts (the reset takes
*     the step) and rises four stages after the next window opens, before the decision; an unset
*     unit's plate is held at VSS. Cm's units follow cal, Cp's follow not cal, and Cp has one more
*     always-kicked LSB unit (Cm's twin sits on VSS), so the kick difference is 2 (code - 8) units:
*     about 16 mV of v(cm) - v(cp) per code (it scales with VDD / C, and cscale cancels). Code 0
*     kicks Cp most, so a later edge is needed to balance: the null moves later.
*   - Sampler: PMOS-input StrongARM (slvt), cks high = reset, low = evaluate. Its reset also pulls
*     the tail node s to VSS (NAr5), so that no node of the sampler moves while the capacitors
*     charge (with s left floating, s kept falling through the input pair into the window and
*     dragged Cm and Cp with it). Its outputs go through skewed inverters (threshold above the
*     outputs' ~0.3 V common-mode rise during evaluation) into a NAND set/reset latch (upi, qb).
*   - Self-timed decision and reset. wb = not ia6; a "decided" latch dec = NAND3(oab, obb, decb),
*     decb = NAND(wb, dec) is set as soon as either skewed inverter has switched and cleared while
*     the window is open (ia6 high). From it:
*       cks = NAND(wb, decb) = (ia6 delayed) or decided: it falls two stages after the window
*         closes (the decision starts) and rises again 9 to 14 ps after the capacitor reset
*         started, so the sampler's own reset kicks the capacitors while their reset holds them;
*       rst = not (ib2 or (oab and obb and decb)): the capacitor reset starts one gate after the
*         skewed inverter has switched and ends two stages before the next window opens (ib2);
*       kkb = NAND3(oab, obb, decb) (a copy of dec that drives the DAC plates alone).
*     The reset's length is what is left of the dqs_i-low half after the decision, at every corner,
*     whatever the dqs_q tap. A decision that has not come by the next window's ib2 gives no
*     reset in that cycle (the capacitors then start the next window with the old charge).
*   - Reset switches: nmos_slvt 10 fins on each capacitor.
*   - Output: a flip-flop on wb rising (the window's close) holds d0 as e0 (its clocks wb and
*     wbc = not wb: cks is no longer wb's complement); a transmission-gate selector
*     ux = e0 ? upi : qb and an inverter give up.
*
* Timing at tt (ps, from dqs_i's rise at this pin = the even samplers' clock edge; 1 UI = 83.3 ps;
* cal 8; catrak/pcpd.py's g1 group at tt, rx_amp and dqs_buf in front; crossings at VDD/2;
* ranges over the 18 g1 cycles, edges from 20 ps before to 20 ps after the null; the runs of
* "Figures as simulated" below):
*
*   DQ at samplers  ====== even bit ======X====== odd bit ======X== even ==
*   samplers sample ^ ~12.6 (rx_sa's own instant after its clock edge)    ^ 83.3 + 12.6
*   dqs_i pin       /---------------------------------\_______________________________/--
*   dq pin (DQ + slicer 25.0)
*   d0 latch        open ......................... closes as the DQ it sees passes the even
*                   sampler's instant; opens again after the window closes and e0 has taken d0
*   window ia6      _____________________________/ 40.5 ...............................\ 124.5
*   sampler cks     ..... high (reset) through the window ..............................\ 137.8
*   sampler decides (oa/ob)                                                    145.0 .. 152.3
*   rst (caps reset)                                                           156.3 .. 165.9 /
*   cks rises again (sampler reset)                                            166.3 .. 177.0 /
*   rst ends                                                                   203.7 .. 204.1 (\)
*   up                                                                         1.85 .. 2.14 UI
*   next window ia6                                                            207.2 (/)
*   At ss (same frame): window 55.4 .. 140.1, cks falls 157.1, decisions 166.3 .. 178.3, rst
*   181.7 .. 196.7 to 214.8 .. 218.2, cks rises 194.4 .. 210.9. At ff: window 32.1 .. 115.9, cks
*   falls 127.1, decisions 133.6 .. 146.8, rst 143.5 .. 161.2 to 196.7, cks rises 152.6 .. 170.8.
*
*   The window (dqs_i high, delayed) is centred on the samplers' instants' midpoint, so the null
*   is the eye centre as the samplers see it. The reference's window runs from DQS_I's rise to
*   DQS_Q's rise (Section 4.3.1), which spans 1 UI there because its quadrature clocks run at a
*   quarter of the data rate. Here dqs_q is only 0.5 UI after dqs_i, so the same phases would give
*   a 0.5 UI window centred a quarter UI before dqs_q, and would lock the samplers 0.25 UI off the
*   eye centre. This window is dqs_i high (1 UI), and no designed-in offset is left for the cal code.
*
* Figures as simulated: catrak.pcpd.characterise with its vote deck on this netlist, as
* `python3 -m catrak.pcpd --corner X --jobs 2` runs it, one run at each of tt, ss, ff (frame: the DQ
* edge where outp - outn crosses zero, minus dqs_q's rising crossing at the pin, which that bench
* puts at exactly 0.5 UI after dqs_i; cal 8 unless stated; the bench's cal groups leave the first
* cycle at each new code out). The ss cal steps (code 0 to 15, rising) are from the detector's
* bench (`signoff sim signoff/catrak.toml pcpd --corner ss`), after the cal groups' two
* points at codes 14 and 15 were moved clear of the samplers' first ps (see "Cal steps").
*                                           tt          ss          ff
*   gain, rising edges (mV/ps)              8.61        4.60        14.37
*   gain, falling edges (mV/ps)             8.65        4.82        14.37
*   null, rising edges (ps)                 10.57       14.22       8.21
*   null, falling edges (ps)                9.85        11.13       8.46
*   data samplers' instant, mean of the
*     four (even/odd, rise/fall) (ps)       12.64       15.20       10.03
*   null (mean of polarities) - samplers   -2.43       -2.52       -1.70
*   cal code 0 / 15, rising null (ps)      18.9/-16.3  29.5/-28.2  10.7/-9.4
*   cal code 0 / 15, falling null (ps)     18.9/-16.5  28.9/-27.9  10.8/-9.5
*   cal step min / max (ps a code)         2.28/2.40   2.27/4.71   1.30/1.40
*   reversals                               0           0           0
*   sampler offset, rms of 14 (mV)          12.4        16.6        11.1
*   null offset, rms of 14 (ps)             1.54        3.55        1.13
*     common to both polarities (ps)        1.58        3.18        1.19
*     opposite for the two (ps)             0.18        0.70        0.12
*   cal range / offset sigma (-side, +side) 10.6/12.2   7.9/8.3     8.3/9.5
*   capture, as the samplers qualify (ps)  -28.6..54.1 -26.4..56.7 -31.5..51.5
*   window (ia6 high, ps)                  84.1        84.7        83.9
*   sampler clock falls after dqs_i (ps)   137.8       157.1       127.1
*   decision after cks falls (ps)           7.4..14.4   9.4..21.0   6.6..19.6
*   cks fall to reset start (ps)           18.7..28.1  24.8..39.5  16.6..34.0
*   reset length, above vdd/2 (ps)         38.1..47.5  18.1..35.0  35.6..53.2
*   reset peak (of vdd)                    1.04..1.06  0.78..1.02  1.05..1.06
*   reset end before ia6's rise (ps)       3.1..3.4    3.8..7.4    2.0..2.1
*   up changes (UI after dqs_i rise)       1.85..2.14  2.18..2.50  1.67..2.01
*   energy per dqs cycle, 0110 (fJ)        22.9        20.3        28.4
*   decision common mode (V)                0.24        0.15        0.38
*   vote deck (a DQ edge one UI before each window's edge; codes 0, 8, 15; nulls read from up):
*   vote null at code 8, rise / fall (ps)  9.98/8.58   14.37/10.09 7.70/8.65
*     less the null from v(cm) - v(cp)     -0.59/-1.28 +0.15/-1.04 -0.50/+0.19
*   cal step from up, code 0 (rise/fall)   20.4/20.6   27.6/27.8   10.9/11.0
*   cal step from up, code 15 (rise/fall)  -16.1/-16.3 -27.8/-28.0 -9.5/-9.6
*   votes against their null's side         0           0           0
*   d0 missed the edge before (later half)  0 of 102    0 of 97     0 of 106
*   d0 took the window's own edge (earlier) 0           3           4
*   characterisation cost (CPU s, 2 jobs)  796         739         789
*     (the vote deck is most of it: the other decks take about 110)
*   devices                                 194
*   (The vote nulls are read between sweep points 2 ps apart, so each lies within 1 ps of where up
*   flips; "d0 took" counts edges in the first 1 to 4 ps of the samplers' UI, where the latch may
*   take the window's own edge, see the d0 latch above. The cost ran with three characterisations
*   side by side on 8 cores.)
*   ("cal range / offset sigma": code 15's null against 4 sigma on the early side, code 0's on the
*   late side, each over offset_sigma_ps; "reset peak" can pass vdd by coupling from the kick
*   plates and the sampler's reset.)
*
* Cal steps. The previous bench changed the code pins at a cycle's start and read that same
* cycle: a bit turned off there pulls its plate down inside the window (a kick of the wrong sign
* at the wrong time), one turned on lifts it while the capacitors may still be held. That made
* the LSB step small where cal1 = 0 and large where cal1 = 1 at every corner, in the old cell and
* this one. With the first cycle at each code left out the steps at tt are 2.13 to 2.39 ps. At ss
* the code 7 to 8 step stayed reversed (+1.3 ps): the MSB's plates (0.566 fF) draw their charge
* through the bit's level buffers cb3 and calb3, 1-fin rvt inverters then, which had not
* recovered by the decision. The level buffers are now sized with their bit's weight (bits 0, 1:
* 1 fin, bit 2: 2, bit 3: 4). Each code's null is read from two points 8 ps either side of where
* it is expected; where the first would come before centre - 27 ps (codes 14 and 15 at ss) both
* lie at and after it, since an edge in the first ps of the samplers' UI may be taken by the d0
* latch as the window's own. The ss steps are 2.27 to 4.71 ps with no reversal.
*
* Independence of the dqs_q tap: nothing in the cell reads dqs_q (its input inverter is a matched
* load), so neither the null nor the reset follows the tap that drives it. A scratch copy of the g1
* deck at ss with dqs_q's pin 56.9 ps after dqs_i (the lane's tap) against 41.67 ps, run on the
* cell when d0 was a flip-flop (the latch reads dqs_q no more than it did), moved the null by
* 0.000 ps (15.124 ps, mean of polarities) and left the reset at 26.2..36.8 ps.
*
* The lane's lock point is read where this cell's votes balance (catrak.lane.vote_lock: each
* polarity's vote null from the DQ edges at the samplers' input, then the strobe shift at which
* late and early votes are equal). The capacitor-difference reading below is its diagnostic.
* Reading the capacitor differences in a lane run (catrak.pcpd.lane_edge_reads, edge_offsets):
*   save v(X.cm), v(X.cp) and v(X.cks) of this instance X (and qe, qo, cki). At each cki rising
*   edge tn whose even bit (qe at tn + 1.5 UI) and odd bit (qo at tn + 2.5 UI) differ (an edge in
*   the window), read dv = v(X.cm) - v(X.cp) at the first falling crossing of v(X.cks) through
*   VDD/2 after tn + 1 UI (1.63 / 1.86 / 1.50 UI after tn at tt / ss / ff: the window has closed
*   and the sampler starts; cks falls once a cycle, its self-timed rise comes after the decision).
*   The edge's offset from the null is (dv - sampler_offset_mv) / slope, with slope =
*   gain_rise_mv_per_ps for a rising edge (odd bit 1) and gain_fall_mv_per_ps for a falling one;
*   for this cell both are positive (v(cm) - v(cp) rises with a later edge for both polarities; the
*   first draft's fell for falling edges). Lock point = sampling point + (mean offset of the rising
*   edges + mean offset of the falling edges) / 2, where the sampling point is the data samplers'
*   own instant, the cki (ckib) crossing plus even_*_ps (odd_*_ps) from characterise(): the null
*   sits on that instant, so a sampling point read at the clock pins alone would carry the
*   samplers' 12.6 ps (tt). A check of the reading: up (read between the up-change time above and
*   the next decision) = (dv > sampler_offset_mv) for rising edges and the inverse for falling ones.
*
* Against the aims (what the figures above show, and what they do not meet):
*   - Met: d0 holds dq's level before the window's edge when another edge came one UI earlier, over
*     the samplers' UI: in the vote deck d0 missed none (0 of 102 / 97 / 106 windows at tt / ss /
*     ff), no vote lies against its null's side at codes 0, 8 and
*     15, and the cal steps read from up agree with those from v(cm) - v(cp) within 1.72 / 1.94 /
*     0.23 ps.
*   - Not met exactly: within the first 1 to 4 ps of the samplers' UI the latch may take the
*     window's own edge (0 / 3 / 4 windows of the sweeps, all there). Such a window reads as an edge
*     at the window's start and votes early, as the edge is; its v(cm) - v(cp) is not the edge's.
*   - Met: the reset does not depend on dqs_q; the decision comes before the reset at every corner;
*     the cal range covers 4 sigma of the offset on both sides at every corner (7.9 to 12.2 sigma);
*     the cal steps are monotonic (2.28..2.40 / 2.27..4.71 / 1.30..1.40 ps a code at tt / ss / ff).
*   - NOT met: the reset at ss is 18 to 35 ps long, shorter than 30 ps after the slowest decisions
*     (a 21 ps decision near the null leaves 18 ps). Everything after the window's close has to fit
*     into the dqs_i-low half (83 ps): two stages to cks, the decision, one gate to the reset, then
*     the reset to two stages before the next window. A decision that comes too late for its reset
*     leaves charge in the next window, whose vote may then be wrong (seen at ss in one scratch
*     sweep, after an edge within 1 ps of the null).
*   - NOT met: the null sits -2.4 / -2.5 / -1.7 ps (tt / ss / ff) from the samplers' instant,
*     against about 1.5 ps. The cal code takes it (the cal range is 7.9 sigma or more).
*   - The reset starts one gate after the skewed inverter has switched, which is before the NAND
*     latch (upi, qb) has settled when its state changes (by up to about 7 ps at ss in a scratch
*     run with those nodes saved): the StrongARM has resolved by then and every g1 vote from up
*     agrees with the side of the null, but a decision is not held in the latch before the reset.
*   - Energy per dqs cycle with a DQ edge in the window is 22.9 / 20.3 / 28.4 fJ; the d0 latch's
*     clocks (phb, ph, pq and phn switch every cycle) take about 2 fJ of it.
*
* Sizes (target -> equation -> choice):
*   input inverters: about 1.5 fF per input (the drivers' design load) -> 0.059 fF per fin of gate
*     -> 10n/10p slvt (1.27 fF measured at tt on the first draft; unchanged stages).
*   replica: window centre = the samplers' instant -> clock path = slicer (25 ps) + dq path
*     (inverter, multiplexer) + the samplers' 10.6 ps -> ia1..ia4 + ib1, ib2 + ia5, ia6. ib2's
*     driver is 2 fins (in place of 1 fin plus a 1-fin dummy on ib1: the same load on ib1) because
*     ib2 also drives the reset gate's 6-fin and 3-fin devices.
*   wb: 3 fins: it drives cks's 12-fin stack, the decided latch, wbc and the output flip-flop;
*     ia6 then carries 2 fins more than before (the 1-fin dummy on ia6 is gone).
*   cks = NAND(wb, decb): the sampler's clock load (tail 24 fins, resets 5 x 4 fins) -> n 12 + 12
*     in series (about a 6-fin pull-down, against the previous cks inverter's 4 fins: the decision
*     starts sooner after the window closes), p 12 on decb (the self-timed rise: 9 to 14 ps after the reset starts), p 4 on wb.
*   decided latch: dec (NAND3) p 3 on oab and obb for a quick set, n 4 x 3; decb (NAND2) n 8 x 2
*     for the 12-fin cks input, p 2.
*   reset gate: rst's load is the 2 x 10-fin switches -> p 6 (ib2) in series with p 6 (oab, obb)
*     for the start, p 2 on decb (it only holds), n 3 on ib2 for the end (3.1 / 3.8 / 2.0 ps before
*     ia6's rise at tt / ss / ff), n 1 x 3 (they only hold rst low before the decision).
*   kkb (plate gate): NAND3 p 3 on oab, obb (the plates must fall early in the reset: the reset
*     then has its whole length to take the step), n 2 x 3.
*   skewed inverters: twice the first draft's (n lvt 4, p slvt 6) for the reset gate, the decided
*     latch, the plate gate and the output latch on oab and obb; the same threshold.
*   tail: 0.12 to 0.2 V on ~6 fF in 0.5 UI -> I = 17..29 uA -> pmos_rvt 1 fin at full gate drive
*     (26 uA tt, 16 ss, 40 ff at Vsd 0.4 V, characterised on the first draft).
*   steering and dump: equal Vsg in all three branches -> pmos_lvt 2 fins each.
*   sampler: offset. Every StrongARM device is four times the first draft's (inputs 16, tail 24,
*     latch p 12 / n 8, resets 4); larger inputs would add gate capacitance to Cm/Cp faster than
*     they remove offset in ps (gain = 2 I / C). The tail-node reset is 4 fins like the others.
*   cal DAC: cover at least 4 sigma of the null's offset at the worst corner plus the null's own
*     corner shift. The offset is mostly the sampler's (in mV, nearly the same at every corner),
*     so the DAC works in mV: 16 mV per code -> +128 / -112 mV -> unit = 16 mV x C / (2 VDD) ->
*     0.0704 fF (C ~ 6.2 fF), binary. Base capacitor 3.0 fF.
*   reset switches: residue ~0.1 % within the reset time -> nmos_slvt 10 fins (500 ohm x 6 fF =
*     3 ps at tt, about 5 ps at ss: 4 time constants in ss's shortest 20 ps).
*   cal bits' level buffers (calb = not cal, cb = not calb; the plate drivers' sources): sized with
*     the bit's weight, 1 / 1 / 2 / 4 fins rvt for bits 0..3, so that each plate's charge arrives
*     before the decision at ss (the MSB's 1-fin buffer left the code 7 to 8 step reversed).
*   d0 latch: transmission gate 2 fins (l1 settles in about 3 ps at ss); d0 and f2 inverters 2
*     fins (each drives four 2-fin multiplexer gates); phb = NOR(ib2, wbc), n 1 / p 2 in series;
*     ph 1 fin with a 2-fin dummy and pq, phn 3 fins, so that both sides close together, a little
*     after the even sampler's instant (the sizes were set from 1 ps sweeps of the edge
*     at both ends of the samplers' UI at tt, ss and ff; notes/rx_pcpd-d0-previous-edge.md). ib2
*     carries the NOR's 3 fins and ib1 a 2n/2p dummy, near the 4 fins each that the replica
*     chain's delay was set with; wbc's inverter is 2 fins (it also drives the NOR).
*   e0's flip-flop, selector, plate drivers: 1-fin slvt (they switch once a cycle, light loads);
*     multiplexers 2 fins (in the dq path, matched for dqh and dql).
*
* Simulated (pre-layout, schematic, ngspice, ASAP7 7nm_TT/SS/FF cards, corner headers from
* catrak.spice): catrak/pcpd.py's characterisation (`python3 -m catrak.pcpd --corner X --jobs 2`),
* which drives the detector through rx_amp and dqs_buf from a pad source and runs the data samplers
* beside it, a 14-copy mismatch run and the sampler's offset search (see that module; its sampler
* copy takes the devices NA*, NU*, NQ* and accepts nodes the rest of the cell reads only at a gate,
* here oab and obb). The cells in front (rx_amp, rx_sa, dqs_buf) were the working copies of the
* same hour; their figures move these. bench/tb_rx_pcpd.sp characterised the first draft and was
* not rerun. notes/rx_pcpd-self-timed-reset.md has the self-timed reset, and
* notes/rx_pcpd-d0-previous-edge.md the d0 latch.
* Lane (the lane bench in the whole run of 05aef7a, trained codes dline 65 / 46 / 57, cal 8 / 7 /
*   7 at tt / ss / ff): 0 errors, lock point -0.19 / +4.93 / -1.88 ps from the eye centre where
*   the votes balance, every vote on the side of its capacitor difference
*   (notes/rx_pcpd-lock-error-ss.md). Every wire load doubled (the same run, ss, codes 19 / 9): 0
*   errors, lock point -1.41 ps. A decision near the null can take the whole dqs_i-low half with
*   doubled wires, so some capacitor resets stay runts (notes/lane-wl2-characterisation.md, read
*   on the cell with the d0 flip-flop).
* Not done: supply noise, layout, start-up (up is unknown until the first decision after a
* reset; d0 until the latch has first opened), l1's hold with the strobe stopped (it holds on its
* own capacitance, a window long in use), the null's tracking against the samplers' instant over
* a supply ramp (it is corner-static figures only).
*
.subckt rx_pcpd dq dqs_i dqs_q cal0 cal1 cal2 cal3 up VDD VSS
* ---- dqs_i replica chain: ia1..ia4, ib1/ib2 (the samplers' own sampling delay), ia5, ia6
NIa1n ia1 dqs_i VSS VSS nmos_slvt nfin=10 l=21n
NIa1p ia1 dqs_i VDD VDD pmos_slvt nfin=10 l=21n
NIa2n ia2 ia1 VSS VSS nmos_slvt nfin=1 l=21n
NIa2p ia2 ia1 VDD VDD pmos_slvt nfin=1 l=21n
NIa3n ia3 ia2 VSS VSS nmos_slvt nfin=1 l=21n
NIa3p ia3 ia2 VDD VDD pmos_slvt nfin=1 l=21n
NIa4n ia4 ia3 VSS VSS nmos_slvt nfin=1 l=21n
NIa4p ia4 ia3 VDD VDD pmos_slvt nfin=1 l=21n
NIb1n ib1 ia4 VSS VSS nmos_slvt nfin=1 l=21n
NIb1p ib1 ia4 VDD VDD pmos_slvt nfin=1 l=21n
NIb2n ib2 ib1 VSS VSS nmos_slvt nfin=2 l=21n
NIb2p ib2 ib1 VDD VDD pmos_slvt nfin=2 l=21n
NIa5n ia5 ib2 VSS VSS nmos_slvt nfin=1 l=21n
NIa5p ia5 ib2 VDD VDD pmos_slvt nfin=1 l=21n
NIa6n ia6 ia5 VSS VSS nmos_slvt nfin=2 l=21n
NIa6p ia6 ia5 VDD VDD pmos_slvt nfin=2 l=21n
* fan-out loads that trim the chain delay (dummy inverters)
NLd2n dl2 ia2 VSS VSS nmos_slvt nfin=1 l=21n
NLd2p dl2 ia2 VDD VDD pmos_slvt nfin=1 l=21n
* SA clock and the decision timer. wb = not ia6 (3 fins, in place of the 1-fin wb inverter and the
* 1-fin dummy that ia6 had); wbc = not wb clocks the output flip-flop and reopens the d0 latch.
NIa7n wb ia6 VSS VSS nmos_slvt nfin=3 l=21n
NIa7p wb ia6 VDD VDD pmos_slvt nfin=3 l=21n
NWcn wbc wb VSS VSS nmos_slvt nfin=2 l=21n
NWcp wbc wb VDD VDD pmos_slvt nfin=2 l=21n
* decided latch: dec = NAND3(oab, obb, decb) (set when either skewed inverter has switched),
* decb = NAND(wb, dec) (cleared while ia6 is high: the window)
NEs1 dec  oab  VDD VDD pmos_slvt nfin=3 l=21n
NEs2 dec  obb  VDD VDD pmos_slvt nfin=3 l=21n
NEs3 dec  decb VDD VDD pmos_slvt nfin=2 l=21n
NEs4 dec  oab  es1 VSS nmos_slvt nfin=4 l=21n
NEs5 es1  obb  es2 VSS nmos_slvt nfin=4 l=21n
NEs6 es2  decb VSS VSS nmos_slvt nfin=4 l=21n
NEr1 decb wb   VDD VDD pmos_slvt nfin=2 l=21n
NEr2 decb dec  VDD VDD pmos_slvt nfin=2 l=21n
NEr3 decb dec  er1 VSS nmos_slvt nfin=8 l=21n
NEr4 er1  wb   VSS VSS nmos_slvt nfin=8 l=21n
* sampler clock cks = NAND(wb, decb) = (ia6 delayed) OR decided: it falls two stages after the
* window closes and rises again as soon as the sampler has decided (its reset is self-timed)
NCkp1 cks wb   VDD VDD pmos_slvt nfin=4 l=21n
NCkp2 cks decb VDD VDD pmos_slvt nfin=12 l=21n
NCkn1 cks wb   ckn VSS nmos_slvt nfin=12 l=21n
NCkn2 ckn decb VSS VSS nmos_slvt nfin=12 l=21n
* ---- dqs_q: its input inverter only, a matched load (the three input inverters are identical);
* qa2 is a dummy that gives qa1 the load ia1 has
NQa1n qa1 dqs_q VSS VSS nmos_slvt nfin=10 l=21n
NQa1p qa1 dqs_q VDD VDD pmos_slvt nfin=10 l=21n
NQa2n qa2 qa1 VSS VSS nmos_slvt nfin=1 l=21n
NQa2p qa2 qa1 VDD VDD pmos_slvt nfin=1 l=21n
* reset = not (ib2 or (oab and obb and decb)): from the decision (either skewed inverter
* switched, then held by decb) until two stages before the next window opens
NRp1 r1  ib2  VDD VDD pmos_slvt nfin=6 l=21n
NRp2 rst oab  r1  VDD pmos_slvt nfin=6 l=21n
NRp3 rst obb  r1  VDD pmos_slvt nfin=6 l=21n
NRp4 rst decb r1  VDD pmos_slvt nfin=2 l=21n
NRn1 rst ib2  VSS VSS nmos_slvt nfin=3 l=21n
NRn2 rst oab  rn1 VSS nmos_slvt nfin=1 l=21n
NRn3 rn1 obb  rn2 VSS nmos_slvt nfin=1 l=21n
NRn4 rn2 decb VSS VSS nmos_slvt nfin=1 l=21n
* the cal DAC's plate gate kkb = NAND3(oab, obb, decb), a copy of dec for the plates alone: the set
* plates fall one stage after the reset starts and rise four stages after the window opens
NKa1 kkb oab  VDD VDD pmos_slvt nfin=3 l=21n
NKa2 kkb obb  VDD VDD pmos_slvt nfin=3 l=21n
NKa3 kkb decb VDD VDD pmos_slvt nfin=1 l=21n
NKa4 kkb oab  ka1 VSS nmos_slvt nfin=2 l=21n
NKa5 ka1 obb  ka2 VSS nmos_slvt nfin=2 l=21n
NKa6 ka2 decb VSS VSS nmos_slvt nfin=2 l=21n
* ---- dq path
NDa1n dn1 dq VSS VSS nmos_slvt nfin=10 l=21n
NDa1p dn1 dq VDD VDD pmos_slvt nfin=10 l=21n
NDsn dqh dn1 VSS VSS nmos_slvt nfin=2 l=21n
NDsp dqh dn1 VDD VDD pmos_slvt nfin=2 l=21n
NDtn dql VDD dn1 VSS nmos_slvt nfin=2 l=21n
NDtp dql VSS dn1 VDD pmos_slvt nfin=2 l=21n
* ---- d0: dq's level before the window's edge, a latch open between windows: it follows dn1 (dq
* inverted, one stage before dqh and dql) and closes at about the even sampler's instant (PMOS side
* on ph, NMOS side on phn; phb = NOR(ib2, wbc)), until one gate after wbc falls (two stages after
* the window closes, when e0 has taken d0). l1 holds on its own capacitance while closed.
NLc1 nr1 ib2 VDD VDD pmos_slvt nfin=2 l=21n
NLc2 phb wbc nr1 VDD pmos_slvt nfin=2 l=21n
NLc3 phb ib2 VSS VSS nmos_slvt nfin=1 l=21n
NLc4 phb wbc VSS VSS nmos_slvt nfin=1 l=21n
NLc5 ph phb VSS VSS nmos_slvt nfin=1 l=21n
NLc6 ph phb VDD VDD pmos_slvt nfin=1 l=21n
* ph's 2-fin dummy (its load sets when the PMOS side closes); pq, phn: the NMOS side's clock
NLc9n dl5 ph VSS VSS nmos_slvt nfin=2 l=21n
NLc9p dl5 ph VDD VDD pmos_slvt nfin=2 l=21n
NLc7 pq phb VSS VSS nmos_slvt nfin=3 l=21n
NLc8 pq phb VDD VDD pmos_slvt nfin=3 l=21n
NLca phn pq VSS VSS nmos_slvt nfin=3 l=21n
NLcb phn pq VDD VDD pmos_slvt nfin=3 l=21n
NLt1 l1 phn dn1 VSS nmos_slvt nfin=2 l=21n
NLt2 l1 ph dn1 VDD pmos_slvt nfin=2 l=21n
NLi1n d0 l1 VSS VSS nmos_slvt nfin=2 l=21n
NLi1p d0 l1 VDD VDD pmos_slvt nfin=2 l=21n
NLi2n f2 d0 VSS VSS nmos_slvt nfin=2 l=21n
NLi2p f2 d0 VDD VDD pmos_slvt nfin=2 l=21n
* ib1's dummy load (4 fins, as the replica chain's delay was set with)
NLd3n dl3 ib1 VSS VSS nmos_slvt nfin=2 l=21n
NLd3p dl3 ib1 VDD VDD pmos_slvt nfin=2 l=21n
* d0 = dq before the window's edge, f2 = its complement (d0b)
* ---- steering select: same = (dq == d0), diff = (dq != d0), transmission-gate multiplexers
NMs1n same d0 dqh VSS nmos_slvt nfin=2 l=21n
NMs1p same f2 dqh VDD pmos_slvt nfin=2 l=21n
NMs2n same f2 dql VSS nmos_slvt nfin=2 l=21n
NMs2p same d0 dql VDD pmos_slvt nfin=2 l=21n
NMd1n diff d0 dql VSS nmos_slvt nfin=2 l=21n
NMd1p diff f2 dql VDD pmos_slvt nfin=2 l=21n
NMd2n diff f2 dqh VSS nmos_slvt nfin=2 l=21n
NMd2p diff d0 dqh VDD pmos_slvt nfin=2 l=21n
* ---- window gating: gm = NAND(ia6, same), gp = NAND(ia6, diff), dump gd = NAND(gm, gp)
NGm1 gm  same VDD VDD pmos_slvt nfin=1 l=21n
NGm2 gm  ia6 VDD VDD pmos_slvt nfin=1 l=21n
NGm3 gm  same gm_n VSS nmos_slvt nfin=2 l=21n
NGm4 gm_n ia6 VSS VSS nmos_slvt nfin=2 l=21n
NGp1 gp  diff VDD VDD pmos_slvt nfin=1 l=21n
NGp2 gp  ia6 VDD VDD pmos_slvt nfin=1 l=21n
NGp3 gp  diff gp_n VSS nmos_slvt nfin=2 l=21n
NGp4 gp_n ia6 VSS VSS nmos_slvt nfin=2 l=21n
NGd1 gd  gm  VDD VDD pmos_slvt nfin=1 l=21n
NGd2 gd  gp  VDD VDD pmos_slvt nfin=1 l=21n
NGd3 gd  gm  gd_n VSS nmos_slvt nfin=2 l=21n
NGd4 gd_n gp VSS VSS nmos_slvt nfin=2 l=21n
* ---- tail (always on) and three-way steering: Cm takes the part of the window before the edge
NTl  t   VSS  VDD VDD pmos_rvt nfin=1 l=21n
NSd  VSS gd  t   VDD pmos_lvt nfin=2 l=21n
NSm  cm  gm  t   VDD pmos_lvt nfin=2 l=21n
NSp  cp  gp  t   VDD pmos_lvt nfin=2 l=21n
* ---- capacitors and the cal DAC: kick units whose plates rise after the reset (kick) where set
C0m cm VSS {3.0f*cscale}
C0p cp VSS {3.0f*cscale}
CKm0 cm km0 {0.0704f*cscale}
CKm1 cm km1 {0.142f*cscale}
CKm2 cm km2 {0.283f*cscale}
CKm3 cm km3 {0.566f*cscale}
CKmx cm VSS {0.0704f*cscale}
CKp0 cp kp0 {0.0704f*cscale}
CKp1 cp kp1 {0.142f*cscale}
CKp2 cp kp2 {0.283f*cscale}
CKp3 cp kp3 {0.566f*cscale}
CKpx cp kpx {0.0704f*cscale}
* plate drivers: an inverter from kkb whose p source is the bit's local level (VDD or VSS);
* the always-off twin on Cm (CKmx) sits on VSS, the always-on one on Cp (CKpx) follows the kick
NPm0n km0 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPm0p km0 kkb cb0 VDD pmos_slvt nfin=1 l=21n
NPm1n km1 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPm1p km1 kkb cb1 VDD pmos_slvt nfin=1 l=21n
NPm2n km2 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPm2p km2 kkb cb2 VDD pmos_slvt nfin=1 l=21n
NPm3n km3 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPm3p km3 kkb cb3 VDD pmos_slvt nfin=1 l=21n
NPp0n kp0 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPp0p kp0 kkb calb0 VDD pmos_slvt nfin=1 l=21n
NPp1n kp1 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPp1p kp1 kkb calb1 VDD pmos_slvt nfin=1 l=21n
NPp2n kp2 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPp2p kp2 kkb calb2 VDD pmos_slvt nfin=1 l=21n
NPp3n kp3 kkb VSS VSS nmos_slvt nfin=1 l=21n
NPp3p kp3 kkb calb3 VDD pmos_slvt nfin=1 l=21n
NPpxn kpx kkb VSS VSS nmos_slvt nfin=1 l=21n
NPpxp kpx kkb VDD VDD pmos_slvt nfin=1 l=21n
* a plate whose bit is 0 is held at VSS (not left floating), so every unit loads its node alike
NHm0 km0 calb0 VSS VSS nmos_slvt nfin=1 l=21n
NHm1 km1 calb1 VSS VSS nmos_slvt nfin=1 l=21n
NHm2 km2 calb2 VSS VSS nmos_slvt nfin=1 l=21n
NHm3 km3 calb3 VSS VSS nmos_slvt nfin=1 l=21n
NHp0 kp0 cb0 VSS VSS nmos_slvt nfin=1 l=21n
NHp1 kp1 cb1 VSS VSS nmos_slvt nfin=1 l=21n
NHp2 kp2 cb2 VSS VSS nmos_slvt nfin=1 l=21n
NHp3 kp3 cb3 VSS VSS nmos_slvt nfin=1 l=21n
* the bits' local levels: calb = not cal (Cp side), cb = cal buffered (Cm side)
NBi0n calb0 cal0 VSS VSS nmos_rvt nfin=1 l=21n
NBi0p calb0 cal0 VDD VDD pmos_rvt nfin=1 l=21n
NBi1n calb1 cal1 VSS VSS nmos_rvt nfin=1 l=21n
NBi1p calb1 cal1 VDD VDD pmos_rvt nfin=1 l=21n
NBi2n calb2 cal2 VSS VSS nmos_rvt nfin=2 l=21n
NBi2p calb2 cal2 VDD VDD pmos_rvt nfin=2 l=21n
NBi3n calb3 cal3 VSS VSS nmos_rvt nfin=4 l=21n
NBi3p calb3 cal3 VDD VDD pmos_rvt nfin=4 l=21n
NBj0n cb0 calb0 VSS VSS nmos_rvt nfin=1 l=21n
NBj0p cb0 calb0 VDD VDD pmos_rvt nfin=1 l=21n
NBj1n cb1 calb1 VSS VSS nmos_rvt nfin=1 l=21n
NBj1p cb1 calb1 VDD VDD pmos_rvt nfin=1 l=21n
NBj2n cb2 calb2 VSS VSS nmos_rvt nfin=2 l=21n
NBj2p cb2 calb2 VDD VDD pmos_rvt nfin=2 l=21n
NBj3n cb3 calb3 VSS VSS nmos_rvt nfin=4 l=21n
NBj3p cb3 calb3 VDD VDD pmos_rvt nfin=4 l=21n
* ---- reset
NXm cm rst VSS VSS nmos_slvt nfin=10 l=21n
NXp cp rst VSS VSS nmos_slvt nfin=10 l=21n
* ---- PMOS-input StrongARM (four times the first draft's devices: offset)
NAt  s   cks VDD VDD pmos_slvt nfin=24 l=21n
NAi1 x1  cm  s   VDD pmos_slvt nfin=16 l=21n
NAi2 x2  cp  s   VDD pmos_slvt nfin=16 l=21n
NAp1 oa  ob  x1  VDD pmos_slvt nfin=12 l=21n
NAp2 ob  oa  x2  VDD pmos_slvt nfin=12 l=21n
NAn1 oa  ob  VSS VSS nmos_slvt nfin=8 l=21n
NAn2 ob  oa  VSS VSS nmos_slvt nfin=8 l=21n
NAr1 oa  cks VSS VSS nmos_slvt nfin=4 l=21n
NAr2 ob  cks VSS VSS nmos_slvt nfin=4 l=21n
NAr3 x1  cks VSS VSS nmos_slvt nfin=4 l=21n
NAr4 x2  cks VSS VSS nmos_slvt nfin=4 l=21n
* the tail node's reset: s held at VSS while cks is high, so nothing in the sampler moves in the window
NAr5 s   cks VSS VSS nmos_slvt nfin=4 l=21n
* ---- output latch: skewed inverters, then a NAND set/reset latch (upi: v(cm) > v(cp), the edge
* came after the null)
NUan oab oa  VSS VSS nmos_lvt nfin=4 l=21n
NUap oab oa  VDD VDD pmos_slvt nfin=6 l=21n
NUbn obb ob  VSS VSS nmos_lvt nfin=4 l=21n
NUbp obb ob  VDD VDD pmos_slvt nfin=6 l=21n
NQ1  upi obb VDD VDD pmos_slvt nfin=3 l=21n
NQ2  upi qb  VDD VDD pmos_slvt nfin=2 l=21n
NQ3  upi obb nq  VSS nmos_slvt nfin=4 l=21n
NQ4  nq  qb  VSS VSS nmos_slvt nfin=4 l=21n
NQ5  qb  oab VDD VDD pmos_slvt nfin=2 l=21n
NQ6  qb  upi VDD VDD pmos_slvt nfin=2 l=21n
NQ7  qb  oab nqb VSS nmos_slvt nfin=2 l=21n
NQ8  nqb upi VSS VSS nmos_slvt nfin=2 l=21n
* ---- d0 of the decided window: a flip-flop on wb rising (the window's close; wbc = its complement)
NOa1n o1 wbc d0 VSS nmos_slvt nfin=1 l=21n
NOa1p o1 wb  d0 VDD pmos_slvt nfin=1 l=21n
NOa2n o1b o1 VSS VSS nmos_slvt nfin=1 l=21n
NOa2p o1b o1 VDD VDD pmos_slvt nfin=1 l=21n
NOa3n o1k o1b VSS VSS nmos_slvt nfin=1 l=21n
NOa3p o1k o1b VDD VDD pmos_slvt nfin=1 l=21n
NOa4n o1 wb o1k VSS nmos_slvt nfin=1 l=21n
NOa4p o1 wbc o1k VDD pmos_slvt nfin=1 l=21n
NOb1n o2 wb o1b VSS nmos_slvt nfin=1 l=21n
NOb1p o2 wbc o1b VDD pmos_slvt nfin=1 l=21n
NOb2n e0 o2 VSS VSS nmos_slvt nfin=1 l=21n
NOb2p e0 o2 VDD VDD pmos_slvt nfin=1 l=21n
NOb3n o2k e0 VSS VSS nmos_slvt nfin=1 l=21n
NOb3p o2k e0 VDD VDD pmos_slvt nfin=1 l=21n
NOb4n o2 wbc o2k VSS nmos_slvt nfin=1 l=21n
NOb4p o2 wb o2k VDD pmos_slvt nfin=1 l=21n
* e0 = d0 of the decided window, o2 = its complement
* ---- up = upi for a rising edge (e0 = 0), not upi for a falling one: ux = e0 ? upi : qb, up = not ux
NYa1n ux e0 upi VSS nmos_slvt nfin=1 l=21n
NYa1p ux o2 upi VDD pmos_slvt nfin=1 l=21n
NYa2n ux o2 qb VSS nmos_slvt nfin=1 l=21n
NYa2p ux e0 qb VDD pmos_slvt nfin=1 l=21n
NYon up ux VSS VSS nmos_slvt nfin=2 l=21n
NYop up ux VDD VDD pmos_slvt nfin=3 l=21n
* ---- wire loads
Cw_calb0 calb0 VSS {0.15f*cscale*wirescale}
Cw_calb1 calb1 VSS {0.15f*cscale*wirescale}
Cw_calb2 calb2 VSS {0.15f*cscale*wirescale}
Cw_calb3 calb3 VSS {0.15f*cscale*wirescale}
Cw_cb0 cb0 VSS {0.15f*cscale*wirescale}
Cw_cb1 cb1 VSS {0.15f*cscale*wirescale}
Cw_cb2 cb2 VSS {0.15f*cscale*wirescale}
Cw_cb3 cb3 VSS {0.15f*cscale*wirescale}
Cw_cks cks VSS {0.15f*cscale*wirescale}
Cw_cm cm VSS {0.15f*cscale*wirescale}
Cw_cp cp VSS {0.15f*cscale*wirescale}
Cw_d0 d0 VSS {0.15f*cscale*wirescale}
Cw_diff diff VSS {0.15f*cscale*wirescale}
Cw_dl2 dl2 VSS {0.15f*cscale*wirescale}
Cw_dn1 dn1 VSS {0.15f*cscale*wirescale}
Cw_dqh dqh VSS {0.15f*cscale*wirescale}
Cw_dql dql VSS {0.15f*cscale*wirescale}
Cw_e0 e0 VSS {0.15f*cscale*wirescale}
Cw_f2 f2 VSS {0.15f*cscale*wirescale}
Cw_gd gd VSS {0.15f*cscale*wirescale}
Cw_gd_n gd_n VSS {0.15f*cscale*wirescale}
Cw_gm gm VSS {0.15f*cscale*wirescale}
Cw_gm_n gm_n VSS {0.15f*cscale*wirescale}
Cw_gp gp VSS {0.15f*cscale*wirescale}
Cw_gp_n gp_n VSS {0.15f*cscale*wirescale}
Cw_ia1 ia1 VSS {0.15f*cscale*wirescale}
Cw_ia2 ia2 VSS {0.15f*cscale*wirescale}
Cw_ia3 ia3 VSS {0.15f*cscale*wirescale}
Cw_ia4 ia4 VSS {0.15f*cscale*wirescale}
Cw_ia5 ia5 VSS {0.15f*cscale*wirescale}
Cw_ia6 ia6 VSS {0.15f*cscale*wirescale}
Cw_ib1 ib1 VSS {0.15f*cscale*wirescale}
Cw_ib2 ib2 VSS {0.15f*cscale*wirescale}
Cw_km0 km0 VSS {0.15f*cscale*wirescale}
Cw_km1 km1 VSS {0.15f*cscale*wirescale}
Cw_km2 km2 VSS {0.15f*cscale*wirescale}
Cw_km3 km3 VSS {0.15f*cscale*wirescale}
Cw_ka1 ka1 VSS {0.15f*cscale*wirescale}
Cw_ka2 ka2 VSS {0.15f*cscale*wirescale}
Cw_kkb kkb VSS {0.15f*cscale*wirescale}
Cw_kp0 kp0 VSS {0.15f*cscale*wirescale}
Cw_kp1 kp1 VSS {0.15f*cscale*wirescale}
Cw_kp2 kp2 VSS {0.15f*cscale*wirescale}
Cw_kp3 kp3 VSS {0.15f*cscale*wirescale}
Cw_kpx kpx VSS {0.15f*cscale*wirescale}
Cw_nq nq VSS {0.15f*cscale*wirescale}
Cw_nqb nqb VSS {0.15f*cscale*wirescale}
Cw_o1 o1 VSS {0.15f*cscale*wirescale}
Cw_o1b o1b VSS {0.15f*cscale*wirescale}
Cw_o1k o1k VSS {0.15f*cscale*wirescale}
Cw_o2 o2 VSS {0.15f*cscale*wirescale}
Cw_o2k o2k VSS {0.15f*cscale*wirescale}
Cw_oa oa VSS {0.15f*cscale*wirescale}
Cw_oab oab VSS {0.15f*cscale*wirescale}
Cw_ob ob VSS {0.15f*cscale*wirescale}
Cw_obb obb VSS {0.15f*cscale*wirescale}
Cw_qa1 qa1 VSS {0.15f*cscale*wirescale}
Cw_qa2 qa2 VSS {0.15f*cscale*wirescale}
Cw_qb qb VSS {0.15f*cscale*wirescale}
Cw_r1 r1 VSS {0.15f*cscale*wirescale}
Cw_rst rst VSS {0.15f*cscale*wirescale}
Cw_s s VSS {0.15f*cscale*wirescale}
Cw_same same VSS {0.15f*cscale*wirescale}
Cw_t t VSS {0.15f*cscale*wirescale}
Cw_upi upi VSS {0.15f*cscale*wirescale}
Cw_ux ux VSS {0.15f*cscale*wirescale}
Cw_wb wb VSS {0.15f*cscale*wirescale}
Cw_x1 x1 VSS {0.15f*cscale*wirescale}
Cw_x2 x2 VSS {0.15f*cscale*wirescale}
Cw_ckn ckn VSS {0.15f*cscale*wirescale}
Cw_dec dec VSS {0.15f*cscale*wirescale}
Cw_decb decb VSS {0.15f*cscale*wirescale}
Cw_rn1 rn1 VSS {0.15f*cscale*wirescale}
Cw_rn2 rn2 VSS {0.15f*cscale*wirescale}
Cw_er1 er1 VSS {0.15f*cscale*wirescale}
Cw_es1 es1 VSS {0.15f*cscale*wirescale}
Cw_es2 es2 VSS {0.15f*cscale*wirescale}
Cw_wbc wbc VSS {0.15f*cscale*wirescale}
Cw_l1 l1 VSS {0.15f*cscale*wirescale}
Cw_phb phb VSS {0.15f*cscale*wirescale}
Cw_ph ph VSS {0.15f*cscale*wirescale}
Cw_phn phn VSS {0.15f*cscale*wirescale}
Cw_pq pq VSS {0.15f*cscale*wirescale}
Cw_dl5 dl5 VSS {0.15f*cscale*wirescale}
Cw_nr1 nr1 VSS {0.15f*cscale*wirescale}
Cw_dl3 dl3 VSS {0.15f*cscale*wirescale}
.ends rx_pcpd
