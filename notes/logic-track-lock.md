# Logic: TRACK passed without a lock, and a delay-line write could be lost

What failed (found by reading the sequencer, then shown by the benches): the TRACK step passed as
soon as THR qualified decisions had arrived with tracking on, whatever the loop did: a loop pinned
at code 127 (every vote one way) passed, and so did one still slewing. tb_ctrl.py's
track_pinned_is_no_lock and track_band_is_checked fail on that sequencer. A bus write of DLINE in
a cycle with a tracking step was dropped in favour of the step (the step had the priority), so an
override could silently not happen.

Fix: lock_chk passes TRACK only when, over a window of LOCK_WIN qualified decisions (8192 at
reset, about 128 cycles), the delay code stayed within LOCK_BAND codes (2) and the votes balanced
(|sum| <= LOCK_WIN / 8); a pinned loop balances never, a slewing one leaves the band. A step
asked beyond code 0 or 127 sets the sticky pinned flag (ERR bit 1). A DLINE write now wins over
the step of its cycle (the step was measured at the code the write replaces); dline_write_wins
checks it on a step every cycle.
