# The crossing's re-centre register, the loop's latency of 12 and the benches that see them

What changed in the logic and its bench, and what was run for it (Icarus with cocotb, zero delay;
yosys; the model on the synthetic fits). The flow was not run on this design.

## Design

- **RECENTRE (0x04, write-only, bit 0).** A re-centre of the word crossing asked for through the bus
  is its own register. A CTRL write while not busy writes track_en from bit 1, so the CTRL bit 4 that
  asked for a re-centre turned tracking off when written alone (CTRL = 0x10). A RECENTRE write
  touches no other register; while busy it is refused (no pulse) with ERR bit 0, as the CTRL bit was.
  CTRL's bits 4 to 31 are not used; its header says that every CTRL write while not busy writes
  track_en (write bit 1 as read to keep it).
- **A re-centre at each training's entry.** train_seq pulses `recentre` in the cycle after the edge
  that takes a START or a RETRAIN, as it does at VERIFY's entry. The trim search, the scan and the
  calibration then count words from a read point just set; the crossing completes the re-centre
  within three cycles of the pulse, inside the step's first SETTLE wait (SETTLE >= 8, which the
  loop's latency asks anyway).
- **Loop latency 12 at worst.** From a read point just re-centred the FIFO gives a word 2 or 3 whole
  cycles after the edge that would take it without the FIFO (10 or 11 in the loop). The read point
  then counts on its own; a forward drift of the strobe adds to the words' age, and from more than
  333 ps (4 T - 1000 ps - 3 T) some phases take a word 4 whole cycles late: 12 in the loop. That is
  the most while no word is lost (a word older than 4 T at its read was written over, rx_err).
  tb_cross.py's read_latency_under_drift (24 clk phases): the most whole cycles by phase at no drift
  2 (6 phases) or 3, at +800 ps 3 or 4 (4 at 8 phases). An ad hoc run of the same measurement (not a
  bench case) gave 4 at 0, 1, 4, 8 and 12 of the 24 phases at 0, +400, +600, +800 and +1000 ps.
  model/assumed.py's loop_latency_cycles, which the model bench's track_ramp takes, is 12.

yosys `synth -top catrak_top` (generic cells, hierarchy kept): 20 795 cells, against 20 790 before
(train_seq 978 against 987, catrak_regs 1 821 both).

## The model's track_ramp at 11 and at 12

model.tracking.ramp_run as catrak.model_bench.evaluate runs it (THR 256, the model's trained codes,
seed 1, 5 % in 1 us falling and rising, the worst of both), on the committed synthetic fits
(tests/cases/fit_synthetic_*.json); the model bench with its characterisation was not run:

| fit | latency 8 | 11 | 12 | 13 |
|---|---|---|---|---|
| tt | 0.0797 | 0.0897 | 0.0852 | 0.0852 |
| ss | 0.0975 | 0.1085 | 0.1145 | 0.1013 |
| ff | 0.0882 | 0.0892 | 0.0896 | 0.0900 |

(UI; the specification's track_ramp allows 0.15.) The worst of two ramps of one seed does not grow
steadily with the latency. In the logic, latency.tracking_at_drifted_read_point (the plant one
cycle longer after training, the twin at 12): bit 0 within 0.049 UI, the twin 0.054 UI, on the
synthetic typical fit.

## Benches

- tb_lock.py: run_scripts broke out of a script in the ReadOnly phase after its first mismatch, and
  the next script's first write raised cocotb's ReadOnly error, which replaced the mismatch. Each row
  now goes on to the falling edge, and a script runs to its end after a difference.
- tb_top.py (bench `top`, catrak_top): tracking on, rck drifted forward until words are lost (ERR
  bit 4 set), 200 ps past that, then a RECENTRE write: every read after it right, in order and 2 T
  to 3 T after its write, rx_err 0, ERR bit 4 clear 100 cycles on, tracking on throughout; at two
  clk phases (ages 2 901 and 2 897 ps after the re-centre).
- tb_cross.py write_after_word_settles: at each FIFO write the word at the memory's input has stood
  one rck period at least (the design: 993 to 1005 ps with rck drifting to -800 and +800 ps).
- tb_ctrl.py recentre_write_every_state: a RECENTRE write in every state it can meet keeps tracking
  as it was; recentre_once_before_verify expects the entry's pulse in a START and in a RETRAIN.
- tb_latency.py tracking_at_drifted_read_point (above).

## Slips (tests/slips, each alone in a copy of the tree)

| slip | caught by, before | caught by, after |
|---|---|---|
| lock_band_2x | lock.lock_band_threshold, lock_window_length, by the ReadOnly error only | the same two, by their own mismatch ("band 2 span 3 up: cycle 132 logic True, twin False"; "locked True, meant False") |
| lock_window_long | lock.lock_band_threshold, balance, window, by the ReadOnly error only | lock_band_threshold, lock_balance_threshold, lock_window_length, own mismatches ("Q = WIN, code out of band in cycle 131: locked False, meant True") |
| lock_balance_win4 | lock.lock_balance_threshold, lock_window_length, by the ReadOnly error only | the same two, own mismatches ("WIN 8192 V +1025: locked True, meant False") |
| top_recentre_tied_off (catrak_top's crossing with `.recentre(1'b0)`) | none: every earlier case passes with it (the benches that build catrak_top or catrak_crossing: cross, xfifo, fifo, reset_catrak_top) | top.recentre_by_register_write ("ERR 0x10 100 cycles after the re-centre: bit 4 set again") |
| cross_write_early (`we_q <= ~t_q`: the write 333 ps after the word changes) | none: every earlier case passes with it (the same benches) | cross.write_after_word_settles ("writes took a word less than one rck period after it changed ... 333 ps"), top.recentre_by_register_write (its ages count from the design's write) |
| regs_recentre_writes_track_en (a RECENTRE write that writes track_en) | (new) | ctrl_b.recentre_write_every_state |

tests/test_slips.py takes a catch only from the catching case's own message. The slips that need
catrak_top or catrak_crossing were run against the benches that build them (top, cross, xfifo,
fifo, reset_catrak_top): the other benches do not include those modules.

## Runs on the design as committed

`python3 -m catrak.logicbench --jobs 2`: failures = 0, unknown_outputs = 0, cases = 67,
listed_misses = 0 (882 s). `python3 -m pytest -q tests/test_logic_bench.py tests/test_slips.py
tests/test_logic_rtl.py`: 34 passed. tests/test_model_tracking.py, test_tracking_slew.py,
test_model_synthetic.py, test_model_slice.py and test_datasheet.py passed.
`python3 tests/slips/run_slips.py` for the three new slips and the rebased regs_err_cleared_by_read
(still caught by ctrl_d.control_errors and crossing_error_sticky): no slip missed.
