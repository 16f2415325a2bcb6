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

**The searches.** Each side (rtl/dskw_search.sv's header) steps every bit not yet stopped through
the shared codes 36, 40, ..., 60 (upward, at Rc) or 28, 24, ..., 4 (downward, at Lc) until it
fails, then searches the last 4 codes by halves (two binary trials); the coarse trials end when
every bit has stopped. 6 to 18 trials in all (about 360 cycles at the stored fits). cR lies in
32..63, cL in 1..32; a search that ends at 63 or at 1 is out of range and the step fails, every
bit's code written still. A bit is in range with cR up to 62 and cL down to 2.

Tried and not kept:
- an end trial at 63 (and at 0) before each search, a bit that passed there being out of range.
  On the synthetic typical fit (tests/cases/fit_synthetic_tt.json, slice seed 1) it failed 11 of
  the sixteen bits (DSKW_FAIL 0xDDEE): at 0.5 ps a code, 63 is 15.5 ps past the common eye's right
  edge, and that fit's closed part between eyes is about 20 ps wide, so the end trial sampled near
  the next bit's eye, where the self-synchronising checker passes again (bit 0 at Rc: error
  probability 4e-2 at code 40, 2e-1 at 48, 6e-2 at 56, 3e-3 at 63);
- a plain binary search over each side (five trials, 16, 8, 4, 2, 1 codes from 32): it passed
  every step at tt and ss (delay codes 65 and 45, cal 7 and 5, on /work/ref's fits) but failed
  14 of the 16 bits at the ff fit (DSKW_FAIL 0xFDF7): there bit 0's closed part at Rc spans
  codes 36..48 only (error probability 2e-4 at 36, 1e-1 at 40, 2e-1 at 44, 1e-3 at 48, 5e-10 at
  52), so the first trial, 48, passed in the next eye and the search ran on to 63. Steps of 4
  codes (2 ps here; 1.8 ps at rx_dskw's 0.45 ps a code at ff) cannot jump a closed part that
  wide.

**Results.** `python3 -m catrak.train` on the synthetic typical fit, seed 1 (the logic bench's
train_normal): without the step (7cae0f4) delay code 67, 4 856 cycles (6.47 us); with it the
codes 27 23 27 29 29 38 27 24 25 28 23 25 29 27 27 25, delay code 67, every step passing, 8 826
cycles (11.77 us: the second scan, about 3 300 cycles, and the deskew, about 360). The sixteen
bits' sampling points against their own eye centres (Slice.phase_ps at the trained code) spread
over 7.23 ps with every code at 32 and 1.54 ps with the trained codes. On the reference fits
(/work/ref/char_*/fit.json, seed 1; the released codes of a079c96 in brackets), every step
passing, trims 15 / 15 everywhere:

| fit | delay code | cal (bit 0) | DSKW of bit 0 | DSKW over the sixteen | cycles |
|---|---:|---:|---:|---|---:|
| tt | 65 (64) | 7 (7) | 27 | 23..37 | 8 826 |
| ss | 46 (45) | 6 (6) | 32 | 25..42 | 8 910 |
| ff | 56 (57) | 5 (7) | 28 | 24..39 | 8 826 |
| ss, wires doubled | 19 (19) | 9 (9) | 29 | 25..39 | 8 826 |

The codes lie below 32 on average because the scan's edges, Rc and Lc, are whole delay-line
codes (1.58 ps a code on the synthetic fit, 1.04 ps on the ff fit) and the deskew finds each
bit's own edges; the second scan then takes the common part back. Bit 0, the lane's own bit, is no longer at 32: its sampling instant in the
model moves by its code's delay, which the transistor lane (no rx_dskw in it yet) does not have.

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
  train_seq: 17 220 / 20 250 / 2 691 / 487.4 ps (the DSKW codes' worst slack 569.7 ps);
- the searches in steps of 4 codes then two binary trials (kept; the binary search fails at ff,
  above): **17 562 / 21 026 / 2 709 / 501.5 ps**, +2 141 generic cells (+13.9 %) and +292 flops
  on 7cae0f4; dskw_search alone 1 596 generic cells (1 213 with the plain binary search). Worst
  slack into each new or changed flop in that estimate (before in brackets): the DSKW codes
  656.7 ps, dskw_search's stop flags 667.3 ps, eye_scan 663.4 ps, train_seq 540.9 ps (504.7 ps,
  its time-out zero flag), the delay-line load value 576.0 ps (571.3 ps).
The design's worst path in each estimate after the change is the one it was before (a PRBS
checker's word into the per-bit vote sum register, u_cal.vsum), not through the new logic; its
slack moves by some 50 ps from one estimate to the next with no change to its logic (abc's
mapping of the whole design).

Not done: the OpenROAD flow was not run on this logic (catrak_top has 96 more output pins,
dskw_code). catrak/model_bench.py's --codes reads the delay code and the cal codes only, so the
model bench evaluates bit 0 at DSKW 32, not at its trained code; the transistor lane has no
rx_dskw. Each bit's deskew moves its rx_dmx4's clkout against rck by up to 15.5 ps at 0.5 ps a
code (about 20 ps at tt and 29 ps at ss at rx_dskw's largest allowed steps), inside the 100 ps of
clkout skew catrak_crossing's header allows but not counted there. The slip matrix of
notes/logic-threshold-cases.md was not rerun with the deskew bench's cases.
