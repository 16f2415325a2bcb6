# Lane: with doubled wire loads the calibration by search failed on a misread cal table

**What failed.** In the whole .ci/run of 98d6a54, with every wire load doubled at ss (the lane
bench's wirescale 2 corner), the training on the model found no vote balance within cal 0..15
for 13 of the 16 bits (cal_fail; bits 7, 12 and 14 passed with 11, 7 and 7; bit 0 ended at 15).
The eye scan had passed (codes 10..28, centre 19). Tracking and verify did not run, and the
transistor lane, at cal 15, locked 20.59 ps from its eye centre. At tt, ss and ff (wire loads as
drawn) the same logic found cal 8 / 6 / 7 for bit 0 and every bit passed.

**Where each bit's balance lies.** The figures below come from model.slice.Slice (seed 1) at the
fits of that run, with the delay line at the trained centre. Each is the shift of the detector's
null (ps; negative means earlier, which is what a higher cal code does) that puts the bit's +
share at 0.5, the null moved directly instead of through the cal table:

| | tt (code 65) | ss (code 46) | ss, wirescale 2 (code 19) |
|---|---|---|---|
| bit 0 (no mismatch): the detector's null against its eye centre | -0.07 | +5.76 | -4.84 |
| the sixteen bits, lowest .. highest | -4.54 .. +3.79 | -2.95 .. +11.11 | -14.27 .. +1.06 |
| bit 7 (the largest detector offset drawn: +3.15 / +7.25 / +7.93 ps) | -4.54 | -2.95 | -14.27 |
| detector offset sigma (fit) | 1.54 | 3.55 | 3.88 |
| cal code 0 / 15 in the fit's table | +18.85 / -16.33 | +29.52 / -28.16 | +22.42 / -62.22 |

So at wirescale 2 the detector's null sits about 10.6 ps earlier against the eye centre than at
ss, and the sixteen balances need -14.3 to +1.1 ps. That range lies well inside the cal DAC's
reach at that corner. The trained centre is right: at code 19, bit 0's even sampler sits 1.0 ps
before its eye centre (two UI wrapped). The bits' spread, 8.3 / 14.1 / 15.3 ps wide, comes from
the drawn detector offsets and skews.

**Cause: the fit's cal table at codes 11..15.** The fit gave codes 0..10 as +22.42 .. -9.24 ps,
steps of 2.4 to 5.1 ps (the 7 to 8 step is +0.96, the wrong way). Then codes 11..15 jumped to
-44.48, -49.51, -56.04, -56.85 and -62.22 ps. The characterisation (catrak/pcpd.py, reduce_main)
reads each code's null from two rising edges as the mean of delta + slicer delay - (v(cm) -
v(cp)) / gain. At codes 11..15 the early point lay 12.3 to 18.8 ps before dqs_q (placed for the
null of wirescale 1). Its v(cm) - v(cp) was +153.8, +180.6, +204.7, +219.9 and +240.9 mV, that of
an edge long after the null, while up said early (0) at every one. The late points read -45.8 to
-3.2 mV, with up agreeing or within 3 ps of the null. These early points lie in rx_pcpd's d0 band,
where d0 takes the window's own edge: v(cm) - v(cp) is then the mirror of the edge's while the
vote keeps its sense (notes/rx_pcpd-d0-previous-edge.md). With doubled wires the band is much
wider. `signoff sim signoff/catrak.toml pcpd --corner ss --at wirescale=2` (5.5 min on 2 cores)
measured d0 wrong for edges 0.94 .. 15.70 ps (rising, 28 windows) and 0.04 .. 12.00 ps (falling,
22) after the even sampler's instant, against 0.29 .. 2.55 ps (rising) at wirescale 1. The same
run read code 15's step from up (vote deck) as -17.86 ps (rising) and -25.92 ps (falling), so the
project's row pd_vote_cal missed by 44.35 ps (at most 2). The cell's DAC is not short there; the
reading of its nulls from v(cm) - v(cp) was wrong. No point of the tt, ss or ff decks has an up
that contradicts its v(cm) - v(cp) by more than 3 ps of gain.

**How that table failed the search.** With codes 11..15 moving the null 44 to 62 ps, the model's
edges fall outside the capture range (30.7 ps after the null at that fit) and past half a UI, where
they count against the next null: the + share falls back above code 10. For bit 0 the shares at
codes 7..15 are 0.14, 0.07, 0.52, 0.89, 0.36, 0.12, 0, 0, 0. The binary search's trials at 8
(0.07), 12 (0.12), 14 and 15 (0) all kept their bit, so it ended at 15. Both end counts there gave
every vote "-", and the end rule flagged the bit as it should (no balance within the range). Bit 7
ended at 11: at trial 12 its share of 0.50 happened to give no fewer + than - votes, and its end
counts at 10 (0.05) and 11 (0.75) chose 11. Bits 12 and 14 balance below 8 and passed at 7.

**What is not short.**
- The end rule: it flagged only bits whose shares at 14 and 15 were 0.00 in the model.
- The vote count: CAL_VOTES 256 against shares of 0.00 to 0.14 at the failing trials.
- The trained centre: see above.
- The DAC's range: +22.4 ps at code 0, and at code 15 -26.7 ps (rising, from v(cm) - v(cp) with
  the band's points left out, below), -24.0 ps (falling) or -17.9 ps (votes, rising). The bits
  need +1.1 to -14.3 ps.

**Fix (in the characterisation).** catrak/pcpd.py's cal_null (called by reduce_main) leaves out a
cal point whose up contradicts its v(cm) - v(cp) (for the cell's vote sense, beyond 3 ps times
the gain, CAL_GUARD_PS), reads the code from its other point, and fails where no point is left
(tests/test_pcpd.py: a mirrored point in either order, falling edges, the sign, missing points).
Run on the same stored main decks, the project's reduce_main gives the tables below number for
number. Not done: a sturdier form would place the cal groups' points about the null that g1 measured, clear of the d0
band. A scratch copy of reduce_main with that rule, run on the stored main decks of the run
(main_cycles.json, no new simulation), leaves tt, ss and ff unchanged (no point is left out). It
gives the wirescale-2 table +22.42 .. -9.24 at codes 0..10, then -14.38, -15.88, -19.84, -23.81
and -26.72 ps (falling: code 12 -13.37, code 15 -24.03). `python3 -m catrak.train --corner ss` on
the fit with that table (18 s) passed every step. It gave delay code 19 and cal 9, 8, 9, 9, 8, 9,
9, 11, 9, 8, 10, 9, 7, 8, 7, 10 (bits 0..15), the same cal 9 for bit 0 that the arithmetic
calibration of 05aef7a found. The model's lock points (model.lock.lock_point) at those codes are
-2.45 .. +3.77 ps, bit 0 +1.46 ps. The lane of 05aef7a locked at 1.41 ps with cal 9. With codes
11..15 drawn on the line to the votes' -17.86 ps instead, only bit 7 changes (13), and the lock
points do not move by more than 0.03 ps. The training reruns at the tt, ss and ff fits reproduce
the run's codes.json exactly. The doubled-wire lane with the fix (`signoff sim signoff/catrak.toml lane --corner ss --at
wirescale=2` on c74b3b0, 2 ngspice, 1693 s): training passed every step (delay code 19, bit 0's
cal 9, 6.044 us), then 0 errors in 256 bits, eye 196.1 mV / 0.703 UI, lock_error_ps 0.99 (20.59
before), height / width agreement 3.67 / 18.92 %, 0.2643 pJ/b, timing_margin_ui 0.408.

**Left as it is.** rx_pcpd's d0 band reaches 15.7 ps into the samplers' UI with doubled wires.
The fit puts the even sampler's instant 16.5 ps after dqs_i, and the bench's dqs_q comes 41.7 ps
after dqs_i. That puts the band at about 24 to 9.5 ps before dqs_q. At the codes found (7..11)
the null lies 13 to 28 ps after dqs_q, so a DQ edge at lock is at least 22 ps clear of the band.
The lane's DQ jitter there is 31 ps peak to peak, so by that estimate the band moves no lock
point. Still, three
falling windows in the band voted against their null (d0_wrong_vote_misses_fall = 3), and
pcpd_d0_aperture in notes/assumed.txt (the datasheet's "Assumed and not simulated") holds the band at wirescale 1 only.
