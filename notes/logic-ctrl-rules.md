# Register block and sequencer: control rules, the pending start, VERIFY's count, the crossing's ports

Defects found by short directed tests of catrak_logic (catrak_regs, train_seq), with causes and
fixes. Each fix has a case in the control bench (tests/cocotb/tb_ctrl.py, bench `ctrl`), and each
case was run once on the design before the fix (the tree before this change, with the new bench
copied in) and failed there; see the end.

## Defects and causes

1. A refused START still set track_en. START | TRACK_EN written during the trim step was refused
   (ERR bit 0) but tracking came on and moved DLINE while training was busy. Cause: every CTRL
   write set track_en from bit 1, whether the write's START was accepted or not, and whether
   training was busy or not; so a refused write, or an ABORT written during TRACK or VERIFY with
   bit 1 low, turned tracking off (or on) under the sequencer.
2. A write in the cycle after a START write was lost without a flag. Cause: catrak_regs
   registers the START pulse, and the sequencer's busy rises on the edge after that pulse, so the
   write one cycle after the START saw busy low: a TRIM[5] write was taken and then overwritten
   by the search's start (ERR 0), and an ABORT there was dropped (abort needs busy) and training
   ran on.
3. VERIFY judged VERIFY_WORDS + 1 words. Cause: chk_err is registered one cycle after the
   checkers' valid, but the sequencer counted the unregistered valid and ORed in chk_err from its
   first VERIFY cycle on, so the error flag of the last word counted in TRACK was judged in
   VERIFY's first cycle (and the last word's was caught in VERIFY_END).
4. train_seq's header said four steps; there are five.

## Fixes

- CTRL bits each have one rule (the map in catrak_regs' header). Start (bit 0), retrain (bit 2)
  and the new re-centre request (bit 4) are taken only while not busy; while busy each is refused,
  changes nothing and sets ERR bit 0. Abort (bit 3) is taken only while busy. track_en (bit 1) is
  set by a CTRL write only while not busy, and an accepted start or retrain turns it off at the
  write's own edge (before, it could be on for one cycle between the write and the start pulse);
  while busy the sequencer owns it: bit 1 of any CTRL write, an abort's too, is not used and not
  flagged, and an abort leaves tracking as the training had it (on iff the sequencer had entered
  TRACK before the abort reached it; an abort that meets TRACK's entry edge finds tracking turned
  on, a case no bench aligns to the cycle).
- Busy as the bus sees it (busy_b = busy | start | retrain, the pending start pulses included)
  gates every write rule and STATUS bit 0: it is high from the cycle after an accepted START's
  edge, so a code write then is refused and flagged (ERR bit 3), and an abort then is taken. It
  costs one OR of two flops on the busy decode.
- VERIFY counts and judges the same registered pair (chk_err_valid registered with chk_err in
  catrak_logic): exactly VERIFY_WORDS words, each by its own result. Before counting, the
  sequencer pulses `recentre` (rx_recentre, the crossing's read-pointer re-centre) at TRACK's
  lock, waits RC_WAIT = 16 cycles (the crossing's 8, the 3-edge path from rx_word to chk_err, a
  word of checker history, margin), then SETTLE cycles. The VERIFY time-out runs from the lock,
  the wait included.
- New ports of catrak_logic: input `rx_err` (a one-cycle clk pulse from the crossing: a word lost
  or read before written; ERR bit 4, sticky, write 1 to clear, in STATUS bit 2) and output
  `rx_recentre` (the sequencer's pulse OR the bus's CTRL bit 4 pulse, two flops that never pulse
  within a cycle of each other: the bus's only while not busy, the sequencer's only while busy;
  0 from reset).

## What was run

- `python3 -m catrak.logicbench --jobs 1` (every bench, before the last edit of track_set in catrak_regs): failures = 1, unknown_outputs = 0,
  cases = 50: every case passes (ctrl 18/18: the nine before and nine new; logic 7/7;
  reset_catrak_logic) except reset_catrak_top, whose walk inside finds u_logic.rx_err floating:
  catrak_top does not connect the new ports yet (the crossing, catrak_crossing and catrak_top,
  drives rx_err and takes rx_recentre; until then that reset test fails).
- After that edit (track_set no longer dropped in the abort pulse's cycle), `--only
  ctrl,logic,reset_catrak_logic`: failures = 0, cases = 26.
- `python3 -m pytest -q tests/test_logic_bench.py tests/test_logic_rtl.py tests/test_train.py`:
  43 passed (catrak/train.py names ERR bit 4 crossing_error).
- The nine new cases on the design before the fix (its rtl/ with the new tests/cocotb/ and the
  logic bench's case list; logic_env's rx_err tie skipped there, the port missing), once each,
  all nine failed:
  refused_start_each_step (first run: tracking on in the trim step moved the codes and TRACK
  timed out before the case's checks were read; after the case was made to stop at the first step
  that shows it, a second run: "trim: track_on went from 0 to 1"),
  track_en_rules (START | TRACK_EN: track_on 1 for two samples after the write),
  abort_right_after_start (an abort one cycle after START or retrain: training ran on 41 cycles),
  writes_between_start_and_busy (TRIM[5], CAL[3], DLINE one cycle after START: not flagged, CAL and
  DLINE taken), abort_in_track_and_verify (bit 1 low turned tracking off), code_writes_every_state
  (TRIM in the START's next cycle taken, ERR 0), verify_counts_own_words,
  crossing_error_sticky and recentre_once_before_verify (no rx_recentre or rx_err port).
  Because those three fail on the missing port alone, a probe (not kept) on that design showed the
  VERIFY defect itself: same seeds twice, one wrong bit put into the word driven 3 cycles before
  the sequencer entered VERIFY (its valid counted in TRACK, its flag judged in VERIFY's first
  cycle), VERIFY_WORDS = 32: VERIFY failed (without the wrong bit it passed).
- scripts/logic_estimate.sh (yosys, abc against the ss library, OpenSTA, no placement) before and
  after: 14 888 / 17 639 / 2 412 flops, worst setup slack +521 ps before; 14 951 / 17 829 / 2 417,
  +538 ps after (the worst paths are outside catrak_regs and train_seq both times; abc's mapping
  moves the figures by about 1 %). The flow bench was not run.
- The training time on the synthetic typical fit grows by the re-centre wait and VERIFY's settle
  (16 + SETTLE + 1 = 25 cycles at the reset values): 4 574 cycles (the control bench's trainings at
  VERIFY_WORDS 512); the design before gave 4 069 at VERIFY_WORDS 32 in the probe, 4 549 at 512
  (4 069 + 480).
