# Logic: the lock check's and the vote sum's limits under test, the loop latency with the FIFO, and the planted slips

**What was missing.** Four slips, each planted alone with the whole logic bench run, were caught
by no case: lock_chk's band compared with 2 x BAND, its window one decision longer (w1m1 = win),
its balance limit WIN / 4 instead of WIN / 8, and DQ bit 1's vote subtracted in catrak_logic's
vote sum (the ramp's error moved from 0.044 to 0.043 UI). The random stretches of tb_lock.py
never sat at a limit, and the closed-loop cases tolerate all four. Two headers were wrong:
lock_chk said a window holds WIN .. WIN + 255 decisions (it holds up to WIN + 383: the cycle that
brings Q to WIN, up to 128 past WIN - 1, and the two cycles while the registered end arrives; WIN
129 at 128 decisions a cycle gives 512), and catrak_logic's loop latency of 8 cycles (and
model/assumed.py's loop_latency_cycles = 8) left out the word FIFO in catrak_top.

**New cases** (catrak/logicbench.py benches lock, votesum, latency):
- lock.lock_band_threshold: span = BAND locks, BAND + 1 does not (BAND 0, 2, 5; up, down, and
  made by the clear's code and the window's last counted cycle; at codes 0 and 127).
- lock.lock_balance_threshold: |V| = WIN / 8 locks, WIN / 8 + 1 does not, both signs (WIN 8192;
  8199, where WIN / 8 rounds down to 1024; 7, where it is 0); WIN / 8 - 1 locks.
- lock.lock_window_length: with 64 decisions a cycle, Q = WIN exactly: a code out of band (or
  votes past the limit) in the window's last cycle is seen, one cycle later is not; Q = WIN - 1
  (or WIN + 1): the window is a cycle longer; WIN 129 at 128 a cycle: the 512th decision's votes
  count, the next cycle's do not.
  All three compare `locked` with the Python twin every cycle and each script with its written
  pass or fail; every script is a fixed count of cycles.
- votesum.vote_sum_each_bit (tests/cocotb/tb_votesum.py, catrak_logic top): with tracking on and
  THR 4095, bit b alone gives a known vote sum (both edge polarities, + and - votes, an
  unqualified pair) for 4 cycles; ACC must read 4 x SUMS[b] for each of the sixteen bits, then the
  sum of all sixteen at once. A bit inverted reads the negative, a bit dropped 0. The lock check
  takes the same registered sum; the qualified count that only it takes is not read (no register).
- latency.settle_holds_at_fifo_latency and settle_one_short_is_seen (tests/cocotb/tb_latency.py).

**Loop latency with the FIFO.** catrak_crossing's FIFO writes a word 1000 ps after rx_last2to1
presents it and gives it 2.0 to 2.96 read cycles after the write (tb_xfifo.py, 24 phases, Icarus):
against the logic's first edge after the word is there, 2 or 3 whole cycles later. The worst loop
is 11 cycles: 2 for the delay line, the demux and the word register (the plant's latency), 3 for
the FIFO, 6 in catrak_logic (input register, three vote registers, the step, the code register).
loop_latency_cycles is now 11. The model's ramp (model.tracking.ramp_run, THR 256, the model's
trained codes, seed 1, worst of a falling and a rising 5 % in 1 us) on the synthetic fits:
tt 0.080 / 0.085 / 0.090 UI at latency 8 / 10 / 11; ss 0.098 / 0.109 at 8 / 11; ff 0.088 / 0.089
at 8 / 11 (the specification's track_ramp row allows 0.15). The corner fits of a whole run were
not rerun here. The SDC's 400 ps bound on the pointer's crossing (not in Icarus) can push a read
one cycle later at some phases (a pointer that arrives just after a read edge), which was counted
by reading, not simulated.

**SETTLE.** The settle a step waits after a code change must cover the codes-to-words latency.
By reading train_seq, catrak_cal and trim_sar at SETTLE = 8, the first counted word may come at
most 6 plant cycles after the change in the scan (5 for the word before it, whose last 7 bits the
first counted PRBS check takes), 6 in the calibration and 7 in the trim search. With the FIFO's 3
cycles the plant's latency is 5: no cycle to spare in the scan, 1 in the calibration, 2 in the
trim. tb_latency.py shows it: its plant spoils every word made from codes older than the ones
driven (tracking off), and with SETTLE at its reset value 8 training passes as train_normal does
(the same 4 549 cycles and centre 67; 30 trim, 645 scan and 44 cal words spoilt) and the ramp
follows (bit 0 within 0.046 UI, the twin at latency 11 0.048); with SETTLE 7 the scan fails.
SETTLE_RESET = 8 therefore holds at the Icarus worst with nothing spare; at the SDC's 400 ps
bound it would be one cycle short in the scan. Advice: SETTLE_RESET = 10 (one cycle for the
pointer bound, one spare), which costs 2 x 129 cycles of the scan and about 2 x 20 more in the
trim and calibration (about 0.4 us). catrak_regs was not changed here.

**train_normal's tolerances.** The references are the model's exact best (logic_env.ref_eye,
ref_cal); the logic's result is one noisy draw. Python twins of the two steps on the plant's own
noise (tests/cocotb/train_twins.py) at the synthetic typical fit, slice seed 1, with the logic's
trims and centre: the scan's twin over 1000 seeds gave centre 66 (212), 67 (783), 68 (5) against
the model's 67, so the centre's tolerance is now 1 (was 2); the calibration's twin at code 67 over
300 seeds was off by 1 in 605 of 4800 bit results (every bit at least once) and by 2 once (bit 7,
+ share 0.447 at 14 and 0.516 at 15), so the cal's tolerance stays 1 (no bit can be held to 0).

**The slips** (tests/slips/*.patch, each a deliberate test bug; tests/slips/run_slips.py applies
each alone to a copy of rtl/ and runs the new threshold benches lock and votesum and the cases of
the other benches that reach the slipped block; the benches without a slip are the logic bench's
own run). Run once on the design of this change (1543 s, one simulation at a time):

| slip | cases run | caught by |
|---|---|---|
| lock_band_2x | 8 | lock.lock_band_threshold, lock.lock_window_length |
| lock_window_long | 8 | lock.lock_band_threshold, lock.lock_balance_threshold, lock.lock_window_length |
| lock_balance_win4 | 8 | lock.lock_balance_threshold, lock.lock_window_length |
| vote_bit1_subtracted | 9 | votesum.vote_sum_each_bit |
| verify_always_pass | 8 | ctrl.verify_sees_errors |
| verify_timeout_never | 8 | ctrl.verify_timeout |
| cal_keep_inverted | 9 | cal.cal_equals_twin, cal_hold.results_hold, logic.train_normal, logic.cal_cannot_succeed |
| cal_search_short | 9 | cal.cal_equals_twin, cal_hold.results_hold, logic.cal_cannot_succeed |
| fifo_gray_bit0 | 9 | xfifo.equal_rates_every_phase, cross.words_in_order_every_phase |
| fifo_full_compare | 9 | fifo.full_and_empty |
| fifo_sync_stage_removed | 9 | xfifo.equal_rates_every_phase |
| regs_err_cleared_by_read | 8 | ctrl.control_errors |
| regs_cal_readback_wrong | 8 | ctrl.codes_read_back_and_override, ctrl.codes_are_the_registers |
| trim_sar_keep_inverted | 8 | sar.sar_equals_python_twin, logic.train_normal, logic.trim_out_of_range |
| centre_rounded_up | 8 | none (see below) |

| case | slips run against it | slips it caught |
|---|---|---|
| lock.lock_equals_twin | 15 | 0 |
| lock.lock_band_threshold | 15 | 2 |
| lock.lock_balance_threshold | 15 | 2 |
| lock.lock_window_length | 15 | 3 |
| votesum.vote_sum_each_bit | 15 | 1 |
| ctrl.track_pinned_is_no_lock | 3 | 0 |
| ctrl.track_band_is_checked | 3 | 0 |
| logic.train_normal | 10 | 2 |
| vote.votes_equal_reference | 1 | 0 |
| logic.tracking_follows_drift | 1 | 0 |
| latency.settle_holds_at_fifo_latency | 2 | 0 |
| ctrl.verify_sees_errors | 2 | 1 |
| ctrl.verify_timeout | 2 | 1 |
| cal.cal_equals_twin | 2 | 2 |
| cal_hold.results_hold | 2 | 2 |
| logic.cal_cannot_succeed | 2 | 2 |
| fifo.full_and_empty | 3 | 1 |
| xfifo.equal_rates_every_phase | 3 | 2 |
| xfifo.slower_reader_loses_words | 3 | 0 |
| cross.words_in_order_every_phase | 3 | 1 |
| ctrl.control_errors | 2 | 1 |
| ctrl.codes_read_back_and_override | 2 | 1 |
| ctrl.codes_are_the_registers | 2 | 1 |
| sar.sar_equals_python_twin | 1 | 1 |
| logic.trim_out_of_range | 1 | 1 |
| scan.scan_equals_reference | 1 | 0 |

The four slips no case caught before are each caught by a new threshold case (tests/test_slips.py
checks it on copies with the lock and votesum benches alone, and that the same cases pass without
the slip). centre_rounded_up (the centre (start + end) / 2 rounded up) was caught by none of the
cases run against it (logic.train_normal, latency.settle_holds_at_fifo_latency, scan): at slice
and plant seed 1 the common eye is codes 48..86, 39 long, where rounding up and down give the same
centre, 67. A second run of that slip against the rest of ctrl (all nine cases) and of logic
(its six other cases): ctrl.retrain_keeps_trims caught it, the others did not; run_slips.py now
runs that case for it too (its row above is from the first run).
The slips against word_fifo, catrak_regs and train_seq are written against the code of 6bb0041;
those files are being changed elsewhere, so their patches may need rebasing.

**Found on the way.** tb_fifo.py's two stream cases have a writer that waits on wfull with no cycle
limit: with fifo_gray_bit0 in, words_in_order_fast_reader hung (stopped by hand after about 10
minutes of simulation). run_slips.py runs only tb_fifo's full_and_empty for that reason.
