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
each alone to a copy of rtl/ and runs the threshold benches lock and votesum and the cases of the
other benches that reach the slipped block; the benches without a slip are the logic bench's own
run). The control bench ran in three parts (ctrl, ctrl_b, ctrl_c, six cases each) in the run below;
it has since been regrouped into four parts by case time (catrak/logicbench.py ctrl_groups) and
run_slips.py files each case under its present group, so the same cases now carry other group
names; the matrix below keeps the names of the run that made it. The
control and system benches have catrak_logic on top, without the crossing, so the FIFO's slips run
against the FIFO benches alone (fifo: word_fifo's general kind; xfifo: the crossing's ELASTIC kind;
cross: catrak_crossing), all their cases (every FIFO case now has a cycle limit).

Five patches were written again for the present word FIFO, register block and sequencer (their
earlier forms no longer applied):
- verify_always_pass: S_VERIFY_END sets R_PASS whatever VERIFY's own counted words saw.
- regs_err_cleared_by_read: a read of ERR clears all five sticky bits (bit 4, the crossing's rx_err,
  too); they are write 1 to clear.
- fifo_gray_bit0: the write pointer's gray bit 0 is the binary bit 0. Both kinds synchronise that
  pointer; in the ELASTIC kind the re-centre's load (its gray-to-binary) is then wrong where the
  write pointer's bit 1 is 1.
- fifo_sync_stage_removed: the write pointer's synchroniser has one stage (wq2_q takes wgray_q),
  shared by both kinds; in the ELASTIC kind the re-centre loads a read point one cycle nearer the
  write.
- fifo_full_compare: the crossing's ELASTIC kind has no full compare (wfull is 0), so the earlier
  slip has no equivalent in what the crossing uses. The patch (its name kept) is the nearest one
  that matters now, in the check that tells a lost word: the lap bit taken as bit AW-1 on both sides
  (the tag stored with each write and the read pointer's bit it is compared with), the entry's own
  top address bit, so the tag always matches and no lost word raises rerr.
All fifteen patches apply (`git apply --check`) to the RTL of commit 6c278a3.

Run once, all fifteen, on the RTL of commit 6c278a3 (`python3 tests/slips/run_slips.py --jobs 2`:
two slips at once, one simulation each; 1199 s). X caught (the case failed), - missed, blank not
run:

```
cases:
  [ 0] lock.lock_equals_twin
  [ 1] lock.lock_band_threshold
  [ 2] lock.lock_balance_threshold
  [ 3] lock.lock_window_length
  [ 4] votesum.vote_sum_each_bit
  [ 5] ctrl.track_pinned_is_no_lock
  [ 6] ctrl.track_band_is_checked
  [ 7] ctrl_b.track_en_rules
  [ 8] logic.train_normal
  [ 9] vote.votes_equal_reference
  [10] logic.tracking_follows_drift
  [11] latency.settle_holds_at_fifo_latency
  [12] ctrl.verify_sees_errors
  [13] ctrl_b.verify_timeout
  [14] ctrl_c.verify_counts_own_words
  [15] ctrl_c.recentre_once_before_verify
  [16] cal.cal_equals_twin
  [17] cal_hold.results_hold
  [18] logic.cal_cannot_succeed
  [19] fifo.words_in_order_slow_reader
  [20] fifo.words_in_order_fast_reader
  [21] fifo.full_and_empty
  [22] xfifo.equal_rates_every_phase
  [23] xfifo.drift_within_stated_range
  [24] xfifo.drift_to_loss_each_phase
  [25] xfifo.recentre_on_request
  [26] xfifo.slower_reader_flags_loss
  [27] cross.words_in_order_every_phase
  [28] cross.drift_and_recentre
  [29] ctrl.control_errors
  [30] ctrl.codes_read_back_and_override
  [31] ctrl_b.codes_are_the_registers
  [32] ctrl_c.crossing_error_sticky
  [33] ctrl_c.code_writes_every_state
  [34] sar.sar_equals_python_twin
  [35] logic.trim_out_of_range
  [36] scan.scan_equals_reference
  [37] ctrl.retrain_keeps_trims
                             0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16  17  18  19  20  21  22  23  24  25  26  27  28  29  30  31  32  33  34  35  36  37   caught by
lock_band_2x                 -   X   -   X   -   -   -   -   -                                                                                                                       2
lock_window_long             -   X   X   X   -   -   -   -   -                                                                                                                       3
lock_balance_win4            -   -   X   X   -   -   -   -   -                                                                                                                       2
vote_bit1_subtracted         -   -   -   -   X               -   -   -   -                                                                                                           1
verify_always_pass           -   -   -   -   -               -               X   -   X   -                                                                                           2
verify_timeout_never         -   -   -   -   -               -               -   X   -   -                                                                                           1
cal_keep_inverted            -   -   -   -   -               X                               X   X   X                                                                               4
cal_search_short             -   -   -   -   -               -                               X   X   X                                                                               3
fifo_gray_bit0               -   -   -   -   -                                                           X   X   -   -   -   -   -   -   -   -                                       2
fifo_full_compare            -   -   -   -   -                                                           -   -   -   -   -   X   -   X   -   X                                       3
fifo_sync_stage_removed      -   -   -   -   -                                                           -   -   -   X   X   X   X   -   -   X                                       5
regs_err_cleared_by_read     -   -   -   -   -                                                                                                   X   -   -   X   -                   2
regs_cal_readback_wrong      -   -   -   -   -                                                                                                   -   X   X   -   X                   3
trim_sar_keep_inverted       -   -   -   -   -               X                                                                                                       X   X           3
centre_rounded_up            -   -   -   -   -               -           X                                                                                                   -   -   1
                             0   2   2   3   1   0   0   0   2   0   0   1   1   1   1   0   2   2   2   1   1   0   1   1   2   1   1   0   2   1   1   1   1   1   1   1   0   0   (slips caught a case)
```

| slip | cases run | caught by |
|---|---|---|
| lock_band_2x | 9 | lock.lock_band_threshold, lock.lock_window_length |
| lock_window_long | 9 | lock.lock_band_threshold, lock.lock_balance_threshold, lock.lock_window_length |
| lock_balance_win4 | 9 | lock.lock_balance_threshold, lock.lock_window_length |
| vote_bit1_subtracted | 9 | votesum.vote_sum_each_bit |
| verify_always_pass | 10 | ctrl.verify_sees_errors, ctrl_c.verify_counts_own_words |
| verify_timeout_never | 10 | ctrl_b.verify_timeout |
| cal_keep_inverted | 9 | cal.cal_equals_twin, cal_hold.results_hold, logic.train_normal, logic.cal_cannot_succeed |
| cal_search_short | 9 | cal.cal_equals_twin, cal_hold.results_hold, logic.cal_cannot_succeed |
| fifo_gray_bit0 | 15 | fifo.words_in_order_slow_reader, fifo.words_in_order_fast_reader |
| fifo_full_compare | 15 | xfifo.drift_to_loss_each_phase, xfifo.slower_reader_flags_loss, cross.drift_and_recentre |
| fifo_sync_stage_removed | 15 | xfifo.equal_rates_every_phase, xfifo.drift_within_stated_range, xfifo.drift_to_loss_each_phase, xfifo.recentre_on_request, cross.drift_and_recentre |
| regs_err_cleared_by_read | 10 | ctrl.control_errors, ctrl_c.crossing_error_sticky |
| regs_cal_readback_wrong | 10 | ctrl.codes_read_back_and_override, ctrl_b.codes_are_the_registers, ctrl_c.code_writes_every_state |
| trim_sar_keep_inverted | 8 | sar.sar_equals_python_twin, logic.train_normal, logic.trim_out_of_range |
| centre_rounded_up | 9 | latency.settle_holds_at_fifo_latency |

| case | slips run against it | slips it caught |
|---|---|---|
| lock.lock_equals_twin | 15 | 0 |
| lock.lock_band_threshold | 15 | 2 |
| lock.lock_balance_threshold | 15 | 2 |
| lock.lock_window_length | 15 | 3 |
| votesum.vote_sum_each_bit | 15 | 1 |
| ctrl.track_pinned_is_no_lock | 3 | 0 |
| ctrl.track_band_is_checked | 3 | 0 |
| ctrl_b.track_en_rules | 3 | 0 |
| logic.train_normal | 10 | 2 |
| vote.votes_equal_reference | 1 | 0 |
| logic.tracking_follows_drift | 1 | 0 |
| latency.settle_holds_at_fifo_latency | 2 | 1 |
| ctrl.verify_sees_errors | 2 | 1 |
| ctrl_b.verify_timeout | 2 | 1 |
| ctrl_c.verify_counts_own_words | 2 | 1 |
| ctrl_c.recentre_once_before_verify | 2 | 0 |
| cal.cal_equals_twin | 2 | 2 |
| cal_hold.results_hold | 2 | 2 |
| logic.cal_cannot_succeed | 2 | 2 |
| fifo.words_in_order_slow_reader | 3 | 1 |
| fifo.words_in_order_fast_reader | 3 | 1 |
| fifo.full_and_empty | 3 | 0 |
| xfifo.equal_rates_every_phase | 3 | 1 |
| xfifo.drift_within_stated_range | 3 | 1 |
| xfifo.drift_to_loss_each_phase | 3 | 2 |
| xfifo.recentre_on_request | 3 | 1 |
| xfifo.slower_reader_flags_loss | 3 | 1 |
| cross.words_in_order_every_phase | 3 | 0 |
| cross.drift_and_recentre | 3 | 2 |
| ctrl.control_errors | 2 | 1 |
| ctrl.codes_read_back_and_override | 2 | 1 |
| ctrl_b.codes_are_the_registers | 2 | 1 |
| ctrl_c.crossing_error_sticky | 2 | 1 |
| ctrl_c.code_writes_every_state | 2 | 1 |
| sar.sar_equals_python_twin | 1 | 1 |
| logic.trim_out_of_range | 1 | 1 |
| scan.scan_equals_reference | 1 | 0 |
| ctrl.retrain_keeps_trims | 1 | 0 |


Every slip is caught by at least one case (slips_missed = 0). Against the earlier run (on older
RTL, one simulation at a time, the control bench whole):
- centre_rounded_up (the centre (start + end) / 2 rounded up) is now caught by
  latency.settle_holds_at_fifo_latency, and ctrl.retrain_keeps_trims, which caught it before, did
  not; logic.train_normal and scan still do not (at slice and plant seed 1 the common eye, codes
  48..86, has the same centre rounded either way). Why the latency case catches it now and the
  retrain case no longer does was not looked into.
- fifo_gray_bit0 is caught only by the general kind's bench (fifo's two stream cases); no case of
  xfifo or cross, the benches of the kind the crossing uses, caught it. With the slip in,
  xfifo.recentre_on_request (run again alone, keeping its log) read words 2946 to 3997 ps old after
  its re-centres at its four phases, inside 2 T to 3 T, so its loads were right. From that, the
  bench's loads (the start's, at the pointer's second lap, and the re-centres at fixed cycles) fell
  at pointer values whose bit 1 is 0, where the slip's gray-to-binary gives the right value; the
  loaded values were not printed. A load one word off would show as ages a T outside 2 T to 3 T,
  which xfifo's cases check. So the crossing's benches do not show a wrong gray bit that moves only
  the re-centre's load at the pointer values they never load; no case was added here.
- Afterwards, xfifo.recentre_each_pointer (a re-centre on request in each of four consecutive cycles,
  so at each value of the write pointer's low bits, at two phases) was added for this gap. Run once
  alone on copies with run_slips.py's slipped_copy: it fails with fifo_gray_bit0 and with
  fifo_sync_stage_removed in, passes with fifo_full_compare in, and passes on the design. The matrix
  above was not rerun with it.
- the lap-bit slip (fifo_full_compare) passes xfifo.equal_rates_every_phase, recentre_on_request
  and cross.words_in_order_every_phase (no word is lost there, so a blind check is not seen) and is
  caught by the three cases that make a loss and ask for rerr.

**Found on the way.** In the earlier run tb_fifo.py's two stream cases had no cycle limit and one
hung with fifo_gray_bit0 in, so only full_and_empty was run. The FIFO benches now have a limit a
case (BENCH_LIMIT_NS), and run_slips.py runs all of tb_fifo: with fifo_gray_bit0 in, both stream
cases failed and the slip's whole run took 44 s. Given a control-bench part with no case list,
run_slips.py would have run the whole tb_ctrl module (eighteen cases, not the part's six, which
stops the run); it now passes the part's own case list. No slip runs a part whole at present.
