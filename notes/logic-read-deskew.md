# Logic: the per-bit read deskew (DESKEW step, dskw_search, DSKW registers)

**What it is.** Training gains a step between the eye scan and the calibration (rtl/train_seq.sv's
header): with every DSKW code at 32 (set at the training's entry) the scan gives the common eye
[Lc, Rc]; with the delay line at Rc every bit's code is searched upward for its largest passing
code cR, at Lc downward for its smallest passing code cL, all sixteen at once on the PRBS
checkers, each trial SETTLE cycles and SCAN_WIN checked words; each code is then (cR + cL) / 2
rounded down, the scan runs again and the delay line goes to the new common eye's centre. The
register map (rtl/catrak_regs.sv's header): STATUS [19:18] the step's result, TO_DSKW 0x45 (reset
1024), DSKW_FAIL 0x46 (per bit), DSKW[i] 0x50 + i (6 bits, reset 32, the same write rules as TRIM
and CAL); the codes leave catrak_logic and catrak_top on `dskw_code` (bit k at [6k+5:6k]).

**The range's ends.** Each search is five trials of a binary search over the 31 codes on its
side of 32 (rtl/dskw_search.sv's header): cR in 32..63, cL in 1..32; a search that ends at 63 or
at 1 (cL = 1: its register f, the largest failing code, at 0) is out of range and the step fails,
every bit's code written still. A bit is in range with cR up to 62 and cL down to 2.

Tried first and not kept: an end trial at 63 (and at 0) before each search, a bit that passed
there being out of range. On the synthetic typical fit (tests/cases/fit_synthetic_tt.json, slice
seed 1) it failed 11 of the sixteen bits (DSKW_FAIL 0xDDEE): at 0.5 ps a code, 63 is 15.5 ps past
the common eye's right edge, and that fit's crossing is about 20 ps wide, so the end trial
sampled near the next bit's eye, where the self-synchronising checker passes again (bit 0 at Rc:
error probability 4e-2 at code 40, 2e-1 at 48, 6e-2 at 56, 3e-3 at 63). The binary search itself
visits 48, 56, 60, 62 and 63 only while each passes, so it reaches 63 only from inside the eye.

**Results (training on the synthetic typical fit, seed 1, `python3 -m catrak.train`).** Without
the step (7cae0f4): delay code 67, 4 856 cycles (6.47 us). With it: the codes 28 24 26 28 28 38
26 24 27 28 24 24 27 27 26 28, delay code 68, every step passing, 8 724 cycles (11.63 us: the
second scan, 3 300 cycles, and the ten trials, about 290). The sixteen bits' sampling points
against their own eye centres (Slice.phase_ps at the trained code) spread over 7.2 ps with every
code at 32 and 1.6 ps with the trained codes. The model's codes have every bit at a lower code
than 32 on average because the scan's edges, Rc and Lc, are whole delay-line codes (1.58 ps) and
the deskew finds each bit's own edges; the second scan then takes the common part back.

**Size (scripts/logic_estimate.sh, yosys generic cells / mapped cells / flops / worst setup
slack of the estimate).** Before (7cae0f4): 15 421 / 18 500 / 2 417 / 486.0 ps. Each try:
- end trials, combine in every bit (one cycle): 17 429 / 20 738 / 2 654 / 494.1 ps;
- no end trials, combine in every bit: 17 431 / 20 204 / 2 654 / 481.2 ps (dskw_search alone
  1 585 generic cells, 620 of them the sixteen combines: measured by taking it out);
- the combine on one shared datapath over the bits through the bus write's port (sixteen
  cycles): 17 113 / 20 035 / 2 661 / 406.9 ps (dskw_search alone 1 213); its worst path into a
  DSKW flop had 490.7 ps of slack, as long as the design's worst before;
- a register stage after the combine's 16-to-1 read, the fail flags' OR as a flop, the time-out
  load's zero flag taken from each count's own compare (train_seq): 17 258 / 20 317 / 2 677 /
  501.7 ps;
- and Rc as a register of eye_scan's (best_end, the best run's last code) instead of an add in
  train_seq (kept): **17 220 / 20 250 / 2 691 / 487.4 ps**, +1 799 generic cells (+11.7 %) and
  +274 flops on 7cae0f4. Worst slack into each new or changed flop in that estimate (before in
  brackets): the DSKW codes 569.7 ps, dskw_search's cr 620.9 ps, train_seq 538.0 ps (504.7 ps,
  its time-out zero flag), the delay-line load value 532.9 ps (571.3 ps).
The design's worst path in each estimate after the change is the one it was before (a PRBS
checker's word into the per-bit vote sum register, u_cal.vsum), not through the new logic; its
slack moves by some 50 ps from one estimate to the next with no change to its logic (abc's
mapping of the whole design).

Not done: the OpenROAD flow was not run on this logic.
