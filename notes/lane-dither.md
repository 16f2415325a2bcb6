# Lane: the delay line's code dithers, and today's rx_dline moves strobe edges when it steps

**The change.** Until c12afea the lane held every code static: each code pin through 1 kohm to
vdd_code or 0. With tracking on, the loop (rtl/track_acc.sv, rtl/catrak_regs.sv) steps the delay
line's code by one at most once per 750 MHz logic cycle, and at lock it dithers between the trained
code c and its neighbour. The logic's clock is not the strobe's, so those steps land at any phase of
the 6 GHz strobe, and the lane must carry PRBS7 error-free while they do. So the lane's delay code
now dithers (catrak/lane.py, Codes): dl0..dl6 come from PWL sources (10 ps edges, all seven from the
same step times, through the same 1 kohm) that hold c until the first step and then alternate between
c + 1 (c - 1 at c = 127) and c. The first step comes at the start of the compared window (2.5 ns), the
next every DITHER_T = 8 T6 + T6/8 = 1354.17 ps (one logic cycle plus an eighth of a strobe period:
eight successive steps at eight phases of the strobe) to the end of the run, and run 1's steps come
T6/16 = 10.42 ps after run 0's (two runs: sixteen phases). The trims, the cal code and the read deskew
code stay static. New figures: dither_steps (steps inside the compared windows, summed over the
runs), dither_code_lo, dither_code_hi, dither_period_ps; dline_code stays the trained code. The
project's row lane_dither (signoff/catrak.toml) holds dither_steps to the 18 that two runs of 130
bit times after 2.5 ns give at every corner (steps k = 0..8 in each run's 2.5 to 13.4 ns), so that
the locked rows prbs_tt, prbs_corners, prbs_bits, the eye and lock_error judge a dithering lane.
Tests: tests/test_lane_dither.py (step times, the code at each time, code 127, the offset per run,
the count in a window, the seven PWL sources, garbled inputs).

**The run.** `CATRAK_JOBS=3 signoff sim signoff/catrak.toml lane --corner ss` on commit c12afea
(today's cells, clean tree; it ran the ss lane and, beside it, the ss lane with every wire load
doubled, which the locked wl2 rows ask for). Four other ngspice of other work ran on the machine
beside it (load average about 7 on 8 cores).

| figure | ss | ss, doubled wires | ss, static codes (whole .ci/run of ae1549f) |
|---|---|---|---|
| errors / bits | **1 / 256** (run 0: 1 in 128, run 1: 0 in 128) | 0 / 128 | 0 / 256 |
| sampler_errors / sampler_bits | 1 / 260 | 0 / 130 | |
| trained code (dline_code), dither codes | 47; 47 and 48 | 8; 8 and 9 | 47 |
| dither_steps (dither_period_ps) | 18 (1354.17) | 9 (one run) | |
| eye_height_mv / eye_width_ui | 201.96 / 0.7188 | 204.95 / 0.7188 | 202.28 / 0.7188 |
| lock_error_ps | **not measured** (lock_error_dv_ps 2.59) | 4.74 | 1.08 |
| dqs_lane_tie_pp_ps (cki's TIE) | 76.34 | 4.44 | 1.80 |
| timing_margin_ui (the lane's own) | 0.0000 | 0.2071 | 0.4565 |
| lane runs: CPU s / wall s | 1,890 (945 a run) / 965 | 963 / 970 | |
| the bench: ngspice CPU s / M device-iterations / wall s | 2,547 / 333.1 / 1,284 | 1,879 / 255.9 / 1,369 | |

The whole `signoff sim` took 1,371 s of wall time and 4,536 CPU s (both lanes with their
characterisations and training); the ss lane took 5.83 CPU s a simulated bit, between what a lane
alone (2.0 to 2.3) and a lane in a whole sign-off run (9.2 to 10.6) took before. It printed prbs_tt
and prbs_corners missed (1 error, at most 0), lock_error not measured, lane_dither met (18 steps),
every other row with a limit met. tt and ff were not run with the dither.

**What the steps do to the strobe.** Against the steady edges before the first step, dqs_i's and
cki's rising edges move by 2.3 ps between the two codes' steady delays (48 the later), as the delay
line's step says; but the one or two edges after each step (the first about 1.5 strobe periods
after it at cki) move by -41.4 to +35.2 ps at cki: at a 47 -> 48 step by -6 to -41 ps (the edge comes
early), at a 48 -> 47 step by +4 to +35 ps, by how the step falls against the strobe's phase. dqs_clk
in front of the delay line stays within 1.64 ps p-p, so the movement is rx_dline's own. The one wrong
bit (run 0) is an even sampler decision at the cki edge 258.5 ps after the 47 -> 48 step at
7916.7 ps, that edge 41.2 ps early. With doubled wires the trained code 8 steps to 9 by bit 0 alone
(one unit load) and the strobe's TIE rises only from 1.80 to 4.44 ps p-p; 47 <-> 48 switches bits 0
to 4 (31 unit loads).

**Lock error.** The lane's detector decisions are qualified by the samplers' even and odd bits
differing; the wrong bit qualified one window that holds no DQ edge, and the vote reading stops
there ("no rising DQ crossing within 0.5 UI of the samplers' midpoint at 8251.7 ps"), so
lock_error_ps was not printed. The capacitor-difference reading of the same 59 decisions gives
2.59 ps; the sampling point, now the mean over both codes' edges, is -0.20 ps from the eye centre.

**merge_errors.** The diagnostic interleave of the two demuxes' bits printed 56 errors in 256 bits,
the same as the static ss lane of ae1549f printed (docs/datasheet.md): at ss the odd demux's first
word read in the window comes one word before the even's (clko 81.5 ps after clke, the window's
start between their reads), which needs a shift of four DQS cycles where merge_and_count searches up
to three. Each demux's own stream has 1 error (even, run 0: the sampler's) and 0 against the bits
sent. It is no figure of a row and was left as it is then (since: the streams paired by read
time, notes/lane-merge-window.md).

**What follows.** signoff/pending holds catrak:spec:prbs_corners with these figures: the delay line
is being mended, so that a code step while the strobe runs moves no strobe edge by more than the
step itself.

**Since.** The mended cell (notes/rx_dline-live-step.md) carried the dithering lane with 0 errors in
256 bits at tt, ss and ff and in 128 with doubled wires in the whole .ci/run of fcb6526, and
catrak:spec:prbs_corners left signoff/pending.
